# kit file case: the phase-margin error names no run (line 3)
kit error_without_run
phase_margin_error 5.0 {}
