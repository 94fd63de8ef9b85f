#!/usr/bin/env python3
"""Types out xschem/integ1.sch and xschem/integ2.sch from the device lists below."""

import sys
from pathlib import Path

PORTS = [
    ("VDD", "io"), ("VSS", "io"), ("INP", "i"), ("INN", "i"), ("REFP", "i"), ("REFN", "i"),
    ("VCM", "i"), ("IB", "i"), ("P1", "i"), ("P1B", "i"), ("P1D", "i"), ("P1DB", "i"),
    ("P2", "i"), ("P2B", "i"), ("DP", "i"), ("DPB", "i"), ("DN", "i"), ("DNB", "i"),
    ("RST", "i"), ("RSTB", "i"), ("OUTP", "o"), ("OUTN", "o"), ("FBP", "io"), ("FBN", "io"),
    ("SUMP", "io"), ("SUMN", "io"), ("CMC", "io"),
]
PIN_SYMBOL = {"i": "devices/ipin.sym", "o": "devices/opin.sym", "io": "devices/iopin.sym"}

# pin offsets at rotation 0, relative to the instance origin
OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cap": {"P": (0, -30), "M": (0, 30)},
    "wire": {"P": (0, -30), "M": (0, 30)},
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
    "wire": "sg13g2_pr/cap_cpara.sym",
}


def mos(kind, name, d, g, s, b, w, l, ng=1, note=""):
    pins = {"D": d, "G": g, "S": s, "B": b}
    w = round(w, 3)
    if w / ng > 10:
        raise ValueError(f"{name}: {w / ng:g} um a finger; from about 12 um the kit model's threshold drifts")
    attrs = (f"name={name} l={l}u w={w:g}u ng={ng} m=1 model=sg13_{'lv_nmos' if kind == 'nmos' else 'lv_pmos'}"
             " spiceprefix=X")
    return (kind, name, pins, attrs, note)


def nmos(*args, **kw):
    return mos("nmos", *args, **kw)


def pmos(*args, **kw):
    return mos("pmos", *args, **kw)


def cap(name, plus, minus, side, note=""):
    return ("cap", name, {"P": plus, "M": minus},
            f"name={name} model=cap_cmim w={side}u l={side}u m=1 spiceprefix=X", note)


def wire(name, net, farads, note=""):
    return ("wire", name, {"P": net, "M": "VSS"},
            f"name={name} model=cparasitic C={farads} spiceprefix=X", note)


def tg(name, a, b, gate, gate_bar, wn, wp, note=""):
    """Transmission gate as two kit devices."""
    return [nmos(f"MN{name}", a, gate, b, "VSS", wn, 0.13, note=note),
            pmos(f"MP{name}", a, gate_bar, b, "VDD", wp, 0.13)]


def ota(p):
    """Folded cascode with NMOS input pair; CMFB acts on the PMOS sources through CMC."""
    u = p["pmos_unit"]
    s = p["sink_unit"]
    d = []
    d += [
        nmos("MB0A", "IB", "IB", "nb0", "VSS", 0.6, 0.13, 2,
             "IB sink: short stacked pair, high Vgs, so the legs leak little when IB is off"),
        nmos("MB0B", "nb0", "IB", "VSS", "VSS", 0.6, 0.13, 2),
        nmos("MLAA", "VBP", "IB", "nla", "VSS", 0.3, 0.13, 1, "leg A: half of IB into the PMOS diode"),
        nmos("MLAB", "nla", "IB", "VSS", "VSS", 0.3, 0.13, 1),
        nmos("MLBA", "VBPC", "IB", "nlb", "VSS", 0.3, 0.13, 1, "leg B: PMOS cascode bias"),
        nmos("MLBB", "nlb", "IB", "VSS", "VSS", 0.3, 0.13, 1),
        pmos("MPB", "VBP", "VBP", "VDD", "VDD", u[0] * 2, u[1], 2,
             "two PMOS units; VBP is also the CMFB reference"),
        pmos("MPSP", "FP", "CMC", "VDD", "VDD", u[0] * p["sources"], u[1], p["sources"],
             f"{p['sources']} units: tail/2 + output branch; large WL for flicker"),
        pmos("MPSN", "FN", "CMC", "VDD", "VDD", u[0] * p["sources"], u[1], p["sources"]),
        pmos("MPLC", "VBN", "VBP", "VDD", "VDD", u[0], u[1], 1, "one unit into the sink diode"),
        pmos("MPLD", "VBNC", "VBP", "VDD", "VDD", u[0], u[1], 1, "one unit into the NMOS cascode diode"),
        pmos("MPBC", "VBPC", "VBPC", "VDD", "VDD", 0.15, p["pbc_l"], 1,
             "strong inversion: Vsg exceeds the cascode's by ~0.21 V, so FP sits 0.21 V below VDD"),
        nmos("MNBC", "VBNC", "VBNC", "VSS", "VSS", p["nbc_w"], p["nbc_l"], 1,
             "strong inversion: Vgs exceeds the cascode's by ~0.21 V, so SP sits 0.21 V above VSS"),
        nmos("MBN", "VBN", "VBN", "VSS", "VSS", s[0], s[1], 1, "sink and tail unit, weak inversion"),
        nmos("MT", "TAIL", "VBN", "VSS", "VSS", s[0] * p["tail"], s[1], p["tail"],
             f"{p['tail']} units; its Vds is above the diode's, CMFB absorbs the excess"),
        nmos("MINP", "FP", "SUMP", "TAIL", "VSS", p["in_w"], p["in_l"], p["in_ng"],
             "input pair, weak inversion, gate area for flicker"),
        nmos("MINN", "FN", "SUMN", "TAIL", "VSS", p["in_w"], p["in_l"], p["in_ng"]),
        pmos("MPCP", "OUTP", "VBPC", "FP", "VDD", p["pc_w"], p["pc_l"], p["pc_ng"], "PMOS cascode, weak inversion"),
        pmos("MPCN", "OUTN", "VBPC", "FN", "VDD", p["pc_w"], p["pc_l"], p["pc_ng"]),
        nmos("MNCP", "OUTP", "VBNC", "SP", "VSS", p["nc_w"], p["nc_l"], p["nc_ng"],
             "NMOS cascode, long: NMOS gm/gds is low here"),
        nmos("MNCN", "OUTN", "VBNC", "SN", "VSS", p["nc_w"], p["nc_l"], p["nc_ng"]),
        nmos("MNSP", "SP", "VBN", "VSS", "VSS", s[0] * p["sinks"], s[1], p["sinks"],
             f"{p['sinks']} units: the output branch; at ss it slews a full DAC charge (Cs x 0.5 V) within 2 us"),
        nmos("MNSN", "SN", "VBN", "VSS", "VSS", s[0] * p["sinks"], s[1], p["sinks"]),
    ]
    return d


