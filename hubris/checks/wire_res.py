"""Wire-resistance check of the gain network: placer routes against Magic's rc extraction.

Each tap line and link is measured as the effective resistance between its two ends over the
wire resistors of its net. The limit is the larger of 20 % of the model and 0.5 ohm, which is
how we read "fails past 20 % or 0.5 ohm": a route fails only when its error is past both. A
route that cannot be measured fails too.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import yaml

RES_MODEL = "sky130_fd_pr__res_xhigh_po_5p73"
NFET_MODEL = "sky130_fd_pr__nfet_01v8"
REL_LIMIT = 0.20
ABS_LIMIT = 0.5


class CheckError(ValueError):
    """An input the check cannot read."""


class RouteError(ValueError):
    """A route the check cannot measure."""


def net_of(node):
    return node.split("__", 1)[0]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: bad value {text!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: bad value {text!r}")
    return value


@dataclass
class Extraction:
    name: str = ""
    ports: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    nfets: list = field(default_factory=list)
    wires: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    links: dict = field(default_factory=dict)

    def reaches(self, start, target, barred):
        """Whether net `start` reaches net `target` over resistor devices, avoiding `barred`."""
        seen, stack = {start}, [start]
        while stack:
            net = stack.pop()
            if net == target:
                return True
            for other in self.links.get(net, ()):
                if other != barred and other not in seen:
                    seen.add(other)
                    stack.append(other)
        return False


def _device(tokens, where, extraction):
    if len(tokens) > 4 and tokens[4] == RES_MODEL:
        ends = tokens[1:3]
        extraction.resistors.append(tuple(ends))
        nets = [net_of(node) for node in ends]
        if nets[0] != nets[1]:
            extraction.links.setdefault(nets[0], set()).add(nets[1])
            extraction.links.setdefault(nets[1], set()).add(nets[0])
        nodes, params = tokens[1:4], tokens[5:]
    elif len(tokens) > 5 and tokens[5] == NFET_MODEL:
        extraction.nfets.append(tuple(tokens[1:4]))
        nodes, params = tokens[1:5], tokens[6:]
    else:
        raise CheckError(f"{where}: {tokens[0]} is neither {RES_MODEL} nor {NFET_MODEL}")
    for param in params:
        key, sign, value = param.partition("=")
        if not key or not sign:
            raise CheckError(f"{where}: bad parameter {param!r}")
        number(value, where)
    extraction.nets.update(net_of(node) for node in nodes)


def parse(path):
    """Read Magic's flat rc netlist; any line it does not expect is an error."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: unreadable: {error}") from None

    # join continuation lines
    statements = []
    for count, raw in enumerate(lines, 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise CheckError(f"{path}:{count}: continuation of nothing")
            statements[-1][1].extend(text[1:].split())
        else:
            statements.append((count, text.split()))

    extraction = Extraction()
    state = "before"
    for count, tokens in statements:
        where = f"{path}:{count}"
        head = tokens[0]
        if head.lower() == ".subckt":
            if state != "before" or len(tokens) < 2:
                raise CheckError(f"{where}: unexpected .subckt")
            extraction.name, extraction.ports = tokens[1], tokens[2:]
            state = "inside"
        elif head.lower() == ".ends":
            if state != "inside":
                raise CheckError(f"{where}: .ends without .subckt")
            state = "after"
        elif state != "inside":
            raise CheckError(f"{where}: {head} outside the subcircuit")
        elif head.startswith(("Rw", "Cw")):
            if len(tokens) != 4:
                raise CheckError(f"{where}: {head} needs two nodes and a value")
            value = number(tokens[3], where)
            first, second = tokens[1:3]
            extraction.nets.update((net_of(first), net_of(second)))
            if head[0] == "R":
                if value <= 0:
                    raise CheckError(f"{where}: {head} of {value} ohm")
                if net_of(first) != net_of(second):
                    raise CheckError(f"{where}: {head} joins nets {net_of(first)} and "
                                     f"{net_of(second)}")
                extraction.wires.setdefault(net_of(first), []).append((first, second, value))
        elif head.startswith("X"):
            _device(tokens, where, extraction)
        else:
            raise CheckError(f"{where}: unexpected line {' '.join(tokens)[:60]!r}")
    if state != "after":
        raise CheckError(f"{path}: no complete .subckt ... .ends")
    return extraction


def chain_groups(extraction, net, anchor):
    """Resistor terminals on `net`: those toward `anchor` (upper) and the others (lower)."""
    upper, lower = set(), set()
    for first, second in extraction.resistors:
        for node, other in ((first, second), (second, first)):
            if net_of(node) == net and net_of(other) != net:
                toward = extraction.reaches(net_of(other), anchor, net)
                (upper if toward else lower).add(node)
    return upper, lower


def route_ends(extraction, route):
    net = route["net"]
    if net not in extraction.nets:
        raise RouteError(f"net {net} is absent from the extraction")
    upper, lower = chain_groups(extraction, net, route["anchor"])
    if route["kind"] == "link":
        ends = {"upper": upper, "lower": lower}
    else:
        switch = {node for drain, gate, source in extraction.nfets
                  if net_of(gate) == route["gate"]
                  for node in (drain, source) if net_of(node) == net}
        landing = route["landing"]
        ends = {landing: upper if landing == "upper" else lower, f"{route['gate']} switch": switch}
    for label, nodes in ends.items():
        if not nodes:
            raise RouteError(f"no {label} end on {net}")
    return tuple(ends.values())


def resistance(wires, one, other):
    """Effective resistance between node sets `one` and `other`, each shorted, over `wires`."""
    shared = one & other
    if shared:
        raise RouteError(f"both ends hold {sorted(shared)[0]}")

    # ends are nodes 0 and 1
    index = {node: 0 for node in one} | {node: 1 for node in other}
    size = 2
    for first, second, _ in wires:
        for node in (first, second):
            if node not in index:
                index[node] = size
                size += 1
    neighbours = [[] for _ in range(size)]
    for first, second, _ in wires:
        neighbours[index[first]].append(index[second])
        neighbours[index[second]].append(index[first])

    # island of end 0
    seen, stack = {0}, [0]
    while stack:
        for other_node in neighbours[stack.pop()]:
            if other_node not in seen:
                seen.add(other_node)
                stack.append(other_node)
    if 1 not in seen:
        raise RouteError("no wire path between the ends")
    position = {node: place for place, node in enumerate(sorted(seen))}

    laplacian = np.zeros((len(position), len(position)))
    for first, second, ohm in wires:
        i, j = index[first], index[second]
        if i == j or i not in position:
            continue
        i, j = position[i], position[j]
        laplacian[i, i] += 1 / ohm
        laplacian[j, j] += 1 / ohm
        laplacian[i, j] -= 1 / ohm
        laplacian[j, i] -= 1 / ohm

    # end 0 at 1 V, end 1 at 0 V
    volts = np.zeros(len(position))
    volts[0] = 1.0
    if len(position) > 2:
        volts[2:] = np.linalg.solve(laplacian[2:, 2:], -laplacian[2:, 0])
    return 1.0 / (laplacian[0] @ volts)


@dataclass
class Result:
    name: str
    model: float
    extracted: float = None
    problem: str = ""

    @property
    def limit(self):
        return max(REL_LIMIT * self.model, ABS_LIMIT)

    @property
    def error(self):
        return None if self.extracted is None else self.extracted - self.model

    @property
    def usage(self):
        """Error as a fraction of the limit; a route without a measurement is worst."""
        return math.inf if self.extracted is None else abs(self.error) / self.limit

    @property
    def passed(self):
        return self.usage <= 1.0


def load_routes(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    try:
        data = yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: not YAML: {error}") from None
    routes = data.get("routes") if isinstance(data, dict) else None
    if not isinstance(routes, list) or not routes:
        raise CheckError(f"{path}: no routes")
    names = set()
    for route in routes:
        if not isinstance(route, dict):
            raise CheckError(f"{path}: route {route!r} is not a mapping")
        keys = ["name", "net", "kind", "ohm", "anchor"]
        if route.get("kind") == "tap":
            keys += ["landing", "gate"]
        missing = [key for key in keys if key not in route]
        if missing:
            raise CheckError(f"{path}: route {route.get('name')} lacks {', '.join(missing)}")
        name = route["name"]
        ohm = route["ohm"]
        if route["kind"] not in ("link", "tap"):
            raise CheckError(f"{path}: {name}: kind {route['kind']!r}")
        if route["kind"] == "tap" and route["landing"] not in ("upper", "lower"):
            raise CheckError(f"{path}: {name}: landing {route['landing']!r}")
        if isinstance(ohm, bool) or not isinstance(ohm, (int, float)) or not 0 < ohm < math.inf:
            raise CheckError(f"{path}: {name}: ohm {ohm!r}")
        if name in names:
            raise CheckError(f"{path}: route {name} given twice")
        names.add(name)
    return routes


def check(routes_path, extracted_path):
    routes = load_routes(routes_path)
    extraction = parse(extracted_path)
    results = []
    for route in routes:
        result = Result(route["name"], float(route["ohm"]))
        try:
            one, other = route_ends(extraction, route)
            result.extracted = resistance(extraction.wires.get(route["net"], []), one, other)
        except RouteError as error:
            result.problem = str(error)
        results.append(result)
    return results


def worst(results):
    return max(results, key=lambda result: result.usage)


def line(result):
    verdict = "pass" if result.passed else "FAIL"
    if result.extracted is None:
        return f"{result.name:<12} model {result.model:7.3f}  {verdict}: {result.problem}"
    percent = 100 * result.error / result.model
    return (f"{result.name:<12} model {result.model:7.3f}  extracted {result.extracted:7.3f}  "
            f"error {result.error:+7.3f} ({percent:+6.1f} %)  {verdict}")


def summary(results):
    passed = sum(result.passed for result in results)
    bad = worst(results)
    text = f"{len(results)} routes, {passed} pass, {len(results) - passed} fail; worst {bad.name}"
    if bad.extracted is None:
        return f"{text} ({bad.problem})"
    return f"{text} ({bad.error:+.3f} ohm against a limit of {bad.limit:.3f} ohm)"


def markdown(results, routes_path, extracted_path):
    rows = ["| Route | Model (ohm) | Extracted (ohm) | Error (ohm) | Limit (ohm) | Result |",
            "|---|---:|---:|---:|---:|---|"]
    for result in results:
        verdict = "pass" if result.passed else "**fail**"
        if result.extracted is None:
            rows.append(f"| {result.name} | {result.model:.3f} | | | {result.limit:.3f} "
                        f"| **fail**: {result.problem} |")
        else:
            rows.append(f"| {result.name} | {result.model:.3f} | {result.extracted:.3f} "
                        f"| {result.error:+.3f} | {result.limit:.3f} | {verdict} |")
    return "\n".join([
        "# Wire resistance of the gain network",
        "",
        f"Each route of `{routes_path}` is measured in `{extracted_path}` over the wire "
        "resistors of its own net. A route fails when its error exceeds 20 % of the model "
        "or 0.5 ohm, whichever is larger.",
        "",
        summary(results) + ".",
        "",
        *rows,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare route resistances with the extraction.")
    parser.add_argument("--routes", default="build/layout/gain_network.routes.yaml")
    parser.add_argument("--extracted", default="build/extracted/gain_network.spice")
    parser.add_argument("--out", default="build/layout/wire_res.md")
    args = parser.parse_args(argv)
    try:
        results = check(args.routes, args.extracted)
    except CheckError as error:
        # drop an old report so that it cannot be taken for this run
        Path(args.out).unlink(missing_ok=True)
        print(f"wire_res: {error}", file=sys.stderr)
        return 2
    for result in results:
        print(line(result))
    print(summary(results))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(results, args.routes, args.extracted))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
