# Closed-ring check of a guard ring's GDS

import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
METAL1 = (8, 0)
NWELL = (31, 0)


def one_ring(layout, cell, layer, name):
    """Return the hole of the layer's merged shapes, which must be one
    polygon with one hole."""
    index = layout.find_layer(*layer)
    if index is None:
        raise ValueError(f"the GDS has no layer {layer[0]}/{layer[1]} for {name}")
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    polygons = list(region.each())
    if len(polygons) != 1:
        raise ValueError(f"{name} is {len(polygons)} pieces, not one ring")
    if polygons[0].holes() != 1:
        raise ValueError(f"{name} has {polygons[0].holes()} holes, not one: the ring is not closed")
    return db.Polygon(list(polygons[0].each_point_hole(0)))


def check(path, kind, inner_w, inner_h):
    """Check that the diffusion and Metal1 each form one closed ring whose
    hole holds the inner area, and for an n-well ring that the well is a
    ring over the diffusion."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise ValueError(f"cannot read {path}: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    unit = layout.dbu
    for layer, name in ((ACTIV, "the tie diffusion"), (METAL1, "Metal1")):
        hole = one_ring(layout, top, layer, name)
        box = hole.bbox()
        if box.width() * unit < inner_w - 1e-6 or box.height() * unit < inner_h - 1e-6:
            raise ValueError(f"the hole of {name} is {box.width() * unit:g} by "
                             f"{box.height() * unit:g} um, under the inner {inner_w:g} by {inner_h:g} um")
    if kind == "nwell":
        one_ring(layout, top, NWELL, "the n-well")
        activ = db.Region(top.begin_shapes_rec(layout.find_layer(*ACTIV)))
        well = db.Region(top.begin_shapes_rec(layout.find_layer(*NWELL)))
        if not (activ - well).is_empty():
            raise ValueError("the n-well does not cover the tie diffusion")
    elif kind != "substrate":
        raise ValueError(f"no ring kind {kind}: substrate or nwell")
    return f"{kind} ring closed around {inner_w:g} by {inner_h:g} um"


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print("usage: check_ring.py GDS substrate|nwell INNER_W INNER_H", file=sys.stderr)
        sys.exit(2)
    try:
        print(check(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4])))
    except ValueError as problem:
        print(f"check_ring: {problem}", file=sys.stderr)
        sys.exit(1)
