"""Guard-ring check for SG13G2 cells: every MOS device must sit inside a closed, contacted tie ring."""

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_FOR = {"nmos": "ptap", "pmos": "ntap"}
SIDES = ("bottom", "top", "left", "right")


class UnusableFile(Exception):
    pass


@dataclass
class Device:
    kind: str
    diffusion: db.Region
    gates: int
    center: db.DPoint
    note: str = ""


@dataclass
class Layers:
    tie_activ: db.Region
    ptap: db.Region
    ntap: db.Region
    metal1: db.Region
    cont: db.Region

    def taps(self, kind):
        return self.ptap if kind == "ptap" else self.ntap


@dataclass
class Ring:
    polygon: db.Polygon
    hole: db.Polygon


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# Reading

def load_top_cell(path):
    if not os.path.exists(path):
        raise UnusableFile("no such file")
    if not os.path.isfile(path):
        raise UnusableFile("not a regular file")
    if os.path.getsize(path) == 0:
        raise UnusableFile("file is empty")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise UnusableFile(f"cannot read it as GDS ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise UnusableFile("no top cell (the library holds no cells)")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise UnusableFile(f"{len(tops)} top cells ({names}); expected exactly one")
    return layout, tops[0]


def read_layer(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# Geometry

def holes_around(region, inner):
    """Polygons of region with a hole that holds all of inner, as (polygon, hole) pairs."""
    found = []
    for polygon in region.each_merged():
        for i in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(i)))
            if (inner - db.Region(hole)).is_empty():
                found.append(Ring(polygon, hole))
    return found


def find_devices(layout, activ, gatpoly, psd, nwell):
    devices = []
    for polygon in activ.overlapping(gatpoly).each_merged():
        diffusion = db.Region(polygon)
        gates = (diffusion & gatpoly).count()
        if (diffusion & nwell).is_empty():
            kind = "nmos"
        elif (diffusion - nwell).is_empty():
            kind = "pmos"
        else:
            kind = "mos"
        center = polygon.bbox().center().to_dtype(layout.dbu)
        device = Device(kind, diffusion, gates, center)

        # The well alone decides the tie; a clashing implant usually means the well went missing.
        if kind == "nmos" and (diffusion - psd).is_empty():
            device.note = "diffusion is under pSD 14/0 but outside NWell, so it is checked as an nmos"
        if kind == "pmos" and (diffusion & psd).is_empty():
            device.note = "diffusion lies in NWell without pSD 14/0, so it is checked as a pmos"
        devices.append(device)
    devices.sort(key=lambda device: (device.center.x, device.center.y))
    return devices


def contact_sides(contacts, hole):
    """Sides of the ring that carry a contact.

    A cut counts only when it sits straight beside the hole's bounding box, so cuts in the
    corners count for no side.
    """
    box = hole.bbox()
    sides = set()
    for contact in contacts.each():
        center = contact.bbox().center()
        beside_x = box.left <= center.x <= box.right
        beside_y = box.bottom <= center.y <= box.top
        if beside_x and center.y < box.bottom:
            sides.add("bottom")
        if beside_x and center.y > box.top:
            sides.add("top")
        if beside_y and center.x < box.left:
            sides.add("left")
        if beside_y and center.x > box.right:
            sides.add("right")
    return sides


# Checks

def ring_problems(ring, tie, device, metal1, cont):
    footprint = db.Region(ring.polygon)
    metal_on_ring = footprint & metal1
    problems = []

    if not holes_around(metal_on_ring, device.diffusion):
        problems.append(f"Metal1 over the {tie} ring does not close around the device")

    # A cut only counts when it lands inside both the ring Activ and its Metal1.
    landed = cont.inside(metal_on_ring)
    missing = [side for side in SIDES if side not in contact_sides(landed, ring.hole)]
    if missing:
        problems.append(f"no contact on the {', '.join(missing)} side of the {tie} ring")
    return problems


def device_problems(device, layers):
    if device.kind == "mos":
        return ["diffusion straddles the NWell edge, so it is neither a clean nmos nor pmos"]

    tie = TIE_FOR[device.kind]
    rings = holes_around(layers.taps(tie), device.diffusion)
    if not rings:
        other = "ntap" if tie == "ptap" else "ptap"
        if holes_around(layers.taps(other), device.diffusion):
            return [f"no closed guard ring of {tie}; the closed ring around it is {other}"]
        if holes_around(layers.tie_activ, device.diffusion):
            return [f"no closed guard ring; the tie Activ around it closes, "
                    f"but pSD 14/0 or NWell 31/0 leave part of it not {tie}"]
        nearby = [polygon for polygon in layers.taps(tie).each_merged()
                  if device.diffusion.bbox().inside(polygon.bbox())]
        if nearby:
            return [f"no closed guard ring; the {tie} Activ around it is open"]
        return [f"no closed guard ring; no {tie} tie around it"]

    # Nested rings: any one good ring passes, else report the innermost.
    rings.sort(key=lambda ring: ring.hole.area())
    reports = [ring_problems(ring, tie, device, layers.metal1, layers.cont) for ring in rings]
    for problems in reports:
        if not problems:
            return []
    return reports[0]


def check_file(path):
    layout, top = load_top_cell(path)
    activ = read_layer(layout, top, ACTIV)
    gatpoly = read_layer(layout, top, GATPOLY)
    psd = read_layer(layout, top, PSD)
    nwell = read_layer(layout, top, NWELL)

    devices = find_devices(layout, activ, gatpoly, psd, nwell)
    if not devices:
        raise UnusableFile(f"no MOS device (GatPoly over Activ) in top cell {top.name}; nothing to check")

    tie = activ.not_overlapping(gatpoly)
    layers = Layers(
        tie_activ=tie,
        ptap=(tie & psd) - nwell,
        ntap=(tie & nwell) - psd,
        metal1=read_layer(layout, top, METAL1),
        cont=read_layer(layout, top, CONT),
    )

    guarded = 0
    for device in devices:
        where = f"{device.kind} at ({device.center.x:.3f}, {device.center.y:.3f}) um"
        problems = device_problems(device, layers)
        if problems:
            print(f"{path}: {where}, {plural(device.gates, 'gate')}: NOT guarded")
            for problem in problems:
                print(f"{path}: FAIL {where}: {problem}")
            if device.note:
                print(f"{path}: NOTE {where}: {device.note}")
        else:
            guarded += 1
            tie_kind = TIE_FOR[device.kind]
            print(f"{path}: {where}, {plural(device.gates, 'gate')}: guarded by a closed {tie_kind} ring")
    return len(devices), guarded


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="guard_rings.py",
        description="Require a closed, contacted tie ring with a closed Metal1 loop around every MOS device.",
    )
    parser.add_argument("gds", nargs="+", help="GDS files to check; the top cell of each is read")
    args = parser.parse_args(argv)

    total = 0
    guarded = 0
    unusable = 0
    for path in args.gds:
        try:
            checked, good = check_file(path)
        except UnusableFile as error:
            unusable += 1
            print(f"{path}: ERROR {error}")
            continue
        total += checked
        guarded += good

    files = plural(len(args.gds), "file")
    summary = f"guard-rings: {guarded} of {plural(total, 'device')} guarded in {files}"
    if unusable:
        summary += f", {plural(unusable, 'file')} not checkable"
    print(summary)
    return 0 if unusable == 0 and guarded == total else 1


if __name__ == "__main__":
    sys.exit(main())
