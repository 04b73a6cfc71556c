brovt datasheet
===============

brovt is a resistorless, amplifier-free voltage reference on the SKY130 PDK.
Its output vref sits near the zero-kelvin extrapolated threshold of
nfet_01v8, so it also serves as an on-chip process monitor. Five static pins
trim its temperature slope, and two current sinks of about 5 uA carry copies
of the core current to the laser driver and the receiver. Every block is
built from transistors, MIM capacitors and PNPs of the PDK.

Function
--------

ptat_core sets the core current I and drives the PMOS gate line pg.
out_pair mirrors a multiple m of I into N6, a diode-connected nfet_01v8
whose gate voltage is vref. The outlets mirror I into the two sinks, and the
start-up injects current into pg until the core conducts.

::

            vdd ───────┬──────────────┬──────────────┬───────────────┐
                       │              │              │               │
  trim[4:0] ──►  ┌──────────┐  pg  ┌───────────┐  pg ┌─────────┐    ┌─────────┐
                 │ out_pair ◄──────┤ ptat_core ├─────► outlets ├──► isink1, isink2
        vref ◄───┤          ├──────►           │     └─────────┘    │ startup │
                 └──────────┘ vref └──┬────▲───┘                    └──┬───┬──┘
                                      │    └──────── pg (inject) ──────┘   │
                                      └───────────── nb (sense) ───────────┘

Two pnp_05v5 devices at a 1:8 emitter ratio (Q2 and Q3) run at equal emitter
currents, and the sensing pair SA and SD compares their emitters and drives
NF's gate nb until V_T ln 8 stands across N4, an nfet_01v8 in deep triode
whose gate is vref. The current in N4 is I. N6 carries m I in saturation and
shares its gate voltage with N4, so mobility cancels and to first order

::

    vref = V_TH + 2 m (K4 / K6) V_T ln 8

where V_TH is the threshold of nfet_01v8, V_T is kT/q, and K4 and K6 are the
aspect ratios of N4 and N6. The second term is a PTAT overdrive. It cancels
the threshold's negative slope when 2 m (K4 / K6) (k / q) ln 8 equals
-dV_TH/dT, and vref is then the threshold extrapolated to 0 K. N4 and N6 are
each three units of one 5 um by 3 um device in series, so K4 / K6 is 1. m
is (85 + code) / 50, the pg units of the output legs over the 50 of PF, the
mirror reference. The first-order form leaves out the body factor, the
triode's V_DS/2 term and velocity saturation, so mid-scale was centred in
simulation rather than from the equation. The technique is that of "A novel
voltage reference without the operational amplifier and resistors" (J. L.
Zhou, W. L. Deng, X. Y. Ma, J. K. Huang, International Journal of Research in
Engineering and Science, vol. 3, no. 12), with its three feedback loops in
place of an amplifier.

Pins
----

The ranges are from the CI run of commit 78909b2 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 16 14 30 40

   * - Pin
     - Direction
     - Range
     - Notes
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     - 0 V
     -
   * - vsi
     - ground
     - 0 V
     - return of the start-up injector, tied to vss in use and metered in test
   * - vref
     - output
     - 0.7239 to 0.7486 V at mid-scale at the three corners, 0.656 to 0.802 V
       at codes 0 and 31 at -20 and 120 C at the three corners
     - drives gate inputs only, with 1 pF of load, and rises to at most
       0.934 V during start-up (ff_hot, code 31, -20 C)
   * - trim0 to trim4
     - static input
     - vss or vdd
     - trim4 is the MSB and code 10000 is mid-scale. Each pin drives only
       the gates of an inverter and must never float.
   * - isink1, isink2
     - current sink
     - 3.91 to 6.54 uA over -20 to 120 C at the three corners, 4.94 uA at tt
       and 27 C
     - each into a diode-connected pfet_01v8 load in the testbenches
   * - pd
     - static or switched input
     - vss or vdd
     - at vdd the reference is off (see Power-down and wake-up). It drives
       gates only and must never float.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V. Start-up was simulated with a ramp from 0 V to vdd in
       10 us.
   * - Temperature
     - -20 to 120 C
   * - Load on vref
     - Gate inputs and 1 pF. The output resistance is near 100 kOhm (design
       review, case S2), so a resistive load moves vref. The loop margins
       were simulated with 1 pF only.
   * - Outlets
     - Each sink is nine nfet_01v8 units (2 um by 4 um). outlet_current
       holds it into a diode-connected pfet_01v8 (4 um by 1 um) fed from its
       own supply at vdd, and at that load only. The compliance aimed at is
       0.3 V to vdd (brovt architecture, section Ports). The outlets bench
       sweeps each load's supply so that the pin runs from 0.3 V to vdd,
       and the plot outlets.png gives the current against the pin voltage
       (see Outlet current).
   * - vsi
     - Tied to vss in use. A meter on vsi must hold it at vss (the
       testbenches use a 0 V source), since the sources of the injector's
       current limit sit on that pin.
   * - Trim pins
     - Static at vss or vdd. The testbenches drive them through 1 kOhm.
   * - pd
     - vss to run, vdd for power-down. The testbenches drive it through
       1 kOhm with 1 ns edges and hold it at vss unless they test
       power-down.

