# kit file case: the vds sweep runs downward (line 3)
kit sweep_backwards
sweep vds {1.5 0.5 0.25}
