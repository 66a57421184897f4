Sizing of the LNA
=================

The LNA is sized by ``python -m lna.sizing``, which ``make sizing`` runs. It maximises the lowest MG-LP gain at
2.44 GHz over the seven corners of the specification, while it holds a margin inside every other row of the
specification at every corner: S11 over the band in every mode, both current rows and their ratio at 1.2 V,
the MG-LP noise figure over the band and both gain steps. The result is written into ``lna/description.toml``,
which the netlist will read, and the tables below into ``doc/sizing_tables.inc``. Both are generated files,
committed with their generator, and a test holds the committed description to the one that ``make`` sizes.
The search carries the last-bit rounding of NumPy's and OpenBLAS's kernels into its result, so ``make`` runs
both with their AVX2 kernels on every CPU, the level at which the sizing gives the committed description.

Every figure in the tables comes from the run that the include file's first line names. Figures in the text
name their run where they are given. The sensitivity table of the sized design, against the equations of "Sensitivity
Analysis for Fault-analysis and Tolerance in RF Front-end Circuitry", is in doc/sensitivity.rst.

The model
---------

The sizing predicts each corner with a small-signal model of the whole circuit (``lna/circuit.py``): the ports,
the DC block and Lg off chip, the pad and ESD capacitance at RFIN and RFOUT, the gate feed Rb, Cex, Ls, M1 and
M2, M1' with M3 and M4 in the state of the mode, Ld and the divider C1 and C2. The nodal matrix is solved at
each frequency, the S-parameters are taken in 50 ohm, and the noise figure is the two-port one with a 290 K
source and a noiseless load.

The transistors come from device data (``tests/cases/device_data/``). ngspice sweeps one sg13_lv_nmos finger of
1.4/0.13 um, the kit's RF model (rfmode=1), over the gate voltage from 0.35 to 0.70 V at every corner and, for
the current rows, at 1.2 V where the corner's supply differs. Each finger sits in its own role in the LNA: M1
under its cascode, the cascode above it, a cascode that is switched off, M1' starved in MG-LP with both of its
cascodes off. For each role the deck records the 3 by 3 admittance matrix over gate, drain and source at
2.44 GHz (bulk at VSS), the drain current and its noise, and the gate resistance. A device of n fingers is n
times a finger, which is how the layout draws it and how KLayout-PEX extracts it. The drain noise is the
model's own channel noise, and the gate resistance is a noise voltage in series with the gate. The gate's
induced noise is not modelled, which makes the predicted noise figure slightly optimistic.

Note that the RF model's gate resistance is large: 115 ohm a finger as the operating point reports it, and
213 ohm as the real part of the gate impedance at 2.44 GHz, against 72 ohm with rfmode=0. A device of n
fingers as one instance (ng=n) gets a per-instance part of 40 ohm that n separate fingers don't have, so the
schematic-level decks write one instance a finger. The KLayout-PEX netlists give every finger rfmode=0, so
the sign-off benches will see less gate resistance than the sizing assumes.

The spirals are their own model (``pairloom/primitives/spiral_model.py``) at the corner's temperature and sheet resistance.
During the search a spiral's impedances are scaled for an inductance between drawn geometries; the result is
then drawn as the spiral of the library's width, space and turns whose inductance is the searched one, and the
other parts are searched once more around the drawn spirals. The MIM capacitors are ideal values scaled by the
corner's cap_carea (0.9, 1 or 1.1 times), and Lg has a quality factor of 40 at 2.44 GHz.

Rb is taken as it is drawn in the bias cell: equal strips of one of the kit's poly resistors in series, each
strip the kit's model with its value at the corner's sheet resistance and temperature and with the capacitance
to the substrate that the model puts at both of its ends. The inner nodes between the strips are nodes of the
network, so a long feed acts as the lossy RC line that it is at 2.44 GHz (omega R C is about 8 for 50 kohm of
rppd). The schematic-level decks write one kit instance a strip. Taking the same feed as one strip lumped at its
two ends, as the sizing first did, makes the worst S11 about 0.6 dB better and the gain about 0.1 dB higher at
ss_fastpass than ngspice gives on the strips (``tests/test_sizing.py``).

Pad and ESD
-----------

