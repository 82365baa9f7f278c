# kit file case: the role gives no multiple (line 3)
kit role_multiple_missing
role input_pair {device nmos gmid 15 length 2 finger_widths {5}}
