Design review
=============

The plan, "pairloom architecture", was examined once before any design work by reviewers who had only the
requirements and the plan, and who worked concrete cases at schematic level. Every finding of "Design review of
the pairloom plan" is kept here with its fix, now part of the plan, and with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 1
     - high
     - MG-LP gain at ss_hot is short. With real spirals (Ld quality factor 13.5 at tt and 9.9 at ss_hot) and the
       resistor mirror, tuned at typical, S21 was 10.7 dB at tt and 7.2 dB at ss_hot, under the specification's
       8 dB. The best worst-corner tuning of Cex, C1 and C2 reached 7.8 dB, and an ideal constant-gm bias with
       that tuning 8.5 dB.
     - Sizing maximises the lowest MG-LP gain over every corner while S11 holds at each one. The bias is a
       constant-gm reference, and Ld can use TopMetal1 and TopMetal2 in parallel. Every binding corner takes the
       target TopMetal sheet resistance, and the spread moves to the crossing runs, where a miss becomes a row or
       is listed.
     - The s21_mg row of signoff/lna.toml at every corner on the schematic (8.08 dB at ss_fastpass, 8.15 dB at
       ss_hot, in the signoff run of 2026-12-24 that doc/lna.rst names), and the sizing's test of MG-LP gain
       at ss_hot.
   * - 2
     - high
     - Supply current at ff, 85 C, fast rppd (bcs) and 1.2 V with the resistor mirror was 0.591 mA in MG-LP and
       0.773 mA in HG, over the specification's 0.55 and 0.75 mA. The first corner set paired ff only with
       -40 C (0.505 and 0.662 mA) and hid the overrun.
     - Binding corners now include ff_hot (ff, 85 C, low supply), ss_cold, and the corners that set passives
       against transistors (ss_fastpass and ff_slowpass). The bias comes from a constant-gm reference whose own
       branches draw at most 30 uA.
     - Not written yet: the idd_mg, idd_hg and idd_ratio rows at ff_hot and ss_fastpass in signoff/lna.toml,
       run in CI.
   * - 3
     - high
     - The sketch's NF divided the total output noise by the source's share, which counts the 50 ohm load as
       well. A matched 3 dB pad read 6.0 dB and a 6 dB pad 9.0 dB. MG-LP at ss_hot read 3.78 dB against a
       two-port NF of 2.98 dB.
     - The noise bench gives the two-port NF. The output termination is noiseless (or its share is subtracted),
       the source is referred to 290 K, and the whole MG-LP circuit is simulated with M1', M3, M4 and the bias.
     - ``tests/test_noise_bench.py``: a matched 3 dB pad at 27 and 85 C (3.0856 and 3.4928 dB, as expected) and
       a Friis check at tt; the nf_mg row of signoff/lna.toml (2.95 dB at ss_hot).
   * - 4
     - high
     - A spiral drawn as a single TopMetal2 track with one underpass (3 turns, w 5 um, s 2 um, 3.37 nH as drawn)
       came out of the kit's LVS deck and KLayout-PEX as nr_r 1 and d 189.79 um, because the deck counts every
       turn as its own TopMetal2 piece. Those values give 0.59 nH.
     - The Spiral primitive draws the kit's inductor2 geometry (one TopMetal2 ring per turn, crossings on
       TopMetal1). The extracted w, s, d and nr_r must match the description.
     - LVS of ls_cell and ld_cell and their inductor2 PCell twins in signoff/primitives.toml, and
       test_kit_deck_reads_the_description and test_kit_deck_reads_each_library_spiral in tests/test_spiral.py,
       which run the kit's LVS deck on generated spirals of one to six turns and require w, s and d within 5 nm
       and nr_r equal.
   * - 5
     - high
     - The signoff command wants our extraction to hold at least half of Magic's capacitance. Magic counts the spiral's metal
       as wiring (145 fF on the test spiral, with LA and LB merged), while KLayout-PEX leaves out the metal under
       the IND marker (4.5 fF).
     - The spiral's oxide and substrate capacitance is written as explicit capacitors on its nets, in the
       schematic and in the extraction, outside the subcircuit. The route is proved on one spiral cell and one
       guard-ring cell with ``signoff run --only drawn`` before the LNA is laid out.
     - The pex check on ls_cell, ld_cell and their twins in signoff/primitives.toml. Not written yet: the pex
       check on lna.
   * - 6
     - medium
     - KLayout-PEX writes a spiral as a three-pin subcircuit named inductor (LB, LA, sub!), while the plan had a
       two-pin model, so every post-layout run would stop in ngspice. A net carrying two labels also came out
       with ports A and LA joined.
     - The model takes the name and pins that the deck writes, with the substrate pin tied to VSS. Spirals are
       placed as subcells, so only the top cell's labels name ports.
     - The spiral_ac bench in signoff/primitives.toml, which simulates the extracted spiral cells with
       models/spiral.lib at three corners. Not written yet: ``signoff sim signoff/lna.toml sp --corner tt`` on the
       LNA's extracted netlist.
   * - 7
     - medium
     - The planted 2:1 M1' fault passed every row assigned to it at every corner. The steps stayed at or below
       2.27 and 1.62 dB, HG current at or below 0.735 mA, and S11 at or below -12.1 dB. The locked pending list
       also had no place for such a miss.
     - A new specification row, idd_ratio, asks for 1.25 to 1.40 at 1.2 V (1.30 on the design, 1.45 with the
       fault), and the fault's entry names it. The gain-step rows' miss is listed under ``miss:``, which the
       locked pending list now allows. The design itself is unchanged.
     - Not written yet: signoff's faults check with the m1_ratio fault.
   * - 8
     - low
     - The start sizes could not be drawn. Fourteen fingers of 3 um have no 3:1 partner (4.67 fingers) and no 1:10
       mirror (1.4 fingers). Rounding to one or two real fingers puts Iref at 28.6 or 57 uA, which breaks
       either the current row or the gain row.
     - M1 and M1' are 30 and 10 fingers of 1.4 um, and the bias devices use whole fingers of the same width.
       Constructors refuse a ratio that the finger counts cannot give.
     - test_partner_of_1_4_fingers_raises and test_fourteen_fingers_have_no_3_to_1_partner in
       tests/test_pair.py, and LVS of gm_cell and gm_twin in signoff/primitives.toml.
   * - 9
     - low
     - Two-tone IIP3 moved with the time step. At 5 ps and reltol 1e-5 it read -9.94 dBm at -40 dBm per tone
       and -5.88 dBm at -30 dBm. At 1 ps and reltol 1e-9 it read -6.68, -6.50 and -6.36 dBm at -45, -40 and
       -35 dBm. Above about -38 dBm per tone the extrapolation swings by several dB.
     - Tones are at most -40 dBm each, with a 1 ps maximum step, reltol at most 1e-6 and a lead of at least
       25 ns. A recorded convergence run must show that halving the step moves IM3 by less than 0.5 dB.
     - Not written yet: the recorded convergence run at tt, and a unit test of the post script on a known cubic
       nonlinearity.
   * - 10
     - low
     - mu_min was 1.0004 at 10 GHz in every mode and corner. There C2 nearly shorts RFOUT and mu tends to 1 for
       a reactive output, so the row would pass or fail on rounding whatever the amplifier did.
     - The stability row spans 0.5 to 7.5 GHz, three times the top of the band.
     - Not written yet: the stability row in signoff/lna.toml.