Electrical characteristics
--------------------------

Each figure is the worst at that corner over its temperatures and mismatch
samples. The ext columns hold figures of the extraction of the whole drawn
reference from the CI run named in the table's source line. The model columns hold the model's
prediction of the same figure where it makes one (see Model), and a dash
where it does not. n/a marks a row that is not held at that corner.

.. list-table::
   :header-rows: 1
   :widths: 14 18 22 46

   * - Corner
     - Process
     - Supply and temperature
     - Passives
   * - tt
     - tt
     - 1.8 V, 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V, -20 C
     - res and cap high
   * - ff_hot
     - ff
     - 1.98 V, 120 C
     - res and cap low

A row held at other temperatures runs at the corner's process, supply and
passives at each of them.

.. include:: tables/characteristics.rst

Loop stability
--------------

The core has three feedback paths through NF in place of an amplifier: the
base path (nb, NF's source bq, Q3, ed, SD and SA), the mirror path (pg, P1
and P2, ea and ed, SA), and the output path (pg, out_pair, vref, the gates
of N4 and N4c, bq), which is positive with a gain near 0.7. The loops bench
opens each path with Tian's probe while the others stay closed, and also
breaks nb, which every path crosses.

.. list-table::
   :header-rows: 1
   :widths: 8 40 16 36

   * - Break
     - Net opened
     - Terminals moved
     - Reported
   * - a
     - NF's source from bq
     - 50
     - T(0) and gain margin
   * - b
     - gates of P1 and P2 from pg
     - 76
     - peak return ratio
   * - c
     - gates of N4 and N4c from vref
     - 6
     - peak return ratio (output_path_peak)
   * - d
     - nb, at every gate on it (NF and the start-up's two replicas)
     - 52
     - phase margin (loop_phase_margin)

The terminal counts are those of the extracted core, where NF is 50
fingers. A phase margin is read only where the return ratio T is positive
at DC, a negative loop, and reaches unity gain. At NF's source T is below
-1 at DC, so that break opens a positive loop above unity, the circuit with
it open is unstable, and 180 degrees plus the phase there is no margin.
That break gives its gain margin instead, -20 log10 |T| where T is real and
negative, DC included. The closed loop is judged without a break as well.
An AC current is injected at nb and then at pg, and the peaking of vref
and of nb, the peak gain at or above 1 Hz over the gain at 1 Hz, must stay
within 1 dB (closed_loop_peaking).

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 10 12 12 10 10

   * - Corner
     - Temp (C)
     - T(0) at d
     - Unity at d (kHz)
     - Margin at d (deg)
     - T(0) at a
     - Gain margin at a (dB)
     - Peak at c
     - Peaking (dB)
   * - tt
     - -20
     - 46.77
     - 265
     - 87.84
     - -1.420
     - -3.05
     - 0.723
     - 0.000
   * - tt
     - 27
     - 47.95
     - 287
     - 85.94
     - -1.460
     - -3.29
     - 0.701
     - 0.000
   * - tt
     - 120
     - 28.66
     - 299
     - 84.02
     - -1.523
     - -3.65
     - 0.674
     - 0.000
   * - ss_cold
     - -20
     - 47.06
     - 251
     - 88.12
     - -1.424
     - -3.07
     - 0.720
     - 0.000
   * - ss_cold
     - 27
     - 47.78
     - 274
     - 86.16
     - -1.464
     - -3.31
     - 0.698
     - 0.000
   * - ss_cold
     - 120
     - 24.89
     - 282
     - 84.26
     - -1.528
     - -3.68
     - 0.673
     - 0.000
   * - ff_hot
     - -20
     - 46.25
     - 276
     - 87.67
     - -1.416
     - -3.02
     - 0.727
     - 0.000
   * - ff_hot
     - 27
     - 47.67
     - 298
     - 85.72
     - -1.457
     - -3.27
     - 0.704
     - 0.000
   * - ff_hot
     - 120
     - 31.75
     - 318
     - 83.59
     - -1.542
     - -3.76
     - 0.669
     - 0.000

The figures are from ``signoff sim signoff/brovt.toml loops --corner C
--samples 0`` on commit 77172f5 at each corner, on the extracted core with
the start-up and the outlets as schematics. Break b peaked at 0.022 to
0.265. Each of the four responses peaked at 1 Hz at every corner and
temperature, so its peaking is 0.000 dB. The loop_phase_margin figures in
the table above come from the CI run of commit 78909b2, which took the
least margin over every break that reached unity, break a included.

Model
-----

The model in model/ rebuilds vref(T) from the derivation on the
long-channel forms of the PDK's BSIM4 cards, with Abulk and the 2 V_T term.
N6 is saturated at m I and N4 is in deep triode at V_DS = v(bq), and both
have vref on their gates:

::

    m I       = K6 g6 (g6 + 2 V_T)                                 g6 = vref - V_TH
    I + I_B3  = beta4 g4 v(bq) (1 - Abulk v(bq) / (2 (g4 + 2 V_T)))   g4 = vref - V_TH
    v(bq)     = dV_EB(k_E I) - V_os + I_B2 / G4c

where K6 = beta6 / (2 Abulk), I_B2 and I_B3 are the base currents of Q2
and Q3, and V_os is the sensing pair's offset (ea above ed at balance). With
one unit device in N4 and N6 the overdrive has the closed form
(g + 2 V_T) = Abulk k v(bq) (1 + sqrt(1 - 1/k)), with
k = m (K4/K6) I / (I + I_B3), which is the first-order equation of Function
with Abulk, the 2 V_T term and the base current put back.

The model bench takes every constant from block simulations at the same
corner and temperature, with blocks cut out of the netlist by connectivity,
so that on the extracted core the blocks hold the extracted devices. N6 and
N4 are each three units of the netlist's unit device and Q3 is eight Q2
units, the counts of the derivation. The threshold and K6 are fitted to
N6's sweep at m I, and beta4 and Abulk to N4's sweep at v(bq), again at
every temperature and code where the model's own solution puts them. The
mirror ratio m and the emitter current k_E I come from the core without NF
and N6, with pg's current forced, and each trim leg's weight from the same
block at codes 0, 1, 2, 4 and 8. V_os comes from the pair, its sinks and
their bias with nb held at NF's gate voltage and ea at Q2's emitter.

.. include:: tables/model.rst

The largest error of the model against the whole reference from -20 to
120 C at mid-scale is the row model_agreement. At every code the model
agrees within the figures below (``make codes`` on commit 544a47a, outside
CI, on the extracted core with the start-up and the outlets as schematics).
With its parameters taken from a fixed extraction at each temperature, the
model's error grows toward the end codes and the hot end. The median over
the 32 codes of the largest error is 3.19 mV at tt, 3.16 mV at ss_cold and
3.40 mV at ff_hot, and at ff_hot codes 0 and 31 miss the run's own bound of
5 mV at 120 C (5.10 and 5.27 mV), an open item of the project. The same
record gives vref at all 32 codes at every 10 C from -20 to 120 C, in
build/model/codes.csv for the model and codes_extracted.csv for the
transistors.

.. include:: tables/codes.rst

The record at every code, from the same run: vref at 27 C and its drift
from -20 to 120 C on the extracted core at each corner, and the model's
largest error at that code over the three corners and the 15 temperatures.

.. include:: tables/codes_detail.rst

Mismatch
~~~~~~~~

The model's sensitivities, times the sigma of each block parameter from the
mismatch runs of the blocks with fixed seeds, give the spread of untrimmed
vref at 27 C and of its drift from -20 to 120 C. The blocks run at -20, 27
and 120 C with the same seeds, and N4's threshold is taken apart from its
beta, so the drift sees each parameter's own change with temperature. Each
entry is the change of vref at 27 C and of the drift for one sigma of that
parameter. The thresholds and the pair's offset are in volts, the ratios
relative.

.. include:: tables/mismatch.rst

The sensing pair dominates the untrimmed spread, because its offset comes
off V_T ln 8 and the output gain of about five multiplies it, but it hardly
moves the drift, which trim removes. In the CI run of commit 544a47a the
model predicted an untrimmed sigma of 8.38 to 8.83 mV over the corners, and
the trim bench's 20 samples of the same run gave 8.51 to 8.82 mV, within
2 %. The sigma of 20 samples is itself uncertain by about 16 % (one
standard error), so the two agree within what the samples can tell. The
drift is another matter: the model predicted a sigma of 1.14 to 1.23 mV for
the drift at mid-scale, and the samples' drift_mid_mv gave 1.83 to 2.21 mV,
40 to 80 % more, beyond the samples' own uncertainty. The model's drift
sensitivities are linear in each block parameter at three temperatures, and
the same shortfall shows in its drift of the nominal part (the open row
model_drift, Design failures, "Model drift from a fixed extraction"), so
the model's drift spread is a lower bound, and trim must be read at both
temperatures on every part.

Noise
~~~~~

The model bench repeats the noise bench's .noise analysis at the corner's
own temperature and groups the devices' contributions by what they connect.
The shares are of the output noise power at 10 kHz.

.. include:: tables/noise.rst

The sinks of the sensing pair and their bias make about half of the output
noise, more than the pair itself or the PNP branches.


Outlet current
--------------

Each outlet sinks 4.5 times the core current I. A leg of 50 pg units feeds
two nfet_01v8 diode units, and each sink has nine. I is V_T ln 8 across N4,
whose conductance is proportional to mobility times its overdrive. To first
order that overdrive is PTAT, so I follows mu(T) T squared, about T to the
power 0.2 with the PDK's mobility exponent (brovt architecture, section
Ports, and the design review, case R4). The current is therefore not
strictly PTAT, which would take a temperature-stable resistor that this
design leaves out.

