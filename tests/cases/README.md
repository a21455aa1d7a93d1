# Test cases

The measurement tests in tests/test_measure_*.py write their synthetic inputs here on every run (responses of known cutoff, ripple and distortion, settling records and garbled files). They are generated, so git ignores them.

The netlists merge_*.spice are written by hand for tests/test_layout_merge.py and are committed. Each is a small Magic-style extraction with a known merge result.

The files in flow/ are written by hand for tests/test_flow_figures.py and are committed. They are short excerpts in the form of the OpenROAD flow's route and finish metrics and of the corner slack report that flow/corner_slack.tcl writes, some of them clipped or garbled on purpose.
