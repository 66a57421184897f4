The LNA at schematic level
==========================

The LNA is an inductively degenerated cascode. RFIN drives the gates of M1 (30 fingers) and M1' (10 fingers),
which share their source node S. Ls degenerates that node to VSS, and Cex from RFIN to S sets the input
resonance together with the off-chip Lg. M2, whose gate sits on VDD, cascodes M1 into the drain node OUT, where
Ld to VDD is the load and C1 with C2 divide the swing down to RFOUT. M1' has two cascodes: M3 takes its current
to OUT and M4 dumps it into VDD. The two steering gates HG and LG choose the mode, and every finger is
1.4/0.13 um.

.. image:: img/lna.png

The bias cell (lna_bias) holds a PMOS mirror, a replica of one finger of M1 with its cascode, and its rppd
resistors. Its node G feeds the gates through Rb, four rppd strips of 0.5 by 12.03 um (25 kohm). Each steering
gate is fed from its control bit through two rppd strips (20 kohm) and has 5 pF of MIM to VSS, so that the
gates of M3 and M4 are RF grounds. VDD carries 40 pF of MIM on chip, drawn as eight equal arrays along VDD.

Ports and modes
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - RFIN
     - RF input, to the pad and the off-chip Lg and DC block
   * - RFOUT
     - RF output, to the pad (50 ohm)
   * - EN_HG
     - high-gain bit, 0 V or VDD
   * - EN_LG
     - low-gain bit, 0 V or VDD
   * - VDD
     - supply, 1.2 V (1.14 to 1.26 V over the corners)
   * - VSS
     - ground and substrate. The binding rows of the sp and noise benches are met at the signoff corners with
       VSS at board ground and no series inductance, as in the benches. A bond wire in VSS fails the S11,
       MG-LP gain and stability rows, so the die needs a ground of negligible inductance.

.. list-table:: Modes, with the figures at tt from the signoff run named under Results
   :header-rows: 1

   * - EN_HG
     - EN_LG
     - Mode
     - M1' current goes
     - Supply current
     - S21 at 2.44 GHz
     - Worst S11
   * - 0
     - 0
     - MG-LP
     - nowhere (M3 and M4 off)
     - 0.444 mA
     - 9.20 dB
     - -16.9 dB
   * - 1
     - 0
     - HG
     - to OUT through M3
     - 0.582 mA
     - 10.64 dB
     - -14.5 dB
   * - 0
     - 1
     - LG
     - into VDD through M4
     - 0.582 mA
     - 8.31 dB
     - -14.1 dB

Both bits at VDD is not a mode of the specification and is not simulated.

The netlist
-----------

``make views`` writes the netlist (``build/spice/lna.spice``) with ``pairloom build``, from
``lna/description.toml`` and the drawn cells (``pairloom/cells/lna_cell.py``, ``lna_cell()`` in
``pairloom/library.py``). It holds the subcircuit lna and one subcircuit for each of its own parts:

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - What it holds
   * - lna_bias
     - the bias cell as drawn, with Rb from G to RFIN
   * - lna_ls, lna_ld
     - the spiral of the description (Ls: 3 turns of 8.2 um at 190.96 um, Ld: 6 turns of 8 um at 158.35 um) as
       the model's inductor, and the model's oxide and substrate elements at both ends
   * - lna_cex
     - one cap_cmim unit of 3.97 um
   * - lna_cout
     - C1 as four and C2 as three cap_cmim units of 6.89 um
   * - lna_decap
     - six units of 23.42 um, one of the eight VDD arrays
   * - lna_steer
     - a steering gate's two rppd strips and six MIM units

