# ============================================================================
# test_flow.py  tests of the flow script's report readers
# ============================================================================

import importlib.util
import json
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_power_of_each_corner():
    assert flow.read_power(FIXTURES / "flow_power.rpt", "slow") == pytest.approx(9.70e-4)
    assert flow.read_power(FIXTURES / "flow_power.rpt", "fast") == pytest.approx(1.48e-3)


def test_power_of_a_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="no power table"):
        flow.read_power(FIXTURES / "flow_power.rpt", "typical")


def test_power_report_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_power(tmp_path / "6_finish.rpt", "slow")


def test_power_table_without_total_fails(tmp_path):
    text = (FIXTURES / "flow_power.rpt").read_text()
    report = tmp_path / "6_finish.rpt"
    report.write_text("\n".join(line for line in text.splitlines()
                                if not line.startswith("Total")))
    with pytest.raises(flow.FlowError):
        flow.read_power(report, "slow")


def test_metric_read_and_missing(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert flow.read_metric(metrics, "detailedroute__route__drc_errors") == 0
    with pytest.raises(flow.FlowError, match="has no"):
        flow.read_metric(metrics, "detailedroute__route__wirelength")
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_metric(tmp_path / "absent.json", "detailedroute__route__drc_errors")
