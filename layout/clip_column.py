# Columns of the drawn core, clipped for resistance extraction

import json
import re
import sys
from pathlib import Path

import klayout.db as db

COLUMN = 7.86
# half a column and the rail spines' TopMetal1, 1.9 um wide on the shared sides
REACH = COLUMN / 2 + 0.95
TEXT = 25
METALS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "m6": 126, "m7": 134}
# each via layer, the metals below and above it, and half its array's cut spacing, which joins the
# cuts of one array and no others
VIAS = {"via1": (19, "m1", "m2", 0.12), "via2": (29, "m2", "m3", 0.12), "via3": (49, "m3", "m4", 0.12),
        "via4": (66, "m4", "m5", 0.12), "via5": (125, "m5", "m6", 0.22), "via6": (133, "m6", "m7", 0.55)}


def columns_of(top):
    """{role: [index, ...]} of the row's column cells, in order"""
    roles = {}
    for inst in top.each_inst():
        name = inst.cell.name
        if name.startswith("ludvane_core_") and inst.trans.disp.y == 0:
            index = round(inst.trans.disp.x * top.layout().dbu / COLUMN)
            roles.setdefault(name.removeprefix("ludvane_core_"), []).append((index, inst))
    return {role: sorted(found, key=lambda item: item[0]) for role, found in roles.items()}


def clip(layout, top, index, inst, role, reference):
    """Column index with the top cell's wiring over it, flat, with its ports labelled"""
    units = layout.dbu
    centre = index * COLUMN / units
    proper = (centre - COLUMN / 2 / units, centre + COLUMN / 2 / units)
    box = db.Region(db.Box(int(centre - REACH / units), -10**7, int(centre + REACH / units), 10**7))

    # Copy the column and the top cell's shapes in its reach
    result = db.Layout()
    result.dbu = units
    cell = result.create_cell(f"ludvane_core_column{index}")
    texts = []
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        region = db.Region()
        region.insert(inst.cell.begin_shapes_rec(layer), inst.trans)
        region += db.Region(top.shapes(layer)) & box
        cell.shapes(result.layer(info)).insert(region.merged())
        texts += [(info.layer, shape.text.string, shape.text.x, shape.text.y)
                  for shape in top.shapes(layer).each(db.Shapes.STexts)]

    # Name the ports
    # The rails and the pad take labels on their buses over the column; zq and mid on the head's
    # TopMetal1. Gates take gp0 to gp6 and gn0 to gn6. The top cell joins the replica's pull-up gates
    # above the row, so those take the places of the reference slice column's pins.
    spot = {name: (x, y) for _, name, x, y in texts}
    labels = [(134, name, centre, spot[name][1]) for name in ("vdd", "vss")]
    if role == "slice":
        labels.append((134, "pad", centre, spot["pad"][1]))
    else:
        labels.append((126, "zq" if role == "zq" else "mid", centre - 0.3 / units, spot["zq"][1]))
    reference_centre = reference * COLUMN / units
    for layer, name, x, y in texts:
        gate = re.fullmatch(r"g([pn])\d+_(\d)|r(n)(\d)", name)
        if not gate:
            continue
        kind, bit = (gate[1], gate[2]) if gate[1] else (gate[3], gate[4])
        if proper[0] <= x < proper[1]:
            labels.append((layer, f"g{kind}{bit}", x, y))
        elif kind == "p" and role in ("zq", "copy") and abs(x - reference_centre) < COLUMN / 2 / units:
            labels.append((layer, f"g{kind}{bit}", x - reference_centre + centre, y))
    for layer, name, x, y in labels:
        cell.shapes(result.layer(layer, TEXT)).insert(db.Text(name, db.Trans(int(x), int(y))))
    return result, cell, sorted({name for _, name, _, _ in labels})


def geometry(layout, cell):
    """Each metal's islands (hull and holes, in um) and each via array with its cuts and the islands
    that it joins"""
    units = layout.dbu
    islands, regions = {}, {}
    for metal, number in METALS.items():
        merged = db.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()
        regions[metal] = list(merged.each())
        islands[metal] = [{"hull": [[point.x * units, point.y * units] for point in polygon.each_point_hull()],
                           "holes": [[[point.x * units, point.y * units] for point in polygon.each_point_hole(k)]
                                     for k in range(polygon.holes())]}
                          for polygon in regions[metal]]
    index = {metal: {polygon.bbox().to_s(): k for k, polygon in enumerate(found)} for metal, found in regions.items()}
    whole = {metal: db.Region(found) for metal, found in regions.items()}
    if any(len(index[metal]) != len(found) for metal, found in regions.items()):
        raise SystemExit("clip_column: two islands of one metal share a bounding box")
    arrays = []
    for via, (number, below, above, half_space) in VIAS.items():
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        for group in cuts.sized(int(half_space / units)).merged().each():
            inside = cuts.interacting(db.Region(group))
            joined = {}
            for side, metal in (("below", below), ("above", above)):
                touching = [index[metal][polygon.bbox().to_s()] for polygon in whole[metal].interacting(inside).each()]
                if len(touching) != 1:
                    raise SystemExit(f"clip_column: a {via} array at {group.bbox()} meets {len(touching)} {metal} islands")
                joined[side] = touching[0]
            bbox = inside.bbox()
            arrays.append({"via": via, "cuts": inside.count(), **joined,
                           "box": [bbox.left * units, bbox.bottom * units, bbox.right * units, bbox.top * units]})
    return {"islands": islands, "arrays": arrays}


def main(source, folder):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    roles = columns_of(top)
    slices = [index for index, _ in roles.get("slice", [])]

    # Take a slice with slices on both sides, and the replica's three columns
    inner = [index for index in slices if index - 1 in slices and index + 1 in slices]
    if not inner or any(role not in roles for role in ("zq", "copy", "pd")):
        raise SystemExit(f"clip_column: {source} lacks a slice between slices or a replica column")
    chosen = {"slice": inner[0]}
    chosen.update({role: roles[role][0][0] for role in ("zq", "copy", "pd")})
    instance = {index: inst for found in roles.values() for index, inst in found}

    # Write each column and its geometry
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for role, index in chosen.items():
        result, cell, names = clip(layout, top, index, instance[index], role, inner[0])
        result.write(str(folder / f"{role}.gds"))
        found = geometry(result, cell)
        found.update({"cell": cell.name, "column": index, "ports": names,
                      "slice": slices.index(index) if role == "slice" else None})
        (folder / f"{role}.json").write_text(json.dumps(found))
        print(f"clip_column: {role} is column {index}, cell {cell.name}, {len(found['arrays'])} via arrays,"
              f" ports {' '.join(names)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
