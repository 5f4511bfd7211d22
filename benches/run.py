#!/usr/bin/env python3
"""Run one bench in signoff's command mode, with the corrected xhigh_po model read before the kit.

signoff runs this file with the system python3, so it imports nothing from hubris: the path of
the correction and the reading of a .lib section are written here again, beside hubris.models.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "models" / "res_xhigh_po.spice"
WRAPPER = re.compile(r"^\s*\.subckt\s+(sky130_fd_pr__res_xhigh_po_\d+p\d+)\b", re.I)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|\berror:|simulation\(s\) aborted|timestep too small"
                   r"|no such command|unable to open|could not find|^\s*undefined parameter"
                   r"|too (few|many) parameters|cannot open", re.I)
FAILED_MEASURE = re.compile(r"failed!|^\s*\w+\s*=\s*failed\b", re.I)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"


class BenchError(RuntimeError):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the runner takes its inputs from signoff")
    return Path(value).resolve()


# The deck

def assemble(bench, header, netlist, model=MODEL):
    """The deck's text: title, the correction, signoff's header and netlist, then the bench."""
    try:
        lines = Path(bench).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise BenchError(f"{bench}: {error.strerror}") from None
    if not lines or not lines[0].strip():
        raise BenchError(f"{bench}: no title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    for number, line in enumerate(body, start=2):
        # signoff's header loads the corner's models; a bench that loads its own would
        # bring the stock xhigh_po back in front of the correction's users
        include = INCLUDE.match(line)
        if include and include[1].lower() == "lib":
            raise BenchError(f"{bench}:{number}: the bench loads a model library itself: {line.strip()}")
    return "\n".join([lines[0], f".include {model}", f".include {header}", f".include {netlist}",
                      *body, ".end"]) + "\n"


def _section(path, name):
    text = path.read_text(encoding="utf-8", errors="replace")
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise BenchError(f"{path}: no .lib section {name}")
    return match[1].splitlines()


def _resolve(word, folder):
    path = Path(word.strip("\"'"))
    if path.is_absolute():
        return path
    return folder / path


def first_definitions(deck, read=None):
    """{xhigh_po wrapper: the file of its first definition}, read in the order ngspice reads.

    Every file that the deck reads is added to the set read, when one is given.
    """
    found, seen = {}, set()

    def walk(lines, folder, source, depth):
        if depth > 20:
            raise BenchError(f"{source}: includes nest deeper than 20")
        for line in lines:
            wrapper = WRAPPER.match(line)
            if wrapper:
                found.setdefault(wrapper[1].lower(), source)
                continue
            include = INCLUDE.match(line)
            if not include:
                continue
            path = _resolve(include[2], folder)
            if not path.is_file():
                raise BenchError(f"{source}: {line.strip()}: no such file")
            if read is not None:
                read.add(path.resolve())
            if include[1].lower() == "lib":
                if not include[3]:
                    raise BenchError(f"{source}: {line.strip()}: .lib without a section")
                walk(_section(path, include[3]), path.parent, path, depth + 1)
            elif path.resolve() not in seen:
                seen.add(path.resolve())
                walk(path.read_text(encoding="utf-8", errors="replace").splitlines(),
                     path.parent, path, depth + 1)

    deck = Path(deck)
    walk(deck.read_text(encoding="utf-8").splitlines(), deck.parent, deck, 0)
    return found


def check_order(deck, model=MODEL):
    """Fail unless every xhigh_po wrapper that the deck reads is first defined by the correction."""
    read = set()
    found = first_definitions(deck, read)
    model = Path(model).resolve()
    # A correction read after the kit defines nothing first, so the files read tell
    # a missing correction from a late one
    if model not in read:
        raise BenchError(f"{deck}: the corrected xhigh_po model {model} is not read")
    early = {name: source for name, source in found.items() if Path(source).resolve() != model}
    if early:
        name, source = sorted(early.items())[0]
        raise BenchError(f"{deck}: {name} is first defined in {source}, before the correction, "
                         "so ngspice would keep the kit's body without its tc1, tc2 and noise")
    if not found:
        raise BenchError(f"{deck}: the corrected xhigh_po model {model} defines no wrapper")


# The log

def problems(log):
    """Error lines and failed measures of an ngspice log."""
    return [line.strip() for line in log.splitlines()
            if ERROR.search(line) or FAILED_MEASURE.search(line)]


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            if math.isfinite(value):
                found[match[1]] = value
    return found


def run(bench, post=None, expect=(), ngspice="ngspice"):
    folder = _environment("SIGNOFF_DIR")
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; make models writes it")
    executable = shutil.which(ngspice)
    if executable is None:
        raise BenchError(f"{ngspice} is not on PATH")

    deck = folder / "run.sp"
    deck.write_text(assemble(bench, header, netlist), encoding="utf-8")
    check_order(deck)

    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run([executable, "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log, encoding="utf-8")
    sys.stdout.write(log)
    sys.stdout.flush()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    found = problems(log)
    if found:
        raise BenchError(f"ngspice printed {len(found)} error or failed-measure lines, first: {found[0]}")

    printed = figures(done.stdout)
    if post:
        script = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT,
                                env={**environment, "SIGNOFF_DIR": str(folder)},
                                capture_output=True, text=True)
        (folder / "post.log").write_text(script.stdout, encoding="utf-8")
        sys.stdout.write(script.stdout)
        sys.stdout.flush()
        sys.stderr.write(script.stderr)
        if script.returncode != 0:
            raise BenchError(f"{post} exited with {script.returncode}")
        printed |= figures(script.stdout)
    missing = [name for name in expect if name not in printed]
    if missing:
        raise BenchError(f"no figure printed for {', '.join(missing)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--post", help="post script run after ngspice, with SIGNOFF_DIR set")
    parser.add_argument("--expect", nargs="*", default=(), help="figures that must be printed")
    args = parser.parse_args(argv)
    try:
        run(args.bench, args.post, args.expect)
    except BenchError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
