* seeded case: an ac deck with no seed line, whose seed run is its own circuit as it stands
Vsupply vdd 0 {vdd}
Ireference vdd ibias {ibias}
Vcommon inp 0 {vdd/2}
Xdut inp inn out ibias vdd 0 boosted_opamp
Rservo out inn 1G
Cservo inn drive 1
Vdrive drive 0 dc 0 ac 1
.control
ac dec 10 1 1e6
meas ac gain_db find vdb(out) at=1
.endc
.end