The simulated current rises faster than that estimate, because the overdrive
of N4 grows with temperature (design review, case R4). From -20 to 120 C it
rises by 49 % at tt, where a PTAT current would rise by 55 %. A power law
through the two end points has an exponent of 0.91 at tt, 0.91 at ss_cold
and 0.94 at ff_hot. Both outlets give the same current to four digits.

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt ext (uA)
     - ss_cold ext (uA)
     - ff_hot ext (uA)
   * - -20 C
     - 4.126
     - 3.913
     - 4.323
   * - 27 C
     - 4.941
     - 4.713
     - 5.154
   * - 120 C
     - 6.156
     - 5.850
     - 6.539

The figures are from the outlets bench in the CI run of commit 78909b2, at
mid-scale, with each corner's process, supply and passives.

The outlets bench also sweeps each load's supply, with the other at vdd, so
that the outlet pin runs from 0.3 V to vdd at 27 C. Each sink is a plain
nfet_01v8 mirror of 4 um length, so its current rises with the pin
voltage, by 0.29 to 0.30 uA per volt. Both outlets give the same figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - at 0.3 V (uA)
     - at vdd (uA)
     - slope (uA/V)
   * - tt, vdd 1.8 V
     - 4.826
     - 5.268
     - 0.294
   * - ss_cold, vdd 1.62 V
     - 4.661
     - 5.040
     - 0.287
   * - ff_hot, vdd 1.98 V
     - 4.978
     - 5.487
     - 0.303