RFIN and RFOUT each reach the board through an 80 um square bond pad on TopMetal2 alone, protected by the kit's
2 kV ESD diodes (diodevdd_2kv from the pad to VDD and diodevss_2kv from VSS to the pad), as ``lna/pad.py``
describes. The pad's capacitance comes from its area and the process specification's area capacitances of the
layers below it in series, plus the kit's TopMetal2 fringe. The diodes' capacitance comes from ngspice on the
kit's models at the pad's voltage (0.55 V at RFIN, 0 V at RFOUT), held to their model cards. The description
holds the value at tt, and every bench to come places it between the lna cell and the off-chip parts. Over
every corner, RFIN's gate bias from 0.40 to 0.70 V and the pad's spread, RFIN ranges from 86.4 to 105.5 fF and
RFOUT from 88.7 to 108.7 fF (``python -m lna.pad``). The datasheet will state this range for S11.

Adding the layers in series treats the missing metal layers as zero thickness, so the pad's capacitance is
higher than the kit's Magic rules give for TopMetal2 to substrate (about 31 fF against 44 fF). The stated
range therefore does not reach down to the Magic figure, and that test case is listed as a miss.

Bias law
--------

M1 and M1' get their gate voltage through Rb from a mirror finger of the same 1.4/0.13 um size, so they copy
its current density. ``lna/bias.py`` builds three references at schematic level with kit devices and rppd:
a plain mirror fed by a resistor from VDD, a beta multiplier (constant gm) copied into the mirror finger, and a
blend with half of each at tt. Each is tabulated over the design current at every corner
(``tests/cases/bias/``). The sizing searches each law's passives at 30 fingers. For each law the design current
is the highest at which both current rows and their ratio hold their margin at every corner at 1.2 V, because
the current rows don't depend on the passives and the gain only rises with the current.

The mirror finger sits in a replica of M1's stack, under a cascode finger whose gate is at VDD as M2's, and its
gate is one rppd drop below that cascode's drain. M1 then carries the mirror's current within 0.9 to 4.2 percent
at 15 uA a finger at every corner (``python -m lna.bias`` and its test), where a diode-connected mirror finger
left M1 13 percent over it at ff_hot and 9 percent under it at ss_cold.

The current rows bind at ff_hot, where the M1 current of every law is highest, while the gain row binds where
the current is lowest. So the law that wins is the one whose M1 current spreads least over the corners, not the
one that holds gm. Over the four corners at 1.2 V, M1's current spreads 1.45 times with the plain mirror,
1.95 times with the blend and 2.60 times with the beta multiplier, whose current rises at hot, where mobility
falls, and falls at ss_cold. The chosen law is the one with the highest lowest MG-LP gain among those that hold
every other margin, which is the plain mirror: 8.18 dB at 30 fingers against 7.94 dB for the blend and 7.60 dB
for the beta multiplier, which hold neither the gain nor every margin (the bias-law table below).

Margins
-------

The sizing holds these margins inside the specification's limits, for extraction and mismatch to fit.

.. list-table::
   :header-rows: 1

   * - Rows
     - Margin
   * - S11 in HG, MG-LP and LG over the band
     - 1 dB
   * - MG-LP noise figure over the band
     - 0.3 dB
   * - Gain steps, HG over MG-LP and MG-LP over LG
     - 0.1 dB at each end of the window
   * - Supply current in MG-LP and HG at 1.2 V
     - 10 uA
   * - HG over MG-LP current
     - 0.02

The last search, around the drawn spirals, also holds S11 at the specification's limit (with no margin) at both
ends of the pad's range, 86.4 and 105.5 fF at RFIN with the matching RFOUT values, in every mode at every
corner. The tables give the RFIN capacitance range over which S11 then holds.

The search runs SLSQP twice. It first finds the point where the least of all scaled margins (the MG-LP gain's
over 8 dB among them) is largest. Where that point clears every row, it then raises the lowest MG-LP gain with
every other margin held. S11 and the noise figure enter at both band edges and at 2.44 GHz, and the predicted
figures below are read at 16 points over the band.

Results
-------

.. include:: sizing_tables.inc

The second table compares the three bias laws. The third gives every row at every corner, with the margin to
the specification's limit in brackets (negative where the row is missed). The fourth holds the sizing's model
against ngspice at schematic level at tt, with the same parts, the spiral model of exactly these spirals and
one kit instance a finger (Re(Zin) within 10 percent, the S11 minimum within 2 percent, the MG-LP gain within
1 dB). The test ``tests/test_sizing.py`` runs the same comparison.

