# RFIN's parts of an LNA description, with Lg's inductance garbled
[lg]
inductance = "16.97 nH 3"
quality = 40
resistance = "6.5 ohm"

[pads]
rfin = "96.2 fF"

[bench]
dc_block = "10 pF"
