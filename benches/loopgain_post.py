#!/usr/bin/env python3
"""Loop gains of the loopgain bench from its voltage and current returns."""

import cmath
import math
import os
import sys
from pathlib import Path

import oppoint

CHOPPER = {"1": "cha", "0": "chb"}
# The bench runs CHA high only, because the symmetric schematic reads the same in both
# states. The extracted cells will run both.
STATES = ("1",)
SETUPS = {"a": "unity feedback", "b": "integrator"}
INTEGRATOR = {"0": "code0", "16": "code16", "31": "code31", "32": "open"}
REFERENCE_CASE = "16"
# file stem of each run pair and the loops that it holds; B's CMFB loop is read with
# RZ high and RZ low only
RUNS = {"loop": ("a", "b"), "cmfb": ("cmfb",)}
CMFB_CASES = ("16", "32")
DC_HZ = 1.0
HIGH_HZ = 1e6
NO_CROSSING = (0.0, None)


class PostError(ValueError):
    pass


def read_returns(path):
    """Frequencies and the complex return of each loop from one wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    if not lines:
        raise PostError(f"{path}: empty")
    header = lines[0].split()
    if len(header) < 3 or header[0] != "frequency" or len(header) % 2 != 1:
        raise PostError(f"{path}: header is not frequency and pairs of columns: {lines[0]!r}")
    names = header[1::2]
    if header[2::2] != names:
        raise PostError(f"{path}: columns do not come in real and imaginary pairs")

    frequencies, returns = [], {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PostError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PostError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: not finite: {line.strip()!r}")
        frequencies.append(values[0])
        for index, name in enumerate(names):
            returns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequencies) < 2:
        raise PostError(f"{path}: fewer than two frequencies")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise PostError(f"{path}: frequencies do not rise")
    return frequencies, returns


def loop_gain(voltage_return, current_return):
    """Tian's combination of the two returns, T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    denominator = voltage_return + current_return + 2
    if denominator == 0:
        raise PostError("the two returns sum to -2, so the loop gain is undefined")
    return (voltage_return * current_return - 1) / denominator


