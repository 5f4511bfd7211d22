import json

import pytest

from hubris import report


def make_run(tmp_path, samples, corners=None, garble=None):
    run = tmp_path / "run"
    bench = run / "spec" / "network"
    corners = corners or {"tt": (-8.06, 7.59, 0.127)}
    for name, values in {**corners, **samples}.items():
        folder = bench / name
        folder.mkdir(parents=True)
        text = "".join(f"{key} = {value}\n" for key, value in zip(report.FIGURES, values))
        if garble == name:
            text += "dnl_lsb = oops\n"
        (folder / "post.log").write_text(text)
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return run


@pytest.mark.parametrize("order", [("tt_sample_1", "tt_sample_2"), ("tt_sample_2", "tt_sample_1")])
def test_worst_sample_in_both_orders(tmp_path, order):
    samples = {order[0]: (-8.0, 7.5, 0.14), order[1]: (-8.1, 7.6, 0.17)}
    corners, found, verdict = report.collect(make_run(tmp_path, samples))
    text = report.markdown(corners, found, verdict, "a test run")
    assert "from 0.140 to 0.170 LSB" in text
    assert "code 0 at -8.100 dB" in text
    assert "| tt | -8.060 | 7.590 | 0.127 |" in text


def test_garbled_post_log_fails(tmp_path):
    run = make_run(tmp_path, {"tt_sample_1": (-8.0, 7.5, 0.14)}, garble="tt_sample_1")
    with pytest.raises(report.ReportError, match="not a number"):
        report.collect(run)


def test_missing_figure_fails(tmp_path):
    run = make_run(tmp_path, {"tt_sample_1": (-8.0, 7.5)})
    with pytest.raises(report.ReportError, match="no dnl_lsb"):
        report.collect(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.collect(tmp_path / "absent")
    assert report.main(["--run", str(tmp_path / "absent"), "--name", "x",
                        "--out", str(tmp_path / "out.md")]) == 1
