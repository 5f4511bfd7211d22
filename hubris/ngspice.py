"""Batch ngspice runs through spicelib, one folder and one thread a run."""

import os
from pathlib import Path

RUN_TIMEOUT_S = 900  # a hung ngspice fails its run


class NgspiceError(RuntimeError):
    """ngspice could not run a deck, or its output is missing."""


def run(folder, name, text):
    """Write deck NAME into FOLDER and run it there; return the folder."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / name
    netlist.write_text(text, encoding="utf-8")
    os.environ["OMP_NUM_THREADS"] = "1"

    if not NGspiceSimulator.is_available():
        raise NgspiceError("ngspice is not on PATH")
    NGspiceSimulator.set_compatibility_mode("hsa")
    code = NGspiceSimulator.run(netlist.name, cwd=folder, timeout=RUN_TIMEOUT_S,
                                exe_log=True)
    if code != 0:
        raise NgspiceError(f"{netlist}: ngspice exited with {code} "
                           f"(see {netlist.with_suffix('.log').name})")
    return folder
