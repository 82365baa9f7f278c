# kit file case: a start-up size with a key it does not know (line 3)
kit startup_unknown_key
startup_size MD7 {finger_width 2 fingers 3 width 1}
