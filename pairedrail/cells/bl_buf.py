from dataclasses import dataclass

import klayout.db as kdb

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
# Gate groups left to right: A_N, clock, X_N, clocked, clocked, X, clock, A, with contacts at the supply, X,
# the clock, X_N and the supply. A group lines up its PMOS and NMOS stacks in columns, the shorter stack
# towards the group's gate contact, and a column with both is one GatPoly line through the band. Clock
# columns are split into a header and a footer. The clocked groups, empty in most cells, hold the boost
# devices that the other clock gates.
GROUPS = ("A_N", "clock", "X_N", "clocked", "clocked", "X", "clock", "A")
CONTACT_AT = (0, -1, -1, -1, 0, 0, 0, -1)  # column of each group that takes the gate contact
NODES = {0: "c0", 2: "c2", 4: "c3", 6: "c4", 8: "c6"}  # contacted node before each group, and after the last
W_MAX = {model: high for model, (low, high) in devices.W_RANGE.items()}

HALF = CONTACT // 2  # half a contact, and the width of a wire over it
END = RULES["M1_c1"]  # Metal1 end cap past a contact
WIRE = RULES["M1_a"] // 2  # half a plain wire
VIA = RULES["V1_a"] // 2 + RULES["V1_c"]  # half the Metal1 under a via
SPACE = RULES["M1_b"]
VIA_END = RULES["V1_a"] // 2 + RULES["V1_c1"]  # from a via's centre to the end of its Metal1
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


def levels(row, nmos=(), clocked=()):
    """Levels for NMOS strip widths nmos, of which clocked take their gate contact under the strip; nm."""
    tie = devices.TIE_HEIGHT // 2
    base = row.rail_centre("VSS") + tie + RULES["pSD_c1"] + RULES["pSD_j"]
    bottom_bar = (row.rails["VSS"][1] + RULES["M1_e"], row.rails["VSS"][1] + RULES["M1_e"] + RULES["M1_a"])

    # The NMOS strip sits as low as its widest device, the clocked gates' contact and a contact row in
    # each output wall allow, because every nm it drops parts the X link from the X_N link above it.
    n_keep = bottom_bar[1] + SPACE + END
    under = bottom_bar[0] + CONTACT + max(RULES["Cnt_d"] + RULES["Gat_d"], RULES["Cnt_e"])
    floor = max(base + max(nmos, default=0), under + max(clocked, default=0), n_keep + CONTACT + RULES["Cnt_c"])
    n_top = min(floor, base + W_MAX[NMOS])

    # pins clear of the Via1 metal of the tracks under the band
    vias = [_track_centre(y) + VIA_END for y in row.tracks.values() if y[1] <= row.pin_band[0]]
    pin_floor = max(vias, default=row.pin_band[0]) + SPACE
    p_bottom = devices.NWELL_BOTTOM + RULES["NW_c"]
    low = n_top + RULES["Cnt_e"]
    high = p_bottom - RULES["Cnt_e"] - CONTACT
    if high - (low + CONTACT) < SPACE:
        raise PairedrailError("the row leaves no room for two wires between the strips")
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
        pin=(max(n_top - RULES["Cnt_c"] + SPACE, pin_floor), p_bottom + RULES["Cnt_c"] - SPACE),
        n_keep=(n_keep, n_top),
        p_keep=(p_bottom, top_bar[0] - SPACE - END),
    )


def _track_centre(y):
    return sum(y) // 2 // devices.GRID * devices.GRID


# SCHEMATIC

