from dataclasses import dataclass, field

import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from .devices import CONTACT, POLY_PAD, RULES
from .errors import PairedrailError

POLY, METAL = 0, 1
LAYERS = (POLY, METAL)
SPACE = {POLY: RULES["Gat_b"], METAL: RULES["M1_b"]}
WIRE = {POLY: RULES["Gat_a"] // 2, METAL: RULES["M1_a"] // 2}  # half widths
PAD = {POLY: POLY_PAD // 2, METAL: CONTACT // 2 + RULES["M1_c1"]}  # half sizes of the pads at a contact
# Metal1 runs along the row and poly across it, so that each crosses the other's runs
COST = {(POLY, "h"): 6, (POLY, "v"): 2, (METAL, "h"): 1, (METAL, "v"): 6}
CONTACT_COST = 8
ROW_COST = 3  # Metal1 under a clock track, or over a strip, couples to it
# A step beside the route of a net's complement rail costs more, because the coupling between the two rails
# of a pair counts twice against the difference that the Logic stage builds.
PAIR_COST = 4
PAIR_REACH = 9  # grid steps, just over two Metal1 tracks
PIN_PATIENCE = 100  # rounds before a crowded pin pays for its own place
SETTLE = 3  # rounds at least, so that each rail of a pair is routed again beside the other's route


@dataclass
class Net:
    name: str
    terminals: list  # each a list of (layer, i, j) nodes, any of which joins it
    anchors: list = field(default_factory=list)  # nodes already on a track; a clock net joins each terminal to one
    pins: list = field(default_factory=list)  # places for the net's pin, each (rectangle, its nodes); one is taken
    pads: dict = field(default_factory=dict)  # anchor: the Metal1 pad that the anchor draws once a route ends there


@dataclass
class Grid:
    """Routing nodes at x0 + i*pitch, y0 + j*pitch; contact_rows are the j where a contact may sit, and
    costly_rows the Metal1 rows that each step on costs more (those under a clock track or over a strip)."""

    x0: int
    y0: int
    pitch: int
    columns: int
    rows: int
    layer_rows: dict  # layer: (lowest j, highest j) a wire may use
    contact_rows: tuple
    costly_rows: tuple = ()

    def x(self, i):
        return self.x0 + i * self.pitch

    def y(self, j):
        return self.y0 + j * self.pitch

    def reach(self, margin):
        """The most grid steps at which two centres still lie closer than margin."""
        return -(-margin // self.pitch) - 1


def _rects(route):
    """The Metal1 rectangles of a route that are larger than its wires: its pin and its via pads."""
    return [(None, METAL, *rect) for rect in ([route["pin"]] if route.get("pin") else []) + route.get("pads", [])]


def _dilate(mask, radius):
    """Nodes within radius steps, in both directions, of a set node."""
    if not mask.any():
        return np.zeros_like(mask)
    padded = np.pad(mask.astype(np.int32), radius + 1)
    total = padded.cumsum(0).cumsum(1)
    size = 2 * radius + 1
    window = total[size:, size:] - total[:-size, size:] - total[size:, :-size] + total[:-size, :-size]
    return window[: mask.shape[0], : mask.shape[1]] > 0


class Router:
    """Negotiated maze routing of nets over poly and Metal1 in the channel between the strips.

    A node is free for a net when no other net's shape lies within the layer's spacing of what the net
    would draw there: a wire square, or the pads of a contact.
    """

    def __init__(self, grid, fixed):
        self.grid = grid
        self.fixed = list(fixed)  # (net, layer, x0, y0, x1, y1)
        self.routes = {}  # net: {"nodes": {(layer, i, j)}, "contacts": {(i, j)}, "pin": rectangle or None}
        self.footprints = {}

    # SHAPES

    def route_shapes(self, name, route):
        g = self.grid
        result = [(name, METAL, *route["pin"])] if route.get("pin") else []
        result += [(name, METAL, *pad) for pad in route.get("pads", [])]
        for layer, i, j in route["nodes"]:
            half = WIRE[layer]
            result.append((name, layer, g.x(i) - half, g.y(j) - half, g.x(i) + half, g.y(j) + half))
        for i, j in route["contacts"]:
            for layer in LAYERS:
                half = PAD[layer]
                result.append((name, layer, g.x(i) - half, g.y(j) - half, g.x(i) + half, g.y(j) + half))
        return result

    def _rect_maps(self, shapes):
        """For each layer, nodes where a wire would crowd the shapes; nodes where a contact would."""
        g = self.grid
        wire = {layer: np.zeros((g.columns, g.rows), bool) for layer in LAYERS}
        contact = np.zeros((g.columns, g.rows), bool)
        for _, layer, x0, y0, x1, y1 in shapes:
            for target, reach in ((wire[layer], WIRE[layer]), (contact, PAD[layer])):
                margin = SPACE[layer] + reach
                i0 = max(0, -(-(x0 - margin - g.x0 + 1) // g.pitch))
                i1 = min(g.columns - 1, (x1 + margin - g.x0 - 1) // g.pitch)
                j0 = max(0, -(-(y0 - margin - g.y0 + 1) // g.pitch))
                j1 = min(g.rows - 1, (y1 + margin - g.y0 - 1) // g.pitch)
                if i0 <= i1 and j0 <= j1:
                    target[i0:i1 + 1, j0:j1 + 1] = True
        return wire, contact

    def _footprint(self, route):
        """Where another net's wires and contacts would crowd this route."""
        g = self.grid
        shape = (g.columns, g.rows)
        nodes = {layer: np.zeros(shape, bool) for layer in LAYERS}
        for layer, i, j in route["nodes"]:
            nodes[layer][i, j] = True
        contacts = np.zeros(shape, bool)
        for i, j in route["contacts"]:
            contacts[i, j] = True
        wire = {}
        contact = np.zeros(shape, bool)
        for layer in LAYERS:
            w, p, s = WIRE[layer], PAD[layer], SPACE[layer]
            wire[layer] = _dilate(nodes[layer], g.reach(s + 2 * w)) | _dilate(contacts, g.reach(s + w + p))
            contact |= _dilate(nodes[layer], g.reach(s + w + p)) | _dilate(contacts, g.reach(s + 2 * p))
        rects = _rects(route)
        if rects:
            rect_wire, rect_contact = self._rect_maps(rects)
            wire[METAL] |= rect_wire[METAL]
            contact |= rect_contact
        return wire, contact

    def hard(self, net):
        """Nodes that net may never use: other nets' fixed shapes, and rows the layers keep out of."""
        g = self.grid
        wire, contact = self._rect_maps([s for s in self.fixed if s[0] != net])
        for layer in LAYERS:
            low, high = g.layer_rows[layer]
            wire[layer][:, :low] = True
            wire[layer][:, high + 1:] = True
        allowed = np.zeros(g.rows, bool)
        allowed[list(g.contact_rows)] = True
        contact[:, ~allowed] = True
        return wire, contact

    def crowding(self, net):
        """How many other routed nets each node of net would crowd, for wires per layer and for contacts."""
        g = self.grid
        wire = {layer: np.zeros((g.columns, g.rows), np.int32) for layer in LAYERS}
        contact = np.zeros((g.columns, g.rows), np.int32)
        for name, (w, c) in self.footprints.items():
            if name != net:
                for layer in LAYERS:
                    wire[layer] += w[layer]
                contact += c
        return wire, contact

    # NEGOTIATION

    def beside(self, name):
        """The extra cost of each node near the route of name's complement rail (name_N, or name less _N), per
        layer: PAIR_COST right beside it, falling to PAIR_COST / PAIR_REACH at PAIR_REACH steps."""
        g = self.grid
        other = name[:-2] if name.endswith("_N") else name + "_N"
        near = {layer: np.zeros((g.columns, g.rows)) for layer in LAYERS}
        route = self.routes.get(other)
        if route is None:
            return near
        for layer in LAYERS:
            mask = np.zeros((g.columns, g.rows), bool)
            for l, i, j in route["nodes"]:
                if l == layer:
                    mask[i, j] = True
            near[layer] = PAIR_COST * sum(_dilate(mask, reach) for reach in range(1, PAIR_REACH + 1)) / PAIR_REACH
        return near

    def route_all(self, nets, rounds=500):
        """Every net is routed again each round, paying more for crowded nodes, until none crowds another."""
        g = self.grid
        hard = {net.name: self.hard(net.name) for net in nets}
        history = {layer: np.zeros((g.columns, g.rows)) for layer in LAYERS}
        history_contact = np.zeros((g.columns, g.rows))
        penalty = 0.5
        for self.rounds in range(1, rounds + 1):
            for net in nets:
                self.routes.pop(net.name, None)
                self.footprints.pop(net.name, None)
                crowd_wire, crowd_contact = self.crowding(net.name)
                # the classic negotiated cost: (base + history) times (1 + penalty * present crowding)
                near = self.beside(net.name)
                cost = {layer: (history[layer] + near[layer], 1 + penalty * crowd_wire[layer]) for layer in LAYERS}
                contact_cost = (history_contact, 1 + penalty * crowd_contact)
                route = self._route(net, hard[net.name], cost, contact_cost)
                self.footprints[net.name] = self._footprint(route)
            crowded_nets = set()
            for net in nets:
                crowd_wire, crowd_contact = self.crowding(net.name)
                route = self.routes[net.name]
                for layer, i, j in list(route["nodes"]) + route["pin_nodes"]:
                    if crowd_wire[layer][i, j]:
                        history[layer][i, j] += crowd_wire[layer][i, j]
                        crowded_nets.add(net.name)
                for i, j in route["contacts"]:
                    if crowd_contact[i, j]:
                        history_contact[i, j] += crowd_contact[i, j]
                        crowded_nets.add(net.name)
                # The wire that crowds a pin is flagged above. Once negotiation drags on, the pin's own nodes pay
                # too, so that a pin that no wire can get round moves instead.
                if self.rounds > PIN_PATIENCE and self._rects_clash(net.name):
                    for layer, i, j in route["pin_nodes"]:
                        history[layer][i, j] += 1
            if not crowded_nets and self.rounds >= SETTLE:
                return
            penalty *= 1.3
        names = []
        for net in nets:
            wire, contact = self.crowding(net.name)
            route = self.routes[net.name]
            if any(wire[l][i, j] for l, i, j in list(route["nodes"]) + route["pin_nodes"]) or any(
                    contact[i, j] for i, j in route["contacts"]) or self._rects_clash(net.name):
                names.append(net.name)
        raise PairedrailError(f"nets {', '.join(sorted(names))} still crowd each other after {rounds} rounds")

    def _rects_clash(self, name):
        """Whether the pin or a via pad of name comes closer to another net's wire or contact than the spacing.

        A pin or a pad is larger than a wire, so a wire that keeps its space from the pin's nodes can still
        crowd the pin itself.
        """
        rects = _rects(self.routes[name])
        if not rects:
            return False
        wire, contact = self._rect_maps(rects)
        for other, found in self.routes.items():
            if other == name:
                continue
            if any(layer == METAL and wire[METAL][i, j] for layer, i, j in found["nodes"]):
                return True
            if any(contact[i, j] for i, j in found["contacts"]):
                return True
        return False

    def _route(self, net, hard, cost, contact_cost):
        """Join every terminal of net, or each to an anchor."""
        wire = {layer: blocked.copy() for layer, blocked in hard[0].items()}
        contact = hard[1]
        route = {"nodes": set(), "contacts": set(), "pin": None, "pin_nodes": []}
        terminals = [list(t) for t in net.terminals]
        if net.pins:
            route["pin"], route["pin_nodes"] = self._pick(net, terminals, cost)
            terminals.append(route["pin_nodes"])
        for terminal in terminals:
            for layer, i, j in terminal:
                wire[layer][i, j] = False
        if net.anchors:
            tree = set(self._free_anchors(net, cost))
            pending = terminals
        else:
            tree = set(terminals[0]) if terminals else set()
            pending = terminals[1:]
            route["nodes"] |= tree
        for node in tree:
            wire[node[0]][node[1], node[2]] = False
        graph = self._graph(wire, contact, cost, contact_cost)
        while pending:
            path, reached = self._search(graph, tree, pending)
            if path is None:
                raise PairedrailError(f"no path is free for net {net.name}")
            pending = [t for t in pending if t is not reached]
            for step in path:
                if step[0] == "contact":
                    route["contacts"].add(step[1:])
                    both = {(POLY, *step[1:]), (METAL, *step[1:])}
                    route["nodes"] |= both
                    tree |= both
                else:
                    route["nodes"].add(step)
                    tree.add(step)
            tree |= set(reached)
            route["nodes"] |= set(reached)
        route["pads"] = [net.pads[node] for node in sorted(route["nodes"] & net.pads.keys())]
        self.routes[net.name] = route
        return route

    def _free_anchors(self, net, cost):
        """Anchors whose pads crowd no other net's route now; all of them if every pad does."""
        g = self.grid
        factor = cost[METAL][1]
        free = []
        for node in net.anchors:
            pad = net.pads.get(node)
            if pad is not None:
                i0, i1 = max(0, -(-(pad[0] - g.x0) // g.pitch)), min(g.columns - 1, (pad[2] - g.x0) // g.pitch)
                j0, j1 = max(0, -(-(pad[1] - g.y0) // g.pitch)), min(g.rows - 1, (pad[3] - g.y0) // g.pitch)
                if (factor[i0:i1 + 1, j0:j1 + 1] > 1).any():
                    continue
            free.append(node)
        return free or list(net.anchors)

    def _pick(self, net, terminals, cost):
        """The cheapest place for net's pin: least crowding, then nearest its terminals."""
        columns = sorted(node[1] for terminal in terminals for node in terminal)
        middle = columns[len(columns) // 2] if columns else 0
        best = None
        for rect, nodes in net.pins:
            if columns and not columns[0] - 8 <= nodes[len(nodes) // 2][1] <= columns[-1] + 8:
                continue
            extra, factor = cost[METAL]
            crowd = sum((1 + extra[i, j]) * factor[i, j] for _, i, j in nodes)
            score = 4 * crowd + abs(nodes[len(nodes) // 2][1] - middle)
            if best is None or score < best[0]:
                best = (score, rect, nodes)
        return best[1], best[2]

    def _index(self, layer, i, j):
        g = self.grid
        return (layer * g.columns + i) * g.rows + j

    def _node(self, index):
        g = self.grid
        layer, rest = divmod(int(index), g.columns * g.rows)
        return (layer, *divmod(rest, g.rows))

    def _graph(self, wire, contact, cost, contact_cost):
        """Directed steps between free nodes, weighted by their cost."""
        g = self.grid
        ids = np.arange(2 * g.columns * g.rows).reshape(2, g.columns, g.rows)
        sources, targets, weights = [], [], []

        def add(a, b, ok, weight):
            sources.append(a[ok])
            targets.append(b[ok])
            weights.append(weight[ok])

        for layer in LAYERS:
            free = ~wire[layer]
            node, (extra, factor) = ids[layer], cost[layer]
            if layer == METAL and g.costly_rows:
                extra = extra.copy()
                extra[:, list(g.costly_rows)] += ROW_COST
            for axis, direction in ((0, "h"), (1, "v")):
                low = [slice(None)] * 2
                high = [slice(None)] * 2
                low[axis], high[axis] = slice(None, -1), slice(1, None)
                low, high = tuple(low), tuple(high)
                add(node[low], node[high], free[high], (COST[layer, direction] + extra[high]) * factor[high])
                add(node[high], node[low], free[low], (COST[layer, direction] + extra[low]) * factor[low])
            other = 1 - layer
            ok = ~contact & ~wire[other]
            (extra, factor), (wire_extra, wire_factor) = contact_cost, cost[other]
            add(ids[layer], ids[other], ok, (CONTACT_COST + extra + wire_extra) * factor * wire_factor)
        size = ids.size
        return csr_matrix(
            (np.concatenate(weights).astype(float), (np.concatenate(sources), np.concatenate(targets))),
            shape=(size, size),
        )

    def _search(self, graph, sources, targets):
        """The cheapest path from the tree to one terminal, as steps, and the terminal it reaches."""
        start = [self._index(*node) for node in sources]
        distance, previous, _ = dijkstra(graph, indices=start, min_only=True, return_predecessors=True)
        best = None
        for terminal in targets:
            for node in terminal:
                index = self._index(*node)
                if np.isfinite(distance[index]) and (best is None or distance[index] < best[0]):
                    best = (distance[index], index, terminal)
        if best is None:
            return None, None
        _, index, terminal = best
        path = [self._node(index)]
        while previous[index] >= 0:
            index = previous[index]
            path.append(self._node(index))
        return self._expand(path[::-1]), terminal

    @staticmethod
    def _expand(nodes):
        """Nodes of a path, with a contact where the layer changes at one place."""
        steps = []
        for a, b in zip([None] + nodes[:-1], nodes):
            if a is not None and a[0] != b[0]:
                steps.append(("contact", b[1], b[2]))
            steps.append(b)
        return steps
