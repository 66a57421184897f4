Primitives
==========

gm_cell: M1 and M1' in their guard ring
---------------------------------------

M1 and M1' are the LNA's main and parallel transconductors. They share gate and source, so we draw them as one
RatioedPair: 30 fingers of 1.4/0.13 um for M1 (device A) and 10 fingers of the same size for M1' (device B), on
one continuous active strip. Both devices must see the same gradients across the strip, so the finger order is
common centroid and mirror symmetric.

.. image:: img/gm_cell.png
   :alt: gm_cell layout, with the pair inside its ptap ring

Finger order
~~~~~~~~~~~~

Every drain diffusion is shared by two neighbouring fingers, which must then belong to the same device. With
40 fingers, a row whose end diffusions are sources would split into 20 two-finger units, and 5 units of M1'
can never have their centroid on the centre of 20 unit slots. We therefore end the row on drains: the two end
fingers are single M1 fingers and the 38 fingers between them form 19 two-finger units. M1' takes the centre
unit and two mirrored couples, spread as evenly as the slots allow. Counting from the left, with A for M1 and
B for M1'::

   AAAAABBAAAAAABBAAAABBAAAABBAAAAAABBAAAAA

Both centroids lie at finger 19.5, the centre of the row. The constructor computes this order, or checks one
given by hand, and refuses a pattern whose centroids differ, whose drain diffusion would be shared by A and B,
or whose finger counts do not give the ratio. A partner of 1.4 fingers (14 fingers at a ratio of 10) is refused
in the same way.

Dummies, straps and ring
~~~~~~~~~~~~~~~~~~~~~~~~

One dummy finger stands at each end, on the same active, so that the end fingers see the same diffusion length
as the inner ones. The end diffusions belong to M1's drain, so each dummy has its gate and both diffusions tied
to D1 through a poly contact above the active. It is then a shorted device with no current (its gate and source
are at the same potential), which LVS drops, and it adds only its gate and junction capacitance to D1.

The gates are strapped by a poly bar below the active with one contact per finger and a Metal1 bar over it
(pin G). Every source and drain diffusion has a Metal1 strip that runs up to its Metal2 bus, in the order S,
D1 and D1P from the active outwards, with two Via1 cuts at each crossing. The buses are 0.8 um wide.

The pair sits in an isolated guard ring. A ptap ring, 0.5 um wide with one row of contacts, surrounds it at
1 um and ties the isolated p-well to VSS. Around that, an NWell ring 1.05 um wide holds an ntap ring on VDD,
and nBuLay fills the whole opening with its edge 0.4 um inside the NWell ring's outer edge, as the kit's own
isolbox draws it. A second ptap ring outside ties the substrate to VSS, and Metal2 straps on the left and
right join the two ptap rings across the NWell ring. The schematic holds the kit's isolbox
(``XISO VSS VDD VSS isolbox``) sized to the NWell ring's outer edge.

.. list-table:: gm_cell ports
   :header-rows: 1

   * - Port
     - Metal
     - Function
   * - D1
     - Metal2
     - drain of M1 and of both dummies
   * - D1P
     - Metal2
     - drain of M1'
   * - G
     - Metal1
     - common gate
   * - S
     - Metal2
     - common source
   * - VSS
     - Metal1
     - both ptap rings, the isolated p-well and the substrate
   * - VDD
     - Metal1
     - ntap ring, NWell and nBuLay

The cell is 32.16 by 15.88 um. Its SPICE subcircuit, GDS and LEF are written by ``pairloom build`` from the
description in ``pairloom/library.py``.

gm_twin: the PCell twin
-----------------------

gm_twin holds the same two devices drawn by the kit's SG13_dev nmos PCell (w 42u, ng 30 and w 14u, ng 10),
side by side and strapped the plain way with the same buses, poly bar and isolated ring. Both cells take the
larger of their two ring openings, so that their isolbox, and with it their schematic, is the same. It shares gm_cell's devices
and ports in its schematic, so both cells passing LVS against the same device list shows that the generated
pair is the same circuit, with the same sizes, as the kit's own device.

mirror_cell: the bias mirror
----------------------------

The LNA's bias copies the current of a PMOS diode into its output branch. We draw the diode and the copy as
one Mirror: devices of one model that share gate G, source S and bulk B, each with its own drain on its own
Metal2 bus, in one common-centroid row. The library's mirror, bias_mirror, holds MDIODE with 2 fingers and
MCOPY with 8, every finger 1 um wide and 2 um long (W 2 um and 8 um at l 2 um). The bias ties S and B to VDD
and the diode's drain to G.

The row is drawn by the same code as the pair's. It is drain-ended, with single end fingers and two-finger units
that share a drain, a shorted dummy at each end, a poly gate bar below with pin G on Metal1, and the buses S,
DIODE and COPY above. The order generator, shared with RatioedPair, takes any number of devices. One device
takes both ends, at most one takes the centre unit, and every other unit has its mirror image across the centre.
The diode takes the ends here, so the order is ``ABBBBBBBBA`` and both centroids lie at finger 4.5. The constructor refuses counts that
have no such order, such as 3 and 1 or three devices of 2 fingers each. Two rows never help. A search over
two and three devices with up to 10 fingers in all found no counts that two drain-ended rows hold in common
centroid and one row does not (test_two_rows_never_take_counts_that_one_row_refuses), so Mirror always draws
one row.

A PMOS row has pSD 0.18 um past the active's ends and 0.30 um past the gates' ends, and an NWell 0.31 um
around the active (pSD.c, pSD.i and NW.c), as the kit's pmos PCell draws them. In mirror_cell the mirror sits
in one NWell with a closed ntap ring on B, 0.5 um wide and 1 um outside the mirror's own well, and the well
reaches 0.24 um past that ring (NW.e). A ptap ring on VSS surrounds the well at 1 um. An NMOS mirror would sit
in a ptap ring on B alone.

.. list-table:: mirror_cell ports
   :header-rows: 1

   * - Port
     - Metal
     - Function
   * - DIODE
     - Metal2
     - drain of MDIODE and of both dummies
   * - COPY
     - Metal2
     - drain of MCOPY
   * - G
     - Metal1
     - common gate
   * - S
     - Metal2
     - common source
   * - B
     - Metal1
     - ntap ring and NWell, the bulk of every device
   * - VSS
     - Metal1
     - ptap ring and substrate

The cell is 36.02 by 11.86 um. mirror_twin holds the same two devices drawn by the kit's SG13_dev pmos PCell
(w 2u, ng 2 and w 8u, ng 8) side by side, strapped to the same buses and gate bar, in a ring of the same size,
and it shares mirror_cell's schematic.

Spirals
-------

