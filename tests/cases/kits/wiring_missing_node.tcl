# kit file case: the wiring allowance leaves out node n4 (line 3)
kit wiring_missing_node
wiring_allowance {n1 50 n2 30 n3 50 out 100}
