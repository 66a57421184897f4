* bias cell and its PCell twin: start-up from zero with VDD ramped in 10 ns and in 10 us

* Gear integration: with the trapezoidal rule the settled current sat 0.5 percent off the operating point
* and wobbled by 1 percent at 100 ns steps.
.options method=gear

* bias_cell, 10 ns ramp
Vcf vcf 0 pwl(0 0 10n {vdd})
Xcf rcf vcf 0 bias_cell
Vcfc vcfc 0 pwl(0 0 10n {vdd})
Xcfcas vcfc vcf xcf 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xcfcopy xcf rcf 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1

* bias_cell, 10 us ramp
Vcs vcs 0 pwl(0 0 10u {vdd})
Xcs rcs vcs 0 bias_cell
Vcsc vcsc 0 pwl(0 0 10u {vdd})
Xcscas vcsc vcs xcs 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xcscopy xcs rcs 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1

* PCell twin, 10 ns ramp
Vtf vtf 0 pwl(0 0 10n {vdd})
Xtf rtf vtf 0 bias_twin
Vtfc vtfc 0 pwl(0 0 10n {vdd})
Xtfcas vtfc vtf xtf 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xtfcopy xtf rtf 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1

* PCell twin, 10 us ramp
Vts vts 0 pwl(0 0 10u {vdd})
Xts rts vts 0 bias_twin
Vtsc vtsc 0 pwl(0 0 10u {vdd})
Xtscas vtsc vts xts 0 sg13_lv_nmos w=1.4u l=0.13u ng=1
Xtscopy xts rts 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1

.control
set num_threads=1
* from zero: no operating point, every node at 0 V
tran 5n 25u 0 10n uic
let cell_fast_own = -i(vcf)
let cell_fast_copy = -i(vcfc)
let cell_slow_own = -i(vcs)
let cell_slow_copy = -i(vcsc)
let twin_fast_own = -i(vtf)
let twin_fast_copy = -i(vtfc)
let twin_slow_own = -i(vts)
let twin_slow_copy = -i(vtsc)
set wr_vecnames
set wr_singlescale
wrdata startup.txt cell_fast_own cell_fast_copy cell_slow_own cell_slow_copy twin_fast_own twin_fast_copy twin_slow_own twin_slow_copy
.endc
.end