The pin figures come from the same run, cut from the longer sweep at 0.3 V
and at vdd by the plot script (tools/plots.py). Over that span the current
stays within the 3 to 7 uA of outlet_current, though the row itself is held
only with the diode load.

Start-up
--------

The core has a zero-current state, which the start-up removes. An nfet_01v8
injector pulls pg down from PF, which turns on every pg leg. Its source runs
through a current limit of 24 nfet_01v8 units, which mirror a copy of the
weak pull-up and so limit the injection to about 1 to 3 uA, and the limit's
source is the pin vsi.

The injector's gate is held high by a weak pull-up of eight pfet_01v8 of
0.42 um by 20 um in series. The sense stack pulls it down. It is a replica
of NF on nb (40 um by 1 um, a tenth of NF) in series with a sink that
mirrors a copy of the core current from four pg units. The replica can
release the injector only when nb has risen and the core carries current,
so a state with nb afloat and no core current keeps the injector on. Once
released, an inverter switches in a second replica, which gives hysteresis,
and nb must fall further before the injector re-arms. A 16 um by 16 um MIM
capacitor from vdd to the injector's gate holds the injector on while vdd
ramps, because at 120 C the sensing pair's leakage lifts nb before the core
conducts.

Every testbench ties vsi to vss through a 0 V source, and the current in it
is the injection. After release it is the injector's leakage, and the row
startup_release takes its mean over the last 10 us of a 100 us record. On a
part the same current is read with an ammeter from vsi to vss once vref has
settled.

The start-up records of the CI run of commit 78909b2 (extracted core, 4
mismatch samples at mid-scale and the nominal part at codes 0 and 31, each
at -20 and 120 C) give the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt ext
     - ss_cold ext
     - ff_hot ext
   * - start-up time, mid-scale (us)
     - 24.34 to 31.93
     - 27.49 to 40.59
     - 22.00 to 27.96
   * - start-up time, codes 0 and 31 (us)
     - 21.89 to 36.99
     - 22.66 to 44.47
     - 19.84 to 33.90
   * - peak of vref (V)
     - 0.889
     - 0.847
     - 0.934
   * - peak current in vsi (uA)
     - 1.76
     - 0.95
     - 2.96
   * - current in vsi below 10 nA from (us)
     - 16.1 to 21.7
     - 22.0 to 32.1
     - 13.1 to 16.6
   * - current in vsi at the end of the record (nA)
     - 0.01295
     - 0.008733
     - 0.02129

