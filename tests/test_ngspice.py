# ==========================================================================
# test_ngspice.py : ngspice session runner
# ==========================================================================

import numpy as np
import pytest

from ullfracn import ngspice

RC = """session test
v1 a 0 pwl(0 0 1n 0 1.01n 1)
r1 a b 1k
c1 b 0 1p
.end
"""


def test_session_keeps_the_circuit_between_runs(tmp_path):
    with ngspice.Session(tmp_path, "rc", RC) as session:
        session.command(["option method=trap", "save v(b)"])
        session.command(["tran 10p 4n"])
        first = session.raw("first", ["v(b)"])
        session.command(["alter @v1[pwl] = [ 0 0 2n 0 2.01n 1 ]", "tran 10p 4n"])
        second = session.raw("second", ["v(b)"])
    # one time constant after each step, 1 - 1/e
    assert np.interp(2.01e-9, first["time"], first["v(b)"]) == pytest.approx(0.632, abs=0.01)
    assert np.interp(3.01e-9, second["time"], second["v(b)"]) == pytest.approx(0.632, abs=0.01)
    assert np.interp(2.0e-9, second["time"], second["v(b)"]) == pytest.approx(0, abs=1e-6)
    assert (tmp_path / "rc.log").read_text().count("tran 10p 4n") == 2


def test_session_fails_on_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with ngspice.Session(tmp_path, "rc", RC) as session:
            session.command(["tran 10p 4n"])
            session.command(["alter nosuch dc=1"])
    with pytest.raises(RuntimeError):
        with ngspice.Session(tmp_path, "rc", RC) as session:
            session.raw("missing", ["v(nosuch)"])


def test_session_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(RuntimeError):
        with ngspice.Session(tmp_path, "bad", RC.replace("c1 b 0 1p", "x1 b 0 nosuchcell")) \
                as session:
            session.command(["tran 10p 4n"])


MEASURED = RC.replace(".end\n", ".meas tran late when v(b)=0.5 rise=1 td=3.5n\n.end\n")


def test_session_takes_an_allowed_failure_and_no_other(tmp_path):
    with ngspice.Session(tmp_path, "allowed", MEASURED, allowed=[r"measure\s+late\b", r"\.meas tran late .*failed"]) \
            as session:
        session.command(["tran 10p 4n"])
    with pytest.raises(RuntimeError):
        with ngspice.Session(tmp_path, "refused", MEASURED) as session:
            session.command(["tran 10p 4n"])


PULSE = """pause test
v1 a 0 pulse(0 1 1 1e-10 1e-10 1e-9 2e-9)
r1 a b 1k
c1 b 0 10f
.end
"""


def rising(wave, name):
    value = wave[name]
    index = np.flatnonzero((value[:-1] < 0.5) & (value[1:] >= 0.5))
    fraction = (0.5 - value[index]) / (value[index + 1] - value[index])
    return wave["time"][index] + fraction * (wave["time"][index + 1] - wave["time"][index])


def test_session_pauses_and_moves_a_source_in_mid_run(tmp_path):
    with ngspice.Session(tmp_path, "pulse", PULSE, ngspice.Session.PAUSED) as session:
        session.command(["set noaskquit", "option method=trap", "save v(a) v(b) i(v1)",
                         "stop when time > 2n", "tran 10p 20n 0 10p"])
        first = session.raw("first", ["v(a)"])
        session.command(["delete all", "alter @v1[pulse] = [ 0 1 3e-09 1e-10 1e-10 1e-09 2e-09 ]",
                         "stop when time > 8n", "resume"])
        second = session.raw("second", ["v(a)", "v(b)", "i(v1)"])
    assert 2e-9 < first["time"][-1] < 2.05e-9 and np.max(first["v(a)"]) == 0
    assert second["time"][0] == 0 and 8e-9 < second["time"][-1] < 8.05e-9
    assert rising(second, "v(a)") == pytest.approx([3.05e-9, 5.05e-9, 7.05e-9], abs=1e-12)
    assert np.max(np.abs(second["i(v1)"])) == pytest.approx(1e-4, rel=0.2)     # 10 fF, 1 V in 0.1 ns


def test_a_paused_run_fails_a_session_that_does_not_expect_it(tmp_path):
    with pytest.raises(RuntimeError, match="interrupted"):
        with ngspice.Session(tmp_path, "pulse", PULSE) as session:
            session.command(["set noaskquit", "stop when time > 2n", "tran 10p 20n 0 10p"])
