from dataclasses import dataclass

import klayout.db as kdb

from . import devices, schematic
from .devices import CONTACT, NMOS, PMOS, RULES
from .errors import PairedrailError
from .route import METAL, POLY, Grid, Net, Router

# STRIPS
# nm. The NMOS strip hangs from N_TOP and the PMOS strip stands on P_BOTTOM, so that the channel between
# them is the same in every cell and holds four levels of Metal1 and poly contacts.
N_TOP = 980
P_BOTTOM = 2480
W_MAX = {NMOS: 500, PMOS: 600}
NWELL_BOTTOM = P_BOTTOM - RULES["NW_c"]
PITCH = 85  # placement and routing grid
HALF = CONTACT // 2
END = RULES["M1_c1"]
WIRE = RULES["M1_a"] // 2
VIA_HALF = RULES["V1_a"] // 2
VIA_METAL = VIA_HALF + RULES["V1_c"]  # half the Metal1 across a via
VIA_CAP = VIA_HALF + RULES["V1_c1"]  # half the Metal1 along a via
VIA_LENGTH = 430  # Metal1 pad along a via, long enough for Metal1's least area on its own
SQUARE = 155  # half a square Metal1 pad of least area
ISLAND_GAP = 680  # between end contacts of two diffusion islands of one strip
MARGIN = 340  # from the cell's side to the first contact
PIN = (680, 210)  # least signal pin, along the row and across it
GATE_PITCH = 6 * PITCH  # between gates that share an uncontacted node, room for a poly contact between
CONTACT_REACH = 4 * PITCH  # from a gate to a supply contact
ROUTED_REACH = 5 * PITCH  # from a gate to a contact that the channel routes, so that the gate's contact fits beside
SUPPLIES = {0: "VLH", 1: "VLL"}

# Contact rows keep clear of the channel's two outermost Metal1 rows on either side, which run under
# them; a contact's Activ pad grows past narrow devices to hold its row.
KEEP = {0: (2710, P_BOTTOM + W_MAX[PMOS]), 1: (N_TOP - W_MAX[NMOS], 730)}
PAD_HEIGHT = {0: 2870 + RULES["Cnt_c"] - P_BOTTOM, 1: N_TOP - 570 + RULES["Cnt_c"]}

# ROUTING GRID
# The channel's 17 rows run from 1040 to 2400. Metal1 may also run over either strip wherever it holds no
# contact, from the row that keeps clear of the VSS rail to the one that keeps clear of the VDD rail.
BELOW = 6
ROW0 = 1040 - BELOW * PITCH
ROWS = 33
CHANNEL = (BELOW, BELOW + 16)  # edge rows of the channel, where the strips' contact columns join it
POLY_ROWS = (BELOW + 1, BELOW + 15)
CONTACT_ROWS = tuple(range(BELOW + 2, BELOW + 15))
PIN_ROWS = tuple(range(BELOW + 4, BELOW + 16))
UNDER = 170  # a Metal1 row this close to a clock track couples to it


@dataclass
class Item:
    kind: str  # contact, device or node
    net: str = None
    device: object = None
    x: int = 0
    pad: int = 0  # Activ height of a contact, taller than its devices so its contact clears the channel's edge rows
    supply: bool = False


def draw(function, master, row, schematic_path=None):
    stage = schematic.read(function, master, schematic_path)
    for chain in stage.chains:
        for device in chain.devices:
            if device.w > W_MAX[device.model]:
                raise PairedrailError(
                    f"{master}: {device.name} w={device.w / 1000:g}u does not fit the row; "
                    f"the strips take {device.model} up to {W_MAX[device.model] / 1000:g}u"
                )
    _check_row(row)
    strips, width = place(stage, row)
    cell = Cell(function, stage, row, strips, width)
    cell.route()
    return cell.draw()


