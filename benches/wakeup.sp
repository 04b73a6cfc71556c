brovt wakeup: pd falls after 100 us in power-down
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}
* trapezoidal steps rang at the injector's return after pd's edge, 120 nA peak to peak at ff and -20 C
.option method=gear

.control
op
let final_v = v(vref)
print final_v

* from the power-down state, pd falls at 100 us
alterparam pd_start=1
alterparam pd_edge=100u
reset
tran 20n 200u
wrdata wakeup.txt v(vref) i(vsi) v(pd) i(vdd)
.endc
.end
