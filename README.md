# HUBRIS

HUBRIS is a Python sizing and layout tool for analog blocks on the open sky130A PDK. We prove it on one block, `ct_integrator`, the chopped continuous-time first integrator of a hybrid audio delta-sigma modulator, with the dB-linear gain network of its input. The block follows *A Hybrid Audio ΔΣ Modulator with dB-Linear Gain Control Function* (Sections II and III).

The first cell is `gain_network`: on each side a tapped R_A string from the same-side input and a fixed R_B from the opposite input into the summing node, one NMOS tap switch per gain code and the return-to-zero switch SW1. Every resistor is one sky130_fd_pr__res_xhigh_po_5p73 geometry, and the unit-resistor solver picks the device counts of every code against the exact law (1+x)/(1-x).

The layout generator (hubris/layout/gain_network.py) writes a Magic Tcl script that places both sides' R_A and R_B blocks in one common-centroid array with a ring of dummies, routes the links on met3 (P side) and met4 (N side), and builds a bank of tap switches on each side with the SEL lines across the array on met5. It reports the resistance of every tap line and link from its own shapes, and the solver takes that model. The contact resistance inside the device cells comes from signoff's extraction of small probe cells (`make contacts`, design/cell_contacts.yaml), and `python -m hubris.checks.wire_res` compares every route with the rc extraction of the whole cell.

