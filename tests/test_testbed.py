import re
from pathlib import Path

from benches import loop_settle
from nahvel import testbed

TOP = Path(__file__).resolve().parent.parent / "spice" / "nahvel_pll.spice"
NETS = ("ref", "fdiv", "up", "upb", "dn", "dnb", "vctrl", "ib_cp", "icp_ref", "vmid")


def wire_caps(text):
    """Wire estimates as {net: value} from lines 'cwNAME net ground value'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^cw\S*\s+(\S+)\s+\S+\s+(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def test_detector_and_pump_carry_the_top_levels_wires():
    top = wire_caps(TOP.read_text())
    bench = wire_caps(testbed.detector_and_pump(3))
    for net in NETS:
        assert bench[net] == top[net], net


def test_detector_and_pump_ties_the_trim():
    text = testbed.detector_and_pump(5)
    assert "xcp vdd 0 up upb dn dnb vctrl icp_ref ib_cp hi lo hi lo hi lo vmid nahvel_cp" in text


class FlatCurve:
    """A band that runs at 3.2 GHz whatever vtune."""

    def spice_expression(self, node):
        return f"3.2e9 + 0*v({node})"

    def __call__(self, voltage):
        return 3.2e9


def test_divided_clock_takes_the_reference_chain():
    curve = FlatCurve()
    text = loop_settle.accumulator(curve, 0.9, 0.6e-12)
    # the divider's chain is the reference's, named div
    assert testbed.stimulus_chain("vddb", "fdiv", "div") in text
    assert testbed.stimulus_chain("vddb", "ref", "ref") in testbed.reference(0.0)
    assert "xdiv_i1 div_a 0 0 vddb vddb div_b sky130_fd_sc_hd__inv_2" in text
    assert "xdiv_i2 div_b 0 0 vddb vddb fdiv sky130_fd_sc_hd__inv_4" in text
    assert f"tanh({loop_settle.EDGE_GAIN}*sin(" in text


def ports(text, name):
    """Ports of .subckt name, continuation lines included."""
    lines = text.replace("\n+", " ").splitlines()
    header = next(line for line in lines if line.startswith(f".subckt {name} "))
    return header.split()[2:]


def test_pll_feeds_every_supply_pin_on_its_own_source():
    top = ports(TOP.read_text(), "nahvel_pll")
    text = testbed.pll(8, 3)
    instance = next(line for line in text.replace("\n+", " ").splitlines() if line.startswith("xpll "))
    nets = instance.split()[1:-1]
    assert len(nets) == len(top)
    supplies = [port for port in top if port.startswith("vdd")]
    assert supplies == [f"vdd_{domain}" for domain in testbed.DOMAINS]
    for supply in supplies:
        assert nets[top.index(supply)] == supply
        assert f"{supply} {supply} 0 {{vdd}}" in text
