Design review
=============

Before any design work, the design review of the plan worked concrete cases
through the plan of brovt against the specification, by reading and by hand
calculation from the PDK model cards. Nothing in that review was simulated, so
every figure in its failing cases is a hand estimate. Where the first cut
differs from the plan, or a figure has since been simulated, the Fix column
says so. The last column names the testbench, row or open item that covers each
case now.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Over 1.62 to 1.98 V at tt the output legs see a V_SD of vdd minus vref
       while PF sits at its V_SG, and the short Early voltage of the lvt
       devices makes m follow vdd, for 110 mV/V and 17 dB of PSRR against
       20 mV/V and 34 dB.
     - serious
     - PF is a plain diode, and every other pg leg but P1 and P2 has a cascode
       whose gate comes from a diode unit over a diode copy of the cascodes,
       so each leg's unit drain sits at pg, as PF's does, at any supply.
       The first cut's line bench printed the change of the mirror ratio,
       0.09 to 0.14 % in the CI run of commit eb45508. The bench no longer
       probes devices, since the core is now simulated from its extraction,
       and line_regulation holds the result.
     - line_regulation, psrr_100hz
   * - R2
     - A square-law model with one mobility reads the overdrive 17 to 26 mV low
       because it omits Abulk, the 2 V_T term and velocity saturation. It also
       assumes the drawn mirror ratio, which is 2 to 3 % off the built one.
     - serious
     - The model uses the long-channel forms with Abulk and the 2 V_T term,
       fitted again at its own operating point at every temperature and code,
       and takes the mirror ratio from a block of the built mirror (2.023 at
       mid-scale on the extracted core at tt, against the drawn 2.02). It also
       takes the sensing pair's offset from a block, which the review did not
       foresee and without which the model read vref 4.9 mV high at -20 C.
     - model_agreement
   * - R3
     - At 27 C the ss and ff corners move the nfet_01v8 threshold by only
       15 mV, which leaves 4.5 mV of tracking window. A tt reference at 1.8 V
       adds 3.6 mV, and the lvt corner or unlike N4 and N6 take the rest.
     - serious
     - The tracking bench runs its tt reference at the corner's own vdd. N4,
       N4c and N6 are three units each of one nfet_01v8 device (W 5 um,
       L 3 um), and the threshold is measured on that unit. The sensing pair
       and its sinks are matched self-cascodes (see C2).
     - process_tracking
   * - R4
     - The core current is V_T ln 8 over a conductance that scales with
       mobility times the overdrive, roughly T to the 0.2. The outlets change
       by about 10 % over temperature, not the 55 % of a true PTAT current.
     - serious
     - No circuit change, since a strictly PTAT current needs a
       temperature-stable resistor. The estimate did not hold: in simulation
       the outlets rise by about 47 % from -20 to 120 C (4.1 to 6.0 uA at tt
       in the CI run of commit eb45508),
       because the overdrive of N4 grows with temperature. A project row
       holds them to 3 to 7 uA at -20, 27 and 120 C at every corner, and the
       datasheet is to give the measured law.
     - outlet_current, open item datasheet
   * - R5
     - At ss_cold a start-up that releases at vref of 0.35 V lets go with N6
       near 0.5 nA, since the injection lifts vref. Recovery takes hundreds of
       microseconds, and a collapse never re-arms the injector.
     - serious
     - Start-up senses nb through a replica of NF at a tenth of its width. The
       replica sinks through a copy of the core current (16 pg units), so a
       core whose nb floats up with no current keeps the injector on. A
       second replica switched in after release gives the hysteresis, and a
       MIM capacitor from vdd holds the injector on while vdd ramps. The
       startup bench takes the final value from a DC solution (see S1).
     - startup_time, startup_reaches_final
   * - R6
     - The injected current returned on vss with the sense stack current, and
       extraction renumbers devices, so the injection row could not run.
     - serious
     - The injector source is the pin vsi. Every testbench ties vsi to vss
       through a 0 V source that meters it.
     - startup_release
   * - R7
     - With SA and SD in a well on vdd at ss_cold, body effect adds 0.21 V to
       the lvt threshold and ns falls to 0.01 to 0.07 V. Both sinks enter
       triode and the base loop loses its gain.
     - serious
     - SA and SD, each with the upper half of its self-cascode, are placed in
       an n-well tied to its own source.
     - headroom, headroom_corners, loop_phase_margin
   * - R8
     - At ff_hot the lvt threshold falls to 0.18 V in magnitude, so a
       diode-connected SD keeps about 3 V_T of V_SD and loses 5 % of its
       current against SA. vref moves 13 mV at 120 C only, beyond the TC box.
     - serious
     - Not built as planned. SD is a self-cascode whose upper half is the
       diode, and the pair is narrow enough (24 um by 2 um under 64 um by
       2 um) that its V_SG at ff_hot keeps the upper half 60 mV above V_dsat.
       A level shift would have lowered SD's drain, the lowest node of the
       branch, below what its sink needs at ss and 120 C. See C2.
     - tc_trimmed at ff_hot, headroom_corners
   * - R9
     - A native nfet_03v3_nvt injector has V_GS near 0 V at 1 uA and below 0 V
       at ff_hot. nb then sits near 0.05 V where the sink of SA needs 0.12 V,
       and the base loop has no operating point.
     - serious
     - NF is an nfet_01v8_lvt of W/L 400 (400 um by 1 um), which keeps nb low
       enough for SA's upper half at ss and 120 C.
     - headroom, headroom_corners
   * - R10
     - Every loop path crosses NF, so the breaks at pg and at the N4 gates see
       only the positive output path. Its gain peaks at 0.6 to 0.73 and never
       reaches unity, a result the bench did not define.
     - minor
     - pm_deg is the least margin over the breaks that reach unity, and the
       others print their peak, which the project row output_path_peak holds
       below 0.8. The loops bench finds its breaks by connectivity and runs on
       the extracted core.
     - loop_phase_margin, output_path_peak
   * - R11
     - An NMOS capacitor on nb sits 0.12 to 0.24 V below threshold and gives a
       fifth to a third of its oxide value. A PMOS one to vdd couples the
       supply into nb.
     - minor
     - CB is a MIM capacitor (cap_mim_m3_1) from nb to vss, now 8 um by 8 um,
       since NF's gate already puts about 3 pF on nb and the break at NF's
       source gains margin as nb's capacitance falls.
     - loop_phase_margin, psrr_100khz
   * - R12
     - At 120 C a start-up leakage of 10 nA, the limit of its row, moves vref
       by about 4 mV, and the TC budget had no line for it.
     - minor
     - The injector is a switch in series with a current limit, and its gate
       is pulled to vss after release. The TC budget allows 0.5 mV for a
       leakage below 1 nA.
     - startup_release
   * - R13
     - The steered legs conduct at every code, so out_pair draws m0 plus
       31 units (3.2 uA). Outlet loads on the bench vdd would add 10 uA of
       supply current.
     - minor
     - The budget is 9.1 uA. Outlet loads have separate supplies in every
       testbench.
     - supply_current
   * - R14
     - Mismatch in small trim units can put the 16-unit leg more than one LSB
       off its weight, and a two-code line then picks the wrong code.
     - minor
     - Trim units are 10 um2 (pfet_01v8_lvt, 1 um by 10 um), each a separate
       instance in the schematic and drawn two to a finger, but for the
       one-unit leg. The trim bench checks the chosen code's neighbours at
       both temperatures.
     - tc_trimmed_mismatch
   * - R15
     - The locked rows come to about 130 signoff runs. At 10 s each that is
       10 minutes on 8 cores but near 40 on 2.
     - minor
     - The run time of each bench is printed in the CI log.
     - the CI log
   * - R16
     - The plan took dV_TH/dT as -0.9 mV/K where the model cards give -1.0 to
       -1.4 mV/K. Corrected, m K4/K6 is 2.4 to 3.1 and vref 0.84 to 0.90 V.
     - minor
     - Mid-scale was centred from a tt run. The first cut lands lower, about
       0.75 V at tt in simulation, since the built overdrive is below the
       square-law figure.
     - function_typical, function_corners

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A core that never starts can pass both start-up rows. Its final value
       was to come from the same transient, so a slow creep would look settled.
     - The final value comes from a DC solution at the same corner, temperature
       and sample and must lie within 0.5 to 1.1 V. A record that misses it
       fails, and startup_reaches_final bounds the last sample's error at 1 %.
     - startup_time, startup_reaches_final
   * - S2
     - Trimming with an ordinary meter on vref picks the wrong code. The output
       resistance is near 100 kOhm, so a 10 MOhm meter moves vref by 8 to 12 mV
       and the code is chosen on a false slope.
     - The trim procedure calls for a gate-input buffer or a meter of at least
       1 GOhm including pad leakage. The trim bench puts 1 GOhm on vref while
       it picks the code and prints the shift at 120 C (meter_shift_mv), which
       trim_meter_shift holds to 0.5 mV.
     - trim_meter_shift, tc_trimmed; with a 10 MOhm meter in its place the trim bench chose code 30 in place of 15 at tt and the meter moved vref by 13.4 mV at 120 C

