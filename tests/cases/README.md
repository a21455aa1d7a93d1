# Test cases

The measurement tests in tests/test_measure_*.py write their synthetic inputs here on every run (responses of known cutoff, ripple and distortion, settling records and garbled files). They are generated, so git ignores them.

The netlists merge_*.spice are written by hand for tests/test_layout_merge.py and are committed. Each is a small Magic-style extraction with a known merge result.