def cmfb_and_reset(p):
    unit = p["unit"]
    d = []
    for i in range(p["cc"]):
        d.append(cap(f"CCP{i}", "CMC", "FBP", unit, "CMFB sense capacitor" if i == 0 else ""))
        d.append(cap(f"CCN{i}", "CMC", "FBN", unit))
    for i in range(p["cr"]):
        d.append(cap(f"CRP{i}", "RC", "RP", unit, "CMFB refresh capacitor" if i == 0 else ""))
        d.append(cap(f"CRN{i}", "RC", "RN", unit))
    wn, wp = p["cmfb_sw"]
    d += tg("R1P", "RP", "FBP", "P1", "P1B", wn, wp, "refresh cap joins the outputs in phi1")
    d += tg("R1N", "RN", "FBN", "P1", "P1B", wn, wp)
    d += tg("R2P", "RP", "VCM", "P2", "P2B", wn, wp, "and is set to VCM - VBP in phi2")
    d += tg("R2N", "RN", "VCM", "P2", "P2B", wn, wp)
    d.append(pmos("MR1C", "RC", "P1B", "CMC", "VDD", wp, 0.13, 1, "CMC and VBP sit near VDD: PMOS only"))
    d.append(pmos("MR2C", "RC", "P2B", "VBP", "VDD", wp, 0.13, 1))
    d += tg("T1P", "SUMP", "FBP", "RST", "RSTB", 1, 1,
            "reset: Ci shorted and SUM, FB at VCM through the top plate in phi1 and the refresh plate in phi2;"
            " no path to VCM in power-down, when no phase runs")
    d += tg("T1N", "SUMN", "FBN", "RST", "RSTB", 1, 1)
    d += tg("T2P", "RP", "FBP", "RST", "RSTB", 1, 1)
    d += tg("T2N", "RN", "FBN", "RST", "RSTB", 1, 1)
    d += tg("T3P", "TP", "SUMP", "RST", "RSTB", 1, 1)
    d += tg("T3N", "TN", "SUMN", "RST", "RSTB", 1, 1)
    d.append(pmos("MT4", "CMC", "RSTB", "VBP", "VDD", wp, 0.13, 1, "reset: CMC at VBP"))
    d.append(pmos("MK1", "nk1", "P1", "VDD", "VDD", 0.15, 5, 1,
                  "power-down keeper: CMC and VBP at VDD while RST is high and no phase runs, so gate leakage"
                  " into the sources' drains cannot turn them on; weak, a phase gap moves CMC by a few mV"))
    d.append(pmos("MK2", "nk2", "P2", "nk1", "VDD", 0.15, 5, 1))
    d.append(pmos("MK3", "CMC", "RSTB", "nk2", "VDD", 0.15, 5, 1))
    return d


INTEG1 = dict(pmos_unit=(6, 3), sink_unit=(3, 8), sources=13, tail=12, sinks=6, in_w=40, in_l=2,
              in_ng=4, pc_w=24, pc_l=1, pc_ng=4, nc_w=32, nc_l=8, nc_ng=4, pbc_l=3, nbc_w=0.15, nbc_l=15,
              unit=25.77, cc=1, cr=1, cmfb_sw=(1.0, 1.0))


