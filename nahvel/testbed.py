"""Deck fragments shared by the loop benches: ties, control edges, the reference and the load."""

REF_PERIOD = 10e-9
EDGE_S = 100e-12           # reference source rise and fall


def level(bit):
    return "hi" if bit else "lo"


def ties(band, trim):
    """Band and trim held by a kit tie cell, as the control logic will hold them."""
    nets = {f"b{index}": level((band >> index) & 1) for index in range(4)}
    nets.update({f"trim{index}": level((trim >> index) & 1) for index in range(4)})
    return nets


def control_edge(name, times_levels, supply="vddb"):
    """A control line from a PWL source through two kit buffers (real edges)."""
    points = " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in times_levels)
    return (
        f"v{name}_src {name}_src 0 pwl({points})\n"
        f"r{name}_src {name}_src {name}_a 50\n"
        f"x{name}_b1 {name}_a 0 0 {supply} {supply} {name}_b sky130_fd_sc_hd__buf_1\n"
        f"x{name}_b2 {name}_b 0 0 {supply} {supply} {name} sky130_fd_sc_hd__buf_4\n"
    )


def reference(delay, period=REF_PERIOD, supply="vddb", node="ref", name="ref"):
    """The 100 MHz reference: a 50 Ohm pulse source into a kit inverter pair."""
    high = period / 2 - EDGE_S
    source = f"pulse(0 {{vdd}} {delay:.6g} {EDGE_S:.6g} {EDGE_S:.6g} {high:.6g} {period:.6g})"
    return reference_chain(source, supply, node, name)


def reference_pulses(rises, period=REF_PERIOD, supply="vddb", node="ref", name="ref", high=None):
    """The reference as a PWL of single pulses, each rising through mid-supply at its time in rises.

    A PWL lets a run hold the reference still for a while and then start it at a chosen phase.
    high sets a pulse's flat top, half a period less an edge unless given.
    """
    if high is None:
        high = period / 2 - EDGE_S
    points = ["0 0"]
    for rise in sorted(rises):
        start = rise - EDGE_S / 2
        points.append(f"{start:.6g} 0 {start + EDGE_S:.6g} {{vdd}} {start + EDGE_S + high:.6g} {{vdd}} "
                      f"{start + 2 * EDGE_S + high:.6g} 0")
    return reference_chain(f"pwl({' '.join(points)})", supply, node, name)


def reference_chain(source, supply, node, name="ref"):
    """A 50 Ohm source into a kit inverter pair; name keeps a second chain (the divider's) apart."""
    return f"v{name}_src {name}_src 0 {source}\n" + stimulus_chain(supply, node, name)


def stimulus_chain(supply, node, name):
    """From the source node NAME_src through 50 Ohm and a kit inv_2 and inv_4 to node."""
    return (
        f"r{name}_src {name}_src {name}_a 50\n"
        f"x{name}_i1 {name}_a 0 0 {supply} {supply} {name}_b sky130_fd_sc_hd__inv_2\n"
        f"x{name}_i2 {name}_b 0 0 {supply} {supply} {node} sky130_fd_sc_hd__inv_4\n"
    )


def diode_loads(nets):
    """The oscillator's and dividers' bias diodes, for runs that leave those blocks out."""
    return "".join(
        f"xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
        for net in nets
    )


def detector_and_pump(trim_code):
    """Bias, detector and pump as in the top level, with its wire estimates (spice/nahvel_pll.spice).

    The late flag drives a kit inv_1 in place of the control logic's input.
    """
    return "".join([
        bias_for_pump(),
        "xpfd vdd 0 ref fdiv en_pfd up upb dn dnb late nahvel_pfd\n",
        "cwref ref 0 20f\ncwfdiv fdiv 0 30f\n",
        "cwup up 0 5f\ncwupb upb 0 5f\ncwdn dn 0 5f\ncwdnb dnb 0 5f\n",
        "xlate late 0 0 vddb vddb late_n sky130_fd_sc_hd__inv_1\n",
        pump(trim_code),
    ])


def bias_for_pump():
    """The bias cell with its other outputs on diode loads, and the wires of the pump's bias lines."""
    return "".join([
        "xbias vdd 0 hi ib_vco ib_div ib_c2c0 ib_c2c1 ib_cp icp_ref vmid nahvel_bias\n",
        diode_loads(("ib_vco", "ib_div", "ib_c2c0", "ib_c2c1")),
        "cwib_cp ib_cp 0 15f\ncwicp_ref icp_ref 0 15f\ncwvmid vmid 0 15f\n",
    ])


def pump(trim_code):
    """The pump on up, upb, dn and dnb into vctrl, enabled, its trim tied."""
    tied = ties(0, trim_code)
    trims = " ".join(tied[f"trim{index}"] for index in range(4))
    return f"xcp vdd 0 up upb dn dnb vctrl icp_ref ib_cp {trims} hi lo vmid nahvel_cp\ncwvctrl vctrl 0 10f\n"


def supplies():
    """The IP's supply (measured) and the bench's own for stimulus chains."""
    return (
        "vdd vdd 0 {vdd}\n"
        "vddb vddb 0 {vdd}\n"
        "xtie 0 0 vddb vddb hi lo sky130_fd_sc_hd__conb_1\n"
    )


def converter_load(node="clk_out"):
    """The converter's clock input: a kit clkinv_16 and 100 fF of wire."""
    return (
        f"xconv {node} 0 0 vddb vddb conv_clk sky130_fd_sc_hd__clkinv_16\n"
        f"cwconv {node} 0 100f\n"
    )


DOMAINS = ("bias", "pfd", "cp", "vco", "div", "out")     # the IP's supply pins, vdd_NAME


def pll(band, trim, en_cp="hi", en_pfd="en_pfd", preset="lo", div_rstn="div_rstn"):
    """The whole IP with the converter's clock input as its load, each supply pin on its own source."""
    tied = ties(band, trim)
    bits = " ".join(tied[f"b{index}"] for index in range(4))
    trims = " ".join(tied[f"trim{index}"] for index in range(4))
    pins = " ".join(f"vdd_{domain}" for domain in DOMAINS)
    return (
        "".join(f"vdd_{domain} vdd_{domain} 0 {{vdd}}\n" for domain in DOMAINS)
        + f"xpll {pins} 0 ref fdiv clk_out vtune late {bits} {trims}\n"
        f"+ hi hi {en_cp} {en_pfd} {preset} {div_rstn} nahvel_pll\n"
        + converter_load()
    )
