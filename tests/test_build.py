# ==========================================================================
# test_build.py : co-simulation builds, bit order and model behaviour
# ==========================================================================

import re
import subprocess
from pathlib import Path

import pytest

from ullfracn import build, datapath_ref

ROOT = Path(__file__).resolve().parents[1]

# Outputs follow the inputs, so the test reads each pin by a known pattern
STUB = """
module ullfracn_datapath #(parameter int MOD_LATENCY = 0) (
  input  logic ref_clk, input logic div_clk, input logic rst_n,
  input  logic [4:0] n_int, input logic [19:0] f_frac,
  input  logic cancel, input logic dither, input logic dwa,
  output logic [4:0] mod, output logic [15:0] sel);
  localparam int LATENCY = LATENCY_VALUE;
  assign mod = rst_n ? n_int : 5'd0;
  assign sel = {f_frac[15:2], div_clk, ref_clk};
endmodule
""".replace("LATENCY_VALUE", str(datapath_ref.LATENCY))

# Behavioural stand-in with the kit inverter's ports, so no PDK is read
INVERTER = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
b1 Y VGND v = v(A, VGND) < v(VPWR, VGND) / 2 ? v(VPWR, VGND) : 0
.ends
"""


def ngspice(folder, deck):
    path = Path(folder) / "test.sp"
    path.write_text("\n".join(line.strip() for line in deck.strip().splitlines()) + "\n")
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|.*simulation\(s\) aborted)", text):
        raise AssertionError(f"ngspice failed:\n{text[-3000:]}")
    values = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        values[name.lower()] = float(number)
    return values


# ---------------------------------------------------------------- word checks
def test_word_in_range():
    assert build.check_word(23, 1038090) == pytest.approx(23.99, abs=1e-6)
    assert build.check_word(24, 0) == 24.0
    assert build.check_word(12, 0) == 12.0


@pytest.mark.parametrize("n_int, f_frac", [(30, 0), (24, 1), (11, 1048575), (23, 1 << 20), (23, -1), (23.5, 0)])
def test_word_out_of_range_raises(n_int, f_frac):
    with pytest.raises(ValueError):
        build.check_word(n_int, f_frac)


# ---------------------------------------------------------------- datapath
def test_datapath_builds_with_parameters(tmp_path):
    target = build.build_datapath(tmp_path, 23, 1038090, cancel=False, mod_latency=1)
    assert target == tmp_path / "datapath.vvp"
    text = target.read_text()
    assert re.search(r'"N_INT" .*\+C4<0+10111>', text)
    assert re.search(r'"F_FRAC" .*\+C4<0+11111101011100001010>', text)
    assert re.search(r'"CANCEL" .*C4<0>;', text)
    assert re.search(r'"DWA" .*C4<1>;', text)
    assert re.search(r'"MOD_LATENCY" .*\+C4<0+1>', text)


def test_datapath_refuses_bad_settings(tmp_path):
    with pytest.raises(ValueError):
        build.build_datapath(tmp_path, 30, 0)
    with pytest.raises(ValueError):
        build.build_datapath(tmp_path, 23, 0, mod_latency=2)
    with pytest.raises(build.BuildError):
        build.build_datapath(tmp_path / "absent", 23, 0)
    with pytest.raises(build.BuildError):
        build.build_datapath(tmp_path, 23, 0, sources=[tmp_path / "absent.sv"])


def test_datapath_refuses_another_latency(tmp_path):
    source = tmp_path / "ullfracn_datapath.sv"
    source.write_text(STUB.replace(f"LATENCY = {datapath_ref.LATENCY};",
                                   f"LATENCY = {datapath_ref.LATENCY + 1};"))
    with pytest.raises(build.BuildError, match="LATENCY"):
        build.build_datapath(tmp_path, 23, 0, sources=[source])
    assert not (tmp_path / "datapath.vvp").exists()


def test_datapath_garbled_source_raises(tmp_path):
    source = tmp_path / "ullfracn_datapath.sv"
    source.write_text(STUB.replace("endmodule", ""))
    with pytest.raises(build.BuildError):
        build.build_datapath(tmp_path, 23, 0, sources=[source])
    assert not (tmp_path / "datapath.vvp").exists()


def test_cli_prints_error_line(tmp_path, capsys):
    assert build.main(["datapath", "--folder", str(tmp_path), "--n-int", "30"]) == 1
    assert capsys.readouterr().out.startswith("Error: ")


def test_subcircuit_pin_order(tmp_path):
    """Every pin of datapath_cosim carries its own bit, with the right polarity."""
    source = tmp_path / "ullfracn_datapath.sv"
    source.write_text(STUB)
    n_int, f_frac = 19, 0x3B00D
    build.build_datapath(tmp_path, n_int, f_frac, sources=[source])
    pins = [f"mod{bit}" for bit in range(4, -1, -1)] + [f"sel{bit}" for bit in range(15, -1, -1)]
    values = ngspice(tmp_path, f"""\
        datapath_cosim pin order
        .param vdd=1.8
        .include {ROOT}/model/datapath_cosim.spice
        {INVERTER}
        vdd  VDD 0 {{vdd}}
        vref ref 0 pwl(0 0 20n 0 20.05n 1.8)
        vdiv div 0 pwl(0 0 40n 0 40.05n 1.8)
        vrst rst_n 0 pwl(0 0 5n 0 5.05n 1.8)
        xdut ref div rst_n {' '.join(pins)} VDD 0 datapath_cosim
        .control
        tran 0.1n 60n
        {chr(10).join(f'meas tran early_{pin} find v({pin}) at=2n' for pin in pins[:5])}
        {chr(10).join(f'meas tran pin_{pin} find v({pin}) at=15n' for pin in pins)}
        meas tran ref_high find v(sel0) at=30n
        meas tran div_high find v(sel1) at=50n
        .endc
        .end
        """)
    high = [values[f"pin_{pin}"] > 0.9 for pin in pins]
    word = f"{n_int:05b}" + f"{f_frac & 0xFFFF:016b}"[:14] + "00"
    assert "".join("1" if bit else "0" for bit in high) == word
    assert all(values[f"early_{pin}"] < 0.9 for pin in pins[:5])
    assert values["ref_high"] > 0.9 and values["div_high"] > 0.9


# ---------------------------------------------------------------- oscillator
def test_osc_builds(tmp_path):
    assert build.build_osc(tmp_path).stat().st_size > 0


def test_osc_garbled_source_raises(tmp_path):
    source = tmp_path / "osc.va"
    source.write_text((ROOT / "model" / "osc.va").read_text().replace("endmodule", ""))
    with pytest.raises(build.BuildError):
        build.build_osc(tmp_path, source)


def test_osc_frequency_law_and_phase(tmp_path):
    """f = f0 + k1 (vctl - v0) + k2 (vctl - v0)^2, and out rises a quarter period in."""
    build.build_osc(tmp_path)
    values = ngspice(tmp_path, """\
        oscillator law
        vdd  VDD 0 1.8
        vlow slow 0 0.85
        vhi  fast 0 1.05
        n1 slow out1 outb1 i1 q1 VDD 0 law
        n2 fast out2 outb2 i2 q2 VDD 0 law
        .model law osc f0=1.2e9 v0=0.85 k1=360e6 k2=-200e6
        .ic v(i1)=-1 v(q1)=0 v(i2)=-1 v(q2)=0
        .options method=trap
        .control
        pre_osdi osc.osdi
        tran 1p 20n 0 1p
        let phase1 = cph(-v(q1) + j(v(i1)))
        let phase2 = cph(-v(q2) + j(v(i2)))
        meas tran a1 find phase1 at=10n
        meas tran b1 find phase1 at=20n
        meas tran a2 find phase2 at=10n
        meas tran b2 find phase2 at=20n
        let slow_hz = (b1 - a1) / (2 * pi * 10n)
        let fast_hz = (b2 - a2) / (2 * pi * 10n)
        print slow_hz fast_hz
        meas tran first_rise when v(out1)=0.9 rise=1
        meas tran first_fall when v(out1)=0.9 fall=1
        meas tran amplitude max v(i1) from=15n to=20n
        .endc
        .end
        """)
    assert values["slow_hz"] == pytest.approx(1.2e9, rel=2e-4)
    assert values["fast_hz"] == pytest.approx(1.2e9 + 360e6 * 0.2 - 200e6 * 0.04, rel=2e-4)
    period = 1 / 1.2e9
    assert values["first_rise"] == pytest.approx(period / 4, abs=5e-12)
    assert values["first_fall"] == pytest.approx(period * 3 / 4, abs=5e-12)
    assert values["amplitude"] == pytest.approx(1.0, abs=0.01)


def test_turns_law_exact_at_long_steps(tmp_path):
    """The phase in turns follows the law to 1 ppm with a 200 ps step, and out
    rises a quarter period in, within the lead of a time point."""
    build.build_turns(tmp_path)
    values = ngspice(tmp_path, """\
        oscillator in turns
        vdd  VDD 0 1.8
        vlow slow 0 0.85
        vhi  fast 0 1.05
        n1 slow out1 outb1 i1 q1 t1 VDD 0 law
        n2 fast out2 outb2 i2 q2 t2 VDD 0 law
        .model law osc_turns f0=1.2e9 v0=0.85 k1=360e6 k2=-200e6
        .ic v(t1)=-0.25 v(t2)=-0.25
        .options method=trap
        .control
        pre_osdi osc_turns.osdi
        tran 200p 20n 0 200p
        meas tran a1 find v(t1) at=10n
        meas tran b1 find v(t1) at=20n
        meas tran a2 find v(t2) at=10n
        meas tran b2 find v(t2) at=20n
        let slow_hz = (b1 - a1) / 10n
        let fast_hz = (b2 - a2) / 10n
        print slow_hz fast_hz
        meas tran first_rise when v(out1)=0.9 rise=1
        meas tran amplitude max v(i1) from=15n to=20n
        .endc
        .end
        """)
    assert values["slow_hz"] == pytest.approx(1.2e9, rel=1e-6)
    assert values["fast_hz"] == pytest.approx(1.2e9 + 360e6 * 0.2 - 200e6 * 0.04, rel=1e-6)
    assert values["first_rise"] == pytest.approx(1 / 1.2e9 / 4, abs=0.2e-12)
    assert values["amplitude"] == pytest.approx(1.0, abs=1e-3)


def turns_raw(folder, sources, extra=""):
    """Time points of a run with one oscillator in turns on vctl, and a
    pacer on up and dn, with a 200 ps largest step."""
    build.build_turns(folder)
    ngspice(folder, f"""\
        time points
        vdd  VDD 0 1.8
        {sources}
        n1 vctl out outb i q t VDD 0 law
        .model law osc_turns f0=0.6e9 v0=0.85 k1=300e6
        npace up dn 0 pace
        .model pace pulse_pace step=5p
        rload up 0 1k
        {extra}
        .ic v(t)=-0.25
        .options method=trap
        .control
        pre_osdi osc_turns.osdi
        tran 200p 40n 0 200p
        write test.raw v(t) v(up) v(dn)
        .endc
        .end
        """)
    from ullfracn.spiceraw import read_raw
    return read_raw(Path(folder) / "test.raw")


def test_turns_places_a_point_just_after_each_rise(tmp_path):
    """With vctl swept by 100 mV in 40 ns, the first time point past each whole
    turn lies within the lead of 1e-4 turns of it, and the sweep's 2e-5 turns
    of overshoot, while the step between edges is far longer."""
    import numpy as np

    wave = turns_raw(tmp_path, "vctl vctl 0 pwl(0 0.6 40n 0.7)\nvup up 0 0\nvdn dn 0 0")
    time, turns = np.real(wave["time"]), np.real(wave["v(t)"])
    assert np.all(np.diff(turns) > 0)
    whole = np.arange(0, np.floor(turns[-1]) + 1)
    first = np.searchsorted(turns, whole)
    past = turns[first] - whole
    assert whole.size > 20
    assert np.all(past >= 0) and np.all(past <= 1.2e-4)
    assert np.max(np.diff(time)) > 150e-12


def test_pulse_pace_short_steps_while_inputs_differ(tmp_path):
    """up alone from 5 to 6 ns is run in steps of 5 ps at most; both high,
    and both low after them, the steps grow again."""
    import numpy as np

    sources = ("vctl vctl 0 0.85\n"
               "vup up 0 pwl(0 0 5n 0 5.005n 1 7n 1 7.005n 0)\n"
               "vdn dn 0 pwl(0 0 6n 0 6.005n 1 7n 1 7.005n 0)")
    wave = turns_raw(tmp_path, sources)
    time = np.real(wave["time"])
    steps = np.diff(time)
    alone = (time[1:] > 5.01e-9) & (time[1:] < 6e-9)
    assert alone.sum() >= 190
    assert np.max(steps[alone]) <= 5.001e-12
    together = (time[1:] > 6.1e-9) & (time[1:] < 7e-9)
    assert np.max(steps[together]) > 50e-12
    assert np.max(steps[time[1:] > 8e-9]) > 50e-12


# ---------------------------------------------------------------- divider
@pytest.mark.parametrize("latency, intervals", [(0, [10, 10, 13, 13]), (1, [10, 10, 10, 13])])
def test_divider_latency(tmp_path, latency, intervals):
    """mod moves from 10 to 13 just after the third divider edge."""
    build.build_divider(tmp_path, mod_latency=latency, start=4)
    values = ngspice(tmp_path, """\
        divider latency
        vclk clk  0 pulse(0 1.8 0.45n 50p 50p 0.45n 1n)
        vm4  m4   0 0
        vm3  m3   0 pwl(0 1.8 24n 1.8 24.05n 1.8)
        vm2  m2   0 pwl(0 0 24n 0 24.05n 1.8)
        vm1  m1   0 pwl(0 1.8 24n 1.8 24.05n 0)
        vm0  m0   0 pwl(0 0 24n 0 24.05n 1.8)
        ain  [m4 m3 m2 m1 m0 clk] [d4 d3 d2 d1 d0 dclk] bridge_in
        .model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
        adiv [d4 d3 d2 d1 d0 dclk] [da db] divider
        .model divider d_cosim simulation="./divider.so" delay=10p
        aout [da db] [div_a div_b] bridge_out
        .model bridge_out dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p
        .control
        tran 10p 60n 0 10p
        meas tran e1 when v(div_a)=0.9 rise=1
        meas tran e2 when v(div_a)=0.9 rise=2
        meas tran e3 when v(div_a)=0.9 rise=3
        meas tran e4 when v(div_a)=0.9 rise=4
        meas tran e5 when v(div_a)=0.9 rise=5
        meas tran b1 when v(div_b)=0.9 rise=1
        .endc
        .end
        """)
    edges = [values[f"e{index}"] for index in range(1, 6)]
    assert edges[0] == pytest.approx(3.5e-9, abs=0.1e-9)
    assert [round((later - earlier) / 1e-9) for earlier, later in zip(edges, edges[1:])] == intervals
    assert values["b1"] - values["e1"] == pytest.approx(1e-9, abs=5e-12)


def test_divider_refuses_bad_settings(tmp_path):
    with pytest.raises(ValueError):
        build.build_divider(tmp_path, mod_latency=3)
    with pytest.raises(ValueError):
        build.build_divider(tmp_path, start=0)


# ---------------------------------------------------------------- loop variants
DECK = """behavioural loop
.param sel_on  = 1
.control
pre_shell python3 ../../../../../../python/ullfracn/build.py osc
pre_osdi osc.osdi
shell env PYTHONPATH=/x/python python3 -m ullfracn.build datapath --n-int 23 --f-frac 1038090
shell env PYTHONPATH=/x/python python3 -m ullfracn.build divider --start 6
.endc
.end
"""


def test_variant_decks():
    from ullfracn.behave import variant_deck

    classical = variant_deck(DECK, "classical")
    assert "--f-frac 1038090 --classical\n" in classical and "pre_shell" not in classical
    assert "--mod-latency" not in classical and "sel_on = 0" not in classical

    sel_off = variant_deck(DECK, "sel_off")
    assert sel_off.rstrip().endswith(".param sel_on = 0\n.end") and "--classical" not in sel_off

    latency = variant_deck(DECK, "latency1")
    assert "--f-frac 1038090 --mod-latency 1\n" in latency and "--start 6 --mod-latency 1\n" in latency


def test_variant_deck_refuses_unknown_or_garbled():
    from ullfracn.behave import variant_deck

    with pytest.raises(ValueError):
        variant_deck(DECK, "fast")
    with pytest.raises(ValueError):
        variant_deck(DECK.replace("build datapath", "build nothing"), "classical")
    with pytest.raises(ValueError):
        variant_deck(DECK + DECK.splitlines()[5] + "\n", "classical")


def test_figures_and_time():
    from ullfracn.behave import analysis_seconds, figures

    log = "lock_ppm = -1.2e+01\nvctl_lock =  8.49e-01 from= 1.7e-06 to= 2.5e-06\nTransient analysis time = 412.5\n"
    assert figures(log, ("lock_ppm", "vctl_lock")) == {"lock_ppm": -12.0, "vctl_lock": 0.849}
    assert analysis_seconds(log) == 412.5
    with pytest.raises(ValueError):
        figures(log, ("lock_ppm", "error_pp_ps"))
    with pytest.raises(ValueError):
        figures("Error: no such vector\n" + log, ("lock_ppm",))
    with pytest.raises(ValueError):
        analysis_seconds("lock_ppm = 3\n")