The OTA starts from a hand seed. `make gmid` sweeps nfet_01v8 and pfet_01v8 at the five corners in ngspice into gm/ID tables (build/gmid, one CSV per device and corner, one 10 um finger over L, Vgs and Vds, with gm, gds, Cgg, the drain's capacitance and the gate-referred noise at 10 kHz and 10 MHz). `make seed` sizes ota_core from those tables and the design values into design/ota_seed.yaml, with the noise budget, loop crossings, DC gain, headroom and supply current per corner in doc/studies/ota_seed.md. Both files are generated and name their generator. The seed is a prediction, and the benches of the OTA issues hold the rows.

The drawn cells `ota_core`, `chopper_in` and `int_cap` are rendered from the seed by hubris/ota.py and the templates, with the changes to the seed listed under `ota.drawn` in design/ct_integrator.yaml (doc/ota_core.md describes the circuit). Their layouts are not drawn yet, so signoff holds their schematics to the loop-gain rows. benches/loopgain.sp breaks the loops with Tian's probe: ota_core in unity feedback for the DC gain, the integrator loop at codes 0, 16 and 31 with RZ high and once with RZ low, and the integrator's CMFB loop with RZ high and low. On the symmetric schematic both chopper states read the same, so it runs CHA high only. benches/loopgain_post.py combines the two injections into the loop gain and reads each loop at its last falling 0 dB crossing. The benches take R_REF, R_D, the load, the common modes and the pair's design current from build/netlist/bench_values.spice, which `make netlists` writes from the design files.

The top cell `ct_integrator` (templates/ct_integrator.spice.j2) wires the four cells, and doc/ct_integrator.md describes it with its benches and figures. Every closed-loop bench includes build/netlist/bench_dac.spice, the bench DAC: a noiseless R_D = 1.13 R_REF from each summing node to an ideal voltage that follows the opposite output, with the tc1 and tc2 of the kit's xhigh_po body. benches/noise.sp measures the input-referred noise at 10 kHz at code 16 with the chopper held, and benches/noise_post.py splits it into device groups. The noise and loop-gain benches print the output common mode and the pair's current at each operating point, and op_off = 1 when either is off (a latched state), which the rows extra_noise_oppoint and extra_loopgain_oppoint fail. benches/supply.sp, which `make netlists` renders from the role list templates/roles.txt, reads the supply current, the least Vds - Vdsat over the transistors that must saturate (extra_headroom) and the on switches' on-resistance (extra_switch_ron). benches/cmstep.sp releases the outputs from a 50 mV common-mode step and reads the recovery time, which the row extra_cmfb_recovery holds to half a chopper period with RZ low. tests/test_feedback_sign.py proves the DAC's sign by a release from a 40 mV differential start, and its planted fault (tests/faults/dac_sign_flipped.patch) flips that sign in a copy of the tree.

## Resistor model

Every simulation of the project reads a corrected copy of the kit's res_xhigh_po model before the kit's own models. In ngspice 45 the kit's body resistor is written as an expression of its node voltages (for the voltage coefficients), and ngspice makes it a behavioural source, which has no thermal noise and ignores the tc1 and tc2 of the body's model. Only the two head resistors keep theirs. A 5.73 x 0.66 um device then reads 255.7 ohm at 125 C where the kit's equations give 209.1 ohm, and about a fifth of its thermal noise power, so the stock model flatters the loop's plateau at ss 125 C and drops most of the resistor noise that the noise row counts.

`make models` runs hubris/models.py, which reads the kit's text through $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and writes build/models/res_xhigh_po.spice. That file holds a core of its own (`hubris__res_xhigh_po`) whose body carries the model's tc1 and tc2 against the simulation temperature, with a noise twin (a linear resistor of the body's value, shorted by a 0 V source, whose current a CCCS puts across the body), and it redefines the five width wrappers (0p35 to 5p73) that the netlists and the extraction use. ngspice keeps the first definition of a subcircuit, so the file must come before the kit. The generator stops if the kit's text is not the form that the correction was written for. signoff writes [spice] include files after the kit, so every bench runs in command mode through benches/run.py, which writes the correction ahead of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, checks that each wrapper is first defined by it, runs ngspice with one thread, passes the whole log on, fails on an error line, a failed measure or a missing figure, and then runs the bench's post script. Every deck of the tests and of the gm/ID and seed probes includes the correction before the kit as well. doc/studies/resistor_model.md gives the figures with both models.

## Fresh machine

| command | what it does |
|---|---|
| `make` | installs the Python packages into `.venv`, builds every netlist and layout from source and runs the sign-off (the main job) |
| `make test` | installs what it needs, builds the gm/ID tables, the netlist, the layout and its extraction, and runs the tests |

`make models` writes the corrected resistor model, on which every target that simulates depends. `make gmid` builds the tables and `make seed` reruns the seed from them. `make contacts` measures the cells' contact resistance into design/cell_contacts.yaml, `make design` reruns the solver into design/gain_network.yaml, and `make study` writes doc/studies/gain_law.md. Each of these writes a committed file that names its generator. After a sign-off run, `.venv/bin/python -m hubris.report --name "RUN"` tabulates the network's figures per corner into doc/gain_network.md. CI runs `.ci/run`, which calls `make test` and then the sign-off, and prints signoff/pending.

## CI time

CI must fit 60 minutes on 8 cores. The times below were measured in the CI run of commit 1a8e9ec on a clean clone on this machine (8 cores, 2026-12-23). signoff runs drc, lvs, pex and the spec rows side by side, and then the faults. The corner times are the longest from a run's deck to its post script's output.

| item | runs | measured |
|---|---|---|
| pytest | 504 tests, 1 listed miss | 618 s |
| drc, lvs and pex of gain_network | 1 each | 34, 11 and 21 s, beside the spec rows |
| spec: loopgain (4 states and 2 CMFB states a corner, CHA high, extracted network) | 5 corners | longest 461 s |
| spec: cmstep (ct_integrator schematic, 5 transients) | 5 corners | longest 254 s |
| spec: noise (ct_integrator schematic) | 5 corners | longest 65 s |
| spec: supply (ct_integrator schematic) | 5 corners | longest 19 s |
| spec: network rows | 5 corners, 40 samples at tt | longest 81 s |
| spec rows in all | | 836 s |
| faults tail_tenth (loopgain), tail_tenth_oppoint (noise) and cmfb_dense (supply) | 5 corners each | 772 s |
| whole CI | | 2320 s (38.7 min) |

## Sign-off

The project needs the machine's `signoff` command, which is the sign-off of this block: `signoff run signoff/ct_integrator.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason, and that list is the one record of what is not met or not built yet.

## Tools

| tool | used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification rows |
| ngspice 45 | testbenches (run by benches/run.py in signoff's command mode) and the model probes of the tests |
| Magic, Netgen | layout generation, extraction and LVS (extraction and LVS run by signoff) |
| KLayout | the kit's DRC deck (run by signoff) |
| sky130A in $PDK_ROOT | device models and Magic's device generators |
| Python 3.11 | the `hubris` package, with jinja2, PyYAML, NumPy, SymPy, Matplotlib, spicelib (batch ngspice runs) and pytest from PyPI |

## Layout of the repository

| folder | contents |
|---|---|
| spec/, signoff/ | the locked specification, the sign-off configuration and the open items |
| design/ | design values, and the solver's and the seed's output (generated) |
| hubris/ | specification loader, corrected resistor model, gain-law study, solver, network topology, netlist rendering, gm/ID tables, loop model, OTA seed and the drawn OTA cells |
| hubris/layout/ | the gain network's placer and router (Magic Tcl), its wire-resistance model and the contact probe |
| hubris/checks/ | the wire-resistance check against the rc extraction |
| templates/ | jinja2 SPICE templates |
| benches/ | ngspice testbenches, their post scripts and the command-mode runner (run.py) |
| doc/ | design review table and studies |
| tests/ | pytest tests, with own inputs in tests/cases and the planted faults in tests/faults |
