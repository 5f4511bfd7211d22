"""Corrected sky130_fd_pr__res_xhigh_po for ngspice: the body's tc1, tc2 and thermal noise restored."""

import argparse
import hashlib
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CORE = "sky130_fd_pr__res_xhigh_po"
CORE = "hubris__res_xhigh_po"
WIDTHS = {"0p35": "0.35", "0p69": "0.69", "1p41": "1.41", "2p85": "2.85", "5p73": "5.73"}
OUTPUT = Path("build/models/res_xhigh_po.spice")
ROOT = Path(__file__).resolve().parent.parent
ELEMENTS = ("rend1", "rend2", "xc0", "xc1", "rbody")
TEMPERATURE_TERMS = ("tc1", "tc2", "tnom")


class ModelError(RuntimeError):
    """The kit's xhigh_po text is missing or not what the correction was written for."""


@dataclass(frozen=True)
class KitModel:
    library: Path
    resistors: Path
    wrappers: Path
    header: str                 # the core's .subckt card, joined
    params: tuple               # (name, expression) of its .param block, in order
    elements: dict              # name -> card
    body: str                   # the body's resistance expression, without braces
    models: dict                # resbody and reshead -> {tc1, tc2, tnom}
    digest: str                 # sha256 of the core's and the wrappers' kit text


# Reading the kit

def _section_includes(library, section):
    text = library.read_text(encoding="utf-8")
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise ModelError(f"{library}: no .lib {section} section")
    return [library.parent / line.split()[1].strip("\"'")
            for line in match[1].splitlines() if line.lower().startswith(".include")]


def _one(paths, suffix, where):
    found = [path for path in paths if path.as_posix().endswith(suffix)]
    if len(found) != 1:
        raise ModelError(f"{where}: expected one include of {suffix}, found {len(found)}")
    if not found[0].is_file():
        raise ModelError(f"{found[0]}: not found")
    return found[0]


def _cards(lines):
    """SPICE cards with their + continuations joined and ; comments dropped."""
    cards = []
    for line in lines:
        text = line.split(";", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise ModelError(f"a continuation line opens the block: {line!r}")
            cards[-1] += " " + text[1:].strip()
        else:
            cards.append(text.strip())
    return cards


def _block(text, name, path):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.S | re.M | re.I)
    if not match:
        raise ModelError(f"{path}: no .subckt {name}")
    if len(re.findall(rf"^\.subckt\s+{re.escape(name)}\s", text, re.M | re.I)) != 1:
        raise ModelError(f"{path}: .subckt {name} is defined more than once")
    return match[0]


def _assignments(text):
    return re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", text)


def _model_terms(card, name, path):
    words = card.split(None, 3)
    if len(words) < 4 or words[0].lower() != ".model" or words[2].lower() != "r":
        raise ModelError(f"{path}: .model {name} is not a plain r model: {card!r}")
    terms = {key.lower(): value for key, value in _assignments(words[3])}
    if sorted(terms) != sorted(TEMPERATURE_TERMS):
        raise ModelError(f"{path}: .model {name} has {sorted(terms)}, expected tc1, tc2 and tnom only")
    return terms


def _library(pdk_root):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    library = Path(root) / LIBRARY
    if not library.is_file():
        raise ModelError(f"{library}: model library not found")
    return library