Second review of the plan
-------------------------

A second reading of the plan and the specification found three more cases. Nothing was simulated in it, so
each was checked against what is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 11
     - high
     - Lg is off chip, so RFIN passes a bond pad and its ESD protection. With 100 fF from RFIN to ground, a match
       that is perfect without it (gate side 45.7 - j172 ohm, Lg adding 4.3 + j172 ohm) moves to about
       33 + j34 ohm, so S11 is about -7 dB. No bench holds that capacitance, so every S11 row would still pass.
     - Every LNA bench will hold a stated pad and ESD capacitance at RFIN and RFOUT, between the lna cell and the
       off-chip parts, and the sizing will include it. The datasheet will give the allowed range.
     - Not built yet: the LNA benches and the sizing. The S11 rows stand in signoff/pending with this reason.
   * - 12
     - high
     - A post-layout netlist with capacitance alone passes sign-off with zero-ohm wires. At ss_hot Ld has
       16.3 ohm in series (Q 9.9), and 2.2 ohm of routing and vias in the tank loop costs about 0.55 dB, enough to
       take 8.5 dB under the 8 dB limit unseen.
     - Our extraction runs KLayout-PEX's 2.5D engine with resistance and capacitance, and ``pairloom extract``
       fails when a net that the description names (D1, D1P, G, S and VSS on gm_cell) carries no resistor.
     - test_net_without_resistor_fails and test_net_with_resistors in tests/test_extract.py, and
       ``make extracted`` in CI, which stops on a net without resistance.
   * - 13
     - high
     - The spiral model's substrate loss (a resistor in series with each half of the oxide capacitance) had no
       place in the netlists, which were to carry the capacitance alone. For Ld, 50 fF with 500 ohm in series at
       the drain end adds about 3.9 kohm across a 1.6 kohm tank, about 1.6 dB of gain that no row would see.
     - The oxide capacitance and the substrate network (since row 14 a resistor with a capacitor beside it)
       are written in series, outside the subcircuit, at each end of every spiral. The extracted netlist holds
       the same elements as the Python model that sizing will use.
     - test_spice_model_matches_python_at_every_corner in tests/test_spiral_model.py holds ngspice (model and
       outside elements) to the Python impedance within 0.1 percent at 0.5, 2.44 and 7.5 GHz at all seven
       corners. Not built yet: the LNA's schematic-level simulation view.

