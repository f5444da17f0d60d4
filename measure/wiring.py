"""Wiring resistance and current density of a core column extracted with resistance."""

import math
import re
from pathlib import Path

import numpy as np

from .errors import MeasureError

# Magic's sheet resistance in ohm/sq for each metal, by extraction style
SHEET = {
    "ngspice()": {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "m6": 0.018, "m7": 0.011},
    "ngspice(hrhc)": {"m1": 0.135, "m2": 0.103, "m3": 0.103, "m4": 0.103, "m5": 0.103, "m6": 0.021, "m7": 0.015},
}
# ohm a cut, by extraction style
CUT = {
    "ngspice()": {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "via5": 2.2, "via6": 1.1},
    "ngspice(hrhc)": {"via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "via5": 4.0, "via6": 2.2},
}

# Current limits at 125 C in A, half the process specification's 105 C figures
# A cut takes a fixed current. A metal narrower than its threshold takes a fixed current, a wider one
# a current per um of width.
CUT_LIMIT = {"via1": 0.2e-3, "via2": 0.2e-3, "via3": 0.2e-3, "via4": 0.2e-3, "via5": 0.7e-3, "via6": 5.0e-3}
NARROW = {"m1": (0.36, 0.18e-3), "m2": (0.3, 0.3e-3), "m3": (0.3, 0.3e-3), "m4": (0.3, 0.3e-3), "m5": (0.3, 0.3e-3)}
PER_UM = {"m1": 0.5e-3, "m2": 1.0e-3, "m3": 1.0e-3, "m4": 1.0e-3, "m5": 1.0e-3, "m6": 7.5e-3, "m7": 8.0e-3}

# The layer of each port's label
PORT_METAL = {"pad": "m7", "vdd": "m7", "vss": "m7", "zq": "m6", "mid": "m6"}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    found = VALUE.match(text)
    if not found or found[2].lower() not in SCALE:
        raise MeasureError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE[found[2].lower()]


class Netlist:
    """One subcircuit as Magic's ext2spice writes it: its ports, resistors and devices."""

    @staticmethod
    def joined(path):
        """a netlist's lines, continuations joined and comments left out"""
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"no netlist {path}")
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        return lines

    def __init__(self, path):
        path = Path(path)
        lines = self.joined(path)
        heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
        if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines):
            raise MeasureError(f"{path}: not one subcircuit")
        self.path, self.name, self.ports = path, heads[0][1], heads[0][2:]
        self.resistors, self.devices, self.lines = [], [], lines
        for line in lines:
            words = line.split()
            if words[0][0] in "Rr":
                if len(words) != 4:
                    raise MeasureError(f"{path}: unreadable resistor: {line[:80]}")
                ohm = number(words[3])
                if not math.isfinite(ohm) or ohm <= 0:
                    raise MeasureError(f"{path}: resistor of {words[3]} ohm: {line[:80]}")
                self.resistors.append((words[0], words[1], words[2], ohm))
            elif words[0][0] in "Xx":
                nets = [word for word in words[1:] if "=" not in word]
                if len(nets) < 3:
                    raise MeasureError(f"{path}: unreadable device: {line[:80]}")
                self.devices.append((words[0], nets[:-1], nets[-1]))
            elif words[0].lower() not in (".subckt", ".ends", ".end"):
                raise MeasureError(f"{path}: unexpected line: {line[:80]}")
        if not self.devices:
            raise MeasureError(f"{path}: no devices")

    def text(self, name, factor=1.0, postsim=False):
        """The subcircuit under a new name, every resistor times factor, and rppd told that the
        extraction draws its heads' contacts (postsim=1) when postsim is set"""
        out = []
        for line in self.lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                words[1] = name
            elif words[0][0] in "Rr":
                words[3] = f"{number(words[3]) * factor:.6g}"
            elif postsim and words[0][0] in "Xx" and "rppd" in words:
                words.append("postsim=1")
            out.append(" ".join(words))
        return "\n".join(out) + "\n"


def read_positions(path):
    """{node: (x, y) in um} from Magic's .res.ext"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no resistance extraction {path}")
    positions, unit = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise MeasureError(f"{path}: unreadable scale line: {line}")
            unit = float(words[3]) / 100.0
        elif words[0] == "rnode":
            if unit is None or len(words) < 6:
                raise MeasureError(f"{path}: unreadable node line: {line[:80]}")
            positions[words[1].strip('"')] = (int(words[4]) * unit, int(words[5]) * unit)
    if not positions:
        raise MeasureError(f"{path}: no nodes")
    return positions


def read_voltages(path):
    """{node: volts} from ngspice's 'print all' of an operating point"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no node voltages {path}")
    volts = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if found:
            volts[found[1].lower()] = float(found[2])
    if not volts:
        raise MeasureError(f"{path}: no voltages")
    return volts


