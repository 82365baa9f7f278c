# kit file case: the multiple is zero (line 3)
kit role_multiple_zero
role input_pair {device nmos gmid 15 length 2 multiple 0 finger_widths {5}}
