# -----------------------------------------------------------------------------
# test_model.py   Model bench readings from known data files
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from pllsim import fit
from pllsim import model

GRID = 0.9 + 0.15 * (np.arange(7) - 3)


class Folder:
    """A stand-in run folder whose decks write the given files instead of simulating."""

    def __init__(self, path, files):
        self.folder = str(path)
        self.vdd = 1.8
        self.files = files
        self.seconds = {}

    def data(self, name):
        return "%s/%s" % (self.folder, name)


@pytest.fixture
def fake_decks(monkeypatch):
    def simulate(setting, name, outputs=()):
        for file_name, text in setting.files.items():
            with open(setting.data(file_name), "w") as handle:
                handle.write(text)
        return setting.data("model_%s.log" % name)
    monkeypatch.setattr(model, "simulate", simulate)


def sweep_block(values):
    rows = "".join(" %.6f %.9e\n" % (v, i) for v, i in zip(GRID, values))
    return " v-sweep ipump\n" + rows


def pump_file(up, down, offset=48e-6, leak=None):
    leak = np.zeros(7) if leak is None else leak
    idle = -offset * np.ones(7)
    return (sweep_block(idle) + sweep_block(idle + up) + sweep_block(idle - down)
            + sweep_block(leak))


def test_pump_signs_and_mismatch(tmp_path, fake_decks):
    up = np.full(7, 1.00e-3)
    down = np.full(7, 0.98e-3)
    leak = np.array([3, 2, 1, 0, -1, -2, -4]) * 1e-12
    setting = Folder(tmp_path, {"pump.txt": pump_file(up, down, leak=leak)})
    result = model.pump(setting, GRID)
    assert np.allclose(result["up"], 1.00e-3) and np.allclose(result["down"], 0.98e-3)
    assert np.allclose(result["offset"], 48e-6)
    assert abs(result["mismatch"] - 0.02 / 0.99) < 1e-6
    # worst leakage inside the window (vmid +-0.3 V) keeps its sign
    assert result["leak_window"] == pytest.approx(2e-12)


def test_pump_mismatch_in_both_orders(tmp_path, fake_decks):
    up = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.03, 1.0]) * 1e-3
    down = np.full(7, 1.0e-3)
    first = model.pump(Folder(tmp_path, {"pump.txt": pump_file(up, down)}), GRID)
    second = model.pump(Folder(tmp_path, {"pump.txt": pump_file(down, up)}), GRID)
    assert first["mismatch"] == pytest.approx(second["mismatch"])
    assert first["mismatch"] == pytest.approx(0.03 / 1.015)


def test_pump_rejects_swapped_states_and_short_sweeps(tmp_path, fake_decks):
    up = np.full(7, 1.0e-3)
    with pytest.raises(model.BenchError):
        model.pump(Folder(tmp_path, {"pump.txt": pump_file(-up, up)}), GRID)
    text = pump_file(up, up)
    short = "".join(line + "\n" for line in text.splitlines() if not line.startswith(" 1.2000"))
    with pytest.raises(model.BenchError):
        model.pump(Folder(tmp_path, {"pump.txt": short}), GRID)


def dac_file(charge_plus, charge_minus):
    t = np.arange(0, 20e-9, 5e-12)
    window = 2 / 2.44e9
    win = np.where(((t > 5e-9) & (t < 5e-9 + window)) | ((t > 15e-9) & (t < 15e-9 + window)),
                   1.8, 0.0)
    current = np.where((t > 5e-9) & (t < 5e-9 + window), charge_plus / window, 0.0)
    current += np.where((t > 15e-9) & (t < 15e-9 + window), charge_minus / window, 0.0)
    rows = "".join(" %.6e %.9e %.4f\n" % row for row in zip(t, current, win))
    return " time iout v(win)\n" + rows


