# The project's rows for the datasheet's tests: the cell and copies of the rows at every corner.
include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "vtc"
ports = "VDD VSS IBIAS VIN RST RAMP OUT"
parasitics = "rc"

[[spec]]
name = "ramp_nonlinearity_corners"
figure = "ramp.nonlinearity_pct"
max = 0.1
unit = "% of swing"
about = "ramp nonlinearity at every corner"

[[spec]]
name = "ramp_window_corners"
figure = "ramp.window_ns"
max = 250
unit = "ns"
about = "ramp window at every corner"

[[spec]]
name = "input_noise_corners"
figure = "noise.total_mv"
max = 1.0
unit = "mV rms"
about = "input-referred noise at the crossing at every corner"

[[spec]]
name = "delay_spread_corners"
figure = "delay.spread_ns"
max = 0.5
unit = "ns"
about = "comparator delay spread over the input range at every corner"

[[spec]]
name = "rst_to_out_corners"
figure = "delay.rst_to_out_ns"
max = 400
unit = "ns"
about = "RST falling to OUT rising at VIN = B at every corner"

[[spec]]
name = "conversion_nonlinearity"
figure = "delay.conversion_error_pct"
max = 0.1
unit = "% of swing"
about = "largest deviation of RST-to-OUT from its best-fit line against VIN over nine levels, as a voltage"

[[spec]]
name = "supply_current_corners"
figure = "supply.current_ua"
max = 150
unit = "uA"
about = "supply current at 3.3 V at every corner"
at = { vdd = 3.3 }

[[spec]]
name = "hbt_vce_corners"
figure = "vce.vce_max_v"
max = 1.5
unit = "V"
about = "largest HBT VCE at every corner"

[[spec]]
name = "hbt_reverse_vbe_corners"
figure = "vce.vbe_reverse_max_v"
max = 1.0
unit = "V"
about = "largest reverse HBT VBE at every corner"

[[spec]]
name = "pair_vce_in_window"
figure = "vce.vce_window_min_v"
min = 0.4
unit = "V"
about = "smallest VCE of the pair while RAMP crosses the window"

[[spec]]
name = "out_toggles"
figure = "supply.out_rises"
min = 5
max = 5
unit = "edges"
about = "OUT rises once in each of five conversions"
