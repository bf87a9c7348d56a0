import json

import pytest

from auroraring import flow

REPORT = """setup slow 0.0228
hold slow 0.2921
setup fast 1.1985
hold fast 0.1197
slew_violations 0
capacitance_violations 2
[INFO ANT-0002] Found 0 net violations.
antenna_violations 1
"""


def test_known_report():
    slack, counts = flow.parse_sta(REPORT)
    assert slack == {"setup": pytest.approx(0.0228), "hold": pytest.approx(0.1197)}
    assert counts == {"slew_violations": 0, "capacitance_violations": 2, "antenna_violations": 1}


def test_worst_corner_in_both_orders():
    swapped = REPORT.replace("setup slow 0.0228", "setup slow 1.1985").replace("setup fast 1.1985", "setup fast -0.0228")
    assert flow.parse_sta(swapped)[0]["setup"] == pytest.approx(-0.0228)
    assert flow.parse_sta(REPORT)[0]["setup"] == pytest.approx(0.0228)
    hold_first = REPORT.replace("hold slow 0.2921", "hold slow 0.05")
    assert flow.parse_sta(hold_first)[0]["hold"] == pytest.approx(0.05)


def test_seconds_written_in_exponent_form():
    text = REPORT.replace("setup slow 0.0228", "setup slow 2.3e-2")
    assert flow.parse_sta(text)[0]["setup"] == pytest.approx(0.023)


@pytest.mark.parametrize("cut", ["setup fast 1.1985\n", "hold slow 0.2921\n", "antenna_violations 1\n",
                                 "slew_violations 0\n"])
def test_missing_line_fails(cut):
    with pytest.raises(flow.FlowError):
        flow.parse_sta(REPORT.replace(cut, ""))


def test_garbled_value_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_sta(REPORT.replace("setup fast 1.1985", "setup fast nan"))


def test_route_metrics(tmp_path):
    folder = tmp_path / f"logs/{flow.PLATFORM}/{flow.DESIGN}/base"
    with pytest.raises(flow.FlowError):
        flow.final_metrics(tmp_path)
    folder.mkdir(parents=True)
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.final_metrics(tmp_path) == 3
    (folder / "5_2_route.json").write_text("{")
    with pytest.raises(flow.FlowError):
        flow.final_metrics(tmp_path)
    (folder / "5_2_route.json").write_text(json.dumps({"other": 1}))
    with pytest.raises(flow.FlowError):
        flow.final_metrics(tmp_path)
