# RFIN's parts of an LNA description, with the pad capacitance a bare number
[lg]
inductance = "16.97 nH"
quality = 40
resistance = "6.5 ohm"

[pads]
rfin = 96.2e-15

[bench]
dc_block = "10 pF"