def forced_ohm(half, supply, pad, current):
    """A column's resistance with its pad forced: the current flows into the forcing source's + node
    when the column pulls up"""
    values = [float(value) for value in (supply, pad, current)]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"forced point not finite: {values}")
    supply, pad, current = values
    if half == "up" and current > 0:
        return (supply - pad) / current
    if half == "down" and current < 0:
        return pad / -current
    raise MeasureError(f"pulling {half}, a current of {current:g} A flows the wrong way")


def _inside(points, ring):
    """ray casting: which points lie inside the closed polygon ring"""
    x, y = points[:, 0], points[:, 1]
    polygon = np.asarray(ring)
    x1, y1 = polygon[:, 0], polygon[:, 1]
    x2, y2 = np.roll(x1, -1), np.roll(y1, -1)
    crossing = ((y1[None, :] > y[:, None]) != (y2[None, :] > y[:, None]))
    with np.errstate(divide="ignore", invalid="ignore"):
        at = x1[None, :] + (y[:, None] - y1[None, :]) * (x2 - x1)[None, :] / (y2 - y1)[None, :]
    return np.count_nonzero(crossing & (x[:, None] < at), axis=1) % 2 == 1


def _edge_distance(points, ring):
    """distance from each point to the nearest edge of the closed ring"""
    a = np.asarray(ring)
    b = np.roll(a, -1, axis=0)
    d = b - a
    length = np.maximum((d ** 2).sum(axis=1), 1e-18)
    t = np.clip(((points[:, None, :] - a[None, :, :]) * d[None, :, :]).sum(axis=2) / length[None, :], 0, 1)
    nearest = a[None, :, :] + t[:, :, None] * d[None, :, :]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def islands_of(points, islands, reach=0.003):
    """index of the island holding each point on one metal, -1 for none. A point off every island
    takes the nearest one within reach."""
    found = np.full(len(points), -1)
    distance = np.full(len(points), np.inf)
    for k, island in enumerate(islands):
        hull = np.asarray(island["hull"])
        low, high = hull.min(axis=0) - reach, hull.max(axis=0) + reach
        near = np.nonzero(np.all((points >= low) & (points <= high), axis=1))[0]
        if not len(near):
            continue
        inside = _inside(points[near], hull)
        for hole in island["holes"]:
            inside &= ~_inside(points[near], hole)
        gap = np.where(inside, 0.0, np.inf)
        outside = ~inside
        if outside.any():
            rings = [hull, *island["holes"]]
            gap[outside] = np.min([_edge_distance(points[near][outside], ring) for ring in rings], axis=0)
        better = (gap <= reach) & (gap < distance[near])
        found[near[better]] = k
        distance[near[better]] = gap[better]
    return found


def width_at(island, x, y, along_x):
    """the island's width across a run along x (or along y) at the point (x, y); 0 off the island"""
    crossings = []
    for ring in [island["hull"], *island["holes"]]:
        ring = np.asarray(ring)
        u, v = (ring[:, 0], ring[:, 1]) if along_x else (ring[:, 1], ring[:, 0])
        u2, v2 = np.roll(u, -1), np.roll(v, -1)
        at = x if along_x else y
        cross = (u <= at) != (u2 <= at)
        crossings += list(v[cross] + (at - u[cross]) * (v2[cross] - v[cross]) / (u2[cross] - u[cross]))
    crossings.sort()
    across = y if along_x else x
    for low, high in zip(crossings[::2], crossings[1::2]):
        if low - 0.003 <= across <= high + 0.003:
            return high - low
    return 0.0