def read(master, schematic=None):
    """The eight gate groups of master, each (PMOS devices, NMOS devices) left to right, from its schematic."""
    if master not in MASTERS:
        raise PairedrailError(f"bl_buf has no master {master} (masters: {', '.join(MASTERS)})")
    path = schematic or SCHEMATICS / f"{master}.spice"
    ports, parts = devices.read_subckt(path, master)
    if ports != PORTS:
        raise PairedrailError(f"{path}: {master} has ports {' '.join(ports)}; the layout draws {' '.join(PORTS)}")
    boost, complement = MASTERS[master]
    bulks = {PMOS: "VDD", NMOS: "VSS"}
    for part in parts.values():
        if part.b != bulks[part.model]:
            raise PairedrailError(
                f"{path}: {part.name} has its bulk on {part.b}; a {part.model} sits on {bulks[part.model]}"
            )
    chains = devices.series_chains(list(parts.values()), PORTS, path)
    strips = []
    for model, supply, clock, other in ((PMOS, "VLH", boost, complement), (NMOS, "VLL", complement, boost)):
        mine = [chain for chain in chains if chain[1][0].model == model]
        strips.append(_strip(path, mine, model, supply, clock, other))
    if bool(strips[0][3]) != bool(strips[1][3]):
        raise PairedrailError(
            f"{path}: only the {PMOS if strips[0][3] else NMOS} boost stacks end on a clocked device; "
            "the layout draws them in all four boost stacks or in none"
        )
    return tuple(zip(*strips))


def _strip(path, chains, model, supply, clock, other):
    """The eight groups of one strip, left to right, from its four stacks."""
    ends = {
        "logic X": (supply, "X"),
        "logic X_N": (supply, "X_N"),
        "boost X": ("X", clock),
        "boost X_N": ("X_N", clock),
    }
    stacks = {}
    for start, chain, end in chains:
        names = " ".join(part.name for part in chain)
        kind = next((key for key, pair in ends.items() if {start, end} == set(pair)), None)
        if kind is None:
            raise PairedrailError(
                f"{path}: the stack {names} runs from {start} to {end}; the layout draws {model} stacks "
                f"from {supply} to X and X_N and from X and X_N to {clock}"
            )
        if kind in stacks:
            first = " ".join(part.name for part in stacks[kind])
            start, end = ends[kind]
            raise PairedrailError(f"{path}: two stacks run from {start} to {end}: {first}, and {names}")
        stacks[kind] = chain if start == ends[kind][0] else chain[::-1]
    for kind, (start, end) in ends.items():
        if kind not in stacks:
            raise PairedrailError(f"{path}: no {model} stack runs from {start} to {end}")

    def split(kind, first, then, required):
        """The stack's leading run gated by first and the rest gated by then, each checked."""
        chain = stacks[kind]
        lead = next((i for i, part in enumerate(chain) if part.g != first), len(chain))
        rest = chain[lead:]
        if lead == 0 or (required and not rest) or any(part.g != then for part in rest):
            order = f"{first}, then {then}" if required else f"{first}, then {then} if any"
            raise PairedrailError(
                f"{path}: the stack {' '.join(p.name for p in chain)} from {ends[kind][0]} to {ends[kind][1]} "
                f"has gates {' '.join(p.g for p in chain)}; the layout draws gates {order}"
            )
        return chain[:lead], rest

    data_x, clock_x = split("logic X", "A_N", clock, True)
    data_xn, clock_xn = split("logic X_N", "A", clock, True)
    boost_x, clocked_x = split("boost X", "X_N", other, False)
    boost_xn, clocked_xn = split("boost X_N", "X", other, False)
    if bool(clocked_x) != bool(clocked_xn):
        raise PairedrailError(
            f"{path}: only one {model} boost stack ends on devices gated by {other}; "
            "the layout draws them in all four boost stacks or in none"
        )
    return (
        data_x,
        clock_x,
        boost_x,
        clocked_x,
        clocked_xn[::-1],
        boost_xn[::-1],
        clock_xn[::-1],
        data_xn[::-1],
    )


# COLUMNS

@dataclass(frozen=True)
class Column:
    group: int
    pmos: object  # Transistor, or None where the PMOS stack is shorter
    nmos: object

    def present(self):
        return [device for device in (self.pmos, self.nmos) if device]

    def line(self):
        """Half the widest GatPoly of the column."""
        return max(devices.half(device.l) for device in self.present())


