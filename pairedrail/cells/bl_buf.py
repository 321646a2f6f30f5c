from dataclasses import dataclass

from .. import devices
from ..devices import CONTACT, NMOS, PMOS, RULES
from ..errors import PairedrailError
from ..kit import ROOT

# boost clock and its complement
MASTERS = {"bl_buf_a": ("PHI", "PHIB"), "bl_buf_b": ("PHIB", "PHI")}
PINS = {
    "A": ("INPUT", "SIGNAL"),
    "A_N": ("INPUT", "SIGNAL"),
    "X": ("OUTPUT", "SIGNAL"),
    "X_N": ("OUTPUT", "SIGNAL"),
    "PHI": ("INPUT", "CLOCK"),
    "PHIB": ("INPUT", "CLOCK"),
    "VLH": ("INOUT", "POWER"),
    "VLL": ("INOUT", "GROUND"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
PORTS = tuple(PINS)
SCHEMATICS = ROOT / "cells" / "bl_buf"

# STRIPS
# Gate columns left to right: A_N, clock, X_N, X, clock, A. The logic and boost columns are one
# GatPoly line through both strips; the clock columns are split into a header on top and a footer below.
P_ORDER = ("XP1", "XP2", "XP5", "XP6", "XP3", "XP4")
N_ORDER = ("XN1", "XN2", "XN5", "XN6", "XN3", "XN4")
SHARED = (0, 2, 3, 5)
W_MAX = {model: high for model, (low, high) in devices.W_RANGE.items()}

HALF = CONTACT // 2  # half a contact, and the width of a wire over it
END = RULES["M1_c1"]  # Metal1 end cap past a contact
WIRE = RULES["M1_a"] // 2  # half a plain wire
VIA = RULES["V1_a"] // 2 + RULES["V1_c"]  # half the Metal1 under a via
SPACE = RULES["M1_b"]
POLY_HALF = devices.POLY_PAD // 2


@dataclass(frozen=True)
class Levels:
    """y of the strips, the band contacts and the bars, from the row; nm."""

    n_top: int  # NMOS strip, aligned at its top
    p_bottom: int  # PMOS strip, aligned at its bottom
    low: int  # lower band contacts (X link, footers)
    high: int  # upper band contacts (X_N link)
    middle: int  # input contacts
    bottom_bar: tuple
    top_bar: tuple
    header: int  # header contacts above the PMOS strip
    pin: tuple  # input pin bars
    n_keep: tuple  # contact rows of the NMOS walls
    p_keep: tuple  # contact rows of the PMOS walls


def levels(row):
    tie = devices.TIE_HEIGHT // 2
    n_top = row.rail_centre("VSS") + tie + RULES["pSD_c1"] + RULES["pSD_j"] + W_MAX[NMOS]
    p_bottom = devices.NWELL_BOTTOM + RULES["NW_c"]
    low = n_top + RULES["Cnt_e"]
    high = p_bottom - RULES["Cnt_e"] - CONTACT
    if high - (low + CONTACT) < SPACE:
        raise PairedrailError("the row leaves no room for two wires between the strips")
    bottom_bar = (row.rails["VSS"][1] + RULES["M1_e"], row.rails["VSS"][1] + RULES["M1_e"] + RULES["M1_a"])
    top_bar = (row.rails["VDD"][0] - RULES["M1_e"] - RULES["M1_a"], row.rails["VDD"][0] - RULES["M1_e"])
    header = p_bottom + W_MAX[PMOS] + RULES["Cnt_e"]
    if header + CONTACT > row.rails["VDD"][0] - SPACE or not top_bar[0] <= header <= top_bar[1]:
        raise PairedrailError("the header contacts do not fit under the VDD rail")
    return Levels(
        n_top=n_top,
        p_bottom=p_bottom,
        low=low,
        high=high,
        middle=(n_top + p_bottom) // 2 - HALF,
        bottom_bar=bottom_bar,
        top_bar=top_bar,
        header=header,
        pin=(n_top - RULES["Cnt_c"] + SPACE, p_bottom + RULES["Cnt_c"] - SPACE),
        n_keep=(bottom_bar[1] + SPACE + END, n_top),
        p_keep=(p_bottom, top_bar[0] - SPACE - END),
    )


# SCHEMATIC

def read(master, schematic=None):
    """The PMOS and NMOS strips of master, in gate order, sized from its schematic."""
    path = schematic or SCHEMATICS / f"{master}.spice"
    ports, parts = devices.read_subckt(path, master)
    if ports != PORTS:
        raise PairedrailError(f"{path}: {master} has ports {' '.join(ports)}; the layout draws {' '.join(PORTS)}")
    strips = []
    for order, model in ((P_ORDER, PMOS), (N_ORDER, NMOS)):
        strip = []
        for name in order:
            if name not in parts:
                raise PairedrailError(f"{path}: {master} has no {name}")
            if parts[name].model != model:
                raise PairedrailError(f"{path}: {name} is a {parts[name].model}, the layout draws a {model}")
            strip.append(parts[name])
        strips.append(strip)
    extra = sorted(set(parts) - set(P_ORDER) - set(N_ORDER))
    if extra:
        raise PairedrailError(f"{path}: the layout draws no {', '.join(extra)}")
    return strips


# COLUMNS

def columns(pmos, nmos):
    """x of every column from the cell's left side, and the least width; nm."""
    strips = (pmos, nmos)

    def line(k):  # half the widest GatPoly of gate column k
        return max(devices.half(pmos[k].l), devices.half(nmos[k].l))

    def gate_to_contact(k, j):  # gate column k to the contact column of node j
        distance = 0
        for strip in strips:
            beside = [strip[i].w for i in (j - 1, j) if 0 <= i < len(strip)]
            pad = devices.pad_height(beside)
            distance = max(distance, devices.half(strip[k].l) + devices.contact_offset(strip[k].w, pad) + HALF)
        return distance

    def shared(k):  # gate column k to the next one across an uncontacted node
        return line(k) + max(devices.gap(strip[k].w, strip[k + 1].w) for strip in strips) + line(k + 1)

    def pad_reach(k):  # how far the poly contact pads of split column k reach from its centre
        return max(POLY_HALF, line(k))

    x = {}
    x["c0"] = devices.EDGE["Activ"] + RULES["Cnt_c"] + HALF
    x["g1"] = x["c0"] + gate_to_contact(0, 0)
    outward = (max(0, POLY_HALF - line(0)), max(0, POLY_HALF - line(5)))  # input contacts off their lines, pads flush
    x["in_left"] = x["g1"] - outward[0]
    x["g2"] = x["g1"] + max(
        shared(0),
        line(0) + RULES["Gat_b"] + pad_reach(1),
        HALF + END + SPACE + WIRE - outward[0],
    )
    x["c2"] = x["g2"] + max(gate_to_contact(1, 2), VIA + SPACE + HALF, WIRE + SPACE + VIA)
    x["g3"] = x["c2"] + max(gate_to_contact(2, 2), VIA + SPACE + HALF + END)
    x["c3"] = x["g3"] + gate_to_contact(2, 3)
    x["g4"] = x["c3"] + gate_to_contact(3, 3)
    x["c4"] = x["g4"] + max(gate_to_contact(3, 4), HALF + END + SPACE + VIA)
    x["g5"] = x["c4"] + max(gate_to_contact(4, 4), VIA + SPACE + WIRE)
    x["h"] = x["g5"] + WIRE + SPACE + VIA
    x["g6"] = max(
        x["h"] + WIRE + SPACE + HALF + END - outward[1],
        x["g5"] + pad_reach(4) + RULES["Gat_b"] + line(5),
        x["g5"] + shared(4),
    )
    x["in_right"] = x["g6"] + outward[1]
    x["c6"] = x["g6"] + gate_to_contact(5, 6)
    least = x["c6"] + HALF + RULES["Cnt_c"] + devices.EDGE["Activ"]
    return x, least


# CELL

def draw(master, row, schematic=None):
    if master not in MASTERS:
        raise PairedrailError(f"bl_buf has no master {master} (masters: {', '.join(MASTERS)})")
    boost, complement = MASTERS[master]
    pmos, nmos = read(master, schematic)
    level = levels(row)
    if not row.pin_band[0] <= level.pin[0] < level.pin[1] <= row.pin_band[1]:
        raise PairedrailError("the pins between the strips do not fit in the template's pin band")
    x, least = columns(pmos, nmos)
    width = -(-least // row.site_width) * row.site_width
    shift = (width - least) // 2 // devices.GRID * devices.GRID
    x = {key: value + shift for key, value in x.items()}
    d = devices.Drawing()

    # rows, wells and ties
    for name in ("VSS", "VDD"):
        y0, y1 = row.rails[name]
        d.box("Metal1", 0, y0, width, y1)
        d.box("Metal1_pin", 0, y0, width, y1)
        d.label("Metal1_text", name, width // 2, row.rail_centre(name))
    devices.draw_ties(d, width, row.rail_centre("VSS"), row.rail_centre("VDD"))
    devices.draw_wells(d, width, row.rail_centre("VDD"))
    d.box("prBoundary", 0, 0, width, row.height)

    # strips
    gates = [x[key] for key in ("g1", "g2", "g3", "g4", "g5", "g6")]
    contacts = [x["c0"], None, x["c2"], x["c3"], x["c4"], None, x["c6"]]
    p_rows = devices.draw_strip(d, pmos, gates, contacts, level.p_bottom, +1, {2: level.p_keep, 4: level.p_keep})
    n_rows = devices.draw_strip(d, nmos, gates, contacts, level.n_top, -1, {2: level.n_keep, 4: level.n_keep})

    # gate lines between the strips
    def line(k, device):
        left = gates[k] - devices.half(device.l)
        return left, left + device.l

    for k in SHARED:
        x0 = min(line(k, pmos[k])[0], line(k, nmos[k])[0])
        x1 = max(line(k, pmos[k])[1], line(k, nmos[k])[1])
        d.box("GatPoly", x0, level.n_top + RULES["Gat_d"], x1, level.p_bottom - RULES["Gat_d"])
    for k in (1, 4):
        footer, header = nmos[k], pmos[k]
        d.box("GatPoly", line(k, footer)[0], level.n_top, line(k, footer)[1], level.low)
        d.box("GatPoly", line(k, header)[0], level.p_bottom + header.w, line(k, header)[1], level.header)
        devices.poly_contact(d, gates[k], level.low)
        devices.poly_contact(d, gates[k], level.header)
    for contact in (x["in_left"], x["in_right"]):
        devices.poly_contact(d, contact, level.middle)
    devices.poly_contact(d, x["g3"], level.high)
    devices.poly_contact(d, x["g4"], level.low)

    # supplies
    tracks = {name: sum(row.tracks[name]) // 2 // devices.GRID * devices.GRID for name in row.tracks}
    for column in ("c0", "c6"):
        _column_up(d, x[column], p_rows[contacts.index(x[column])], _via(d, x[column], tracks["VLH"])[1])
        _column_down(d, x[column], n_rows[contacts.index(x[column])], _via(d, x[column], tracks["VLL"])[0])

    # outputs: a wall through the band from each strip, crossed over to the other rail's boost gate
    for column, gate, y in (("c2", "g4", level.low), ("c4", "g3", level.high)):
        p_last = p_rows[contacts.index(x[column])][-1]
        n_last = n_rows[contacts.index(x[column])][-1]
        d.box("Metal1", x[column] - HALF, n_last[0] - END, x[column] + HALF, p_last[1] + END)
        d.box("Metal1", x[column] - VIA, level.pin[0], x[column] + VIA, level.pin[1])
        reach = HALF + END
        d.box("Metal1", min(x[column], x[gate] - reach), y, max(x[column], x[gate] + reach), y + CONTACT)
    for name, column in (("X", "c2"), ("X_N", "c4")):
        _pin(d, name, x[column] - VIA, level.pin[0], x[column] + VIA, level.pin[1])

    # boost clock: boost PMOS sources and headers on the top bar, down column h to their track
    d.box("Metal1", x["g2"] - HALF - END, level.top_bar[0], x["h"] + WIRE, level.top_bar[1])
    for gate in ("g2", "g5"):
        d.box("Metal1", x[gate] - HALF - END, level.header, x[gate] + HALF + END, level.header + CONTACT)
    _column_up(d, x["c3"], p_rows[3], level.top_bar[1])
    h_via = _via(d, x["h"], tracks[boost])
    d.box("Metal1", x["h"] - WIRE, min(h_via[0], level.top_bar[0]), x["h"] + WIRE, level.top_bar[1])

    # complement: boost NMOS sources and footers on the bottom bar, up column g2 to their track
    d.box("Metal1", x["g2"] - WIRE, level.bottom_bar[0], x["g5"] + WIRE, level.bottom_bar[1])
    _column_down(d, x["c3"], n_rows[3], level.bottom_bar[0])
    f_via = _via(d, x["g2"], tracks[complement])
    footer_top = level.low + CONTACT + END
    d.box("Metal1", x["g2"] - WIRE, level.bottom_bar[0], x["g2"] + WIRE, max(f_via[1], footer_top))
    d.box("Metal1", x["g5"] - WIRE, level.bottom_bar[0], x["g5"] + WIRE, footer_top)

    # Where each clock's track lies over its own strip (the _a master), the boost sources take a
    # second via of their own.
    if tracks[boost] > level.p_bottom:
        _via(d, x["c3"], tracks[boost])
    if tracks[complement] < level.n_top:
        _via(d, x["c3"], tracks[complement])

    # inputs
    for name, contact, x0, x1 in (
        ("A_N", x["in_left"], devices.EDGE["Metal1"], x["in_left"] + HALF + END),
        ("A", x["in_right"], x["in_right"] - HALF - END, width - devices.EDGE["Metal1"]),
    ):
        d.box("Metal1", x0, level.pin[0], x1, level.pin[1])
        _pin(d, name, x0, level.pin[0], x1, level.pin[1])

    # tracks
    for name, (y0, y1) in row.tracks.items():
        d.box("Metal2", 0, y0, width, y1)
        d.box("Metal2_pin", 0, y0, width, y1)
        d.label("Metal2_text", name, width // 2, (y0 + y1) // 2)
    return d.component(master)


def _pin(d, name, x0, y0, x1, y1):
    d.box("Metal1_pin", x0, y0, x1, y1)
    d.label("Metal1_text", name, (x0 + x1) // 2 // devices.GRID * devices.GRID, (y0 + y1) // 2)


def _via(d, x, y):
    """Via1 centred at (x, y) with its Metal1 end caps; returns the Metal1's y interval."""
    half = RULES["V1_a"] // 2
    d.box("Via1", x - half, y - half, x + half, y + half)
    metal = (y - half - RULES["V1_c1"], y + half + RULES["V1_c1"])
    d.box("Metal1", x - VIA, metal[0], x + VIA, metal[1])
    return metal


def _column_up(d, x, rows, top):
    """Metal1 over a PMOS contact column, capped at its side at the band and run up to top."""
    first = rows[0]
    d.box("Metal1", x - HALF - END, first[0], x + HALF + END, first[1])
    d.box("Metal1", x - HALF, first[0], x + HALF, max(top, rows[-1][1] + END))


def _column_down(d, x, rows, bottom):
    """Metal1 over an NMOS contact column, capped at its side at the band and run down to bottom."""
    first = rows[0]
    d.box("Metal1", x - HALF - END, first[0], x + HALF + END, first[1])
    d.box("Metal1", x - HALF, min(bottom, rows[-1][0] - END), x + HALF, first[1])
