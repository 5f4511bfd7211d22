"""Load spec/ct_integrator.yaml and check it against the sign-off limits.

The YAML is the sizing tool's copy of the specification; the TOML under
signoff/ is the sign-off copy. load_spec() reads both and raises SpecError
unless their corners, rows and limits agree exactly. Numbers compare as
numbers (70 == 70.0, 70 != 70.01); a key absent from one file and present
in the other is a difference, except that a missing `stretch` is false.
Row `corners` left out means every corner.

    python -m hubris.spec    # from the repository root; exit 0 or 1
"""

import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml


class SpecError(ValueError):
    """The specification files are missing, garbled or disagree."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    cell: str | None
    min: float | None
    max: float | None
    unit: str
    samples: int | None
    corners: tuple[str, ...] | None  # None: every corner
    stretch: bool
    statistic: str | None


@dataclass(frozen=True)
class Spec:
    block: str
    process: str
    supply_v: float
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def row(self, name):
        return next(r for r in self.rows if r.name == name)


NUM, INT = "number", "integer"
# Known keys and their types; a key marked required must be present.
YAML_TOP = {"block": str, "process": str, "models": str, "devices": dict,
            "supply_v": NUM, "sample_hz": NUM, "chop_hz": NUM, "gain": dict,
            "corners": list, "rows": list}
YAML_TOP_REQUIRED = ("block", "process", "supply_v", "corners", "rows")
YAML_CORNER = {"name": str, "process": str, "temp_c": NUM}
TOML_TOP = {"kind": str, "kit": str, "corner": list, "spec": list}
TOML_CORNER = {"name": str, "process": str, "vdd": NUM, "temp": NUM}
ROW = {"name": str, "figure": str, "cell": str, "min": NUM, "max": NUM,
       "unit": str, "samples": INT, "corners": list, "stretch": bool,
       "statistic": str}
ROW_REQUIRED = ("name", "figure", "unit")
TOML_ROW = ROW | {"about": str, "reason": str}  # notes with no YAML twin
COMPARED = ("figure", "cell", "min", "max", "unit", "samples", "corners",
            "stretch", "statistic")


def _type_ok(value, kind):
    if kind == NUM:
        return isinstance(value, (int, float)) and not isinstance(value, bool)
    if kind == INT:
        return isinstance(value, int) and not isinstance(value, bool)
    return isinstance(value, kind)


def _check_keys(path, where, table, known, required):
    """Refuse unknown, missing and mistyped keys of one mapping."""
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {where} must be a mapping")
    for key, value in table.items():
        if key not in known:
            raise SpecError(f"{path}: {where}: unknown key {key!r}")
        kind = known[key]
        name = kind if isinstance(kind, str) else kind.__name__
        if not _type_ok(value, kind):
            raise SpecError(f"{path}: {where}.{key} must be a {name}, "
                            f"not {value!r}")
    for key in required:
        if key not in table:
            raise SpecError(f"{path}: {where}: missing key {key!r}")


def _named(path, where, items, known, required):
    """Check a list of named tables; return them by name, in order."""
    out = {}
    for i, item in enumerate(items):
        label = (f"{where}[{item['name']}]" if isinstance(item, dict)
                 and isinstance(item.get("name"), str) else f"{where}[{i}]")
        _check_keys(path, label, item, known, required)
        if item["name"] in out:
            raise SpecError(f"{path}: {where}: duplicate name {item['name']!r}")
        out[item["name"]] = item
    return out


class _Loader(yaml.SafeLoader):
    """SafeLoader that also reads 6.144e6 as a float (YAML 1.2 style)."""


_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:\d[\d_]*)?\.?\d+[eE][-+]?\d+$"),
    list("-+0123456789."))


def _read(path, parse):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as exc:
        raise SpecError(f"{path}: cannot read: {exc.strerror or exc}") from exc
    try:
        return parse(text)
    except (yaml.YAMLError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"{path}: garbled: {exc}") from exc


def _check_rows(path, rows, corner_names):
    for name, row in rows.items():
        if row.get("samples", 1) < 1:
            raise SpecError(f"{path}: rows[{name}].samples must be >= 1")
        if "min" in row and "max" in row and row["min"] > row["max"]:
            raise SpecError(f"{path}: rows[{name}]: min above max")
        for c in row.get("corners", []):
            if not isinstance(c, str) or c not in corner_names:
                raise SpecError(f"{path}: rows[{name}].corners: "
                                f"unknown corner {c!r}")


def _only_in(what, a, a_path, b, b_path):
    for name in a:
        if name not in b:
            raise SpecError(f"{what} {name!r} is in {a_path} "
                            f"but not in {b_path}")


def load_spec(yaml_path="spec/ct_integrator.yaml",
              toml_path="signoff/ct_integrator.limits.toml"):
    """Load the YAML spec, check it against the TOML limits, return a Spec."""
    yp, tp = str(yaml_path), str(toml_path)
    doc = _read(yp, lambda t: yaml.load(t, Loader=_Loader))
    lim = _read(tp, tomllib.loads)

    _check_keys(yp, "top level", doc, YAML_TOP, YAML_TOP_REQUIRED)
    _check_keys(tp, "top level", lim, TOML_TOP, ("corner", "spec"))
    y_corners = _named(yp, "corners", doc["corners"], YAML_CORNER,
                       tuple(YAML_CORNER))
    t_corners = _named(tp, "corner", lim["corner"], TOML_CORNER,
                       tuple(TOML_CORNER))
    y_rows = _named(yp, "rows", doc["rows"], ROW, ROW_REQUIRED)
    t_rows = _named(tp, "spec", lim["spec"], TOML_ROW, ROW_REQUIRED)
    _check_rows(yp, y_rows, y_corners)
    _check_rows(tp, t_rows, t_corners)

    _only_in("corner", y_corners, yp, t_corners, tp)
    _only_in("corner", t_corners, tp, y_corners, yp)
    for name, yc in y_corners.items():
        tc = t_corners[name]
        if yc["process"] != tc["process"]:
            raise SpecError(f"corner {name!r}: process {yc['process']!r} in "
                            f"{yp} but {tc['process']!r} in {tp}")
        if yc["temp_c"] != tc["temp"]:
            raise SpecError(f"corner {name!r}: temp_c {yc['temp_c']!r} in "
                            f"{yp} but temp {tc['temp']!r} in {tp}")
        if tc["vdd"] != doc["supply_v"]:
            raise SpecError(f"corner {name!r}: vdd {tc['vdd']!r} in {tp} "
                            f"but supply_v {doc['supply_v']!r} in {yp}")

    _only_in("row", y_rows, yp, t_rows, tp)
    _only_in("row", t_rows, tp, y_rows, yp)
    for name, yr in y_rows.items():
        tr = t_rows[name]
        for key in COMPARED:
            absent = False if key == "stretch" else None
            a, b = yr.get(key, absent), tr.get(key, absent)
            if a != b:
                a, b = ("absent" if v is None else repr(v) for v in (a, b))
                raise SpecError(f"row {name!r}: {key} is {a} in {yp} "
                                f"but {b} in {tp}")

    corners = tuple(Corner(n, c["process"], c["temp_c"], doc["supply_v"])
                    for n, c in y_corners.items())
    rows = tuple(
        Row(name=n, figure=r["figure"], cell=r.get("cell"), min=r.get("min"),
            max=r.get("max"), unit=r["unit"], samples=r.get("samples"),
            corners=tuple(r["corners"]) if "corners" in r else None,
            stretch=r.get("stretch", False), statistic=r.get("statistic"))
        for n, r in y_rows.items())
    return Spec(doc["block"], doc["process"], doc["supply_v"], corners, rows)


def _limits(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} .. {row.max:g}"
    if row.min is not None:
        return f">= {row.min:g}"
    if row.max is not None:
        return f"<= {row.max:g}"
    return "(no limit)"


def main():
    try:
        spec = load_spec()
    except SpecError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for row in spec.rows:
        print(f"{row.name:<16} {_limits(row):<14} {row.unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
