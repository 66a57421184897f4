* M1 and M1' drain-current ratio at equal bias, gm_cell and its PCell twin
.param vgate=0.55

Vg g 0 {vgate}
Vs s 0 0
Vss vss 0 0
Vdd vdd 0 {vdd}

* gm_cell
Vd1 d1 0 {vdd/2}
Vd1p d1p 0 {vdd/2}
Xcell d1 d1p g s vss vdd gm_cell

* PCell twin
Vt1 t1 0 {vdd/2}
Vt1p t1p 0 {vdd/2}
Xtwin t1 t1p g s vss vdd gm_twin

.control
set num_threads=1
op
let id1 = -i(Vd1)
let id1p = -i(Vd1p)
let it1 = -i(Vt1)
let it1p = -i(Vt1p)
let ratio_cell = id1 / id1p
let ratio_twin = it1 / it1p
let id1_ua = id1 * 1e6
let it1_ua = it1 * 1e6
echo "ratio_cell = $&ratio_cell"
echo "ratio_twin = $&ratio_twin"
echo "id1_ua = $&id1_ua"
echo "it1_ua = $&it1_ua"
.endc
.end
