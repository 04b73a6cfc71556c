Design failures
===============

Each failure below was met while brovt was simulated at the typical
corner and at ss_cold and ff_hot, first in the first cut and then in the
revision that closed the corners. The figures come from ``signoff sim``
runs of the benches named, or from operating points of scratch copies of
the netlist where a note says so, all on the schematic.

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

A trim search at tt with a 10 MOhm meter chose code 30, and the
temperature sweep that followed settled at vref near 1.10 V with 34 uA
drawn, N4 carrying 6.5 uA and Q3 giving 2.2 uA of base current from
3.3 uA of emitter current. The state was made by the simulator. In that
session the operating point at code 8 and -20 C had failed every
fallback and ended in ngspice's transient operating point, and the
sweeps that followed in the same process carried an inflated junction
leakage across every pn junction, which is Q3's base current. Replaying
the session's commands reproduced it (1.103 V, 34.5 uA), a reverse-biased
probe PNP in the same session leaked 0.48 uA during the sweep against
1 pA before, and a fresh deck seeded with all of the state's node
voltages returned to the running 0.795 V. Every bench now fails when an
operating point needs more than dynamic gmin stepping.

A real second state, held by the start-up, did turn up in operating
points of the revised core at sf and at ss_cold whenever SA and SD were
narrow (W/L 12 or less). In it the injector is on and pulls pg to about
0.65 V, so every pg leg and the sink bias run near ten times their
current. SA can then carry only what its V_SG allows, and its V_SG is
capped by ea, which one PNP emitter holds near V_EB. The sinks, which
scale with pg, carry more than SA, nb stays near 60 to 90 mV, NF is off
and the replica keeps the injector on. The injector is now a switch in
series with a limit of 24 times a copy of the pull-up current (about 1 to
3 uA), so a forced state cannot run the core far above its own current,
and the pair can always lift nb. The seeds bench solves the whole
reference from that state and four others at codes 0, 16 and 31, and
every solution lands on the running vref.

Mirror reference that could not keep its cascode saturated
-----------------------------------------------------------

At ff_hot PF's V_SG is only 0.29 V, while its unit needs about 0.2 V of
V_SD and its cascode about 0.23 V to keep 50 mV above V_dsat, so a
cascode inside PF's diode loop cannot be saturated there (the first cut
had it 117 mV below V_dsat). PF is now a plain diode. Each leg's
cascode gate comes from a diode unit over a diode copy of the cascodes,
so every leg's unit drain sits at pg, as PF's drain does, at every
corner, temperature and supply.

Floating node after the cascode of PF was removed
-------------------------------------------------

The first run of the revised core reported current flowing back into
vdd and base currents of the wrong sign. ptat_core's own cascode bias
had lost its only device and vcas was left on a wire-load capacitor, so
the operating point failed and ngspice fell back on a transient one. The
node was removed, and the headroom bench and a reading of each log for
gmin and source stepping now go with every netlist change.

Process tracking set by the sinks of the sensing pair
-----------------------------------------------------

With plain sinks at nb and at sg, process_tracking came out near 0.69.
nb and sg differ by 0.1 to 0.25 V, and by an amount that follows the
PMOS corner, so vref moved by about -7 mV for each 100 mV of lvt
threshold. Ideal sinks in a scratch copy brought the ratio to 1.1. The
sinks and the pair are now self-cascodes with wide upper halves, which
hold both lower drains at one voltage, and the ratio is 0.835 at
ss_cold and 0.856 at ff_hot on the extracted core (CI run of commit
03eb41a).

Upper half of SD starved at ff_hot
----------------------------------

With upper halves eight times wider than the lower ones, SD's upper half
ran at 37 mV of V_SD at ff_hot and 120 C, about one V_T. vref rose by
13 mV from 80 to 120 C, the trim search ran into code 1 and the trimmed
box was 238 ppm/C. The pair is now 24 um by 2 um under 64 um by 2 um,
which keeps 60 mV of margin there and bows vref by 4.6 mV at ff_hot.

