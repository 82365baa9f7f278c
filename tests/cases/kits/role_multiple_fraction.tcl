# kit file case: the multiple is not a whole number (line 3)
kit role_multiple_fraction
role input_pair {device nmos gmid 15 length 2 multiple 2.5 finger_widths {5}}
