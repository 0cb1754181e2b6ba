import heapq
from dataclasses import dataclass, field

import numpy as np

from clearswing.layout import CUT_SIZES, LayoutError

LAYERS = ("Metal1", "Metal2")
PREFERRED = {"Metal1": "horizontal", "Metal2": "vertical"}
FREE, SHARED = -1, -2
TOLERANCE = 1e-4
CROSS_COST = 1.6
VIA_COST = 1.2


@dataclass
class Net:
    name: str
    groups: list = field(default_factory=list)  # each a list of (layer, Box) joined by the device itself


class Router:
    """A two-layer maze router on a grid whose pitch holds two wires at the kit's spacing. Every node and every leg
    between neighbours carries the net whose shapes it nears, so a wire is legal by construction once both its
    nodes are free for its net."""

    def __init__(self, canvas, xs, ys, width, spacing, keepouts):
        self.canvas = canvas
        self.xs, self.ys = np.array(xs), np.array(ys)
        self.width, self.spacing = width, spacing
        shape = (len(LAYERS), len(xs), len(ys))
        self.node = np.full(shape, FREE)
        self.across = np.full((len(LAYERS), len(xs) - 1, len(ys)), FREE)
        self.along = np.full((len(LAYERS), len(xs), len(ys) - 1), FREE)
        self.nets, self.ids = {}, {}
        for layer, box in keepouts:
            self._claim(layer, box, SHARED, [(width / 2, width / 2)] * 3)

    # FIXED SHAPES

    def net_id(self, name):
        if name not in self.ids:
            self.ids[name] = len(self.ids)
            self.nets[name] = Net(name)
        return self.ids[name]

    def _zone(self, box, reaches):
        """Nodes, legs across and legs along whose wire comes nearer to the box than their (above, beside) reaches."""
        xs, ys = self.xs, self.ys
        found = []
        for kind, (reach, side_reach) in zip(("node", "across", "along"), reaches):
            left, bottom, right, top = box.left - side_reach, box.bottom - reach, box.right + side_reach, box.top + reach
            in_x = (xs > left + TOLERANCE) & (xs < right - TOLERANCE)
            in_y = (ys > bottom + TOLERANCE) & (ys < top - TOLERANCE)
            if kind == "across":
                in_x = (xs[:-1] < right - TOLERANCE) & (xs[1:] > left + TOLERANCE)
            if kind == "along":
                in_y = (ys[:-1] < top - TOLERANCE) & (ys[1:] > bottom + TOLERANCE)
            found.append(np.outer(in_x, in_y))
        return found

    def _claim(self, layer, box, owner, reaches, overlap=None):
        l = LAYERS.index(layer)
        near = self._zone(box, reaches)
        inside = overlap or [np.ones_like(zone) for zone in near]
        for array, zone, joined in zip((self.node[l], self.across[l], self.along[l]), near, inside):
            current = array[zone & joined]
            array[zone & joined] = np.where((current == FREE) | (current == owner), owner, SHARED)
            array[zone & ~joined] = SHARED

    def obstacle(self, layer, box, net):
        """A drawn shape of one net. No other net's wire may come within the spacing of it, and a wire of its own
        net either overlaps it or keeps the same spacing, which leaves no notch. Along an edge of a shape wider
        than the kit's wide-metal width, two legs make a run longer than the rule's, so a leg parallel to that
        edge keeps the wide-metal space."""
        narrow, wide, threshold, run = self.spacing[layer]
        across, along = box.right - box.left, box.top - box.bottom
        is_wide = min(across, along) > threshold
        half = self.width / 2
        above = (wide if is_wide and across > run else narrow) + half
        beside = (wide if is_wide and along > run else narrow) + half
        near = narrow + half
        self._claim(layer, box, self.net_id(net), [(near, near), (above, near), (near, beside)],
                    self._zone(box, [(half, half)] * 3))

    def terminal(self, net, shapes):
        """A group of shapes that the device joins, which the net must reach once."""
        for layer, box in shapes:
            self.obstacle(layer, box, net)
        self.nets[net].groups.append(list(shapes))

    def carries(self, net):
        """Whether a device shape of the net is a terminal, which a new terminal can be routed to."""
        return net in self.nets and bool(self.nets[net].groups)

    def free_column(self, layer, i, j, count):
        """Whether count nodes upward from node (i, j) on one layer, and the legs between them, are free for any net."""
        l = LAYERS.index(layer)
        if i < 0 or j < 0 or i >= len(self.xs) or j + count > len(self.ys):
            return False
        return bool(np.all(self.node[l, i, j:j + count] == FREE) and np.all(self.along[l, i, j:j + count - 1] == FREE))

    # SEARCH

    def _touching(self, owner, shapes):
        found = set()
        half = self.width / 2
        for layer, box in shapes:
            l = LAYERS.index(layer)
            in_x = np.nonzero((self.xs > box.left - half + TOLERANCE) & (self.xs < box.right + half - TOLERANCE))[0]
            in_y = np.nonzero((self.ys > box.bottom - half + TOLERANCE) & (self.ys < box.top + half - TOLERANCE))[0]
            for i in in_x:
                for j in in_y:
                    if self.node[l, i, j] == owner:
                        found.add((l, int(i), int(j)))
        return found

    def _neighbours(self, owner, l, i, j):
        xs, ys, node = self.xs, self.ys, self.node

        def open_to(value):
            return value == FREE or value == owner

        cross = PREFERRED[LAYERS[l]] == "vertical"
        if i + 1 < len(xs) and open_to(self.across[l, i, j]) and open_to(node[l, i + 1, j]):
            yield (l, i + 1, j), (xs[i + 1] - xs[i]) * (CROSS_COST if cross else 1)
        if i > 0 and open_to(self.across[l, i - 1, j]) and open_to(node[l, i - 1, j]):
            yield (l, i - 1, j), (xs[i] - xs[i - 1]) * (CROSS_COST if cross else 1)
        if j + 1 < len(ys) and open_to(self.along[l, i, j]) and open_to(node[l, i, j + 1]):
            yield (l, i, j + 1), (ys[j + 1] - ys[j]) * (1 if cross else CROSS_COST)
        if j > 0 and open_to(self.along[l, i, j - 1]) and open_to(node[l, i, j - 1]):
            yield (l, i, j - 1), (ys[j] - ys[j - 1]) * (1 if cross else CROSS_COST)
        if open_to(node[1 - l, i, j]):
            yield (1 - l, i, j), VIA_COST

    def _search(self, owner, sources, targets):
        box = [min(i for _, i, _ in targets), max(i for _, i, _ in targets), min(j for _, _, j in targets), max(j for _, _, j in targets)]

        def estimate(i, j):
            dx = max(self.xs[box[0]] - self.xs[i], self.xs[i] - self.xs[box[1]], 0)
            dy = max(self.ys[box[2]] - self.ys[j], self.ys[j] - self.ys[box[3]], 0)
            return dx + dy

        cost = {node: 0.0 for node in sources}
        came = {}
        queue = [(estimate(node[1], node[2]), 0.0, node) for node in sources]
        heapq.heapify(queue)
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for step, price in self._neighbours(owner, *node):
                total = spent + price
                if total < cost.get(step, float("inf")) - 1e-9:
                    cost[step], came[step] = total, node
                    heapq.heappush(queue, (total + estimate(step[1], step[2]), total, step))
        return None

    def _occupy(self, owner, path):
        for node in path:
            self.node[node] = owner

    def route(self, order=None):
        """Join the groups of every net, shortest nets first; a net that fails moves to the front and all start again."""
        names = order or sorted((name for name in self.nets if len(self.nets[name].groups) > 1), key=self._span)
        saved = (self.node.copy(), self.across.copy(), self.along.copy())
        for _ in range(len(names) + 1):
            self.node, self.across, self.along = (array.copy() for array in saved)
            paths, failed = {}, None
            for name in names:
                found = self._route_net(name)
                if found is None:
                    failed = name
                    break
                paths[name] = found
            if failed is None:
                return paths
            names = [failed] + [name for name in names if name != failed]
        raise LayoutError(f"{self.canvas.name}: no route for net {failed}")

    def _span(self, name):
        boxes = [box for group in self.nets[name].groups for _, box in group]
        return (max(box.right for box in boxes) - min(box.left for box in boxes)
                + max(box.top for box in boxes) - min(box.bottom for box in boxes))

    def _route_net(self, name):
        owner = self.ids[name]
        groups = [self._touching(owner, group) for group in self.nets[name].groups]
        if not all(groups):
            return None
        tree, paths = set(groups[0]), []
        remaining = groups[1:]
        while remaining:
            targets = set().union(*remaining)
            path = self._search(owner, tree, targets)
            if path is None:
                return None
            end = path[-1]
            reached = next(group for group in remaining if end in group)
            remaining.remove(reached)
            tree |= set(path) | reached
            paths.append(path)
            self._occupy(owner, path)
        return paths

    # DRAWING

    def draw(self, paths):
        half, canvas = self.width / 2, self.canvas
        cut_half = canvas.rules.value(CUT_SIZES["Via1"]) / 2
        for net_paths in paths.values():
            for path in net_paths:
                for (l, i, j), (m, k, n) in zip(path, path[1:]):
                    x0, y0, x1, y1 = self.xs[i], self.ys[j], self.xs[k], self.ys[n]
                    if l != m:
                        canvas.rect("Via1", x0 - cut_half, y0 - cut_half, x0 + cut_half, y0 + cut_half)
                        for metal in LAYERS:
                            canvas.rect(metal, x0 - half, y0 - half, x0 + half, y0 + half)
                        continue
                    canvas.rect(LAYERS[l], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                if len(path) == 1:
                    l, i, j = path[0]
                    canvas.rect(LAYERS[l], self.xs[i] - half, self.ys[j] - half, self.xs[i] + half, self.ys[j] + half)
