# RFOUT's pad in henry
[lg]
inductance = "16.97 nH"
quality = 40
resistance = "6.5 ohm"

[bench]
dc_block = "47 pF"

[pads]
rfin = "96.2 fF"
rfout = "99 nH"
