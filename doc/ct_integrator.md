# ct_integrator

The top cell (templates/ct_integrator.spice.j2) wires the four drawn cells into the chopped integrator. gain_network takes the inputs and the select lines and drives XP and XN through SW1, int_cap joins XP to VOUTN and XN to VOUTP, chopper_in passes XP and XN to the OTA's gates, and ota_core drives the outputs with its CMFB loop closed inside the cell (CMFB_OUT to CMFB_IN). Its layout is not drawn yet, so signoff holds the schematic to the rows of the top cell.

| port | use |
|---|---|
| VINP, VINN | signal input, common mode 0.40 V, driven from a source of negligible resistance (see below) |
| SUMP, SUMN | network side of SW1, where the modulator's DAC resistors join |
| VOUTP, VOUTN | integrator outputs |
| SEL[0] to SEL[31] | one-hot gain code |
| RZ | closes SW1 (integrate phase) |
| RZB | complement of RZ, not used by any device of this netlist yet |
| CHA, CHB | chopper phases |
| VCMO | output common-mode reference |
| IBIAS | 10 uA bias current in |
| VDD, VSS | 1.8 V and ground. The block is specified at 1.8 V only. It has been seen to fail at 1.62 V and -40 C, where the closed integrator's output common mode falls far below VCMO and the NMOS cascodes leave saturation, a case that no bench of the project runs |

The network is the block's input resistor. Each input pin drives R_A of its own side and R_B of the other side into the summing nodes, so it sees the two in parallel. From the unit counts, wire model and switch resistance of design/gain_network.yaml at tt, that is 1.64 kohm at code 0, 1.30 kohm at code 16 and 0.87 kohm at code 31, and it falls with the resistors at 125 C. The gain rows assume ideal sources at VINP and VINN, as benches/network_gain.sp drives the network (the integrator's own gain bench is not built yet). A source resistance R_s sits in series with that input resistance, and with the summing nodes at virtual ground it scales the gain of each code by R_in / (R_in + R_s), with R_in that code's input resistance. That costs most at code 31, where R_in is least, so a pad resistor or a driver of a few hundred ohms narrows the gain span at both ends and can take code 31 below the gain_high_end row.

## Bench DAC

