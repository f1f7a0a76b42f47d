"""Run inside KLayout (`klayout -b -r gds_edit.py -rd mode=... -rd input=... -rd output=...`).

mode=pins    copy pin-datatype shapes (li1..met5, datatype 16) onto the drawing layer (datatype
             20), as a mask shop would see them: ORFS writes IO pins as pin shapes only.
mode=cut     cut a 0.3 um gap across the longest met2 wire of the top cell, through every top-cell
             met2 shape there (segments of a routed net overlap): a seeded open for LVS.
mode=near    add a 0.3 x 0.3 um met2 square 0.10 um beside the longest met2 wire of the top cell
             (m2.2 asks 0.14 um: a seeded spacing error for DRC).
Prints one line `EDIT: ...` saying what was done."""
import pya

PIN_LAYERS = [67, 68, 69, 70, 71, 72]   # li1, met1 .. met5
MET2 = (69, 20)

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()


def longest(cell, li):
    """The top cell's met2 shape of highest length-to-width ratio: a wire, not a via pad."""
    def ratio(s):
        b = s.bbox()
        return max(b.width(), b.height()) / max(1, min(b.width(), b.height()))
    shapes = [s for s in cell.shapes(li).each() if not s.is_text()]
    return max(shapes, key=ratio) if shapes else None


if mode == "pins":
    n = 0
    for ln in PIN_LAYERS:
        src = layout.find_layer(ln, 16)
        if src is None:
            continue
        dst = layout.layer(ln, 20)
        for cell in layout.each_cell():
            for s in cell.shapes(src).each():
                if not s.is_text():
                    cell.shapes(dst).insert(s)
                    n += 1
    print(f"EDIT: {n} pin shapes copied to drawing")
elif mode in ("cut", "near"):
    li = layout.find_layer(*MET2)
    s = longest(top, li) if li is not None else None
    if s is None:
        raise SystemExit("EDIT: no met2 shape in the top cell")
    b = s.bbox()
    if mode == "cut":
        g = int(round(0.15 / layout.dbu))
        m = int(round(1.0 / layout.dbu))
        cx, cy = (b.left + b.right) // 2, (b.bottom + b.top) // 2
        gap = (pya.Box(cx - g, b.bottom - m, cx + g, b.top + m) if b.width() >= b.height()
               else pya.Box(b.left - m, cy - g, b.right + m, cy + g))
        region = pya.Region(top.shapes(li)) - pya.Region(gap)
        for old in [x for x in top.shapes(li).each() if not x.is_text()]:
            top.shapes(li).erase(old)
        top.shapes(li).insert(region)
        print(f"EDIT: cut {gap.to_dtype(layout.dbu)} out of met2 wire {b.to_dtype(layout.dbu)}")
    else:
        d = int(round(0.10 / layout.dbu))
        w = int(round(0.30 / layout.dbu))
        if b.width() >= b.height():   # horizontal wire: the square above its middle
            x = (b.left + b.right) // 2
            box = pya.Box(x - w // 2, b.top + d, x + w // 2, b.top + d + w)
        else:
            y = (b.bottom + b.top) // 2
            box = pya.Box(b.right + d, y - w // 2, b.right + d + w, y + w // 2)
        top.shapes(li).insert(box)
        print(f"EDIT: added met2 {box.to_dtype(layout.dbu)} 0.10 um from {b.to_dtype(layout.dbu)}")
else:
    raise SystemExit(f"EDIT: unknown mode {mode}")
layout.write(output)
