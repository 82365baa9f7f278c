# kit file case: role input_pair carries a width (line 3)
kit role_unknown_key
role input_pair {device nmos gmid 15 width 2}