Ls and Ld are octagonal spirals in the kit's inductor2 geometry, drawn by pairloom with klayout.db. Each turn is
one TopMetal2 ring, cut at the top or the bottom where it crosses to the next turn. A crossing is a 45 degree
TopMetal2 band one way and a TopMetal1 band the other, with a square TopVia2 array at each end of the TopMetal1
band. Crossings alternate between the top (inner turn even) and the bottom, and the outermost turn is closed by
its own metal. LA (left) and LB leave the innermost turn at the bottom on TopMetal1 leads that pass under the
other turns, and cross the IND marker's edge where their pins sit. The marker is a regular octagon 30 um
outside the winding, repeated on the fill-blocking layers, PWell.block and NoRCX, and holds the inductor2 text
that the kit's LVS deck looks for.

The kit's deck measures the least width and space it finds, counts TopMetal2 pieces as turns, and derives d from
the outer extent. We therefore grow each octagon's flat side from the one inside it by the rounded-up 45 degree
step, so that no diagonal is narrower than w or closer than s, and round the crossings' half-run up. The deck
then reads back w, s and d within 1 nm for every spiral we tried, from one to six turns.

.. list-table:: The library's spirals (s is 2.1 um for both)
   :header-rows: 1

   * - Spiral
     - w (um)
     - d (um)
     - Turns
     - Outer diameter (um)
   * - Ls
     - 8.2
     - 127.65
     - 3
     - 185.25
   * - Ld
     - 8.0
     - 141.58
     - 6
     - 258.58

Both were chosen so that the model below gives the plan's start values at 2.44 GHz and 27 C with LB grounded
(2.38 and 10.5 nH). With the repaired model, six turns of 9.8 um can't reach 10.5 nH at any diameter the PCell
accepts, because the oxide capacitance lifts the apparent inductance at 2.44 GHz. In a search of 2026-12-23
with ``SpiralModel.impedance`` over 4 to 6 turns and widths of 6 to 16 um in 1 um steps (the diameter solved for
10.5 nH each time, the script not kept), six turns of 8 um had the highest Q (8.41 at 27 C) and a smaller outer
diameter than the 287 um of the first Ld. The sizing will choose both spirals again.

Each spiral cell holds the spiral as a subcell inside a ptap ring on VSS, which ties the substrate under the
marker, and labels LA and LB on TopMetal1 in the top cell. ls_twin and ld_twin hold the kit's inductor2 PCell at
the same w, s, d and turns in the same ring, and share the schematic ``XL1 LA LB VSS inductor w= s= d= nr_r=``.

The spiral model
~~~~~~~~~~~~~~~~

The kit has no inductor model, so ``models/spiral.lib`` holds ours, generated from the same description by
``pairloom/primitives/spiral_model.py`` (``make commit-views`` rewrites it, and a test fails when the committed file is
stale). It is a model, not a measurement, and no figure in it is fitted to a measurement. The subcircuit
``inductor LA LB SUB`` takes the name and pin order that the kit's deck and KLayout-PEX write. It holds the
current-sheet inductance of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances",
Section III (octagon), the DC resistance of the traces from the corner's rsh_tm1 and rsh_tm2 with the temperature
coefficients of the SG13G2 process specification, section 2.13, the TopVia2 cuts at 1.1 ohm each (section 2.14),
and four R || L sections in series that carry the rise of resistance with frequency. A deck that lacks rsh_tm1
or rsh_tm2 stops in ngspice.

The rise comes from a 2D filament solution of the winding's cross-section. The turns of one side of the octagon
are straight bars of w by 3 um (TopMetal2, section 2.16), each cut into 24 by 8 filaments that get finer towards
the edges, and the opposite side carries the current back at its own distance from the axis. All turns carry the
same current, so the solution holds skin effect on every face, crowding towards the edges and proximity between
turns. TopMetal1 (the leads and underpasses) is solved as one 2 um strip on its own. Two sections per metal follow
that solution within 1.5 percent from 0.5 to 7.5 GHz, at sheet resistances from 0.75 to 1.4 times the target,
so they also hold at -40 and 125 C (test_ladder_follows_the_cross_section, on Ld). Each section's resistor takes the sheet resistance and its temperature
coefficient, and its inductor does not, so its corner frequency moves with the sheet as the crowding does. The
main inductance is lowered by the sections' sum (0.11 nH for Ls, 0.40 nH for Ld, from
``SpiralModel.ladder_inductance`` on 2026-12-23), so the DC inductance stays the current-sheet value. The
solution's R/Rdc at 2.44 GHz is 1.30 for the measured octagon below, where the measurement rises 1.30 times from
0.1 to 2.44 GHz (test_crowding_of_the_measured_octagon_at_band_centre), and doubling the filament count moves
it by less than 0.5 percent (test_crowding_mesh_is_converged).

The sections depend on the geometry, so the model holds a table with one entry for each spiral of the library.
A geometry within 10 nm in w and s and 200 nm in d of an entry takes its sections, which change far less than
that, because the kit's inductor2 PCell draws s up to 3 nm and d up to 130 nm off what it was given. Any other
geometry makes ngspice stop with an infinite element.

The oxide capacitance and the substrate are not inside the subcircuit. At each end, half the oxide capacitance
goes from LA or LB to a node, and from there a resistor and a capacitor side by side go to VSS. The resistor is
the resistivity over the outer diameter (50 ohm cm, our choice of the spreading resistance of a disc), and the
capacitor is the same piece of silicon, so their product is the silicon's resistivity times its permittivity,
52.7 ps. ``pairloom extract`` writes these six elements into the extracted netlist, and the Python model's
impedance uses the same network, so sizing and extraction see one spiral. The oxide capacitance counts each
metal's area over its height and the fringe of its edges with the kit's Magic coefficients. Edges that face the
next turn across s count half, which is our choice. Held against KLayout-PEX's 2.5D extraction of the bare metal
(the spiral with its IND marker removed, so that it is extracted as wiring), in a run of 2026-12-23 under /tmp,
the model gives 277 fF against 247 fF for Ld and 121 fF against 116 fF for Ls. The test
test_model_oxide_capacitance_against_kpex_on_bare_metal repeats the Ls comparison in CI and allows 15 percent.

Every element is a positive R, L or C, so the model is passive at every frequency, and its sections were fitted
up to 20 GHz. With LB grounded, ``SpiralModel.impedance`` swept in 10 MHz steps on 2026-12-23 puts Ld's
self-resonance at 10.6 GHz and Ls's at 27 GHz, both above the 7.5 GHz top of the stability range.

Held against measurement
~~~~~~~~~~~~~~~~~~~~~~~~

