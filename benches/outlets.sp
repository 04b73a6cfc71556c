brovt outlets: sink currents into their next-stage loads
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}

.control
op
let isink_ua = -i(vload1) * 1e6
print isink_ua
let isink_ua = -i(vload2) * 1e6
print isink_ua
.endc
.end
