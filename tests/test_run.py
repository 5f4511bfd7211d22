import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path
from string import Template

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "run.py"
spec = importlib.util.spec_from_file_location("bench_run", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KIT = PDK_ROOT / "sky130A" / "libs.tech" / "combined"


@pytest.fixture(autouse=True)
def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


def case(tmp_path, name):
    """Copy tests/cases/NAME into tmp_path with $PDK_ROOT filled in."""
    text = Template((CASES / name).read_text()).substitute(PDK_ROOT=PDK_ROOT)
    path = tmp_path / Path(name).name
    path.write_text(text)
    return path


def deck(tmp_path, *lines):
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(["order test", *lines, ".end"]) + "\n")
    return path


def run_bench(bench, environment, *options):
    return subprocess.run([sys.executable, str(RUNNER), str(bench), *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


@pytest.fixture
def signoff(tmp_path):
    """An environment as signoff's command mode gives it, with a header that loads no kit."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not runner.MODEL.is_file():
        pytest.fail(f"{runner.MODEL} is missing; make models writes it")
    folder = tmp_path / "signoff"
    folder.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    environment.update(SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(CASES / "run" / "plain_header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "run" / "netlist.spice"))
    return environment


# A good run

def test_corrected_xhigh_po_at_125c(tmp_path, signoff):
    if not (KIT / "sky130.lib.spice").is_file():
        pytest.fail("sky130A combined models are missing under $PDK_ROOT")
    signoff["SIGNOFF_HEADER"] = str(case(tmp_path, "run/kit_header.spice"))
    done = run_bench(case(tmp_path, "run_xhigh_po.sp"), signoff, "--expect", "r_device")
    assert done.returncode == 0, done.stdout + done.stderr

    # The stock kit reads 255.7 ohm here, because ngspice drops its tc1 and tc2.
    resistance = runner.figures(done.stdout)["r_device"]
    assert resistance == pytest.approx(209.1, abs=0.5)

    folder = Path(signoff["SIGNOFF_DIR"])
    lines = (folder / "run.sp").read_text().splitlines()
    assert lines[0].startswith("sky130_fd_pr__res_xhigh_po_5p73 resistance")
    includes = [line for line in lines if runner.INCLUDE.match(line)]
    assert includes[:3] == [f".include {runner.MODEL}", f".include {signoff['SIGNOFF_HEADER']}",
                            f".include {signoff['SIGNOFF_NETLIST']}"]
    first = runner.first_definitions(folder / "run.sp")
    assert first["sky130_fd_pr__res_xhigh_po_5p73"] == runner.MODEL

    log = (folder / "run.log").read_text()
    assert "r_device = " in log
    assert log in done.stdout
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


# Model order

def test_bench_with_own_lib_is_refused(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_own_lib.sp"), signoff)
    assert done.returncode == 1
    assert "loads a model library itself" in done.stderr
    assert not (Path(signoff["SIGNOFF_DIR"]) / "run.log").exists()


def test_correction_before_kit_passes(tmp_path):
    path = deck(tmp_path, f".include {runner.MODEL}", f".lib {KIT / 'sky130.lib.spice'} tt")
    runner.check_order(path)
    first = runner.first_definitions(path)
    assert len(first) == 5
    assert set(first.values()) == {runner.MODEL}


def test_kit_lib_before_correction_fails(tmp_path):
    path = deck(tmp_path, f".lib {KIT / 'sky130.lib.spice'} tt", f".include {runner.MODEL}")
    with pytest.raises(runner.BenchError, match="before the correction"):
        runner.check_order(path)


def test_kit_include_before_correction_fails(tmp_path):
    kit_wrappers = KIT / "rescap" / "sky130_fd_pr__model__res.model.spice"
    path = deck(tmp_path, f".include {kit_wrappers}", f".include {runner.MODEL}")
    with pytest.raises(runner.BenchError, match="sky130_fd_pr__res_xhigh_po_0p35 is first defined in"):
        runner.check_order(path)


def test_kit_before_correction_through_nested_include_fails(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text(f".lib {KIT / 'sky130.lib.spice'} tt\n")
    path = deck(tmp_path, ".include models.spice", f".include {runner.MODEL}")
    with pytest.raises(runner.BenchError, match="before the correction"):
        runner.check_order(path)


def test_deck_without_correction_fails(tmp_path):
    path = deck(tmp_path, f".lib {KIT / 'sky130.lib.spice'} tt")
    with pytest.raises(runner.BenchError, match="is not read"):
        runner.check_order(path)


def test_correction_without_wrappers_fails(tmp_path):
    correction = tmp_path / "empty_correction.spice"
    correction.write_text("* no wrappers\n")
    path = deck(tmp_path, f".include {correction}")
    with pytest.raises(runner.BenchError, match="defines no wrapper"):
        runner.check_order(path, model=correction)


def test_unknown_lib_section_fails(tmp_path):
    path = deck(tmp_path, f".include {runner.MODEL}", f".lib {KIT / 'sky130.lib.spice'} nokit")
    with pytest.raises(runner.BenchError, match="no .lib section nokit"):
        runner.check_order(path)


def test_lib_without_section_fails(tmp_path):
    path = deck(tmp_path, f".include {runner.MODEL}", f".lib {KIT / 'sky130.lib.spice'}")
    with pytest.raises(runner.BenchError, match="without a section"):
        runner.check_order(path)


# ngspice failures

def test_unknown_subcircuit_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_unknown_cell.sp"), signoff)
    assert done.returncode == 1
    assert "unknown subckt" in done.stdout
    assert "run.py: ngspice" in done.stderr


def test_error_line_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_no_vector.sp"), signoff)
    assert done.returncode == 1
    assert 'first: Error: RHS "nosuchvector" invalid' in done.stderr


def test_failed_measure_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_failed_measure.sp"), signoff)
    assert done.returncode == 1
    assert "failed-measure" in done.stderr
    assert "t_cross" in done.stderr


def test_ngspice_exit_code_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_exit_code.sp"), signoff)
    assert done.returncode == 1
    assert "ngspice exited with 3" in done.stderr
    assert (Path(signoff["SIGNOFF_DIR"]) / "run.log").is_file()


# Figures and post scripts

def test_missing_figure_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_divider.sp"), signoff, "--expect", "ratio", "nosuchfigure")
    assert done.returncode == 1
    assert "no figure printed for nosuchfigure" in done.stderr
    assert "ratio = 5.0" in done.stdout


def test_post_figure_satisfies_expect(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_divider.sp"), signoff,
                     "--post", "tests/cases/run/post_ratio.py", "--expect", "ratio", "divider_ratio")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "divider_ratio = 0.500000" in done.stdout
    post_log = (Path(signoff["SIGNOFF_DIR"]) / "post.log").read_text()
    assert post_log == "divider_ratio = 0.500000\n"


def test_failing_post_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_divider.sp"), signoff,
                     "--post", "tests/cases/run/post_fail.py", "--expect", "divider_ratio")
    assert done.returncode == 1
    assert "post_fail.py exited with 1" in done.stderr
    assert "no usable ratio" in done.stderr
    assert (Path(signoff["SIGNOFF_DIR"]) / "post.log").read_text() == "divider_ratio = 0.5\n"


# Missing inputs

@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_unset_input_fails(tmp_path, signoff, name):
    del signoff[name]
    done = run_bench(case(tmp_path, "run_divider.sp"), signoff)
    assert done.returncode == 1
    assert f"{name} is not set" in done.stderr


def test_missing_bench_fails(tmp_path, signoff):
    done = run_bench(tmp_path / "absent.sp", signoff)
    assert done.returncode == 1
    assert "absent.sp: No such file or directory" in done.stderr


def test_bench_without_title_fails(tmp_path, signoff):
    done = run_bench(case(tmp_path, "run_no_title.sp"), signoff)
    assert done.returncode == 1
    assert "no title line" in done.stderr


def test_empty_bench_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(runner.BenchError, match="no title line"):
        runner.assemble(empty, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_missing_header_fails(tmp_path, signoff):
    signoff["SIGNOFF_HEADER"] = str(tmp_path / "absent_header.spice")
    done = run_bench(case(tmp_path, "run_divider.sp"), signoff)
    assert done.returncode == 1
    assert "absent_header.spice: no such file" in done.stderr
    assert not (Path(signoff["SIGNOFF_DIR"]) / "run.log").exists()


def test_include_of_missing_file_fails(tmp_path):
    path = deck(tmp_path, f".include {runner.MODEL}", ".include absent.spice")
    with pytest.raises(runner.BenchError, match="absent.spice: no such file"):
        runner.check_order(path)


# Log scan

@pytest.mark.parametrize("line", [
    'Error: RHS "nosuchvector" invalid',
    "Error: unknown subckt: x1 top 0 nosuchcell",
    " .meas tran t_cross when v(top)=2 rise=1 failed!",
    "t_cross = failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
])
def test_problem_lines_are_found(line):
    log = f"Circuit: example\n{line}\nr_device = 2.091226e+02\n"
    assert runner.problems(log) == [line.strip()]


@pytest.mark.parametrize("line", [
    "Warning: redefinition of .subckt sky130_fd_pr__res_xhigh_po_5p73, ignored",
    "Note: Simulation executed from .control section",
    "r_device = 2.091226e+02",
    "error = 1.5e-03",
    "error_max = 2e-3",
])
def test_ordinary_lines_are_not_problems(line):
    assert runner.problems(f"Circuit: example\n{line}\n") == []
