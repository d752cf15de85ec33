# ==========================================================================
# test_flow_bench.py : corner report and route metrics of the flow
# ==========================================================================

from pathlib import Path

import pytest

from ullfracn import flow_bench

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read_case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- corners
@pytest.mark.parametrize("name", ["corners_slow_worst.rpt", "corners_fast_worst.rpt"])
def test_worst_of_both_corners(name):
    figures = flow_bench.parse_corners(read_case(name))
    assert figures["setup_slack_ns"] == pytest.approx(-0.42)
    assert figures["hold_slack_ns"] == pytest.approx(0.062)
    assert figures["power_mw"] == pytest.approx(4.0)
    assert figures["cell_area_um2"] == pytest.approx(101234.5)
    assert figures["cell_count"] == 10480


def test_missing_corner_fails():
    text = read_case("corners_slow_worst.rpt").replace("Corner: fast", "Corner: typical")
    with pytest.raises(ValueError, match="fast"):
        flow_bench.parse_corners(text)


def test_missing_slack_fails():
    lines = read_case("corners_slow_worst.rpt").splitlines()
    lines.remove("hold_slack_ns    0.0620")
    with pytest.raises(ValueError, match="hold_slack_ns"):
        flow_bench.parse_corners("\n".join(lines))


def test_garbled_slack_fails():
    text = read_case("corners_slow_worst.rpt").replace("-0.4200", "-0.4x00")
    with pytest.raises(ValueError, match="setup_slack_ns"):
        flow_bench.parse_corners(text)


def test_power_that_does_not_add_up_fails():
    text = read_case("corners_slow_worst.rpt").replace("2.10e-06   4.00e-03", "2.10e-06   8.00e-03")
    with pytest.raises(ValueError, match="add up"):
        flow_bench.parse_corners(text)


def test_missing_power_fails():
    text = read_case("corners_slow_worst.rpt").split("Power at 50 MHz: fast")[0]
    with pytest.raises(ValueError, match="power"):
        flow_bench.parse_corners(text)


def test_repeated_corner_fails():
    text = read_case("corners_slow_worst.rpt")
    with pytest.raises(ValueError, match="twice"):
        flow_bench.parse_corners(text + "Corner: slow\nsetup_slack_ns   1.0\n")


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow_bench.parse_corners("")


# ---------------------------------------------------------------- route
def test_route_drc_count():
    assert flow_bench.parse_route_drc(read_case("route_metrics.json")) == 3


def test_route_drc_missing_fails():
    with pytest.raises(ValueError, match="drc_errors"):
        flow_bench.parse_route_drc(read_case("route_metrics_no_drc.json"))


def test_route_drc_not_a_count_fails():
    text = read_case("route_metrics.json").replace('_drc_errors": 3', '_drc_errors": "N/A"')
    with pytest.raises(ValueError, match="count"):
        flow_bench.parse_route_drc(text)


def test_route_metrics_garbled_fails():
    with pytest.raises(ValueError):
        flow_bench.parse_route_drc(read_case("route_metrics.json")[:60])


# ---------------------------------------------------------------- antennas
def test_antennas_last_check_counts():
    assert flow_bench.parse_antennas(read_case("route_antennas_clean.log")) == (0, 0)
    assert flow_bench.parse_antennas(read_case("route_antennas_left.log")) == (1, 1)


def test_antennas_without_counts_fail():
    text = read_case("route_antennas_left.log")
    with pytest.raises(ValueError):
        flow_bench.parse_antennas(text.replace("pin violations", "pins"))
    with pytest.raises(ValueError):
        flow_bench.parse_antennas("")
