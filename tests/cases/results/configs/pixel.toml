kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70

[[spec]]
name = "pixel_area"
figure = "pixel.area_um2"
max = 6700
unit = "um2"

[[spec]]
name = "noise"
figure = "noise.in_fa_rthz"
max = 200
unit = "fA/rtHz"
at = {iref = 5e-8}

[[fault]]
name = "c1_via"
patch = "tests/faults/layout_c1_via.patch"
build = "make layout"
fails = "lvs:pixel"
