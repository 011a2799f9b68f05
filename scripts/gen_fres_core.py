#!/usr/bin/env python3
"""Types out cells/fres_core.spice, the drawn floating-resistor core; scripts/draw_fres_core.py reads the same lists."""
import pathlib

PORTS = ("RA RB XA XB VCN VCP VCNB VCPB NW RPQ RPM VGNA VGNB VCASN VCASP VBN IBF EN ENB VDD VSS")

# unit pair: NMOS and PMOS in parallel, gates at VCN/VCP (VCNB/VCPB for section B)
UNIT_N = (1.0, 13.0)        # W/L 1/13 reaches the servo's conductance at ss and 105 C with VCN below VDD
UNIT_P = (4.55, 13.0)       # Kp = Kn(1 + eta_n), so the common-mode slopes cancel while both conduct
UNIT_N_BODY = "VSS"
UNIT_P_BODY = "NW"

# isolated p-wells: (name, p-well, nBuLay and ring, substrate, w, l) in um; none while the
# unit NMOS bodies sit at VSS (draw_fres_core.py draws one when UNIT_N_BODY is not VSS)
ISOLATION = []

SECTION_A = 7               # units a side; Rg = 10 kOhm at gain 8
SECTION_B = 24              # B/A = 31/7 - 1
REPLICA = 7                 # one half of section A, 20 kOhm at balance

# group: (side label, terminal, far node, gate N, gate P, count)
SECTIONS = [
    ("AA", "RA", "XA", "VCN", "VCP", SECTION_A),
    ("AB", "RB", "XB", "VCN", "VCP", SECTION_A),
    ("BA", "RA", "XA", "VCNB", "VCPB", SECTION_B),
    ("BB", "RB", "XB", "VCNB", "VCPB", SECTION_B),
    ("R", "RPQ", "RPM", "VCN", "VCP", REPLICA),
]

# mirrors, shunt and copy devices, per side; {s} is the side (A or B), {o} the other side
SIDE = [
    ("MNS{s}", "S{s}", "VGN{s}", "VSS", "VSS", "n", 12, 6, "shunt, 72 um2 for the copy match"),
    ("MNK{s}", "X{s}", "VCASN", "S{s}", "VSS", "n", 12, 1, "cascode"),
    ("MNY{s}", "Y{s}", "VGN{s}", "VSS", "VSS", "n", 12, 6, "copy, 72 um2, 0.7 % sigma"),
    ("MNZ{s}", "M{o}", "VCASN", "Y{s}", "VSS", "n", 12, 1, "cascode"),
    ("MPB{s}", "B{s}", "IBF", "VDD", "VDD", "p", 24, 4, "10 uA standing bias"),
    ("MPC{s}", "X{s}", "VCASP", "B{s}", "VDD", "p", 12, 1, "cascode"),
    ("MPM{s}1", "H{s}1", "M{s}", "VDD", "VDD", "p", 24, 4, "mirror input, 96 um2, 0.36 % sigma"),
    ("MPN{s}1", "M{s}", "VCASP", "H{s}1", "VDD", "p", 12, 1, "cascode"),
    ("MPM{s}2", "H{s}2", "M{s}", "VDD", "VDD", "p", 24, 4, "mirror output"),
    ("MPN{s}2", "R{s}", "VCASP", "H{s}2", "VDD", "p", 12, 1, "cascode"),
    ("MNT{s}", "U{s}", "VBN", "VSS", "VSS", "n", 12, 6, "10 uA sink"),
    ("MNU{s}", "R{s}", "VCASN", "U{s}", "VSS", "n", 12, 1, "cascode"),
]

# power-down pulls on the core's inner nodes
PULLS = [
    ("MQS{s}", "S{s}", "ENB", "VSS", "VSS", "n"),
    ("MQY{s}", "Y{s}", "ENB", "VSS", "VSS", "n"),
    ("MQU{s}", "U{s}", "ENB", "VSS", "VSS", "n"),
    ("MQM{s}", "M{s}", "EN", "VDD", "VDD", "p"),
    ("MQH{s}1", "H{s}1", "EN", "VDD", "VDD", "p"),
    ("MQH{s}2", "H{s}2", "EN", "VDD", "VDD", "p"),
    ("MQB{s}", "B{s}", "EN", "VDD", "VDD", "p"),
]
PULL_SIZE = (1.0, 0.5)

DIFFUSION = 0.34            # source and drain length beside the gate, um


def units():
    """Every unit device as (name, drain, gate, source, body, kind, w, l)."""
    rows = []
    for label, terminal, far, gate_n, gate_p, count in SECTIONS:
        for index in range(1, count + 1):
            rows.append((f"MN{label}{index}", terminal, gate_n, far, UNIT_N_BODY, "n", *UNIT_N))
            rows.append((f"MP{label}{index}", terminal, gate_p, far, UNIT_P_BODY, "p", *UNIT_P))
    return rows


def side_devices():
    """Mirror, shunt, copy, bias and pull devices of both sides, with reasons where given."""
    rows = []
    for side, other in (("A", "B"), ("B", "A")):
        for name, d, g, s, b, kind, w, l, reason in SIDE:
            fields = [f.format(s=side, o=other) for f in (name, d, g, s, b)]
            rows.append((*fields, kind, w, l, reason))
        for name, d, g, s, b, kind in PULLS:
            fields = [f.format(s=side, o=other) for f in (name, d, g, s, b)]
            rows.append((*fields, kind, *PULL_SIZE, "pull"))
    return rows


def device_line(name, d, g, s, b, kind, w, l, reason=""):
    model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    line = (f"X{name} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")
    return f"{line}  $ {reason}" if reason else line


def netlist():
    lines = [
        "* Floating MOS gain resistor core: sections A and B, replica, cascode mirrors",
        "* Typed out by scripts/gen_fres_core.py; edit the script, not this file.",
        f".subckt fres_core {PORTS}",
        "",
        f"* unit pairs: NMOS {UNIT_N[0]:g}u/{UNIT_N[1]:g}u and PMOS {UNIT_P[0]:g}u/{UNIT_P[1]:g}u,",
        "* W/L 1/13, Kp = Kn(1 + eta_n) so the common-mode slopes cancel",
    ]
    titles = {"AA": "section A, side A", "AB": "section A, side B", "BA": "section B, side A",
              "BB": "section B, side B", "R": "replica"}
    current = None
    for row in units():
        label = row[0][2:].rstrip("0123456789")
        if label != current:
            lines += ["", f"* {titles[label]}"]
            current = label
        lines.append(device_line(*row))
    current = None
    for row in side_devices():
        side = row[0][-1] if row[0][-1] in "AB" else row[0][-2]
        if side != current:
            lines += ["", f"* shunt, copy, standing bias and mirrors, side {side}"]
            current = side
        lines.append(device_line(*row))
    if ISOLATION:
        lines += ["", "* isolated p-well of the unit NMOS"]
    for name, well, ring, substrate, w, l in ISOLATION:
        lines.append(f"X{name} {well} {ring} {substrate} isolbox w={w:g}u l={l:g}u")
    lines += ["", ".ends fres_core", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    out = pathlib.Path(__file__).resolve().parent.parent / "cells" / "fres_core.spice"
    out.write_text(netlist())
    print(f"wrote {out}")
