brovt psrr: supply rejection at vref
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 dc {vdd} ac 1

.control
op
ac dec 20 1 10meg
meas ac gain_100hz_db find vdb(vref) at=100
meas ac gain_100khz_db find vdb(vref) at=100k
let psrr_100hz_db = -gain_100hz_db
let psrr_100khz_db = -gain_100khz_db
print psrr_100hz_db psrr_100khz_db
let psrr_db = -vdb(vref)
wrdata psrr.txt psrr_db
.endc
.end
