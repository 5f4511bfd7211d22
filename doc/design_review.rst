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
     - templates/ota_core.spice.j2 puts the output chopper's NMOS switches between the folding nodes and the NMOS cascodes. The sign-off run of commit d953394 on 2026-12-23 ran every loop in both chopper states on the corrected resistor model and read the same figures in both at every corner. Since then the schematic runs CHA high only (finding 27). The layout is hubris:cell:ota_core.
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
     - benches/noise.sp measures the top cell at every corner with its per-group breakdown (doc/ct_integrator.md). The sign-off run of commit 8b67c31 (CI on a clean clone, 2026-12-23) reads 44.3 nV/rtHz at ss 125 C and 36.3 at tt on the schematic network, which stand in ct_integrator:spec:noise_10k/schematic.
   * - 8
     - bandwidth and supply current did not close together
     - serious
     - the smaller pair at 150 uA
     - The seed searches the pair and cascode currents within the supply row and predicts 480 uA. benches/supply.sp reads the current at the VDD source with IBIAS drawn from it, at every corner: 460.3 to 478.8 uA on the schematic (the sign-off run of commit 1a8e9ec (CI on a clean clone, 2026-12-23)), under the row's 500 uA. tests/test_supply.py holds it at tt within 5% of the drawn branch currents (hubris.ota.supply_ua). The row waits for the top cell's layout.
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
     - build/netlist/bench_dac.spice (benches/bench_dac.spice.j2) gives every closed-loop bench and set-up B a noiseless R_D = 1.13 R_REF from the design files. tests/test_bench_dac.py runs the network, int_cap and bench DAC around an ideal amplifier: 3.669 times its input source at code 16, against 3.672 from the network's conductances. The plan's 3.88 within 2% stays a listed miss (ct_integrator:spec:noise_10k/schematic), because the schematic network's code-16 gain is 8% above 1.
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
     - tests/test_noise_bench.py runs a servo deck (tests/cases/noise_servo.sp) with R_D from each summing node to a fixed 0.40 V and a 1 Gohm noiseless servo from each output. At tt it reads 36.280 nV/rtHz against the bench's 36.280.
   * - 21
     - the kit's xhigh_po body is noiseless and has no temperature coefficient in ngspice
     - serious
     - every simulation reads a corrected model generated from the kit's own text, before the kit
     - hubris/models.py writes build/models/res_xhigh_po.spice (make models) and stops on kit text of another form. benches/run.py runs every bench of signoff/ct_integrator.toml in command mode with the correction ahead of signoff's header, and fails unless every xhigh_po wrapper is first defined by it. tests/test_models.py holds one 5.73 x 0.66 um and one 0.35 x 12.23 um device at -40, 27 and 125 C against the kit's equations and their noise against 4kT/R, and tests/test_run.py holds the runner's order check and its failures. doc/studies/resistor_model.md gives every figure with the stock and the corrected model (the sign-off run of commit d953394 on 2026-12-23).
   * - 22
     - the drawn OTA misses the noise row by a fifth, and the plain folded cascode has no candidate that closes
     - serious
     - the optimiser searches the widened space on the real benches, and the row keeps its best figure with three recorded attempts
     - The noise bench reads every corner with its groups, the sign-off run of commit 8b67c31 (CI on a clean clone, 2026-12-23): 44.3 nV/rtHz at ss 125 C, of which the pair gives 30.6, the sinks 20.8, the network 19.2, the degeneration 9.1 and the top sources 8.9. The optimiser is hubris:part:optimiser, and the attempts are step 3 (doc/studies/attempts.md).
   * - 23
     - the CMFB's reference devices leave saturation, and headroom was checked only on the seed's model
     - serious
     - a headroom check on the simulated operating point at every corner, and the CMFB resized until it holds
     - benches/supply.sp reads Vds - Vdsat of every transistor that templates/roles.txt lists as saturated, at the operating point of the closed integrator, and the row extra_headroom (at least 50 mV) runs at every corner. The CMFB loads and steered sources went from 1.5 to 0.4 uA/um, and the PMOS cascode line's drop became a triode PMOS in series with its resistor (doc/ota_core.md). The schematic's least margin is now 82.0 mV (folding sink at ss_hot, the sign-off run of commit 1a8e9ec (CI on a clean clone, 2026-12-23)), where it was -89.9 mV. tests/test_supply.py flags 49 mV and passes 51 mV, and tests/faults/cmfb_dense.patch puts the old density back, which the fault cmfb_dense of signoff/ct_integrator.toml requires extra_headroom to catch.
   * - 24
     - the closed-loop benches' feedback sign cannot be checked at the operating point
     - serious
     - one bench-DAC include, and a transient from a differential start that must settle
     - build/netlist/bench_dac.spice fixes the sign of every closed-loop bench. tests/test_feedback_sign.py releases the outputs from 40 mV at tt and requires them to settle below 1 mV within 1200 points (-4.8 nV after 610), and applies tests/faults/dac_sign_flipped.patch to a copy of the tree, where they run to the rails (+1.611 V).
   * - 25
     - the CMFB loop was probed with the wrong load
     - serious
     - the CMFB loop is probed inside the integrator with RZ high and low
     - Set-up B of benches/loopgain.sp probes the CMFB loop in runs of its own with RZ high and with RZ low, and set-up A no longer does. With RZ high it crosses at 0.545 to 0.772 MHz with 53 to 67 dB at DC, with RZ low at 3.57 to 4.04 MHz (the sign-off run of commit 1a8e9ec (CI on a clean clone, 2026-12-23)). benches/cmstep.sp measures the common mode's recovery from a 50 mV step at the outputs: 148 to 415 ns with RZ low and 871 to 1099 ns with RZ high, against half a chopper period of 162.8 ns, which the row extra_cmfb_recovery holds with RZ low; its miss stands in signoff/pending (doc/ct_integrator.md).
   * - 26
     - the schematic network lacks the contact resistance of the extraction
     - minor
     - benches judge the extracted network, and a figure on the schematic network says so
     - Set-up B of benches/loopgain.sp and the network rows run on the rc-extracted gain_network that signoff supplies, and since the extraction calls the same xhigh_po wrappers it is corrected too. The noise gain's second simulation on the network it runs on is step 2 (ct_integrator:spec:noise_10k).
   * - 27
     - on a symmetric schematic the two chopper states repeat each other
     - minor
     - the schematic items may run one state, and the extracted cells run both
     - benches/loopgain.sp and benches/noise.sp run CHA high only on the schematic, and the loop-gain bench prints chopper_cha = 1 and chopper_chb = 0. loopgain_post.py reads both states when a bench runs both, which the extracted cells will.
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
     - templates/roles.txt lists the saturated transistors, the on switches and one triode resistor, and the headroom figure reads only the first. Each on switch (the input and output choppers, SW1 and the code-16 tap) is held by extra_switch_ron to 1.5 times the on-resistance of one finger at its channel's design voltage; the schematic reads at most 1.22, the output chopper at ff -40 C. tests/test_supply.py checks that every transistor of ota_core has a role, and the bounds and orders of both checks.
   * - 31
     - a model scan was counted as an attempt on a row out of reach
     - serious
     - the hand seed's scan is the analysis, and the three attempts are simulated
     - Not built yet: doc/studies/attempts.md and the out_of_reach entry are step 3. No row carries out_of_reach, and no attempt has been recorded.
   * - 32
     - the code-31 crossing is one pole, and half of its capacitance is the network and the load
     - serious
     - the crossing formula with the C_eff split guides the screen and attempt 2
     - Not built yet: the optimiser's screen (hubris:part:optimiser) and attempt 2.
   * - 33
     - the steered top sources sit in triode, and the CMFB loses its range at sf with a high folding node
     - serious
     - a role list names the steered tops and the CMFB devices for the headroom figure
     - The role list names the steered sources and every CMFB device, and the resized CMFB holds at every corner (the steered sources keep 97.9 mV or more, the sign-off run of commit 1a8e9ec (CI on a clean clone, 2026-12-23)). A scan of the folding node at 0.55, 0.65 and 0.75 V against VCMO at 0.85, 0.925 and 1.0 V at every corner, run with a script outside the repository on the noise bench's circuit, kept at least 79 mV on every CMFB device and steered source and the output common mode within 45 mV of VCMO; the NMOS cascodes and their line's push fell under 50 mV at the high folding node with a low VCMO, which is the optimiser's to avoid.
   * - 34
     - a latched operating point reads as a weak loop
     - serious
     - every closed-loop bench prints the output common mode and the pair's current, and a transient from VDD ramping up shows the state reached
     - benches/noise_post.py, benches/loopgain_post.py and benches/supply_post.py print op_off = 1 past 0.1 V from VCMO or 20% from the pair's 170 uA, which the rows extra_noise_oppoint, extra_loopgain_oppoint and extra_supply_oppoint fail. The noise bench sets no nodeset; the loop-gain bench sets one at the design common modes, because without it ngspice's first iteration failed or passed with a 1e-12 step in VDD and CI stopped once at ff -40 C on the xhigh_po body's overflow (doc/ct_integrator.md), so its check can miss a second state that the nodeset steers away from, and the noise bench and the start-up transient, both at every corner in the closed integrator at code 16 only, are the checks that can see one. tests/test_noise_bench.py forces the pair off and reads op_off = 1, tests/test_loopgain_post.py holds each bound, and tests/test_feedback_sign.py ramps VDD at every corner and reaches the noise bench's operating point (0.873 V and 161.4 uA at tt). The fault tail_tenth_oppoint of signoff/ct_integrator.toml plants a tenth of the tail current, which that row must catch.
   * - 35
     - the recycling folded cascode does not rescue the rows
     - serious
     - attempt 2 stays the plain folded cascode
     - Not built yet: doc/studies/attempts.md, step 3.
   * - 36
     - a sizing chosen at ss 125 C alone fails at ff -40 C and sf
     - serious
     - every trial runs all five corners
     - Not built yet: hubris:invariant:all_corner_sizes.
   * - 37
     - the solver and the benches place SW1 differently, and the network's capacitance hides in the tap lines
     - serious
     - the solver models SW1 where the block has it, and the code-16 gain into the DAC is held within 5%
     - Not built yet. The noise-gain check of tests/test_bench_dac.py shows the schematic network's code-16 gain 8% above 1, because it lacks the solver's R_A wiring (ct_integrator:spec:noise_10k/schematic).
   * - 38
     - a DAC resistor that does not follow the network over temperature flatters ss 125 C
     - serious
     - one bench-DAC include gives R_D the network's temperature behaviour
     - build/netlist/bench_dac.spice gives R_D the tc1, tc2 and tnom of the kit's xhigh_po body, and tests/test_bench_dac.py holds it at -40, 27 and 125 C within 1e-4. The loop-gain and noise rows were rerun on it: 19.6 MHz at code 31 and 44.3 nV/rtHz at ss 125 C. R_D/R_REF reads 1.033 at ss 125 C and 1.212 at ff -40 C, not 1.13, because R_REF holds the switches (ct_integrator:spec:noise_10k/schematic and ugbw/schematic).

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
     - Fixed. The bench DAC include loads SUMP and SUMN with R_D = 1.13 R_REF in the noise bench and in set-up B of the loop-gain bench (finding 16).
   * - 3. the capacitors cannot go over the resistor array, because both need met3 and met4
     - Not built yet. The gain network's links and taps take met3 and met4 over the whole array, so the capacitors go over ota_core; the rule stands in the hubris:cell:int_cap row.
