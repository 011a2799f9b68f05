#!/usr/bin/env python3
"""Draws the fres_core layout with gdstk from the device lists of gen_fres_core.py."""
import collections
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from gen_fres_core import (ISOLATION, PORTS, PULLS, SECTIONS, SIDE, UNIT_N, UNIT_N_BODY, UNIT_P,  # noqa: E402
                           UNIT_P_BODY, side_devices, units)

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "fres_core.gds"

LAYER = {"nBuLay": (32, 0), "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
         "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
         "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0)}
TEXT = {"Metal2": (10, 25), "Metal3": (30, 25)}

# device rules (um), from the kit's sg13_hv PCells
END = 0.34          # end diffusion beside a gate
INNER = 0.38        # shared diffusion between two gates
CONT = 0.16
ENDCAP = 0.18       # gate past Activ
TAB = 0.48          # gate past Activ on the contact side
WELL = 0.62         # NWell around thick-oxide Activ
BUS = 0.5           # Metal2 bus width in the array
STRAP = 1.0         # Metal3 and Metal4 over the resistor's buses
STUB = 0.2          # Metal2 stub width
TRACK = 0.4         # Metal3 track width
TRACK_PITCH = 1.5
BUS_PITCH = 1.5

SUPPLY = "VSS"       # substrate and side NMOS
RING = 2.0          # NWell ring of an isolated p-well
RING_GAP = 0.8      # from the p-well's Activ to the ring

# unit array
PITCH = 6.8         # row pitch, set by the PMOS unit, its ntap and the next row's ntap
DEVICE_Y = 1.2      # device Activ above the row's tap
TAP_H = 0.5
JOG = (0.3, 0.7)    # Metal1 jog to the buses, above the Activ bottom


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, net, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=texttype))

    def contacts(self, x0, y0, x1, y1):
        """A column or row of contacts centred in the box, 0.34 pitch or looser."""
        across_x, across_y = x1 - x0, y1 - y0
        count_x = max(1, int((across_x - CONT) / 0.34 + 1e-6) + 1)
        count_y = max(1, int((across_y - CONT) / 0.34 + 1e-6) + 1)
        step_x = (across_x - CONT) / (count_x - 1) if count_x > 1 else 0
        step_y = (across_y - CONT) / (count_y - 1) if count_y > 1 else 0
        for i in range(count_x):
            for j in range(count_y):
                x = snap(x0 + (i * step_x if count_x > 1 else (across_x - CONT) / 2))
                y = snap(y0 + (j * step_y if count_y > 1 else (across_y - CONT) / 2))
                self.rect("Cont", x, y, x + CONT, y + CONT)

    def via1(self, x, y):
        """Via1 centred at (x, y) with its Metal1 and Metal2 pads."""
        x, y = snap(x), snap(y)
        self.rect("Metal1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal2", x - 0.1, y - 0.15, x + 0.1, y + 0.15)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.rect("Metal2", x - 0.1, y - 0.15, x + 0.1, y + 0.15)
        self.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def mos(draw, x, y, kind, width, length, nets, gates):
    """Fingers along x: nets are the diffusions (one more than the gates), gates the finger nets.

    Returns the terminals as (net, x, y of the via, role) for the routes above.
    """
    terminals = []
    position = x
    diffusions = []
    for index, net in enumerate(nets):
        size = END if index in (0, len(nets) - 1) else INNER
        diffusions.append((net, position, position + size))
        position += size + (length if index < len(gates) else 0)
    right = position
    draw.rect("Activ", x, y, right, y + width)
    if kind == "p":
        draw.rect("pSD", x - 0.18, y - 0.4, right + 0.18, y + width + 0.55)

    for index, (net, left, end) in enumerate(diffusions):
        centre = snap(diffusion_centre(index, len(diffusions), left, end))
        draw.contacts(centre - CONT / 2, y + 0.07, centre + CONT / 2, y + width - 0.07)
        draw.rect("Metal1", centre - 0.08, y, centre + 0.08, y + width)
        terminals.append((net, centre, y + width - 0.4, "diffusion"))

    for index, net in enumerate(gates):
        left = diffusions[index][2]
        centre = snap(left + length / 2)
        draw.rect("GatPoly", left, y - ENDCAP, left + length, y + width + TAB)
        draw.rect("Cont", centre - CONT / 2, y + width + 0.25, centre + CONT / 2, y + width + 0.41)
        draw.rect("Metal1", centre - 0.13, y + width + 0.2, centre + 0.13, y + width + 0.85)
        terminals.append((net, centre, y + width + 0.705, "gate"))
    return terminals