def read_kit(pdk_root=None, section="tt"):
    """The kit's xhigh_po core and its five width wrappers, checked against the form the correction expects."""
    library = _library(pdk_root)

    includes = _section_includes(library, section)
    resistors = _one(includes, "continuous/models_resistors.spice", library)
    rescap = _one(includes, "rescap/res_typical__cap_typical.spice", library)
    wrappers = _one([rescap.parent / line.split()[1].strip("\"'")
                     for line in rescap.read_text(encoding="utf-8").splitlines()
                     if line.lower().startswith(".include")],
                    "sky130_fd_pr__model__res.model.spice", rescap)

    core_text = _block(resistors.read_text(encoding="utf-8"), KIT_CORE, resistors)
    cards = _cards(core_text.splitlines())
    header, rest = cards[0], cards[1:]
    words = header.split()
    if [word.lower() for word in words[1:5]] != [KIT_CORE, "r0", "r1", "sub"]:
        raise ModelError(f"{resistors}: unexpected ports of {KIT_CORE}: {header!r}")
    if {key.lower() for key, _ in _assignments(" ".join(words[5:]))} != {"mult", "w", "l"}:
        raise ModelError(f"{resistors}: {KIT_CORE} takes other parameters than mult, w and l: {header!r}")

    params = tuple((key, value) for card in rest if card.lower().startswith(".param")
                   for key, value in _assignments(card[len(".param"):]))
    names = [key.lower() for key, _ in params]
    for needed in ("leff", "weff", "rhead", "rbody", "efac"):
        if needed not in names:
            raise ModelError(f"{resistors}: the .param block of {KIT_CORE} has no {needed}")

    elements = {card.split()[0].lower(): card for card in rest if not card.startswith(".")}
    if sorted(elements) != sorted(ELEMENTS):
        raise ModelError(f"{resistors}: {KIT_CORE} holds {sorted(elements)}, expected {sorted(ELEMENTS)}")
    for name, nodes in (("rend1", "r0 t1"), ("rend2", "t2 r1")):
        if not re.fullmatch(rf"{name}\s+{nodes}\s+reshead\s+r\s*=\s*\{{rhead\}}", elements[name], re.I):
            raise ModelError(f"{resistors}: head resistor changed: {elements[name]!r}")
    body = re.fullmatch(r"rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{(.*)\}", elements["rbody"], re.I | re.S)
    if not body:
        raise ModelError(f"{resistors}: the body line is not 'rbody t1 t2 resbody r = {{...}}': "
                         f"{elements['rbody'][:80]!r}")
    expression = body[1].strip()
    # The correction exists because the body depends on its own voltage, so ngspice makes
    # it a behavioural source. A body without v(t1,t2), or one that already carries the
    # temperature, is a kit that this file was not written for.
    if "v(t1,t2)" not in expression.replace(" ", "").lower():
        raise ModelError(f"{resistors}: the body no longer depends on v(t1,t2); the correction does not apply")
    if "temper" in expression.lower():
        raise ModelError(f"{resistors}: the body already uses temper; the correction would count it twice")
    if not expression.lower().startswith("rbody*"):
        raise ModelError(f"{resistors}: the body is no longer rbody times its coefficients")

    models = {}
    for card in rest:
        if card.lower().startswith(".model"):
            name = card.split()[1].lower()
            models[name] = _model_terms(card, name, resistors)
    if sorted(models) != ["resbody", "reshead"]:
        raise ModelError(f"{resistors}: {KIT_CORE} has models {sorted(models)}, expected resbody and reshead")

    wrapper_text = wrappers.read_text(encoding="utf-8")
    blocks = []
    for suffix, width in WIDTHS.items():
        name = f"{KIT_CORE}_{suffix}"
        block = _block(wrapper_text, name, wrappers)
        cards = _cards(block.splitlines())
        expected = [f".subckt {name} r0 r1 sub mult=1 l=1",
                    f"x0 r0 r1 sub {KIT_CORE} l=l w={width} mult=mult", f".ends {name}"]
        if [" ".join(card.split()).lower() for card in cards] != [line.lower() for line in expected]:
            raise ModelError(f"{wrappers}: wrapper {name} is not the plain call of {KIT_CORE} at w = {width}")
        blocks.append(block)

    digest = hashlib.sha256("\n".join([core_text, *blocks]).encode()).hexdigest()
    return KitModel(library, resistors, wrappers, header, params, elements, expression, models, digest)


# Writing the correction

def _scaled(expression):
    return expression.strip("{}'")


