# ==========================================================================
# test_lockplot.py : lock plot of the loop bench's runs
# ==========================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from ullfracn import lockplot

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "lockplot_settle.py"


@pytest.fixture
def settle_run(tmp_path):
    spec = importlib.util.spec_from_file_location("lockplot_settle", CASE)
    case = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(case)
    folder = tmp_path / "tt"
    case.write_case(folder)
    return folder, case


def test_settling_run_phase_has_the_slope_of_its_frequency_offset(settle_run):
    folder, case = settle_run
    time_s, vctl, edges, phase_ps = lockplot.lock_trace(folder, "settle")
    assert time_s.size == case.POINTS and vctl[0] == pytest.approx(0.95)
    assert edges.size == case.EDGES
    assert phase_ps[-1] == 0.0

    # 100 ppm fast: the edges gain 100 ps on the target every microsecond
    slope = np.polyfit(edges * 1e6, phase_ps, 1)[0]
    assert slope == pytest.approx(-case.OFFSET_PPM, rel=1e-3)


def test_settling_run_plot_is_written(settle_run, tmp_path):
    folder, _ = settle_run
    output = tmp_path / "lock.png"
    assert lockplot.main([str(folder), str(output), "settle"]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_folder_without_the_event_dump_fails(settle_run, tmp_path):
    folder, _ = settle_run
    (folder / "settle.vcd").unlink()
    with pytest.raises(FileNotFoundError, match="settle.vcd"):
        lockplot.lock_trace(folder, "settle")
    with pytest.raises(SystemExit, match="lacks settle.vcd"):
        lockplot.main([str(folder), str(tmp_path / "lock.png")])
    assert not (tmp_path / "lock.png").exists()


def test_garbled_event_dump_fails(settle_run):
    folder, _ = settle_run
    dump = folder / "settle.vcd"
    dump.write_text(dump.read_text().replace("$timescale 1 fs $end", ""))
    with pytest.raises(SystemExit, match="timescale"):
        lockplot.main([str(folder), str(folder / "lock.png")])


def test_transistor_trace_gives_its_rising_edges(tmp_path):
    time_s = np.linspace(0.0, 10e-9, 10001)
    wave = {"time": time_s, "v(xtop.vco)": 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time_s)}
    edges = lockplot.output_edges(tmp_path, "transistor", wave, 1.8)
    assert edges == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-15)
    with pytest.raises(ValueError, match="v\\(xtop.vco\\)"):
        lockplot.output_edges(tmp_path, "loop", {"time": time_s}, 1.8)


def test_title_names_the_run_folder_corner(tmp_path):
    assert lockplot.run_corner(tmp_path / "loop" / "ss") == "ss"
    assert lockplot.run_corner(tmp_path / "case") == "its corner"


def test_plot_refuses_an_unknown_run(tmp_path):
    with pytest.raises(SystemExit, match="usage"):
        lockplot.main([str(tmp_path), str(tmp_path / "lock.png"), "ring"])
