# kit file case: device nmos carries a key the reader does not know (line 6)
kit unknown_key
library {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib}
section tt {.lib {library} mos_tt}

device nmos {
    model sg13_hv_nmos
    polarity n
    threshold 0.6
}