def phases_deg(gains):
    """Phase along the sweep, unwrapped from its principal value at the first point."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    return phases


def falling_crossings(frequencies, gains):
    """Every point where |T| falls through 0 dB, with the phase margin there.

    The crossing is interpolated linearly in dB against log frequency, and the phase
    in the same way. The margin is 180 degrees plus the unwrapped phase.
    """
    if any(gain == 0 for gain in gains):
        raise PostError("a loop gain of exactly zero has no dB value")
    levels = [20 * math.log10(abs(gain)) for gain in gains]
    phases = phases_deg(gains)
    crossings = []
    for index in range(len(levels) - 1):
        above, below = levels[index], levels[index + 1]
        if above > 0 >= below:
            share = above / (above - below)
            low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
            f_hz = 10 ** (low + share * (high - low))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            crossings.append((f_hz, 180 + phase))
    return crossings


def below_unity(frequencies, gains, above_hz):
    """Whether |T| stays below 0 dB at every point above above_hz."""
    return all(abs(gain) < 1 for f_hz, gain in zip(frequencies, gains) if f_hz > above_hz)


def integrator_crossing(frequencies, gains, where):
    """The last falling crossing, once exactly one lies above 1 MHz.

    A loop that stays below 0 dB above 1 MHz has no unity-gain frequency there. It
    reads 0 MHz with no margin, which fails the row and never reads a low crossing.
    """
    crossings = falling_crossings(frequencies, gains)
    high = [crossing for crossing in crossings if crossing[0] > HIGH_HZ]
    if not high and below_unity(frequencies, gains, HIGH_HZ):
        return NO_CROSSING
    if len(high) != 1:
        found = ", ".join(f"{f_hz / 1e6:.3g} MHz" for f_hz, _ in crossings) or "none"
        raise PostError(f"{where}: {len(high)} falling 0 dB crossings above 1 MHz, not one "
                        f"(falling crossings: {found})")
    return crossings[-1]


def last_crossing(frequencies, gains, where):
    crossings = falling_crossings(frequencies, gains)
    if crossings:
        return crossings[-1]
    if below_unity(frequencies, gains, 0.0):
        return NO_CROSSING
    raise PostError(f"{where}: no falling 0 dB crossing, and the loop is above 0 dB")


def gain_at(frequencies, gains, f_hz, where):
    for frequency, gain in zip(frequencies, gains):
        if math.isclose(frequency, f_hz, rel_tol=1e-6):
            return 20 * math.log10(abs(gain))
    raise PostError(f"{where}: the sweep has no point at {f_hz:g} Hz")


def lowest(figures, prefix):
    """The least of the figures whose names start with prefix, or None if one is missing."""
    chosen = [value for name, value in figures.items() if name.startswith(prefix)]
    if not chosen:
        raise PostError(f"no figure starts with {prefix}")
    if any(value is None for value in chosen):
        return None
    return min(chosen)


def case_gains(folder, flag, case):
    """Frequencies and the loop gain of every loop of one case, from its run pairs."""
    found, gains = None, {}
    for stem, columns in RUNS.items():
        if stem == "cmfb" and case not in CMFB_CASES:
            continue
        voltage_path = folder / f"{stem}_v_{flag}_{case}"
        current_path = folder / f"{stem}_i_{flag}_{case}"
        frequencies, voltage = read_returns(voltage_path)
        current_frequencies, current = read_returns(current_path)
        if current_frequencies != frequencies or (found is not None and found != frequencies):
            raise PostError(f"{voltage_path} and {current_path} do not share their frequencies "
                            "with each other and the case's other runs")
        found = frequencies
        for name in columns:
            for path, table in ((voltage_path, voltage), (current_path, current)):
                if name not in table:
                    raise PostError(f"{path}: no column {name}")
            gains[name] = [loop_gain(v, i) for v, i in zip(voltage[name], current[name])]
    return found, gains


def check_points(folder, flag):
    """Output common mode and pair currents of both set-ups at each operating point of a state,
    and the list of what is off there."""
    found, problems = {}, []
    for case, name in INTEGRATOR.items():
        try:
            point = oppoint.read_point(folder / f"op_{flag}_{case}")
            for setup, words in SETUPS.items():
                figures, off = oppoint.judge(point, f"{words}, {name} {CHOPPER[flag]}",
                                             cm=f"{setup}_cm",
                                             pairs=(f"{setup}_pair_a", f"{setup}_pair_b"))
                for key, value in figures.items():
                    key = key.removeprefix(f"{setup}_")
                    found[f"op_{setup}_{key}_{name}_{CHOPPER[flag]}"] = value
                problems += off
        except oppoint.OpError as error:
            raise PostError(str(error)) from None
    return found, problems


def state_figures(folder, flag):
    """Figures of every loop in one chopper state.

    The unity-feedback loop (a) does not depend on B's state, so it is read from the
    code 16 runs. The integrator's loop (b) is read in every state of B, and its CMFB
    loop (cmfb) with RZ high at code 16 and with RZ low.
    """
    chopper = CHOPPER[flag]
    figures = {}
    frequencies, gains = case_gains(folder, flag, REFERENCE_CASE)
    where = f"unity loop {chopper}"
    figures[f"dc_gain_db_{chopper}"] = gain_at(frequencies, gains["a"], DC_HZ, where)
    f_hz, margin = integrator_crossing(frequencies, gains["a"], where)
    figures[f"unity_ugbw_mhz_{chopper}"] = f_hz / 1e6
    figures[f"unity_pm_deg_{chopper}"] = margin
    for case, name in INTEGRATOR.items():
        frequencies, gains = case_gains(folder, flag, case)
        f_hz, margin = integrator_crossing(frequencies, gains["b"], f"{name} {chopper}")
        figures[f"ugbw_mhz_{name}_{chopper}"] = f_hz / 1e6
        figures[f"pm_deg_{name}_{chopper}"] = margin

        if case not in CMFB_CASES:
            continue
        where = f"CMFB loop {name} {chopper}"
        figures[f"cmfb_dc_db_{name}_{chopper}"] = gain_at(frequencies, gains["cmfb"], DC_HZ, where)
        f_hz, margin = last_crossing(frequencies, gains["cmfb"], where)
        figures[f"cmfb_ugbw_mhz_{name}_{chopper}"] = f_hz / 1e6
        figures[f"cmfb_pm_deg_{name}_{chopper}"] = margin
    return figures


def figures(folder, flags=None, problems=None):
    """Every figure of the run; what is off at the operating points goes into problems.

    An operating point that is off is a failed row of its own (op_off = 1) rather than a
    void run, because signoff counts a void run as no catch of a planted fault.
    """
    folder = Path(folder)
    states, off = {}, []
    for flag in flags or STATES:
        points, found = check_points(folder, flag)
        states.update(points)
        off += found
        states.update(state_figures(folder, flag))
    if problems is not None:
        problems += off
    result = {name: lowest(states, f"{name}_")
              for name in ("dc_gain_db", "ugbw_mhz", "pm_deg", "cmfb_ugbw_mhz", "cmfb_pm_deg")}
    result["op_off"] = 1.0 if off else 0.0
    result["chopper_cha"] = 1.0 if "1" in (flags or STATES) else 0.0
    result["chopper_chb"] = 1.0 if "0" in (flags or STATES) else 0.0
    result.update(states)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopgain_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    problems = []
    try:
        result = figures(folder, problems=problems)
    except PostError as error:
        print(f"loopgain_post: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"loopgain_post: {problem}", file=sys.stderr)
    # a margin without a crossing is left unprinted, so its row has no value
    for name, value in result.items():
        if value is not None:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
