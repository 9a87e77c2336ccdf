# Every input reaches its latch while the latch is open, so OpenSTA gives those inputs zero setup
# slack (time borrowed) and the stock repair refuses every hold buffer. Hold is repaired alone here,
# and setup is timed again after routing.
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
