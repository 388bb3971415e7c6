from pathlib import Path

import pytest

import flow_figures

CASES = Path(__file__).parent / "cases" / "flow"


def run(capsys, *, slow="timing_slow.txt", fast="timing_fast.txt", metrics="route_metrics.json",
        report="route_drc.rpt", placed="placed.pins", order=("slow", "fast")):
    reports = {"slow": f"slow={CASES / slow}", "fast": f"fast={CASES / fast}"}
    code = flow_figures.main([
        "--timing", *(reports[corner] for corner in order),
        "--route-metrics", str(CASES / metrics), "--route-report", str(CASES / report),
        "--netlist-pins", str(CASES / "netlist.pins"), "--placed-pins", str(CASES / placed)])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_known_figures(capsys):
    # setup's worst is code 15 at slow, hold's code 0 at fast; the route lists two violations
    code, out, err = run(capsys)
    assert code == 0, err
    assert out == "setup_slack_ns = 3.5000\nhold_slack_ns = 0.1250\nroute_violations = 2\n"


def test_worst_does_not_follow_the_order(capsys):
    _, first, _ = run(capsys)
    code, second, _ = run(capsys, order=("fast", "slow"))
    assert code == 0
    assert second == first


def test_negative_slack_keeps_its_sign(tmp_path):
    report = tmp_path / "fast.txt"
    report.write_text((CASES / "timing_fast.txt").read_text().replace("min all 0.1250", "min all -0.2500"))
    slacks = flow_figures.read_timing(report, "fast")
    assert flow_figures.worst_slacks([slacks])[1] == -0.25


@pytest.mark.parametrize("case, message", [
    ({"slow": "timing_garbled.txt"}, "unreadable line"),
    ({"slow": "absent.txt"}, "can't be read"),
    ({"slow": "timing_fast.txt"}, "not the report of corner slow"),
    ({"metrics": "absent.json"}, "can't be read"),
    ({"metrics": "route_drc.rpt"}, "not JSON"),
    ({"report": "absent.rpt"}, "can't be read"),
    ({"report": "timing_slow.txt"}, "lists 0 violations, the metrics 2"),
    ({"placed": "placed_split.pins"}, "net clk is split or joined"),
    ({"placed": "placed_resized.pins"}, "pulse_merge is sky130_fd_sc_hd__or2_2"),
    ({"placed": "placed_port_buffered.pins"}, "no longer drives port pulse"),
    ({"placed": "netlist.pins"}, "outside generator."),
])
def test_bad_inputs_fail_without_figures(capsys, case, message):
    code, out, err = run(capsys, **case)
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("old, new, message", [
    ("code 15 min pair_fall 0.7278\n", "", "lacks code 15 min pair_fall"),
    ("code 0 min clk 0.3856", "code 0 min clk none", "no path was timed"),
    ("code 0 min clk 0.3856", "code 0 min clk 1e+30", "is no timed path"),
    ("code 0 min clk 0.3856", "code 0 min clk 0.38ns", "is not a number"),
    ("code 15 max all 3.5000", "code 0 max all 3.5000", "appears twice"),
    ("end\n", "", "ends early"),
])
def test_incomplete_timing_fails(tmp_path, old, new, message):
    report = tmp_path / "slow.txt"
    text = (CASES / "timing_slow.txt").read_text()
    assert old in text
    report.write_text(text.replace(old, new, 1))
    with pytest.raises(flow_figures.FigureError, match=message):
        flow_figures.read_timing(report, "slow")
