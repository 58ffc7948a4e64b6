* typed DTC deck for tests/test_datasheet.py
.end
