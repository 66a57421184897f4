* MIM cells: each capacitor at 2.44 GHz, its self-resonance with its own path inductance, and the steering gate; written by python -m pairloom.mim_bench, don't edit
* A capacitor's value is the current into its bottom port over the AC drive at its top, every other port at 0 V.
* The series inductors are the arrays' own paths (pairloom.primitives.mim.array_inductance), which the extraction leaves out.

* cex_cell: CEX from G to S
Vcex_cell_cex_c_g cex_cell_cex_c_g 0 dc 0 ac 1
Vcex_cell_cex_c_s cex_cell_cex_c_s 0 dc 0
Vcex_cell_cex_c_vss cex_cell_cex_c_vss 0 dc 0
Xcex_cell_cex_c cex_cell_cex_c_g cex_cell_cex_c_s cex_cell_cex_c_vss cex_cell
Vcex_cell_cex_r_g cex_cell_cex_r_g_feed 0 dc 0 ac 1
Lcex_cell_cex_r cex_cell_cex_r_g_feed cex_cell_cex_r_g 7.628e-12
Vcex_cell_cex_r_s cex_cell_cex_r_s 0 dc 0
Vcex_cell_cex_r_vss cex_cell_cex_r_vss 0 dc 0
Xcex_cell_cex_r cex_cell_cex_r_g cex_cell_cex_r_s cex_cell_cex_r_vss cex_cell

* cex_twin: CEX from G to S
Vcex_twin_cex_c_g cex_twin_cex_c_g 0 dc 0 ac 1
Vcex_twin_cex_c_s cex_twin_cex_c_s 0 dc 0
Vcex_twin_cex_c_vss cex_twin_cex_c_vss 0 dc 0
Xcex_twin_cex_c cex_twin_cex_c_g cex_twin_cex_c_s cex_twin_cex_c_vss cex_twin
Vcex_twin_cex_r_g cex_twin_cex_r_g_feed 0 dc 0 ac 1
Lcex_twin_cex_r cex_twin_cex_r_g_feed cex_twin_cex_r_g 7.628e-12
Vcex_twin_cex_r_s cex_twin_cex_r_s 0 dc 0
Vcex_twin_cex_r_vss cex_twin_cex_r_vss 0 dc 0
Xcex_twin_cex_r cex_twin_cex_r_g cex_twin_cex_r_s cex_twin_cex_r_vss cex_twin

* cout_cell: C1 from OUT to RFOUT
Vcout_cell_c1_c_out cout_cell_c1_c_out 0 dc 0 ac 1
Vcout_cell_c1_c_rfout cout_cell_c1_c_rfout 0 dc 0
Vcout_cell_c1_c_vss cout_cell_c1_c_vss 0 dc 0
Xcout_cell_c1_c cout_cell_c1_c_out cout_cell_c1_c_rfout cout_cell_c1_c_vss cout_cell
Vcout_cell_c1_r_out cout_cell_c1_r_out_feed 0 dc 0 ac 1
Lcout_cell_c1_r cout_cell_c1_r_out_feed cout_cell_c1_r_out 5.515e-11
Vcout_cell_c1_r_rfout cout_cell_c1_r_rfout 0 dc 0
Vcout_cell_c1_r_vss cout_cell_c1_r_vss 0 dc 0
Xcout_cell_c1_r cout_cell_c1_r_out cout_cell_c1_r_rfout cout_cell_c1_r_vss cout_cell

* cout_cell: C2 from RFOUT to VSS
Vcout_cell_c2_c_out cout_cell_c2_c_out 0 dc 0
Vcout_cell_c2_c_rfout cout_cell_c2_c_rfout 0 dc 0 ac 1
Vcout_cell_c2_c_vss cout_cell_c2_c_vss 0 dc 0
Xcout_cell_c2_c cout_cell_c2_c_out cout_cell_c2_c_rfout cout_cell_c2_c_vss cout_cell
Vcout_cell_c2_r_out cout_cell_c2_r_out 0 dc 0
Vcout_cell_c2_r_rfout cout_cell_c2_r_rfout_feed 0 dc 0 ac 1
Lcout_cell_c2_r cout_cell_c2_r_rfout_feed cout_cell_c2_r_rfout 7.166e-11
Vcout_cell_c2_r_vss cout_cell_c2_r_vss 0 dc 0
Xcout_cell_c2_r cout_cell_c2_r_out cout_cell_c2_r_rfout cout_cell_c2_r_vss cout_cell

