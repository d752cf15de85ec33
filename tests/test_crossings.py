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
