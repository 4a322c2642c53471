#!/usr/bin/env python3
import pathlib

OUTPUT = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "sar_cdac.spice"

# MIM UNIT
# Kit nominal for sky130_fd_pr__cap_mim_m3_1: 2 fF/um2 on the drawn size plus 0.15 um.
MIM_AREA_CAP = 2.0e-15
MIM_EDGE_BIAS = 0.15
UNIT_SIDE = 5.3

# TOP-PLATE STRAY PER SIDE
# Small-signal figures on a held plate are 5 fF for the sampler (sampler_hold, worst corner)
# and 79.1 fF for the extracted comparator (comp_cap at tt). Over a full-scale swing their
# junctions add several fF more, and the stray does not scale with the MIM corners, so it weighs
# most at ff_hot, where the MIM capacitance is low. The dummy is sized from the stray that
# dac_gain implies, centred between ss_cold and ff_hot (94 and 129 fF at the MIM's nominal
# density). The unit is as large as sampler_tau allows with 1 ns to spare.
WIRE_ESTIMATE = 15e-15
PLATE_STRAY = 112e-15

# smallest MIM worth drawing as a dummy (1.4 um on a side)
DUMMY_FLOOR = 5e-15

# BOTTOM-PLATE WIRING PER HALF
PLATE_PER_UNIT = 1.0e-15
PLATE_ROUTE = 2.0e-15

# DRIVERS
# Widths in um: first stage p and n on VDD, last stage p on VREF and n.
# Pull-ups are LVT at 0.35 um in their own well on VREF, because pfet_01v8
# has about twice the on-resistance at ss_cold with 1.0 V of gate drive.
DRIVER_LENGTH = 0.15
PULL_UP_LENGTH = 0.35
DRIVERS = {
    16: (1.2, 0.6, 5.8, 2.9),
    8: (1.0, 0.5, 3.45, 1.75),
    4: (0.5, 0.42, 1.75, 0.9),
    2: (0.42, 0.42, 0.9, 0.6),
    1: (0.42, 0.42, 0.42, 0.42),
}
FIRST_REASON = {
    16: "drives 5.8 um pull-up",
    8: "drives 3.45 um pull-up",
    4: "drives 1.75 um pull-up",
    2: "minimum width",
    1: "minimum width",
}
LAST_REASON = {
    16: "settles 16 Cu trial in 25 ns",
    8: "settles 8 Cu trial, scaled",
    4: "settles 4 Cu trial, scaled",
    2: "settles 2 Cu trial, scaled",
    1: "minimum width",
}

# VREF DECOUPLING
# The 50 Ohm source alone settles the 16 Cu trial, so this is a local bypass
# for the driver edges and can sit under the MIM array.
DECAP_WIDTH = 5.0
DECAP_LENGTH = 5.0
DECAP_COUNT = 4


def mim_cap(side):
    return MIM_AREA_CAP * (side + MIM_EDGE_BIAS) ** 2


def mim_side(cap):
    return (cap / MIM_AREA_CAP) ** 0.5 - MIM_EDGE_BIAS


def femto(cap):
    return f"{cap * 1e15:.1f}f"


def mos(name, drain, gate, source, bulk, model, width, length, reason):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def half(control, top):
    bit = int(control[-1])
    weight = 2 ** bit
    name = control.lower()
    inverted = f"inv_{name}"
    plate = f"plate_{name}"
    wp1, wn1, wp2, wn2 = DRIVERS[weight]

    lines = [f"* {control}, weight {weight}"]
    for index in range(1, weight + 1):
        lines.append(f"xc_{name}_{index} {top} {plate} sky130_fd_pr__cap_mim_m3_1 "
                     f"w={UNIT_SIDE:g} l={UNIT_SIDE:g}")
    plate_cap = weight * PLATE_PER_UNIT + PLATE_ROUTE
    lines.append(f"cw_{name} {plate} VSS {femto(plate_cap)} $ estimate, met3 plate and route")
    lines += [
        mos(f"mp1_{name}", inverted, control, "VDD", "VDD", "pfet_01v8",
            wp1, DRIVER_LENGTH, FIRST_REASON[weight]),
        mos(f"mn1_{name}", inverted, control, "VSS", "VSS", "nfet_01v8",
            wn1, DRIVER_LENGTH, FIRST_REASON[weight]),
        mos(f"mp2_{name}", plate, inverted, "VREF", "VREF", "pfet_01v8_lvt",
            wp2, PULL_UP_LENGTH, LAST_REASON[weight]),
        mos(f"mn2_{name}", plate, inverted, "VSS", "VSS", "nfet_01v8",
            wn2, DRIVER_LENGTH, LAST_REASON[weight]),
    ]
    return lines


def side(prefix, top):
    unit = mim_cap(UNIT_SIDE)
    stray = PLATE_STRAY
    dummy = 2 * unit - stray

    lines = []
    for bit in range(4, -1, -1):
        for group in ("A", "B"):
            lines += half(f"{prefix}{group}{bit}", top)
            lines.append("")
    if dummy >= DUMMY_FLOOR:
        dummy_side = mim_side(dummy)
        lines += [
            f"* Dummy is 1 Cu less the top-plate stray of {stray * 1e15:.0f} fF.",
            f"xc_dummy_{prefix.lower()} {top} VSS sky130_fd_pr__cap_mim_m3_1 "
            f"w={dummy_side:.2f} l={dummy_side:.2f} $ {dummy * 1e15:.1f} fF, top plate totals 32 Cu",
        ]
    else:
        gain_error = (stray - 2 * unit) / (32 * 2 * unit)
        lines += [
            f"* No dummy: the top-plate stray of {stray * 1e15:.0f} fF already exceeds 1 Cu, so the",
            f"* DAC steps run {gain_error * 100:.1f} % short of VREF/32 for each Cu.",
        ]
    lines.append(f"cw_{top.lower()} {top} VSS {femto(WIRE_ESTIMATE)} $ estimate, top-plate routing")
    return lines


def main():
    ports = ["VREF", "VDD", "VSS", "TOPP", "TOPN"]
    for group in ("PA", "PB", "NA", "NB"):
        ports += [f"{group}{bit}" for bit in range(4, -1, -1)]
    unit = mim_cap(UNIT_SIDE)

    lines = [
        "* Generated by scripts/gen_cdac.py. Change the script and run it again rather than editing here.",
        "",
        ".subckt sar_cdac " + " ".join(ports),
        "",
        f"* Unit Cu/2 is one {UNIT_SIDE:g} um square MIM, {unit * 1e15:.1f} fF nominal against a 40 fF floor.",
        "* Top plates (c0) face TOPP and TOPN. The met3 bottom plates (c1) are driven.",
        "* Pull-ups are LVT in their own well on VREF, for drive at ss_cold.",
        "",
        "* P SIDE",
    ]
    lines += side("P", "TOPP")
    lines += ["", "* N SIDE"]
    lines += side("N", "TOPN")
    lines += ["", "* VREF DECOUPLING"]
    for index in range(1, DECAP_COUNT + 1):
        lines.append(mos(f"md_{index}", "VSS", "VREF", "VSS", "VSS", "nfet_01v8",
                         DECAP_WIDTH, DECAP_LENGTH, "bypass for driver edges"))
    lines += ["", ".ends sar_cdac", ""]
    OUTPUT.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
