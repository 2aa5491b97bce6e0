import argparse
import json
import math
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import splu

from ishlay import kit, techfile
from ishlay.checks import common
from ishlay.checks.common import LayoutError
from ishlay.measure import straps
from ishlay.measure.straps import METALS, ParasiticsError

PITCH_NM = 200  # five cells across a 1 um line
NODE_LIMIT = 1_000_000  # some 10 to 40 s of solving
TILE = 256  # cells a side of one rasterised window
SLIVER = 1e-3  # least filled fraction of a cell that makes a node
KINDS = ("equipotential", "uniform")
PATH_KEYS = ("about", "layers", "source", "sink")


class PathError(RuntimeError):
    pass


# TERMINALS
def metals(layers):
    """The path's metals in the order of METALS, which must be consecutive."""
    if not isinstance(layers, (list, tuple)) or not layers or not all(isinstance(name, str) for name in layers):
        raise PathError(f"layers must be a list of metal names, got {layers!r}")
    unknown = [name for name in layers if name not in METALS]
    if unknown:
        raise PathError(f"unknown layer {', '.join(unknown)} (metals are {', '.join(METALS)})")
    positions = sorted(METALS.index(name) for name in layers)
    if len(set(positions)) != len(positions) or positions[-1] - positions[0] != len(positions) - 1:
        raise PathError(f"layers must be consecutive metals, each once, got {', '.join(layers)}")
    return [METALS[position] for position in positions]


