# Trim table test (tests/test_trim.py): a file cut in the middle of its list must fail.
target_db     = 13.0
reset_code    = 3
thresholds_db = [10.0, 11.0, 12.0,
