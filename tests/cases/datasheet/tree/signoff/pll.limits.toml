# typed for tests/test_datasheet.py
kind = "models"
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
name = "lock_corners"
figure = "loop.lock_error_ppm"
max = 100
unit = "ppm"
about = "the closed loop at every corner (transistors)"
[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "no SPICE corner bears on it"
about = "failed checks of the logic bench"
[[spec]]
name = "dtc_inl"
figure = "dtc.inl_ps"
max = 15
unit = "ps"
corners = ["slow"]
samples = 2
reason = "the slow corner under mismatch"
about = "peak INL, every sample (extracted)"
[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 15
unit = "ps"
about = "integrated random jitter (model)"
