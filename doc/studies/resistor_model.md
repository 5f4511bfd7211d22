# The xhigh_po resistor model in ngspice

Every resistor of the block is a sky130_fd_pr__res_xhigh_po device: the whole gain network, the sinks' degeneration and the bias resistors of ota_core. The kit models one device as two head resistors and a body. The heads (`rend1`, `rend2`, model `reshead`, tc1 -4.3e-4 and tc2 -1.3e-5 per K from 25 C) are plain resistors. The body (`rbody`, model `resbody`) is written as a resistance that depends on the voltage across it and on the substrate voltage, for the voltage coefficients, and its model carries tc1 = -1.47e-3 - 5e-7 rs (-2.47e-3 per K at the nominal 2000 ohm/sq) and tc2 = 2.7e-6 from 25 C.

ngspice 45 turns a resistor whose value is an expression of node voltages into a behavioural source. That source takes nothing from the `.model` card and has no thermal noise. So with the stock model the body keeps its 25 C value at every temperature and is noiseless, and only the heads follow temperature and make noise. The figures below show both effects on one device: the stock 5.73 x 0.66 um device moves by 3% from -40 C to 125 C where the kit's equations move it by 30%, and it gives 17 to 20% of 4kT/R. For a long narrow device, where the heads are a small part of the resistance, the stock noise falls to 0.2% of 4kT/R.

## The correction

hubris/models.py (`make models`) reads the kit's own text through $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, checks it against the form the correction was written for, and writes build/models/res_xhigh_po.spice. That file holds a core of its own, `hubris__res_xhigh_po`, with the kit's parameter block and elements, and two changes:

- the body's expression is multiplied by 1 + tc1 (T - 25) + tc2 (T - 25)², with tc1, tc2 and tnom taken from the kit's `resbody` card and T the simulation temperature (`temper`);
- a noise twin gives the body 4kT/R. A linear resistor of the body's zero-bias value, with the `resbody` model so that it follows temperature, is shorted by a 0 V source, and a CCCS puts that source's current across the body. No current flows in the twin at any operating point or frequency, so only its noise reaches the circuit.

The file then redefines the five width wrappers (0p35, 0p69, 1p41, 2p85 and 5p73) to call the new core. ngspice keeps the first definition of a subcircuit and ignores a later one with a warning, so the file must be read before the kit. Redefining the kit's core under its own name is not possible, because a second definition with the kit's inner `.param` block fails to parse (in a probe ngspice stopped with "Undefined parameter [rbody0]"). The schematics and the extraction of gain_network instantiate the wrappers only, so the extracted network is corrected as well.

The generator stops with a message when the kit's text differs from what it expects: a body that no longer depends on v(t1,t2), a body that already uses `temper` (which would count the temperature twice), other elements or models in the core, or a wrapper that is not the plain call at its width.

signoff writes its `[spice] include` files after the kit's models, so a bench cannot get the correction in first through the configuration. Every bench of signoff/ct_integrator.toml therefore runs in command mode through benches/run.py. The runner writes a deck of the bench's title, the correction, $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the bench. It follows every `.include` and `.lib` in ngspice's reading order and fails unless each wrapper is first defined by the correction. Then it runs ngspice with one thread, passes the whole log on, fails on an error line or a failed measure, runs the bench's post script and fails if a figure named on its command line is missing. The decks of the tests and of the gm/ID and seed probes include the correction before the kit too.

## One device

Resistance at about 10 mV and noise at 1 kHz, at tt, from tests/test_models.py (`pytest -s tests/test_models.py` at commit 56bba2a). "Kit equations" is the kit's parameter block evaluated in Python at zero bias (hubris.models.equation_ohm), each part with its own temperature coefficients. Noise is the short-circuit noise power over 4kT/R, with R the small-signal resistance of the same run.

| device | T (C) | kit equations (ohm) | corrected (ohm) | stock (ohm) | corrected noise | stock noise |
|---|---|---|---|---|---|---|
| 5.73 x 0.66 um | -40 | 299.89 | 299.89 | 263.47 | 1.000 | 0.196 |
| 5.73 x 0.66 um | 27 | 263.81 | 263.81 | 264.86 | 1.000 | 0.200 |
| 5.73 x 0.66 um | 125 | 209.12 | 209.12 | 255.71 | 1.000 | 0.172 |
| 0.35 x 12.23 um | -40 | 105426 | 105426 | 89989 | 1.000 | 0.002 |
| 0.35 x 12.23 um | 27 | 89552 | 89552 | 89995 | 1.000 | 0.002 |
| 0.35 x 12.23 um | 125 | 70207 | 70207 | 89956 | 1.000 | 0.002 |

The corrected devices agree with the kit's equations within 0.002% and with 4kT/R within 0.1%. The hand value of the wide device at 125 C is 165.18 ohm of body (211.77 ohm times 0.78) plus 43.95 ohm of heads (53.14 ohm times 0.827), 209.1 ohm. Note that the kit's tc reference is 25 C, so even at 27 C the corrected device reads 0.4% below the stock one.

