# Trim table test (tests/test_trim.py): a table whose thresholds fall at the fifth must fail.
target_db     = 13.0
reset_code    = 3
thresholds_db = [10.0, 11.0, 12.0, 13.0, 12.5, 15.5, 17.25]