* cout_twin: C1 from OUT to RFOUT
Vcout_twin_c1_c_out cout_twin_c1_c_out 0 dc 0 ac 1
Vcout_twin_c1_c_rfout cout_twin_c1_c_rfout 0 dc 0
Vcout_twin_c1_c_vss cout_twin_c1_c_vss 0 dc 0
Xcout_twin_c1_c cout_twin_c1_c_out cout_twin_c1_c_rfout cout_twin_c1_c_vss cout_twin
Vcout_twin_c1_r_out cout_twin_c1_r_out_feed 0 dc 0 ac 1
Lcout_twin_c1_r cout_twin_c1_r_out_feed cout_twin_c1_r_out 2.57e-11
Vcout_twin_c1_r_rfout cout_twin_c1_r_rfout 0 dc 0
Vcout_twin_c1_r_vss cout_twin_c1_r_vss 0 dc 0
Xcout_twin_c1_r cout_twin_c1_r_out cout_twin_c1_r_rfout cout_twin_c1_r_vss cout_twin

* cout_twin: C2 from RFOUT to VSS
Vcout_twin_c2_c_out cout_twin_c2_c_out 0 dc 0
Vcout_twin_c2_c_rfout cout_twin_c2_c_rfout 0 dc 0 ac 1
Vcout_twin_c2_c_vss cout_twin_c2_c_vss 0 dc 0
Xcout_twin_c2_c cout_twin_c2_c_out cout_twin_c2_c_rfout cout_twin_c2_c_vss cout_twin
Vcout_twin_c2_r_out cout_twin_c2_r_out 0 dc 0
Vcout_twin_c2_r_rfout cout_twin_c2_r_rfout_feed 0 dc 0 ac 1
Lcout_twin_c2_r cout_twin_c2_r_rfout_feed cout_twin_c2_r_rfout 3.342e-11
Vcout_twin_c2_r_vss cout_twin_c2_r_vss 0 dc 0
Xcout_twin_c2_r cout_twin_c2_r_out cout_twin_c2_r_rfout cout_twin_c2_r_vss cout_twin

* decap_cell: CDEC from VDD to VSS
Vdecap_cell_cdec_c_vdd decap_cell_cdec_c_vdd 0 dc 0 ac 1
Vdecap_cell_cdec_c_vss decap_cell_cdec_c_vss 0 dc 0
Xdecap_cell_cdec_c decap_cell_cdec_c_vdd decap_cell_cdec_c_vss decap_cell
Vdecap_cell_cdec_r_vdd decap_cell_cdec_r_vdd_feed 0 dc 0 ac 1
Ldecap_cell_cdec_r decap_cell_cdec_r_vdd_feed decap_cell_cdec_r_vdd 4.621e-11
Vdecap_cell_cdec_r_vss decap_cell_cdec_r_vss 0 dc 0
Xdecap_cell_cdec_r decap_cell_cdec_r_vdd decap_cell_cdec_r_vss decap_cell

* decap_twin: CDEC from VDD to VSS
Vdecap_twin_cdec_c_vdd decap_twin_cdec_c_vdd 0 dc 0 ac 1
Vdecap_twin_cdec_c_vss decap_twin_cdec_c_vss 0 dc 0
Xdecap_twin_cdec_c decap_twin_cdec_c_vdd decap_twin_cdec_c_vss decap_twin
Vdecap_twin_cdec_r_vdd decap_twin_cdec_r_vdd_feed 0 dc 0 ac 1
Ldecap_twin_cdec_r decap_twin_cdec_r_vdd_feed decap_twin_cdec_r_vdd 4.621e-11
Vdecap_twin_cdec_r_vss decap_twin_cdec_r_vss 0 dc 0
Xdecap_twin_cdec_r decap_twin_cdec_r_vdd decap_twin_cdec_r_vss decap_twin

* steer_cell: CSTEER from GATE to VSS
Vsteer_cell_csteer_c_en steer_cell_csteer_c_en 0 dc 0
Vsteer_cell_csteer_c_gate steer_cell_csteer_c_gate 0 dc 0 ac 1
Vsteer_cell_csteer_c_vss steer_cell_csteer_c_vss 0 dc 0
Xsteer_cell_csteer_c steer_cell_csteer_c_en steer_cell_csteer_c_gate steer_cell_csteer_c_vss steer_cell
Vsteer_cell_csteer_r_en steer_cell_csteer_r_en 0 dc 0
Vsteer_cell_csteer_r_gate steer_cell_csteer_r_gate_feed 0 dc 0 ac 1
Lsteer_cell_csteer_r steer_cell_csteer_r_gate_feed steer_cell_csteer_r_gate 4.619e-11
Vsteer_cell_csteer_r_vss steer_cell_csteer_r_vss 0 dc 0
Xsteer_cell_csteer_r steer_cell_csteer_r_en steer_cell_csteer_r_gate steer_cell_csteer_r_vss steer_cell