def diffusion_centre(index, count, left, right):
    """End contacts sit 0.11 from the gate, as the PCell puts them."""
    if index == 0:
        return right - 0.11 - CONT / 2
    if index == count - 1:
        return left + 0.11 + CONT / 2
    return (left + right) / 2


def tap(draw, x0, x1, y, kind):
    """Substrate (kind n, p+ in pSD) or well (kind p, n+) tie strip, TAP_H tall."""
    draw.rect("Activ", x0, y, x1, y + TAP_H)
    if kind == "n":
        draw.rect("pSD", x0 - 0.3, y - 0.3, x1 + 0.3, y + TAP_H + 0.3)
    draw.contacts(x0 + 0.1, y + (TAP_H - CONT) / 2, x1 - 0.1, y + (TAP_H + CONT) / 2)
    draw.rect("Metal1", x0, y, x1, y + TAP_H)


# unit order

def unit_order():
    """Group labels along the array, each group's centroid at the array's centre.

    The odd groups (7 each) take the centre slot or a -2 -1 +3 / +2 +1 -3 triple, and every other slot
    pairs with its mirror, so every group sums to zero about the centre.
    """
    counts = {label: count for label, *_, count in SECTIONS}
    total = sum(counts.values())
    half = total // 2
    odd = [label for label, count in counts.items() if count % 2]
    slots = {}
    fixed = [[0], [-2, -1, 3], [2, 1, -3]]
    if len(odd) > len(fixed) or (total % 2 == 0) == bool(len(odd) % 2):
        raise SystemExit("draw_fres_core: no centroid pattern for these section sizes")
    for label, places in zip(odd, fixed[:len(odd)] if total % 2 else fixed[1:len(odd) + 1]):
        for place in places:
            slots[place] = label
        counts[label] -= len(places)
    pairs = {label: count // 2 for label, count in counts.items()}
    free = [k for k in range(1, half + 1) if k not in slots and -k not in slots]
    given = collections.Counter()
    total_pairs = sum(pairs.values())
    for step, k in enumerate(free, 1):
        label = max(pairs, key=lambda name: (pairs[name] * step / total_pairs - given[name], pairs[name]))
        given[label] += 1
        slots[k] = slots[-k] = label
    if given != collections.Counter({k: v for k, v in pairs.items() if v}):
        raise SystemExit("draw_fres_core: the pairs do not fill the array")
    return [slots[k] for k in range(-half, half + 1) if k in slots]


# unit array

def draw_array(draw):
    """NMOS column at left, PMOS column in the NW well at right, Metal2 buses along y.

    Returns the bus places by net, the connections that go down to the tracks as (net, x, y),
    the array's left and right edges and its top.
    """
    groups = {label: (terminal, far, gate_n, gate_p) for label, terminal, far, gate_n, gate_p, _ in SECTIONS}
    order = ["dummy"] + unit_order() + ["dummy"]
    wanted = collections.Counter(name[2:].rstrip("0123456789") for name, *_ in units())
    if wanted != collections.Counter({label: 2 * count for label, count in collections.Counter(order[1:-1]).items()}):
        raise SystemExit("draw_fres_core: the array does not hold exactly the unit pairs of units()")
    length_n, width_n = UNIT_N[1], UNIT_N[0]
    length_p, width_p = UNIT_P[1], UNIT_P[0]
    span_n = length_n + 2 * END
    span_p = length_p + 2 * END

    far_nets = between([far for _, _, far, *_ in SECTIONS], SECTIONS[-1][2])
    terminal_nets = between([terminal for _, terminal, *_ in SECTIONS], SECTIONS[-1][1])
    gate_n_nets = list(dict.fromkeys(gate for *_, gate, _, _ in SECTIONS))
    gate_p_nets = list(dict.fromkeys(gate for *_, gate, _ in SECTIONS))

    # columns; the far buses keep one order on both sides, so XA and XB each take an inner and an outer place
    x_n = BUS_PITCH * len(far_nets) + 0.5
    x_terminal = x_n + span_n + 0.9
    x_p = x_terminal + BUS_PITCH * (len(terminal_nets) - 1) + 1.4
    isolated = UNIT_N_BODY != SUPPLY
    if isolated:
        x_p += 0.6
    x_far_right = x_p + span_p + 1.2
    buses = {}
    for index, net in enumerate(far_nets):
        buses.setdefault(net, []).append(0.5 + BUS_PITCH * index)
        buses[net].append(x_far_right + BUS_PITCH * index)
    for index, net in enumerate(terminal_nets):
        buses.setdefault(net, []).append(x_terminal + BUS_PITCH * index)
    middle_n, middle_p = x_n + span_n / 2, x_p + span_p / 2
    gate_x = {}
    for nets, middle in ((gate_n_nets, middle_n), (gate_p_nets, middle_p)):
        for index, net in enumerate(nets):
            gate_x[net] = middle + 1.34 * (2 * index - len(nets) + 1)
            buses.setdefault(net, []).append(gate_x[net])
    # body tie buses, two for each column (the two bodies may be one net)
    ties = {"n": [x_n + 4.0, x_n + span_n - 4.0], "p": [x_p + 4.0, x_p + span_p - 4.0]}
    for kind, net in (("n", UNIT_N_BODY), ("p", UNIT_P_BODY)):
        buses.setdefault(net, []).extend(ties[kind])
    if len(set(gate_x.values()) | {x for places in ties.values() for x in places}) != len(gate_x) + 4:
        raise SystemExit("draw_fres_core: gate and tie buses collide")

    top = len(order) * PITCH
    for row, label in enumerate(order):
        base = row * PITCH
        device_y = base + DEVICE_Y
        jog_y = device_y + sum(JOG) / 2
        dummy = label == "dummy"
        for kind, x, span, width, length, body in (("n", x_n, span_n, width_n, length_n, UNIT_N_BODY),
                                                    ("p", x_p, span_p, width_p, length_p, UNIT_P_BODY)):
            gate = body if dummy else groups[label][2 if kind == "n" else 3]
            mos_unit(draw, x, device_y, kind, width, length, gate_x.get(gate, ties[kind][0]))
            tap_left, tap_right = (x + 0.07, x + span - 0.07) if dummy else (x + 0.6, x + span - 0.6)
            tap(draw, tap_left, tap_right, base, kind)
            for place in ties[kind]:
                draw.via1(place, base + TAP_H / 2)
            if dummy:
                for centre in (x + 0.15, x + span - 0.15):
                    draw.rect("Metal1", centre - 0.08, base + TAP_H / 2, centre + 0.08, device_y + 0.2)
        if dummy:
            continue
        terminal, far, *_ = groups[label]
        left_far = buses[far][0]
        right_far = buses[far][1]
        draw.rect("Metal1", left_far - 0.15, device_y + JOG[0], x_n + 0.23, device_y + JOG[1])
        draw.rect("Metal1", x_n + span_n - 0.23, device_y + JOG[0], x_p + 0.23, device_y + JOG[1])
        draw.rect("Metal1", x_p + span_p - 0.23, device_y + JOG[0], right_far + 0.15, device_y + JOG[1])
        for place in (left_far, right_far, buses[terminal][0]):
            draw.via1(place, jog_y)

    # wells and buses
    draw.rect("NWell", x_p - WELL, -WELL, x_p + span_p + WELL, top - PITCH + DEVICE_Y + width_p + WELL)
    bottom = -0.5
    for net, places in buses.items():
        for place in places:
            draw.rect("Metal2", place - BUS / 2, bottom, place + BUS / 2, top)
            draw.label("Metal2", net, place, top - 1.0)

    # Metal3 and Metal4 straps over the resistor's buses, joined at every row
    for net in far_nets + terminal_nets:
        for place in buses[net]:
            strap(draw, place, bottom, top, len(order))
    side_nets = {net for row in side_devices() for net in row[1:5]}
    drops = [(net, place, bottom) for net, places in buses.items() if net in far_nets or net in side_nets
             for place in places]
    if isolated:
        inner = (x_n - RING_GAP, -RING_GAP, x_n + span_n + RING_GAP, top - PITCH + DEVICE_Y + width_n + 1.3)
        between_jogs = [row * PITCH + PITCH - 2.0 for row in range(len(order) - 1)]
        drops.append((UNIT_N_BODY, x_n + span_n / 2, isolation_ring(draw, *inner, between_jogs)))
    if UNIT_N_BODY == UNIT_P_BODY:
        # the p-well and the NWell are apart, so their tie buses meet on a track
        drops += [(UNIT_N_BODY, place, bottom) for place in ties["n"] + ties["p"]]
    return buses, drops, (0.0, x_far_right + BUS_PITCH * len(far_nets)), top


def strap(draw, x, bottom, top, rows):
    for layer in ("Metal3", "Metal4"):
        draw.rect(layer, x - STRAP / 2, bottom, x + STRAP / 2, top)
    for row in range(rows):
        for y in (row * PITCH + 2.0, row * PITCH + 5.0):
            draw.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            draw.rect("Via3", x - 0.095, y + 0.505, x + 0.095, y + 0.695)


def isolation_ring(draw, x0, y0, x1, y1, side_contacts):
    """NWell ring over an nBuLay around the box, tied to the p-well's net along its bottom; returns the tie's y.

    The unit rows' Metal1 jogs cross the ring's sides, so there the n+ gets only small contacted
    islands at side_contacts, between the jogs, to keep within LU.d.
    """
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    for layer, inset, width in (("NWell", 0, RING), ("Activ", (RING - TAP_H) / 2, TAP_H)):
        left, bottom, right, top = outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset
        draw.rect(layer, left, bottom, right, bottom + width)
        draw.rect(layer, left, top - width, right, top)
        draw.rect(layer, left, bottom, left + width, top)
        draw.rect(layer, right - width, bottom, right, top)
    box = (outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
    draw.rect("nBuLay", *box)
    if len(ISOLATION) != 1:
        raise SystemExit("draw_fres_core: an isolated p-well needs its one isolbox in gen_fres_core")
    (*_, width, length), = ISOLATION
    if abs(box[2] - box[0] - width) > 0.01 or abs(box[3] - box[1] - length) > 0.01:
        raise SystemExit(f"draw_fres_core: the nBuLay is {box[2] - box[0]:.2f} x {box[3] - box[1]:.2f} um, "
                         f"the isolbox of gen_fres_core {width:g} x {length:g} um")
    middle, top_middle = outer[1] + RING / 2, outer[3] - RING / 2
    for y in (middle, top_middle):
        draw.contacts(x0 + 1.0, y - CONT / 2, x1 - 1.0, y + CONT / 2)
        draw.rect("Metal1", x0, y - TAP_H / 2, x1, y + TAP_H / 2)
    for x in (outer[0] + RING / 2, outer[2] - RING / 2):
        for y in side_contacts:
            draw.contacts(x - CONT / 2, y - 0.25, x + CONT / 2, y + 0.25)
            draw.rect("Metal1", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
    draw.via1((x0 + x1) / 2, middle)
    return middle


def between(nets, replica):
    """The side nets with the replica's between them, so that A and B see the same neighbour."""
    sides = [net for net in dict.fromkeys(nets) if net != replica]
    return sides[:len(sides) // 2] + [replica] + sides[len(sides) // 2:]


def mos_unit(draw, x, y, kind, width, length, gate_place):
    """One unit with its gate contact under the gate bus at gate_place."""
    right = x + 2 * END + length
    draw.rect("Activ", x, y, right, y + width)
    if kind == "p":
        draw.rect("pSD", x - 0.18, y - 0.4, right + 0.18, y + width + 0.55)
    for centre in (x + 0.15, right - 0.15):
        draw.contacts(centre - CONT / 2, y + 0.07, centre + CONT / 2, y + width - 0.07)
        draw.rect("Metal1", centre - 0.08, y, centre + 0.08, y + width)
    draw.rect("GatPoly", x + END, y - ENDCAP, right - END, y + width + TAB)
    gate_place = snap(gate_place)
    draw.rect("Cont", gate_place - CONT / 2, y + width + 0.25, gate_place + CONT / 2, y + width + 0.41)
    draw.rect("Metal1", gate_place - 0.13, y + width + 0.2, gate_place + 0.13, y + width + 0.85)
    draw.via1(gate_place, y + width + 0.705)


# side devices: shunts, copies, standing bias, mirrors and pulls

PAIRS = [("MNS{s}", "MNY{s}"), ("MPM{s}1", "MPM{s}2")]
NMOS_ORDER = ["MNT{s}", "MNU{s}", "MQU{s}", "MQS{s}", "MNS{s}", "MQY{s}", "MNK{s}", "MNZ{s}"]
PMOS_ORDER = ["MPN{s}2", "MPN{s}1", "MQH{s}2", "MPM{s}1", "MQH{s}1", "MQM{s}", "MPB{s}", "MQB{s}", "MPC{s}"]
FINGER = 12.0       # widest finger


def side_plan(side):
    """The side's devices as (kind, finger width, length, diffusion nets, gate nets), NMOS then PMOS.

    A mirror pair or a shunt/copy pair is one ABBA block: drain A, source, drain B, source, drain A.
    """
    placed = NMOS_ORDER + PMOS_ORDER + [second for _, second in PAIRS]
    if sorted(placed) != sorted(name for name, *_ in SIDE + PULLS):
        raise SystemExit("draw_fres_core: the side row does not place exactly the devices of SIDE and PULLS")
    rows = {row[0]: row for row in side_devices()}
    paired = {first.format(s=side): second.format(s=side) for first, second in PAIRS}
    plans = []
    for order in (NMOS_ORDER, PMOS_ORDER):
        group = []
        for pattern in order:
            name = pattern.format(s=side)
            _, drain, gate, source, _, kind, width, length, _ = rows[name]
            if name in paired:
                _, drain_b, gate_b, source_b, _, _, width_b, length_b, _ = rows[paired[name]]
                if (gate_b, source_b, width_b, length_b) != (gate, source, width, length):
                    raise SystemExit(f"draw_fres_core: {name} and {paired[name]} cannot be interdigitated")
                group.append((kind, width / 2, length, [drain, source, drain_b, source, drain], [gate] * 4))
                continue
            fingers = max(1, int(-(-width // FINGER)))
            nets = [drain if index % 2 == 0 else source for index in range(fingers + 1)]
            group.append((kind, width / fingers, length, nets, [gate] * fingers))
        plans.append(group)
    return plans


def span(plan):
    _, _, length, nets, gates = plan
    return 2 * END + (len(nets) - 2) * INNER + len(gates) * length


def draw_side(draw, drops, array_left, array_right, labelled):
    """Both sides in one row under the array, B mirrored, PMOS of both in one VDD well in the middle,
    and Metal3 tracks between the row and the array."""
    nmos_a, pmos_a = side_plan("A")
    nmos_b, pmos_b = side_plan("B")
    groups = [("n", nmos_a), ("p", pmos_a + pmos_b[::-1]), ("n", nmos_b[::-1])]
    gap, group_gap = 0.8, 2.5

    # nets and tracks, the array's first
    nets = [net for _, group in groups for plan in group for net in plan[3] + plan[4]]
    dropped = [net for net, *_ in drops]
    ordered = [net for net in ["XA", "RA", "RPM", "RB", "XB", SUPPLY] if net in dropped]
    ordered += [net for net in dict.fromkeys(dropped) if net not in ordered]
    track_nets = ordered + sorted(set(nets) - set(ordered))
    track_top = min(-2.0, min(y for *_, y in drops) - 1.0)
    track_y = {net: track_top - TRACK_PITCH * index for index, net in enumerate(track_nets)}
    tallest = max(plan[1] for _, group in groups for plan in group)
    row_y = min(track_y.values()) - 1.0 - tallest - 0.85

    # x places, centred under the array, then nudged off the array buses that come down to the tracks
    places, x = [], 0.0
    for index, (kind, group) in enumerate(groups):
        if index:
            x += group_gap
        start = x
        for plan in group:
            places.append((kind, plan, x))
            x += span(plan) + gap
        x -= gap
    width = x
    descending = [(net, place) for net, place, _ in drops]

    def clashes(shift):
        for kind, plan, left in places:
            for net, centre, _ in stub_places(plan, left + shift):
                for bus_net, bus_x in descending:
                    if bus_net != net and abs(bus_x - centre) < BUS / 2 + STUB / 2 + 0.3 \
                            and track_y[net] > track_y[bus_net] - 0.5:
                        return True
        return False

    centre_shift = (array_left + array_right) / 2 - width / 2
    for step in range(200):
        shift = centre_shift + 0.05 * (step // 2 + 1) * (-1) ** step if step else centre_shift
        if not clashes(shift):
            break
    else:
        raise SystemExit("draw_fres_core: no place for the side row clear of the array buses")

    # devices, taps and wells
    ends = collections.defaultdict(list)
    for index, (kind, group) in enumerate(groups):
        members = [(plan, left + shift) for k, plan, left in places if any(plan is p for p in group) and k == kind]
        first = members[0][1]
        last = members[-1][1] + span(members[-1][0])
        supply = SUPPLY if kind == "n" else "VDD"
        tap_y = row_y - 1.3
        tap(draw, first, last, tap_y, kind)
        for plan, left in members:
            _, finger, length, diffusions, gates = plan
            terminals = mos(draw, left, row_y, kind, finger, length, diffusions, gates)
            for net, centre, via_y, role in terminals:
                if role == "diffusion" and net == supply:
                    draw.rect("Metal1", centre - 0.08, tap_y + TAP_H / 2, centre + 0.08, row_y + 0.2)
                draw.via1(centre, via_y)
                draw.rect("Metal2", centre - STUB / 2, via_y - 0.15, centre + STUB / 2, track_y[net] + 0.15)
                draw.via2(centre, track_y[net])
                ends[net].append(centre)
        if kind == "p":
            draw.rect("NWell", first - WELL, tap_y - WELL, last + WELL, row_y + FINGER + WELL)

    # array buses down to their tracks
    for net, place, start in drops:
        draw.rect("Metal2", place - BUS / 2, track_y[net] - 0.15, place + BUS / 2, start)
        draw.via2(place, track_y[net])
        ends[net].append(place)

    for net, places_x in ends.items():
        y = track_y[net]
        draw.rect("Metal3", min(places_x) - 0.3, y - TRACK / 2, max(places_x) + 0.3, y + TRACK / 2)
        if net in PORTS.split() and net not in labelled:
            draw.label("Metal3", net, min(places_x), y)
    return row_y - 1.3 - WELL, shift, shift + width


def stub_places(plan, left):
    """(net, x, role) of a device's terminals, as mos() will draw them."""
    _, _, length, nets, gates = plan
    found, x = [], left
    for index, net in enumerate(nets):
        size = END if index in (0, len(nets) - 1) else INNER
        found.append((net, snap(diffusion_centre(index, len(nets), x, x + size)), "diffusion"))
        if index < len(gates):
            found.append((gates[index], snap(x + size + length / 2), "gate"))
        x += size + (length if index < len(gates) else 0)
    return found


def main():
    draw = Drawing("fres_core")
    buses, drops, (left, right), top = draw_array(draw)
    bottom, side_left, side_right = draw_side(draw, drops, left, right, set(buses))
    draw.rect("ThickGateOx", min(left, side_left) - 1.0, bottom - 0.5, max(right, side_right) + 1.0, top + 0.5)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("fres_core", unit=1e-6, precision=5e-9)
    library.add(draw.cell)
    library.write_gds(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
