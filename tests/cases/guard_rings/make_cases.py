"""Small GDS cases for rules/guard_rings.py, written into the folder given on the command line."""

import argparse
import os

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

CONTACT = 0.16
CONTACT_PITCH = 0.34
CONTACT_END_SPACE = 0.1
RING_WIDTH = 0.36
PSD_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.31

# Device frame: diffusion 2 x 1 um at the origin, one gate across it
DIFFUSION = db.DBox(0.0, 0.0, 2.0, 1.0)
RING_INNER = DIFFUSION.enlarged(0.8, 0.8)


class Sketch:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)

    def child(self, name):
        return Sketch(name, self.layout)

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))

    def box(self, layer, box):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(box)

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.cell.name}.gds"))


def side_boxes(inner, width):
    """Four sides of a ring, each running the full outer length so that they overlap at the corners."""
    outer = inner.enlarged(width, width)
    return [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, outer.bottom, inner.left, outer.top),
        db.DBox(inner.right, outer.bottom, outer.right, outer.top),
    ]


def split(box, gap):
    """The box cut in two by a gap across the middle of its long axis."""
    center = box.center()
    if box.width() >= box.height():
        return [db.DBox(box.left, box.bottom, center.x - gap / 2, box.top),
                db.DBox(center.x + gap / 2, box.bottom, box.right, box.top)]
    return [db.DBox(box.left, box.bottom, box.right, center.y - gap / 2),
            db.DBox(box.left, center.y + gap / 2, box.right, box.top)]


def contacts_along(box):
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    count = int((length - 2 * CONTACT_END_SPACE) // CONTACT_PITCH)
    start = (box.left if horizontal else box.bottom) + (length - (count - 1) * CONTACT_PITCH) / 2
    center = box.center()
    cuts = []
    for k in range(count):
        along = start + k * CONTACT_PITCH
        x, y = (along, center.y) if horizontal else (center.x, along)
        cuts.append(db.DBox(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2))
    return cuts


def draw_device(sketch, offset, pmos=False):
    shift = db.DTrans(offset, 0.0)
    diffusion = DIFFUSION.transformed(shift)
    sketch.box(ACTIV, diffusion)
    sketch.box(GATPOLY, db.DBox(0.9, -0.3, 1.1, 1.3).transformed(shift))

    # source and drain straps
    for x in (0.38, 1.62):
        strap = db.DBox(x - 0.13, 0.2, x + 0.13, 0.8).transformed(shift)
        sketch.box(METAL1, strap)
        for y in (0.33, 0.67):
            sketch.box(CONT, db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08).transformed(shift))

    if pmos:
        sketch.box(PSD, diffusion.enlarged(0.2, 0.2))


def draw_ring(sketch, offset, tie, activ_gap=False, metal_gap=False, skip_contacts=()):
    shift = db.DTrans(offset, 0.0)
    inner = RING_INNER.transformed(shift)
    sides = dict(zip(("bottom", "top", "left", "right"), side_boxes(inner, RING_WIDTH)))
    gap = 0.5

    for name, side in sides.items():
        cut_activ = activ_gap and name == "top"
        cut_metal = metal_gap and name == "top"
        for box in (split(side, gap) if cut_activ else [side]):
            sketch.box(ACTIV, box)
            if tie == "ptap":
                sketch.box(PSD, box.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
        for box in (split(side, gap) if cut_metal else [side]):
            sketch.box(METAL1, box)

        if name in skip_contacts:
            continue
        # Corners belong to the top and bottom rows of cuts, and no cut goes near a drawn gap,
        # so the gap cases fail on the gap alone.
        lane = side if name in ("bottom", "top") else db.DBox(side.left, inner.bottom, side.right, inner.top)
        keep_clear = db.DBox(side.center().x - gap, side.bottom, side.center().x + gap, side.top)
        for cut in contacts_along(lane):
            if (cut_activ or cut_metal) and cut.overlaps(keep_clear):
                continue
            sketch.box(CONT, cut)

    if tie == "ntap":
        sketch.box(NWELL, inner.enlarged(RING_WIDTH + NWELL_ENCLOSURE, RING_WIDTH + NWELL_ENCLOSURE))


# Cases

def nmos_case(name, **ring):
    sketch = Sketch(name)
    draw_device(sketch, 0.0)
    draw_ring(sketch, 0.0, "ptap", **ring)
    return sketch


def nmos_bare():
    sketch = Sketch("nmos_bare")
    draw_device(sketch, 0.0)
    return sketch


def pmos_ntap_ring():
    sketch = Sketch("pmos_ntap_ring")
    draw_device(sketch, 0.0, pmos=True)
    draw_ring(sketch, 0.0, "ntap")
    return sketch


def pmos_ptap_ring():
    sketch = Sketch("pmos_ptap_ring")
    draw_device(sketch, 0.0, pmos=True)
    sketch.box(NWELL, DIFFUSION.enlarged(0.6, 0.6))
    draw_ring(sketch, 0.0, "ptap")
    return sketch


def placed_twice():
    sketch = Sketch("placed_twice")
    guarded = sketch.child("guarded_nmos")
    draw_device(guarded, 0.0)
    draw_ring(guarded, 0.0, "ptap")
    sketch.place(guarded, db.DTrans(0.0, 0.0))
    sketch.place(guarded, db.DTrans(db.DTrans.R90, 12.0, 0.0))
    return sketch


def two_devices(name, guarded_first):
    sketch = Sketch(name)
    guarded, bare = (0.0, 6.0) if guarded_first else (6.0, 0.0)
    if guarded_first:
        draw_device(sketch, guarded)
        draw_ring(sketch, guarded, "ptap")
        draw_device(sketch, bare)
    else:
        draw_device(sketch, bare)
        draw_device(sketch, guarded)
        draw_ring(sketch, guarded, "ptap")
    return sketch


def ring_only():
    sketch = Sketch("ring_only")
    draw_ring(sketch, 0.0, "ptap")
    return sketch


def empty_library(folder):
    layout = db.Layout()
    layout.write(os.path.join(folder, "empty_library.gds"))


def garbage(folder):
    noise = bytes((k * 73 + 41) % 256 for k in range(4096))
    with open(os.path.join(folder, "garbage.gds"), "wb") as stream:
        stream.write(b"not a stream file\n" + noise)


def main():
    parser = argparse.ArgumentParser(description="Write the guard-ring check's test cases.")
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    os.makedirs(folder, exist_ok=True)

    sketches = [
        nmos_case("nmos_ptap_ring"),
        nmos_bare(),
        nmos_case("nmos_activ_gap", activ_gap=True),
        nmos_case("nmos_metal_gap", metal_gap=True),
        nmos_case("nmos_no_left_contact", skip_contacts=("left",)),
        pmos_ntap_ring(),
        placed_twice(),
        pmos_ptap_ring(),
        two_devices("two_guarded_first", guarded_first=True),
        two_devices("two_guarded_last", guarded_first=False),
        ring_only(),
    ]
    for sketch in sketches:
        sketch.write(folder)
    empty_library(folder)
    garbage(folder)


if __name__ == "__main__":
    main()
