brovt vref: the drawn reference, extracted whole
.include ../cells/core.spice
.include ../cells/startup.spice
.include ../cells/outlets.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}

.control
op
let vref_v = v(vref)
print vref_v
.endc
.end
