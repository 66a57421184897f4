* Ls and Ld across the stability range: inductance and quality factor, LB and the substrate grounded
Vss vss 0 0

Ils 0 ls_a dc 0 ac 1
Xls ls_a 0 vss ls_cell
Ild 0 ld_a dc 0 ac 1
Xld ld_a 0 vss ld_cell

.control
set num_threads=1
compose frequencies values 0.5e9 1e9 2.44e9 5e9 7.5e9
let index = 0
while index < length(frequencies)
  let frequency = frequencies[index]
  ac lin 1 $&frequency $&frequency
  let omega = 2 * 3.14159265358979 * frequency
  let ls_nh = imag(v(ls_a)) / omega * 1e9
  let ls_q = imag(v(ls_a)) / real(v(ls_a))
  let ld_nh = imag(v(ld_a)) / omega * 1e9
  let ld_q = imag(v(ld_a)) / real(v(ld_a))
  let tag = frequency / 1e6
  echo "ls_nh_$&tag = $&ls_nh"
  echo "ls_q_$&tag = $&ls_q"
  echo "ld_nh_$&tag = $&ld_nh"
  echo "ld_q_$&tag = $&ld_q"
  let index = index + 1
end
.endc
.end
