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
| top source, steered part | 25/4 | 1 | 10 |
| CMFB difference pair devices, four | 10/1 | 1 | 2.5 |
| CMFB load diodes, two | 12.5/4 | 1 | 5 |
| CMFB tails, two | 10/2 | 1 | 5 |
| input chopper switch, each of four | 60/0.15 | 12 | |

## Bias

IBIAS flows into an NMOS diode of two CMFB-tail fingers, and that line sets the CMFB tails and three 5 uA pulls. The pulls feed a PMOS replica of a tail finger (PB_TAIL), a replica of the top source's fixed part (PB_TOP), and a PMOS cascode replica whose source sits 0.35 V below VDD (PB_CAS). That drop is taken across a PMOS in triode, its gate on VSS, in series with a resistor. The resistor's drop rises in the cold and the PMOS's rises in the heat, so the drop reads 0.34 V at tt, 0.37 V at ss 125 C and 0.31 V at ff -40 C, which keeps both the top sources (short of headroom at ss 125 C) and the line's pull (short at ff -40 C) saturated. From PB_TAIL, one push feeds a sink finger with 29 degeneration devices in series (NB_SINK, the same 0.2 V across the degeneration as in the sinks), and one feeds an NMOS cascode replica whose source sits at the folding-node voltage of 0.55 V on a resistor (NB_CAS). Every current derives from IBIAS, so there is no self-biased loop to start, and tests/test_ota.py ramps VDD from 0 V and finds every branch within 10% of its operating point.

## Common-mode feedback

Two NMOS difference pairs compare OUTP and OUTN with VCMO. The devices on VCMO share one PMOS diode (CMFB_OUT), which a PMOS in each top source mirrors. When the outputs rise, the VCMO devices lose current, the diode's gate rises and the steered sources pull less. Only 10 uA of each top source is steered, and its devices are 4 um long, so they add little flicker noise.

The load diodes and steered devices run at 0.4 uA/um, where their Vsg is about 1.26 V at tt. The CMFB output then sits near 0.54 V and the difference pairs keep at least 0.17 V of Vds over Vdsat at every corner with VCMO at 0.9 V, and at least 0.08 V with VCMO at 1.0 V. The output common mode settles about 18 mV below VCMO at tt. The wider devices load the steering node, and inside the integrator with RZ low the CMFB loop keeps 61.6 degrees of phase margin at ss 125 C (doc/ct_integrator.md).

## Loop gain

benches/loopgain.sp probes the loops with Tian's method, and benches/loopgain_post.py combines the voltage and current injections into T = (Tv Ti - 1)/(Tv + Ti + 2). Set-up A is ota_core and chopper_in in unity feedback, which gives the DC gain at 1 Hz. Set-up B is the integrator with the extracted gain network, int_cap and the bench DAC's conductance (bench_dac_load), at codes 0, 16 and 31 with RZ high and once with RZ low, and it also probes the CMFB loop with RZ high and low (doc/ct_integrator.md). On the schematic the bench runs CHA high only, because both chopper states read the same there. The bench leaves out the top-level wiring between the cells, and it prints the output common mode and the pair's current at every operating point (op_off, doc/ct_integrator.md).

The schematic's figures from the sign-off run of commit 1a8e9ec (CI on a clean clone, 2026-12-23), after the CMFB resize, on the corrected xhigh_po model with R_D following the body's tc1 and tc2, are below. The integrator loop's crossing and margin are the lowest over its four states, and the CMFB's are the lowest of set-up B with RZ high and low (the crossing with RZ high, the margin with RZ low). Before the resize, the sign-off run of commit 8b67c31 read the same crossings and margins within 0.04 and a DC gain 1.6 dB lower at ss_hot, and set-up A's CMFB loop read 1.66 to 3.66 MHz. With R_D fixed at its 25 C value, the run of commit d953394 read 20.8 MHz at ss_hot and 43.8 MHz at ff_cold, with the other figures within 0.1, and doc/studies/resistor_model.md sets those beside the stock model's, which read 25.6 MHz and 62.5 degrees at ss_hot.

| corner | DC gain (dB) | crossing (MHz) | phase margin (deg) | CMFB crossing (MHz) | CMFB phase margin (deg) |
|---|---|---|---|---|---|
| tt | 86.1 | 33.6 | 64.7 | 0.674 | 67.8 |
| ss_hot | 79.2 | 19.6 | 57.3 | 0.545 | 61.6 |
| ff_cold | 87.3 | 44.2 | 66.2 | 0.772 | 76.5 |
| fs | 85.3 | 32.7 | 64.9 | 0.663 | 68.6 |
| sf | 86.7 | 34.5 | 64.7 | 0.682 | 70.8 |

The drawn OTA misses the crossing (25 MHz) and the margin (60 degrees) at ss_hot. At ss 125 C the states read as follows.

| state | crossing (MHz) | phase margin (deg) |
|---|---|---|
| code 0, RZ high | 31.3 | 101.1 |
| code 16, RZ high | 27.3 | 110.0 |
| code 31, RZ high | 19.6 | 132.3 |
| RZ low | 47.2 | 57.3 |
| unity feedback (set-up A) | 50.1 | 55.7 |