Review of the landed primitives
-------------------------------

Once the pair, the isolated ring and both spirals had landed, the code was read and short probes were run on a
copy, and the spiral model was held against a measured SG13G2 spiral (2 turns, w 12 um, s 3 um, inner diameter
200 um, two dies). The rows below are that review's findings, each with the repair that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 14
     - high
     - The spiral model's Q was 0.63 of measurement at 2.44 GHz (measured differential Q 13.0 to 13.2, model
       8.3). Its series resistance took a one-sided skin factor (2.02 on TopMetal2, where the measured
       resistance rose 1.30 times over DC), and its substrate branch had no substrate capacitance, so it
       conducted about twice the measured shunt current. With that model Ld's Q was 6.25 and the best
       worst-corner MG-LP gain 7.45 to 7.63 dB, under the specification's 8 dB.
     - The series resistance now comes from a 2D filament solution of the winding's cross-section (skin effect
       on every face, edge crowding and proximity between turns), written into the SPICE model as R and L
       sections, and the substrate is a resistor with a capacitor beside it (their product the silicon's
       resistivity times its permittivity, 52.7 ps). Nothing is fitted to the measurement. Ls and Ld were
       redrawn so that the repaired model gives 2.38 and 10.5 nH at 2.44 GHz.
     - tests/test_spiral_check.py holds the model to both dies at 2.44 GHz (L within 10 percent, Q within
       20 percent, differential and with LB grounded, and the DC resistance within 15 percent), with cases just
       past each limit. The crowding solution, its sections and the ngspice model are held to each other in
       tests/test_spiral_model.py. Ld's Q is the ld_quality stretch row.
   * - 15
     - high
     - ``pairloom extract`` exited 0 on gm_cell although KLayout-PEX left out 234 of 916 contact shapes (the
       whole ntap ring) and reported net $I3 undriven, so the signed-off netlist lacked the NWell ring's tie to
       VDD. The cause was Recog.diode over the whole NWell ring, which takes the ring's Activ out of the kit's
       ntap layer.
     - Recog.diode now leaves a slot over the ntap contacts, so the ring is ntap and on VDD in the extraction,
       while the kit still recognises the same isolbox. ``pairloom extract`` fails on dropped shapes, undriven
       nets, nets that no label reaches and unknown warnings, unless the cell lists the net with a reason.
     - The warning cases and the extraction of a freshly built gm_cell in tests/test_extract.py, and
       ``make extracted`` in CI.
   * - 16
     - medium
     - check-layout took the guarded box from the description. A GDS with a ptap ring around (0, 0)-(10, 6) um
       and two fingers drawn outside it, at x = -5 and 15 um, passed the ring and the centroid rules.
     - The ring rule now finds the devices in the drawing (every gate, dummies included, and the IND marker of a
       spiral), and fails when none is drawn.
     - tests/cases/layout_check/make_outside_fingers.py and its cases in tests/test_layout_check.py.
   * - 17
     - medium
     - Nothing in CI showed the NWell ring on VDD. The kit-LVS stand-in moves the isolbox's NWell terminal to
       its own net, and signoff's lvs item for the isolated cells is open on its ``tool:`` row, so a VDD label
       moved off the ntap ring passed.
     - check-layout has a well tie rule: every VDD label reaches an ntap on the NWell ring around the devices,
       no other label shares its net, and nBuLay covers the ring's opening and reaches under the ring.
     - The tie cases in tests/test_layout_check.py (label moved, contacts removed, nBuLay removed, no label),
       and the planted fault tests/faults/vdd_pin_off_ntap.patch in signoff's faults check.
   * - 18
     - medium
     - No Python package was pinned (a fresh ``make`` resolved the klayout module 0.30.14 beside the 0.30.8
       binary), the Makefile named one machine's Python 3.12, and ``make`` alone did not build the extracted
       netlists that ``signoff run`` reads.
     - One constraints file pins both virtual environments, Python 3.11 and 3.12 are looked up and refused with
       a message when missing, and ``make`` builds every view and netlist that signoff reads.
     - ``make`` then ``signoff run signoff/primitives.toml`` on a clean clone, and ``.ci/run``.
   * - 19
     - medium
     - With a plain mirror the supply current peaks at ff_hot (0.549 mA at the 0.48 mA setting, against the
       specification's 0.55 mA), while a constant-gm reference raises the current where mobility falls.
     - The sizing compares a plain mirror, a constant-gm reference and a blend at every corner and picks one,
       and the bias cell is built to it.
     - The bias-law table of the sizing (doc/sizing.rst, ``make sizing``); the bias cell's own current rows at
       seven corners come with the bias cell.

Budgets that closed
-------------------

The review found these budgets closed with no change: headroom at 1.14 V (0.56 V across M1 at ss_hot), start-up
of the resistor-fed diode reference, the MG-LP node between M1' and the steering cascodes (1 to 2 mV), S11 over
the corners (worst -13.0 dB), IIP3 in HG (-9.2 to -1.3 dBm) and the gain steps (1.42 to 1.74 dB and 0.80 to
1.12 dB, with about 0.1 dB of mismatch spread). The Ls-turn fault (S11 reaches -8.9 dB when the turn costs
30 percent of Ls) and the steering-short fault (all three modes collapse) are both caught by their rows. Two
figures did not fail but are watched: the area stretch row, because the two spirals alone take 116,800 of the
120,000 um2, and the CI time, because the two-tone bench needs about 70 s per level on a finger-by-finger netlist.
These are the review's figures, and we have not run them again.

Review of the sizing
--------------------

Once the LNA was sized, the sized design and the code that sized it were probed with ngspice at schematic
level, with the extracted netlist's device form, the pad's range, mismatch samples and the bias
reference. The rows below are that review's findings. Rows 20 to 23 and 27 concern the netlist, the
benches and the bias cell, which the next steps build.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 20
     - high
     - The KLayout-PEX netlists give every finger rfmode=0, which leaves out the RF model's gate resistance (rgo and rshg scale with rfmode). With the sized parts and rfmode=0 on every finger, the worst in-band S11 is -8.84 dB (MG-LP at ss_fastpass), and -9.10 dB with the extraction's shared-diffusion areas as well.
     - The sizing assumes the kit's RF model, so every netlist of the LNA that is simulated must carry rfmode=1 on each sg13_lv_nmos finger. The schematic does; the extraction of the layout issue must too.
     - ``tests/test_lna_netlist.py`` on the schematic; open for the extraction.
   * - 21
     - high
     - A netlist that writes M1 as one instance with ng=30 gets the RF model's per-instance gate resistance (40 ohm) once instead of 30 times in parallel: S11 misses -10 dB at six corners (worst -6.72 dB) and MG-LP falls to 7.88 dB at ss_fastpass.
     - Every netlist writes one instance a finger, as the extraction does and the schematic-level decks already do.
     - ``tests/test_lna_netlist.py`` fails on any M1, M1', M2, M3 or M4 finger that is not one instance of ng=1 with rfmode=1.
   * - 22
     - high
     - The bias mirror is one finger, whose threshold spread (about 9 mV, one sigma) moves M1's current by about 10 percent. In 40 mismatch samples with the plain reference, 13 put the HG current above 0.75 mA at ff_hot and 9 put MG-LP below 8 dB at ss_hot. The specification's Monte Carlo rows hold only the gain steps, which stay inside their window, so signoff would not see it.
     - The bias cell trades the mirror's finger count against its own current, and every Monte Carlo bench carries the bias cell rather than an ideal gate voltage. Open until the bias cell lands.
     - The bias cell's mismatch row (3 sigma of its current over 40 samples).
   * - 23
     - medium
     - The stability row is decided by rounding at its lower edge: mu_min is 1.00042 at 0.5 GHz at ff_cold, because the divider leaves RFOUT almost lossless there (S22 magnitude 0.99957).
     - A lossy path at RFOUT at low frequency, or a margin on mu in the sizing. Not done yet: on the schematic the sp bench reads 1.00043 at ff_cold, so the row still passes by its rounding. Open.
     - The stability row of signoff/lna.toml.
   * - 24
     - medium
     - Little S11 margin was left at the low end of the pad's range (-10.01 dB at 86.4 fF), and Rb as the kit's rppd (with its capacitance at RFIN) took another 1.1 dB of S11 that the ideal Rb of the model did not show.
     - Rb is the kit's rppd of 0.5 um width in the model (its sheet at the corner and its end capacitance) and in the schematic-level decks, and the last search holds S11 at the limit at both ends of the pad's range.
     - The second simulation in tests/test_sizing.py (with Rb as rppd in ngspice), and the RFIN range over which S11 holds in doc/sizing.rst.
   * - 25
     - low
     - The bias replica's cascode runs in triode at ff_hot (vds 0.105 V against vdss 0.204 V at 1.14 V), while a comment in lna/bias.py said it stayed in saturation.
     - The comment now says so. M1's current comes from the gate voltage in the table, which includes the effect. The level shift is revisited with the bias cell.
     - The bias cell's current rows at seven corners.
   * - 26
     - low
     - The committed bias-law table showed 0.001 for every law's highest current, which its generator no longer wrote.
     - The tables were written again by the generator.
     - A test that holds doc/sizing_tables.inc to the tables that make writes.
   * - 27
     - low
     - In ngspice-45 a 290 K source written as a resistor with temp=16.85 gives a noise figure of 0.387 dB on a plain through with a noiseless load, where 0 dB is right.
     - The noise bench subtracts the source's own noise at the circuit temperature instead (3.0856 dB on a matched 3 dB pad, as expected).
     - The noise bench's unit test on a matched 3 dB pad.

Checked and closed: the model against ngspice at every corner and mode (S21 and S11 within 0.03 dB),
the two-port noise figure in MG-LP (worst 2.83 dB at ss_hot, 2.81 dB with rfmode=0), the headroom of
M1 to M4 and of the mirror at the corner's supply (at least 0.34 V above vdss), the currents at 1.2 V
with the real reference at ff_hot (0.538 and 0.704 mA, ratio 1.308), the reference's start-up (one state
over VDD swept up and down at four corners, and a 10 us ramp), and the gain steps over the corners (1.37
to 1.57 dB and 0.804 to 0.900 dB). These are the figures of that review, on the design before row 24's
repair, and were not run again on the final one.

