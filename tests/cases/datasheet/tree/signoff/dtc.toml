# typed for tests/test_datasheet.py
include = "signoff/dtc.limits.toml"
[[bench]]
name = "dtc"
deck = "benches/dtc.sp"
