# -----------------------------------------------------------------------------
# test_merge.py   Parallel finger merge of an extracted cell
# -----------------------------------------------------------------------------
import pytest

from pllsim import merge

CELL = """* cell
.subckt div23 vdd vss inp inn
X0 t1 bias vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5
X1 vss bias t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X2 t1 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X3 t2 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35
X4 s1t clkn t1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=0.15
X5 vdd m1n vss sky130_fd_pr__res_high_po_1p41 l=3.13
Cw0 bias clkn 1.124e-17
.ends
.subckt other a b
X0 a b b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
X1 a b b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
.ends
"""


def lines_of(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_three_fingers_in_either_orientation_merge_with_their_junctions():
    text, removed = merge.merge_parallel(CELL, ["div23"])
    assert removed == 2
    merged = [line for line in lines_of(text) if "m=3" in line]
    assert merged == ["X0 t1 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.773333 pd=5.72 "
                      "as=0.773333 ps=5.72 w=4 l=0.5 m=3"]
    # t1 holds 1.16 + 0.58 + 0.58 um2 of diffusion in all, as do the merged three
    assert 3 * 0.773333 == pytest.approx(1.16 + 0.58 + 0.58, rel=1e-5)


def test_other_lengths_nets_and_cells_stay_apart():
    text, _ = merge.merge_parallel(CELL, ["div23"])
    cell = text.split(".ends")[0]
    assert sorted(line.split()[0] for line in lines_of(cell)) == ["X0", "X3", "X4", "X5"]
    assert any(line.startswith("X3 t2 bias vss vss") and "m=" not in line for line in lines_of(text))
    assert "X5 vdd m1n vss sky130_fd_pr__res_high_po_1p41 l=3.13" in text
    assert "Cw0 bias clkn 1.124e-17" in text
    # the other cell is left as it is
    assert text.count("X1 a b b b") == 1


def test_shorted_fingers_keep_drain_and_source_apart():
    text, removed = merge.merge_parallel(CELL, ["other"])
    assert removed == 1
    assert "X0 a b b b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2" in text


def test_a_device_with_its_own_multiplier_is_left_alone():
    text, removed = merge.merge_parallel(CELL.replace("as=1.16 ps=8.58 w=4 l=0.5",
                                                      "as=1.16 ps=8.58 w=4 l=0.5 m=2"), ["div23"])
    assert removed == 1
    assert "X2 t1 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5 m=2" in text
    assert "ad=0.87 pd=6.435 as=0.58 ps=4.29 w=4 l=0.5 m=2" in text


def test_missing_cell_and_garbled_lines_fail():
    with pytest.raises(merge.MergeError):
        merge.merge_parallel(CELL, ["div23", "none"])
    with pytest.raises(merge.MergeError):
        merge.merge_parallel(CELL.replace("ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.35",
                                          "ad=x pd=4.29 as=0.58 ps=4.29 w=4 l=0.35"), ["div23"])
    with pytest.raises(merge.MergeError):
        merge.merge_parallel(CELL.replace(".ends\n.subckt other", ".subckt other"), ["div23"])