The sized design is the plain mirror with 30 and 10 fingers at 14.18 uA a finger at tt, fed through 25 kohm of
rppd. Its lowest MG-LP gain is 8.19 dB, at ss_hot, and its worst S11 over the band is -12.5 dB (LG at
ss_fastpass), 2.5 dB inside the limit. The margin on MG-LP's step over LG and on the MG-LP current is exactly
the one held (0.1 dB at ss_hot and 10 uA at ff_hot), so these two rows bind the design. S11 holds its limit for
an RFIN capacitance from 86.4 to 117.7 fF, which covers the pad's stated range, and sits on the limit at its low
end. These figures are from the run of ``make sizing`` of 2026-12-23 that wrote the committed description. Its
second simulation at tt, with Rb's four strips in ngspice, gave 9.26 dB against the model's 9.27 dB in MG-LP.

The sizing exits with an error and writes neither the description nor the tables when the final design misses
a margin that it holds or its lowest MG-LP gain is under 8 dB, when ngspice disagrees with the model at tt, or
when S11 misses its limit at the description's own pad. No bias law or finger count is taken when none holds
every margin. ``tests/test_sizing.py`` holds every row of the committed description to its margin at every
corner and the lowest MG-LP gain to ss_hot or ss_fastpass, so a re-sizing that loses a margin or moves the worst
gain to another corner fails ``make test``.

The paper's Table VI was re-derived at tt alone, at its MG-LP current of 0.43 mA and with 30 fingers, by the same
search with the pad in place. The paper used no pad, L 0.12 um and another kit, so only the pattern can be
compared: with the pad at RFIN our input needs a larger Ls and Lg and almost no Cex.

Gate feed
---------

Rb's value and material were chosen outside the search, by ``python -m lna.feeds``, which sizes the continuous
parts once more around the description's spirals for each feed, and by the start-up bench. The table is from
the run named in its first line, on the description that was sized before Rb was modelled as drawn.

.. include:: feeds.inc

At the same resistance, rhigh is the better feed, because it needs about a fifth of rppd's area a kohm and so
loads RFIN less: 8.46 dB against 8.24 dB at 50 kohm. The feed also sets how fast RFIN's off-chip DC block charges
at start-up, and there the feed is at its highest resistance, which is ss_cold. rhigh's sheet resistance at wcs
and -40 C is 1.45 times its typical value, and rppd's only 1.09 times. In a sweep of Rb on the bias cell's schematic with the
start-up bench's RFIN load (ngspice, 2026-12-23, not committed), 5 us at ss_cold held with 10 pF and 10 percent
to spare up to 25 kohm of rppd (4.30 us, and 4.73 us at 11 pF), and 30 kohm took 4.55 us. At that
resistance at ss_cold, rhigh (18.7 kohm) gives 8.08 dB and rppd 8.18 dB, so Rb stays rppd, at 25 kohm in four
strips of 0.5 um. Against the 50 kohm that was drawn first, this costs about 0.06 dB of the lowest MG-LP gain
and 0.04 dB of NF.

A start-up path around Rb would let the feed grow again. A transmission gate from the bias node to RFIN, held
on for a few microseconds after power-up by a timer on the reference current, was tried in ngspice on
2026-12-23 (a throw-away probe, not committed). With 50 kohm it settled in 3.52 us at ss_cold with 10 pF and
handled up to about 14 pF, and added 4.4 fF at RFIN. It was not drawn: it adds about 1,000 um2, eight devices
and a diffusion on the pad node, and the charge that the DC block draws at start-up comes mostly through the
bias cell's 260 kohm shift resistor, not through Rb, so no feed alone reaches 22 pF.

Not done here
-------------

Ld with TopMetal1 beside TopMetal2 was not searched, because the Spiral primitive draws its windings on
TopMetal2 alone. The spirals keep the library's width and space, and its turns wherever the PCell can draw the
diameter that the searched inductance needs (both kept their turns here).

The pair and the spirals of ``pairloom/library.py`` still carry the plan's start values (30 and 10 fingers,
Ls 2.38 nH and Ld 10.5 nH), because their sign-off rows in ``signoff/primitives.toml`` are set on those values. The netlist
and the LNA's cells take the description's parts when they are assembled. The tests check that the description's
pair and spirals can be drawn by the primitives.

The sized spirals are larger than the plan's. Their outer diameters are 248.6 um (Ls) and 275.4 um (Ld), so
their bounding squares alone take 137,600 um2, more than the 120,000 um2 of the area stretch row, which the
layout will therefore miss unless the spirals are drawn smaller (figures from the committed description, read
on 2026-12-23).

The crossings and the mismatch spread are not part of the sizing. The VDD decoupling and the supply's own
impedance are not in the sizing's model (review row 34); the netlist's benches will hold them.