Times count from the start of the ramp. The start-up time is the last entry
of vref into a band of 1 % about its DC value at the same corner,
temperature, sample and code.

Power-down and wake-up
----------------------

pd at vdd turns the reference off, and pd at vss lets it run. pd drives
gates only, through an inverter and the power-down switches, and must never
float. In power-down the start-up block pulls pg to vdd, which turns off
every pg leg (PF, P1, P2, the output legs, the cascode and sink bias, the
outlets and the start-up's own copy of the core current), and pulls nb,
vref and the injector's gate to vss. The gates of the weak pull-up and of
its copy in the injection limit sit on pd, so neither carries current. The
outlets block holds its diode node at vss, since the pg legs still leak at
120 C and each sink would otherwise copy the reference leg's leakage 4.5
times. ea, ed, bq and bc are left to float, because a clamp there would
carry NF's leakage.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Switch
     - Size
     - Reason
   * - pg to vdd
     - pfet_01v8, 1 um by 0.5 um, gate on the inverse of pd
     - a regular-threshold device leaks far less into pg than the lvt legs
       take when running
   * - nb to vss
     - nfet_01v8, 0.42 um by 1 um
     - long, so its leakage into nb stays far below the sinks' current
   * - vref to vss
     - nfet_01v8, 1 um by 0.5 um
     - sinks the output legs' leakage at ff and 120 C with tens of
       microvolts on vref
   * - injector gate to vss
     - nfet_01v8, 0.42 um by 1 um
     - holds the injector off and empties the kick capacitor
   * - outlets' diode node to vss
     - nfet_01v8, 1 um by 0.5 um
     - holds both sinks off
   * - inverse of pd
     - pfet_01v8 1 um by 0.5 um over nfet_01v8 0.42 um by 0.5 um
     - slow on the kick capacitor, so the injector's clamp lets go first

The kick capacitor that holds the injector on during a supply ramp hangs
from the inverse of pd. That node rises with vdd when pd is at vss, and
rises again when pd falls, so the injector fires at wake-up as at power-up
and the replica on nb releases it once the core conducts. With pd held at
vdd through a supply ramp the inverse stays at vss and nothing fires.

The figures below come from the CI run of commit 544a47a on the extracted core,
with the start-up and the outlets as schematics, each the worst at that
corner. Both outlet loads were connected, and pd was driven through 1 kOhm
with 1 ns edges.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - supply current in power-down, -20, 27 and 120 C (nA)
     - 24.2
     - 6.97
     - 108
   * - vref in power-down (mV)
     - 0.019
     - 0.005
     - 0.080
   * - each outlet's current in power-down (nA)
     - 0.26
     - 0.23
     - 0.31
   * - wake-up time, codes 0, 16 and 31 and 4 samples, -20 and 120 C (us)
     - 28.4
     - 34.9
     - 25.9
   * - peak of vref after pd falls (V)
     - 0.923 (22 % above)
     - 0.872 (14 % above)
     - 0.935 (30 % above)
   * - recovery after a pd pulse of 100 ns, 1 us or 10 us (us)
     - 18.0
     - 23.3
     - 15.7
   * - supply current and injection 100 us after a ramp with pd at vdd,
       above their power-down values (nA)
     - 0.15
     - 0.12
     - 0.17

The wake-up time runs from pd's fall through half the supply, after 100 us
in power-down from the power-down DC solution, to the last entry of vref
into 1 % of its running value at the same corner, temperature, sample and
code. The power-down supply current is the output legs' and the outlet
leg's leakage with pg at vdd, which rises steeply at 120 C and sets the
floor of the figure. After a supply ramp with pd at vdd the floating nodes
are still charging at 100 us, so the supply current there stands a fraction
of a nanoampere above its DC power-down value, and pd_ramp holds that
excess to 1 nA.

.. image:: powerdown.png
   :alt: vref and supply current through a pd pulse

vref and the supply current through a pd pulse of 10 us while running, at
-20 C (solid) and 120 C (dashed) at the three corners (pulses bench, CI run
of commit 544a47a, extracted core).

Process monitor
---------------

Untrimmed vref at mid-scale follows the process, so a reading at 27 C can
tell something of a part's corner. The figures are from the CI run of
commit e9ec955: vref of the part without mismatch and the sigma over the
trim bench's 20 mismatch samples, both at mid-scale and 27 C, beside the
model's predicted sigma from 30 block samples.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - vref (V)
     - sigma, 20 samples (mV)
     - sigma, model (mV)
   * - tt, 1.8 V
     - 0.7336
     - 7.38
     - 5.95
   * - ss_cold, 1.62 V
     - 0.7462
     - 7.42
     - 6.05
   * - ff_hot, 1.98 V
     - 0.7208
     - 7.32
     - 5.81

The slow corner reads 12.5 mV above the typical one and the fast corner
12.8 mV below it, while a part's own spread is 7.3 to 7.4 mV (sigma). With
a threshold halfway between two neighbouring corners, 6.3 mV from each, a
part is placed in the wrong neighbour about once in five (0.85 sigma), and
a slow part is told from a fast one, 25 mV apart, with about 5 % error
each way. A single reading therefore separates slow from fast, but not
either from typical. The samples' sigma stands 23 to 26 % above the
model's prediction, about one and a half standard errors of a sigma from
20 samples (16 %), so the prediction may be low. With the pair as it was
before (CI run of commit f154699) the samples gave 8.03 to 8.11 mV against
7.93 to 8.35 mV predicted. The stretch aim of 5 mV is missed (Design
failures, "Process monitor's spread short of 5 mV").

The spread is set by these terms of the model's mismatch table at tt (vref
at 27 C for one sigma of each): the sensing pair 4.95 mV, the mirror ratio
m 2.24 mV, N6's threshold 1.82 mV, N4's threshold 1.12 mV, the P1 to P2
ratio 1.08 mV, the PNP area ratio 0.37 mV and N4's beta 0.22 mV. The pair
is drawn with five of its eleven gates a side in the lower half, which
carries most of its offset. Bringing the predicted sigma to 5 mV would
need about 1.7 times its gate area.

