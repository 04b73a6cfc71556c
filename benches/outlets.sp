brovt outlets: sink currents into their next-stage loads
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}
* the run's temperature, so that the curves are drawn once a corner
btemp tsense 0 v=temper

.control
op
let isink_ua = -i(vload1) * 1e6
print isink_ua
let isink_ua = -i(vload2) * 1e6
print isink_ua

* curves for the datasheet, in the run at 27 C only
let here = v(tsense)
if abs(here - 27) < 0.5

* compliance, each load's supply swept with the other at vdd
* the pin sits a load V_SG (up to about 1.25 V) below its supply, so the
* supply runs from 0.3 V to 1.5 V past vdd to take the pin from below 0.3 V to vdd
let top = @vload1[dc] + 1.5
dc vload1 0.3 $&top 0.02
let isink1_ua = -i(vload1) * 1e6
wrdata outlet1_pin.txt v(isink1) isink1_ua v(vdd)
let top = @vload2[dc] + 1.5
dc vload2 0.3 $&top 0.02
let isink2_ua = -i(vload2) * 1e6
wrdata outlet2_pin.txt v(isink2) isink2_ua v(vdd)

dc temp -20 120 5
let isink1_ua = -i(vload1) * 1e6
let isink2_ua = -i(vload2) * 1e6
wrdata outlets_temp.txt isink1_ua isink2_ua
end
.endc
.end
