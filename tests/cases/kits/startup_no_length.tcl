# kit file case: a start-up size with no length (line 3)
kit startup_no_length
startup_size MD7 {finger_width 2 fingers 3}
