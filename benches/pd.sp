brovt pd: supply current, vref and outlet currents in power-down
.include ../cells/core.spice
.include ../cells/brovt.spice
.include fixture.spice
vdd vdd 0 {vdd}

.control
alterparam pd_start=1
alterparam pd_middle=1
alterparam pd_end=1
reset
op
let idd_na = -i(vdd) * 1e9
let vref_mv = v(vref) * 1e3
print idd_na vref_mv

* each outlet into its own load
let outlet_na = -i(vload1) * 1e9
print outlet_na
let outlet_na = -i(vload2) * 1e9
print outlet_na

* nodes that float in power-down
print v(xdut.pg) v(xdut.nb) v(xdut.xcore.xptat_ea) v(xdut.xcore.xptat_bq) v(xdut.xoutlets.od) v(xdut.xstart.sx)
.endc
.end