def _close(region, space, least):
    """A net's shapes with every gap narrower than space filled, and every neck that the filling leaves
    between two shapes that meet only at a corner widened to the least width, then filled again."""
    closed = region.merged()
    for _ in range(4):
        closed = closed.sized(space // 2, 5).sized(-(space // 2), 5)
        necks = closed.width_check(least)
        if necks.is_empty():
            return closed
        for pair in necks.each():
            centre = pair.bbox().center()
            x = round(centre.x / devices.GRID) * devices.GRID
            y = round(centre.y / devices.GRID) * devices.GRID
            closed.insert(kdb.Box(x - least // 2, y - least // 2, x + least // 2, y + least // 2))
        closed.merge()
    raise PairedrailError("a net's shapes keep a neck narrower than the least width after filling")


def _cuts(contacts):
    """One contact cut for each cluster of a net's contacts whose pads overlap, so that cuts keep their space."""
    reach = (2 * HALF + RULES["Cnt_b"]) // PITCH
    kept = []
    for i, j in sorted(contacts):
        if all(max(abs(i - a), abs(j - b)) > reach for a, b in kept):
            kept.append((i, j))
    return kept


def via_pad(net, x, y):
    """Metal1 under a via to net's track, large enough on its own: grown away from the channel on a clock track,
    and square on a supply track, whose rail leaves no room to grow along it."""
    if net == "VLL":
        return x - SQUARE, y - 110, x + SQUARE, y + 200
    if net == "VLH":
        return x - SQUARE, y - 200, x + SQUARE, y + 110
    if net == "PHIB":
        return x - VIA_METAL, y + VIA_CAP - VIA_LENGTH, x + VIA_METAL, y + VIA_CAP
    return x - VIA_METAL, y - VIA_CAP, x + VIA_METAL, y - VIA_CAP + VIA_LENGTH


def _check_row(row):
    tracks = {name: sum(y) // 2 for name, y in row.tracks.items()}
    if not (row.rails["VSS"][1] < tracks["VLL"] < tracks["PHIB"] < N_TOP + 300 and P_BOTTOM - 300 < tracks["PHI"] < tracks["VLH"]):
        raise PairedrailError("the template's tracks do not lie over the strips as the generator draws them")


# PLACEMENT

def islands(chains):
    """Diffusion islands that chain the given stacks end to end, each a list of Items left to right."""
    remaining = list(chains)
    result = []
    while remaining:
        degree = {}
        for chain in remaining:
            for net in (chain.rail, chain.far):
                degree[net] = degree.get(net, 0) + 1
        odd = [net for net, count in degree.items() if count % 2]
        fars = [chain.far for chain in remaining]
        start = next((net for net in odd if net in fars), odd[0] if odd else fars[0])
        path = [Item("contact", start)]
        current = start
        while True:
            chain = next((c for c in remaining if current in (c.rail, c.far)), None)
            if chain is None:
                break
            remaining.remove(chain)
            forward = current == chain.far
            ordered = chain.devices[::-1] if forward else chain.devices
            for k, device in enumerate(ordered):
                if k:
                    path.append(Item("node"))
                path.append(Item("device", device=device))
            current = chain.rail if forward else chain.far
            path.append(Item("contact", current))
        result.append(path)
    return result


def _pairs(stage, kind):
    """Boost islands that each join one stack of either rail at their clock, the first rail on the left."""
    left, right = (stage.of(kind, rail) for rail in stage.rails)
    result = []
    for one, other in zip(left, right):
        result += islands([one, other])
    result += islands(left[len(right):] + right[len(left):])
    for k, island in enumerate(result):
        if island[0].net == stage.rails[1] or island[-1].net == stage.rails[0]:
            result[k] = island[::-1]
    return result


def _pad(items, k):
    beside = [items[k + step].device for step in (-1, 1) if 0 <= k + step < len(items)]
    return max(devices.pad_height([d.w for d in beside]), items[k].pad)


def _reach(item):
    return CONTACT_REACH if item.supply else ROUTED_REACH


def _up(value):
    return -(-value // PITCH) * PITCH


def lay(items, x0):
    """Place an island from x0; returns its right end contact x."""
    x = x0
    for k, item in enumerate(items):
        if k == 0:
            item.x = x
            continue
        before = items[k - 1]
        if item.kind == "device":
            half = devices.half(item.device.l)
            if before.kind == "contact":
                x = before.x + max(_reach(before), HALF + devices.contact_offset(item.device.w, _pad(items, k - 1)) + half)
            else:
                previous = items[k - 2].device
                x = items[k - 2].x + max(GATE_PITCH, devices.half(previous.l) + devices.gap(previous.w, item.device.w) + half)
            item.x = _up(x)
        elif item.kind == "contact":
            device = before.device
            reach = -devices.half(device.l) + device.l + devices.contact_offset(device.w, _pad(items, k)) + HALF
            item.x = _up(before.x + max(_reach(item), reach))
        else:
            item.x = before.x
    return items[-1].x


def place(stage, row):
    """Islands of both strips in three regions (rail, Boost, rail), and the cell's width.

    The rail regions face the Boost region with their outputs and the cell's sides with their supplies.
    """
    rails = stage.rails
    regions = [
        (islands(stage.of("up", rails[0]) + stage.of("bank_up", rails[0])),
         islands(stage.of("down", rails[0]) + stage.of("bank_down", rails[0]))),
        (_pairs(stage, "boost_up"), _pairs(stage, "boost_down")),
        (islands(stage.of("up", rails[1]) + stage.of("bank_up", rails[1])),
         islands(stage.of("down", rails[1]) + stage.of("bank_down", rails[1]))),
    ]
    for region in regions:
        for s, strip in enumerate(region):
            for island in strip:
                for item in island:
                    if item.kind == "contact":
                        item.pad = PAD_HEIGHT[s]
                        item.supply = item.net == SUPPLIES[s]
    for r, side in ((0, -1), (2, 0)):
        for strip in regions[r]:
            for k, island in enumerate(strip):
                if island[side].net != stage.rails[r // 2]:
                    strip[k] = island[::-1]
            if r == 2:
                strip.reverse()
    lengths = [[_length(strip) for strip in region] for region in regions]
    x = MARGIN
    strips = ([], [])
    for r, region in enumerate(regions):
        span = max(lengths[r])
        starts = [x + _up((span - lengths[r][s]) // 2) for s in (0, 1)]
        if r == 1:
            starts, span = _boost_starts(region, x, span)
        for s, strip in enumerate(region):
            start = starts[s]
            first = len(strips[s])
            for island in strip:
                end = lay(island, start)
                strips[s].append(island)
                gaps = starts[2] if r == 1 and s == 1 and len(starts) > 2 else (None, ISLAND_GAP)
                start = end + (gaps[1] if len(strips[s]) - first == gaps[0] else ISLAND_GAP)
        x += span + ISLAND_GAP
    least = x - ISLAND_GAP + MARGIN
    width = -(-least // row.site_width) * row.site_width
    shift = (width - least) // 2 // PITCH * PITCH
    for strip in strips:
        for island in strip:
            for item in island:
                item.x += shift
    return strips, width


def _boost_starts(region, x, span):
    """Starts of the Boost strips, with a gap between the NMOS islands under the PMOS island's clock contact.

    A clock contact whose track lies over the other strip reaches it through a via beside that strip's
    islands, so the NMOS strip keeps clear under the PMOS clock contact.
    """
    p_strip, n_strip = region
    if len(p_strip) != 1 or len(n_strip) < 2:
        return [x + _up((span - _length(strip)) // 2) for strip in region], span
    island = p_strip[0]
    p_length = lay(island, 0)
    clock = next(item.x for item in island[1:-1] if item.kind == "contact")
    half = (len(n_strip) + 1) // 2
    left = _length(n_strip[:half])
    right = _length(n_strip[half:])
    gap = 2 * _up(VIA_METAL + RULES["M1_b"] + HALF)
    n_start = x
    p_start = n_start + left + gap // 2 - clock
    if p_start < x:
        n_start += x - p_start
        p_start = x
    span = max(p_start + p_length, n_start + left + gap + right) - x
    return [p_start, n_start, (half, gap)], span


def _length(strip):
    total = 0
    for island in strip:
        total += lay(island, 0) + ISLAND_GAP
    return total - ISLAND_GAP if strip else 0


# CELL

class Cell:
    def __init__(self, function, stage, row, strips, width):
        self.function = function
        self.stage = stage
        self.row = row
        self.p_islands, self.n_islands = strips
        self.sites = {}
        self.width = width
        self.tracks = {name: sum(y) // 2 // devices.GRID * devices.GRID for name, y in row.tracks.items()}
        # rows that couple to a clock track or lie over a strip (and the PMOS strip's well) cost more
        costly = tuple(j for j in range(ROWS) if not CHANNEL[0] <= j <= CHANNEL[1] or any(
            row.tracks[name][0] - UNDER <= ROW0 + j * PITCH <= row.tracks[name][1] + UNDER for name in ("PHI", "PHIB")))
        self.grid = Grid(0, ROW0, PITCH, width // PITCH + 1, ROWS,
                         {POLY: POLY_ROWS, METAL: (0, ROWS - 1)}, CONTACT_ROWS, costly)
        self.drawing = devices.Drawing()
        self.rows = {}  # (strip, island, item): contact rows

    # STRIPS

    def _draw_strips(self):
        d = self.drawing
        for s, (islands_, edge, grow) in enumerate(((self.p_islands, P_BOTTOM, +1), (self.n_islands, N_TOP, -1))):
            for a, island in enumerate(islands_):
                parts = [item.device for item in island if item.kind == "device"]
                gates = [item.x for item in island if item.kind == "device"]
                nodes = [item.x if item.kind == "contact" else None for item in island if item.kind != "device"]
                contacts = [item for item in island if item.kind != "device"]
                pads = {j: item.pad for j, item in enumerate(contacts) if item.pad}
                keep = {j: KEEP[s] for j in pads}
                rows = devices.draw_strip(d, parts, gates, nodes, edge, grow, keep, pads)
                for j, found in rows.items():
                    self.rows[s, a, j] = (contacts[j], found)

    def columns(self):
        """(strip, contact Item, its Metal1 y interval) for every contacted node."""
        found = []
        for (s, _, _), (item, rows) in sorted(self.rows.items()):
            low = min(y0 for y0, _ in rows) - END
            high = max(y1 for _, y1 in rows) + END
            found.append((s, item, (low, high)))
        return found

    def gates(self):
        """(strip, Item) of every device."""
        return [(s, item) for s, islands_ in enumerate((self.p_islands, self.n_islands))
                for island in islands_ for item in island if item.kind == "device"]

    # ROUTING

    def direct(self, s, net):
        """The y of the via that joins a contact of this net in strip s to its track, or None."""
        over = {0: ("VLH", "PHI"), 1: ("VLL", "PHIB")}  # the tracks that lie over each strip
        return self.tracks[net] if net in over[s] else None

    def route(self):
        self._draw_strips()
        g = self.grid
        fixed = []
        terminals = {}
        anchors = {}
        bottom, top = CHANNEL
        for s, item, (low, high) in self.columns():
            routed = item.net not in ("VLH", "VLL")
            if s == 0:
                fixed.append((item.net, METAL, item.x - WIRE, g.y(top) if routed else low, item.x + WIRE, high))
                node = (METAL, item.x // PITCH, top)
            else:
                fixed.append((item.net, METAL, item.x - WIRE, low, item.x + WIRE, g.y(bottom) if routed else high))
                node = (METAL, item.x // PITCH, bottom)
            via = self.direct(s, item.net)
            if via is not None:
                fixed.append((item.net, METAL, *via_pad(item.net, item.x, via)))
            if via is not None and item.net in ("PHI", "PHIB"):
                anchors.setdefault(item.net, []).append(node)
            elif routed:
                terminals.setdefault(item.net, []).append([node])
        for s, item in self.gates():
            device = item.device
            left = item.x - devices.half(device.l)
            if s == 0:
                fixed.append((device.g, POLY, left, P_BOTTOM - RULES["Gat_c"], left + device.l, P_BOTTOM))
                node = (POLY, item.x // PITCH, POLY_ROWS[1])
            else:
                fixed.append((device.g, POLY, left, N_TOP, left + device.l, N_TOP + RULES["Gat_c"]))
                node = (POLY, item.x // PITCH, POLY_ROWS[0])
            terminals.setdefault(device.g, []).append([node])
        self.sites = self._sites()
        pads = {}
        for name, nodes in self.sites.items():
            anchors.setdefault(name, []).extend(sorted(nodes))
            pads[name] = {node: via_pad(name, g.x(node[1]), self.tracks[name]) for node in nodes}
        # the cell's sides keep routes half a space from whatever abuts them
        for layer in (POLY, METAL):
            fixed.append(("", layer, -10 * self.width, -10 * self.width, -RULES["M1_b"] // 2, 10 * self.width))
            fixed.append(("", layer, self.width + RULES["M1_b"] // 2, -10 * self.width, 11 * self.width, 10 * self.width))
        router = Router(g, fixed)
        signals = list(self.function.inputs) + list(self.function.outputs)
        places = {name: self._pin_places(fixed, name) for name in signals}
        clocks = [name for name in ("PHI", "PHIB") if name in terminals]
        named = set(clocks) | set(self.function.outputs) | set(self.function.inputs)
        banks = sorted(name for name in terminals if name not in named)  # the shared nodes of header and footer banks
        order = clocks + list(self.function.outputs) + banks + sorted(self.function.inputs, key=lambda n: -len(terminals[n]))
        nets = [Net(name, terminals[name], anchors.get(name, []) if name in clocks else [], places.get(name, []),
                    pads.get(name, {}))
                for name in order]
        self.router = router
        try:
            router.route_all(nets)
        except PairedrailError as error:
            raise PairedrailError(f"{self.stage.master}: the channel between the strips does not fit its nets ({error})")
        self.fixed = fixed

    def _sites(self):
        """Nodes on each clock track where a route may end in a via, clear of the strip's other contacts."""
        g = self.grid
        reach = VIA_METAL + RULES["M1_b"] + SQUARE
        sites = {}
        for name, s in (("PHI", 0), ("PHIB", 1)):
            j = round((self.tracks[name] - ROW0) / PITCH)
            columns = [item.x for strip, item, _ in self.columns() if strip == s]
            found = set()
            for i in range(g.columns):
                x = g.x(i)
                if MARGIN <= x <= self.width - MARGIN and all(abs(x - c) >= reach for c in columns):
                    found.add((METAL, i, j))
            sites[name] = found
        return sites

    def _pin_places(self, fixed, name):
        """Every place in the pin band where net name's pin keeps clear of other nets' fixed Metal1."""
        g = self.grid
        half_w, half_h = PIN[0] // 2, PIN[1] // 2
        places = []
        for i in range(half_w // PITCH, g.columns - half_w // PITCH):
            for j in PIN_ROWS:
                x0, x1 = g.x(i) - half_w, g.x(i) + half_w
                y0, y1 = g.y(j) - half_h, g.y(j) + half_h
                if not (self.row.pin_band[0] <= y0 and y1 <= self.row.pin_band[1]):
                    continue
                if x0 < devices.EDGE["Metal1"] or x1 > self.width - devices.EDGE["Metal1"]:
                    continue
                clash = any(
                    net != name and layer == METAL
                    and x0 - RULES["M1_b"] < sx1 and sx0 < x1 + RULES["M1_b"]
                    and y0 - RULES["M1_b"] < sy1 and sy0 < y1 + RULES["M1_b"]
                    for net, layer, sx0, sy0, sx1, sy1 in fixed
                )
                if not clash:
                    places.append(((x0, y0, x1, y1), [(METAL, k, j) for k in range(i - half_w // PITCH, i + half_w // PITCH + 1)]))
        if not places:
            raise PairedrailError(f"{self.stage.master}: no room for pin {name} in the pin band")
        return places

    # DRAWING

    def draw(self):
        d = self.drawing
        row, width = self.row, self.width

        # rows, wells and ties
        for name in ("VSS", "VDD"):
            y0, y1 = row.rails[name]
            d.box("Metal1", 0, y0, width, y1)
            d.box("Metal1_pin", 0, y0, width, y1)
            d.label("Metal1_text", name, width // 2, row.rail_centre(name))
        devices.draw_ties(d, width, row.rail_centre("VSS"), row.rail_centre("VDD"))
        devices.draw_wells(d, width, row.rail_centre("VDD"), NWELL_BOTTOM)
        d.box("prBoundary", 0, 0, width, row.height)

        # contact columns, their vias and the routes, each net closed over its own notches
        metal, poly = {}, {}

        def add(target, net, x0, y0, x1, y1):
            target.setdefault(net, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))

        for s, item, (low, high) in self.columns():
            add(metal, item.net, item.x - HALF, low, item.x + HALF, high)
            via = self.direct(s, item.net)
            if via is not None:
                self._via(item.x, via)
                add(metal, item.net, *via_pad(item.net, item.x, via))
                add(metal, item.net, item.x - HALF, min(low, via), item.x + HALF, max(high, via))
        for net, layer, x0, y0, x1, y1 in self.fixed:
            if layer == POLY and net:
                add(poly, net, x0, y0, x1, y1)
        for name, route in self.router.routes.items():
            for net, layer, x0, y0, x1, y1 in self.router.route_shapes(name, route):
                add(poly if layer == POLY else metal, net, x0, y0, x1, y1)
            for i, j in _cuts(route["contacts"]):
                x, y = self.grid.x(i), self.grid.y(j)
                d.box("Cont", x - HALF, y - HALF, x + HALF, y + HALF)
        for net, x0, y0, x1, y1 in self._links():
            add(metal, net, x0, y0, x1, y1)
        for key, shapes, space, least in (("Metal1", metal, RULES["M1_b"], RULES["M1_a"]),
                                          ("GatPoly", poly, RULES["Gat_b"], RULES["Gat_a"])):
            for region in shapes.values():
                d.insert(key, _close(region, space, least))

        # pins
        for name in list(self.function.inputs) + list(self.function.outputs):
            rect = self.router.routes[name]["pin"]
            d.box("Metal1", *rect)
            d.box("Metal1_pin", *rect)
            d.label("Metal1_text", name, (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2)

        # tracks
        for name, (y0, y1) in row.tracks.items():
            d.box("Metal2", 0, y0, width, y1)
            d.box("Metal2_pin", 0, y0, width, y1)
            d.label("Metal2_text", name, width // 2, (y0 + y1) // 2)
        return d.component(self.stage.master)

    def _via(self, x, y):
        self.drawing.box("Via1", x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def _links(self):
        """Metal1 from routed contact columns to the channel, and the vias and pads at the sites that a clock route uses."""
        g = self.grid
        links = []
        used = {name: route["nodes"] for name, route in self.router.routes.items()}
        for s, item, (low, high) in self.columns():
            if item.net in ("VLH", "VLL"):
                continue
            if s == 0:
                links.append((item.net, item.x - WIRE, g.y(CHANNEL[1]), item.x + WIRE, low + END))
            else:
                links.append((item.net, item.x - WIRE, high - END, item.x + WIRE, g.y(CHANNEL[0])))
        # Sites that one net uses within a via's reach of each other share one via and one pad across them.
        spread = (2 * VIA_HALF + RULES["V1_b"]) // PITCH + 1
        for name, nodes in self.sites.items():
            y = self.tracks[name]
            clusters = []
            for node in sorted(nodes & used.get(name, set())):
                if clusters and node[1] - clusters[-1][-1][1] <= spread:
                    clusters[-1].append(node)
                else:
                    clusters.append([node])
            for cluster in clusters:
                first, last = g.x(cluster[0][1]), g.x(cluster[-1][1])
                self._via(first, y)
                x0, y0, _, y1 = via_pad(name, first, y)
                links.append((name, x0, y0, via_pad(name, last, y)[2], y1))
        return links
