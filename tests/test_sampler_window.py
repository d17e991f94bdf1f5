import pytest

from weave import sampler_window, spice

PS = 1e-12


def test_corner_header_drops_vdd():
    text = "* fast\n.lib cornerMOSlv.lib mos_ff\n.temp -40\n.param vdd=1.26\n"
    header, vdd = sampler_window.corner_header(text)
    assert vdd == 1.26
    assert header == "* fast\n.lib cornerMOSlv.lib mos_ff\n.temp -40\n"


@pytest.mark.parametrize("text", ["* no supply\n.temp 27\n", ".param vdd=1.2\n.param vdd=1.14\n", ".param vdd=3.3\n",
                                  ".param vdd=abc\n"])
def test_corner_header_garbled_fails(text):
    with pytest.raises(ValueError):
        sampler_window.corner_header(text)


def test_corner_files_for_a_missing_corner_fail(tmp_path):
    with pytest.raises(ValueError, match="no corner"):
        sampler_window.corner_files("nokit", tmp_path)


def test_bias_include():
    text = sampler_window.bias_include((14.3e-6, 6e-5), 0.632)
    assert "xmdiode icp icp vdd vdd sg13_lv_pmos w=24u l=1u" in text
    assert "bline icp 0 i = (1.430000e-05 + 6.000000e-05 * (v(vctrl) - 0.632000))" in text
    assert "vctl vctrl 0 0.63200" in text


def deck_log(right=18, cases=18):
    return (f"early_threshold_ps = -74.1\nlate_threshold_ps = 64.2\nwindow_ps = 138.3\npin_skew_ps = 0.4\n"
            f"brackets_zero = 1\ncases = {cases}\nduty_cases_right = {right}\n")


def rows(balance=-20 * PS):
    return [{"fref": 50e6, "early": -74 * PS, "late": 65 * PS, "balance": balance},
            {"fref": 25e6, "early": -130 * PS, "late": 120 * PS, "balance": 2 * balance}]


def test_case_figures():
    found = sampler_window.case_figures(deck_log())
    assert found["window_ps"] == pytest.approx(138.3) and found["duty_cases_right"] == 18
    sampler_window.verdict(rows(), found)


def test_case_figures_missing_or_empty_fail():
    with pytest.raises(spice.SimulationError):
        sampler_window.case_figures(deck_log().replace("cases = 18\n", ""))
    with pytest.raises(spice.SimulationError):
        sampler_window.case_figures(deck_log(0, 0))
    with pytest.raises(spice.SimulationError):
        sampler_window.case_figures(deck_log().replace("-74.1", "nan"))


def test_verdict_fails_on_a_wrong_case_or_a_balance_outside():
    with pytest.raises(spice.SimulationError, match="1 duty"):
        sampler_window.verdict(rows(), sampler_window.case_figures(deck_log(17)))
    # -70 ps lies inside at 50 MHz, and -140 ps outside at 25 MHz
    with pytest.raises(spice.SimulationError, match="at 25 MHz$"):
        sampler_window.verdict(rows(-70 * PS), sampler_window.case_figures(deck_log()))
    with pytest.raises(spice.SimulationError, match="at 50 MHz$"):
        sampler_window.verdict(rows(66 * PS)[:1], sampler_window.case_figures(deck_log()))