Review of the bias primitives
-----------------------------

The mirror, the rppd resistor and the bias cell were probed in ngspice at schematic level and on their
extracted netlists while they were built. These rows are what the probes found.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 28
     - medium
     - The sizing's Rb widened the rppd strip by the process specification's 6 nm alone, while the kit's model
       widens it by 12 nm (6 nm in its subcircuit and 6 nm in the model card). Its 97.04 um strip simulated
       49.42 kohm, 1.2 percent under 50 kohm.
     - One rppd formula in pairloom/primitives/resistor.py with the model's 12 nm, used by the sizing, the bias laws and
       the PolyResistor. The LNA was sized again with it (Rb 98.19 um; Cex, C1, C2 and the spirals moved in
       their last digits; in the make sizing run of 2026-12-23 the lowest MG-LP gain stayed at 8.32 dB).
     - test_the_sizing_rb_simulates_its_value and the rppd rows of signoff/primitives.toml at seven corners.
   * - 29
     - medium
     - The plan asks for a start-up branch whatever the law. The chosen law's reference, rppd into a PMOS
       diode, has one operating point, so a start-up branch would only draw current, and removing one could
       not give a reference that never starts.
     - No start-up branch is drawn. The start-up rows run at ss_cold and ff_hot from zero with 10 ns and
       10 us ramps, and a planted bug that leaves the reference resistor out stands for a reference that never
       starts.
     - The start-up rows, and tests/test_bias_startup.py with tests/faults/bias_no_reference.patch.
   * - 30
     - low
     - In a schematic-level probe of 2026-12-23 at ff_hot, with ngspice's trapezoidal rule the start-up
       transient settled 0.5 percent off the operating point and
       wobbled by 1 percent at 100 ns steps, which a tighter band would read as a late start-up.
     - The start-up bench uses Gear integration, which settles on the operating point to five digits.
     - The start-up rows.
   * - 31
     - medium
     - In the signoff run of 2026-12-23, over 40 mismatch samples at tt the one-finger copy of M1 spreads by
       13.8 percent (sigma over mean) in bias_cell, against the stretch row's 1.67 percent. It is row 22's spread, measured: MMIR is one
       minimum-length finger.
     - None within the 30 uA budget, since MMIR must keep M1's density. The stretch row records it, and the
       LNA's Monte Carlo rows will show what reaches the gain and the current.
     - The stretch rows cell_copy_mc and twin_copy_mc.

