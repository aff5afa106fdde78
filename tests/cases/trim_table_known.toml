# Trim table test (tests/test_trim.py): thresholds 1 dB apart, unequal steps at the top.
target_db     = 13.0
reset_code    = 3
thresholds_db = [10.0, 11.0, 12.0, 13.0, 14.0, 15.5, 17.25]
