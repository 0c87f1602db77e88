# Separation of redundant drains

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from itertools import combinations
from pathlib import Path

import klayout.db as db

try:
    import tomllib
except ImportError:
    tomllib = None

LAYER_FILE = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
DRAWN = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2")
# n+ in the substrate and p+ in a well collect a strike's charge, gated or not
COLLECTOR = {("n", False): "substrate", ("p", True): "well"}
GUARD = {"substrate": "p tie", "well": "n tie"}


class Failure(Exception):
    pass


def say(text):
    print(f"spacing: {text}", flush=True)


# Read layer numbers from the kit's layer properties
def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set, so the kit's layer file cannot be found")
    path = Path(root, LAYER_FILE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise Failure(f"{path}: cannot read the kit's layer properties ({error})")
    found = {}
    for entry in tree.iter():
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            found.setdefault(name.strip(), (int(match[1]), int(match[2])))
    wanted = [f"{name}.drawing" for name in DRAWN]
    wanted += [f"{name}.{purpose}" for name in LABELLED for purpose in ("pin", "text")]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise Failure(f"{path}: no layer {', '.join(missing)}")
    return {name: found[name] for name in wanted}


# Split one line of Tcl list syntax into words
def tcl_words(text):
    words, i = [], 0
    while True:
        while i < len(text) and text[i].isspace():
            i += 1
        if i == len(text):
            return words
        if text[i] == "{":
            depth, start = 1, i + 1
            i += 1
            while i < len(text) and depth:
                depth += {"{": 1, "}": -1}.get(text[i], 0)
                i += 1
            if depth:
                raise ValueError("unbalanced braces")
            words.append(text[start:i - 1])
        elif text[i] == '"':
            end = text.find('"', i + 1)
            if end < 0:
                raise ValueError("unbalanced quotes")
            words.append(text[i + 1:end])
            i = end + 1
        else:
            start = i
            while i < len(text) and not text[i].isspace():
                i += 1
            words.append(text[start:i])
            if re.search(r'[{}"\\]', words[-1]):
                raise ValueError(f"stray brace, quote or backslash in {words[-1]}")
            continue
        if i < len(text) and not text[i].isspace():
            raise ValueError("extra characters after a closing brace or quote")


# Read the groups file: a list of (name, line, members)
def read_groups(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot read the groups file ({error})")
    groups, lines = [], {}
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}:"
        try:
            words = tcl_words(line)
            named = len(words) > 1 and len(tcl_words(words[1])) == 1
            members = [tcl_words(word) for word in words[2:]]
        except ValueError as error:
            raise Failure(f"{where} garbled line ({error})")
        if not named or words[0] != "group":
            raise Failure(f"{where} garbled line: expected 'group NAME {{NETS}} {{NETS}} ...'")
        name = words[1]
        if name in lines:
            raise Failure(f"{where} group {name} is given twice (first at line {lines[name]})")
        if len(members) < 2:
            raise Failure(f"{where} group {name} has {len(members)} member, a group needs two or more")
        seen = set()
        for index, member in enumerate(members, 1):
            if not member:
                raise Failure(f"{where} member {index} of group {name} has no nets")
            for net in member:
                if not re.fullmatch(r"[^\s{}\"\\]+", net):
                    raise Failure(f"{where} garbled net name '{net}' in group {name}")
                if net in seen:
                    raise Failure(f"{where} net {net} is in two members of group {name}")
                seen.add(net)
        lines[name] = number
        groups.append((name, number, members))
    if not groups:
        raise Failure(f"{path}: the groups file holds no group")
    return groups


# List the figures that have a spec row in the limits file
def spec_figures(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{path}: cannot read the limits file ({error})")
    if tomllib is None:
        return set(re.findall(r'(?m)^\s*figure\s*=\s*"([^"]*)"', text))
    try:
        rows = tomllib.loads(text).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: not valid TOML ({error})")
    return {row.get("figure") for row in rows if isinstance(row, dict)}


# Round down to the nanometre, so that a gap just short of a bound never prints as meeting it
def nanometres(value):
    return f"{math.floor(value * 1000 + 1e-6) / 1000:.3f}"


def microns(layout, value):
    return nanometres(value * layout.dbu)


def box_text(layout, box):
    return "(" + " ".join(microns(layout, value) for value in (box.left, box.bottom, box.right, box.top)) + ")"


# Find a point strictly inside a polygon
def inner_point(polygon, dbu):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


# Measure from a point to a segment. Edge.euclidian_distance rounds to whole database
# units, which can move the third decimal of a diagonal distance, so work in floats.
def reach(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    share = min(1.0, max(0.0, share))
    return math.hypot(edge.p1.x + share * dx - point.x, edge.p1.y + share * dy - point.y)


# Measure Euclidean edge-to-edge distance in database units
def distance(first, second):
    if first.bbox().overlaps(second.bbox()) and (db.Region(first) & db.Region(second)).area() > 0:
        return 0.0
    best = math.inf
    for a in first.each_edge():
        for b in second.each_edge():
            if a.intersects(b):
                return 0.0
            best = min(best, reach(b.p1, a), reach(b.p2, a), reach(a.p1, b), reach(a.p2, b))
    return best


class Island:
    def __init__(self, polygon, implant, in_well, gated):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.implant = implant
        if gated:
            self.kind = {("n", False): "NMOS", ("p", True): "PMOS"}.get(
                (implant, in_well), f"{implant}-type gate {'inside' if in_well else 'outside'} NWell")
        else:
            self.kind = {("p", False): "p tie", ("n", True): "n tie"}.get(
                (implant, in_well), f"{implant}-type diffusion {'inside' if in_well else 'outside'} NWell")
        self.collector = COLLECTOR.get((implant, in_well), self.kind)
        self.nodes = set()
        self.nets = []
        self.copy = None


# A tie stripe lies between A and B when one piece of guarding tie, clipped to the gap
# box, spans it: for A left of B the box runs from A's right to B's left edge and over
# the y range of both, and the piece must span its full height. Islands one above the
# other are tried the same way in y; diagonal islands need either one.
def guarded(first, second, ties):
    for horizontal in (True, False):
        low, high = sorted((first, second), key=lambda island: island.box.left if horizontal else island.box.bottom)
        if horizontal and low.box.right <= high.box.left:
            gap = db.Box(low.box.right, min(low.box.bottom, high.box.bottom),
                         high.box.left, max(low.box.top, high.box.top))
        elif not horizontal and low.box.top <= high.box.bottom:
            gap = db.Box(min(low.box.left, high.box.left), low.box.top,
                         max(low.box.right, high.box.right), high.box.bottom)
        else:
            continue
        if gap.width() == 0 or gap.height() == 0:
            continue
        for piece in (ties & db.Region(gap)).each_merged():
            span = piece.bbox()
            if horizontal and span.bottom <= gap.bottom and span.top >= gap.top:
                return True
            if not horizontal and span.left <= gap.left and span.right >= gap.right:
                return True
    return False


class Copies:
    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.root(second)] = self.root(first)


def member_text(groups, node):
    name, _, members = groups[node[0]]
    return f"{name} {{{' '.join(members[node[1]])}}}"


# Read a cell's GDS and flatten it
def read_layout(cell, gds):
    if not gds.is_file():
        raise Failure(f"{gds}: no GDS for {cell}, which has sensitive groups")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Failure(f"{gds}: not a readable GDS ({str(error).strip()})")
    top = layout.cell(cell)
    if top is None:
        raise Failure(f"{gds}: no cell {cell} in the GDS")
    top.flatten(True)
    return layout, top


# Split merged diffusion by implant into islands, and gather the ties
def find_islands(top, index):
    def flat(name):
        return db.Region(top.begin_shapes_rec(index[f"{name}.drawing"]))

    activ, poly, psd, nwell = flat("Activ"), flat("GatPoly"), flat("pSD"), flat("NWell")
    ties = {"p tie": db.Region(), "n tie": db.Region()}
    islands = []
    for implant, region in (("p", activ & psd), ("n", activ - psd)):
        for polygon in region.each_merged():
            alone = db.Region(polygon)
            in_well = (alone & nwell).area() * 2 > alone.area()
            island = Island(polygon, implant, in_well, not (alone & poly).is_empty())
            islands.append(island)
            if island.kind in ties:
                ties[island.kind].insert(polygon)
    return islands, ties, poly


# Extract nets from source/drain through Cont, Metal1 and the vias up to Metal3
def extract_nets(layout, top, index):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    deep = {name: l2n.make_layer(index[f"{name}.drawing"], name) for name in DRAWN}
    source_drain = {"p": (deep["Activ"] & deep["pSD"]) - deep["GatPoly"],
                    "n": (deep["Activ"] - deep["pSD"]) - deep["GatPoly"]}
    for implant, region in source_drain.items():
        l2n.register(region, f"sd_{implant}")
    for region in (*source_drain.values(), *(deep[name] for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"))):
        l2n.connect(region)
    for region in (source_drain["p"], source_drain["n"], deep["GatPoly"]):
        l2n.connect(region, deep["Cont"])
    l2n.connect(deep["Cont"], deep["Metal1"])
    l2n.connect(deep["Metal1"], deep["Via1"])
    l2n.connect(deep["Via1"], deep["Metal2"])
    l2n.connect(deep["Metal2"], deep["Via2"])
    l2n.connect(deep["Via2"], deep["Metal3"])
    l2n.extract_netlist()
    return l2n, deep, source_drain


# Find the net under each label: text to [(metal, place, net id or None)]. A label
# needs drawn metal of its own layer under it or on its edge, because probe_net also
# returns the net of a contact or via that only a pin box or another layer covers,
# and of metal that only touches the label's point.
def read_labels(top, index, l2n, deep, dbu):
    labels = {}
    for metal in LABELLED:
        drawn = db.Region(top.begin_shapes_rec(index[f"{metal}.drawing"]))
        for purpose in ("pin", "text"):
            for shape in top.shapes(index[f"{metal}.{purpose}"]).each(db.Shapes.STexts):
                text = shape.text
                where = db.DPoint(text.x * dbu, text.y * dbu)
                spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                net = l2n.probe_net(deep[metal], where) if (drawn & spot).area() > 0 else None
                labels.setdefault(text.string, []).append(
                    (metal, f"({where.x:.3f}, {where.y:.3f})", net.cluster_id if net else None))
    return labels


# Resolve each group net to one labelled net: net id to [((group, member), net name)]
def group_nets(cell, gds, groups, labels):
    owner = {}
    for group_index, (name, _, members) in enumerate(groups):
        for member_index, member in enumerate(members):
            for net in member:
                found = labels.get(net)
                if not found:
                    raise Failure(f"{gds}: net {net} of group {name} has no label on Metal1 or Metal2 in {cell}")
                stray = [(metal, place) for metal, place, cluster in found if cluster is None]
                if stray:
                    raise Failure(f"{gds}: label {net} of group {name} at {stray[0][1]} sits on no "
                                  f"{stray[0][0]} shape in {cell}")
                pieces = sorted({cluster for _, _, cluster in found})
                if len(pieces) > 1:
                    places = " and ".join(place for _, place, _ in found)
                    raise Failure(f"{gds}: label {net} of group {name} is on {len(pieces)} unconnected pieces"
                                  f" in {cell}, at {places}")
                owner.setdefault(pieces[0], []).append(((group_index, member_index), net))
    return owner


def pair_text(layout, gap, first, second):
    return (f"{microns(layout, gap)} um: {first.kind} {box_text(layout, first.box)} of {' '.join(first.nets)}"
            f" and {second.kind} {box_text(layout, second.box)} of {' '.join(second.nets)}")


# Measure one cell's GDS against its groups
def measure(cell, gds, groups, layers):
    layout, top = read_layout(cell, gds)
    dbu = layout.dbu
    index = {name: layout.layer(*numbers) for name, numbers in layers.items()}
    islands, ties, poly = find_islands(top, index)
    say(f"{cell}: {len(islands)} diffusion islands")
    l2n, deep, source_drain = extract_nets(layout, top, index)
    owner = group_nets(cell, gds, groups, read_labels(top, index, l2n, deep, dbu))

    # Give each island the group members whose drains it holds
    for island in islands:
        for piece in (db.Region(island.polygon) - poly).each_merged():
            net = l2n.probe_net(source_drain[island.implant], inner_point(piece, dbu))
            for node, name in owner.get(net.cluster_id if net else None, []):
                island.nodes.add(node)
                if name not in island.nets:
                    island.nets.append(name)
    drained = {name for island in islands for name in island.nets}
    for name, _, members in groups:
        for net in (net for member in members for net in member):
            if net not in drained:
                raise Failure(f"{gds}: net {net} of group {name} is labelled but reaches no source or drain in {cell}")

    # Join members that share an island into copies
    copies = Copies()
    for island in islands:
        nodes = sorted(island.nodes)
        for node in nodes:
            copies.join(nodes[0], node)
    held = {}
    for node in list(copies.parent):
        held.setdefault(copies.root(node), []).append(node)
    roots = sorted(held, key=lambda root: min(held[root]))
    if len(roots) < 2:
        raise Failure(f"{gds}: the drains of {cell} form only one copy "
                      f"({', '.join(member_text(groups, node) for node in sorted(copies.parent))})")
    say(f"{cell}: {len(roots)} copies: " + "; ".join(
        ", ".join(member_text(groups, node) for node in sorted(held[root])) for root in roots))
    owned = [island for island in islands if island.nodes]
    for island in owned:
        island.copy = copies.root(min(island.nodes))

    # Count islands that hold two members of one group, directly or through their copy.
    # Drains of two members in one island are no distance apart.
    def doubled(nodes):
        return len({group for group, _ in nodes}) < len(nodes)

    shared, nearest = 0, None
    for island in owned:
        if doubled(island.nodes) or (len(island.nodes) > 1 and doubled(held[island.copy])):
            shared += 1
            say(f"{cell}: shared island {island.kind} {box_text(layout, island.box)} holds drains of "
                + ", ".join(member_text(groups, node) for node in sorted(island.nodes)))
        if doubled(island.nodes) and nearest is None:
            nearest = (0.0, island, island)

    # Islands belong apart when they are of different copies or hold different members
    # of one group. The second part matters where a shared island has joined two members
    # into one copy, and their own islands must still be measured.
    def apart(first, second):
        if first.copy != second.copy:
            return True
        return any(group == other and member != other_member
                   for group, member in first.nodes for other, other_member in second.nodes)

    # Measure those pairs, and look for a tie stripe between two that collect alike
    unguarded = 0
    for first, second in combinations(owned, 2):
        if not apart(first, second):
            continue
        gap = distance(first.polygon, second.polygon)
        if nearest is None or gap < nearest[0]:
            nearest = (gap, first, second)
        guard = ties.get(GUARD.get(first.collector))
        if first.collector == second.collector and (guard is None or not guarded(first, second, guard)):
            unguarded += 1
            say(f"{cell}: unguarded pair {pair_text(layout, gap, first, second)}")
    if nearest[1] is nearest[2]:
        say(f"{cell}: nearest pair 0.000 um: shared island {nearest[1].kind} {box_text(layout, nearest[1].box)}"
            f" of {' '.join(nearest[1].nets)}")
    else:
        say(f"{cell}: nearest pair {pair_text(layout, nearest[0], nearest[1], nearest[2])}")
    return nearest[0] * dbu, shared, unguarded


def complain(text):
    sys.stdout.flush()
    print(f"spacing: {text}", file=sys.stderr, flush=True)


# Check that the sign-off's netlist holds each cell measured here
def check_netlist(path, cells):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise Failure(f"{path}: cannot read the netlist ({error})")
    absent = [cell for cell in cells if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}(\s|$)", text)]
    if absent:
        raise Failure(f"{path}: no .subckt {', '.join(absent)}, so the figures would not be the netlist's cells")


def main():
    parser = argparse.ArgumentParser(description="Separation of redundant drains in the built cells.")
    parser.add_argument("cell", nargs="*", help="cells to check (default: every cell with a groups file)")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="cell inputs folder")
    parser.add_argument("--gds", type=Path, default=Path("build", "gds"), help="built GDS folder")
    parser.add_argument("--limits", type=Path, default=Path("signoff", "polyguard.limits.toml"),
                        help="locked limits file")
    parser.add_argument("--netlist", type=Path, help="a netlist that must hold a .subckt of every cell measured")
    options = parser.parse_args()

    # Pick the cells with sensitive groups
    if options.cell:
        cells = options.cell
    else:
        cells = sorted(path.parent.name for path in options.cells.glob("*/*.groups")
                       if path.stem == path.parent.name)
    try:
        if not cells:
            raise Failure(f"no cell under {options.cells} has a groups file, so nothing can be measured")
        layers = kit_layers()
        figures = spec_figures(options.limits)
        if options.netlist:
            check_netlist(options.netlist, cells)
    except Failure as error:
        complain(error)
        return 1

    # Measure each cell
    failures, results = 0, {}
    for cell in cells:
        gds = options.gds / f"{cell}.gds"
        say(f"{cell}: reading {gds}")
        try:
            groups = read_groups(options.cells / cell / f"{cell}.groups")
            results[cell] = measure(cell, gds, groups, layers)
        except Failure as error:
            failures += 1
            complain(error)

    # Print figures only when every cell was measured
    for cell in cells:
        if f"spacing.{cell}_min_sep_um" not in figures:
            print(f"note: {cell} has sensitive groups but no spec row for spacing.{cell}_min_sep_um")
    if failures:
        complain(f"{failures} of {len(cells)} cells could not be measured, so no figures are given")
        return 1
    for cell in cells:
        print(f"{cell}_min_sep_um = {nanometres(results[cell][0])}")
    print(f"shared_islands = {sum(result[1] for result in results.values())}")
    print(f"unguarded_pairs = {sum(result[2] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