Narrow long nfet that passed more current than a short one
----------------------------------------------------------

To limit the injection, the injector was lengthened from 4 um to 20 um
at 0.42 um width. The operating point then showed 18 uA through it at
1.62 V of V_GS, twice the current of the 4 um device. That corner of
the model's bins is not to be trusted, so the limit is set by a mirror
of 1 um by 1 um units instead, and no new device of the project uses
0.42 um by 20 um.

Injector that stayed partly on at ff and -20 C
----------------------------------------------

At code 0, ff and -20 C, 54 nA was still injected at the end of the
start-up record. The replica's current is limited by its two sinks,
which copy the core current, and those 1 um wide sinks sat in triode at
the replica's low source, so the pull-down they allowed equalled the
pull-up (114 nA). The sinks are now 4 um wide, and sx falls to a few
millivolts at every corner and code.

Loop margin taken by the gate load on nb
----------------------------------------

NF grew to W/L 400 so that SA's upper half keeps its margin at ss and
120 C, and its gate put about 3 pF on nb. With CB at 20 um square the
least loop margin was 46.2 degrees at ss_cold and -20 C, and with a
replica of half NF on nb it fell to 39.8 degrees. Break a gains margin
as nb's capacitance falls, so CB is now 8 um square and the replica a
tenth of NF. The least margin was then 53.5 degrees on the schematic,
and it is 49.3 degrees on the extracted core with the final sink bias
(CI run of commit 03eb41a), at ss_cold and -20 C.

SD's sink short of margin at a crossing
---------------------------------------

The crossings run on the extracted core found 47.5 mV of margin on the
upper half of SD's sink at ss, 1.62 V and 120 C with low passives, against
51.1 mV on the schematic. Its drain is SD's gate, which sits V_SG below
ed, and the sink's lower half takes about 56 mV. The sink bias now feeds
nine pg units into two diode units, so each sink unit takes 4.5 units in
place of 5. SD's V_SG falls and the margin there is 56.5 mV, while SD's
upper half keeps 55.8 mV at ff, 1.62 V and 120 C, the case that a lower
pair current squeezes. Five units into one diode at four units a sink
would have given 67.6 mV and 48.9 mV (schematic).

Model that left out the sensing pair's offset
---------------------------------------------

The first cut of the model took V(bq) - V(bc) as the PNPs' dV_EB alone.
On the extracted core at tt it read vref 4.9 mV high at -20 C and 0.8 mV
high at 120 C, just inside model_agreement. An operating point of the
whole reference showed ea standing 0.87 mV above ed at -20 C and 0.27 mV
at 120 C, because SA's drain (nb) and SD's drain (sg) sit 0.13 V apart
and the two sinks' currents differ with it. The offset comes off dV_EB
and the output gain of about five multiplies it. The model now takes the
offset from a block of the pair, its sinks and their bias, with nb held at
NF's gate voltage and ea at Q2's emitter, and the error fell to 0.72 mV.

Model fitted at mid-scale only
------------------------------

The first model of the other codes scaled m and kept the device fits of
mid-scale. At code 0 it read vref 11 mV high at -20 C, because N6's
current is 16% lower there and the threshold and saturation constant
were fitted at mid-scale's current. The model now refits every code where
that code puts N6 and N4, and code 0 agrees within 2.4 mV.

Pair balance outside the swept offsets
--------------------------------------

At ff_hot and 120 C the pair balanced with ea 1.2 mV below ed, outside
the first sweep of -1 to 3 mV, and the model bench failed there. The
sweep now runs from -5 to 5 mV.

Schematic mirror units narrower than the drawn fingers
------------------------------------------------------

