brovt pdramp: pd held at vdd through the supply ramp from 0 V to vdd in 10 us
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
.param ramp=0
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
* trapezoidal steps rang at the injector's return after pd's edge, 120 nA peak to peak at ff and -20 C
.option method=gear

.control
* power-down state at full supply
alterparam pd_track=1
reset
op
let held_idd_na = -i(vdd) * 1e9
let held_inject_na = i(vsi) * 1e9
print held_idd_na held_inject_na
set held_idd = $&held_idd_na
set held_inject = $&held_inject_na

alterparam ramp=1
reset
tran 20n 100u
meas tran ramp_idd avg i(vdd) from=95u to=100u
meas tran ramp_inject avg i(vsi) from=95u to=100u
let ramp_idd_na = -ramp_idd * 1e9
let ramp_inject_na = ramp_inject * 1e9
print ramp_idd_na ramp_inject_na
let excess_na = max(ramp_idd_na - $held_idd, ramp_inject_na - $held_inject)
print excess_na
print v(vref) v(xdut.pg) v(xdut.nb)
.endc
.end