Row 25 stays as it was: MCAS in the drawn cell runs in triode at ff_hot as the replica did, and the copy of M1
carries 4 percent more than MMIR there. The copy-current rows hold it (17.70 uA at ff_hot and 1.2 V against
the greatest 18.00 uA in the signoff run of 2026-12-23).

Review of the MIM arrays
------------------------

The arrays were drawn, extracted by signoff's Magic and run through their bench at every corner while they were
built, and the LNA's steering gates and VDD were loaded at schematic level with finite impedances to ground
(``python -m lna.steering``). No outside reviewer read this change. The plan changed as below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 32
     - high
     - The first divider array (18 and 13 units of 3.2 um in a ring of dummies, each channel's top and bottom
       buses laid over each other) extracted at 324 fF for C1 and 314 fF for C2, against 286.4 and 206.2 fF,
       in a signoff run of 2026-12-23. The buses' edges over each other and the dummies' VSS plates beside RFOUT
       were most of it.
     - Top and bottom buses apart in each channel, no dummies, 8 and 5 larger units, and each capacitor drawn
       short of its value by the wiring that Magic then extracts (35.0 fF for C2, 8.8 fF for C1).
     - The value rows of every MIM cell at seven corners.
   * - 33
     - medium
     - Magic's netlist holds the wiring as fixed capacitors, while the kit's cap corners move the MIM. About a
       sixth of C2 as drawn is wiring, so at bcs and wcs the extracted C2 differs from the sizing's scaled C2
       by about 3.5 fF.
     - The value rows scale only the units' share. The sizing still scales all of C1 and C2, which the netlist
       and layout issues must take up when they re-tune from extraction.
     - The bcs and wcs value rows; open for the sizing.
   * - 34
     - high
     - VDD tolerates 0.17 ohm to ground at 2.44 GHz (ff_cold) before a figure moves past its threshold, since
       the decoupling sits in series with Ld in the output tank's loop. The described 40 pF gives 2.05 ohm at
       bcs and takes up to 0.24 dB of S21 at ff_cold in the study of 2026-12-23.
     - None in the arrays: no on-chip decoupling reaches it. The repair of the sizing (rows 37 to 40) left the
       supply's impedance out of the sizing's model, because it depends on the supply feed that the netlist's
       benches will define. The sp and noise benches now feed VDD through a bond wire of 1 nH and 0.1 ohm, with
       the lna's eight decoupling arrays on chip. At tt that costs 0.09, 0.06 and 0.12 dB of S21 in MG-LP, HG
       and LG against an ideal supply (runs of copies of the sp bench on 2026-12-24), and every row still holds
       at every corner on the schematic (doc/lna.rst). The sizing's
       model still leaves the supply out, which is most of its lead over the bench (doc/lna.rst).
     - doc/steering.inc; the sp and noise benches; open for the sizing.
   * - 35
     - medium
     - One array of the 40 pF VDD decoupling resonates with its own paths near 2.4 GHz by the path inductance
       model (a case of tests/test_mim.py), inside the band.
     - Eight decap_cell arrays of 5 pF, repeated along VDD, each resonating at 10.0 GHz or more.
     - decap_cell_cdec_resonance; tests/test_mim.py.
   * - 36
     - low
     - KLayout-PEX 0.11.1 extracts no cap_cmim device: it writes each unit's plates as wiring with the MIM's
       capacitance between them (739 fF of wiring on a 492 fF divider).
     - The MIM cells are signed off on signoff's Magic extraction, and ``make extracted`` skips them with that
       reason.
     - The pex and lvs items of the MIM cells.

