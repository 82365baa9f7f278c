# kit file case: the device body is never closed (command from line 3)
kit unclosed
device nmos {
    model sg13_hv_nmos
