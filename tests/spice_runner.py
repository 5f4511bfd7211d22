"""ngspice in batch for the tests' own decks."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

from hubris import models

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


def run_ngspice(deck, tmp_path, **values):
    """Run tests/cases/DECK with $-values substituted; return its `name = value` lines."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(pdk_root) / MODELS).is_file():
        pytest.fail("sky130A combined models are missing under $PDK_ROOT")

    try:
        correction = models.corrected_path()
    except models.ModelError as error:
        pytest.fail(str(error))

    text = Template((CASES / deck).read_text()).substitute(PDK_ROOT=pdk_root,
                                                          XHIGH_PO=correction, **values)
    (tmp_path / deck).write_text(text)
    (tmp_path / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{run.stdout}{run.stderr}")

    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, run.stdout + run.stderr


def render_netlists(out, source=ROOT):
    """Every netlist and bench include that hubris.netlist writes, rendered from the tree at source."""
    done = subprocess.run([sys.executable, "-m", "hubris.netlist", "--out", str(out)],
                          cwd=source, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        pytest.fail(f"hubris.netlist in {source} exited with {done.returncode}:\n{done.stderr}")
    return Path(out)