def coordinate(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and abs(value) < 2 ** 30


def boxes(within, role):
    """The boxes of a terminal, given as one box [x0, y0, x1, y1] or a list of them."""
    if not isinstance(within, (list, tuple)) or not within:
        raise PathError(f"{role}: within must be a box [x0, y0, x1, y1] or a list of boxes, got {within!r}")
    listed = within if all(isinstance(item, (list, tuple)) for item in within) else [within]
    found = []
    for box in listed:
        if not isinstance(box, (list, tuple)) or len(box) != 4 or not all(coordinate(value) for value in box):
            raise PathError(f"{role}: a box is four numbers x0, y0, x1, y1, got {box!r}")
        x0, y0, x1, y1 = (round(value) for value in box)
        if x0 >= x1 or y0 >= y1:
            raise PathError(f"{role}: box {list(box)} is empty or inverted")
        found.append(kdb.Box(x0, y0, x1, y1))
    return found


def terminal(spec, role, layers):
    """Kind, metals, boxes and tap via of a source or sink."""
    if not isinstance(spec, dict):
        raise PathError(f"{role}: a terminal is an object with kind, within and layer, got {spec!r}")
    kind = spec.get("kind")
    if kind not in KINDS:
        raise PathError(f"{role}: kind must be one of {', '.join(KINDS)}, got {kind!r}")
    keys = {"kind", "within", "layer"} | ({"cuts"} if kind == "uniform" else set())
    if set(spec) != keys:
        wrong = sorted(set(spec) ^ keys)
        raise PathError(f"{role}: a {kind} terminal has exactly the keys {', '.join(sorted(keys))}; "
                        f"{', '.join(wrong)} missing or extra")

    names = spec["layer"]
    if isinstance(names, str):
        names = [names]
    elif kind == "uniform" or not isinstance(names, (list, tuple)):
        names = []
    if not names or not all(isinstance(name, str) for name in names):
        raise PathError(f"{role}: layer must name a metal, got {spec['layer']!r}")
    names = list(names)
    if len(set(names)) != len(names):
        raise PathError(f"{role}: layer names a metal twice: {', '.join(names)}")
    for name in names:
        if name not in METALS:
            raise PathError(f"{role}: unknown layer {name!r}")
        if name not in layers:
            raise PathError(f"{role}: layer {name} is not one of the path's layers {', '.join(layers)}")

    via = None
    if kind == "uniform":
        levels = {level[0]: level for level in straps.via_levels()}
        if not isinstance(spec["cuts"], str) or spec["cuts"] not in levels:
            raise PathError(f"{role}: cuts must name a via out of {', '.join(levels)}, got {spec['cuts']!r}")
        via = spec["cuts"]
        if names[0] not in levels[via][1:]:
            raise PathError(f"{role}: {via} cuts do not land on {names[0]}")
    return {"kind": kind, "layers": names, "boxes": boxes(spec["within"], role), "via": via, "role": role}


def described(end):
    return " ".join(f"[{box.left}, {box.bottom}, {box.right}, {box.top}]" for box in end["boxes"])


# NET
def grow(drawn, joins, levels, seeds):
    """Drawn shapes of each metal joined to the seeds through overlaps and through the cuts of joins."""
    joined = {layer: drawn[layer].overlapping(seeds[layer]) if layer in seeds else kdb.Region() for layer in drawn}
    while True:
        count = sum(region.count() for region in joined.values())
        for via, below, above in levels:
            for near, far in ((below, above), (above, below)):
                reached = joins[via].overlapping(joined[near])
                if not reached.is_empty():
                    joined[far] = drawn[far].overlapping(joined[far] + reached)
        if sum(region.count() for region in joined.values()) == count:
            return joined


def taps(drawn_cuts, end):
    region = kdb.Region()
    for box in end["boxes"]:
        region += drawn_cuts.inside(kdb.Region(box))
    return region.merged()


# GRID
class Grid:
    def __init__(self, origin, pitch, columns, rows):
        self.origin, self.pitch, self.columns, self.rows = origin, pitch, columns, rows

    def covered(self, region):
        """Keys (row * columns + column) and filled fraction of the cells that the region covers."""
        tiles = set()
        for polygon in region.each():
            box = polygon.bbox()
            first, last = self.span(box.left, box.right, self.origin.x)
            low, high = self.span(box.bottom, box.top, self.origin.y)
            tiles |= {(i, j) for i in range(first // TILE, (last - 1) // TILE + 1)
                      for j in range(low // TILE, (high - 1) // TILE + 1)}
        keys, fills = [np.zeros(0, dtype=np.int64)], [np.zeros(0)]
        for i, j in sorted(tiles):
            width, height = min(TILE, self.columns - i * TILE), min(TILE, self.rows - j * TILE)
            corner = kdb.Point(self.origin.x + i * TILE * self.pitch, self.origin.y + j * TILE * self.pitch)
            window = kdb.Region(kdb.Box(corner, corner + kdb.Vector(width * self.pitch, height * self.pitch)))
            key, fill = self.window(region & window, corner, i * TILE, j * TILE, width, height)
            keys.append(key)
            fills.append(fill)
        keys, fills = np.concatenate(keys), np.concatenate(fills)
        order = np.argsort(keys)
        return keys[order], fills[order]

    def cut(self, polygon):
        """Keys and covered area in square database units of the cells under one cut."""
        box = polygon.bbox()
        first, last = self.span(box.left, box.right, self.origin.x)
        low, high = self.span(box.bottom, box.top, self.origin.y)
        corner = kdb.Point(self.origin.x + first * self.pitch, self.origin.y + low * self.pitch)
        key, fill = self.window(kdb.Region(polygon), corner, first, low, last - first, high - low)
        return key, fill * self.pitch ** 2

    def span(self, start, end, origin):
        return (start - origin) // self.pitch, -((origin - end) // self.pitch)

    def window(self, region, corner, column, row, width, height):
        if region.is_empty():
            return np.zeros(0, dtype=np.int64), np.zeros(0)
        step = kdb.Vector(self.pitch, self.pitch)
        fill = np.array(region.rasterize(corner, step, width, height)) / self.pitch ** 2
        rows, columns = np.nonzero(fill > SLIVER)
        return (rows + row).astype(np.int64) * self.columns + columns + column, fill[rows, columns]

    def centres(self, keys):
        return (self.origin.x + (keys % self.columns + 0.5) * self.pitch,
                self.origin.y + (keys // self.columns + 0.5) * self.pitch)


def lookup(keys, wanted):
    """Position of each wanted key among the sorted keys, -1 where absent."""
    if not len(keys):
        return np.full(len(wanted), -1)
    position = np.minimum(np.searchsorted(keys, wanted), len(keys) - 1)
    return np.where(keys[position] == wanted, position, -1)


def centre(polygon):
    box = polygon.bbox()
    return f"({box.center().x}, {box.center().y})"


# MEASUREMENT
def measure_path(gds, cell, layers, source, sink, pitch_nm=None, itf=None):
    """Effective resistance in ohm of a drawn path from source to sink, by a resistor-grid solve.

    The conductors are the drawn shapes of the listed metals joined to the source through overlaps and through
    the vias between two listed metals. An equipotential terminal ties every cell of its metals' net whose
    centre lies in one of its boxes, and those cells' own halves add no resistance, so a box edge on the grid
    is the terminal's edge. A uniform terminal is the cuts of one via level lying wholly inside its boxes, each
    drawing an equal share of the current at the cells under it on its metal. Those cuts join nothing and their
    own resistance is left out, because their far end belongs to a device.
    The figure is the dissipated power of one ampere over its square, the mean drop over uniform taps.
    """
    sheets, vias = straps.read_itf(itf)
    layout, top = common.load(gds, cell)
    return solve_path(layout, top, sheets, vias, layers, source, sink, pitch_nm)


def solve_path(layout, cell, sheets, vias, layers, source, sink, pitch_nm=None):
    layers = metals(layers)
    ends = [terminal(source, "source", layers), terminal(sink, "sink", layers)]
    pitch_nm = PITCH_NM if pitch_nm is None else pitch_nm
    if not coordinate(pitch_nm) or pitch_nm <= 0:
        raise PathError(f"pitch must be a positive number of nm, got {pitch_nm!r}")
    pitch = common.nm_to_dbu(layout, pitch_nm)
    if abs(pitch - round(pitch)) > 1e-9 or round(pitch) < 1:
        raise PathError(f"pitch {pitch_nm:g} nm is not a whole number of database units of {layout.dbu} um")
    pitch = round(pitch)
    levels = [level for level in straps.via_levels() if level[1] in layers and level[2] in layers]

    # drawn shapes and terminal cuts
    drawn = {layer: common.region(layout, cell, common.layer(layer)) for layer in layers}
    wanted = {level[0] for level in levels} | {end["via"] for end in ends if end["via"]}
    cuts = {via: common.region(layout, cell, common.layer(via)) for via in wanted}
    joins = {via: cuts[via] for via, _, _ in levels}
    for end in ends:
        if end["kind"] == "uniform":
            end["taps"] = taps(cuts[end["via"]], end)
            if end["taps"].is_empty():
                raise PathError(f"{end['role']}: no {end['via']} cut lies wholly inside {described(end)}")
            if end["via"] in joins:
                joins[end["via"]] -= end["taps"]
        else:
            area = kdb.Region(end["boxes"])
            if all((drawn[layer] & area).is_empty() for layer in end["layers"]):
                raise PathError(f"{end['role']}: no {'/'.join(end['layers'])} drawn inside {described(end)}")

    # the net grown from the source
    start = ends[0]
    if start["kind"] == "uniform":
        seeds = {start["layers"][0]: start["taps"]}
    else:
        seeds = {layer: kdb.Region(start["boxes"]) for layer in start["layers"]}
    joined = grow(drawn, joins, levels, seeds)
    if all(region.is_empty() for region in joined.values()):
        raise PathError(f"source: no {start['layers'][0]} under the {start['via']} cuts in {described(start)}")
    end = ends[1]
    if end["kind"] == "uniform":
        astray = end["taps"].count() - end["taps"].overlapping(joined[end["layers"][0]]).count()
        if astray:
            raise PathError(f"sink not reached: {astray} of the {end['taps'].count()} {end['via']} cuts in "
                            f"{described(end)} are not on {end['layers'][0]} joined to the source")
    elif all(joined[layer].overlapping(kdb.Region(end["boxes"])).is_empty() for layer in end["layers"]):
        raise PathError(f"sink not reached: no {'/'.join(end['layers'])} joined to the source lies in "
                        f"{described(end)}")
    used = {via: joins[via].overlapping(joined[below]).overlapping(joined[above]) for via, below, above in levels}

    # grid over everything that takes part
    estimate = sum(joined[layer].area() / pitch ** 2 + joined[layer].perimeter() / pitch for layer in layers)
    if estimate > NODE_LIMIT:
        raise PathError(f"the path's net covers about {estimate:.3g} cells at a pitch of {pitch_nm:g} nm, over the "
                        f"limit of {NODE_LIMIT}; give a coarser pitch")
    extent = kdb.Box()
    for region in list(joined.values()) + list(used.values()) + [end["taps"] for end in ends if "taps" in end]:
        extent += region.bbox()
    origin = kdb.Point(extent.left // pitch * pitch, extent.bottom // pitch * pitch)
    grid = Grid(origin, pitch, -((origin.x - extent.right) // pitch), -((origin.y - extent.top) // pitch))

    # cells of each metal
    keys, offsets, half, count = {}, {}, [], 0
    for layer in layers:
        keys[layer], fill = grid.covered(joined[layer])
        offsets[layer] = count
        count += len(fill)
        half.append(2 * fill / sheets[layer])
    if count > NODE_LIMIT:
        raise PathError(f"the path's net covers {count} cells at a pitch of {pitch_nm:g} nm, over the limit of "
                        f"{NODE_LIMIT}; give a coarser pitch")
    half = np.concatenate(half)

    # tied cells
    tied = np.full(count, -1)
    for index, end in enumerate(ends):
        if end["kind"] != "equipotential":
            continue
        hits = 0
        for layer in end["layers"]:
            x, y = grid.centres(keys[layer])
            inside = np.zeros(len(x), dtype=bool)
            for box in end["boxes"]:
                inside |= (x >= box.left) & (x <= box.right) & (y >= box.bottom) & (y <= box.top)
            cells = offsets[layer] + np.nonzero(inside)[0]
            if np.any(tied[cells] >= 0):
                raise PathError(f"the source and sink share cells of {layer}")
            tied[cells] = index
            hits += len(cells)
        if not hits:
            raise PathError(f"{end['role']}: no cell centre of the net at a pitch of {pitch_nm:g} nm lies in "
                            f"{described(end)}")
        end["count"] = hits

    # taps
    for end in ends:
        if end["kind"] != "uniform":
            continue
        layer = end["layers"][0]
        end["cells"] = []
        for polygon in end["taps"].each():
            key, area = grid.cut(polygon)
            position = lookup(keys[layer], key)
            present = position >= 0
            if not np.any(present):
                raise PathError(f"{end['role']}: the {end['via']} cut at {centre(polygon)} covers no cell of "
                                f"{layer} at a pitch of {pitch_nm:g} nm")
            cells = offsets[layer] + position[present]
            end["cells"].append((polygon, cells, area[present] / area[present].sum()))
        end["count"] = len(end["cells"])

    # links within each metal, a tied cell's half counted as a short
    first, second, conductance = [], [], []
    half = np.where(tied >= 0, np.inf, half)
    for layer in layers:
        own = keys[layer]
        right = lookup(own, own + 1)
        right[own % grid.columns == grid.columns - 1] = -1
        for neighbour in (right, lookup(own, own + grid.columns)):
            a = offsets[layer] + np.nonzero(neighbour >= 0)[0]
            b = offsets[layer] + neighbour[neighbour >= 0]
            if np.any((tied[a] >= 0) & (tied[b] >= 0) & (tied[a] != tied[b])):
                raise PathError(f"the source and sink touch on {layer}")
            with np.errstate(divide="ignore"):
                g = 1 / (1 / half[a] + 1 / half[b])
            first.append(a)
            second.append(b)
            conductance.append(g)

    # via cuts, each cut's conductance shared by the cells under it in proportion to area
    counts = {}
    for via, below, above in levels:
        counts[via] = used[via].count()
        for polygon in used[via].each():
            key, area = grid.cut(polygon)
            lower, upper = lookup(keys[below], key), lookup(keys[above], key)
            present = (lower >= 0) & (upper >= 0)
            if not np.any(present):
                raise PathError(f"the {via} cut at {centre(polygon)} covers no cell of both {below} and {above} "
                                f"at a pitch of {pitch_nm:g} nm")
            ohm = vias[via] / (polygon.area() * layout.dbu ** 2)
            first.append(offsets[below] + lower[present])
            second.append(offsets[above] + upper[present])
            conductance.append(area[present] / area[present].sum() / ohm)

    # nodes, the tied cells of each terminal being one
    node = np.arange(count)
    node[tied == 0], node[tied == 1] = count, count + 1
    _, node = np.unique(node, return_inverse=True)
    size = node.max() + 1
    a, b = node[np.concatenate(first)], node[np.concatenate(second)]
    g = np.concatenate(conductance)
    a, b, g = a[a != b], b[a != b], g[a != b]
    adjacency = sparse.coo_matrix((np.concatenate([g, g]), (np.concatenate([a, b]), np.concatenate([b, a]))),
                                  shape=(size, size)).tocsr()

    # one ampere in at the source and out at the sink
    current = np.zeros(size)
    terminals = []
    for index, (end, sign) in enumerate(zip(ends, (1.0, -1.0))):
        if end["kind"] == "equipotential":
            tie = node[np.nonzero(tied == index)[0][0]]
            current[tie] += sign
            terminals.append([(None, np.array([tie]))])
        else:
            share = sign / len(end["cells"])
            for _, cells, weight in end["cells"]:
                np.add.at(current, node[cells], share * weight)
            terminals.append([(polygon, node[cells]) for polygon, cells, _ in end["cells"]])

    # the sink's first node grounded, and every terminal node joined to it
    ground = terminals[1][0][1][0]
    _, label = csgraph.connected_components(adjacency, directed=False)
    for end, found in zip(ends, terminals):
        for polygon, members in found:
            if np.any(label[members] != label[ground]):
                where = f" at the {end['via']} cut at {centre(polygon)}" if polygon is not None else ""
                raise PathError(f"sink not reached: the {end['role']}{where} is cut off at a pitch of {pitch_nm:g} nm")

    # solve
    free = np.nonzero((label == label[ground]) & (np.arange(size) != ground))[0]
    laplacian = sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency
    reduced = laplacian.tocsr()[free][:, free].tocsc()
    # The reduced Laplacian is symmetric positive definite, so the factorisation keeps the diagonal pivots.
    factors = splu(reduced, permc_spec="MMD_AT_PLUS_A", diag_pivot_thresh=0, options={"SymmetricMode": True})
    potential = factors.solve(current[free])
    ohm = float(current[free] @ potential)
    if not math.isfinite(ohm) or ohm <= 0:
        raise PathError(f"the solve gave {ohm} ohm")
    return {"ohm": ohm, "nodes": len(free) + 1, "cells": {layer: len(keys[layer]) for layer in layers},
            "cuts": counts, "pitch_nm": pitch_nm, "source": ends[0]["count"], "sink": ends[1]["count"]}


# REPORT
def read_report(path):
    """Paths and groups of a layout's report."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as err:
        raise PathError(f"{path}: not readable as a report: {err}") from None
    if not isinstance(report, dict):
        raise PathError(f"{path}: a report is an object with paths and groups")
    for key in ("paths", "groups"):
        if not isinstance(report.get(key), dict) or not report[key]:
            raise PathError(f"{path}: no {key}")
    paths, groups = report["paths"], report["groups"]

    for name, entry in paths.items():
        if not isinstance(entry, dict) or set(entry) != set(PATH_KEYS):
            found = sorted(entry) if isinstance(entry, dict) else entry
            raise PathError(f"{path}: path {name} must hold exactly {', '.join(PATH_KEYS)}, got {found!r}")
        if not isinstance(entry["about"], str):
            raise PathError(f"{path}: the about of path {name} is not text")
    for group, members in groups.items():
        if not isinstance(members, list) or not members or not all(isinstance(m, str) for m in members):
            raise PathError(f"{path}: group {group} must be a list of path names, got {members!r}")
        unknown = [member for member in members if member not in paths]
        if unknown:
            raise PathError(f"{path}: group {group} names unknown path {', '.join(unknown)}")
        if len(set(members)) != len(members):
            raise PathError(f"{path}: group {group} names a path twice")
    return paths, groups


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Effective resistance of the drawn paths of a layout's report")
    parser.add_argument("gds")
    parser.add_argument("--report", required=True, metavar="JSON", help="paths and groups written with the layout")
    parser.add_argument("--cell")
    parser.add_argument("--limit", type=float, metavar="OHM", help="fail when a group's sum reaches OHM")
    parser.add_argument("--pitch", type=float, default=PITCH_NM, metavar="NM",
                        help=f"grid pitch (default {PITCH_NM} nm)")
    args = parser.parse_args(argv)
    if args.limit is not None and (not math.isfinite(args.limit) or args.limit <= 0):
        parser.error(f"--limit must be a positive number of ohm, got {args.limit}")
    if not math.isfinite(args.pitch) or args.pitch <= 0:
        parser.error(f"--pitch must be a positive number of nm, got {args.pitch}")

    try:
        paths, groups = read_report(args.report)
        sheets, vias = straps.read_itf()
        source = straps.itf_file()
        layout, top = common.load(args.gds, args.cell)
        figures = {}
        for name, entry in paths.items():
            try:
                figures[name] = solve_path(layout, top, sheets, vias, entry["layers"], entry["source"],
                                           entry["sink"], args.pitch)
            except PathError as err:
                raise PathError(f"path {name}: {err}") from None
    except (PathError, LayoutError, ParasiticsError, kit.KitError, techfile.TechError) as err:
        print(f"paths: ERROR {err}")
        return 2

    print(f"paths: sheet and via resistance from {source}, pitch {args.pitch:g} nm")
    for name, figure in figures.items():
        layers = "+".join(figure["cells"])
        cuts = "".join(f", {via} {count}" for via, count in figure["cuts"].items())
        ends = [f"{role} {figure[role]} {'taps' if paths[name][role]['kind'] == 'uniform' else 'cells tied'}"
                for role in ("source", "sink")]
        print(f"paths: path {name} {figure['ohm']:.4g} ohm ({layers}, {figure['nodes']} nodes, "
              f"{', '.join(ends)}{cuts})")
    sums = {}
    for group, members in groups.items():
        sums[group] = sum(figures[member]["ohm"] for member in members)
        parts = " + ".join(f"{member} {figures[member]['ohm']:.4g}" for member in members)
        print(f"paths: {group} {sums[group]:.4g} ohm ({parts})")
    if args.limit is None:
        return 0

    failed = [group for group in groups if sums[group] >= args.limit]
    if failed:
        print(f"paths: FAIL {args.gds}: {', '.join(failed)} at or above {args.limit:g} ohm")
        return 1
    print(f"paths: PASS {args.gds} (every group below {args.limit:g} ohm: {', '.join(groups)})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
