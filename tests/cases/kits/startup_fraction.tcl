# kit file case: a start-up size with a fraction of a finger (line 3)
kit startup_fraction
startup_size MD7 {finger_width 2 fingers 2.5 length 1}
