# -----------------------------------------------------------------------------
# test_cp_node.py   Pump node deck against an ideal pump and filter
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "cp_node.sp")

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

RULE = "*" + "-" * 78

# 1 mA into 10 pF and 0.1 pF behind 1 kohm. The detector stand-in turns up
# on 0.1 ns after the reference edge and off 0.35 ns after the divider edge,
# and its down pulse lasts 0.2 ns, so its own skew is +50 ps.
IDEAL = """
.subckt ideal_filter in vctrl
cin     in    0     10p
rvc     in    vctrl 1k
cvc     vctrl 0     0.1p
rc1     in    c1    1g
cc1     c1    0     1p
.ends ideal_filter
vvmid   vmid  0     {VMID}
vupb    upb   0     pwl(0 1.8 {tref + 0.1n} 1.8 {tref + 0.11n} 0
+                   {tref + lead + 0.35n} 0 {tref + lead + 0.36n} 1.8)
vdn     dn    0     pwl(0 0 {tref + lead + 0.1n} 0 {tref + lead + 0.11n} DNHIGH
+                   {tref + lead + 0.3n} DNHIGH {tref + lead + 0.31n} 0)
bsrc    0     out   i = (1.8 - v(upb)) / 1.8 * 1m
bsnk    out   0     i = v(dn) / 1.8 * 1m
vam     out   node  0
xlpf    node  vctrl ideal_filter
"""


def with_ideal_blocks(vmid="0.9", dn_high="1.8"):
    """The deck with its bias, detector, pump, DAC and filter replaced."""
    lines = open(DECK).read().splitlines()
    titles = [i for i, line in enumerate(lines) if line == RULE]
    first = next(i for i in titles if lines[i + 1].startswith("* Bias, detector"))
    last = next(i for i in titles if lines[i + 1].startswith("* Preset"))
    ideal = IDEAL.replace("VMID", vmid).replace("DNHIGH", dn_high)
    body = lines[1:first] + [ideal] + lines[last:]
    return "\n".join([lines[0], ".param vdd = 1.8"] + body) + "\n"


def run(tmp_path, deck):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    failed = result.returncode != 0 or "error:" in output
    return figures, failed, output


# -----------------------------------------------------------------------------
# known answer
# -----------------------------------------------------------------------------
@needs_ngspice
def test_excursion_and_margin_of_an_ideal_pump(tmp_path):
    figures, failed, output = run(tmp_path, with_ideal_blocks())
    assert not failed, output

    assert figures["vmid_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["window_top_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["window_bottom_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["compliance_top_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["detector_skew_ps"] == pytest.approx(50, abs=2)

    # the skew is taken out, so the pump sees exactly the pulses asked for
    for start in ("top", "bottom"):
        assert figures["pulse_ns_shortest_" + start] == pytest.approx(0.37, abs=0.005)
        assert figures["pulse_ns_longest_" + start] == pytest.approx(2.03, abs=0.005)
        assert figures["charge_pc_longest_" + start] == pytest.approx(2.03, rel=0.01)
        assert figures["excursion_mv_shortest_" + start] == pytest.approx(37 / 1.01, rel=0.01)
        assert figures["excursion_mv_longest_" + start] == pytest.approx(203 / 1.01, rel=0.01)
    assert figures["start_v_longest_top"] == pytest.approx(1.2, abs=1e-3)
    assert figures["start_v_longest_bottom"] == pytest.approx(0.6, abs=1e-3)

    # from the top the upper end is nearer, from the bottom the lower end
    top = 1400 - (1200 + 203 / 1.01)
    assert figures["margin_mv_longest_top"] == pytest.approx(top, abs=2)
    assert figures["margin_mv_longest_bottom"] == pytest.approx(200, abs=2)
    assert figures["margin_mv_shortest_top"] == pytest.approx(1400 - 1200 - 37 / 1.01, abs=2)
    assert figures["margin_mv"] == pytest.approx(top, abs=2)


# -----------------------------------------------------------------------------
# missing and garbled inputs
# -----------------------------------------------------------------------------
@needs_ngspice
def test_no_down_pulse_fails(tmp_path):
    figures, failed, _ = run(tmp_path, with_ideal_blocks(dn_high="0"))
    assert failed
    assert "margin_mv" not in figures


@needs_ngspice
def test_vmid_far_from_mid_rail_fails(tmp_path):
    figures, failed, _ = run(tmp_path, with_ideal_blocks(vmid="0.2"))
    assert failed
    assert "margin_mv" not in figures


def test_stand_in_replaces_every_block():
    deck = with_ideal_blocks()
    for block in ("bias", "pfd", "cp", "qdac", "lpf", "vco_core", "xfmr", "vco_tune"):
        assert not re.search(r"^x\w+\s.*\s%s\s*$" % block, deck, re.MULTILINE), block
    assert "shold0" in deck and ".control" in deck
