# Test cases

The measurement tests in tests/test_measure_*.py write their synthetic inputs here on every run (responses of known cutoff, ripple and distortion, settling records and garbled files). They are generated, so git ignores them.