The schematic run of every bench on commit 6b61c56 gave 4.08 uA in each
outlet at tt and 27 C, where the extracted core gave 4.94 uA, although
vref differed by only 0.6 mV. The drawn core puts two pg units in each
2 um finger, and the outlets were already typed out that way, but the
schematic's PF and the other pg legs were 1 um units. pfet_01v8_lvt's
threshold depends on the finger's width: pg sat 0.509 V below vdd on the
schematic and 0.523 V in extraction, where PF has 2 um fingers, so the
schematic's outlets, on 2 um fingers with the higher threshold, copied
17% less than 4.5 times the core current. The
generator now types every pg leg in 2 um fingers with an odd unit in a
finger of its own, as drawn, and the layout counts a leg's units from
its fingers' widths. The drawn core is unchanged (the two GDS files
compare equal in KLayout), and on the schematic the outlet current at tt
and 27 C is now 4.938 uA (``signoff sim signoff/brovt.toml outlets
--corner tt --schematic``).

Phase margin read at a positive loop
------------------------------------

Up to commit 0be1907 the loops bench took the least margin over every
break whose return ratio reached unity, and the 49.3 degrees signed off at
ss_cold and -20 C came from NF's source (break a). The return ratio there
is -1.42 to -1.54 at DC, a positive loop above unity, so the circuit with
that break open is unstable and 180 degrees plus its phase is no margin.
Breaks b and c never reach unity, so the figure rested on the nb loop, and
break d had left the start-up's replicas on nb. The margin is now read only
at breaks that are negative at DC, break d moves every gate on nb, and
break a reports T(0) and its gain margin. The least margin became 83.6
degrees (ff_hot, 120 C), and the peaking of vref and nb for currents
injected at nb and at pg is 0.000 dB at every corner and temperature
(``signoff sim signoff/brovt.toml loops`` on commit 77172f5, extracted
core). CB and the replica were sized on the old
figure (section "Loop margin taken by the gate load on nb").

Numerical ringing at the injector's return after pd falls
---------------------------------------------------------

The first wake-up runs used ngspice's default trapezoidal integration, and
the injection through vsi rang at about 120 nA peak to peak at ff and
-20 C right after pd's 1 ns edge, which made the printed injection a figure
of the integrator rather than of the circuit. The wake-up, pulse and pd-ramp
benches now use Gear integration, under which the current through vsi after
release follows the injection limit without the alternating steps.

Model bench stopped by the power-down switches
----------------------------------------------

After the pd pin was added (commit 3dca526) the model bench failed at
every corner at its last step. The grouping of the .noise result by role
took the start-up's switch from vref to vss as part of N6 and the switch
from nb to vss as a sink of the sensing pair, and the start-up's group grew
through the pd net into the outlets, which left no outlet devices. The
unit tests ran an older case netlist without pd, so they could not show
it. N6 and the pair's sinks are now looked for in the core instance only,
and each group stops at the reference's pins (commit 7cd1332, with tests
on a netlist with pd).

Model drift from a fixed extraction
-----------------------------------

With V_TH, K6, beta4 and Abulk fitted once per temperature over a stated
span, no longer refitted where the model's own solution sits, the model's
drift of vref from -20 to 120 C at mid-scale missed the transistors' by
far more than the half code that model_drift allows. The loop of N4 and N6
roughly doubles any error of the two fits, because a current error moves
vref and so N4's overdrive. Three attempts were run:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - drift error, tt / ss_cold / ff_hot (mV)
     - agree_mv, tt / ss_cold / ff_hot
     - Run
   * - N6's V_TH for N4, currents 0.8 to 5 uA, N4's gates 0.62 to 0.88 V
     - 7.79 / 2.92 / 9.41
     - 4.91 / 4.42 / 4.80
     - ``signoff sim signoff/brovt.toml model`` at each corner, commit
       11d4689
   * - The same with currents 1 to 4.5 uA
     - 7.7 to 8.5 at tt
     - not recorded
     - refit of the block sweeps logged by the tt run of commit 11d4689,
       outside the bench
   * - N4's own threshold, fitted with beta4 and Abulk over the gates
       that N6 takes across 0.8 to 5 uA
     - 1.78 / 2.37 / 1.50
     - 2.74 / 2.91 / 2.12
     - ``signoff sim signoff/brovt.toml model`` at each corner, commit
       a8830a6

