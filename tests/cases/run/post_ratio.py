"""Divider ratio from the run's log."""

import os
import re
from pathlib import Path

log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
ratio = float(re.search(r"^ratio = (\S+)", log, re.M)[1])
print(f"divider_ratio = {ratio:.6f}")