def integ1():
    p = dict(INTEG1)
    unit = p["unit"]
    d = ota(p)
    sw = (1.0, 1.0)
    for side, inp, refa, refb, top_node, bot_node, sum_node, fb in (
            ("P", "INP", "REFP", "REFN", "TP", "BP", "SUMP", "FBP"),
            ("N", "INN", "REFN", "REFP", "TN", "BN", "SUMN", "FBN")):
        first = side == "P"
        d += tg(f"S1{side}", bot_node, inp, "P1D", "P1DB", *sw,
                "Cs1 switches 1u/1u: Ron*Cs1 < 80 ns at ss mid-rail" if first else "")
        d += tg(f"S3{side}", bot_node, refa, "DP", "DPB", *sw)
        d += tg(f"S4{side}", bot_node, refb, "DN", "DNB", *sw)
        d += tg(f"S2{side}", top_node, "VCM", "P1", "P1B", *sw)
        d += tg(f"S5{side}", top_node, sum_node, "P2", "P2B", *sw)
        d.append(cap(f"CS{side}", top_node, bot_node, unit, "Cs1: one 1 pF unit" if first else ""))
        for i in range(8):
            d.append(cap(f"CI{side}{i}", sum_node, fb, unit, "Ci1: eight units, a1 = 1/8" if first and i == 0 else ""))
        # no estimated wire loads: integ1 is drawn, its wiring comes from the extraction, and LVS
        # would count the kit's cparasitic as an ideal element
    d += cmfb_and_reset(p)
    return d


INTEG2 = dict(pmos_unit=(2, 2), sink_unit=(2, 4), sources=8, tail=8, sinks=3, in_w=20, in_l=2, in_ng=2,
              pc_w=8, pc_l=1, pc_ng=1, nc_w=16, nc_l=4, nc_ng=2, pbc_l=6, nbc_w=0.15, nbc_l=24,
              unit=9.08, cc=2, cr=1, cmfb_sw=(0.5, 0.5))


def integ2():
    p = dict(INTEG2)
    unit = p["unit"]
    d = ota(p)
    sw = (0.5, 0.5)
    for side, inp, refa, refb, top_node, bot_node, dac_node, sum_node, fb in (
            ("P", "INP", "REFP", "REFN", "TP", "BP", "DBP", "SUMP", "FBP"),
            ("N", "INN", "REFN", "REFP", "TN", "BN", "DBN", "SUMN", "FBN")):
        first = side == "P"
        d += tg(f"S1{side}", bot_node, inp, "P1D", "P1DB", *sw,
                "switches 0.5u/0.5u: Ron*C < 130 ns at ss mid-rail" if first else "")
        d += tg(f"S6{side}", bot_node, "VCM", "P2", "P2B", *sw)
        d += tg(f"S2{side}", top_node, "VCM", "P1", "P1B", *sw)
        d += tg(f"S5{side}", top_node, sum_node, "P2", "P2B", *sw)
        d += tg(f"S7{side}", dac_node, "VCM", "P1", "P1B", *sw)
        d += tg(f"S3{side}", dac_node, refa, "DP", "DPB", *sw)
        d += tg(f"S4{side}", dac_node, refb, "DN", "DNB", *sw)
        for i in range(4):
            d.append(cap(f"CS{side}{i}", top_node, bot_node, unit, "Cs2: four 125 fF units" if first and i == 0 else ""))
        d.append(cap(f"CD{side}", top_node, dac_node, unit, "Cd2: one unit, d2 = 1/8" if first else ""))
        for i in range(8):
            d.append(cap(f"CI{side}{i}", sum_node, fb, unit, "Ci2: eight units, c2 = 1/2" if first and i == 0 else ""))
        d.append(wire(f"CW{side}1", sum_node, "3f", "estimated wire loads" if first else ""))
        d.append(wire(f"CW{side}2", fb, "3f"))
        d.append(wire(f"CW{side}3", bot_node, "3f"))
        d.append(wire(f"CW{side}4", "OUTP" if first else "OUTN", "3f"))
    d += cmfb_and_reset(p)
    return d


def flatten(items):
    out = []
    for item in items:
        if isinstance(item, list):
            out += flatten(item)
        else:
            out.append(item)
    return out


def schematic(cell, devices, bias_pin):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0

    def lab(x, y, net, left):
        nonlocal label
        label += 1
        flip = 0 if left else 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} lab={net}}}")

    for i, (port, direction) in enumerate(PORTS):
        name = bias_pin if port == "IB" else port
        lines.append(f"C {{{PIN_SYMBOL[direction]}}} -400 {-1000 + 20 * i} 0 0 {{name=p{i + 1} lab={name}}}")

    per_row = 6
    for k, (kind, name, pins, attrs, note) in enumerate(devices):
        x = 400 * (k % per_row)
        y = 200 * (k // per_row)
        lines.append(f"C {{{SYMBOL[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in OFFSETS[kind].items():
            net = pins[pin]
            if net == "IB":
                net = bias_pin
            lab(x + dx, y + dy, net, left=dx < 0)
        if note:
            lines.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main(out_dir):
    out = Path(out_dir)
    (out / "integ1.sch").write_text(schematic("integ1", flatten(integ1()), "IB1"))
    (out / "integ2.sch").write_text(schematic("integ2", flatten(integ2()), "IB2"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