The third is kept. What is left comes from the fitted forms themselves: on
the tt sweeps N6's fit reads V_GS about 1.3 mV low at -20 C and 0.9 mV low
at 120 C, and N4's triode form reads 1.2% high at -20 C and 0.25% high at
120 C, both at the model's solution. A form with mobility degradation
would add constants beyond the derivation, so model_drift stays open with
the third attempt's figures.
N4's own threshold comes out 8 to 9 mV above N6's fitted one on the tt
sweeps.

The same fits set the model's agreement at the end codes. In ``make codes``
on commit 544a47a the largest error over -20 to 120 C was 4.60, 4.26 and
5.27 mV at tt, ss_cold and ff_hot, at codes 0 to 10 and, at ff_hot, 29 to
31, all at 120 C but one, so the codes run's own bound of 5 mV is missed at
ff_hot, codes 0 and 31. With N6 carrying up to 16% less current at code 0
than at mid-scale, the fit error of N6's V_GS moves further from the
current where it was taken. It stays open with model_drift.

Mirror sweep short of the solver's range
----------------------------------------

Once m and k_E were taken as functions of the core current, the mirror
block's sweep of 0.5 to 2 uA no longer covered the 0.25 to 4 uA over which
the model's solver brackets the current, and the model failed at the
bracket's ends. The sweep now runs from 0.2 to 4.2 uA.

Top cell's via pairs too close
------------------------------

The first top cell joined each met3 stub to its met4 trunk with two via3s
0.34 um apart, which left 0.14 um between cuts against the 0.2 um of
via3.2; both DRC decks flagged nine places. The pairs now sit 0.5 um apart.

Schematic core beside the extracted whole
-----------------------------------------

Once brovt was one flat extraction, the benches that read the netlist still
appended cells/core.spice as a level above it, so the model found the
schematic's core, which holds no PNP, and failed with no pnp group. A bench
now appends no upper level when the netlist holds brovt itself.

Faults of the schematic alone
-----------------------------

The faults on the outlets' diode, the outlets' clamp and N4 changed only
cells/generate.py. With the whole drawn, the rows simulate the extraction,
which such a patch leaves as it was, so only LVS would see the slip. Each
fault now changes the schematic and the layout alike. A first try at one
diode unit drew the second unit with its drain and source on vss and its
gate on od, which LVS does not drop as a dummy, so the schematic now types
that unit the same way.

Supply rejection at 100 kHz short of 30 dB
------------------------------------------

The stretch row psrr_100khz_stretch asks for 30 dB at every corner and
temperature, against 25.49 dB at ss_cold and -20 C. The path was found by
adding ideal capacitors to the psrr bench's deck at ss_cold and -20 C, on
the extraction of the whole at commit dccd2e4 (the same drawing as the CI
run of commit f154699), one variant at a time:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Variant
     - psrr at 100 kHz (dB)
     - psrr at 1 kHz (dB)
   * - as drawn
     - 25.49
     - 55.67
   * - 20 pF from pg to vdd
     - 31.52
     - 55.66
   * - 20 pF from nb to vss
     - 30.57
     - 50.52
   * - 20 pF more on vref
     - 29.86
     - 55.68
   * - 1 pF from nb to vdd
     - 11.86
     - 41.45

pg follows vdd to within 0.35 dB at 100 kHz, so the rest of the V_SG
ripple on the pg mirror sets the figure, with nb's coupling close behind.
Three attempts with capacitors that could be drawn were run the same way:
2 pF from pg to vdd gave 26.28 dB, 2 pF from nb to vss 26.68 dB, and both
27.38 dB; 5 pF on each gave 29.72 dB. At the MIM's 2 fF/um2 the 10 pF of
the last one takes about 5,000 um2, while the whole has about 1,100 um2
left under its 17,000 um2 aim, so the row stays unmet at 25.49 dB, and
the design keeps its loop margins as they are.

