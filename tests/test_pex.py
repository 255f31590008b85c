import pytest

from nahvel import pex

SCHEMATIC = """** sch_path: cell.sch
.subckt cell vdd vss in
+ out
*.PININFO vdd:B vss:B in:I out:O
.ends
"""

EXTRACTED = """* NGSPICE file created from cell_flat.ext
.subckt cell_flat out in vss
+ vdd
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5 M=8
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2 as=0.3 ps=2.2 w=1 l=0.15
C0 out vss 1.5f
.ends
"""


def test_ports_in_the_schematic_order():
    text = pex.rewrite(EXTRACTED, SCHEMATIC, "cell")
    assert ".subckt cell vdd vss in out\n" in text
    assert text.rstrip().endswith(".ends")


def test_merged_count_becomes_mult_and_m():
    lines = pex.rewrite(EXTRACTED, SCHEMATIC, "cell").splitlines()
    merged = next(line for line in lines if line.startswith("X0"))
    single = next(line for line in lines if line.startswith("X1"))
    assert merged.endswith("w=4 l=0.5 mult=8 m=8")
    assert "M=" not in merged
    assert "mult" not in single
    assert "C0 out vss 1.5f" in lines


def test_a_port_missing_from_the_layout_fails():
    cut = EXTRACTED.replace("+ vdd\n", "+ vdd_other\n")
    with pytest.raises(pex.NetlistError, match="ports differ"):
        pex.rewrite(cut, SCHEMATIC, "cell")


def test_no_subckt_fails():
    with pytest.raises(pex.NetlistError):
        pex.rewrite("* empty\n", SCHEMATIC, "cell")
    with pytest.raises(pex.NetlistError):
        pex.rewrite(EXTRACTED, SCHEMATIC, "other")


def test_missing_files_fail(tmp_path):
    with pytest.raises(pex.NetlistError, match="no "):
        pex.main("cell", folder=tmp_path)


def test_small_couplings_go_to_ground_at_both_ends():
    text = EXTRACTED.replace("C0 out vss 1.5f\n", "C0 out vss 1.5f\nC1 out in 0.2f\nC2 in out 0.1f\nC3 out in 2f\n")
    lines = pex.rewrite(text, SCHEMATIC, "cell").splitlines()
    assert "C3 out in 2f" in lines
    assert not any(line.startswith(("C1 ", "C2 ")) for line in lines)
    grounded = {line.split()[1]: line.split()[3] for line in lines if line.startswith("Cground")}
    assert grounded == {"in": "0.3f", "out": "0.3f"}
    assert lines[-1] == ".ends"


def test_a_garbled_capacitor_fails():
    text = EXTRACTED.replace("C0 out vss 1.5f", "C0 out vss 1.5x")
    with pytest.raises(pex.NetlistError, match="unreadable"):
        pex.rewrite(text, SCHEMATIC, "cell")


NODES = """* top
.subckt other a b
C9 a b 50f
.ends
.subckt nahvel_cp vdd vss vctrl
X0 vctrl g up_common vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
X1 idle g dn_common vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
C1 up_common vss 16.274f $ **FLOATING
C2 vctrl up_common 4.5f
C3 up_common
+ dn_common 0.5f
C4 vctrl vss 95f
.ends
"""


def test_net_capacitance_sums_every_capacitor_on_the_net():
    assert pex.net_capacitance(NODES, "nahvel_cp", "up_common") == pytest.approx(21.274e-15)
    assert pex.net_capacitance(NODES, "nahvel_cp", "dn_common") == pytest.approx(0.5e-15)
    assert pex.net_capacitance(NODES, "nahvel_cp", "vctrl") == pytest.approx(99.5e-15)
    # another cell's capacitors are not counted
    assert pex.net_capacitance(NODES, "other", "a") == pytest.approx(50e-15)


def test_net_capacitance_of_a_net_without_capacitors_is_zero():
    assert pex.net_capacitance(NODES, "nahvel_cp", "idle") == 0.0


def test_net_capacitance_fails_on_an_absent_net_cell_or_garbled_value():
    with pytest.raises(pex.NetlistError, match="no net"):
        pex.net_capacitance(NODES, "nahvel_cp", "uo_p")
    with pytest.raises(pex.NetlistError):
        pex.net_capacitance(NODES, "nahvel_pfd", "up_common")
    with pytest.raises(pex.NetlistError):
        pex.net_capacitance(NODES.replace("16.274f", "16.2x74f"), "nahvel_cp", "up_common")
