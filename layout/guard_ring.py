import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb


# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON1 = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)

ROUTING = [  # conductor, contact to the one above
    ("li1", 67, (67, 44)),
    ("met1", 68, (68, 44)),
    ("met2", 69, (69, 44)),
    ("met3", 70, (70, 44)),
    ("met4", 71, (71, 44)),
    ("met5", 72, None),
]
DRAWING = 20
LABEL_DATATYPES = (5, 16)


# A ring further than this from M2 and SENSE on any side guards the block, not the input
MAX_GAP_UM = 50.0


class GuardRingError(Exception):
    pass


@dataclass
class GuardRingResult:
    ring: kdb.DBox
    channels: list
    sense_labels: list
    sense: str
    ground: str

    def summary(self):
        return (
            f"guard_ring: pass {self.ground} ring {self.ring} um encloses "
            f"{len(self.channels)} channel(s) on {self.sense} and "
            f"{len(self.sense_labels)} {self.sense} label(s)"
        )


@dataclass
class Label:
    text: str
    metal: str
    position: kdb.Point


def _load(gds_path, top):
    if not os.path.isfile(gds_path):
        raise GuardRingError(f"GDS {gds_path} not found")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise GuardRingError(f"cannot read GDS {gds_path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise GuardRingError(f"top cell {top} not in {gds_path}")

    # Magic writes device generators as subcells
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def _region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def _labels(layout, cell):
    labels = []
    for metal, gds_layer, _ in ROUTING:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(gds_layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                labels.append(Label(text.string, metal, kdb.Point(text.x, text.y)))
    return labels


def _interior_point(polygon, dbu):
    # The vertex mean of a trapezoid is inside it, unlike the centre of a ring's bbox
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return kdb.DPoint(x * dbu, y * dbu)


# CONNECTIVITY
def _extract(layout, cell):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def make(name, layer):
        return l2n.make_layer(layout.layer(*layer), name)

    diff = make("diff", DIFF)
    poly = make("poly", POLY)
    tap = make("tap", TAP)
    licon1 = make("licon1", LICON1)
    source_drain = diff - poly
    l2n.register(source_drain, "source_drain")

    conductors = {"tap": tap, "source_drain": source_drain}
    for region in (source_drain, tap, licon1):
        l2n.connect(region)
    l2n.connect(source_drain, licon1)
    l2n.connect(tap, licon1)

    below = licon1
    for metal, gds_layer, contact in ROUTING:
        conductor = make(metal, (gds_layer, DRAWING))
        conductors[metal] = conductor
        l2n.connect(conductor)
        l2n.connect(below, conductor)
        if contact is not None:
            below = make(f"{metal}_contact", contact)
            l2n.connect(below)
            l2n.connect(conductor, below)

    l2n.extract_netlist()
    return l2n, conductors


def _label_net(l2n, conductors, flat_metal, label, dbu):
    probe = kdb.Region(kdb.Box(label.position, label.position).enlarged(1, 1))
    shapes = list(flat_metal.interacting(probe).each())
    if not shapes:
        return None
    return l2n.probe_net(conductors[label.metal], _interior_point(shapes[0], dbu))


def _net_names(nets_by_label, cluster_id):
    names = sorted({text for text, net in nets_by_label if net == cluster_id})
    return ", ".join(names) if names else "an unlabelled net"


def check(gds_path, top="read_stage", sense="SENSE", ground="VSS", max_gap=MAX_GAP_UM):
    layout, cell = _load(gds_path, top)
    dbu = layout.dbu

    labels = _labels(layout, cell)
    sense_labels = [label for label in labels if label.text == sense]
    if not sense_labels:
        raise GuardRingError(f"no {sense} label in {top}")
    if not any(label.text == ground for label in labels):
        raise GuardRingError(f"no {ground} label in {top}")

    l2n, conductors = _extract(layout, cell)
    flat_metal = {
        metal: _region(layout, cell, (gds_layer, DRAWING))
        for metal, gds_layer, _ in ROUTING
    }

    # NETS FROM LABELS
    nets_by_label = []
    sense_nets = []
    for label in labels:
        net = _label_net(l2n, conductors, flat_metal[label.metal], label, dbu)
        if net is None:
            if label.text == sense:
                where = label.position.to_dtype(dbu)
                raise GuardRingError(
                    f"{sense} label at {where} touches no {label.metal} shape"
                )
            continue
        nets_by_label.append((label.text, net.cluster_id))
        if label.text == sense:
            sense_nets.append(net)
    ground_nets = {net for text, net in nets_by_label if text == ground}
    if not ground_nets:
        raise GuardRingError(f"no {ground} label touches a metal shape")

    # M2 CHANNELS
    nwell = _region(layout, cell, NWELL)
    diff = _region(layout, cell, DIFF)
    poly = _region(layout, cell, POLY)
    channels = (poly & diff) - nwell
    sense_source_drain = kdb.Region()
    for net in sense_nets:
        sense_source_drain += l2n.shapes_of_net(net, conductors["source_drain"], True)
    sense_channels = channels.interacting(sense_source_drain)
    if sense_channels.is_empty():
        raise GuardRingError(f"no NMOS channel has source or drain on the {sense} net")

    # P+ TAP RINGS
    tap = _region(layout, cell, TAP)
    psdm = _region(layout, cell, PSDM)
    ptap = ((tap & psdm) - nwell).merged()
    rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    if not rings:
        raise GuardRingError(
            f"no closed P+ tap ring ({ptap.count()} P+ tap shape(s), none with a hole)"
        )

    ground_rings = []
    other_nets = []
    for ring in rings:
        net = l2n.probe_net(conductors["tap"], _interior_point(ring, dbu))
        if net is not None and net.cluster_id in ground_nets:
            ground_rings.append(ring)
        else:
            cluster = net.cluster_id if net is not None else None
            other_nets.append(_net_names(nets_by_label, cluster))
    if not ground_rings:
        raise GuardRingError(
            f"no closed P+ tap ring on {ground} ({len(rings)} closed ring(s) on "
            f"{'; '.join(sorted(set(other_nets)))})"
        )

    # ENCLOSURE
    channel_count = sense_channels.count()
    guarded_box = sense_channels.bbox()
    for label in sense_labels:
        guarded_box += label.position
    misses = []
    for ring in sorted(ground_rings, key=lambda polygon: polygon.area()):
        holes = [kdb.Polygon(list(ring.each_point_hole(index))) for index in range(ring.holes())]
        inside = sense_channels.inside(kdb.Region(holes)).count()
        guarded = [
            label for label in sense_labels
            if any(hole.inside(label.position) for hole in holes)
        ]
        box = ring.bbox().to_dtype(dbu)
        if inside == channel_count and len(guarded) == len(sense_labels):
            hole = next(hole.bbox() for hole in holes if hole.bbox().contains(guarded_box.center()))
            gap = max(
                guarded_box.left - hole.left, guarded_box.bottom - hole.bottom,
                hole.right - guarded_box.right, hole.top - guarded_box.top,
            ) * dbu
            if gap > max_gap:
                misses.append(f"ring {box} lies {gap:.2f} um from M2 and {sense}, over {max_gap:g} um")
                continue
            return GuardRingResult(
                ring=box,
                channels=[polygon.bbox().to_dtype(dbu) for polygon in sense_channels.each()],
                sense_labels=[label.position.to_dtype(dbu) for label in sense_labels],
                sense=sense,
                ground=ground,
            )
        misses.append(
            f"ring {box} holds {inside}/{channel_count} channel(s) on {sense} "
            f"and {len(guarded)}/{len(sense_labels)} {sense} label(s)"
        )
    raise GuardRingError(
        f"no closed {ground} ring encloses both M2 and {sense}: " + "; ".join(misses)
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check for a closed P+ tap ring on ground around M2 and SENSE."
    )
    parser.add_argument("gds")
    parser.add_argument("--top", default="read_stage")
    parser.add_argument("--sense", default="SENSE")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--max-gap", type=float, default=MAX_GAP_UM,
                        help="widest allowed space between the ring and M2 or SENSE, um")
    args = parser.parse_args(argv)

    try:
        result = check(args.gds, top=args.top, sense=args.sense, ground=args.ground,
                       max_gap=args.max_gap)
    except GuardRingError as error:
        print(f"guard_ring: FAIL {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a crash must never read as a pass
        print(f"guard_ring: FAIL {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(result.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
