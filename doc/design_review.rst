Design review table
===================

Each finding of the plan's design review, with its fix and what covers it in this repository. Where the part is not built yet, the row of signoff/pending that holds it is named.

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - the gain bench read the open integrator
     - serious
     - the gain bench closes the loop with a bench DAC
     - not built yet: ct_integrator:spec:gain_low_end, gain_high_end, gain_dnl
   * - 2
     - the input pair's gate capacitance capped the loop bandwidth
     - serious
     - pair sized from the bandwidth row first
     - The seed (hubris/seed.py, design/ota_seed.yaml) takes Cgg from the gm/ID tables into C_s and sizes the pair for the lowest loop crossing. tests/test_gmid.py holds the tables against a full-size pfet_01v8 (W 2000 um, L 1 um, 150 uA, ss 125 C) run directly in ngspice. The bench row is ct_integrator:spec:ugbw.
   * - 3
     - the output chopper could not conduct at 0.9 V
     - serious
     - chopper at the folding nodes
     - templates/ota_core.spice.j2 puts the output chopper's NMOS switches between the folding nodes and the NMOS cascodes. benches/loopgain.sp runs every loop in both chopper states, and the sign-off run of commit d953394 on 2026-12-23, on the corrected resistor model, read the same figures in both states at every corner (at ss 125 C, 77.6 dB of DC gain and 20.8 MHz at code 31 in each state). The layout is hubris:cell:ota_core.
   * - 4
     - the loop gain crosses 0 dB twice
     - serious
     - last falling crossing, exactly one above 1 MHz
     - benches/loopgain_post.py reads every loop at its last falling crossing. It fails the run when two or more falling crossings lie above 1 MHz, or when the loop is still above 0 dB at the top of the sweep. A loop that stays below 0 dB above 1 MHz has no unity-gain frequency there and reads 0 MHz with no margin, so a low crossing is never read as the loop's. tests/test_loopgain_post.py tries a rising crossing at 1.5 kHz with a falling one at 30 MHz, none and two above 1 MHz, crossings at 0.95 and 1.05 MHz, a falling crossing below 1 MHz and a loop above 0 dB at 1 GHz, and checks the probe on a two-pole macromodel against hand values.
   * - 5
     - the tool's data flow had a cycle through extraction
     - serious
     - the solver takes the placer's own wire model (hubris.layout.gain_network.wire_model), never extracted values of the design itself
     - tests/test_solver.py runs the solver with a given wire model, and tests/test_wire_res.py holds every route of the model against the rc extraction. The cells' contact resistance comes from probe cells (tests/test_probe.py), not from the gain network's extraction
   * - 6
     - unit value and R_REF did not agree
     - minor
     - five devices of l = 0.66 um to a step unit, R_B as whole devices plus step units
     - tests/test_solver.py (device resistance against ngspice, seed gains, l below 0.51 um refused)
   * - 7
     - the noise budget did not close at ss 125 C
     - serious
     - budget rebuilt from kit figures
     - The seed rebuilds the budget per corner from the tables (doc/studies/ota_seed.md) and predicts a miss at ss 125 C. The bench row is ct_integrator:spec:noise_10k.
   * - 8
     - bandwidth and supply current did not close together
     - serious
     - the smaller pair at 150 uA
     - The seed searches the pair and cascode currents within the supply row and predicts 480 uA. The bench row is ct_integrator:spec:supply_current.
   * - 9
     - wire resistance could break DNL unseen
     - serious
     - parasitics = "rc" for gain_network, taps and links on met3 and met4
     - signoff/ct_integrator.toml sets rc, and tests/test_wire_res.py compares all 150 tap lines and links with the extraction (fails past the larger of 20% and 0.5 ohm)
   * - 10
     - CI time on a 2-core machine
     - serious
     - per-sample cost measured on the first extracted top cell
     - not built yet: hubris:cell:ct_integrator
   * - 11
     - the loop-gain bench ran only in its easiest state
     - serious
     - codes 0, 16 and 31 with RZ high and once with RZ low
     - Set-up B of benches/loopgain.sp runs the four states in both chopper states, and ugbw and phase_margin take the lowest of the eight. In the sign-off run of commit d953394 on 2026-12-23, on the corrected resistor model, the lowest crossing at ss 125 C was code 31 (20.8 MHz) and the lowest margin RZ low (57.3 degrees). Both miss on the schematic (ct_integrator:spec:ugbw/schematic, phase_margin/schematic), and the rows' own items wait for the layouts too.
   * - 12
     - input-pair headroom at ff -40 C
     - serious
     - input common mode 0.40 V and the smaller pair
     - The seed checks every device's Vds against Vdsat + 50 mV at every corner (tests/test_seed.py flags a device 49 mV above). The drawn OTA at ff -40 C gave 87.3 dB of DC gain and 43.8 MHz at code 31 in the sign-off run of commit d953394 on 2026-12-23 (corrected resistor model). The crossings study is hubris:study:crossings.
   * - 13
     - the gain_unit_open fault could escape
     - serious
     - DNL is the largest magnitude between signed gains
     - tests/test_network_post.py on the network bench's post script; the fault itself is hubris:fault:gain_unit_open
   * - 14
     - locked pending wildcards could hide a regression
     - serious
     - rows per cell and per item
     - the lock check of every signoff run
   * - 15
     - whole devices in R_A's fixed part break THD
     - serious (stretch row)
     - every whole device of R_A's fixed part is a two-by-two series-parallel group
     - The groups are built (hubris/network.py and the layout). The solver's third-harmonic estimate is not built and stands in hubris:part:unit_solver and the THD bench is hubris:stretch:thd_1k.
   * - 16
     - the bench DAC had no conductance
     - serious
     - every bench that closes or probes the loop carries R_D = 1.13 R_REF
     - The seed puts the DAC's conductance into the noise gain and the loop's G_par, and tests/test_seed.py holds the noise gain at code 16 against 3 + 1/1.13. The noise bench and its ideal-amplifier check are ct_integrator:spec:noise_10k.
   * - 17
     - capacitors over the resistor array clash with its routes
     - serious
     - the capacitors sit over ota_core above a met2 plane
     - The gain network's routes take met3 and met4 over the array. The capacitors are hubris:cell:int_cap.
   * - 18
     - the folding sinks had 0.05 V of headroom
     - serious
     - folding nodes near 0.55 V, 0.2 V across the degeneration
     - The seed's headroom check at every corner, with its test in tests/test_seed.py. The loop-gain bench read a DC gain of 77.6 dB at ss 125 C and 85.2 dB or more at the other corners on the schematic (sign-off run of commit d953394 on 2026-12-23, corrected resistor model). The row's own item waits for the layouts (ct_integrator:spec:dc_gain).
   * - 19
     - the loop's plateau at code 31 is gm R_par, not 4 to 6
     - serious
     - code 31 with SW1 closed sizes gm
     - The seed's loop model (hubris/loop.py) with the plateau, checked against an ngspice macromodel of the same loop at the seed's code 31 point at ss 125 C (tests/test_seed.py) and at two more points (tests/test_loop.py). Set-up B of benches/loopgain.sp runs code 31 at every corner with the extracted gain network, whose summing-node wiring adds 1.2 pF that the seed left out. The seed's devices reached 22.1 MHz there at ss 125 C, and the drawn changes of design/ct_integrator.yaml (ota.drawn) reached 25.6 MHz on the stock resistor model (sign-off run of 2026-12-22) but only 20.8 MHz on the corrected one (sign-off run of commit d953394 on 2026-12-23), which misses the ugbw row.
   * - 20
     - the noise cross-check dropped the DAC's conductance
     - serious
     - the servo run keeps the noiseless R_D to 0.40 V
     - Not built yet: the noise bench and its cross-check stand in ct_integrator:spec:noise_10k.
   * - 21
     - the kit's xhigh_po body is noiseless and has no temperature coefficient in ngspice
     - serious
     - every simulation reads a corrected model generated from the kit's own text, before the kit
     - hubris/models.py writes build/models/res_xhigh_po.spice (make models) and stops on kit text of another form. benches/run.py runs every bench of signoff/ct_integrator.toml in command mode with the correction ahead of signoff's header, and fails unless every xhigh_po wrapper is first defined by it. tests/test_models.py holds one 5.73 x 0.66 um and one 0.35 x 12.23 um device at -40, 27 and 125 C against the kit's equations and their noise against 4kT/R, and tests/test_run.py holds the runner's order check and its failures. doc/studies/resistor_model.md gives every figure with the stock and the corrected model (the sign-off run of commit d953394 on 2026-12-23).
   * - 22
     - the drawn OTA misses the noise row by a fifth, and the plain folded cascode has no candidate that closes
     - serious
     - the optimiser searches the widened space on the real benches, and the row keeps its best figure with three recorded attempts
     - Not built yet: the noise bench (step 2) stands in ct_integrator:spec:noise_10k, the optimiser in hubris:part:optimiser, and the attempts are step 3 (doc/studies/attempts.md).
   * - 23
     - the CMFB's reference devices leave saturation, and headroom was checked only on the seed's model
     - serious
     - a headroom check on the simulated operating point at every corner, and the CMFB resized until it holds
     - Not built yet: the supply bench with its role list and the row extra_headroom are step 2. Only the seed's own model check runs (tests/test_seed.py).
   * - 24
     - the closed-loop benches' feedback sign cannot be checked at the operating point
     - serious
     - one bench-DAC include, and a transient from a differential start that must settle
     - Not built yet: the bench DAC and its sign test come with the ct_integrator schematic in step 2 (hubris:cell:ct_integrator).
   * - 25
     - the CMFB loop was probed with the wrong load
     - serious
     - the CMFB loop is probed inside the integrator with RZ high and low
     - Not built yet: benches/loopgain.sp still probes the CMFB in set-up A only (2.69 MHz and 81.5 degrees at ss 125 C on the corrected model, the sign-off run of commit d953394 on 2026-12-23). Set-up B's CMFB probe is step 2.
   * - 26
     - the schematic network lacks the contact resistance of the extraction
     - minor
     - benches judge the extracted network, and a figure on the schematic network says so
     - Set-up B of benches/loopgain.sp and the network rows run on the rc-extracted gain_network that signoff supplies, and since the extraction calls the same xhigh_po wrappers it is corrected too. The noise gain's second simulation on the network it runs on is step 2 (ct_integrator:spec:noise_10k).
   * - 27
     - on a symmetric schematic the two chopper states repeat each other
     - minor
     - the schematic items may run one state, and the extracted cells run both
     - benches/loopgain.sp still runs both states on the schematic OTA, and the sign-off run of commit d953394 on 2026-12-23 read them equal to four digits at every corner. Running one state on the schematic is step 2.
   * - 28
     - CI does not fit its minutes once the sampled gain rows and the stretch transients run
     - serious
     - a CI table with every item's measured cost, and the sampled top-cell rows only once the total fits
     - The closing note of each landing gives CI's wall time; the sign-off run of commit d953394 on 2026-12-23 took 17 min 45 s on 8 cores with the build (spec 556 s, faults 476 s). The README's CI table is step 2, and the sampled top-cell rows are step 5.
   * - 29
     - the optimiser would score a network other than the one the rows judge
     - serious
     - the optimiser's network carries the solver's contact resistance and the placer's wiring model at the trial's p
     - Not built yet: hubris:part:optimiser (step 3).
   * - 30
     - a headroom figure over every device is negative by design
     - serious
     - the headroom check reads only a role list of devices that must saturate, and the switches get an on-resistance check
     - Not built yet: the supply bench and its role list are step 2.
   * - 31
     - a model scan was counted as an attempt on a row out of reach
     - serious
     - the hand seed's scan is the analysis, and the three attempts are simulated
     - Not built yet: doc/studies/attempts.md and the out_of_reach entry are step 3. No row carries out_of_reach, and no attempt has been recorded.

Second review of the plan
-------------------------

These three cases are findings 15 to 17 above, as they stood when the gain network was built.

.. list-table::
   :header-rows: 1

   * - case
     - status
   * - 1. whole devices in R_A's fixed part carry the full current, so THD misses -90 dB
     - Fixed. The fixed part is built from series-parallel groups of four devices (two pairs in series), so each device carries half the current at the same resistance (hubris/network.py, block kind "group"), and the layout draws each group in one block with a jumper in its fifth slot. Not simulated yet: the THD bench is hubris:stretch:thd_1k.
   * - 2. the bench DAC has no conductance, so the noise row passes where the real DAC breaks it
     - Not built yet. The noise and loop-gain benches must load SUMP and SUMN with the DAC's conductance; the rule stands in the ct_integrator:spec:noise_10k row of signoff/pending.
   * - 3. the capacitors cannot go over the resistor array, because both need met3 and met4
     - Not built yet. The gain network's links and taps take met3 and met4 over the whole array, so the capacitors go over ota_core; the rule stands in the hubris:cell:int_cap row.