The steering gates close: each tolerates 37.31 ohm (ff_slowpass), and its 5 pF and 20 kohm give 11.2 to 13.8
ohm on the extraction in the signoff run of 2026-12-23.

Review of the sizing's margins
------------------------------

After the MIM arrays landed, the sizing and the bias cell were probed at schematic level in ngspice, with Rb
drawn as it is in the bias cell, with RFIN's real load on the start-up bench and with the whole bias cell in
place of the ideal gate voltage. The failing cases give the figures of those probes. Rows 37 to 40 are repaired here. Rows 41 and 42 are carried by the issues that
build the Monte Carlo rows and the noise bench.

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 37
     - high
     - The sizing took Rb as one rppd strip of 98.19 um, which the kit's model lumps at its two ends (4.7 fF at
       RFIN). The drawn Rb is four strips of 24.34 um with loaded inner nodes, a lossy RC line at 2.44 GHz. With
       Rb as drawn, MG-LP S21 at ss_hot fell from 8.30 to 8.20 dB and the worst S11 from -12.60 to -12.01 dB,
       and to -9.62 dB at the low end of the pad's range, so the stated range was not true.
     - The model and the schematic-level decks take Rb strip by strip, each with the kit's model and the
       capacitance it puts at both ends. rppd and rhigh were compared (``python -m lna.feeds``), and the design
       was sized again with 25 kohm of rppd. Its S11 holds from 86.4 to 117.7 fF at RFIN, and its lowest MG-LP
       gain is 8.19 dB at ss_hot.
     - ``tests/test_sizing.py``: the model against ngspice on the strips at ss_fastpass (S21 within 0.05 dB,
       worst S11 within 0.2 dB), which the lumped strip misses; the pad range of the committed design.
   * - 38
     - high
     - The start-up bench loaded RFIN with one finger's gate. With the pad, Lg, the 10 pF DC block and the
       50 ohm source on RFIN, the copy current settled in 5.64 us at ss_cold after a 10 ns ramp, past the rows'
       5 us. The block charges through Rb and, since D sits at VDD while it charges, through the bias cell's
       260 kohm shift resistor.
     - The bench carries RFIN's load, written from the description by ``python -m lna.rfin_load``. Rb is 25 kohm,
       the largest rppd value that starts within 5 us at ss_cold with 10 pF and 10 percent to spare (4.30 us).
       The start-up time against the DC block is tabulated for the datasheet (doc/primitives.rst). A start-up
       path around Rb was tried and not drawn (doc/sizing.rst).
     - The start-up rows of signoff/primitives.toml at ss_cold and ff_hot; ``tests/test_bias_startup.py``.
   * - 39
     - medium
     - ``lna/sizing.py`` said "does not hold every margin" and still wrote the description and the tables with
       exit status 0. Where no bias law or finger count held every margin it took all of them without a word,
       ``Outcome.holds()`` left out the MG-LP gain, and the tests checked only the gain at ss_hot and S11.
     - The sizing writes nothing and exits 1 when the final design misses a margin, its lowest MG-LP gain is
       under 8 dB, ngspice disagrees at tt, or S11 misses at the description's pad. No silent fallback.
     - ``tests/test_sizing.py``: the exit status just past and just inside each kind of margin, and every row of
       the committed design at every corner.
   * - 40
     - low
     - ``pairloom/library.py`` imported the bias cell and the spiral cells, the bias cell imported the
       library's mirror and the spiral model imported the library to list its spirals, so a model, a cell and
       the list of cells imported each other. The package held its modules on one level.
     - The list of cells sits at the top and nothing below imports it. The package has rooms for the base,
       primitives, cells and our own checks.
     - A test that finds no import circle in the package; every view compared byte for byte before and after
       the move.
   * - 41
     - high
     - The bias mirror device is one finger. With the kit's mismatch models and 40 seeds, the MG-LP current at
       tt has a sigma of 0.043 mA, and at ff_hot 19 of 40 samples put the MG-LP current above 0.55 mA and 11 of
       40 the HG current above 0.75 mA. No binding row runs mismatch at ff_hot, so signoff will not show it.
     - Carried by the issue of the two-tone bench and the Monte Carlo rows, which compares larger mirror devices
       and other bias arrangements.
     - Open.
   * - 42
     - medium
     - ngspice's own ``sp`` noise figure takes the source at the circuit's temperature, which reads 0.4 dB low
       at 85 C.
     - The noise bench takes the two-port noise figure with a 290 K source and a noiseless load, and says in the
       deck why ngspice's own figure is not used.
     - ``tests/test_noise_bench.py`` (3.49 dB on a 3 dB pad at 85 C, where the circuit's temperature would read
       3.01 dB).

