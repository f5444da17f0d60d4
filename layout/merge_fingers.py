"""Merged extraction of the Ludvane output core."""

import re
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6
RAILS = ("vdd", "vss")
# smallest coupling capacitance kept between two signal nets
COUPLING_MIN = 0.5e-15


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE[found[2]]


def lines_of(path):
    """The netlist's lines with their continuations joined."""
    joined = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def node(name):
    return re.sub(r"[^\w]", "_", name)


def model_junctions(w, ng):
    """as, ad, ps, pd that sg13_lv_nmos and sg13_lv_pmos compute when they are given as 0."""
    finger = max(w / ng, WMIN)
    if ng % 2:
        area = finger * (Z1 + (ng - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    return (finger * (2 * Z1 + max(0, (ng - 2) / 2) * Z2), finger * Z2 / 2 * ng,
            2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2), (finger + Z2) * ng)


def bodies_of(ext_path):
    """{body node: (one end, other end)} of each resistor in Magic's .ext file."""
    bodies = {}
    for line in open(ext_path):
        if line.startswith("device rsubckt "):
            _, body, one, other = re.findall(r'"([^"]*)"', line)[:4]
            bodies[body] = (one, other)
    return bodies


def spread(a, b, farads, bodies):
    """The capacitor a-b, with a resistor body's end split between the resistor's two ends."""
    parts = [(a, b, farads)]
    for side in (0, 1):
        split = []
        for part in parts:
            if part[side] not in bodies:
                split.append(part)
                continue
            for end in bodies[part[side]]:
                moved = list(part)
                moved[side], moved[2] = end, part[2] / 2
                split.append(tuple(moved))
        parts = split
    return parts


def main(flat_path, schematic_path, out_path):
    ports = next(line.split()[2:] for line in lines_of(schematic_path) if line.lower().startswith(".subckt ludvane_core "))

    # Give each rppd body's capacitance to the ends of its resistor
    # Magic gives a body a node of its own that only capacitors reach, which leaves ngspice with no
    # operating point. Half of each body capacitor goes to each end, as in a pi section.
    bodies = bodies_of(re.sub(r"\.spice$", ".ext", flat_path))

    # Merge the fingers of each leg
    # Fingers with the same drain, gate, source and bulk become one device with the summed w, ng and
    # junction areas. Shorted dummies, all of whose terminals lie on one net, do nothing in a
    # simulation and are left out, as LVS leaves them out.
    merged, others, capacitors, dummies, fingers, shorted = {}, [], [], 0, 0, 0.0
    for line in lines_of(flat_path):
        words = line.split()
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            drain, gate, source, bulk, model = words[1:6]
            values = {key.lower(): number(value) for key, value in (word.split("=") for word in words[6:] if "=" in word)}
            fingers += 1
            if drain == gate == source:
                dummies += 1
                continue
            key = (model, gate, bulk, round(values["l"], 12), frozenset((drain, source)))
            device = merged.setdefault(key, {"nets": (drain, gate, source, bulk), "model": model, "l": values["l"],
                                             "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            same = device["nets"][0] == drain
            device["w"] += values["w"]
            device["ng"] += int(values.get("ng", 1))
            device["ad"] += values["ad" if same else "as"]
            device["as"] += values["as" if same else "ad"]
            device["pd"] += values["pd" if same else "ps"]
            device["ps"] += values["ps" if same else "pd"]
        elif words[0][0] in "Xx" and len(words) > 3:
            if len(words) > 4 and words[4] == "rppd" and words[1] == words[2]:
                dummies += 1
                continue
            nets = [node(word) for word in words[1:] if "=" not in word]
            others.append(" ".join([words[0], *nets[:-1], words[len(nets)], *words[len(nets) + 1:]]))
        elif words[0][0] in "Cc":
            for a, b, farads in spread(words[1], words[2], number(words[3]), bodies):
                if a == b:
                    shorted += farads
                else:
                    capacitors.append((node(a), node(b), farads))
        elif words[0].lower() not in (".subckt", ".ends", ".end"):
            raise ValueError(f"unexpected line in {flat_path}: {line[:80]}")

    # Ground the small coupling capacitors
    # About 1,400 couplings under 0.5 fF between signal nets made the whole-circuit transient four
    # times slower than the schematic. Each one below COUPLING_MIN goes whole to vss from both of its
    # nets, which keeps every net's total capacitance and loses only its Miller part. Parallel
    # capacitors on one pair of nets become one.
    lumped, grounded = defaultdict(float), 0.0
    for a, b, farads in capacitors:
        if farads <= 0:
            continue
        if farads < COUPLING_MIN and a not in RAILS and b not in RAILS:
            grounded += farads
            lumped[tuple(sorted((a, "vss")))] += farads
            lumped[tuple(sorted((b, "vss")))] += farads
        else:
            lumped[tuple(sorted((a, b)))] += farads
    capacitors = [(a, b, farads) for (a, b), farads in lumped.items()]

    # Refuse a node that only capacitors reach
    wired = {name for device in merged.values() for name in map(node, device["nets"])} | set(ports)
    wired |= {word for line in others for word in line.split()[1:4]}
    floating = {name for a, b, _ in capacitors for name in (a, b)} - wired
    if floating:
        raise SystemExit(f"merge_fingers: nodes that only capacitors reach: {' '.join(sorted(floating)[:5])}")

    # Write the netlist, and compare its junctions with the model's own
    lines = ["* ludvane_core, Magic's capacitance-only extraction with the fingers of each leg merged",
             f"* written by layout/merge_fingers.py from {flat_path}", f".subckt ludvane_core {' '.join(ports)}"]
    ratios = defaultdict(lambda: [9.9, 0.0])
    for n, device in enumerate(merged.values()):
        nets = " ".join(node(name) for name in device["nets"])
        lines.append(f"XM{n} {nets} {device['model']} w={device['w'] * 1e6:.4g}u l={device['l'] * 1e6:.4g}u ng={device['ng']} "
                     f"ad={device['ad']:.5g} as={device['as']:.5g} pd={device['pd']:.5g} ps={device['ps']:.5g}")
        for name, drawn, own in zip(("as", "ad", "ps", "pd"), (device["as"], device["ad"], device["ps"], device["pd"]),
                                    model_junctions(device["w"], device["ng"])):
            low, high = ratios[device["model"], name]
            ratios[device["model"], name] = [min(low, drawn / own), max(high, drawn / own)]
    lines += others
    lines += [f"C{n} {a} {b} {farads:.6g}" for n, (a, b, farads) in enumerate(capacitors)]
    lines.append(".ends ludvane_core")
    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")

    farads = sum(value for *_, value in capacitors)
    print(f"merge_fingers: {fingers} MOS fingers, {dummies} shorted dummies left out, "
          f"{len(bodies)} resistor bodies spread to their ends")
    print(f"merge_fingers: {len(merged)} MOS devices, {len(others)} other devices, {len(capacitors)} capacitors, "
          f"{farads * 1e15:.1f} fF in all, {shorted * 1e15:.2f} fF of body halves left on one net")
    print(f"merge_fingers: {grounded * 1e15:.1f} fF of small couplings between signal nets grounded at both ends")
    for (model, name), (low, high) in sorted(ratios.items()):
        print(f"merge_fingers: {model} {name} against the model's own at 0: {low:.2f} to {high:.2f} times")
    print(f"merge_fingers: wrote {out_path}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