tests/fixtures/spiral holds the measured two-port of an SG13G2 octagon that no one here drew: 2 turns, w 12 um,
s 3 um, inner diameter 200 um, on two dies ("Using OpenEMS Python with IHP SG13G2", section "Testcase: Octagon
Inductor L3_2n0"). ``python -m pairloom.checks.spiral_check`` reads both files with scikit-rf and holds the model of the
same geometry to them at 2.44 GHz, differential and with LB grounded, and the DC resistance to the lowest
measured point (0.1 GHz). tests/test_spiral_check.py runs it in CI with the limits in the table. The figures are
from ``python -m pairloom.checks.spiral_check tests/fixtures/spiral/*.s2p`` on 2026-12-23.

.. list-table:: Measured octagon against the model at 2.44 GHz
   :header-rows: 1

   * - Figure
     - Die a
     - Die b
     - Model
     - First model
     - Limit
   * - L, differential (nH)
     - 1.671
     - 1.669
     - 1.781
     - 1.81
     - 10 percent
   * - Q, differential
     - 13.04
     - 13.17
     - 12.33
     - 8.3
     - 20 percent
   * - L, LB grounded (nH)
     - 1.681
     - 1.679
     - 1.789
     - 1.81
     - 10 percent
   * - Q, LB grounded
     - 12.59
     - 12.65
     - 11.78
     - 7.9
     - 20 percent
   * - R at 0.1 GHz (ohm)
     - 1.512
     - 1.482
     - 1.676
     - 3.17
     - 15 percent

The first model's column holds the review's L and Q for the model with a one-sided skin factor and no substrate
capacitance, and its resistance from ``SpiralModel.resistance`` of that model (commit cb1e033) on 2026-12-23,
which took the 2.44 GHz skin factor at every frequency. The model's inductance is 6.6 percent high, as Mohan's
expression is on two turns. Its DC resistance is 11 and 13 percent high. The model describes the kit's PCell geometry, whose 30 um TopMetal1 leads
(0.09 ohm) the measured device does not have in that form, because its feed lines are 56.4 um apart and were
de-embedded. Across the band the model follows the measurement as well: at 7.5 GHz the differential Q is 21.0
against 22.8 to 23.0, and with LB grounded 16.2 against 16.1 to 17.1 (``SpiralModel`` and the files read with
``pairloom.checks.spiral_check.impedances`` at the nearest measured point, 2026-12-23, outside CI).

A Greenhouse sum of partial inductances over the spiral's centreline segments, 45 degree pairs included, comes
out 4.8 percent under the current-sheet value for Ls, 2.7 percent under for Ld (``SpiralModel.greenhouse`` on
2026-12-23) and 5.2 percent under for the 5/2.1/60 um, two-turn check geometry. tests/test_spiral_model.py
requires 10 percent. With the parallel pairs alone the sum falls about 30 percent short, so the 45 degree pairs
matter. That centreline is the model's own, whose lengths agree with the drawn metal within 0.1 percent. The test
does not read the GDS.

rppd_cell: Rb in unit segments
------------------------------

Rb, the LNA's gate feed, is 25 kohm of the kit's rppd (unsalicided p+ poly) at the least width of 0.5 um, as the
LNA's description gives it (doc/sizing.rst tells why). We draw it as a PolyResistor of four equal straight
strips of 12.03 um, side by side at 1 um, joined in series by
Metal1 links between their contact heads, alternately at the top and at the bottom. A and B then sit on the
bottom heads of the first and the last strip. Each strip is what the kit's rppd PCell draws with no bend: PolyRes
over the body under SalBlock, GatPoly heads, and pSD and EXTBlock over body and heads. The heads hold square
contacts rather than the PCell's contact bar (one contact at 0.5 um). The kit's KLayout deck, KLayout-PEX and
Magic each find one rppd in every strip, of the drawn width and length. The strips sit in a ptap ring on VSS,
1 um away, which ties the substrate under them and is the bulk terminal of every rppd.

.. list-table:: rppd_cell ports
   :header-rows: 1

   * - Port
     - Metal
     - Function
   * - A
     - Metal1
     - bottom head of the first strip
   * - B
     - Metal1
     - bottom head of the last strip
   * - VSS
     - Metal1
     - ptap ring, the substrate and the rppd bulk

The schematic holds one kit rppd for each strip, in series, with the inner nodes link1 to link3, which are
labelled on the Metal1 links as well (``XR1 A link1 VSS rppd w=0.5u l=12.03u`` and so on, no ``m=``). The cell
is 8.46 by 16.31 um. rppd_twin holds the same four strips drawn by the SG13_dev rppd PCell (w 0.5u, l 12.03u),
one instance each at the same places, with the same links, labels and ring, and shares rppd_cell's schematic.

The strip length comes from the value at typ and 27 C, rounded to the 5 nm grid. The kit's model gives a strip
the resistance sheet times l / (w + 12 nm) plus 35 ohm um / w at each head. Its subcircuit widens the strip by
the 6 nm width delta of the SG13G2 Process Specification, section 2.8, and the model card adds the same 6 nm
again. We follow the model, which every simulation uses, and at 0.5 um it gives 1.2 percent less than the 6 nm
alone. The sizing of the LNA first took 6 nm, so its one 97.04 um strip simulated 49.42 kohm. It now takes the
model's 12 nm too, and the LNA was sized again with it. The sizing now takes Rb strip by strip as drawn
(test_the_sizing_rb_simulates_its_value). The constructor refuses a segment shorter than the
kit's 0.5 um or longer than 100 um, and a value that the segments can't give within 1 percent. On the 5 nm grid
rounding alone stays under 0.3 percent, so that last limit bites where a segment would be shorter than 0.5 um.

.. list-table:: Rb as drawn, from ``PolyResistor.resistance``
   :header-rows: 1

   * - res corner
     - Sheet (ohm)
     - At 27 C (kohm)
     - At -40 C
     - At 85 C
   * - typ
     - 260
     - 25.00
     - -0.8 percent
     - +1.0 percent
   * - bcs
     - 234
     - 22.55
     - -0.8 percent
     - +1.0 percent
   * - wcs
     - 286
     - 27.44
     - -0.8 percent
     - +1.0 percent

The temperature coefficients are those of section 2.8, with -950 ppm/K on the heads, and ngspice gives the same
values within 0.01 percent for the schematic at every corner. In tests/test_resistor.py, ngspice holds the
schematic within 1 percent of ``PolyResistor.resistance`` at each res corner and at each signoff corner's
temperature.

bias_cell: the LNA's bias
-------------------------

The sizing chose the plain mirror (doc/sizing.rst), so the bias cell is a resistor reference copied into a
replica of M1 under its cascode. The reference rppd runs from PD to VSS and sets the current of the PMOS diode
MDIODE, which MCOPY mirrors 4:1 into D. MCAS (gate at VDD) and MMIR, one finger each of the pair's 1.4/0.13 um,
repeat M1 and M2, so that M1 and M1' copy MMIR's current density by their finger counts. The shift resistor
drops D to MMIR's gate G by the current of the sink MSINK (0.15/3 um), which keeps MCAS's drain near that of
M2 in the LNA. Rb feeds G to RFIN.

.. list-table:: Ports of bias_cell and bias_twin
   :header-rows: 1

   * - Port
     - Use
   * - RFIN
     - gate feed to M1 and M1', through Rb
   * - VDD
     - supply, the PMOS sources and their NWell
   * - VSS
     - ground, the ptap ring and the rppd bulk

.. list-table:: Devices of the bias cell
   :header-rows: 1

   * - Device
     - Drawn as
     - Size
   * - MDIODE, MCOPY
     - one Mirror (bias_mirror), ABBBBBBBBA with a dummy at each end
     - 2 and 8 fingers of 1/2 um, sg13_lv_pmos
   * - MCAS, MMIR
     - SG13_dev nmos PCells
     - 1 finger of 1.4/0.13 um each
   * - MSINK
     - SG13_dev nmos PCell
     - 0.15/3 um
   * - Reference
     - 8 unit segments of rppd
     - 1 by 72.12 um each, 148.8 kohm at typ
   * - Shift
     - 14 unit segments of rppd
     - 1 by 72.12 um each, 260.4 kohm at typ
   * - Rb
     - 4 segments, as rppd_cell
     - 0.5 by 12.03 um each, 25.0 kohm at typ

The unit length was set by ngspice at tt so that MMIR carries the description's 14.18 uA, and
tests/test_bias_operating_point.py holds the schematic to it within 1 percent (14.180 uA in its run of
2026-12-23). The reference and the
shift take one unit, so that their segments match and stand in one bank. Every segment is its own instance, so
the schematic holds each segment's heads as the layout does.

The plan asks for a start-up branch whatever the law. A resistor-fed diode has one operating point: with no
current in the diode, the resistor pulls PD to VSS and the diode conducts. The review of the sizing found one
state over VDD swept up and down at four corners (doc/design_review.rst), so no start-up branch is drawn, as it
would only add current. With RFIN loaded as in the LNA, the start-up time is set by the DC block, which charges
through Rb and the shift resistor, and not by the reference.
For the case of a reference that never starts, tests/faults/bias_no_reference.patch leaves the reference
resistor out of the schematic of a copy, and tests/test_bias_startup.py holds the start-up bench's reading of
it to a failed row (the whole 25 us run unsettled, the copy at a few pA).

Both cells are 54.23 by 87.60 um. The 26 resistor segments stand side by side in one bank with all their ends
at the bottom. Below the bank, Metal2 buses for PD, D and G join them to the mirror on the left, in its NWell
with a closed ntap ring at VDD, and to MCAS, MMIR and MSINK on the right. One closed ptap ring at VSS holds
everything, with no isolated ring, so that signoff's own LVS runs. check-layout holds every MOS and every rppd
body in the ptap ring, every PMOS in the ntap ring, and the Mirror's PMOS fingers in common centroid (the
centroid rule of a cell counts one kind of device, since MCAS's drain shares D with MCOPY). bias_twin draws
the same schematic from plain SG13_dev PCells (two pmos, three nmos and one rppd a segment) in the same rings.
signoff's drc and lvs pass both ("31 devices and 3 ports match").

.. image:: img/bias_cell.png
   :alt: bias_cell's layout

Bench results
~~~~~~~~~~~~~

``benches/bias_dc.sp`` feeds each cell from its own VDD source and drives a one-finger copy of M1 (1.4/0.13 um,
its drain under a one-finger cascode with its gate and drain at VDD) from RFIN. It prints the cell's own supply
current and the copy's current. The copy must lie in the window of ``python -m lna.window`` at each corner:
above the least current at which the sizing's model meets the MG-LP gain row at the corner's supply, and at
1.2 V below the greatest current at which it meets the current rows (doc/bias_window.inc). Those rows are
written into signoff/primitives.toml by the same command, and a test holds them to it.

.. include:: bias_window.inc

``benches/bias_startup.sp`` ramps VDD from 0 V to the corner's supply in 10 ns and in 10 us, with every node at
0 V at the start (``uic``, no operating point), and writes the currents of the cell and of the copy. RFIN carries
what it carries in the LNA: the pad and ESD capacitance, Lg with its series resistance, the DC block and the
50 ohm source. ``python -m lna.rfin_load`` writes these parts from the description into a marked block of the
bench (``make commit-views``), and tests/test_rfin_load.py holds the committed block to the description.
``python -m lna.startup`` reads them: the figure is the time after the ramp's end from which the slower of the
two currents stays within 2 percent of its value at the end of the 25 us run, and a current that ends below
1 uA counts as never started, unsettled for the whole run after the ramp. Settling before the supply is
complete counts as zero, which is what the 10 us ramp shows, since the reference follows VDD. The bench uses
Gear integration: in a schematic-level probe of 2026-12-23 at ff_hot with the trapezoidal rule, the settled
current sat 0.5 percent off the operating point and wobbled by 1 percent at 100 ns steps.

The table gives bias_cell's figures from ``signoff run signoff/primitives.toml`` of 2026-12-23 on Magic's
extraction, with Rb at 25 kohm and the 10 pF DC block of the description, in uA and us. bias_twin gives the
same currents within 0.0001 uA and the same start-up within 0.01 us.

.. list-table:: bias_cell at every corner
   :header-rows: 1

   * - Corner
     - Own current at 1.2 V (at most 30)
     - Copy at the corner's supply
     - Copy at 1.2 V
     - Start-up after 10 ns, 10 us (at most 5)
   * - tt
     - 18.97
     - 14.48
     - 14.48
     -
   * - ss_hot
     - 16.43
     - 11.63
     - 12.81
     -
   * - ss_cold
     - 16.32
     - 10.84
     - 12.11
     - 4.30, 1.01
   * - ff_cold
     - 22.30
     - 17.95
     - 16.40
     -
   * - ff_hot
     - 22.34
     - 16.14
     - 17.70
     - 2.59, 0.22
   * - ss_fastpass
     - 19.14
     - 14.96
     - 14.96
     -
   * - ff_slowpass
     - 18.88
     - 13.75
     - 13.75
     -

Every row passes. With the 50 kohm Rb that was drawn first, the start-up after the 10 ns ramp at ss_cold took
5.64 us (``signoff sim`` of 2026-12-23), which is why Rb is now 25 kohm (doc/sizing.rst). The tightest row is
the copy at ff_hot and 1.2 V, 17.70 uA against the greatest 18.00 uA, where
MCAS runs in triode (review row 25) and the copy, whose drain sits higher, carries 4 percent more than MMIR.

The start-up time grows with the DC block, because the block charges through Rb and, while it charges, through
the 260 kohm shift resistor from D, which then sits at VDD. The datasheet will state the table below, from the
schematic of bias_cell with the bench's RFIN load and only the block changed (``python -m lna.startup_blocks``,
its run named in the first line). The 5 us rows hold up to 11 pF.

.. include:: startup_blocks.inc

The hand calculation of ``lna/reference.py`` takes the diode by the EKV interpolation with the SG13G2 Process
Specification's long-channel threshold (0.36 V) and subthreshold slope (81 mV a decade) and the model card's
low-field mobility and oxide, and the resistor at 260 ohm a square. It gives 4.31 uA at tt and 1.2 V, and the
schematic's operating point in tests/test_bias_operating_point.py (run on 2026-12-23) 3.83 uA (12.6 percent lower, within the 20 percent that the test holds, where a
resistor counted twice would give 2.35 uA).

The stretch rows on mismatch are missed in the same signoff run: over 40 fixed-seed samples at tt the copy's
current spreads by sigma
over mean 13.8 percent (bias_cell) and 12.9 percent (bias_twin), against 1.67 percent for three sigma within
5 percent. Both MMIR and the copy are single minimum-length fingers, and their threshold mismatch sets this
spread. In the LNA, M1's 30 fingers average their own part, but MMIR's stays, about 10 percent of M1's current
(review row 22). A larger MMIR at the same density would exceed the 30 uA budget.

Extraction
----------

signoff can't extract the isolbox or the spirals with Magic, so every cell's ``extracted`` netlist is our own.
``make extracted`` runs KLayout-PEX 0.11.1 (its 2.5D engine, resistance and capacitance) in a Python 3.12
virtual environment, maps the substrate to VSS, puts the ports in the schematic's order, adds the spirals'
outside elements, and fails when D1, D1P, G, S or VSS of gm_cell, or a drain, G or S of mirror_cell, carries no
wiring resistance. On gm_cell,
``signoff run signoff/primitives.toml`` of 2026-12-23 counted 39.42 fF of wiring in our netlist, and Magic's
extraction of the same GDS in that run holds 37.54 fF (gm_twin: 38.75 and 37.23 fF).

KLayout-PEX extracts every strip of rppd_cell and rppd_twin as one kit rppd with w=5e-07 and l=1.203e-05, and
makes a port of every labelled net. A cell's ``inner_nets()`` names the nets it labels inside (link1 to link3
here), which stay nodes, and a listed net without its label fails. KLayout-PEX also puts its own contact
resistance between each head's Metal1 and its poly, 15 ohm for rppd_cell's single contact and 6.67 ohm for the
twin's contact bar. The model's 35 ohm um at each head already holds the contact, so the extracted cells read
0.24 and 0.11 percent high at typ. signoff refuses both netlists: "build/extracted/rppd_cell.spice is not an
extraction of this cell: it holds 1.432 fF of wiring, under half of the 13.34 fF that Magic finds", and the same
for rppd_twin. Of Magic's 13.34 fF, 12.19 fF sits on unnamed nodes inside the strips' bodies (such as
``a_346_428#``), whose capacitance the kit's rppd model already holds, and Magic's netlist has 1.15 fF between
the named nets. The rppd cells and the bias cells, which hold 26 rppd segments (63.6 fF of wiring in bias_cell's
KLayout-PEX netlist against Magic's 310.4 fF), are therefore signed off on signoff's own extraction by Magic
(``extracted = ""`` for those cells in signoff/primitives.toml). Magic's netlist carries capacitance only, so
their DC rows read the schematic's figures to the last digit. ``make extracted`` still writes the KLayout-PEX
netlists of every cell, and ``tests/test_resistor.py`` simulates those of the rppd cells.

The isolated ring's Recog.diode covers the NWell ring except for a slot along the ntap ring's centre line,
exactly as wide as the contacts, and all 232 ntap contacts sit in that slot. The kit's LVS deck and KLayout-PEX's
copy of it take no Activ under Recog.diode as ntap. A marker over the whole ring would therefore tie the NWell to
nothing, and KLayout-PEX would leave out every ntap contact and report the NWell ring as an undriven net. The rest
of the marker still reaches both edges of the NWell ring, so the kit's isolbox recognition measures the same
isolbox. It also touches every contact, and that is how KLayout-PEX's own isolbox tie (the Activ under
Recog.diode) puts the nBuLay terminal on VDD. A slot wider than the contacts would leave nBuLay on a net of its own.

``pairloom extract`` fails when KLayout-PEX leaves out shapes of any layer, reports a net that nothing drives,
writes a net that no label reached (such as an nBuLay terminal on ``$I2``), or gives a warning we don't know.
Only the recommended KLayout version and NWell's missing sheet resistance pass, and both are printed. A net that
a cell's ``floating_nets()`` lists with its reason may stay undriven, and no cell of the library lists one.

LVS of the isolated cells
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's lvs does not accept the kit's isolbox in a schematic, so gm_cell's and gm_twin's lvs items stand
open as ``tool:`` rows in signoff/pending. ``make kit-lvs`` stands in: it runs the kit's own KLayout LVS
(run_lvs.py) on each cell with an isolbox, against a copy of the schematic in the form the kit's deck can
match, and passes only on the kit's "Netlists match". The copy differs from the schematic in three ways, each
printed with its reason. Kit devices are written with the letter the kit's reader expects (M, D). The two
shorted dummies are listed, because the kit's compare keeps them. The isolbox's NWell terminal is moved to a net
of its own, because the kit's deck joins that terminal to nBuLay and never nBuLay to NWell. This stand-in does
not see an open ntap ring or an unlabelled VDD, and it can't check the contact between nBuLay and NWell. An NWell
ring with no ntap at all is left undriven in the extraction, which ``pairloom extract`` reports, and the layout
check below follows VDD to the NWell ring and checks nBuLay under it.

Layout check
------------

``pairloom check-layout GDS --cell NAME`` measures a cell's GDS against rules made from its description. The
description says which rings must guard which kind of device, and the check finds those devices in the drawing.
A MOS device is a gate (Activ AND GatPoly), so every finger counts, gm_cell's two shorted dummies included. A
gate that overlaps NWell is a PMOS, any other an NMOS. An inductor is its IND marker together with the IND.pin
boxes of its leads, and an rppd is its body (PolyRes AND SalBlock AND pSD). Every such device must lie in the
opening of a closed ptap ring (Activ under pSD, outside NWell), in an isolated cell also in the opening of a
closed NWell ring, and every PMOS of mirror_cell in the opening of a closed ntap ring (Activ in NWell, without
pSD). The check prints the least clearance when all devices are inside, and otherwise the largest overhang. A
cell in which no device of the kind is drawn can't be judged, and the check ends with exit 2.

In an isolated cell the check also follows the well tie. Every VDD label (on Metal1.text or Metal2.text) must
reach, through metal, vias and contacts, an ntap (Activ without pSD) that lies on the NWell ring around the
devices, and its net must carry no other label. nBuLay must cover the ring's opening and reach under the ring
itself. A cell without a VDD label can't be judged. Note that the ntap ring need not be closed, since one
contact ties the well.

For each pair and each mirror the check extracts every finger from the drawn geometry, PMOS and NMOS alike, drops
the shorted dummies, and fails when any device's centroid lies more than 5 nm from the common centre. On gm_cell
and mirror_cell every offset is 0 nm.
The table gives the other figures that ``make check-layout`` prints for the library's cells.

.. list-table:: check-layout on the library's cells
   :header-rows: 1

   * - Cell
     - Devices
     - Clearance to the ptap ring (nm)
     - Clearance to the NWell ring (nm)
     - nBuLay under the NWell ring (nm)
   * - gm_cell
     - 42 gates
     - 1340
     - 2840
     - 650
   * - gm_twin
     - 40 gates
     - 1340
     - 2840
     - 650
   * - ls_cell, ld_cell
     - 1 inductor
     - 1000
     -
     -
   * - ls_twin
     - 1 inductor
     - 940
     -
     -
   * - ld_twin
     - 1 inductor
     - 880
     -
     -
   * - rppd_cell, rppd_twin
     - 4 rppd
     - 1200
     -
     -
   * - mirror_cell
     - 12 gates
     - 3220
     -
     -
   * - mirror_twin
     - 10 gates
     - 3220
     -
     -

In mirror_cell and mirror_twin every gate is a PMOS with a clearance of 1480 nm to the closed ntap ring.

The twins keep less clearance because the kit's inductor2 draws its IND marker 60 nm (Ls) and 120 nm (Ld)
wider and taller than ours, while both cells share one ring. The test case
tests/cases/layout_check/make_outside_fingers.py draws two extra fingers outside a ring, placed so that both
centroids stay at the centre, and the ring rule must fail on it. Three planted bugs are applied by signoff's
faults check. tests/faults/remove_guard_ring.patch removes gm_cell's ring, and check-layout must report "no
closed ptap ring". tests/faults/vdd_pin_off_ntap.patch draws the VDD pin on the outer ptap ring, and
check-layout must report that the label "reaches no ntap". tests/faults/mirror_off_centre.patch draws every
Mirror's fingers as ``BBBAABBBBB`` without checking that order, which moves the diode one finger pitch left of
the centre in mirror_cell and in bias_cell, and check-layout must report "DIODE is 2380.0 nm from the common
centre".

Bench results
-------------

The bench ``benches/pair_dc.sp`` biases both cells' extracted netlists with 0.55 V on the gate, the source at
0 V and both drains at half the supply, and prints the ratio of the M1 and M1' drain currents. The bench
``benches/spiral_ac.sp`` drives LA of each spiral cell with LB and VSS grounded and prints L and Q at 2.44 GHz,
and ``benches/spiral_band.sp`` does the same from 0.5 to 7.5 GHz for Ls and Ld. The first two tables are from
``make test`` of 2026-12-23 on the merge of the extraction repair (its ``signoff run signoff/primitives.toml``,
values from the run logs under build/signoff/primitives/spec). The band table is from
``signoff sim signoff/primitives.toml spiral_band --corner tt`` and ``--corner ss_hot`` on the same build.

.. list-table:: Drain currents and ratio at equal bias
   :header-rows: 1

   * - Corner
     - M1 current, gm_cell (uA)
     - M1 current, gm_twin (uA)
     - Ratio, gm_cell
     - Ratio, gm_twin
   * - tt
     - 469.6
     - 469.7
     - 2.9991
     - 3.0014
   * - ss_hot
     - 331.0
     - 331.1
     - 2.9993
     - 3.0010
   * - ff_cold
     - 615.2
     - 615.5
     - 2.9989
     - 3.0017

The specification's range for the ratio is 2.94 to 3.06. The check by hand is 30 fingers over 10; the small
departures come from the wiring resistance that the extraction now carries, which differs between the
interdigitated pair and the twin's two separate devices.

.. list-table:: Spirals at 2.44 GHz
   :header-rows: 1

   * - Corner
     - Ls (nH)
     - Ls Q
     - Ld (nH)
     - Ld Q
     - Ls twin (nH)
     - Ld twin (nH)
   * - tt
     - 2.381
     - 9.96
     - 10.519
     - 8.39
     - 2.382
     - 10.530
   * - ss_hot
     - 2.387
     - 8.79
     - 10.534
     - 7.83
     - 2.388
     - 10.545
   * - ff_cold
     - 2.372
     - 11.86
     - 10.492
     - 9.20
     - 2.373
     - 10.503

.. list-table:: Ls and Ld across the stability range, extracted
   :header-rows: 1

   * - Frequency (GHz)
     - Ls (nH), tt
     - Ls Q, tt
     - Ld (nH), tt
     - Ld Q, tt
     - Ls (nH), ss_hot
     - Ls Q, ss_hot
     - Ld (nH), ss_hot
     - Ld Q, ss_hot
   * - 0.5
     - 2.391
     - 2.68
     - 10.088
     - 4.38
     - 2.392
     - 2.27
     - 10.084
     - 3.71
   * - 1
     - 2.387
     - 5.07
     - 10.150
     - 7.26
     - 2.390
     - 4.35
     - 10.151
     - 6.34
   * - 2.44
     - 2.381
     - 9.96
     - 10.519
     - 8.39
     - 2.387
     - 8.79
     - 10.534
     - 7.83
   * - 5
     - 2.425
     - 13.97
     - 12.512
     - 5.19
     - 2.430
     - 12.65
     - 12.521
     - 5.03
   * - 7.5
     - 2.529
     - 14.36
     - 17.687
     - 2.45
     - 2.534
     - 13.35
     - 17.658
     - 2.41

The inductance rows hold each spiral within 5 percent of the plan's start value. With the repaired model, Ld's Q
at 2.44 GHz is 8.39 at tt and 7.83 at ss_hot, where the first model gave 6.24 and 5.86 on the first Ld, and
Ls's is 9.96 and 8.79 against 6.72 and 5.95. The stretch row for Ld's Q (at least 9.9, the figure the plan's
review assumed at ss_hot) is still missed at every corner. Above the band Ld's apparent inductance rises
towards its self-resonance near 10.6 GHz, which the stability row will see. The sizing must take these figures
rather than the plan's.

The mismatch rows run 40 fixed-seed samples at tt. The mean plus and minus three sigma of the ratio spans 2.631
to 3.380 for gm_cell (sigma about 0.12) and 2.706 to 3.309 for gm_twin (sigma about 0.10), so both stretch rows
are missed against the 2.94 to 3.06 range. This spread is random mismatch of devices of this area at this
bias, which no finger order can remove. Common centroid cancels gradients, and the extracted netlists carry no
gradient, so this bench cannot show that benefit. The stretch rows gate nothing and stay as a record of the
spread that the gain-step rows of the LNA will inherit.

Rb
~~

The bench ``benches/rppd_dc.sp`` drives 1 uA into A of each cell with B and VSS grounded and prints the
resistance. The figures below are from ``signoff run signoff/primitives.toml`` of 2026-12-23 on Magic's
extraction, in which both cells give the same values. tests/test_resistor.py runs the same bench on the
KLayout-PEX netlists at every corner and holds it to the rows.

.. list-table:: Rb from A to B on the extracted cells (kohm), against its value at the corner's res and 27 C
   :header-rows: 1

   * - Corner
     - res, temperature
     - Drawn
     - rppd_cell and rppd_twin
   * - tt
     - typ, 27 C
     - 24.996
     - 24.996
   * - ss_hot
     - wcs, 85 C
     - 27.440
     - 27.710
   * - ss_cold, ff_slowpass
     - wcs, -40 C
     - 27.440
     - 27.217
   * - ff_cold
     - bcs, -40 C
     - 22.552
     - 22.377
   * - ff_hot, ss_fastpass
     - bcs, 85 C
     - 22.552
     - 22.768

The rows of signoff/primitives.toml hold each cell within 2 percent of the drawn value at the corner's res, one
row for each res corner with the signoff corners that use it. The widest departure is 0.98 percent (ss_hot), all
of it the temperature coefficient.

MIM arrays: Cex, the output divider, the VDD decoupling and the steering gates
-------------------------------------------------------------------------------

Every capacitor of the LNA is a MimArray: square cap_cmim units, each one the kit's SG13_dev cmim PCell, placed
in rows and joined by buses. The constructor takes each capacitor's value, its top and bottom nets and one unit
side, and counts whole units. It refuses a value that whole units can't give within 1 percent, a unit below the
PCell's 1.14 um or narrower than the 2 um top-plate feed, and a value or side in the wrong unit. The unit side
and the counts come from ``plan_units``, which looks for the fewest units that give every value within its
tolerance, on a 10 nm grid so that a unit's centre line stays on the 5 nm grid.

.. image:: img/cout_cell.png
   :alt: cout_cell's layout: C1 and C2 in one row, the top spines on the left and the bottom spines on the right

Each row sends its top plates up on TopMetal1 feeds to TopMetal2 buses in the channel above it, and its bottom
plates down on Metal5 tabs to Metal4 buses in the channel below. A channel holds the top buses of the row below
and then, apart, the bottom buses of the row above, so that no bus lies over another. Top buses end on
TopMetal1 spines left of the grid and bottom buses on Metal5 spines right of it, and the pins are the spines. A
net on both plates, RFOUT of the divider, has its two spines joined by a TopMetal2 strap above the grid. The
array sits in a ptap ring on VSS, and a ground spine drops to the ring through a via stack, which ties the
substrate under the plates to VSS in the extraction.

Two capacitors whose ratio matters share one grid in common centroid. The grid is odd by odd when one count is
odd, that capacitor takes the centre, and every other unit has its point mirror across the centre. Each
capacitor takes a run of mirror pairs from the outside in, so that most rows hold one capacitor and a channel
carries few buses. The rows keep one pitch, because every channel between rows takes the height of the fullest
one. check-layout's centroid rule groups the units by the net of their top plate and holds cout_array to 5 nm
(0.0 nm as drawn). The patch tests/faults/cout_off_centre.patch, which swaps a C1 unit with the C2 unit nearest
it, is a [[fault]] of signoff/primitives.toml that check-layout must report.

There are no dummy units. A first draft of the divider had a ring of dummies around the grid, and in
``signoff sim signoff/primitives.toml mim_ac`` runs of 2026-12-23 on test variants the ring's VSS plates beside
the RFOUT plates added 21 fF to C2. The kit's rules ask for no dummies inside a cell, and the divider's ratio
matters to about a percent, which the common centroid holds.

.. list-table:: The arrays, from the LNA's description
   :header-rows: 1

   * - Cell
     - Capacitor (top, bottom)
     - Value at typ
     - Units
     - Wiring
   * - cex_cell
     - CEX (G, S)
     - 24.22 fF
     - 1 of 3.92 um
     - 0.5 fF
   * - cout_cell
     - C1 (OUT, RFOUT) and C2 (RFOUT, VSS)
     - 287.4 and 217.9 fF
     - 6 and 4 of 5.55 um, 1 by 10
     - 7.7 and 26.6 fF
   * - decap_cell
     - CDEC (VDD, VSS), one of eight
     - 5 pF
     - 6 of 23.42 um
     - 40.9 fF
   * - steer_cell
     - RSTEER (EN, GATE), 20 kohm in two 0.5 um rppd strips, and CSTEER (GATE, VSS)
     - 5 pF
     - 6 of 23.41 um
     - 46.6 fF

Wiring and the cap corners
~~~~~~~~~~~~~~~~~~~~~~~~~~

The wiring column is the capacitance that the array's feeds, buses, spines and plate edges add between the two
nets of a capacitor once Magic extracts the cell. The kit's cmim model leaves the plates' own fringe to the
extraction too. Each capacitor's units are drawn short of its value by its wiring (``WIRING`` in
pairloom/library.py), so that the extracted capacitor has the description's value. The figures were read off
``signoff sim signoff/primitives.toml mim_ac --corner tt`` of 2026-12-23 on the arrays as now drawn, as the
extracted value less the drawn units. C1's is the mean of cout_cell (9.8 fF) and cout_twin (5.5 fF), whose plain
layout has less coupling between OUT and RFOUT, and C2's the mean of 27.3 and 26.0 fF. Most of C2's wiring
is C1's bottom plates and RFOUT's buses to the substrate. We keep C1's bottom plate on RFOUT anyway, because
RFOUT is the 50 ohm side with the pad on it, and capacitance there only adds to C2, where at the drain node it
would detune the tank. When an array's layout changes, its wiring must be read and set again, or its value rows
fail.

C2's wiring grows with the divider's units, 20 fF at five units and 35 fF at thirteen in the signoff sim runs of
2026-12-23, so the ratio of units that C1 and C2 need moves with their count, and the fewest-units plan went back
and forth between three and two units and ten and seven. The divider is therefore drawn in six and four units,
whose ratio of 1.5 comes nearest to the 1.46 that their own wiring needs, in one row, where the cell's wiring is
closest to the twin's. The 2.6 percent between the two ratios leaves C1's units 1 percent over and C2's
1.5 percent under their values less the wiring, and of the two grid sides either side 5.55 um keeps the cell's
C1 and the twin's C2 furthest inside the rows' 2 percent.

Magic's netlist holds the wiring as plain capacitors, which the kit's cap corners do not move. A row at a cap
corner therefore takes the description's value with the units' share moved by the corner's MIM coefficient and
the wiring's share unmoved (``MimArray.expected``). The sizing instead scales all of C1 and C2 with the cap
corner, so at bcs and wcs its C2 differs by a tenth of 27 fF from the drawn array as extracted. That is left to
the netlist and layout issues, which re-tune from extraction.

The VDD decoupling and the steering gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m lna.steering`` loads the schematic-level LNA with each steering gate fed through its resistor with a
MIM to ground, and separately with VDD behind a 1 nH, 1 ohm choke and a decoupling capacitor to ground. It finds
the largest impedance to ground at 2.44 GHz at which no S21, step or worst S11 moves past its threshold (0.02 dB on
S21 and on each step, 0.1 dB on S11) at any of the seven corners.

.. include:: steering.inc

In that run a steering gate tolerates 37.31 ohm (ff_slowpass, where the HG over MG-LP step moves first), which is the
description's ``steering_bound`` and the bound of the steer rows. Each gate gets 5 pF and a 20 kohm feed, 100 ns
at typ, which sets the mode switching time. VDD tolerates only 0.17 ohm in the same run, because the decoupling sits in series
with Ld in the output tank's loop and so retunes it. No on-chip decoupling reaches that (0.88 nF would), so the
description holds 40 pF and the sizing must carry the decoupling in its tank model. That is open for the repair
of the sizing. The 40 pF are drawn as eight decap_cell arrays of 5 pF, repeated along VDD, because one array of
40 pF would resonate with its own wiring near 2.4 GHz by the path inductance model below (the case in
tests/test_mim.py).

Bench
~~~~~

``benches/mim_ac.sp`` and the rows between its markers in signoff/primitives.toml are written by
``python -m pairloom.mim_bench --deck benches/mim_ac.sp --rows`` (part of ``make commit-views``), and a test
holds both to the library. For each capacitor the bench drives its top port with 1 V AC and holds every other
port at 0 V through sources that measure current. The value is the imaginary part of the current into the
bottom port over omega, so the series capacitor of the divider counts no shunt capacitance and C2 counts
everything from RFOUT to VSS. The extraction holds no inductance, so the self-resonance is found with a series
inductor in the bench that stands for the array's own paths: the partial inductance matrix of every unit's path
from the middle of its top spine to the middle of its bottom spine, all paths in parallel
(``pairloom.primitives.mim.array_inductance``, 2 by 2 um bars). That inductor is a model, not an extraction. It gives 46 pH
for a 5 pF array (benches/mim_ac.sp as written on 2026-12-23). A test holds one bar of it to Greenhouse's closed form within 2 percent. The resonance is the
frequency at which the bottom port's current turns inductive, on a sweep of 1000 points a decade up to 2 THz.
The steering gate's figure is the impedance at GATE to VSS at 2.44 GHz, with EN at 0 V and the path inductor in
series.

The table gives the cells' figures from ``signoff run signoff/primitives.toml`` of 2026-12-23 on Magic's
extraction. Values are in fF at tt and at the worst corner of each cap corner, resonances the lowest over the
seven corners. The twins of the one-capacitor arrays are their cells shape for shape, because a plain fill and
a centred fill put their units in the same places, and they give the same figures.

.. list-table:: MIM cells on the extraction (fF, GHz and ohm)
   :header-rows: 1

   * - Capacitor
     - tt
     - bcs (limits)
     - wcs (limits)
     - Lowest resonance
   * - CEX, cex_cell
     - 24.17
     - 21.86 (21.47 to 22.35)
     - 26.47 (26.00 to 27.06)
     - 343.9
   * - C1, cout_cell
     - 292.37
     - 264.70 (254.8 to 265.2)
     - 320.16 (308.5 to 321.1)
     - 37.4
   * - C1, cout_twin
     - 288.07
     - 260.40 (254.8 to 265.2)
     - 315.86 (308.5 to 321.1)
     - 55.1
   * - C2, cout_cell
     - 215.70
     - 197.18 (195.1 to 203.1)
     - 234.13 (231.9 to 241.4)
     - 25.3
   * - C2, cout_twin
     - 214.38
     - 195.86 (195.1 to 203.1)
     - 232.81 (231.9 to 241.4)
     - 37.2
   * - CDEC, decap_cell
     - 4999.9
     - 4507.2 (4416 to 4596)
     - 5492.2 (5384 to 5604)
     - 9.99
   * - CSTEER, steer_cell
     - 5001.3
     - 4509.0 (4417 to 4597)
     - 5495.7 (5383 to 5603)
     - 9.99

Every value lies within 2 percent of its row's nominal at every corner, and every resonance above 7.5 GHz. The
tightest are cout_cell's C1, 0.19 percent inside its upper limit at bcs (264.70 against 265.2 fF) and 0.25
percent at typ, and cout_twin's C2, 0.39 percent inside its lower limit at bcs and at wcs. The six and four
units put C1 over and C2 under (see above), and the cell's C1 has 4.3 fF more wiring than the twin's. steer_cell's gate reads
11.2 to 13.8 ohm (ff_cold) against its bound of 37.31 ohm. A twin drawn as one plain row was tried on
2026-12-23 and dropped: its longer buses put the decoupling's resonance at 6.3 GHz and C2 of the divider 2.3
percent under its lower limit.

By hand, one decap_cell array is six units of 23.42 um at the kit's 1.5 fF/um2 and 40 aF/um (cornerCAP.lib and
capacitors_mod.lib): 6 times (1.5 times 548.5 plus 0.04 times 93.7) is 4959 fF. ``make mim-hand`` holds the
bench's 5000 fF at tt in the last signoff run to that within 3 percent (it reads +0.82 percent), so a unit
counted twice, 17 percent, can't pass.

KLayout-PEX 0.11.1 knows no cap_cmim device. It writes each unit's plates as wiring with the MIM's capacitance
between them and no device for LVS to match, so the MIM cells are signed off on signoff's Magic extraction and
``make extracted`` skips them with that reason.