Every closed-loop bench includes build/netlist/bench_dac.spice, which `make netlists` writes from benches/bench_dac.spice.j2 and the design files. It stands for the modulator's resistor DAC: a noiseless R_D = 1.13 R_REF from each summing node to an ideal voltage driven from the outputs. The P side's voltage follows VOUTN and the N side's VOUTP, which is negative feedback around the inverting integrator, and its common mode sits at the bench's reference (0.40 V), so no common-mode current flows. With a DAC gain of 1 (dac.bench_gain) the closed loop reads about 1.2 from input to output at code 16 and 10 kHz (the noise bench's gain_10k). The OTA's finite loop gain puts the closed-loop pole below 1/(2 pi R_D C_int), the pole of an ideal integrator, by an amount that changes with code and corner, and no bench of the project reads that pole yet. R_REF is the seed's, never typed into a bench, and R_D carries the tc1, tc2 and tnom of the kit's xhigh_po body model, because the modulator builds its DAC from the same resistor. The loop-gain bench's set-up B takes the same resistor to a fixed reference (bench_dac_load).

The network's R_REF also holds the tap switch and SW1, whose resistance rises at ss 125 C, so R_D/R_REF is not 1.13 at every corner:

| corner | R_D (ohm) | R_REF of the extracted network (ohm) | R_D/R_REF |
|---|---|---|---|
| tt | 4348.9 | 3854 | 1.128 |
| ss 125 C | 3408.9 | 3300 | 1.033 |
| ff -40 C | 5122.0 | 4225 | 1.212 |
| fs | 4348.9 | 3877 | 1.122 |
| sf | 4348.9 | 3835 | 1.134 |

R_D is read by the noise bench of the sign-off run of commit 8b67c31 (CI on a clean clone, 2026-12-23), R_REF comes from doc/studies/resistor_model.md (commit d953394), and the ratio stands in signoff/pending (ct_integrator:spec:noise_10k/schematic and ugbw/schematic). tests/test_bench_dac.py holds R_D against the kit's terms at -40, 27 and 125 C within 1e-4, and its noise at 125 C against 4kT/R.

## Noise bench

benches/noise.sp runs the top cell at code 16 with RZ high, the chopper held in its CHA state and the bench DAC closing the loop. One ngspice run makes the operating point, an .ac at 10 kHz for the closed-loop gain from the differential input to the outputs, and two .noise analyses at 10 kHz, the first with R_D noiseless for the row and the second with its noise on. benches/noise_post.py refers each output density to the input by that gain, checks that the devices' densities add up to ngspice's total within 0.1%, and groups them:

| figure | devices |
|---|---|
| vn_network_nv | every resistor of gain_network |
| vn_switches_nv | the tap switches and SW1 |
| vn_chopper_in_nv | the input chopper |
| vn_pair_nv | the input pair |
| vn_sinks_nv | the folding sinks |
| vn_degeneration_nv | the sinks' degeneration resistors |
| vn_cascodes_nv | the NMOS and PMOS cascodes |
| vn_chopper_out_nv | the output chopper |
| vn_top_nv | the top sources, fixed and steered |
| vn_cmfb_bias_nv | the CMFB, the tail source and the bias lines |
| vn_dac_nv | R_D, from the second analysis |

vn_10k_nv is the row's figure and dac_vn_10k_nv the same with R_D's noise, which the datasheet gives beside the row. A device that falls in no group, or in two, fails the run.

Figures of the sign-off run of commit 8b67c31 (CI on a clean clone, 2026-12-23), in nV/rtHz at the input, on the schematic network:

| corner | vn_10k | with R_D | network | switches | chopper_in | pair | sinks | degeneration | cascodes | top |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 36.28 | 37.59 | 18.15 | 4.01 | 2.61 | 25.57 | 14.53 | 6.40 | 1.20 | 7.51 |
| ss 125 C | 44.29 | 45.55 | 19.22 | 5.76 | 3.73 | 30.61 | 20.84 | 9.06 | 3.46 | 8.90 |
| ff -40 C | 30.45 | 31.72 | 16.81 | 2.86 | 1.86 | 21.59 | 10.35 | 4.54 | 0.83 | 6.21 |
| fs | 36.57 | 37.88 | 18.21 | 4.18 | 2.70 | 25.70 | 14.76 | 6.50 | 1.23 | 7.66 |
| sf | 36.02 | 37.33 | 18.10 | 3.86 | 2.52 | 25.46 | 14.32 | 6.31 | 1.17 | 7.34 |

After the CMFB resize (Supply current and headroom, below) the sign-off run of commit 1a8e9ec reads 44.41 nV/rtHz at ss 125 C, where the steered top sources now saturate and the top group rises to 9.52, and 30.42 at ff -40 C; the other corners moved by at most 0.02. The row (at most 35 nV/rtHz) is met at ff -40 C only. The output chopper and the CMFB and bias give less than 0.1 nV at every corner. The CMFB, tail and bias noise is common mode, and the symmetric schematic cancels it.

The schematic network lacks the 70.8 ohm of R_A wiring that the solver counts, so its code-16 gain is 8% above the design value, and its noise gain is 3.67 where 3.77 is expected with the wiring. The figures above are therefore somewhat optimistic against the extracted top.

## Cross-checks

The noise figure is checked twice at tt, by tests that the pytest of the same CI run ran. Around an ideal amplifier with a 1 kohm resistor in series with its input, the same network, int_cap and bench DAC read 3.669 times that resistor's noise at the input, against 3.672 from the network's own conductances at code 16 (tests/test_bench_dac.py). The plan's 3.88 assumes a code-16 gain of exactly 1, and that test stays as a listed miss. A run that holds the operating point by a 1 Gohm noiseless servo from each output to its summing node, with R_D kept from each summing node to a fixed 0.40 V, reads 36.280 nV/rtHz against the bench's 36.280, through a closed-loop gain of 145 against 1.22 (tests/test_noise_bench.py). The bench's closed-loop gain of 1.2207 agrees with 1.2157 from the unit counts (0.4%, the 25 C of the hand value against the run's 27 C).

## Operating point and feedback sign

