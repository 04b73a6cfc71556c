Design failures
===============

Each failure below was met while the first cut of brovt was simulated at
the typical corner and at ss_cold and ff_hot. The figures come from
``signoff sim signoff/brovt.toml`` runs of the benches named, on the
schematic.

Cascode bias held off at start-up
---------------------------------

The startup bench settled with vref near 1.69 V and 0.66 mA drawn. The
leg that fed the sink mirror was cascoded from vcas, and vcas came from
those same sinks, so the ramp could leave every cascode off while the
injector held pg near vss. The leg that feeds the sink mirror is now a
plain group of pg units, so the sinks conduct as soon as pg falls.

Slow settling through the cascode gate line
-------------------------------------------

With cascodes of the unit's 10 um length, the output row put about 7 pF
on vcas, which a 56 nA diode bias slews slowly, and vref took most of
the record to settle. The cascodes now keep the unit's W/L at 1 um
length (at least 0.42 um wide), which cuts that load about tenfold.

Second operating point with SD taking P2's current
--------------------------------------------------

A temperature sweep in the trim bench found a second solution at tt
(one mismatch sample, vref 1.36 to 1.49 V, 0.13 mA). P1 and P2 were
built of devices six units wide, whose current against the pg units of
the sink bias changed with the level of pg. At high current SD took
nearly all of P2, Q3 starved and the base loop turned positive. P1 and
P2 are now 36 pg units each, and the sinks take a fixed quarter of an
emitter leg at any pg. The trimmed mismatch run at tt then gave 3 to
10 ppm/C.

Injector that never released
----------------------------

With the sensing pair at W/L 1 the injector pulled pg so far down that
the sinks of SA outran SA itself, nb stayed near 60 mV and the replica
never released the injector (vref 1.47 V at tt). The pair is now W/L 8,
so SA can always lift nb above its sink once ea leads ed.

Sensing pair out of saturation at ff_hot
----------------------------------------

At W/L 16 (64 um by 4 um) SD, which is diode-connected, ran at about
3 V_T of V_SD at ff_hot. vref rose by 20 mV from 80 to 120 C and the
trim ran out of range (code 0, 171 ppm/C after trim). At W/L 8 SD keeps
about 4 V_T, and tc_trimmed at ff_hot became 72 ppm/C (32 um by 4 um)
and 48 ppm/C (64 um by 8 um). The level shift that would hold SD's gate
above its drain is not built.

Start-up that never fired at 120 C
----------------------------------

At ff_hot and 120 C the pair's subthreshold current lifted nb to about
0.27 V during the ramp, before the core conducted. The replica, then a
fifth of NF, took the pull-up at that level, the injector never fired
and the core crept up on its own in 48 to 50 us against a 50 us limit.
A replica of a 25th of NF fixed the hot case but never released at ff
and -20 C (two samples of four held vref near 1.14 V). The replica is
now a tenth of NF, the pull-up is six 20 um devices in series, and a
MIM capacitor from vdd to the injector gate holds the injector on while
vdd ramps. Start-up then took 16 to 22 us at every corner and both
temperature ends, in every sample.

Dead state with nb afloat
-------------------------

A trim search at ff_hot found a DC solution at -20 C with no core
current, vref at 53 mV and nb, bq and both emitters afloat between 1.1
and 1.5 V. The replica on nb took it for a running core and kept the
injector off. The replica now sinks through a 2:1 mirror of a copy of
the core current (16 pg units), so it can only release the injector
while the core conducts, and the replica is back to a fifth of NF with
a pull-up of eight 20 um devices. That sample then trimmed to 64 ppm/C,
the trimmed mismatch run gave 71 ppm/C worst at ff_hot, and start-up
took 22 to 28 us.

Offset drift of the sensing pair across corners
-----------------------------------------------

process_tracking came out at 0.65 (ss_cold) and 0.67 (ff_hot). The
offset between ea and ed moved from 1.45 mV at tt to 2.66 mV at ss and
0.28 mV at ff, against the threshold, because SA and SD at 4 um length
run at unequal V_SD. At 8 um length (64 um by 8 um) the offset moved
from 1.0 to 1.86 mV and 0.25 mV, and the ratio rose to 0.74 and 0.77.
Longer sinks (16 um) changed nothing, and a 16 um pair gave the same as
8 um.

Second operating point at high codes
------------------------------------

This one is open. A trim search at tt with a 10 MOhm meter in place of
the 1 GOhm one chose code 30, and the temperature sweep that followed at
that code settled at vref near 1.10 V with 34 uA drawn. In that state
N4 carries 6.5 uA against 4.3 uA from NF, so Q3 gives about 2 uA of base
current from 3.3 uA of emitter current, and bq sits at 0.175 V. A fresh
operating point at the same code gives the normal 0.80 V. The state was
reached only after the metered search, not in any run of the
configuration, but a reference must not hold one, so it stands in the
list of open items until it is understood and removed.
