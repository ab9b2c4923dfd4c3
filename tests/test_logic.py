# -----------------------------------------------------------------------------
# test_logic.py   Parsing and setting checks of the logic bench
# -----------------------------------------------------------------------------
import os
import re
import subprocess

import numpy as np
import pytest

from pllsim import logic

VGRID = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]


def write_params(path, bands=32, points=7, extra="", drop=None):
    lines = ["corner tt", "vdd 1.8", "vmid 0.9", "fref 100e6",
             "vgrid %d %s" % (len(VGRID), " ".join(str(v) for v in VGRID))]
    for band in range(bands):
        centre = 2.6345e9 - 12.0e6 * band
        values = [centre + 37e6 * (v - 0.9) for v in VGRID][:points]
        lines.append("band %d %s" % (band, " ".join("%.6e" % f for f in values)))
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


# parameter file
def test_centres_known_answer(tmp_path):
    params = logic.read_params(write_params(tmp_path / "p.params"))
    centre = logic.centres(params)
    assert centre[0] == pytest.approx(2.6345e9)
    assert centre[31] == pytest.approx(2.6345e9 - 31 * 12.0e6)


def test_missing_key_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_params(write_params(tmp_path / "p.params", drop="vmid"))


def test_missing_band_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_params(write_params(tmp_path / "p.params", bands=31))


def test_short_band_line_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_params(write_params(tmp_path / "p.params", points=6))


def test_garbled_number_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_params(write_params(tmp_path / "p.params", extra="fref 1OOe6\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_params(str(tmp_path / "none.params"))


# ratios
def test_channel_19_register_values():
    assert logic.ratio_register(2.44e9, 100e6) == (24, 6710886)


def test_ratio_outside_counter_fails():
    with pytest.raises(logic.BenchError):
        logic.ratio_register(2.0e9, 100e6)


def test_edge_setting_both_sides(tmp_path):
    params = logic.read_params(write_params(tmp_path / "p.params"))
    band, below, above = logic.edge_setting(params)
    centre = logic.centres(params)[band]
    assert abs(centre - 2.44e9) <= 6.0e6
    low = (below[0] + below[1] / 2**24) * 100e6
    high = (above[0] + above[1] / 2**24) * 100e6
    assert low == pytest.approx(centre - 2.0e6, abs=10.0)
    assert high == pytest.approx(centre + 2.0e6, abs=10.0)


def test_floor_bands_span(tmp_path):
    params = logic.read_params(write_params(tmp_path / "p.params"))
    scaled = logic.floor_bands(params, 0.30)
    span = scaled[:, -1] - scaled[:, 0]
    assert np.allclose(span, 1.30 * 12.0e6, rtol=1e-6)
    assert np.allclose(logic.centres({**params, "bands": scaled}), logic.centres(params))


# banks moved off the channels
@pytest.mark.parametrize("shift", [-200.0e6, 200.0e6])
def test_shifted_params_known_answer(tmp_path, shift):
    source = write_params(tmp_path / "p.params")
    target = str(tmp_path / "shifted.params")
    logic.write_shifted_params(source, target, shift)
    params = logic.read_params(source)
    shifted = logic.read_params(target)
    assert np.allclose(shifted["bands"], params["bands"] + shift, rtol=0, atol=1e3)
    assert logic.centres(shifted)[0] == pytest.approx(2.6345e9 + shift, abs=1e3)
    assert shifted["vmid"] == params["vmid"] and shifted["fref"] == params["fref"]
    text = open(target).read()
    assert "--shift" in text and "%+.0f MHz" % (shift * 1e-6) in text


@pytest.mark.parametrize("shift", [-100.0e6, 100.0e6])
def test_shift_that_still_reaches_the_channel_fails(tmp_path, shift):
    params = logic.read_params(write_params(tmp_path / "p.params"))
    with pytest.raises(logic.BenchError, match="still reaches"):
        logic.check_out_of_reach(params, shift)


@pytest.mark.parametrize("shift", [-400.0e6, 400.0e6])
def test_shift_that_loses_the_valid_channel_fails(tmp_path, shift):
    params = logic.read_params(write_params(tmp_path / "p.params"))
    with pytest.raises(logic.BenchError, match="does not reach"):
        logic.check_out_of_reach(params, shift)


def test_case_list_puts_the_failed_searches_on_the_shifted_banks():
    params = logic.read_params(logic.PARAMS)
    cases = dict(logic.case_list(params, logic.read_params(logic.FLOOR_PARAMS),
                                 logic.read_params(logic.BANK_LOW_PARAMS),
                                 logic.read_params(logic.BANK_HIGH_PARAMS)))
    assert "+params=%s" % logic.BANK_LOW_PARAMS in cases["no_band_high"]
    assert "+params=%s" % logic.BANK_HIGH_PARAMS in cases["no_band_low"]
    for name in ("refused_nint25", "refused_nint23", "refused_nint20", "refused_nint31",
                 "commit_in_final_compare"):
        assert "+params=%s" % logic.PARAMS in cases[name]


# case output
def test_case_pass():
    assert logic.parse_case("x\nCASE cold_ch0 PASS\n", "cold_ch0", 0) == (True, "")


def test_case_fail_keeps_reason():
    text = "CASE no_band_high FAIL no search_fail within 15000 cycles\n"
    assert logic.parse_case(text, "no_band_high", 0) == \
        (False, "no search_fail within 15000 cycles")


def test_case_model_assertion_is_a_failure():
    text = ("[6856000000] %Error: pll_analog.sv:513: Assertion failed in "
            "logic_tb.dut.u_analog.terminal_count: pll_analog: ratio 0 loaded\n")
    passed, reason = logic.parse_case(text, "cold_ch0", 1)
    assert not passed and "ratio 0 loaded" in reason


def test_case_fatal_is_an_error():
    text = ("[75000000] %Fatal: logic_tb.sv:500: Assertion failed in logic_tb: "
            "logic_tb: cold_ch0 ran past 2000000 reference cycles\n")
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, "cold_ch0", 1)


@pytest.mark.parametrize("text, code", [
    ("", 0),
    ("CASE cold_ch0 PAS\n", 0),
    ("CASE cold_ch0 PASS\nCASE cold_ch0 PASS\n", 0),
    ("CASE cold_ch19 PASS\n", 0),
    ("CASE cold_ch0 FAIL\n", 0),
    ("CASE cold_ch0 PASS\n", 134),
])
def test_case_garbled_or_crashed_fails(text, code):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, "cold_ch0", code)


