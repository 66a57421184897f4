# RFIN's parts of an LNA description, with Lg's series resistance in the wrong unit
[lg]
inductance = "16.97 nH"
quality = 40
resistance = "6.5 nH"

[pads]
rfin = "96.2 fF"

[bench]
dc_block = "10 pF"