class Column:
    """An extracted column, its geometry and one operating point"""

    def __init__(self, netlist, positions, geometry, style):
        if style not in SHEET:
            raise MeasureError(f"no sheet resistance for extraction style {style}")
        self.netlist, self.positions, self.geometry, self.style = netlist, positions, geometry, style
        metals = geometry.get("islands")
        if not metals or not geometry.get("arrays"):
            raise MeasureError("geometry without islands or via arrays")
        self.nodes = sorted(positions)
        self.index = {node: k for k, node in enumerate(self.nodes)}
        points = np.array([positions[node] for node in self.nodes])
        self.island = {metal: islands_of(points, found) for metal, found in metals.items()}

        # Name each group of islands that vias join after the net most of its nodes belong to
        offset, count = {}, 0
        for metal, found in metals.items():
            offset[metal] = count
            count += len(found)
        group = list(range(count))

        def root(k):
            while group[k] != k:
                group[k] = group[group[k]]
                k = group[k]
            return k
        for item in geometry["arrays"]:
            below, above = VIA_METALS[item["via"]]
            group[root(offset[below] + item["below"])] = root(offset[above] + item["above"])
        votes = {}
        for metal, island in self.island.items():
            for node, k in zip(self.nodes, island):
                if k >= 0:
                    key = (root(offset[metal] + k), node.split(".")[0])
                    votes[key] = votes.get(key, 0) + 1
        best = {}
        for (r, net), count_of in votes.items():
            if count_of > best.get(r, ("", 0))[1]:
                best[r] = (net, count_of)
        self.island_net = {metal: [best.get(root(offset[metal] + k), ("", 0))[0] for k in range(len(found))]
                           for metal, found in metals.items()}

        # A device's terminal sits where its diffusion meets its gate, up to 0.09 um beside the
        # Metal1 of its strip.
        terminals = sorted({node for _, nets, _ in netlist.devices for node in nets} & set(positions))
        near = islands_of(np.array([positions[node] for node in terminals]), metals["m1"], reach=0.12)
        self.terminal_island = dict(zip(terminals, near))

    def _in_top_via(self, x, y, margin=0.01):
        return any(item["via"] == "via6" and item["box"][0] - margin <= x <= item["box"][2] + margin
                   and item["box"][1] - margin <= y <= item["box"][3] + margin for item in self.geometry["arrays"])

    def node_currents(self, volts, outer, factor):
        """(resistor currents in A, net current leaving each node into the resistors)"""
        def voltage(node):
            key = outer.get(node, node).lower()
            if key not in volts:
                raise MeasureError(f"no voltage for node {node} ({key})")
            return volts[key]
        currents, leaving, rounding = [], {}, {}
        for name, a, b, ohm in self.netlist.resistors:
            current = (voltage(a) - voltage(b)) / (ohm * factor)
            currents.append(current)
            leaving[a] = leaving.get(a, 0.0) + current
            leaving[b] = leaving.get(b, 0.0) - current
            for node in (a, b):
                rounding[node] = rounding.get(node, 1e-12) + 1e-12 / (ohm * factor)
        self.rounding = max(rounding.values())
        return currents, leaving

    def array_currents(self, leaving):
        """Current through each via array: the islands as nodes joined by the arrays' conductances,
        fed by the devices' terminals and the ports. Exact where the islands form a tree."""
        # Node voltages carry 14 digits. A node's sum over its resistors is good to the rounding of
        # each voltage over each resistor, and a current below that counts as none.
        floor = self.rounding
        arrays = self.geometry["arrays"]
        offset, count = {}, 0
        for metal, found in self.geometry["islands"].items():
            offset[metal] = count
            count += len(found)
        feed = np.zeros(count)
        terminals = {node for _, nets, _ in self.netlist.devices for node in nets}
        for node, current in leaving.items():
            base = node.split(".")[0]
            if node in self.netlist.ports or (node == base and base in PORT_METAL):
                metal = PORT_METAL.get(base)
            elif node in terminals:
                metal = "m1"
            else:
                if abs(current) > floor:
                    raise MeasureError(f"node {node} keeps {current:g} A: the network breaks Kirchhoff's law")
                continue
            if abs(current) <= floor:
                continue
            if metal is None or node not in self.index:
                raise MeasureError(f"node {node} carries {current:g} A and has no place on a metal")
            island = self.terminal_island[node] if metal == "m1" else self.island[metal][self.index[node]]
            if island < 0:
                raise MeasureError(f"node {node} carries {current:g} A at {self.positions[node]} off every {metal} island")
            feed[offset[metal] + island] += current

        # Solve each joined group of islands with one island held at 0 V
        cut = CUT[self.style]
        a = np.array([offset[VIA_METALS[item["via"]][0]] + item["below"] for item in arrays])
        b = np.array([offset[VIA_METALS[item["via"]][1]] + item["above"] for item in arrays])
        g = np.array([item["cuts"] / cut[item["via"]] for item in arrays])
        laplace = np.zeros((count, count))
        np.add.at(laplace, (a, a), g)
        np.add.at(laplace, (b, b), g)
        np.add.at(laplace, (a, b), -g)
        np.add.at(laplace, (b, a), -g)
        group = list(range(count))

        def root(k):
            while group[k] != k:
                group[k] = group[group[k]]
                k = group[k]
            return k
        for i, j in zip(a, b):
            group[root(i)] = root(j)
        roots = np.array([root(k) for k in range(count)])
        potential = np.zeros(count)
        scale = max(np.abs(feed).max(), floor)
        for r in np.unique(roots):
            members = np.nonzero(roots == r)[0]
            if abs(feed[members].sum()) > 1e-4 * scale + floor:
                raise MeasureError(f"islands joined by vias take {feed[members].sum():g} A that leaves through none")
            if len(members) < 2:
                continue
            inner = members[1:]
            potential[inner] = np.linalg.solve(laplace[np.ix_(inner, inner)], -feed[inner])
        return g * (potential[a] - potential[b])

    def em(self, volts, outer, factor):
        """[(ratio to the 125 C limit, what)], worst first, for every via array and every resistor
        that lies on one metal; and the largest current in a gate net's resistor"""
        currents, leaving = self.node_currents(volts, outer, factor)
        found = []
        for item, current in zip(self.geometry["arrays"], self.array_currents(leaving)):
            per_cut = abs(current) / item["cuts"]
            found.append((per_cut / CUT_LIMIT[item["via"]],
                          f"{item['via']} array of {item['cuts']} at {_box(item['box'])}: {per_cut * 1e3:.3f} mA a cut"))
        metal, gate = self.metal_ratios(currents)
        found = sorted(found + metal, key=lambda item: -item[0])
        return found, gate

    def metal_ratios(self, currents):
        """[(ratio to the 125 C limit, what)] of the resistors that run along one metal, and the
        largest current in a gate net's resistor"""
        found = []
        # Judge each resistor that runs straight along one island
        # Its layer is one whose sheet resistance over the island's width there gives the resistor's
        # value, within 30% as a straight run does. Where one layer matches within 10% it alone is
        # judged, with any stacked layer that matches alike; otherwise every layer within 30% is. A
        # resistor that holds vias or spreads over a plate matches none and is left to the arrays'
        # currents.
        sheet, gate = SHEET[self.style], 0.0
        self.judged = self.skipped = 0
        for (name, a, b, ohm), current in zip(self.netlist.resistors, currents):
            if re.fullmatch(r"g[pn]\d", a.split(".")[0]):
                gate = max(gate, abs(current))
            if a not in self.index or b not in self.index:
                continue
            (xa, ya), (xb, yb) = self.positions[a], self.positions[b]
            length = math.hypot(xb - xa, yb - ya)
            if length < 0.01:
                continue
            # A run between two TopVia2 cuts lies on TopMetal1 or TopMetal2, whose limits are an order
            # higher, or goes through the cuts, which the arrays judge.
            if min(abs(xb - xa), abs(yb - ya)) > 0.02 or (self._in_top_via(xa, ya) and self._in_top_via(xb, yb)):
                self.skipped += 1
                continue
            matched = []
            for metal, island in self.island.items():
                k = island[self.index[a]]
                if k < 0 or k != island[self.index[b]] or self.island_net[metal][k] != a.split(".")[0]:
                    continue
                width = width_at(self.geometry["islands"][metal][k], (xa + xb) / 2, (ya + yb) / 2,
                                 abs(xb - xa) >= abs(yb - ya))
                if width:
                    matched.append((abs(math.log(sheet[metal] * length / ohm / width)), metal, width))
            best = min((error for error, _, _ in matched), default=math.inf)
            keep = best + 0.05 if best < math.log(1.1) else math.log(1.3)
            matched = [(metal, width) for error, metal, width in matched if error < keep]
            if not matched:
                self.skipped += 1
                continue
            self.judged += 1
            for metal, width in matched:
                threshold, fixed = NARROW.get(metal, (0.0, 0.0))
                limit = fixed if width <= threshold else PER_UM[metal] * width
                found.append((abs(current) / limit,
                              f"{metal} {width:.2f} um wide from {_point(xa, ya)} to {_point(xb, yb)}:"
                              f" {abs(current) * 1e3:.3f} mA"))
        return found, gate


VIA_METALS = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5"),
              "via5": ("m5", "m6"), "via6": ("m6", "m7")}


def _box(box):
    return f"({box[0]:.2f}, {box[1]:.2f})-({box[2]:.2f}, {box[3]:.2f})"


def _point(x, y):
    return f"({x:.2f}, {y:.2f})"


def temperature_factor(celsius, coefficient=3.5e-3, room=27.0):
    """Wiring resistance at temperature over Magic's room-temperature value; none below room"""
    return 1.0 + coefficient * max(0.0, float(celsius) - room)