def test_old_deck_gives_the_line_through_code_zero(tmp_path, fake_decks):
    icp = 1.0e-3
    lsb = icp / 128
    charge = 100 * lsb * 2 / 2.44e9
    # code +100 sinks, so its charge into the pump node is negative
    setting = Folder(tmp_path, {"dac.txt": dac_file(-charge, charge)})
    result = model.dac(setting, icp, 0.9)
    assert result["lsb"] == pytest.approx(lsb, rel=0.01)
    assert result["ratio"] == pytest.approx(1.0, rel=0.01)
    assert result["charge"][128 + 100] == pytest.approx(charge, rel=0.01)
    assert result["charge"][128] == 0.0 and result["slope"] == 0.0
    with pytest.raises(model.BenchError):
        model.dac(Folder(tmp_path, {"dac.txt": dac_file(charge, -charge)}), icp, 0.9)
    with pytest.raises(model.BenchError):
        model.dac(Folder(tmp_path, {"dac.txt": dac_file(-2.5 * charge, 2.5 * charge)}), icp, 0.9)


ICP = 1.0e-3
WINDOW = 2 / 2.44e9
UNIT = ICP / 128 * WINDOW


def codes_file(charge, header="code charge_c"):
    rows = "".join("%d %.9e\n" % (code, q) for code, q in zip(range(-128, 128), charge))
    return header + "\n" + rows


def dac_log(low, high, window=WINDOW):
    return ("dac_window_s = %.6e\ndac_vtable_v = 0.9\ndac_code0_low_c = %.6e\n"
            "dac_code0_high_c = %.6e\ndac_vlow_v = 0.6\ndac_vhigh_v = 1.2\n"
            % (window, low, high))


def one_polarity(step=0.0):
    charge = UNIT * (np.arange(-128, 128) + 128)
    charge[128:] += step * UNIT
    return charge


def test_table_figures_known_answer(tmp_path, fake_decks):
    charge = one_polarity(step=0.5)
    code0 = charge[128]
    files = {"dac_codes.txt": codes_file(charge),
             "model_dac.log": dac_log(code0 * 0.97, code0 * 1.03)}
    result = model.dac(Folder(tmp_path, files), ICP, 0.9)
    lsb = UNIT * 255.5 / 255
    assert result["lsb_charge"] == pytest.approx(lsb)
    assert result["lsb"] == pytest.approx(lsb / WINDOW)
    assert result["ratio"] == pytest.approx(255.5 / 255)
    assert result["zero_step"] == pytest.approx(1.5 / (255.5 / 255) - 1)
    assert result["code0"] == pytest.approx(128.5 * UNIT)
    assert result["slope"] == pytest.approx(0.06 / 0.6)
    assert result["vtable"] == 0.9
    assert np.allclose(result["charge"], charge, rtol=1e-8)


def test_step_across_code_zero_keeps_its_sign(tmp_path, fake_decks):
    for step in (0.5, -0.5):
        charge = one_polarity(step=step)
        files = {"dac_codes.txt": codes_file(charge),
                 "model_dac.log": dac_log(charge[128], charge[128])}
        result = model.dac(Folder(tmp_path, files), ICP, 0.9)
        mean = (255 + step) / 255
        assert result["zero_step"] == pytest.approx((1 + step) / mean - 1)


def test_table_slope_sign_follows_the_node(tmp_path, fake_decks):
    charge = one_polarity()
    code0 = charge[128]
    falling = {"dac_codes.txt": codes_file(charge),
               "model_dac.log": dac_log(code0 * 1.03, code0 * 0.97)}
    assert model.dac(Folder(tmp_path, falling), ICP, 0.9)["slope"] == pytest.approx(-0.1)


def test_table_missing_short_garbled_or_falling_fails(tmp_path, fake_decks):
    charge = one_polarity()
    code0 = charge[128]
    log = dac_log(code0, code0)
    good = codes_file(charge)
    lines = good.splitlines()
    falling = charge.copy()
    falling[[60, 61]] = falling[[61, 60]]
    cases = ("\n".join(lines[:-1]) + "\n",
             "\n".join(lines[1:]) + "\n",
             good.replace(lines[40], lines[40].split()[0] + " 1.2.3e-15"),
             good.replace(lines[40], lines[40].split()[0] + " nan"),
             "\n".join(lines[:40] + lines[41:] + [lines[40]]) + "\n",
             codes_file(falling))
    for text in cases:
        with pytest.raises(model.BenchError):
            model.dac(Folder(tmp_path, {"dac_codes.txt": text, "model_dac.log": log}), ICP, 0.9)
    with pytest.raises((model.BenchError, fit.FitError)):
        model.dac(Folder(tmp_path, {"dac_codes.txt": good, "model_dac.log": "dac_vtable_v = 0.9\n"}),
                  ICP, 0.9)


