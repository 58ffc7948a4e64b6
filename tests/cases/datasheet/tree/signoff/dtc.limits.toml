# typed for tests/test_datasheet.py
kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125
[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40
[[spec]]
name = "range_drawn"
figure = "dtc.range_ps"
min = 2222
unit = "ps"
about = "the drawn DTC's range, extracted"
