brovt tempco: vref against temperature at mid-scale
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}

.control
op
let vref_v = v(vref)
print vref_v
dc temp -20 120 5
wrdata tempco.txt v(vref)
.endc
.end