Trim
----

The code is the binary number on trim4 to trim0, with trim4 as the MSB. The
pin of bit n steers a leg of 2^n pg units into N6 when it is at vdd, or into
vss when it is at vss, so pg carries the same load at every code. Each code
adds one unit to the 85 of the base leg, so m rises by 0.02 a code from 1.70
at code 0 to 2.32 at code 31, with 2.02 at mid-scale (code 16, 10000).
vref and its slope against temperature both rise with the code. In the
CI run of commit 78909b2 (extracted core) one code moved the change of vref
from -20 to 120 C by 0.99 to 1.05 mV on average between codes 8 and 24, and
over the 21 runs of each corner (the nominal part and 20 mismatch samples)
the trim bench chose codes 13 to 19 at tt, 15 to 21 at ss_cold and 8 to 16
at ff_hot. Single steps are uneven: a step that sets trim0 moves the drift
more than one that clears it (1.256 mV from code 16 to 17 and 0.849 mV
from 17 to 18 in the table below). The leg of trim0 is the one trim leg drawn
as a single finger one unit wide, where the others have fingers of two units,
and pfet_01v8_lvt's threshold depends on the finger's width, so that leg
carries more than one unit's share of the current.

Two-temperature trim
~~~~~~~~~~~~~~~~~~~~

Each part is trimmed at -20 and 120 C, as the trim bench does. vref must be
read through a gate-input buffer or a meter of at least 1 GOhm including pad
leakage. With 1 GOhm on vref the trim bench moved vref by 0.103 to 0.106 mV
at 120 C at the chosen code (trim_meter_shift in the CI run of commit
78909b2). In a one-off run outside CI on the schematic of commit eb45508,
a 10 MOhm meter in its place made the trim bench choose code 30 in place
of 15 at tt, and moved vref by 13.4 mV at 120 C (the design review, second
review, case S2).

1. Read vref at codes 8 and 24 at -20 C and at 120 C. The drift of a code
   is D(code) = vref(120 C) - vref(-20 C).
2. Take the code from the line through the two drifts. With
   s = (D(24) - D(8)) / 16, the predicted code is the code from 0 to 31 that
   brings D(8) + s (code - 8) nearest to zero, that is the integer nearest
   to 8 - D(8) / s. A tie goes to the code nearer mid-scale, then to the
   lower code. A part whose two drifts are equal has no slope and fails.
3. Read vref at the predicted code and its neighbours (those of codes 0 to
   31) at both temperatures, and keep the code with the least absolute
   drift, with ties broken as in step 2. The neighbour check guards against
   a trim leg that mismatch has moved off its weight (design review, case
   R14).
4. Hold the chosen code on the trim pins, ramp vdd from 0 V and read the
   current in vsi once vref has settled. It must be below 10 nA, the
   specification's limit for startup_release.

