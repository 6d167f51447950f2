# A cut-down copy of the locked limits for the datasheet's tests: three corners and a few rows of each kind.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "ramp_nonlinearity"
figure = "ramp.nonlinearity_pct"
max = 0.1
unit = "% of swing"
about = "largest deviation of the ramp from its best-fit line over the 1.0 V swing"
samples = 3

[[spec]]
name = "supply_current"
figure = "supply.current_ua"
max = 150
unit = "uA"
about = "mean supply current at 3.3 V, bias input included"
at = { vdd = 3.3 }
samples = 3

[[spec]]
name = "hbt_vce"
figure = "vce.vce_max_v"
max = 1.5
unit = "V"
about = "largest collector-emitter voltage of any HBT"
samples = 3

[[spec]]
name = "hbt_reverse_vbe"
figure = "vce.vbe_reverse_max_v"
max = 1.0
unit = "V"
about = "largest reverse base-emitter voltage of any HBT; the kit's smallest BVEBO is 1.0 V"
samples = 3

[[spec]]
name = "cell_area"
figure = "vtc.area_um2"
max = 30000
unit = "um2"
about = "area of the whole cell, 0.03 mm2"

[[spec]]
name = "hbt_vce_margin"
figure = "vce.vce_max_v"
max = 1.35
unit = "V"
about = "below the kit's smallest BVCEO of 1.4 V"
stretch = true