The transistors that carry RF (M1, M1', M2, M3 and M4) are written one instance a finger, each the kit's RF
model (rfmode=1). One instance of 30 fingers would get the model's per-instance gate resistance once, and S11
then misses at six corners (design review, rows 20 and 21). No subcircuit of ours carries m=, and the lna holds
no ideal element. The only resistors and capacitors that are not kit devices are the spirals' substrate
elements inside lna_ls and lna_ld, since the kit has no inductor model to carry them. The pair's isolbox is the
gm cell's.

Cex, C1 and C2 are drawn to their whole described values. The standalone cells in signoff/primitives.toml are
drawn short of the wiring that their own extraction adds, but the lna's wiring will come from its own layout, and
the re-tune from extraction takes it up then (design review, row 46). The decoupling and steering arrays are the
library's, whose wiring is under 1 percent of their value.

The bias node G gets no decoupling. An ideal 10 pF from G to VSS, tried in ``signoff sim`` runs of 2026-12-24,
moved the MG-LP noise figure by 0.004 dB at ss_hot (2.954 to 2.950 dB) and S21 by 0.006 dB, because Rb already
isolates the gate from G at 2.44 GHz.

The benches
-----------

Both benches hold the board around the lna: a 50 ohm port, the 10 pF DC block, Lg (17.2 nH) with its series
resistance of 6.59 ohm, and the stated pad and ESD capacitance at RFIN (96.2 fF) and RFOUT (99 fF). That block is
written from the description by ``python -m lna.board``. VDD comes from the board's source through a bond wire of
1 nH and 0.1 ohm, so that the on-chip decoupling, not the ideal source, is what Ld and M2's gate see at RF.
Against an ideal supply this costs 0.09, 0.06 and 0.12 dB of S21 at tt in MG-LP, HG and LG, in runs of copies
of the sp bench at 2.44 GHz on 2026-12-24 (a 1 fH bond wire in place of the feed). VSS is the bench's ground.

The sp bench (``benches/lna_sp.sp``) runs, in each mode, the operating point and ``sp`` over 16 points from 2.405 to
2.48 GHz and over 71 points from 0.5 to 7.5 GHz, with the mode bits as parameters (``alterparam``). It prints
the supply current of each mode and their ratio, and writes the S-parameters into tables. ``python -m
lna.sp_post`` reads them and prints S21 in MG-LP at 2.44 GHz, both steps, the worst S11 and S22 of each mode
over the band, the worst S12 over the band and the modes, and the least Edwards-Sinsky mu over both sweeps and
the modes. signoff runs the bench again at 1.2 V at the corners whose supply differs, for the current rows.

The noise bench (``benches/lna_noise.sp``) runs ``noise`` in MG-LP over the band with a noiseless 50 ohm load (a
G element) and writes the noise referred to the source's EMF. ``python -m lna.noise_post`` takes the source's
own noise back to 290 K (F = v_in^2 / (4 k 290 K Rs) - (T - 290 K) / 290 K) and prints the worst over the band.
ngspice's own ``sp`` noise figure takes the source at the circuit's temperature and reads about 0.4 dB low at
85 C, which is why it is not used.

Checks of the benches
---------------------

These run in ``make test``. The figures below are those of their runs on 2026-12-24.

* ``make skrf-check`` recomputes S21 and the worst S11 of each mode at tt from raw ``ac`` runs, each port driven
  in turn with the port voltages and currents recorded, through scikit-rf, and holds them against the sp bench's
  figures of the last signoff run within 0.1 dB. On the run below all six agree within 0.0001 dB. A case with
  the ports swapped fails (``tests/test_skrf_check.py``).
* ``tests/test_lna_model.py`` holds the sp bench at tt against the sizing's model (``lna/circuit.py``) with the
  gate voltage that the bias cell gives (0.5434 V): S21 within 0.3 dB, worst S11 within 1 dB and the supply
  current within 3 percent in every mode. The model reads 0.07, 0.06 and 0.11 dB more S21 in MG-LP, HG and LG,
  most of which is the supply feed that the model leaves out.
* ``tests/test_noise_bench.py`` runs the noise bench's method on a matched 3 dB pad, which reads 3.0856 dB at 27 C
  and 3.4928 dB at 85 C, as 10 log10(1 + (L - 1) T / 290 K) gives. It also holds a Friis calculation at tt
  (the loss of Lg's resistance, 0.555 dB, ahead of the rest of the circuit from the sizing's model, 1.743 dB)
  at 2.292 dB against the bench's 2.312 dB.
* ``tests/test_lna_variants.py`` runs the sp bench at every corner with RFIN's pad at the low end of its stated
  range (86.4 fF), and with M1' at 15 fingers (below).

Faults
------

Two faults of signoff/lna.toml are patches to the description, applied to a copy and rebuilt there. The figures
are those of its faults check in the signoff run named under Results, and of ``tests/test_lna_variants.py`` on
2026-12-24 for the steps under the 2:1 fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
   * - M1' of 15 fingers against M1's 30 (2:1 in place of 3:1)
     - idd_ratio
     - 1.46 to 1.47 at every corner (at most 1.40)
   * - one turn fewer on Ls
     - step_mg_lg
     - 0.61 dB at ss_hot (at least 0.7), under the window at six corners

The 2:1 fault leaves both gain steps inside their window (at most 2.25 and 1.26 dB), so the step rows miss it, as
the plan's review found. That case stays in ``tests/test_lna_variants.py`` and is listed under ``miss:``. One turn
fewer on Ls leaves every S11 row met (worst -12.49 dB) and raises the gain, so the plan's S11 rows do not catch
it and the step row does (design review, row 43).

Results
-------

Every row's schematic item passes at every corner in ``signoff run signoff/lna.toml`` of 2026-12-24 at commit
1b367c1 (SIGNOFF OPEN, every open item on signoff/pending: the layout's items and the two-tone row). The worst
corner of each binding row:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Corner
     - Limit
     - Margin
   * - s21_mg
     - 8.081 dB
     - ss_fastpass
     - at least 8 dB
     - 0.081 dB
   * - step_hg_mg
     - 1.379 dB
     - ss_hot
     - 0.7 to 2.5 dB
     - 0.68 dB
   * - step_mg_lg
     - 0.833 dB
     - ss_hot
     - 0.7 to 2.5 dB
     - 0.133 dB
   * - step_hg_mg_mc
     - 1.348 dB
     - tt, sample 22 of 40
     - 0.7 to 2.5 dB
     - 0.65 dB
   * - step_mg_lg_mc
     - 0.839 dB
     - tt, sample 24 of 40
     - 0.7 to 2.5 dB
     - 0.139 dB
   * - nf_mg
     - 2.954 dB
     - ss_hot
     - at most 3.5 dB
     - 0.546 dB
   * - s11_hg
     - -12.71 dB
     - ff_slowpass
     - at most -10 dB
     - 2.71 dB
   * - s11_mg
     - -14.06 dB
     - ff_slowpass
     - at most -10 dB
     - 4.06 dB
   * - s11_lg
     - -12.50 dB
     - ss_fastpass
     - at most -10 dB
     - 2.50 dB
   * - idd_mg
     - 0.5388 mA
     - ff_hot at 1.2 V
     - at most 0.55 mA
     - 0.0112 mA
   * - idd_hg
     - 0.7048 mA
     - ff_hot at 1.2 V
     - at most 0.75 mA
     - 0.0452 mA
   * - idd_ratio
     - 1.308
     - ff_hot at 1.2 V
     - 1.25 to 1.40
     - 0.058
   * - stability
     - 1.00043
     - ff_cold
     - at least 1
     - 0.00043
   * - iip3_hg
     - not run
     -
     - at least -10 dBm
     - the two-tone bench is the next issue's

The stability row passes by its rounding. At 0.5 GHz the divider leaves RFOUT almost lossless, so mu sits just
above 1 (design review, row 23). Of the stretch rows, S22 misses at four corners (-4.35 dB in MG-LP at ff_cold)
and the isolation is -35.18 dB at ff_hot.

Each row at each corner beside the sizing's model follows. The model's figures are the prediction of the
committed description. The sp bench reads up to 0.11 dB less S21 than the model, most of it from the supply feed,
and the currents agree within 2 uA.

.. include:: lna_rows.inc

The pad range
-------------

The S11 rows were run once at each end of the pad's stated range at RFIN, with ``signoff sim`` on copies of the
bench whose board block takes the other pad, on 2026-12-24 (the low end also runs in ``make test``):

.. list-table::
   :header-rows: 1

   * - RFIN pad
     - Worst S11
     - Where
   * - 86.4 fF
     - -10.001 dB
     - LG at ss_fastpass
   * - 96.2 fF (the description's)
     - -12.50 dB
     - LG at ss_fastpass
   * - 105.5 fF
     - -11.96 dB
     - HG at ff_slowpass

Every corner holds at both ends, with no margin left at the low end (design review, row 45).

What was not run
----------------

The lna has no layout, so its DRC, LVS, extraction, LEF and post-layout rows are open, as is the two-tone bench
of the IIP3 row. The Monte Carlo rows ran over signoff's 40 samples at tt only; mismatch at ff_hot, where the
bias mirror spreads the current most (design review, row 41), is the next issue's study. On the schematic
MG-LP gain falls under 8 dB at ss, 85 C, 1.14 V with bcs passives, at ss_hot and ss_fastpass with TopMetal at
its maximum sheet resistance, and at fs, -40 C, 1.14 V with wcs resistors and bcs capacitors, and no other
crossing has been run on the lna (design review, row 48).