* steer_twin: CSTEER from GATE to VSS
Vsteer_twin_csteer_c_en steer_twin_csteer_c_en 0 dc 0
Vsteer_twin_csteer_c_gate steer_twin_csteer_c_gate 0 dc 0 ac 1
Vsteer_twin_csteer_c_vss steer_twin_csteer_c_vss 0 dc 0
Xsteer_twin_csteer_c steer_twin_csteer_c_en steer_twin_csteer_c_gate steer_twin_csteer_c_vss steer_twin
Vsteer_twin_csteer_r_en steer_twin_csteer_r_en 0 dc 0
Vsteer_twin_csteer_r_gate steer_twin_csteer_r_gate_feed 0 dc 0 ac 1
Lsteer_twin_csteer_r steer_twin_csteer_r_gate_feed steer_twin_csteer_r_gate 4.619e-11
Vsteer_twin_csteer_r_vss steer_twin_csteer_r_vss 0 dc 0
Xsteer_twin_csteer_r steer_twin_csteer_r_en steer_twin_csteer_r_gate steer_twin_csteer_r_vss steer_twin

* steer_cell: impedance from GATE to VSS, the feed's far end at 0 V
Vsteer_cell_csteer_z_en steer_cell_csteer_z_en 0 dc 0
Isteer_cell_csteer_z 0 steer_cell_csteer_z_gate_feed dc 0 ac 1
Lsteer_cell_csteer_z steer_cell_csteer_z_gate_feed steer_cell_csteer_z_gate 4.619e-11
Vsteer_cell_csteer_z_vss steer_cell_csteer_z_vss 0 dc 0
Xsteer_cell_csteer_z steer_cell_csteer_z_en steer_cell_csteer_z_gate steer_cell_csteer_z_vss steer_cell

* steer_twin: impedance from GATE to VSS, the feed's far end at 0 V
Vsteer_twin_csteer_z_en steer_twin_csteer_z_en 0 dc 0
Isteer_twin_csteer_z 0 steer_twin_csteer_z_gate_feed dc 0 ac 1
Lsteer_twin_csteer_z steer_twin_csteer_z_gate_feed steer_twin_csteer_z_gate 4.619e-11
Vsteer_twin_csteer_z_vss steer_twin_csteer_z_vss 0 dc 0
Xsteer_twin_csteer_z steer_twin_csteer_z_en steer_twin_csteer_z_gate steer_twin_csteer_z_vss steer_twin