The neighbours are not known until both probe temperatures have been read.
A test flow that should pass each temperature once can read vref at every
code at the first temperature.

In the CI run of commit 78909b2 (extracted core) the nominal part at tt went
as follows. The probes gave D(8) = -9.231 mV and D(24) = 7.522 mV, so s was
1.047 mV a code and the line crossed zero at 16.82. The predicted code was
17, and its neighbours gave the drifts below, so code 17 was kept and the
box TC after trim was 10.77 ppm/C. At ss_cold the line gave 19, and the
neighbour check kept 18 (-0.542 mV against 0.707 mV at 19).

.. list-table::
   :header-rows: 1

   * - Code
     - vref at -20 C (V)
     - vref at 120 C (V)
     - Drift (mV)
   * - 16
     - 0.73488
     - 0.73404
     - -0.840
   * - 17
     - 0.73832
     - 0.73874
     - 0.416
   * - 18
     - 0.74060
     - 0.74187
     - 1.265

Trim code from the model
~~~~~~~~~~~~~~~~~~~~~~~~

A faster flow reads one code at both temperatures and takes the slope per
code from the model.

1. Read vref at mid-scale (code 16) at -20 C and at 120 C through the same
   meter, and take D(16) = vref(120 C) - vref(-20 C).
2. The code is the integer nearest to 16 - D(16) / s, held within 0 to 31,
   where s is the model's drift per code at mid-scale for the part's corner
   (the model bench's drift_per_code_mv, about 1.1 mV at every corner).
3. Check the neighbours and the start-up as in steps 3 and 4 above.

Because the drift at mid-scale comes from the part itself, only the slope
per code depends on the model, and an error of a few percent in s moves the
code by less than one step over the trim bench's spread. The table below
sets the code from the formula against the code that the trim bench chose
for each of its 20 samples, and the model's predicted sigma of untrimmed
vref at 27 C against the sigma of those samples (the same samples, with the
meter removed, at code 16).

At tt and ss_cold the formula gave the trim bench's code for 18 and 19 of
the 20 samples and was within one code for all of them. At ff_hot it gave
the same code for 12 samples and was within one code for 19; the
twentieth, sample 12, took code 10 from the formula and 8 from the trim
bench. The model's s at ff_hot is 1.105 mV a code, while the trim bench
measured 0.99 mV a code between codes 8 and 24 on the nominal part and
0.88 mV on sample 12, whose drift at mid-scale was 6.75 mV. A smaller s
puts the code further from mid-scale, so at ff_hot the formula falls short
by a code more often. The neighbour check of step 3 moves the code to the
trim bench's choice wherever the two differ by one, so a flow that uses
the formula should also read the second neighbour on the side away from
mid-scale.

.. include:: tables/samples.rst

Simulation
----------

A deck instantiates brovt from cells/brovt.spice and includes its blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - cells/brovt.spice
     - brovt (core, startup and outlets, with the wire loads of pg and nb),
       ports vdd vss vsi vref trim0 to trim4 isink1 isink2 pd
   * - cells/core.spice
     - core, the drawn cell (ptat_core and out_pair)
   * - cells/ptat_core.spice, cells/out_pair.spice
     - the blocks of core, typed out by cells/generate.py
   * - cells/startup.spice
     - startup
   * - cells/outlets.spice
     - outlets, typed out by cells/generate.py

The schematic of ptat_core and out_pair carries no wire loads, because the
drawn core takes them from extraction. For the extracted core, include the
netlist that ``signoff run signoff/brovt.toml`` writes to
build/signoff/brovt/netlists/core.spice in place of cells/core.spice,
cells/ptat_core.spice and cells/out_pair.spice.

The models come from the PDK's combined library,
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, at section tt, ss or
ff. The binned library under libs.tech/ngspice has no model for NF's width
of 400 um. The ss_cold and ff_hot corners also switch the passives, and the
deck of any run under build/signoff/brovt/spec/ shows the parameter files
that make them. ngspice needs the PDK's own start-up settings in a
.spiceinit file in the directory where it runs (the PDK ships them as
libs.tech/combined/spinit).

::

    set ngbehavior=hsa
    set ng_nomodcheck

The first line selects HSPICE compatibility. The second skips the model
check, because without it the ss cards stop with "Pclm is not positive" on
the pfet_01v8 of 0.42 um by 20 um in the start-up. A .noise analysis needs
the sparse solver (``.options sparse``), since KLU returns wrong noise
densities, and the supply source must carry ``ac 1`` as the noise input.

The operating point needs dynamic gmin stepping. The testbenches fail a run
whose operating point needs more (true gmin stepping, source stepping or a
transient operating point), because a run that did so once carried an
inflated junction leakage into its later sweeps and showed a false state at
1.1 V (design failures, section "Second operating point at high codes").

A minimal deck, run from the project root, with $PDK_ROOT to be written out
in full, since ngspice does not expand it:

::

    brovt at tt, mid-scale
    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include cells/brovt.spice
    .include cells/core.spice
    .include cells/ptat_core.spice
    .include cells/out_pair.spice
    .include cells/startup.spice
    .include cells/outlets.spice

    vdd vdd 0 1.8
    xref vdd 0 0 vref 0 0 0 0 vdd isink1 isink2 0 brovt
    cload vref 0 1p

    vload1 load1 0 1.8
    xload1 isink1 isink1 load1 load1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
    vload2 load2 0 1.8
    xload2 isink2 isink2 load2 load2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

    .control
    op
    print v(vref) i(vload1)
    dc temp -20 120 5
    print v(vref)
    .endc
    .end

The pins follow the order vdd vss vsi vref trim0 to trim4 isink1 isink2 pd,
so this deck sets code 10000 with pd at vss. Run with ngspice 45 on the
schematic of commit 2b22131, it gave vref of 0.7339 V and 4.94 uA in each
outlet at 27 C, and a box of 16.13 ppm/C from -20 to 120 C (the
temperature sweep's 29 points taken through the project's box TC measure).

Figures
-------

The plots are drawn by tools/plots.py (``make plots``) from the output
folder of the CI run of commit 78909b2, a clean clone run with
``bash .ci/run``, and the footer of each plot names its run and whether
the core in it is extracted or schematic.

.. image:: tempco.png
   :alt: vref against temperature at the three corners

vref against temperature at mid-scale at tt, ss_cold and ff_hot (tempco
bench, CI run of commit 78909b2, extracted core).

.. image:: trim.png
   :alt: trimmed vref against temperature over the mismatch samples

vref against temperature for the 20 mismatch samples of each corner, each at
its own trimmed code (trim bench, CI run of commit 78909b2, extracted core).

.. image:: psrr.png
   :alt: supply rejection against frequency

Supply rejection at vref against frequency at 27 C at the three corners
(psrr bench, CI run of commit 78909b2, extracted core).

.. image:: startup.png
   :alt: start-up transient

vref and the current in vsi during a supply ramp from 0 V to vdd in 10 us
at the three corners (startup bench, CI run of commit 78909b2, extracted
core).

.. image:: codes.png
   :alt: vref against trim code

vref against the trim code at -20, 27 and 120 C at tt, from the model
(``make codes`` on commit 544a47a). The model agrees with the
transistors within the figures of the codes table in Model.

.. image:: outlets.png
   :alt: outlet current against temperature and against pin voltage

Outlet current against temperature at mid-scale, with each load's supply at
vdd, and against the outlet pin's voltage from 0.3 V to vdd at 27 C, at
the three corners (outlets bench, CI run of commit 78909b2, extracted
core). Solid lines are isink1 and dashed lines isink2.

Layout
------

.. image:: brovt_layout.png
   :alt: layout of the whole reference

The whole reference as layout/brovt.py places it, pictured by
tools/layout_png.py: the core on the left, the start-up above the outlets
in a column on the right, vdd and vss as met3 rails along the top and
bottom tied down the right side on met4, and pg, nb and vref crossing the
channel between core and column on met4. In the CI run of commit f154699
(signoff/drawn.toml) the whole is 183.0 by 86.8 um, 15895 um2 against
17000 um2, with the core's cell 129.1 by 83.8 um, 10827 um2 against
12000 um2, and it passes drc, lvs and the LEF check.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Matching as drawn
   * - pg mirror
     - Every leg in fingers of two units, point-symmetric about the
       array's centre, every site filled, dummies of the unit on vdd
   * - Sensing pair
     - Each side in its own well, one drawing placed twice and mirrored
       about the pair's axis, with the same metal over both wells, the
       sinks in one row with a common centroid, one substrate ring
   * - N4, N4c, N6
     - One row of units in one orientation, every chain's centroid at the
       middle, a dummy of the unit at each end
   * - PNPs
     - 3 by 3 with Q2 in the centre, in a p-tap guard ring that abuts the
       outer units, the same base ring and the same lines over every unit
   * - CB and the kick capacitor
     - Beside the devices, over none of them

Magic's extraction of the whole gave these wiring capacitances in the same
run: nb 141 fF, pg 868 fF, vref 49 fF, ea 570 fF and ed 657 fF, of which
267 fF lies between ea and ed.
