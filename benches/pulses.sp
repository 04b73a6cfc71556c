brovt pulses: a pd pulse of pd_width while running
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}
* trapezoidal steps rang at the injector's return after pd's edge, 120 nA peak to peak at ff and -20 C
.option method=gear
.param pd_width=1u

.control
op
let final_v = v(vref)
print final_v

alterparam pd_middle=1
alterparam pd_edge=10u
reset
tran 20n 80u
wrdata wakeup.txt v(vref) i(vsi) v(pd) i(vdd)
.endc
.end
