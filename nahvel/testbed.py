"""Deck fragments shared by the loop benches: ties, control edges, the reference and the load."""

PRESET_BAND = 6            # 3.2 GHz nearest vmid at tt (band 6 reads 3217 MHz at 0.9 V)
PRESET_TRIM = 0            # 8 pump units, 64 uA: about 1.2 MHz with the 300 to 400 MHz/V of band 6
REF_PERIOD = 10e-9


def level(bit):
    return "hi" if bit else "lo"


def ties(band=PRESET_BAND, trim=PRESET_TRIM):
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


def reference(delay, period=REF_PERIOD, supply="vddb", node="ref"):
    """The 100 MHz reference: a 50 Ohm pulse source into a kit inverter pair."""
    high = period / 2 - 100e-12
    return (
        f"vref_src ref_src 0 pulse(0 {{vdd}} {delay:.6g} 100p 100p {high:.6g} {period:.6g})\n"
        f"rref_src ref_src ref_a 50\n"
        f"xref_i1 ref_a 0 0 {supply} {supply} ref_b sky130_fd_sc_hd__inv_2\n"
        f"xref_i2 ref_b 0 0 {supply} {supply} {node} sky130_fd_sc_hd__inv_4\n"
    )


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


def pll(band=PRESET_BAND, trim=PRESET_TRIM, en_cp="hi", en_pfd="en_pfd", preset="lo", div_rstn="div_rstn"):
    """The whole IP with the converter's clock input as its load."""
    tied = ties(band, trim)
    bits = " ".join(tied[f"b{index}"] for index in range(4))
    trims = " ".join(tied[f"trim{index}"] for index in range(4))
    return (
        f"xpll vdd 0 ref fdiv clk_out vtune late {bits} {trims}\n"
        f"+ hi hi {en_cp} {en_pfd} {preset} {div_rstn} nahvel_pll\n"
        + converter_load()
    )