def column_list(groups):
    """Every column left to right, each group's shorter stack pushed towards the group's contact.

    In a clocked cell the right clock group takes its footers and then its headers in columns of their own.
    """
    clocked = bool(groups[3][0])
    columns = []
    for g, (pmos, nmos) in enumerate(groups):
        if g == 6 and clocked:
            columns += [Column(g, None, footer) for footer in nmos] + [Column(g, header, None) for header in pmos]
            continue
        count = max(len(pmos), len(nmos))
        padded = []
        for stack in (pmos, nmos):
            blank = [None] * (count - len(stack))
            padded.append(list(stack) + blank if CONTACT_AT[g] == 0 else blank + list(stack))
        columns += [Column(g, p, n) for p, n in zip(*padded)]
    return columns


def contact_columns(columns):
    """Index of each group's contact column, None for an empty group; "header" is the right header's."""
    found = {}
    for g in range(len(GROUPS)):
        members = [i for i, column in enumerate(columns) if column.group == g]
        found[g] = members[CONTACT_AT[g]] if members else None
    headers = [i for i, column in enumerate(columns) if column.group == 6 and column.pmos]
    found["header"] = headers[0]
    return found


def _node_pads(columns):
    """Height of each contacted node's Activ pad, (PMOS, NMOS)."""
    pads = {}
    for g, key in NODES.items():
        pads[key] = []
        for side in ("pmos", "nmos"):
            before = [getattr(c, side) for c in columns if c.group < g and getattr(c, side)]
            after = [getattr(c, side) for c in columns if c.group >= g and getattr(c, side)]
            beside = ([before[-1]] if before else []) + ([after[0]] if after else [])
            pads[key].append(devices.pad_height([device.w for device in beside]))
    return pads


def _to_contact(device, pad):
    return devices.half(device.l) + devices.contact_offset(device.w, pad) + HALF