Found in simulation
-------------------

These failures were met in simulation while the first cut was built.

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Case
     - Failure and cause
     - Fix
   * - F1
     - A transient start-up could settle with every cascode off, pg held low
       and vref near 1.7 V, drawing 0.66 mA. The sink bias was cascoded from
       vcas, which came from the same sinks.
     - The bias leg that feeds the sink mirror is not cascoded.
   * - F2
     - A DC temperature sweep found a second operating point, with SD taking
       nearly all of P2 and vref at 1.36 to 1.49 V. P1 and P2 were wider than
       the pg unit, so their share against the sinks changed with pg.
     - P1 and P2 are each 36 pg units, and the sinks take a fixed quarter.
   * - F3
     - The injector never released (vref near 1.47 V at tt), because a sensing
       pair of W/L 1 could not pull nb above its sinks during injection.
     - The pair is W/L 8.
   * - F4
     - With the pair at W/L 16 (64 um by 4 um), V_SD of SD at ff_hot fell to
       about 3 V_T. vref rose by 20 mV from 80 to 120 C and the trim ran out of
       range (code 0, 171 ppm/C after trim).
     - W/L 8 brought ff_hot to 72 ppm/C after trim at 32 um by 4 um, and to
       48 ppm/C at 64 um by 8 um.
   * - F5
     - At ff_hot and 120 C the pair's subthreshold current lifted nb before
       the core conducted, so the replica released the injector at once and
       the core crept up on its own in 48 to 50 us.
     - A MIM capacitor from vdd to the injector gate holds the injector on
       while vdd ramps. Start-up then takes 16 to 28 us everywhere.
   * - F6
     - A DC solution at ff and -20 C had nb, bq and the emitters afloat near
       1.1 to 1.5 V with no core current and vref at 53 mV, and the replica
       on nb took it for a running core. A trim search landed in it.
     - The replica sinks through a copy of the core current, so it can only
       release the injector while the core conducts.
   * - F7
     - process_tracking came out at 0.65 and 0.67, because the offset between
       ea and ed moved with the PMOS corner. SA and SD at 4 um length run at
       unequal V_SD.
     - The pair is 8 um long, and the ratio became 0.74 and 0.77.
   * - F8
     - After a trim search with a 10 MOhm meter at tt, a temperature sweep at
       code 30 settled at vref near 1.10 V and 34 uA, with Q3 drawing a base
       current of about 2 uA against 3 uA of emitter current. A fresh
       operating point at the same code is the normal one (0.80 V).
     - Explained and closed under C1 below.