.control
set num_threads=1
ac lin 1 2.44e+09 2.44e+09
let omega = 2 * 3.14159265358979 * 2.44e+09
let cex_cell_cex_ff = imag(i(vcex_cell_cex_c_s)) / omega * 1e15
echo "cex_cell_cex_ff = $&cex_cell_cex_ff"
let cex_twin_cex_ff = imag(i(vcex_twin_cex_c_s)) / omega * 1e15
echo "cex_twin_cex_ff = $&cex_twin_cex_ff"
let cout_cell_c1_ff = imag(i(vcout_cell_c1_c_rfout)) / omega * 1e15
echo "cout_cell_c1_ff = $&cout_cell_c1_ff"
let cout_cell_c2_ff = imag(i(vcout_cell_c2_c_vss)) / omega * 1e15
echo "cout_cell_c2_ff = $&cout_cell_c2_ff"
let cout_twin_c1_ff = imag(i(vcout_twin_c1_c_rfout)) / omega * 1e15
echo "cout_twin_c1_ff = $&cout_twin_c1_ff"
let cout_twin_c2_ff = imag(i(vcout_twin_c2_c_vss)) / omega * 1e15
echo "cout_twin_c2_ff = $&cout_twin_c2_ff"
let decap_cell_cdec_ff = imag(i(vdecap_cell_cdec_c_vss)) / omega * 1e15
echo "decap_cell_cdec_ff = $&decap_cell_cdec_ff"
let decap_twin_cdec_ff = imag(i(vdecap_twin_cdec_c_vss)) / omega * 1e15
echo "decap_twin_cdec_ff = $&decap_twin_cdec_ff"
let steer_cell_csteer_ff = imag(i(vsteer_cell_csteer_c_vss)) / omega * 1e15
echo "steer_cell_csteer_ff = $&steer_cell_csteer_ff"
let steer_twin_csteer_ff = imag(i(vsteer_twin_csteer_c_vss)) / omega * 1e15
echo "steer_twin_csteer_ff = $&steer_twin_csteer_ff"
let steer_cell_csteer_ohm = abs(v(steer_cell_csteer_z_gate_feed))
echo "steer_cell_gate_ohm = $&steer_cell_csteer_ohm"
let steer_twin_csteer_ohm = abs(v(steer_twin_csteer_z_gate_feed))
echo "steer_twin_gate_ohm = $&steer_twin_csteer_ohm"
ac dec 1000 1e+08 2e+12
let cex_cell_cex_b = imag(i(vcex_cell_cex_r_s))
meas ac cex_cell_cex_hz when cex_cell_cex_b=0 fall=1
let cex_cell_cex_srf = cex_cell_cex_hz / 1e9
echo "cex_cell_cex_srf_ghz = $&cex_cell_cex_srf"
let cex_twin_cex_b = imag(i(vcex_twin_cex_r_s))
meas ac cex_twin_cex_hz when cex_twin_cex_b=0 fall=1
let cex_twin_cex_srf = cex_twin_cex_hz / 1e9
echo "cex_twin_cex_srf_ghz = $&cex_twin_cex_srf"
let cout_cell_c1_b = imag(i(vcout_cell_c1_r_rfout))
meas ac cout_cell_c1_hz when cout_cell_c1_b=0 fall=1
let cout_cell_c1_srf = cout_cell_c1_hz / 1e9
echo "cout_cell_c1_srf_ghz = $&cout_cell_c1_srf"
let cout_cell_c2_b = imag(i(vcout_cell_c2_r_vss))
meas ac cout_cell_c2_hz when cout_cell_c2_b=0 fall=1
let cout_cell_c2_srf = cout_cell_c2_hz / 1e9
echo "cout_cell_c2_srf_ghz = $&cout_cell_c2_srf"
let cout_twin_c1_b = imag(i(vcout_twin_c1_r_rfout))
meas ac cout_twin_c1_hz when cout_twin_c1_b=0 fall=1
let cout_twin_c1_srf = cout_twin_c1_hz / 1e9
echo "cout_twin_c1_srf_ghz = $&cout_twin_c1_srf"
let cout_twin_c2_b = imag(i(vcout_twin_c2_r_vss))
meas ac cout_twin_c2_hz when cout_twin_c2_b=0 fall=1
let cout_twin_c2_srf = cout_twin_c2_hz / 1e9
echo "cout_twin_c2_srf_ghz = $&cout_twin_c2_srf"
let decap_cell_cdec_b = imag(i(vdecap_cell_cdec_r_vss))
meas ac decap_cell_cdec_hz when decap_cell_cdec_b=0 fall=1
let decap_cell_cdec_srf = decap_cell_cdec_hz / 1e9
echo "decap_cell_cdec_srf_ghz = $&decap_cell_cdec_srf"
let decap_twin_cdec_b = imag(i(vdecap_twin_cdec_r_vss))
meas ac decap_twin_cdec_hz when decap_twin_cdec_b=0 fall=1
let decap_twin_cdec_srf = decap_twin_cdec_hz / 1e9
echo "decap_twin_cdec_srf_ghz = $&decap_twin_cdec_srf"
let steer_cell_csteer_b = imag(i(vsteer_cell_csteer_r_vss))
meas ac steer_cell_csteer_hz when steer_cell_csteer_b=0 fall=1
let steer_cell_csteer_srf = steer_cell_csteer_hz / 1e9
echo "steer_cell_csteer_srf_ghz = $&steer_cell_csteer_srf"
let steer_twin_csteer_b = imag(i(vsteer_twin_csteer_r_vss))
meas ac steer_twin_csteer_hz when steer_twin_csteer_b=0 fall=1
let steer_twin_csteer_srf = steer_twin_csteer_hz / 1e9
echo "steer_twin_csteer_srf_ghz = $&steer_twin_csteer_srf"
.endc
.end