def place(groups):
    """Columns, their x, the x of contacted nodes and named wires, and the least width; nm from the left side."""
    columns = column_list(groups)
    clocked = any(column.group == 3 for column in columns)
    contacts = contact_columns(columns)
    pad_columns = {contacts[g] for g in (1, 2, 3, 4, 5, 6)} | {contacts["header"]}
    pads = _node_pads(columns)
    x = {"c0": devices.EDGE["Activ"] + RULES["Cnt_c"] + HALF}
    at = []
    previous = ["c0", "c0"]  # the node key or the column index last placed in each strip
    wires = max(WIRE + SPACE + VIA, VIA + SPACE + WIRE)  # two wires that may each carry a via

    def device(i, s):
        return (columns[i].pmos, columns[i].nmos)[s]

    def node(key, extra=()):
        # every strip has a device between two contacted nodes, so the last item of each strip is a column
        need = max(at[previous[s]] + _to_contact(device(previous[s], s), pads[key][s]) for s in (0, 1))
        x[key] = devices.snap(max([need, *extra]))
        previous[:] = [key, key]

    def reach(i, toward):
        """Poly of column i towards column toward: its line, or a contact pad facing another group."""
        column = columns[i]
        pad = column.group != columns[toward].group and i in pad_columns
        return max(POLY_HALF, column.line()) if pad else column.line()

    for g in range(len(GROUPS)):
        if g == 2:
            node("c2", [at[contacts[1]] + wires])
        elif g == 4:
            node("c3", [at[contacts[3]] + HALF + END + SPACE + HALF] if clocked else [])
        elif g == 6:
            node("c4", [at[contacts[5]] + HALF + END + SPACE + VIA])
        for i in (i for i, column in enumerate(columns) if column.group == g):
            column = columns[i]
            first = previous[0] == previous[1] and isinstance(previous[0], str)

            # diffusion of each strip
            need = 0
            for s in (0, 1):
                current = device(i, s)
                if current is None:
                    continue
                before = previous[s]
                if isinstance(before, str):
                    need = max(need, x[before] + _to_contact(current, pads[before][s]))
                else:
                    other = device(before, s)
                    right = at[before] - devices.half(other.l) + other.l
                    need = max(need, right + devices.gap(other.w, current.w) + devices.half(current.l))

            # poly beside the previous column, and the wires of the contact columns
            if i and not first:
                need = max(need, at[i - 1] + reach(i - 1, i) + RULES["Gat_b"] + reach(i, i - 1))
            if i == contacts[1]:
                x["in_left"] = at[contacts[0]] - max(0, POLY_HALF - columns[contacts[0]].line())
                need = max(need, x["in_left"] + HALF + END + SPACE + WIRE)
                if clocked:
                    x["h_left"] = x["in_left"] + HALF + END + SPACE + WIRE
                    need = max(need, x["h_left"] + wires)
            elif i == contacts[2]:
                need = max(need, x["c2"] + VIA + SPACE + HALF + END)
            elif i == contacts[4]:
                need = max(need, x["c3"] + HALF + SPACE + HALF + END)
            elif i == contacts[5] and not clocked:
                need = max(need, at[contacts[2]] + reach(contacts[2], i) + RULES["Gat_b"] + reach(i, contacts[2]))
            elif i == contacts[6]:
                need = max(need, x["c4"] + VIA + SPACE + WIRE)
            elif i == contacts["header"] and clocked:
                # the header's pad in the band keeps Gat.b from the footers' poly beside it
                footer = contacts[6]
                beside = max(POLY_HALF, columns[i - 1].line()) if i - 1 == footer else columns[i - 1].line()
                need = max(need, at[i - 1] + beside + RULES["Gat_b"] + POLY_HALF, at[footer] + wires)
            elif i == contacts[7]:
                need = max(need, x["h"] + WIRE + SPACE + HALF + END - max(0, POLY_HALF - column.line()))

            at.append(devices.snap(need))
            if i == contacts["header"]:
                x["h"] = at[i] + WIRE + SPACE + VIA
            elif i == contacts[7]:
                x["in_right"] = at[i] + max(0, POLY_HALF - column.line())
            previous[:] = [i if column.pmos else previous[0], i if column.nmos else previous[1]]

    node("c6")
    least = x["c6"] + HALF + RULES["Cnt_c"] + devices.EDGE["Activ"]
    return columns, at, x, least


# CELL