Review of the first cut
-----------------------

The first cut was read device by device against the specification and the
plan, and each case below was simulated at the corner named. The revision
carries each fix. Unless a figure names another run, the figures come from
the clean-clone CI run of commit 03eb41a on the extracted core, and the
README's results table gives the schematic beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - A DC solution at vref 1.10 V and 34 uA stood beside the running one at
       tt and code 30 (F8), and any bench that reads a DC solution could land
       in it.
     - Two causes were found. The recorded state was made by the simulator:
       the trim session's operating point at code 8 and -20 C failed every
       fallback and ended in a transient operating point, and the sweeps
       that followed in that session carried an inflated junction leakage,
       which is the 2 uA of Q3 base current. Replaying the session
       reproduced it (1.103 V, 34.5 uA), and seeding a fresh deck with all
       of its node voltages returned to 0.795 V. Every bench now fails when
       an operating point needs more than dynamic gmin stepping. A real
       state held by the start-up also exists when SA and SD are narrow
       (failure note "Second operating point at high codes"), and the
       injection is now limited to 24 times a copy of the pull-up current,
       so a forced state cannot run the core far above its own current.
       Seeded from the high state, vref at 0 and 1.2 V and nb at vss and vdd,
       at codes 0, 16 and 31, every solution lands within 8 uV of the
       running vref.
     - seeded_solutions at every corner and -20, 27 and 120 C;
       startup_end_codes
   * - C2
     - SA and SD ran at unequal V_SD and their sinks at unequal V_DS
       (0.29 against 0.56 V, and 0.46 against 0.19 V, at ss_cold), so the
       pair's offset moved with the corner and with temperature.
     - SA and SD are self-cascodes of 24 um by 2 um under 64 um by 2 um, and
       their sinks self-cascodes of 8 um by 4 um under 16 um by 2 um, so both
       lower halves sit at one V_SD and both lower sinks at one V_DS. At
       ss_cold and -20 C they are 49.0 and 50.7 mV, and 34.8 and 33.5 mV; at
       ff_hot and 120 C 61.5 and 59.9 mV, and 58.0 and 58.5 mV (the headroom
       bench on the extracted core of commit 03eb41a). A level shift of SD's
       gate was not used, since SD's drain is already the lowest node of the
       branch. process_tracking, on the N6 unit as drawn (5 um by 3 um), is
       0.846 at ss_cold and 0.868 at ff_hot (0.857 and 0.877 on the
       schematic of commit a2e67fc), so the aim of 0.85 is missed by 0.004 at
       ss_cold on the extracted core (CI run of commit 78909b2), well inside
       the window of 0.7 to 1.3. tc_trimmed_stretch is met, 36.8 ppm/C worst
       over the samples at ff_hot (43.0 on the schematic).
     - process_tracking, tc_trimmed_mismatch, tc_trimmed_stretch; the
       headroom bench prints the four voltages
   * - C3
     - PF's cascode sat 117 mV below V_dsat at ff_hot, and nothing held the
       headroom beyond ss_cold and -20 C.
     - PF is a plain diode, since at ff_hot its V_SG of 0.29 V cannot hold
       both a unit and a cascode 50 mV above V_dsat. The legs' cascode gate
       comes from a diode unit over a diode copy of the cascodes. The
       headroom bench finds its devices by connectivity, and the least
       margins are 101.6 mV at ss_cold and -20 C (the 16-unit trim leg's
       cascode), 67.1 mV at ss and 120 C (the upper half of SD's sink),
       272.0 mV at ff and -20 C (the same) and 56.2 mV at ff_hot and 120 C
       (the upper half of SD).
     - headroom_corners at ss_cold and ff_hot, each at -20 and 120 C
   * - C4
     - Noise was 1.09 uV/rtHz at 10 kHz with the sensing pair and the PNP
       branches near 0.14 uA, and there was no noise bench.
     - The core current is about 1.1 uA, P1 and P2 carry 1.5 times it, and the
       pair 0.18 of that. Supply current is 8.65 uA at tt. The noise bench
       runs .noise with the sparse solver and gives 0.71 to 0.72 uV/rtHz at
       10 kHz over the corners.
     - noise_10khz, supply_current
   * - C5
     - At ff_hot the chosen codes ran from 3 to 11 over the samples.
     - Mid-scale is centred over the three corners (85 base units). Over the
       21 runs of each corner the chosen codes are 13 to 19 at tt, 15 to 21 at
       ss_cold and 8 to 16 at ff_hot, at least 8 codes from either end (5 on
       the schematic at ff_hot). The CI log prints the range.
     - tc_trimmed_mismatch, tools/trim_codes.py in the CI log
   * - C6
     - Start-up ran at mid-scale only.
     - The fixture sets the code from a parameter, and a project row runs
       start-up at codes 0 and 31. The worst is 44.5 us at ss_cold, code 0
       and -20 C. The bench prints the peak of vref, which the pin table
       gives.
     - startup_end_codes
   * - C7
     - The res parameters set the MOS source and drain resistance, which the
       nine-unit N4 and seven-unit N6 chains carried in series, so vref at
       ss, 1.62 V and 120 C moved 1.3 mV between nominal and high passives.
     - N4, N4c and N6 are three units each of one 5 um by 3 um device, so the
       diffusion resistance stands in one proportion to every chain. In the
       crossings run, vref at ss, 1.62 V and 120 C is 0.7453 V with low and
       0.7460 V with high passives. The rest comes from how series
       resistance acts on a triode device against a saturated one.
     - the crossings record, tc_trimmed

Review of the signed-off core
-----------------------------

The core as drawn and extracted, with every row met and SIGNOFF PASS, was
reviewed in three parts: the layout and its extraction, read from the GDS
and the Magic netlist; the model, rebuilt from the model bench's block
sweeps and rerun with its constants changed; and the loops and the
start-up, rerun on the extracted netlist. The table gives each case, the
fix that is now in the design or the work that carries it, and what covers
it. Cases D1 to D5 were fixed with the power-down pin, and D6 to D10 by
the drawing of the whole reference (brovt architecture, section "The whole
reference drawn"), in which every block is drawn by a short script of its
own. D11 is carried by the sizing of the sensing pair for the process
monitor (section "Sensing pair for the process monitor"), which went part
of the way, and stays in the open items with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - D1
     - The least loop margin, 49.3 degrees at ss_cold and -20 C, was read
       at NF's source (break a), where the return ratio is -1.42 to -1.54 at
       DC. With that break open the circuit is a positive loop above unity,
       so 180 degrees plus its phase is no margin. Breaks b and c never
       reach unity, and break d left the start-up's replica gates on nb.
     - The margin is read only at breaks with T(0) > 0 that reach unity,
       with every gate on the broken net moved, the replicas included.
       Break a prints T(0) and its gain margin. A closed-loop check injects
       a small AC current at nb and at pg and reads the peaking of vref and
       nb. The least margin is 83.6 degrees (ff_hot, 120 C) and the peaking
       0.000 dB everywhere (loops bench on the extracted core of commit
       77172f5, failure note "Phase margin read at a positive loop").
     - loop_phase_margin, closed_loop_peaking, tests/test_loops.py
   * - D2
     - The model refitted V_TH and K6 to N6's sweep within 10% of its own
       current, five rounds until it sat on its own solution, and beta4 and
       Abulk likewise, so its vref was N6's block V_GS at the model's
       current and model_agreement tested only I and m.
     - V_TH, K6, beta4 and Abulk are fitted once per temperature over a
       stated span (core current 0.8 to 5 uA, v(bq) 35 to 95 mV, wider
       than codes 0 to 31 give) and never at the model's solution; N4's
       threshold is its own, fitted with beta4 and Abulk over the gates
       that N6 takes across the span. The model prints its core current
       beside the whole reference's. model_agreement stays met, with 2.12
       to 2.91 mV against 5 mV (model bench at each corner, commit
       a8830a6).
     - model_agreement, tests/test_model_fit.py
   * - D3
     - The model's drift at mid-scale was a code off the transistors'
       (-1.93 against -0.84 mV at tt), which the 5 mV agreement cannot
       see.
     - A project row model_drift, at most 0.5 mV at every corner, and the
       model bench prints its code beside the code the trim bench picks
       for the nominal part. Three recorded attempts left the row unmet:
       1.50 to 2.37 mV (failure note "Model drift from a fixed
       extraction"). It stays open.
     - model_drift (open), model bench output
   * - D4
     - The blocks were sampled at 27 C only, each offset held constant
       over temperature, and N4's threshold mismatch folded into its
       conductance, so the predicted drift sigma sat about 40% below the
       trim bench's samples.
     - The blocks' mismatch runs at -20, 27 and 120 C with the same 30
       seeds, N4's threshold apart from its beta. The predicted drift
       sigma (1.14 to 1.23 mV, model bench of commit a8830a6) is printed
       beside the samples' (tools/model_report.py in CI); the gap to the
       samples is not closed, and the datasheet's mismatch section says by
       how much.
     - model bench output, datasheet section "Mismatch"
   * - D5
     - The model imported N4's and N6's series counts from the netlist
       generator, so a slip there moved model and netlist together; the
       transistors' .noise stood in the model column; the README's mirror
       codes and the datasheet's codes table came from older runs.
     - The model keeps the derivation's counts (three units in N4, N4c and
       N6, eight emitters) and the model bench checks the netlist's against
       them, failing model_counts with a message naming the block. The
       noise figure is labelled as the transistors' .noise, grouped by
       role. The mirror codes and the codes table name the run that made
       them.
     - model_counts, fault n4_one_unit_short, README and datasheet
   * - D6
     - SA and SD are two copies of one well cell side by side, one on the
       core's edge, with 13 met4 lines over SD's well and fewer over SA's,
       and no substrate tap near them. Their offset is the largest term of
       vref's spread.
     - Fixed. layout/core.py draws one side in its well ring as one cell
       and places it twice, mirrored about the pair's axis, so both wells
       carry the same metal and have the same neighbours. Their sinks lie
       in one row below them (B A D D B A A D and a dummy), where A and D
       share a centroid on the axis, and one substrate ring holds the
       wells and the sinks. No met3 or met4 crosses either well.
     - layout/core.py, lvs of the drawn whole
   * - D7
     - The MIM capacitor CB lies over the pg array's right end, over parts
       of P2, PF and an output-leg finger, and nb's stub runs over the
       column's fingers.
     - Fixed. CB sits at the core's lower left corner beside the sinks'
       ring, and the start-up's kick capacitor at the start-up's upper
       right, each over no device.
     - layout/core.py, layout/startup.py
   * - D8
     - Every dummy is capped at 2 um of length, four sites of the pg array
       are empty, and the pg dummies are tied to pg.
     - Fixed. Every dummy copies its unit (the pg array's end columns of
       l 10, the chain's 5 by 3 units, the sinks' self-cascode unit, the
       pair's l 2 fingers, the outlets' pg and sink units), every site of
       the pg array is filled, and the pg array's dummies sit on vdd and
       the NMOS dummies on vss. The pair's dummies sit on their own well's
       net (ea or ed), because p+ on vdd in a well at ea would be forward
       biased.
     - layout/core.py, layout/outlets.py
   * - D9
     - The PNP array has no dummy ring or outer guard ring, its collectors
       are strapped on one edge, base contacts differ between corner, edge
       and centre units, and metal crosses Q2 and the top row only.
     - Fixed. The nine units sit in a p-tap guard ring that abuts the
       outer units, so every unit has the same collector strip on all four
       sides, and the ring is strapped on met1 all round. Every unit has
       the same met1 base ring and the same four met2 lines (ea, ed, bc,
       bq) over its row, with two vias to each of its own nets.
     - layout/core.py, lvs, fault centre_emitter_on_ed
   * - D10
     - layout/core.py is a 1030-line generator with a netlist reader, role
       inference, packers, a router and a floorplan search.
     - Fixed. layout/core.py (455 lines), layout/startup.py (291),
       layout/outlets.py (236) and layout/brovt.py (139) place every device
       and draw every wire explicitly, with small helpers in
       layout/parts.py (245) for fingers, contacts, rings, vias and the
       kit's PNP.
     - the scripts
   * - D11
     - Untrimmed vref spreads by 8.5 to 8.8 mV (sigma over the trim bench's
       20 samples) against 10 to 15 mV between the corners, so a single part
       cannot tell its corner. The sensing pair and its sinks give 7.1 mV
       of the 7.8 mV predicted.
     - In part. The pair's offset, not the sinks', dominates (Design
       failures, "Process monitor's spread short of 5 mV"), so each side
       now has five of its eleven gates in the lower half at the same
       area, drawn as in D6. The model bench predicts 5.95 mV at tt,
       against the stretch aim of 5 mV, which would need about 1.7 times
       the pair's gate area.
     - stretch row monitor_sigma, open item D11

Review of the power-down plan
-----------------------------

The plan for the power-down pin and for the whole drawn reference was read
against the built cells, the kit's model cards and the logs of earlier runs.
Nothing was simulated in that review, and the benches named below have since
run each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - E1
     - With pg at vdd a pg unit still leaks 0.2 to 0.5 nA at ff and 120 C.
       The outlet leg's 50 units would pass that into the outlets' diode,
       which each sink copies 4.5 times, 45 to 110 nA an outlet against
       1 nA.
     - The outlets block holds its diode node at vss in power-down. Each
       outlet's current in power-down is at most 0.308 nA, and the supply
       current 108.2 nA at ff_hot and 120 C (pd bench on the extracted core
       of commit 2b22131). With the clamp's gate on vss instead of pd an
       outlet passes 72.7 nA there.
     - pd_outlet, pd_current, fault outlet_clamp_gate_on_vss
   * - E2
     - The terms of vref's spread other than the sensing pair already sum
       to 3.2 mV, and a pair offset of 0.5 mV would need about 8,400 um2 of
       gate, more than the core's 12,000 um2 holds.
     - An aim near 5 mV sigma as a stretch row, with the datasheet
       saying what a single part's reading can tell (section "Process
       monitor"). The aim is missed (see D11).
     - stretch row monitor_sigma
   * - E3
     - The start-up, the outlets and the rails add 4,300 to 6,100 um2 to the
       core, so an aim of 15,000 um2 for the whole conflicts with the core's
       own 12,000 um2 bar.
     - Fixed. The whole aims at 17,000 um2 with the core at its bar, and
       the drawn whole is 15,895 um2 with a core of 10,827 um2 (signoff
       run of signoff/drawn.toml on commit f154699).
     - brovt_area and core_area in the drawn whole's configuration