A folded cascode can settle with its pair cut off and its outputs at a rail, and a loop or noise figure read there looks like a weak circuit. The noise bench and the loop-gain bench print the output common mode and each pair device's current at every operating point, and op_off = 1 when a common mode is more than 0.1 V from VCMO or a pair current more than 20% from its design value (170 uA). The rows extra_noise_oppoint and extra_loopgain_oppoint fail on it. With the inputs and the DAC at the supply, the noise bench's pair is cut off and it reads op_off = 1 (tests/test_noise_bench.py). A transient from VDD, IBIAS, VCMO and the controls ramping up over 20 us brings the closed loop at code 16 to the state that the noise bench's operating point reads, at every corner, and with IBIAS held at 0 the check fails at tt (tests/test_feedback_sign.py). Output common mode and each pair device's current at the end of the ramp (tests/cases/integrator_startup.sp run through tests/spice_runner.py on this machine, 2026-12-23, on the tree of the commit that added the corners), with the noise bench's operating point of the CI run of 38760fe beside them:

| corner | ramp: common mode (V) | ramp: pair (uA) | noise bench: common mode (V) | noise bench: pair (uA) |
|---|---|---|---|---|
| tt | 0.8728 | 161.4 | 0.8728 | 161.4 |
| ss_hot | 0.8790 | 166.6 | 0.8790 | 166.6 |
| ff_cold | 0.8606 | 156.4 | 0.8606 | 156.4 |
| fs | 0.8568 | 158.8 | 0.8568 | 158.8 |
| sf | 0.8801 | 164.0 | 0.8801 | 164.0 |

The ramp covers the closed integrator at code 16 with RZ high and CHA high only; set-up A of the loop-gain bench and its other states of set-up B (codes 0 and 31, RZ low) have no ramp.

The noise bench sets no nodeset. The loop-gain bench sets one, at VCMO on the outputs and at VIN_CM on the chopper's outer nodes of both set-ups, since the project's CI run of f2aa05a (2026-12-23) stopped at ff -40 C with ngspice's "out of range for ^" from the xhigh_po body, where the same netlist had converged on this machine. A probe took the loop-gain netlists of the CI run of 8b67c31, kept their five operating points (the supply read and the four states) and dropped the AC runs, and scaled VDD by 1 + k for k of 0, 1e-12, 3e-12, 1e-11, 3e-11, 1e-10, 3e-10 and 1e-9, one ngspice run for each corner and k. The probe's script is not in the repository. What it read:

| loop-gain deck | runs that needed source stepping (of 8) | runs with the overflow error (of 8) |
|---|---|---|
| no nodeset, gmin stepping off (8b67c31) | tt 6, ss_hot 4, ff_cold 8, fs 8, sf 8 | 0 at every corner |
| no nodeset, gmin stepping on | 8 at ff_cold, where gmin stepping failed in every operating point; 0 elsewhere | 2 at ff_cold, 0 elsewhere |
| nodeset on both set-ups, gmin stepping off | 0 at every corner: all 200 operating points converged directly | 0 at every corner |

Without the nodeset the outcome of the first iteration changes with a step of 1e-12 in VDD, so another machine's rounding can take it down another path, and the overflow seen in CI is that path's. The noise bench's own operating point failed its first iteration at every corner and every k, and dynamic gmin stepping completed it in all 40 runs with no error, so it keeps no nodeset. A nodeset steers the solver to the design state and can hide a second, latched one (finding 34); the noise bench's operating-point check, without a nodeset, and the start-up transient of tests/test_feedback_sign.py, at every corner, are the checks that can see that state, both in the closed integrator at code 16 only.

The block is symmetric, so .op converges with either sign of the DAC's feedback. tests/test_feedback_sign.py releases the outputs from a 40 mV differential start and requires the difference to fall below 1 mV within a 3 us record of at most 1200 points. At tt it ends at -4.8 nV after 610 points. tests/faults/dac_sign_flipped.patch swaps the DAC's controlling nodes in a copy of the tree, where the same release ends at +1.611 V, with the outputs at the rails.

## Supply current and headroom

benches/supply.sp runs the noise bench's circuit at its operating point, with IBIAS drawn from the same VDD source, and reads the block's current at that source. `make netlists` renders it from benches/supply.sp.j2 and templates/roles.txt, the role list that names every transistor by its role. The saturated ones (pair, tail, sinks, cascodes, top and steered sources, every CMFB device, the bias lines) each get Vds - Vdsat from ngspice's operating point, and headroom_mv is the least of them. The on switches sit in triode by design, so they are judged by their on-resistance instead: 1/gds summed over the switch's fingers at the operating point, against one finger of the same size with its gate at VDD and its channel at the design voltage (0.40 V for the input chopper, SW1 and the code-16 tap, the 0.55 V folding node for the output chopper). The PMOS cascode line's drop is a triode PMOS in series with a resistor (doc/ota_core.md); it is listed as triode, and the bench prints its resistance. benches/supply_post.py prints the margin of every listed device, names the least on stderr, and takes the limits of extra_headroom (50 mV) and extra_switch_ron (1.5) from signoff/ct_integrator.toml. The op check of the noise bench applies too (extra_supply_oppoint).