def test_table_of_the_wrong_window_or_polarity_fails(tmp_path, fake_decks):
    charge = one_polarity()
    code0 = charge[128]
    with pytest.raises(model.BenchError):
        model.dac(Folder(tmp_path, {"dac_codes.txt": codes_file(charge),
                                    "model_dac.log": dac_log(code0, code0, 8 / 2.44e9)}), ICP, 0.9)
    # a table through code 0, as an offset-binary DAC gives, is not one polarity
    centred = charge - code0 + 1e-18
    with pytest.raises(model.BenchError):
        model.dac(Folder(tmp_path, {"dac_codes.txt": codes_file(centred),
                                    "model_dac.log": dac_log(1e-18, 1e-18)}), ICP, 0.9)


def test_bias_point_reads_park_resistance(tmp_path, fake_decks):
    log = "vmid = 0.9\npark_a = 1e-8 -1e-11\npark_b = 0.0005 -4.0e-7\n"
    setting = Folder(tmp_path, {"model_bias.log": log})
    vmid, rpark = model.bias_point(setting)
    assert vmid == 0.9
    assert rpark == pytest.approx((0.0005 - 1e-8) / (4.0e-7 - 1e-11))
    with pytest.raises((model.BenchError, fit.FitError)):
        model.bias_point(Folder(tmp_path, {"model_bias.log": "vmid = 0.9\n"}))


def test_setting_needs_the_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.BenchError):
        model.Setting("")


def test_large_signal_scaling_recovers_offset_and_slope():
    small = np.array([2.65e9 - 12e6 * b + 35e6 * (GRID - 0.9) for b in range(32)])
    truth = small * (1.004 + 0.0001 * np.arange(32) / 31)[:, None] \
        * (1 + 0.002 * (GRID - 0.9))[None, :]
    starts = [{"band": band, "point": 3, "freq": truth[band, 3]} for band in (0, 15, 31)]
    starts += [{"band": 15, "point": point, "freq": truth[15, point]} for point in (5, 1)]
    table, ratios, slope = model.large_signal(small, starts, GRID)
    assert slope == pytest.approx(0.002, rel=1e-3)
    assert np.allclose(table, truth, rtol=2e-6)
    flat, _, none = model.large_signal(small, starts[:3], GRID)
    assert none == 0.0 and np.allclose(flat[:, 3], truth[:, 3], rtol=2e-6)
    steep = [dict(run, freq=run["freq"] * (1.03 if run["point"] == 5 else 1.0))
             for run in starts]
    with pytest.raises(model.BenchError):
        model.large_signal(small, steep, GRID)


def test_step_times_print_in_order_as_figures(tmp_path):
    setting = Folder(tmp_path, {})
    model.record_step(setting, "model_startup", 61.25, 60.5)
    model.record_step(setting, "model_build", 22.5, 21.0)
    figures = model.step_figures(setting)
    assert [name for name, _, _ in figures] == ["model_startup_s", "model_build_s"]
    assert [value for _, _, value in figures] == [61.25, 22.5]
    assert ("%s = " + figures[0][1]) % (figures[0][0], figures[0][2]) == "model_startup_s = 61.2"
    # a second time for the same step replaces the first
    model.record_step(setting, "model_build", 30.0, 29.0)
    assert model.step_figures(setting)[1][2] == 30.0


def test_child_cpu_grows_with_a_child(tmp_path):
    import subprocess
    import sys
    before = model.child_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    assert model.child_cpu() > before


def test_data_flows_one_way():
    import os
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    code = ("import sys\n"
            "import pllsim.fit, pllsim.spur, pllsim.setting, noise.budget, noise.oscillator\n"
            "later = [name for name in ('pllsim.model', 'pllsim.loop') if name in sys.modules]\n"
            "sys.exit('imported ' + ', '.join(later) if later else 0)\n")
    result = subprocess.run([sys.executable, "-c", code], cwd=root, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
