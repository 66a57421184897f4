* bias cell and its PCell twin: own supply current and the current of a one-finger copy of M1

* bias_cell
Vdd vdd 0 {vdd}
Xcell rfin vdd 0 bias_cell
Vcopy vcopy 0 {vdd}
Xcas vcopy vdd x 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xcopy x rfin 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1

* PCell twin
Vtdd tdd 0 {vdd}
Xtwin trfin tdd 0 bias_twin
Vtcopy tcopy 0 {vdd}
Xtcas tcopy tdd tx 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xtcopy tx trfin 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1

.control
set num_threads=1
op
let cell_own_ua = -i(vdd) * 1e6
let cell_copy_ua = -i(vcopy) * 1e6
let twin_own_ua = -i(vtdd) * 1e6
let twin_copy_ua = -i(vtcopy) * 1e6
echo "cell_own_ua = $&cell_own_ua"
echo "cell_copy_ua = $&cell_copy_ua"
echo "twin_own_ua = $&twin_own_ua"
echo "twin_copy_ua = $&twin_copy_ua"
.endc
.end
