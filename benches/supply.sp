brovt supply: settled supply current after a ramp, outlet current excluded
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 pwl(0 0 10u {vdd})

.control
tran 20n 200u
meas tran idd avg i(vdd) from=150u to=200u
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
