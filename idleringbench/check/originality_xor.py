"""Runs INSIDE KLayout (`klayout -b -r originality_xor.py -rd jobs=J -rd out=O`, or `-rd seed_spec=S`); driven by originality.py.

jobs (JSON): {"kit_gds": path, "layers": [[65, 20], ...], "kit": {cell: width_dbu},
              "ours": [{"name", "gds", "top", "width"}]}   (widths in database units)
out (JSON): per cell of ours, per kit cell of the same width, the XOR area (dbu^2) of each layer
in each orientation, and the area of our layers (for scale).
"""
import json

import pya

ORIENT = ("R0", "MX", "MY", "R180")


def regions(layout, cell, layers):
    out = []
    for ln, dt in layers:
        li = layout.find_layer(ln, dt)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        out.append(r.merged())
    return out


def orient(name, w, h):
    # MX: mirror about the x axis (a flipped row); MY: about the y axis; both: R180
    return {"R0": pya.Trans(),
            "MX": pya.Trans(pya.Trans.M0, 0, h),
            "MY": pya.Trans(pya.Trans.M90, w, 0),
            "R180": pya.Trans(pya.Trans.R180, w, h)}[name]


def seed(spec):
    """Seeded fault for the tests: a kit cell flattened under a new name, optionally turned and
    with a li1 rectangle added (a traced copy touched up)."""
    src = pya.Layout()
    src.read(spec["src"])
    dst = pya.Layout()
    dst.dbu = src.dbu
    c = dst.create_cell(spec["name"])
    sc = src.cell(spec["top"])
    t = orient(spec["orient"], spec["width"], spec["height"])
    for li in src.layer_indexes():
        info = src.get_info(li)
        r = pya.Region(sc.begin_shapes_rec(li)).transformed(t)
        c.shapes(dst.layer(info)).insert(r)
    if spec.get("add_li1"):
        c.shapes(dst.layer(67, 20)).insert(pya.Box(*spec["add_li1"]))
    dst.write(spec["dst"])


def main():
    if "seed_spec" in globals():
        return seed(json.load(open(seed_spec)))
    job = json.load(open(jobs))
    layers = job["layers"]
    kit = pya.Layout()
    kit.read(job["kit_gds"])
    h = job["height"]
    kit_regs = {}
    for name in job["kit"]:
        c = kit.cell(name)
        if c is not None:
            kit_regs[name] = regions(kit, c, layers)
    result = {}
    for ours in job["ours"]:
        lay = pya.Layout()
        lay.read(ours["gds"])
        c = lay.cell(ours["top"])
        if c is None:
            raise RuntimeError(f"{ours['gds']}: no cell {ours['top']}")
        if abs(lay.dbu - kit.dbu) > 1e-12:
            raise RuntimeError(f"{ours['gds']}: dbu {lay.dbu} differs from the kit's {kit.dbu}")
        mine = regions(lay, c, layers)
        cmp = {}
        for kname, kw in job["kit"].items():
            if kw != ours["width"] or kname not in kit_regs:
                continue
            cmp[kname] = {o: [(m.transformed(orient(o, kw, h)) ^ k).area()
                              for m, k in zip(mine, kit_regs[kname])] for o in ORIENT}
        result[ours["name"]] = {"area": [m.area() for m in mine], "dbu": lay.dbu, "xor": cmp}
    json.dump(result, open(out, "w"))


main()