def render(kit):
    body, head = kit.models["resbody"], kit.models["reshead"]
    tc1, tc2, tnom = (_scaled(body[term]) for term in TEMPERATURE_TERMS)
    params = [f"+ {name} = {value}" for name, value in kit.params]
    params[0] = ".param " + params[0][2:]
    lines = [
        f"* Corrected {KIT_CORE} for ngspice 45",
        f"* Generated by hubris.models (make models) from {kit.resistors.name} and {kit.wrappers.name}",
        f"* of $PDK_ROOT/{Path(LIBRARY).parent}, kit text sha256 {kit.digest[:16]}. Do not edit.",
        "* ngspice makes the kit's body a behavioural source, which drops the tc1 and tc2 of",
        "* its model and its thermal noise. The body below carries both terms against temper,",
        "* and a twin resistor of the body's value, shorted by a 0 V source, has its noise",
        "* current put across the body by a CCCS, so no operating point moves. ngspice keeps",
        "* the first definition of a subcircuit, so this file must be read before the kit.",
        "",
        f".subckt {CORE} r0 r1 sub mult=1 w=1 l=1",
        *params,
        f"+ tc1_body = {{{tc1}}}",
        f"+ tc2_body = {{{tc2}}}",
        f"+ tnom_body = {{{tnom}}}",
        kit.elements["rend1"],
        kit.elements["rend2"],
        kit.elements["xc0"],
        kit.elements["xc1"],
        f"rbody t1 t2 resbody r = {{{kit.body}",
        "+ * (1 + tc1_body*(temper - tnom_body) + tc2_body*(temper - tnom_body)**2)}",
        "rtwin t2 twin resbody r = {rbody}",
        "vtwin twin t2 0",
        "ftwin t1 t2 vtwin 1",
        f".model resbody r tc1 = {body['tc1']} tc2 = {body['tc2']} tnom = {body['tnom']}",
        f".model reshead r tc1 = {head['tc1']} tc2 = {head['tc2']} tnom = {head['tnom']}",
        f".ends {CORE}",
    ]
    for suffix, width in WIDTHS.items():
        name = f"{KIT_CORE}_{suffix}"
        lines += ["", f".subckt {name} r0 r1 sub mult=1 l=1",
                  f"x0 r0 r1 sub {CORE} l=l w={width} mult=mult", f".ends {name}"]
    return "\n".join(lines) + "\n"


def corrected_path():
    """The built correction, which a deck must include before the kit's models."""
    path = ROOT / OUTPUT
    if not path.is_file():
        raise ModelError(f"{path} is missing; make models writes it")
    return path


def write(path=OUTPUT, pdk_root=None):
    kit = read_kit(pdk_root)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(kit), encoding="utf-8")
    return kit


# The kit's equations in Python

def _python(expression):
    text = expression.strip().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**").lower()
    return re.sub(r"\b(a?gauss)\s*\(", r"_gauss(", text, flags=re.I)


def evaluate(expression, scope):
    """A kit parameter expression at nominal process (every gauss term 0)."""
    names = {"max": max, "min": min, "sqrt": math.sqrt, "log": math.log, "exp": math.exp,
             "abs": abs, "tanh": math.tanh, "_gauss": lambda *args: 0.0}
    try:
        return float(eval(_python(expression), {"__builtins__": {}},  # noqa: S307
                          {**names, **{key.lower(): value for key, value in scope.items()}}))
    except (NameError, SyntaxError, TypeError, ZeroDivisionError, ValueError) as error:
        raise ModelError(f"cannot evaluate {expression!r}: {error}") from None


def kit_globals(pdk_root=None, process="tt"):
    """The kit's global parameters that xhigh_po reads, from the section's parameter files."""
    library = _library(pdk_root)
    includes = _section_includes(library, process)
    scope = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0,
             "process_mc_factor": 1.0, "mismatch_factor": 1.0}
    for path in includes:
        if "/parameters_" not in path.as_posix() and not path.name.startswith("models_global"):
            continue
        for card in _cards(path.read_text(encoding="utf-8").splitlines()):
            if card.lower().startswith(".param"):
                for key, value in re.findall(r"(\w+)\s*=\s*(.+?)(?=\s+\w+\s*=|$)", card[len(".param"):]):
                    try:
                        scope[key.lower()] = evaluate(value, scope)
                    except ModelError:
                        continue
    for needed in ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_polycd", "sw_poly_head_res"):
        if needed not in scope:
            raise ModelError(f"the {process} section sets no {needed}")
    return scope


def equation_ohm(kit, scope, w_um, l_um, temp_c):
    """Zero-bias resistance of one device from the kit's equations, heads and body with their own tc."""
    local = {**scope, "w": w_um, "l": l_um, "mult": 1.0}
    for name, value in kit.params:
        local[name.lower()] = evaluate(value, local)

    def factor(model):
        terms = {key: evaluate(value, local) for key, value in kit.models[model].items()}
        rise = temp_c - terms["tnom"]
        return 1 + terms["tc1"] * rise + terms["tc2"] * rise ** 2

    return 2 * local["rhead"] * factor("reshead") + local["rbody"] * factor("resbody")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        kit = write(args.out)
    except (ModelError, OSError) as error:
        print(f"models: {error}", file=sys.stderr)
        return 1
    print(f"models: wrote {args.out} from {kit.resistors} (sha256 {kit.digest[:16]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
