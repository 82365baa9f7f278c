# kit file case: the multiple is negative (line 3)
kit role_multiple_negative
role input_pair {device nmos gmid 15 length 2 multiple -4 finger_widths {5}}
