* Ls and Ld spirals: inductance and quality factor at 2.44 GHz, LB and the substrate grounded
Vss vss 0 0

Ils 0 ls_a dc 0 ac 1
Xls ls_a 0 vss ls_cell
Ild 0 ld_a dc 0 ac 1
Xld ld_a 0 vss ld_cell
Ilst 0 lst_a dc 0 ac 1
Xlst lst_a 0 vss ls_twin
Ildt 0 ldt_a dc 0 ac 1
Xldt ldt_a 0 vss ld_twin

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let omega = 2 * 3.14159265358979 * 2.44e9
let ls_nh = imag(v(ls_a)) / omega * 1e9
let ls_q = imag(v(ls_a)) / real(v(ls_a))
let ld_nh = imag(v(ld_a)) / omega * 1e9
let ld_q = imag(v(ld_a)) / real(v(ld_a))
let ls_twin_nh = imag(v(lst_a)) / omega * 1e9
let ld_twin_nh = imag(v(ldt_a)) / omega * 1e9
echo "ls_nh = $&ls_nh"
echo "ls_twin_nh = $&ls_twin_nh"
echo "ld_twin_nh = $&ld_twin_nh"
echo "ls_q = $&ls_q"
echo "ld_nh = $&ld_nh"
echo "ld_q = $&ld_q"
.endc
.end
