# typed for tests/test_datasheet.py
include = "signoff/pll.limits.toml"
[[bench]]
name = "loop"
command = "true"
[[bench]]
name = "logic"
command = "true"
no_corners = "RTL"
[[bench]]
name = "dtc"
deck = "benches/dtc.sp"
[[bench]]
name = "model"
command = "true"
[[spec]]
name = "jitter_slow"
figure = "model.jitter_ps"
max = 15
unit = "ps"
corners = ["slow"]
reason = "the fault's row"
about = "integrated random jitter at slow (model)"
[[fault]]
name = "typed_fault"
patch = "benches/dtc.sp"
fails = "spec:jitter_slow"
