# brovt

brovt is a resistorless, amplifier-free voltage reference for the bias and monitor block of an optical-link transceiver, built on the SKY130 open PDK. Its output vref sits near the zero-kelvin extrapolated threshold of nfet_01v8, so it also serves as an on-chip process monitor. Two pnp_05v5 devices at a 1:8 emitter ratio place V_T ln 8 across an nfet_01v8 in deep triode (N4), which sets a PTAT current. A multiple m of that current feeds the diode-connected nfet_01v8 N6, whose gate voltage is vref: the threshold plus a PTAT overdrive that cancels the threshold's negative slope. Five static pins trim m, and two sinks of about 5 uA carry copies of the core current to the laser driver and the receiver.

This is the first cut. Every block is transistors from the PDK, and every figure below comes from the schematic with estimated wire loads. Nothing is drawn yet.

```
            vdd ───────┬──────────────┬──────────────┬───────────────┐
                       │              │              │               │
  trim[4:0] ──►  ┌──────────┐  pg  ┌───────────┐  pg ┌─────────┐    ┌─────────┐
                 │ out_pair ◄──────┤ ptat_core ├─────► outlets ├──► isink1, isink2
        vref ◄───┤          ├──────►           │     └─────────┘    │ startup │
                 └──────────┘ vref └──┬────▲───┘                    └──┬───┬──┘
                                      │    └──────── pg (inject) ──────┘   │
                                      └───────────── nb (sense) ───────────┘
```

## Results

RESULTS

The rows are the specification's, as locked, and the project's own rows outlet_current, startup_reaches_final and trim_meter_shift. loop_phase_margin, model_agreement and noise_10khz have no bench yet and stand in the list of open items, signoff/pending, with everything else that is not built.

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | |
| vsi | ground | 0 V | return of the start-up injector, tied to vss in use |
| vref | output | 0.74 to 0.78 V | drives gates only, 1 pF load |
| trim0 to trim4 | static input | vss or vdd | code 10000 is mid-scale |
| isink1, isink2 | current sink | 3 to 7 uA over -20 to 120 C, 4.9 uA at tt and 27 C | each into a diode-connected pfet_01v8 load |

## Blocks

Each block is one SPICE subcircuit in cells/. ptat_core, out_pair and outlets are regular arrays of one pg mirror unit (pfet_01v8_lvt, 1 um by 10 um), so they are typed out by cells/generate.py, which holds the sizes and the reasons for them. startup, core and brovt are hand-written.

| Block | Contents |
|---|---|
| ptat_core | PF (36 units) and NF, the emitter legs P1 and P2 (36 units each), Q2 and the eight emitters of Q3, N4 and N4c (nine nfet_01v8 units of 5 um by 2 um in series each), the sensing pair SA and SD in wells of their own, their sinks, the cascode bias and the MIM capacitor CB on nb |
| out_pair | 78 base units and binary legs of 1, 2, 4, 8 and 16 units, each cascoded and steered into N6 (seven resistor units in series) or into vss by the trim pins through inverters |
| outlets | a 36-unit leg into two nfet_01v8 diode units, mirrored to 17 units per sink |
| startup | an injector on pg, released once a replica of NF on nb takes the pull-up, with a copy of the core current in series, a hysteresis replica, and a MIM capacitor that holds the injector on while vdd ramps |
| core | ptat_core and out_pair, the unit that will be drawn |
| brovt | core, startup and outlets |

## Testbenches

Every bench loads vref with 1 pF, drives the trim pins through 1 kOhm from vdd or vss, ties vsi to vss through a 0 V source that meters it, and sinks each outlet into a diode-connected pfet_01v8 fed from its own source. The command benches (trim, headroom, tracking) hold the trim pins on sources equal to vdd or vss, so that one ngspice process can step the code.

| Bench | Kind | Rows |
|---|---|---|
| tempco | deck, operating point and a temperature sweep at mid-scale | function_typical, function_corners |
| trim | one ngspice process a sample: vref at -20 and 120 C at codes 8 and 24 with a 1 GOhm meter on vref, the predicted code and its neighbours at both temperatures, then the box TC at the chosen code without the meter | tc_trimmed, tc_trimmed_mismatch, tc_trimmed_stretch, trim_meter_shift |
| psrr | deck, AC on vdd | psrr_100hz, psrr_100khz |
| line | deck, DC sweep of vdd at 27 C, with the effective mirror ratio of N6 against PF | line_regulation |
| supply | deck, supply ramp, current averaged from 150 to 200 us | supply_current |
| startup | deck, DC solution for the running vref, then a 0 to vdd ramp in 10 us | startup_time, startup_release, startup_reaches_final |
| headroom | operating point, V_DS against V_dsat of every saturated group, and the device that sets the least margin | headroom |
| tracking | vref and the constant-current threshold (100 nA times W/L at V_DS of 0.1 V) of the N6 unit, at the corner and at tt with the corner's vdd | process_tracking |
| outlets | deck, operating point | outlet_current |

The start-up settling time is measured against the running vref from a DC solution at the same corner, temperature and sample. That value must lie within 0.5 to 1.1 V, and a record that never reaches it fails the bench. The measurements that the project writes (box TC, settling, trim choice, headroom margin, constant-current threshold and the readers of ngspice output) are in the package brovtmeas, with tests in tests/.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, res and cap high) and ff_hot (1.98 V, 120 C, res and cap low) and through fixed-seed mismatch runs. Only a last line of SIGNOFF PASS is signed off. While items stay open it ends with SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim` | runs every bench at tt without mismatch and prints the typical table |
| `make test` | runs the unit tests and `signoff run` on every configuration in signoff/, prints each bench's run time and the open items |
| `.ci/run` | installs what the project uses and calls `make test` |

`signoff sim signoff/brovt.toml BENCH --corner tt` runs one bench while designing. The planted fault tests/faults/q3_two_emitters.patch types Q3 out with two emitters and must fail function_typical.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | the review of the plan, the second review and what each case is covered by |
| doc/failures.rst | design failures met in simulation, with cause and fix |
