# ==========================================================================
# test_crossings.py : reading the crossing runs
# ==========================================================================

import pytest

from ullfracn.crossings import figures


def test_figures_of_one_run():
    text = ("bias slow_cold: ibias_ua=24.769, preset10_v=0.84954, leak_0v5_na=-0.026303\n"
            "Not a sign-off. Schematic of bias\n")
    values = figures(text, "bias", "slow_cold")
    assert values == {"ibias_ua": 24.769, "preset10_v": 0.84954, "leak_0v5_na": -0.026303}


def test_other_bench_or_corner_is_not_read():
    text = "cp slow_cold: a=1\nbias fast_hot_low: a=2\n"
    with pytest.raises(ValueError):
        figures(text, "bias", "slow_cold")


@pytest.mark.parametrize("text", [
    "",
    "bias slow_cold: ibias_ua=24.7, preset10_v\n",
    "bias slow_cold: ibias_ua=fast\n",
    "bias slow_cold: a=1\nbias slow_cold: a=2\n",
])
def test_garbled_run_fails(text):
    with pytest.raises(ValueError):
        figures(text, "bias", "slow_cold")


def test_spans_and_truncated_lists_are_kept():
    text = "retime tt: t_clk_q=4.9043e-09..9.4876e-09, after_up_fc=-0.45781 and 1 more, q=2\n"
    values = figures(text, "retime", "tt")
    assert values == {"t_clk_q": (4.9043e-09, 9.4876e-09), "after_up_fc": (-0.45781, 1), "q": 2.0}


@pytest.mark.parametrize("text", ["retime tt: a=1..\n", "retime tt: a=1 and more\n",
                                  "retime tt: a=1..2..3\n"])
def test_garbled_spans_fail(text):
    with pytest.raises(ValueError):
        figures(text, "retime", "tt")


def test_failed_measure_is_kept_as_none():
    values = figures("divider ss_rc_low: tl4=none, count=31\n", "divider", "ss_rc_low")
    assert values == {"tl4": "none", "count": 31.0}