Figures of the sign-off run of commit 1a8e9ec (CI on a clean clone, 2026-12-23), on the schematic:

| corner | supply (uA) | least Vds - Vdsat (mV) | set by | greatest on-resistance ratio | output common mode (V) |
|---|---|---|---|---|---|
| tt | 469.7 | 119.3 | top source Mta | 1.000 | 0.8817 |
| ss 125 C | 478.8 | 82.0 | folding sink Msa | 1.000 | 0.8966 |
| ff -40 C | 460.3 | 119.3 | steered source Mua | 1.221 (output chopper) | 0.8731 |
| fs | 465.9 | 97.9 | steered source Mua | 1.000 | 0.8641 |
| sf | 473.5 | 105.1 | PMOS cascode line Mlpc | 1.007 (output chopper) | 0.8966 |

The output chopper's 1.22 at ff -40 C comes from the folding node, which the bias resistor's temperature coefficient lifts above its 0.55 V design value in the cold. Before the CMFB was resized the same bench read -89.9 mV at ss 125 C (steered source), -27.6 mV at sf and -8.1 mV at ff -40 C (CMFB device on VCMO), and -0.7 mV on the PMOS cascode line's pull at ff -40 C. tests/faults/cmfb_dense.patch puts the old load density back in a copy, where extra_headroom must fail (it reads -32.4 mV at sf).

tests/test_supply.py checks the supply current at tt against the drawn branch currents (hubris.ota.supply_ua, 487.6 uA, within 5%), the top source's margin against Vds - (Vgs - Vth) from its own operating point, and the triode PMOS against its design resistance of 47.7 kohm (47.5 kohm read). The drawn sum is higher than the simulation because the tail mirror gives 323 uA for 340.

## Common-mode loop in the integrator

Set-up B of the loop-gain bench breaks the CMFB loop between CMFB_OUT and CMFB_IN with its own Tian probe, in runs of its own at code 16 with RZ high and with RZ low. A common-mode drive in the differential runs would move the differential crossing by up to 0.8% at ss 125 C, because the extracted network is not exactly symmetric. Set-up A closes its CMFB directly, since its input common mode follows the outputs, which the integrator's does not.

benches/cmstep.sp holds both outputs of the closed integrator 50 mV above and then below their resting common mode through bench switches, releases them, and benches/cmstep_post.py reads the time until the common mode stays within 2% of the step. With RZ low the run starts from the RZ-high resting point, RZ falls, and the outputs are held from 10 to 300 ns, so that X keeps its resting charge. The figure is the greater of the two directions. Figures of the same sign-off run:

| corner | CMFB, RZ high: crossing (MHz) / margin (deg) / DC (dB) | CMFB, RZ low: crossing / margin / DC | recovery, RZ high (ns) | recovery, RZ low (ns) |
|---|---|---|---|---|
| tt | 0.674 / 86.9 / 64.1 | 4.04 / 67.8 / 18.4 | 941 | 287 |
| ss 125 C | 0.545 / 86.2 / 53.1 | 3.57 / 61.6 / 19.5 | 1071 | 148 |
| ff -40 C | 0.772 / 87.9 / 67.2 | 4.02 / 76.5 / 16.2 | 926 | 415 |
| fs | 0.663 / 86.9 / 63.5 | 3.81 / 68.6 / 19.1 | 1099 | 289 |
| sf | 0.682 / 86.8 / 64.5 | 3.92 / 70.8 / 16.6 | 871 | 326 |

Inside the integrator with RZ high the loop crosses some six times lower than with RZ low, as finding 25 found. The chopper flips while RZ is low, and the common mode is back within half a chopper period (162.8 ns) only at ss 125 C. The row extra_cmfb_recovery holds the RZ-low figure to that half period, and signoff/pending lists its miss. tests/test_cmstep.py checks the post script on an RC node released from 50 mV with a 100 ns time constant, which it reads as 391.1 ns against tau ln 50 = 391.2 ns.

## Chopper states

On the symmetric schematic both chopper states read the same, so the schematic benches run CHA high only, and the loop-gain bench prints chopper_cha = 1 and chopper_chb = 0. The extracted top will run both.