# reset output
RESET_TEXT = ("RESET power_up unknowns = 0\nRESET search unknowns = 3\n"
              "RESET lock unknowns = 1\n")


def test_reset_counts():
    assert logic.parse_reset(RESET_TEXT, 0) == {"power_up": 0, "search": 3, "lock": 1}


@pytest.mark.parametrize("text, code", [
    ("RESET power_up unknowns = 0\nRESET lock unknowns = 0\n", 0),
    (RESET_TEXT + "RESET lock unknowns = 0\n", 0),
    (RESET_TEXT.replace("= 3", "= x"), 0),
    (RESET_TEXT, 1),
    ("", 0),
])
def test_reset_garbled_or_missing_fails(text, code):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text, code)


# RTL rules: lint clean and no latch
def rtl_paths():
    return [os.path.join(logic.RTL, name + ".sv") for name in logic.RTL_MODULES]


def test_rtl_lint_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl"]
                            + rtl_paths(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    assert result.returncode == 0, result.stdout


def clock_gates():
    count = 0
    for path in rtl_paths():
        with open(path) as handle:
            count += len(re.findall(r"^\s*clock_gate(?:_falling)?\s+u_\w+", handle.read(), re.M))
    return count


def test_rtl_latches_are_clock_gates(tmp_path):
    # one latch in each clock gate and none elsewhere
    gates = clock_gates()
    assert gates > 0
    script = "read_slang %s; synth -top pll_ctrl; select -assert-count %d t:$dlatch t:$_DLATCH_*" \
        % (" ".join(rtl_paths()), gates)
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=str(tmp_path),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            universal_newlines=True)
    assert result.returncode == 0, result.stdout[-2000:]
