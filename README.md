# HUBRIS

HUBRIS is a Python sizing and layout tool for analog blocks on the open sky130A PDK. We prove it on one block, `ct_integrator`, the chopped continuous-time first integrator of a hybrid audio delta-sigma modulator, with the dB-linear gain network of its input. The block follows *A Hybrid Audio ΔΣ Modulator with dB-Linear Gain Control Function* (Sections II and III).

The first cell is `gain_network`: on each side a tapped R_A string from the same-side input and a fixed R_B from the opposite input into the summing node, one NMOS tap switch per gain code and the return-to-zero switch SW1. Every resistor is one sky130_fd_pr__res_xhigh_po_5p73 geometry, and the unit-resistor solver picks the device counts of every code against the exact law (1+x)/(1-x).

## Fresh machine

| command | what it does |
|---|---|
| `make` | installs the Python packages into `.venv`, builds every netlist from source and runs the sign-off (the main job) |
| `make test` | installs what it needs and runs the tests |

`make design` reruns the solver into design/gain_network.yaml, and `make study` writes doc/studies/gain_law.md. CI runs `.ci/run`, which calls `make test` and then the sign-off, and prints signoff/pending.

## Sign-off

The project needs the machine's `signoff` command, which is the sign-off of this block: `signoff run signoff/ct_integrator.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason, and that list is the one record of what is not met or not built yet.

## Tools

| tool | used for |
|---|---|
| signoff | DRC, LVS, extraction and the specification rows |
| ngspice 45 | testbenches and the model probes of the tests |
| Magic, Netgen | layout, extraction and LVS (run by signoff) |
| sky130A in $PDK_ROOT | device models and Magic's device generators |
| Python 3.11 | the `hubris` package, with jinja2, PyYAML, NumPy, SymPy, Matplotlib and pytest from PyPI |

## Layout of the repository

| folder | contents |
|---|---|
| spec/, signoff/ | the locked specification, the sign-off configuration and the open items |
| design/ | design values, and the solver's output (generated) |
| hubris/ | specification loader, gain-law study, solver, network topology and netlist rendering |
| hubris/layout/ | the floorplan of the gain network and its wire-resistance model |
| templates/ | jinja2 SPICE templates |
| benches/ | ngspice testbenches and their post scripts |
| doc/ | design review table and studies |
| tests/ | pytest tests, with own inputs in tests/cases |

The gain_network layout generator is not written yet, so `make` builds no layout and the drc, lvs and pex items of gain_network stay open in signoff/pending.
