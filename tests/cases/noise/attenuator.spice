* matched tee attenuator in place of the lna, power loss 2 (3.01 dB) in 50 ohm
* series arms 50 (sqrt2 - 1) / (sqrt2 + 1) ohm, shunt arm 2 * 50 * sqrt2 ohm
.subckt lna RFIN RFOUT EN_HG EN_LG VDD VSS
Rinput RFIN middle 8.57864
Routput middle RFOUT 8.57864
Rshunt middle VSS 141.421
.ends lna