## The gain network

The network bench (benches/network_gain.sp) drives the rc-extracted gain_network into ideal virtual grounds at 1 kHz. R_REF is the differential input over the differential current at code 16. The stock figures come from `signoff run --only spec` at commit 8360788 and the corrected ones from the full `signoff run` at commit d953394, both in clean clones on 2026-12-23.

| corner | R_REF stock (ohm) | R_REF corrected (ohm) | code 0 stock (dB) | code 0 corrected (dB) | code 31 stock (dB) | code 31 corrected (dB) | DNL stock (LSB) | DNL corrected (LSB) |
|---|---|---|---|---|---|---|---|---|
| tt | 3868 | 3854 | -8.064 | -8.065 | 7.595 | 7.593 | 0.127 | 0.127 |
| ss 125 C | 3885 | 3300 | -8.108 | -8.158 | 7.505 | 7.441 | 0.140 | 0.153 |
| ff -40 C | 3763 | 4225 | -8.046 | -8.031 | 7.651 | 7.676 | 0.141 | 0.149 |
| fs | 3891 | 3877 | -8.071 | -8.071 | 7.580 | 7.579 | 0.127 | 0.127 |
| sf | 3848 | 3835 | -8.059 | -8.060 | 7.607 | 7.606 | 0.130 | 0.130 |

Over the 40 mismatch samples at tt the largest DNL is 0.145 LSB with the stock model and 0.152 LSB with the correction (rows: -8.25 to -7.75 dB, 7.25 to 7.75 dB, 0.25 LSB). The network's R_REF falls 14% at 125 C and rises 10% at -40 C once the body follows its temperature coefficient. The tap switches and SW1 do not scale with it, so the endpoints move by up to 0.06 dB at ss 125 C, where the switches' share of each path is largest. Every network row still passes.

## The loop gain

benches/loopgain.sp with the drawn ota_core, chopper_in and int_cap schematics and the extracted gain_network, from the same two runs. The crossing is the lowest over codes 0, 16 and 31 with RZ high and code 16 with RZ low, and it is code 31 at every corner. The margin is the lowest of the same states, and it is RZ low at every corner. Both chopper states gave the same figures to four digits at every corner in both runs. In both runs the bench DAC's R_D was fixed at its design value. Since commit 8b67c31 it follows the body's tc1 and tc2, and the crossing at code 31 reads 19.61 MHz at ss 125 C and 44.13 MHz at ff -40 C (doc/ota_core.md).

| corner | DC gain stock (dB) | DC gain corrected (dB) | crossing stock (MHz) | crossing corrected (MHz) | margin stock (deg) | margin corrected (deg) |
|---|---|---|---|---|---|---|
| tt | 85.9 | 85.9 | 33.63 | 33.58 | 64.8 | 64.7 |
| ss 125 C | 81.0 | 77.6 | 25.61 | 20.78 | 62.5 | 57.3 |
| ff -40 C | 88.7 | 87.3 | 42.53 | 43.84 | 65.6 | 66.2 |
| fs | 85.2 | 85.2 | 32.76 | 32.72 | 64.9 | 64.9 |
| sf | 86.4 | 86.4 | 34.50 | 34.45 | 64.8 | 64.7 |

Each state at ss 125 C:

| state | crossing stock (MHz) | crossing corrected (MHz) | margin stock (deg) | margin corrected (deg) |
|---|---|---|---|---|
| code 0, RZ high | 34.70 | 31.99 | 97.1 | 98.6 |
| code 16, RZ high | 31.17 | 28.08 | 103.9 | 107.4 |
| code 31, RZ high | 25.61 | 20.78 | 120.5 | 129.0 |
| code 16, RZ low | 50.25 | 47.25 | 62.5 | 57.3 |
| set-up A, unity feedback | 53.41 | 50.06 | 60.8 | 55.7 |
| set-up A, CMFB loop | 3.23 | 2.69 | 81.8 | 81.5 |

With RZ high the code-31 loop has a plateau of only about 1.5 and crosses 0 dB on a slope near -10 dB per decade, so the 14% fall of the network's resistance at 125 C, which lowers the plateau, costs 19% of the crossing. The states with RZ low and in unity feedback have no network in the loop, and they still lose 3 MHz and 5 degrees, while the DC gain falls 3.4 dB. That comes from the OTA's own xhigh_po devices (the sinks' degeneration and the bias resistors), whose values now fall with temperature and move the OTA's operating point. These runs do not split that change further. At ff -40 C the resistors rise, the plateau rises with them, and the code-31 crossing gains 1.3 MHz.

On the corrected model the drawn OTA misses ugbw (20.78 MHz against 25) and phase_margin (57.3 degrees against 60) at ss 125 C on the schematic, and both rows stand in signoff/pending with these figures. dc_gain still passes at every corner. The block's noise with the corrected model is not measured in this study, because the noise bench comes with the ct_integrator schematic.
