brovt startup: supply ramp from 0 V to vdd in 10 us
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
.param ramp=0
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})

.control
op
let final_v = v(vref)
print final_v
alterparam ramp=1
reset
tran 20n 100u
wrdata startup.txt v(vref) i(vsi)
.endc
.end
