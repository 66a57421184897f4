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

A closed ptap ring, 0.5 um wide with one row of contacts, surrounds the pair at 1 um and is the VSS pin. It
ties the substrate next to every NMOS finger, which the kit's latch-up rule LU.b needs. The buried-layer
isolation is not drawn yet, so the pending row unbuilt:primitive:guard_ring stays open.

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
     - guard ring and substrate

The cell is 24.78 by 8.78 um. Its SPICE subcircuit, GDS and LEF are written by ``pairloom build`` from the
description in ``pairloom/library.py``.

gm_twin: the PCell twin
-----------------------

gm_twin holds the same two devices drawn by the kit's SG13_dev nmos PCell (w 42u, ng 30 and w 14u, ng 10),
side by side and strapped the plain way with the same buses, poly bar and ring. It shares gm_cell's devices
and ports in its schematic, so both cells passing LVS against the same device list shows that the generated
pair is the same circuit, with the same sizes, as the kit's own device.

Bench results
-------------

The bench ``benches/pair_dc.sp`` biases both cells' extracted netlists with 0.55 V on the gate, the source at
0 V and both drains at half the supply, and prints the ratio of the M1 and M1' drain currents. The figures
below are from ``signoff run signoff/primitives.toml`` of 2026-12-23 (its report is
build/signoff/primitives/report.json, and the per-corner values are in the run logs under
build/signoff/primitives/spec/pair_dc).

.. list-table:: Drain currents and ratio at equal bias
   :header-rows: 1

   * - Corner
     - M1 current, gm_cell (uA)
     - M1 current, gm_twin (uA)
     - Ratio, gm_cell
     - Ratio, gm_twin
     - Specification's range
   * - tt
     - 472.6
     - 472.6
     - 3.000
     - 3.000
     - 2.94 to 3.06
   * - ss_hot
     - 332.6
     - 332.6
     - 3.000
     - 3.000
     - 2.94 to 3.06
   * - ff_cold
     - 620.2
     - 620.2
     - 3.000
     - 3.000
     - 2.94 to 3.06

The nominal ratio is 3 to the six digits that ngspice prints, because the extracted netlist holds identical
fingers and its wiring capacitance plays no part at DC. The check by hand is 30 fingers over 10.

The mismatch rows run 40 fixed-seed samples at tt. The mean plus and minus three sigma of the ratio spans 2.664
to 3.315 for gm_cell (sigma about 0.11) and 2.601 to 3.410 for gm_twin (sigma about 0.13), so both stretch rows
are missed against the 2.94 to 3.06 range. This spread is random mismatch of devices of this area at this
bias, which no finger order can remove. Common centroid cancels gradients, and the extracted netlists carry no
gradient, so this bench cannot show that benefit. The stretch rows gate nothing and stay as a record of the
spread that the gain-step rows of the LNA will inherit.
