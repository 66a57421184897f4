# RFIN's parts of an LNA description, with a 47 pF DC block
[lg]
inductance = "16.97 nH"
quality = 40
resistance = "6.5 ohm"

[pads]
rfin = "96.2 fF"

[bench]
dc_block = "47 pF"