Curvature after trim at ff_hot
------------------------------

The stretch row tc_trimmed_curvature_stretch asks for 25 ppm/C over the
samples, against 35.55 ppm/C at ff_hot in the CI run of commit f154699,
where the trimmed curves bend up above 80 C. In ``make codes`` on commit
544a47a the extracted curve at ff_hot and code 13 rises 3.09 mV above a
quadratic fitted from -20 to 70 C by 120 C, and the model's curve 2.59 mV,
so the model holds the mechanism. Of the model's inputs in the same CI
run's block sweeps at ff_hot, the sensing pair's offset leaves its line
from -20 to 70 C by 0.60 mV at 120 C (from -0.32 mV at 70 C to -1.21 mV),
which the output gain of about 4.5 turns into about 2.7 mV of vref. ΔV_EB
leaves its line by only 0.03 mV and the PNPs' base currents fall smoothly.
The mechanism is the pair's offset drift at high temperature. No sizing
attempt was run on it, because the pair was resized for the process
monitor first. That rebalance (attempt B in "Process monitor's spread
short of 5 mV") moved more of each side's gate into the lower half, whose
V_SD fell from 53 mV to 29 to 37 mV, and in the CI run of commit e9ec955
the worst trimmed box at ff_hot rose to 42.29 ppm/C over the samples and
36.29 ppm/C for the nominal part (from 29.13), while every row stays
met. Three sizing attempts on the pair and its sinks were then run with
the trim bench at ff_hot over the same 20 samples on the schematic
(``signoff sim signoff/brovt.toml trim --corner ff_hot --samples 20
--schematic`` on commit 55b7b84, sizes changed in a copy), so that every
variant sees the same random draws:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Variant, a side
     - worst trimmed box (ppm/C)
     - sigma of vref_mid_v (mV)
   * - as kept: SA 40/2, SAU 48/2, sinks 8/4 under 16/2
     - 48.17
     - 3.87
   * - SA 24/2, SAU 64/2 (the pair before)
     - 43.01
     - 5.22
   * - SA 56/2, SAU 32/2
     - 45.47
     - 4.43
   * - as kept with sinks 12/6 under 24/3
     - 49.13
     - 3.55

Every move that lowers the spread raises the worst box at ff_hot, and none
comes near 25 ppm/C, so with these sizes the row is out of reach; the
pair's high-temperature drift would need a change of its bias, not of its
area. The row stays unmet at 42.29 ppm/C on the extraction.

Process monitor's spread short of 5 mV
--------------------------------------

The stretch row monitor_sigma asks for a sigma of untrimmed vref at
mid-scale and 27 C of at most 5 mV over the 20 mismatch samples. A hand
estimate from the kit's mismatch constants (10.9 mV um for
pfet_01v8_lvt's threshold against 3.4 mV um for nfet_01v8) at the pair's
operating point put about 91 % of the pair term's variance in the pair
itself, mostly in its lower halves SA and SD, and little in the sinks, so
the sinks are not the first place for area where offset is concerned. Two
attempts were run at tt, each sigma over the trim bench's 20 samples:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt, sizes a side
     - Sigma of vref_mid_v
     - Run
   * - as before: SA 24/2 in 3 fingers, SAU 64/2 in 8; sinks 8/4 under
       16/2, three a side
     - 5.29 mV schematic, 8.07 mV extraction; the model bench's 30 seeds
       predict 8.36 mV
     - ``signoff sim signoff/brovt.toml trim --corner tt --samples 20``
       with and without ``--schematic``, commit 8ffde28
   * - A: sinks and bias diodes 12/6 under 24/3, pair as before
     - 5.04 mV schematic (5 % less)
     - the same with ``--schematic``; not drawn, since the sinks' row is
       already the core's full width
   * - B: SA 40/2 in 5 fingers, SAU 48/2 in 6, sinks as before, the same
       gate area
     - 3.91 mV schematic, 7.83 mV extraction; the model bench predicts
       5.95 mV, with the pair's offset sigma down from 1.69 to 1.05 mV
     - the same, and ``model --corner tt``, commit 6592bea

Attempt B is kept and drawn: the same eleven gates a side with five in
the lower half, which carries most of the offset. Two more variants were
run later at ff_hot on the schematic over the same draws (Design failures,
"Curvature after trim at ff_hot"): seven gates in the lower half gave
4.43 mV against attempt B's 3.87 mV, and attempt B with the sinks of
attempt A 3.55 mV, which cannot be drawn in the sinks' row. The schematic and the
extraction draw different random samples, so their sigmas differ by more
than the 16 % standard error of 20 samples, and the model bench's 30 seeds
track the row better. Reaching 5 mV would need a pair offset near 0.8 mV,
about 1.7 times the pair's present gate area, and the room for it (about
6 um of height under the whole's aim) lies only behind every row above the
pair, so the row stays unmet with attempt B's figures.

Start-up and wake-up short of 30 us and 10 %
--------------------------------------------

The stretch rows ask for a time to 1 % of at most 30 us and a peak of vref
at most 10 % above its running value, for the supply ramp and for the
wake-up. Runs that saved the inner nodes at ss_cold, -20 C and code 0 show
the injection starting about 11 us into the ramp, once the injection
limit's node kb comes up, then about 940 nA pulling pg from 1.57 to 0.94 V
by 18 us. The output legs' cascode bias vcas must then fall from vdd, and
vref arrives at 23 us. When N4 turns on, nb dips to 4 mV, so the release
comes at 28.4 us with vref at its peak, and the tail to 43 us is the slow
return of pg, vcas and the sinks' bias from that overdriven state. At ff
and -20 C the start-up fires twice, since nb's dip re-arms the injector.
Any cut in the injection removes the overshoot but delays the start to 47
to 56 us. Three attempts on the start-up block were run with the startup
bench on the schematic (``signoff sim signoff/brovt.toml startup --corner
C --samples 0 --schematic``), time in us and peak in %:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - ss_cold: code 0 and 31 at -20 and 120 C
     - ff_hot: code 0 and 31 at -20 and 120 C
   * - as before
     - 42.8/14.5, 33.1/9.4, 32.2/7.7, 26.1/11.0
     - 35.3/22.6, 27.0/27.5, 23.3/13.6, 14.0/14.8
   * - kick capacitor 4 by 4 um with a pair that starves the injection
       limit once vref and nb are up
     - 39.6/9.4, 34.0/6.6, 29.0/1.2, 27.8/12.9
     - 33.5/23.9, 15.6/0.6, 22.3/14.6, 35.4/0
   * - the same pair with the kick capacitor kept at 16 by 16 um
     - 42.3/12.3, 33.1/8.8, 30.9/5.2, 26.1/9.5
     - 35.2/21.7, 15.7/0.1, 23.1/12.7, 27.3/4.0

The second was dropped because the small kick capacitor let the injector
go during the ramp at ff and 120 C, so code 31 crept in over 35 us. About
fifty single-case runs of the two worst decks (the injection limit halved
or doubled, a clamp on kb from the core-current copy, a larger replica, a
hold on nb during injection, the starving pair at 1 to 16 um) each moved
one corner's time or peak at the other's cost. The third is kept and drawn
(xks1 on vref over xks2 on nb, each 2 um by 0.5 um): on the extraction the
worst start-up is 43.2 us and the worst peak 26.4 % at ff_hot, code 0 and
-20 C, where the re-arm remains, and the ff_hot cases at 120 C now peak at
1.8 % and 0 %. What is left comes from slow nodes inside the core (vcas and
the sinks' bias), so the rows stay unmet with these figures.