Review of the netlist
---------------------

When the lna's netlist and its sp and noise benches landed, the faults, the pad range and a few variants were run
on the schematic. The failing cases give the figures of those runs (doc/lna.rst names them).

.. list-table::
   :header-rows: 1
   :widths: 4 8 38 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - 43
     - medium
     - One turn fewer on Ls (two in place of three, at the same diameter) leaves every S11 row met (worst
       -12.49 dB at ff_slowpass) and raises the MG-LP gain by 1.6 to 2.2 dB. The plan expected the S11 rows to
       catch it. The MG-LP over LG step falls to 0.61 dB at ss_hot and is under its window at six corners.
     - The fault's entry in signoff/lna.toml names the step row that catches it. The S11 rows are no guard
       against a wrong Ls, which the sizing's step margin is.
     - The faults check of signoff/lna.toml.
   * - 44
     - low
     - With M1' at 15 fingers against M1's 30 the gain steps stay inside their window at every corner (at most
       2.25 and 1.26 dB), as the plan's review found. Only idd_ratio (1.46 to 1.47) catches the 2:1 fault.
     - Listed under miss:, the design unchanged.
     - ``tests/test_lna_variants.py`` (an expected failure); the faults check.
   * - 45
     - medium
     - At the low end of the pad's stated range (86.4 fF at RFIN) S11 in LG at ss_fastpass is -10.001 dB, on the
       limit. The stated range holds with no margin at that end.
     - None yet. The re-tune from extraction must keep the range or state a narrower one.
     - ``tests/test_lna_variants.py`` at every corner.
   * - 46
     - medium
     - The lna draws Cex, C1 and C2 as whole units of their full described values, because the wiring that the
       standalone cells are drawn short of (7.7 fF on C1, 26.6 fF on C2) belongs to their own layout. The lna's
       extraction will add its own wiring on top, so the post-layout figures will sit below the schematic's.
     - The re-tune from extraction of the layout issue, as the plan's parasitic budget describes.
     - Open for the layout.
   * - 47
     - low
     - The S22 stretch rows miss at four corners (-4.35 dB in MG-LP at ff_cold). The divider is sized for gain,
       not for S22.
     - None; the rows are stretch rows.
     - The s22 rows of signoff/lna.toml, printed in every run.
   * - 48
     - high
     - MG-LP gain falls under 8 dB at the crossing ss, 85 C, 1.14 V with bcs passives.
       Inductance from VSS to board ground adds to Ls and fails the gain, S11 and stability rows.
     - Stated in doc/lna.rst.
     - Open.
