# ota_core, chopper_in and int_cap

`ota_core` is a fully differential folded cascode with a PMOS input pair. The pair sits in its own n-well on the tail node, and its drains fold into NMOS sinks with res_xhigh_po source degeneration. The output chopper sits at the folding nodes, between the sinks and the NMOS cascodes, so its switches see 1.25 V of gate drive and carry the cascode current. PMOS cascodes and PMOS top sources load the outputs. `chopper_in` holds the four input switches between XP, XN and the OTA gates, and `int_cap` holds the two integrating capacitors, each of six cap_mim_m3_1 and six cap_mim_m3_2 units with the met4 plate on the summing node.

The netlists are rendered from the hand seed (design/ota_seed.yaml) by hubris/ota.py and the templates in templates/. Where simulation showed the seed short, design/ct_integrator.yaml lists the change under `ota.drawn.devices`, and the renderer refuses a change that leaves the branch currents out of balance.

## Ports

| port | function |
|---|---|
| INP, INN | OTA inputs, from chopper_in, at 0.40 V |
| OUTP, OUTN | outputs, common mode at VCMO |
| CHA, CHB | chopper phases |
| VCMO | output common-mode reference |
| IBIAS | 10 uA into the block |
| CMFB_OUT | output of the CMFB amplifier, its load diode |
| CMFB_IN | gates of the steered part of the top sources |
| VDD, VSS | supply |

CMFB_OUT and CMFB_IN are joined one level up. They are separate ports so that the loop-gain bench can break the common-mode loop outside the cell, since a probe must never sit inside a cell.

## Devices

| device | W/L (um) | fingers | current (uA) |
|---|---|---|---|
| input pair, each | 900/1 | 90 | 170 |
| tail | 500/1 | 50 | 340 |
| folding sink, each | 290/4, 910 ohm degeneration | 29 | 220 |
| output chopper switch, each of four | 20/0.15 | 4 | |
| NMOS cascode, each | 40/0.5 | 4 | 50 |
| PMOS cascode, each | 90/1 | 9 | 50 |
| top source, fixed part | 80/4 | 8 | 40 |
| top source, steered part | 6.67/4 | 1 | 10 |
| CMFB difference pair devices, four | 10/1 | 1 | 2.5 |
| CMFB load diodes, two | 3.33/4 | 1 | 5 |
| CMFB tails, two | 10/2 | 1 | 5 |
| input chopper switch, each of four | 60/0.15 | 12 | |

## Bias

IBIAS flows into an NMOS diode of two CMFB-tail fingers, and that line sets the CMFB tails and three 5 uA pulls. The pulls feed a PMOS replica of a tail finger (PB_TAIL), a replica of the top source's fixed part (PB_TOP), and a PMOS cascode replica whose source sits 0.45 V below VDD on a resistor (PB_CAS). From PB_TAIL, one push feeds a sink finger with 29 degeneration devices in series (NB_SINK, the same 0.2 V across the degeneration as in the sinks), and one feeds an NMOS cascode replica whose source sits at the folding-node voltage of 0.55 V on a resistor (NB_CAS). Every current derives from IBIAS, so there is no self-biased loop to start, and tests/test_ota.py ramps VDD from 0 V and finds every branch within 10% of its operating point.

## Common-mode feedback

Two NMOS difference pairs compare OUTP and OUTN with VCMO. The devices on VCMO share one PMOS diode (CMFB_OUT), which a narrow PMOS in each top source mirrors. When the outputs rise, the VCMO devices lose current, the diode's gate rises and the steered sources pull less. Only 10 uA of each top source is steered, and its devices are long and narrow, so the steering node carries little capacitance and the steered devices add little flicker noise.

The load diodes and steered devices run at 1.5 uA/um, where their Vsg is about 1.46 V at tt. The CMFB output then sits near 0.34 V and the difference pairs have about 0.1 V of Vds, which lowers the CMFB's gain. The output common mode settles about 16 mV below VCMO at tt.

## Loop gain

benches/loopgain.sp probes the loops with Tian's method, and benches/loopgain_post.py combines the voltage and current injections into T = (Tv Ti - 1)/(Tv + Ti + 2). Set-up A is ota_core and chopper_in in unity feedback, which gives the DC gain at 1 Hz and the CMFB loop. Set-up B is the integrator with the extracted gain network, int_cap and the bench DAC's conductance (bench_dac_load), at codes 0, 16 and 31 with RZ high and once with RZ low. On the schematic the bench runs CHA high only, because both chopper states read the same there. The bench leaves out the top-level wiring between the cells, and it prints the output common mode and the pair's current at every operating point (op_off, doc/ct_integrator.md).

The schematic's figures from the sign-off run of commit 8b67c31 (CI on a clean clone, 2026-12-23), on the corrected xhigh_po model with R_D following the body's tc1 and tc2, are below. The integrator loop's crossing and margin are the lowest over its four states. With R_D fixed at its 25 C value, the run of commit d953394 read 20.8 MHz at ss_hot and 43.8 MHz at ff_cold, with the other figures within 0.1, and doc/studies/resistor_model.md sets those beside the stock model's, which read 25.6 MHz and 62.5 degrees at ss_hot.

| corner | DC gain (dB) | crossing (MHz) | phase margin (deg) | CMFB crossing (MHz) | CMFB phase margin (deg) |
|---|---|---|---|---|---|
| tt | 85.9 | 33.6 | 64.7 | 3.43 | 87.9 |
| ss_hot | 77.6 | 19.6 | 57.3 | 2.69 | 81.5 |
| ff_cold | 87.3 | 44.1 | 66.2 | 3.06 | 97.0 |
| fs | 85.2 | 32.7 | 64.9 | 3.66 | 83.6 |
| sf | 86.4 | 34.4 | 64.7 | 1.66 | 103.0 |

The drawn OTA misses the crossing (25 MHz) and the margin (60 degrees) at ss_hot. At ss 125 C the states read as follows.

| state | crossing (MHz) | phase margin (deg) |
|---|---|---|
| code 0, RZ high | 31.3 | 101.1 |
| code 16, RZ high | 27.3 | 110.0 |
| code 31, RZ high | 19.6 | 132.3 |
| RZ low | 47.2 | 57.3 |
| unity feedback (set-up A) | 50.1 | 55.7 |