def draw(master, row, schematic=None):
    groups = read(master, schematic)
    boost, complement = MASTERS[master]
    nmos = [device.w for _, stack in groups for device in stack]
    clocked = [device.w for g in (3, 4) for device in groups[g][1]]
    level = levels(row, nmos, clocked)
    if not row.pin_band[0] <= level.pin[0] < level.pin[1] <= row.pin_band[1]:
        raise PairedrailError("the pins between the strips do not fit in the template's pin band")
    columns, at, x, least = place(groups)
    width = -(-least // row.site_width) * row.site_width
    shift = (width - least) // 2 // devices.GRID * devices.GRID
    at = [value + shift for value in at]
    x = {key: value + shift for key, value in x.items()}
    contacts = contact_columns(columns)
    clocked = contacts[3] is not None
    for key, g in (("clock_left", 1), ("gate_xn", 2), ("gate_x", 5), ("clock_right", 6), ("header_right", "header")):
        x[key] = at[contacts[g]]
    if clocked:
        x["clocked_bottom"], x["clocked_top"] = at[contacts[3]], at[contacts[4]]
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
    p_rows, n_rows = (
        _draw_strip(d, columns, at, x, side, edge, grow, keep)
        for side, edge, grow, keep in (
            ("pmos", level.p_bottom, +1, level.p_keep),
            ("nmos", level.n_top, -1, level.n_keep),
        )
    )

    # gate lines between the strips, joined by a bar at each group's contact
    def line(i, device):
        left = at[i] - devices.half(device.l)
        return left, left + device.l

    def pad(y):
        return y - RULES["Cnt_d"], y + CONTACT + RULES["Cnt_d"]

    bars = {0: pad(level.middle), 2: pad(level.high), 5: pad(level.low), 7: pad(level.middle)}
    for g, (y0, y1) in bars.items():
        members = [i for i, column in enumerate(columns) if column.group == g]
        for i in members:
            p, n = columns[i].pmos, columns[i].nmos
            if p and n:
                x0, x1 = min(line(i, p)[0], line(i, n)[0]), max(line(i, p)[1], line(i, n)[1])
                d.box("GatPoly", x0, level.n_top + RULES["Gat_d"], x1, level.p_bottom - RULES["Gat_d"])
            elif n:
                d.box("GatPoly", line(i, n)[0], level.n_top, line(i, n)[1], y1)
            else:
                d.box("GatPoly", line(i, p)[0], y0, line(i, p)[1], level.p_bottom)
        _bar(d, [line(i, device) for i in members for device in columns[i].present()], y0, y1)

    # headers above the PMOS strip, or in the band on the right of a clocked cell; footers in the band
    for g in (1, 6):
        members = [i for i, column in enumerate(columns) if column.group == g]
        footers = [(i, columns[i].nmos) for i in members if columns[i].nmos]
        headers = [(i, columns[i].pmos) for i in members if columns[i].pmos]
        for i, footer in footers:
            d.box("GatPoly", line(i, footer)[0], level.n_top, line(i, footer)[1], level.low)
        _bar(d, [line(i, footer) for i, footer in footers], *pad(level.low))
        devices.poly_contact(d, at[contacts[g]], level.low)
        if g == 6 and clocked:
            for i, header in headers:
                d.box("GatPoly", line(i, header)[0], level.high, line(i, header)[1], level.p_bottom)
            _bar(d, [line(i, header) for i, header in headers], *pad(level.high))
            devices.poly_contact(d, x["header_right"], level.high)
        else:
            for i, header in headers:
                d.box("GatPoly", line(i, header)[0], level.p_bottom + header.w, line(i, header)[1], level.header)
            _bar(d, [line(i, header) for i, header in headers], *pad(level.header))
            devices.poly_contact(d, at[contacts[g]], level.header)

    # clocked boost gates: PMOS joined above their strip, NMOS below theirs, across the clock contact
    if clocked:
        members = [i for i, column in enumerate(columns) if column.group in (3, 4)]
        tops = [(i, columns[i].pmos) for i in members if columns[i].pmos]
        bottoms = [(i, columns[i].nmos) for i in members if columns[i].nmos]
        bottom = level.bottom_bar[0]
        for i, device in tops:
            d.box("GatPoly", line(i, device)[0], level.p_bottom + device.w, line(i, device)[1], level.header)
        for i, device in bottoms:
            d.box("GatPoly", line(i, device)[0], bottom, line(i, device)[1], level.n_top - device.w)
        _bar(d, [line(i, device) for i, device in tops], *pad(level.header))
        _bar(d, [line(i, device) for i, device in bottoms], *pad(bottom))
        devices.poly_contact(d, x["clocked_top"], level.header)
        devices.poly_contact(d, x["clocked_bottom"], bottom)
        _clear_of_nmos(d, [line(i, device) for i, device in bottoms], x["clocked_bottom"], pad(bottom), level.n_top)

    for contact in (x["in_left"], x["in_right"]):
        devices.poly_contact(d, contact, level.middle)
    devices.poly_contact(d, x["gate_xn"], level.high)
    devices.poly_contact(d, x["gate_x"], level.low)

    # supplies
    tracks = {name: _track_centre(y) for name, y in row.tracks.items()}
    for column in ("c0", "c6"):
        _column_up(d, x[column], p_rows[column], _via(d, x[column], tracks["VLH"])[1])
        via = _via(d, x[column], tracks["VLL"])
        _column_down(d, x[column], n_rows[column], via[0])
        first = n_rows[column][0]
        if first[0] - via[1] < SPACE:
            # a low strip leaves a notch between the via's metal and the first contact row; fill it
            d.box("Metal1", x[column] - VIA, via[0], x[column] + VIA, first[1])

    # outputs: a wall through the band from each strip, crossed over to the other rail's boost gate
    for column, gate, y in (("c2", "gate_x", level.low), ("c4", "gate_xn", level.high)):
        p_last = p_rows[column][-1]
        n_last = n_rows[column][-1]
        d.box("Metal1", x[column] - HALF, n_last[0] - END, x[column] + HALF, p_last[1] + END)
        d.box("Metal1", x[column] - VIA, level.pin[0], x[column] + VIA, level.pin[1])
        reach = HALF + END
        d.box("Metal1", min(x[column], x[gate] - reach), y, max(x[column], x[gate] + reach), y + CONTACT)
    for name, column in (("X", "c2"), ("X_N", "c4")):
        _pin(d, name, x[column] - VIA, level.pin[0], x[column] + VIA, level.pin[1])

    footer_top = level.low + CONTACT + END
    if clocked:
        _clocked_wiring(d, x, level, p_rows, n_rows, tracks[boost], tracks[complement])
    else:
        # boost clock: boost PMOS sources and headers on the top bar, down column h to their track
        d.box("Metal1", x["clock_left"] - HALF - END, level.top_bar[0], x["h"] + WIRE, level.top_bar[1])
        for gate in ("clock_left", "clock_right"):
            d.box("Metal1", x[gate] - HALF - END, level.header, x[gate] + HALF + END, level.header + CONTACT)
        _column_up(d, x["c3"], p_rows["c3"], level.top_bar[1])
        h_via = _via(d, x["h"], tracks[boost])
        d.box("Metal1", x["h"] - WIRE, min(h_via[0], level.top_bar[0]), x["h"] + WIRE, level.top_bar[1])

        # complement: boost NMOS sources and footers on the bottom bar, up the left footer's column to their track
        d.box("Metal1", x["clock_left"] - WIRE, level.bottom_bar[0], x["clock_right"] + WIRE, level.bottom_bar[1])
        _column_down(d, x["c3"], n_rows["c3"], level.bottom_bar[0])
        f_via = _via(d, x["clock_left"], tracks[complement])
        d.box("Metal1", x["clock_left"] - WIRE, level.bottom_bar[0], x["clock_left"] + WIRE, max(f_via[1], footer_top))
        d.box("Metal1", x["clock_right"] - WIRE, level.bottom_bar[0], x["clock_right"] + WIRE, footer_top)

    # Where each clock's track lies over its own strip (the _a master), the boost sources take a
    # second via of their own, except where the via's metal would crowd the X link above a low strip.
    if tracks[boost] > level.p_bottom:
        _via(d, x["c3"], tracks[boost])
    if tracks[complement] < level.n_top and tracks[complement] + VIA_END + SPACE <= level.low:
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


def _clocked_wiring(d, x, level, p_rows, n_rows, boost, complement):
    """Clock wiring of a cell whose boost stacks end on clocked devices; boost and complement are track y.

    The top bar carries the boost clock left of the clock contact and the complement right of it, the
    bottom bar the boost clock left and the complement right. Lane h_left joins the boost clock's halves
    and lane h the complement's, each with a via to its track.
    """
    top, bottom = level.top_bar, level.bottom_bar
    footer_top = level.low + CONTACT + END

    # boost clock: left header and PMOS sources on top, clocked NMOS gates below, lane h_left and the right header
    d.box("Metal1", x["h_left"] - WIRE, top[0], x["c3"] + HALF, top[1])
    d.box("Metal1", x["clock_left"] - HALF - END, level.header, x["clock_left"] + HALF + END, level.header + CONTACT)
    _column_up(d, x["c3"], p_rows["c3"], top[1])
    d.box("Metal1", x["h_left"] - WIRE, bottom[0], x["clocked_bottom"] + HALF + END, bottom[1])
    d.box("Metal1", x["h_left"] - WIRE, bottom[0], x["h_left"] + WIRE, top[1])
    _via(d, x["h_left"], boost)
    header_via = _via(d, x["header_right"], boost)
    header = (level.high - END, level.high + CONTACT + END)
    d.box("Metal1", x["header_right"] - WIRE, min(header_via[0], header[0]), x["header_right"] + WIRE,
          max(header_via[1], header[1]))

    # complement: clocked PMOS gates on top, NMOS sources and right footer below, lane h and the left footer
    d.box("Metal1", x["clocked_top"] - HALF - END, top[0], x["h"] + WIRE, top[1])
    d.box("Metal1", x["clocked_top"] - HALF - END, level.header, x["clocked_top"] + HALF + END, level.header + CONTACT)
    d.box("Metal1", x["c3"] - HALF, bottom[0], x["h"] + WIRE, bottom[1])
    _column_down(d, x["c3"], n_rows["c3"], bottom[0])
    d.box("Metal1", x["clocked_bottom"] - HALF - END, bottom[0], x["clocked_bottom"] + HALF + END, bottom[1])
    d.box("Metal1", x["clock_right"] - WIRE, bottom[0], x["clock_right"] + WIRE, footer_top)
    d.box("Metal1", x["h"] - WIRE, bottom[0], x["h"] + WIRE, top[1])
    _via(d, x["h"], complement)
    footer_via = _via(d, x["clock_left"], complement)
    d.box("Metal1", x["clock_left"] - WIRE, min(footer_via[0], level.low - END), x["clock_left"] + WIRE,
          max(footer_via[1], footer_top))


def _clear_of_nmos(d, lines, contact, pad, n_top):
    """Fail unless the NMOS strip keeps Gat.d from the clocked NMOS gates' poly and Cnt.e from their contact."""
    low, high = pad
    poly = kdb.Region(kdb.Box(min(x0 for x0, _ in lines), low, max(x1 for _, x1 in lines), high))
    poly.insert(kdb.Box(contact - POLY_HALF, low, contact + POLY_HALF, high))
    cont = kdb.Region(kdb.Box(contact - HALF, low + RULES["Cnt_d"], contact + HALF, high - RULES["Cnt_d"]))
    activ = d.region("Activ")
    if not (activ & (poly.sized(RULES["Gat_d"]) + cont.sized(RULES["Cnt_e"]))).is_empty():
        widest = n_top - high - RULES["Gat_d"]
        raise PairedrailError(
            f"the clocked NMOS gates take their contact under the NMOS strip, where the strip and its diffusion "
            f"can be at most {widest / 1000:g}u wide; the clocked NMOS or their neighbours are wider"
        )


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


def _draw_strip(d, columns, at, x, side, edge, grow, keep):
    """One strip's devices in column order; returns the contact rows of each contacted node by key."""
    strip, gates, nodes, keys = [], [], [], []
    for g in range(len(GROUPS) + 1):
        if g in NODES:
            nodes.append(x[NODES[g]])
            keys.append(NODES[g])
        for i, column in enumerate(columns):
            device = getattr(column, side)
            if column.group != g or device is None:
                continue
            if len(nodes) < len(strip) + 1:
                nodes.append(None)
                keys.append(None)
            strip.append(device)
            gates.append(at[i])
    walls = {keys.index("c2"): keep, keys.index("c4"): keep}
    rows = devices.draw_strip(d, strip, gates, nodes, edge, grow, walls)
    return {key: rows[j] for j, key in enumerate(keys) if key}


def _bar(d, lines, y0, y1):
    """GatPoly across several gate lines (x0, x1) between y0 and y1; one line needs none."""
    if len(lines) > 1:
        d.box("GatPoly", min(x0 for x0, _ in lines), y0, max(x1 for _, x1 in lines), y1)
