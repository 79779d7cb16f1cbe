# ------------------------------------------------------------------------------
# gain_core.py  placement and wiring of the drawn gain core
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rules  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Layers (IHP SG13G2 GDS numbers) and wiring scheme, um
# ------------------------------------------------------------------------------

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4 = (19, 0), (29, 0), (49, 0), (66, 0)
METAL5_PIN, METAL5_LABEL = (67, 2), (67, 25)

WIRE             = 0.30     # stubs, tracks and risers
PITCH            = 0.70     # track pitch in a channel
PITCH_SIGNAL     = 1.00     # track pitch beside a signal net
RISER            = 1.00     # least distance between risers
RISER_GRID       = 0.50
RISER_SIGNAL     = 3.00     # least distance from a signal riser to any other
VIA              = 0.19
PAD              = 0.40     # via pad on Metal3 and Metal4, for their least area
GAP              = 1.00     # active to active between devices of a row
RING             = 0.40     # tap ring active width
RING_CLEAR       = 0.45     # ring to the nearest device shape
CHANNEL          = 0.50     # ring to the first track
ROW_SPACE        = 0.80     # between the channels of neighbouring rows
SEGMENT          = 12.5     # longest rppd segment
BUS_LEAST_HEIGHT = 0.90     # active height that holds a bus
BUS_FIRST        = 0.35     # lowest bus above the active area's lower edge
BUS_PITCH        = 1.20     # wide, since x1p and x1n run side by side over the pair
BUS_EDGE         = 0.30     # highest bus below the upper edge
STRAP_LEAST      = 0.50     # Metal2 strap length, for the 0.144 um2 of M2.d
STACK_CLEAR      = 0.05     # capacitor via stack centre inside the transistors' gate side

# rppd segment pitch at which pSD, SalBlock and EXTBlock of neighbouring
# segments abut. A wider pitch under 1.3 um leaves gaps below their spacing.
SEGMENT_SPACE = "0.86u"

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Rows from bottom to top, one device type each: the tails at the bottom
# edge, then stage 1, the coupling capacitors and stage 2, whose outputs
# reach the top edge next to the buffer. A turned row is drawn gates down.
# Groups nest from the centre line outward, p side left, and a group named
# in several rows goes by device type. A group written by side ({} for p or
# n) follows its patterns outward, a pair of them interleaved, with its
# device without a side (a pair's row) centred between two dummy units.
# The other groups are laid out by halves().
ROWS = [
    # row        kind       turned  groups
    ("tail2",    "nmos",    False,  [[r"xtail2_\d+"], [r"xfixc", r"xfixn(_\d+)?"]]),
    ("tail1",    "nmos",    False,  [[r"xtail1_\d+"], [r"xrpair", r"xrtail", r"xpdt"]]),
    ("load1",    "pmos",    True,   [[(r"xbleed1{}_\d+", r"xai1{}_\d+"), r"xpu1{}", r"xsrc1{}", r"xfix1{}"],
                                     [r"xh1\w*"]]),
    ("pair1",    "nmos",    False,  [[r"xpair1{}_\d+", r"xneut1{}_\d+"]]),
    ("gyrator1", "nmos",    False,  [[(r"xr1{}_\d+", r"xmd1{}_\d+"), r"xpd1{}"], [r"xh1\w*"]]),
    ("passive",  "passive", False,  [[r"xrb2{}"], [r"xcc2{}"], [r"xcg1{}"], [r"xh1\w*"], [r"xh2\w*"]]),
    ("switch",   "pmos",    False,  [[r"xsp2{}"], [r"xfixd", r"xpufix"], [r"xref_\d+"]]),
    ("pair2",    "nmos",    True,   [[r"xpair2{}_\d+", r"xneut2{}_\d+", r"xsn2{}"]]),
    ("gyrator2", "nmos",    False,  [[(r"xr2{}_\d+", r"xmd2{}_\d+"), r"xpd2{}"], [r"xh2\w*"]]),
    ("load2",    "pmos",    False,  [[(r"xbleed2{}_\d+", r"xai2{}_\d+"), r"xpu2{}", r"xsrc2{}", r"xfix2{}"],
                                     [r"xh2\w*"]]),
]

# Turned in an upright row, so their terminals face stage 2's gate channel
TURNED = [r"xrb2[pn]"]

# Fingers drawn other than in the schematic and merged back by LVS. Two put
# Mr's drain on one inner strip. Md keeps its 2.5 um fingers for the peaking
# row, and the pairs two wide ones, because Magic writes each finger as a
# device of its own (design notes, layout section).
DRAWN_FINGERS = {r"xr1[pn]_\d+": 2, r"xmd[12][pn]_\d+": 2, r"xpair[12]([pn]_\d+)?": 2}

# Units drawn as one row of fingers on shared strips: the row's name from a
# unit's, and the order of the units. A pair is a common centroid, and the
# first Md chain runs backward, so that both chains turn their outputs to Mr.
UNIT_ROWS = [
    (r"xpair(\d)[pn]_\d+", lambda match: f"xpair{match[1]}",
     lambda units: centroid([u for u in units if side_of(u["name"]) == "p"],
                            [u for u in units if side_of(u["name"]) == "n"])),
    (r"(xmd\d[pn])_(\d+)", lambda match: f"{match[1]}_{int(match[2]) - 1 + int(match[2]) % 2}",
     lambda units: units[::-1] if number(units[0]["name"]) == 1 else units),
]

# Drawn as two halves at the outer ends of their row, which keeps the sense
# devices beside their own inductor gates (design notes, layout section)
SPLIT = [r"xh[12]cap"]

# Drains and sources of these nets meet a Metal4 bus over their row
BUS_NETS = {"x1p", "x1n", "a1p", "a1n", "outp", "outn", "a2p", "a2n"}

# Wire-load elements stand in for the drawn wiring and are not placed.
WIRE_LOADS = {"cparasitic"}


# ------------------------------------------------------------------------------
# Netlist and row order
# ------------------------------------------------------------------------------

def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def read_netlist(path, name="gain_core"):
    ports, instances, inside = None, [], False
    for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            if not words[0].lower().startswith("x"):
                raise SystemExit(f"gain_core: cannot place element {words[0]}")
            nodes = [w for w in words[1:] if "=" not in w]
            instances.append({"name": words[0].lower(), "model": nodes.pop(), "nodes": nodes,
                              "params": dict(w.split("=", 1) for w in words[1:] if "=" in w)})
    if ports is None:
        raise SystemExit(f"gain_core: no subcircuit {name} in {path}")
    return ports, instances


def patterns(group, side="[pn]"):
    return [p.format(side) for entry in group for p in (entry if isinstance(entry, tuple) else [entry])]


def group_of(instance):
    """Row and group of an instance, as indices."""
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(instance["model"], "passive")
    found = [(r, g) for r, row in enumerate(ROWS) for g, group in enumerate(row[3])
             if any(re.fullmatch(p, instance["name"]) for p in patterns(group))]
    if len({str(ROWS[r][3][g]) for r, g in found}) == 1:
        found = [(r, g) for r, g in found if len(found) == 1 or ROWS[r][1] == kind]
    if len(found) != 1:
        raise SystemExit(f"gain_core: instance {instance['name']} matches "
                         f"{[ROWS[r][0] for r, _ in found] or 'no row'}, cannot place it")
    return found[0]


def merge_units(placed):
    """Parallel units of one stem as one device under the first unit's name,
    and the units of a row in UNIT_ROWS as one device under the row's name."""
    merged, found = [], {}
    for instance in placed:
        stem = re.fullmatch(r"(.+)_\d+", instance["name"])
        row = [(name(match), order) for pattern, name, order in UNIT_ROWS
               for match in [re.fullmatch(pattern, instance["name"])] if match]
        key = row[0][0] if row else (stem.group(1), instance["model"], tuple(instance["nodes"]),
                                     tuple(sorted(instance["params"].items()))) if stem else None
        if key is None or not instance["model"].startswith("sg13_lv_"):
            merged.append(instance)
        elif key in found:
            found[key]["order"].append(instance)
        else:
            found[key] = dict(instance, name=key if row else instance["name"], order=[instance],
                              arrange=row[0][1] if row else list)
            merged.append(found[key])
    for instance in found.values():
        units = sorted(instance["order"], key=lambda u: number(u["name"]))
        if len({tuple(sorted(u["params"].items())) for u in units}) > 1:
            raise SystemExit(f"gain_core: units of {instance['name']} differ in size")
        instance["order"], instance["units"] = instance.pop("arrange")(units), len(units)
    return merged


def split_halves(placed):
    """Each device of SPLIT as a p half and an n half of half its fingers."""
    drawn = []
    for instance in placed:
        fingers = int(instance["params"].get("ng", "1"))
        if not any(re.fullmatch(p, instance["name"]) for p in SPLIT):
            drawn.append(instance)
        elif fingers % 2:
            raise SystemExit(f"gain_core: {instance['name']} has {fingers} fingers, cannot halve it")
        else:
            params = dict(instance["params"], w=um(parse_value(instance["params"]["w"]) / 2), ng=str(fingers // 2))
            drawn += [dict(instance, name=f"{instance['name']}_{side}", params=params) for side in "pn"]
    return drawn


def units_of(instance):
    return instance.get("order", [instance])


def side_of(name):
    match = re.search(r"\d([pn])(_\d+)?$", name) or re.search(r"_([pn])$", name)
    return match.group(1) if match else None


def number(name):
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 0


def halves(names, lean=0):
    """Left (p side) and right (n side) lists, centre first; the others alternate,
    starting on the right when lean is 1, and split halves go outermost."""
    names = sorted(names, key=lambda n: (number(n), n))
    is_half = lambda name: re.search(r"_[pn]$", name)
    left, right = ([n for n in names if side_of(n) == side and not is_half(n)] for side in "pn")
    loose = sorted((n for n in names if side_of(n) is None), key=lambda n: re.sub(r"_\d+$", "", n) if number(n) else "")
    for k, name in enumerate(loose):
        (left if (lean + k) % 2 == 0 else right).append(name)
    left += [n for n in names if is_half(n) and side_of(n) == "p"]
    right += [n for n in names if is_half(n) and side_of(n) == "n"]
    return left, right


def centroid(first, second):
    """Order A B B A B A A B ... of two equal sets, so the right half mirrors
    the left with A and B exchanged."""
    if len(first) != len(second) or len(first) % 2:
        raise SystemExit(f"gain_core: cannot make a common centroid of {first} and {second}")
    a, b = iter(first), iter(second)
    return [next(a if key == "A" else b) for key in ("ABBABAAB" * len(first))[:2 * len(first)]]


def interleave(major, minor):
    """Spreads the shorter list evenly through the longer one."""
    total = len(major) + len(minor)
    slots = {round((i + 0.5) * total / len(minor) - 0.5) for i in range(len(minor))} if minor else set()
    major, minor, order = list(major), list(minor), []
    for i in range(total):
        order.append(minor.pop(0) if (i in slots and minor) or not major else major.pop(0))
    return order


def row_order(group, names, lean=0):
    """A group's devices left to right, each with its mirror flag, None on the centre line."""
    if "{}" not in str(group):
        left, right = halves(names, lean)
        return [(n, False) for n in reversed(left)] + [(n, True) for n in right]
    pick = lambda pattern, side: sorted((n for n in names if re.fullmatch(pattern.format(side), n)),
                                        key=lambda n: (number(n), n))
    centre = [n for n in names if side_of(n) is None]
    sides = {side: [f"dummy_{n}" for n in centre] for side in "pn"}
    for side in "pn":
        for entry in group:
            sides[side] += interleave(*(pick(p, side) for p in entry)) if isinstance(entry, tuple) \
                else pick(entry, side)
    return [(n, False) for n in reversed(sides["p"])] + [(n, None) for n in centre] + [(n, True) for n in sides["n"]]


def compose_row(row, placed):
    """A row's devices left to right; its first group sits in the middle."""
    left, right = [], []
    for g, group in enumerate(ROWS[row][3]):
        names = [i["name"] for i in placed if i["group"] == (row, g)]
        if names:
            order = row_order(group, names, int(len(left) > len(right)))
            middle = sum(1 for _, mirrored in order if not mirrored)
            left, right = order[:middle] + left, right + order[middle:]
    return left + right


# ------------------------------------------------------------------------------
# PCells and device macros
# ------------------------------------------------------------------------------

def um(value):
    return f"{value * 1e6:.4f}".rstrip("0").rstrip(".") + "u"


def pcell_request(instance):
    model, params = instance["model"], instance["params"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = next((drawn for pattern, drawn in DRAWN_FINGERS.items() if re.fullmatch(pattern, instance["name"])),
                       int(params.get("ng", "1")))
        units = instance.get("units", 1)
        return (model[-4:], {"w": um(parse_value(params["w"]) * units), "l": um(parse_value(params["l"])),
                             "ng": str(fingers * units)})
    if model == "rppd":
        length = parse_value(params["l"])
        segments = 2 * max(1, math.ceil(length * 1e6 / SEGMENT / 2))
        # segment length on the 5 nm grid, within 0.1 % of the schematic's total
        segment = round(length / segments / 5e-9) * 5e-9
        return ("rppd", {"w": um(parse_value(params["w"])), "l": um(segment), "b": "0",
                         "NumberOfSegments": segments, "SegmentConnection": "Serial",
                         "SegmentSpacing": SEGMENT_SPACE, "Calculate": "R"})
    if model == "cap_cmim":
        return ("cmim", {"w": um(parse_value(params["w"])), "l": um(parse_value(params["l"])), "Calculate": "C"})
    raise SystemExit(f"gain_core: no PCell for {instance['name']} ({model})")


def klayout(script, **values):
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    command = ["klayout", "-zz", "-r", str(Path(__file__).with_name(script))]
    subprocess.run(command + [word for key, value in values.items() for word in ("-rd", f"{key}={value}")],
                   check=True, env=environment)


def make_pcells(requests, work):
    """Draws every distinct request once in KLayout and returns the cells by key."""
    keys = sorted({json.dumps(r, sort_keys=True) for r in requests})
    spec, out = work / "pcells.json", work / "pcells.gds"
    spec.write_text(json.dumps([[f"pc{i}", *json.loads(key)] for i, key in enumerate(keys)]))
    klayout("pcells.py", spec=spec, out=out)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}
    return {key: cells[f"pc{i}"] for i, key in enumerate(keys)}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def rect(x0, y0, x1, y1, layer):
    return gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                           layer=layer[0], datatype=layer[1])


def square(x, y, size, layer):
    return rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2, layer)


def boxes(cell, layer):
    return sorted({tuple(round(v, 3) for corner in polygon.bounding_box() for v in corner)
                   for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])})


class Macro:
    """One device with its own straps, in local coordinates, and its stubs."""

    def __init__(self, instance, pcell):
        self.instance, self.pcell = instance, pcell
        self.shapes, self.stubs = [], []          # stub: (net, x, y, direction)
        self.flipped, self.lift = False, 0.0
        (self.x0, self.y0), (self.x1, self.y1) = pcell.bounding_box()

    def extent(self):
        xs = [self.x0, self.x1] + [s.bounding_box()[i][0] for s in self.shapes for i in (0, 1)]
        ys = [self.y0, self.y1] + [s.bounding_box()[i][1] for s in self.shapes for i in (0, 1)]
        return min(xs), min(ys), max(xs), max(ys)

    def is_mos(self):
        return self.instance["model"].startswith("sg13_lv_")


def mos_geometry(pcell):
    active = max(boxes(pcell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    strips = [b for b in boxes(pcell, METAL1) if b[1] <= active[1] + 1e-3 and b[3] >= active[3] - 1e-3]
    return active, sorted({(b[0], b[2]) for b in strips})


def strip_nets(units, count):
    """Net of each strip under a row of count fingers, each unit taking up
    the net that the one before it ended on. The first unit's source starts
    the row, unless only that source is a signal net."""
    per = count // len(units)
    drain, _, source, _ = units[0]["nodes"]
    for start in (drain, source) if source in BUS_NETS and drain not in BUS_NETS else (source, drain):
        nets = [start]
        for k in range(count):
            drain, _, source, _ = units[k // per]["nodes"]
            if nets[-1] not in (drain, source):
                break
            nets.append(source if nets[-1] == drain else drain)
        else:
            return nets
    raise SystemExit(f"gain_core: units {[u['name'] for u in units]} cannot share their strips")


def tap(macro, net, x, via, low, high, direction):
    """A Via1 and its Metal2 stub from low to high, which meets its channel in direction."""
    macro.shapes += [square(x, via, VIA, VIA1), rect(x - WIRE / 2, low, x + WIRE / 2, high, METAL2)]
    macro.stubs.append((net, x, low if direction < 0 else high, direction))


def mos_macro(instance, pcell, buses=None):
    """A device with a gate strap above for each gate net, its first strip's
    net joined below, and its other nets strapped to their bus height in
    buses or across. Without buses it is drawn only to be measured."""
    sizing, buses = buses is None, buses or {}
    macro = Macro(instance, pcell)
    units = units_of(instance)
    active, strips = mos_geometry(pcell)
    fingers = sorted({(b[0], b[2]) for b in boxes(pcell, GATPOLY)})
    per = len(fingers) // len(units)
    top, middle = active[3], snap((active[1] + active[3]) / 2)
    groups = {}
    for strip, net in zip(strips, strip_nets(units, len(fingers))):
        groups.setdefault(net, []).append(strip)

    # gate straps above the active area, one level a gate net
    gates = [units[k // per]["nodes"][1] for k in range(len(fingers))]
    for level, net in enumerate(dict.fromkeys(gates)):
        rise = 0.55 * level
        mine = [k for k, g in enumerate(gates) if g == net]
        centres = [sum(fingers[k]) / 2 for k in mine]
        runs = [[mine[0]]]
        for k in mine[1:]:
            runs[-1].append(k) if k == runs[-1][-1] + 1 else runs.append([k])
        for run in runs:
            first, last = sum(fingers[run[0]]) / 2, sum(fingers[run[-1]]) / 2
            macro.shapes.append(rect(first - 0.15, top + 0.15 + rise, last + 0.15, top + 0.50 + rise, GATPOLY))
            if rise:
                macro.shapes += [rect(fingers[k][0], top, fingers[k][1], top + 0.20 + rise, GATPOLY) for k in run]
        macro.shapes += [rect(x - 0.08, top + 0.25 + rise, x + 0.08, top + 0.41 + rise, CONT) for x in centres]
        joined = [] if level else groups.pop(net, [])
        macro.shapes += [rect(a, top - 0.10, b, top + 0.46, METAL1) for a, b in joined]
        gate_x = active[2] + 0.40 if level else active[0] - 0.40
        macro.shapes.append(rect(min([gate_x - 0.20, min(centres) - 0.13] + [a for a, _ in joined]), top + 0.20 + rise,
                                 max([gate_x + 0.20, max(centres) + 0.13] + [b for _, b in joined]), top + 0.46 + rise,
                                 METAL1))
        tap(macro, net, gate_x, top + 0.33 + rise, top + 0.18 + rise, top + 0.50 + rise, +1)

    def strap(group, y):
        for a, b in group:
            x = (a + b) / 2
            macro.shapes.append(rect(x - 0.13, y - 0.15, x + 0.13, y + 0.15, METAL1))
            macro.shapes.append(square(x, y, VIA, VIA1))
        first, last = (group[0][0] + group[0][1]) / 2, (group[-1][0] + group[-1][1]) / 2
        reach = max(0.15, (STRAP_LEAST - (last - first)) / 2)
        macro.shapes.append(rect(first - reach, y - WIRE / 2, last + reach, y + WIRE / 2, METAL2))
        return first, last

    # bus nets, the first strip's net below, and one more net across
    outer, local = strips[0], instance.get("local", set())
    across = [net for net, group in groups.items() if net not in buses and outer not in group
              and not (net in local and len(group) == 1)]
    if len(across) > 1 and not sizing:
        raise SystemExit(f"gain_core: {instance['name']} has nets {sorted(across)} without buses")
    for net, group in groups.items():
        if net in buses:
            first, last = strap(group, buses[net])
            macro.stubs.append((net, snap((first + last) / 2), buses[net], 0))
        elif outer in group:
            macro.shapes += [rect(a, active[1] - 0.50, b, active[1], METAL1) for a, b in group]
            x = (group[0][0] + group[0][1]) / 2
            macro.shapes.append(rect(min(group[0][0], x - 0.15), active[1] - 0.50,
                                     max(group[-1][1], x + 0.15), active[1] - 0.20, METAL1))
            if net not in local:
                tap(macro, net, x, active[1] - 0.35, active[1] - 0.50, active[1] - 0.20, -1)
        elif net in across:
            heights = [buses[n] for n in groups if n in buses]
            y = snap(active[1] + BUS_FIRST) if any(h > middle for h in heights) else \
                snap(active[3] - BUS_FIRST) if heights else middle
            first, last = strap(group, y)
            direction = -1 if y < middle else +1
            macro.stubs.append((net, last, y - WIRE / 2 * direction, direction))
    return macro


def move(macro, dy=0.0, turn=False):
    """Turns a macro over about its x axis if asked, gates down, then moves it up by dy."""
    sign = -1 if turn else 1
    macro.y0, macro.y1 = sorted((sign * macro.y0 + dy, sign * macro.y1 + dy))
    macro.flipped, macro.lift = macro.flipped or turn, macro.lift + dy
    macro.shapes = [gdstk.Reference(s.cell, (s.origin[0], sign * s.origin[1] + dy)) if isinstance(s, gdstk.Reference)
                    else (s.copy().mirror((0, 0), (1, 0)) if turn else s).translate(0, dy) for s in macro.shapes]
    macro.stubs = [(n, x, sign * y + dy, sign * d) for n, x, y, d in macro.stubs]


def rppd_macro(instance, pcell):
    macro = Macro(instance, pcell)
    pads = gdstk.boolean(pcell.get_polygons(layer=METAL1[0], datatype=METAL1[1]), [], "or",
                         layer=METAL1[0], datatype=METAL1[1])
    ends = sorted((p.bounding_box() for p in pads if p.bounding_box()[1][0] - p.bounding_box()[0][0] < 1.0),
                  key=lambda b: b[0][0])
    if len(ends) != 2 or any(b[0][1] > 0 for b in ends):
        raise SystemExit(f"gain_core: {instance['name']} terminals not found at the bottom")
    for net, ((x0, y0), (x1, y1)) in zip(instance["nodes"], ends):
        tap(macro, net, (x0 + x1) / 2, (y0 + y1) / 2, y0, y1, -1)
    return macro


def cmim_macro(instance, pcell, via_stack, plate_stack):
    """Top plate (first node) strapped over the bottom plate's upper edge to a
    stack above, bottom plate on Metal5 to a stack below, both at the
    right-hand edge, which faces the centre line on either side."""
    macro = Macro(instance, pcell)
    plate, top_metal = boxes(pcell, METAL5)[0], boxes(pcell, TOPMETAL1)[0]
    (_, low), (_, high) = via_stack.bounding_box()
    centre = snap(top_metal[2] - 0.82)
    above, below = snap(plate[3] + 1.2 - low), snap(plate[1] - 1.2 - high)
    straps = [rect(centre - 0.82, top_metal[3] - 0.5, centre + 0.82, above, TOPMETAL1),
              rect(centre - 0.35, below, centre + 0.35, plate[1] + 0.5, METAL5)]
    for net, y, strap, stack, direction in zip(instance["nodes"], (above, below), straps,
                                               (via_stack, plate_stack), (+1, -1)):
        macro.shapes += [strap, gdstk.Reference(stack, (centre, y)), square(centre, y, 0.70, METAL3),
                         square(centre, y, 0.70, METAL4)]
        macro.stubs.append((net, centre, y, direction))
    return macro


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def build(netlist, output, work):
    ports, instances = read_netlist(netlist)
    placed = merge_units(split_halves([dict(i, group=group_of(i)) for i in instances if i["model"] not in WIRE_LOADS]))
    uses = Counter(net for i in placed for u in units_of(i) for net in u["nodes"])
    for instance in placed:
        own = Counter(net for u in units_of(instance) for net in u["nodes"])
        instance["local"] = {net for net, count in own.items() if count == uses[net] and net not in ports}
    rows = [(row, compose_row(r, placed)) for r, row in enumerate(ROWS)]
    missing = {i["name"] for i in placed} - {name for _, order in rows for name, _ in order}
    if missing:
        raise SystemExit(f"gain_core: not placed: {sorted(missing)}")

    # a dummy is a pair unit with every terminal on vss
    devices = {i["name"]: i for i in placed}
    for name in [name for _, order in rows for name, _ in order if name not in devices]:
        devices[name] = dict(units_of(devices[name.removeprefix("dummy_")])[0], nodes=["vss"] * 4)
    requests = {name: pcell_request(device) for name, device in devices.items()}
    for name, layer in (("via_stack", "TopMetal1"), ("plate_stack", "Metal5")):
        requests[name] = ("via_stack", {"b_layer": "Metal2", "t_layer": layer, "vn_columns": 1, "vn_rows": 1})
    cells = make_pcells(list(requests.values()), work)
    pcell = lambda name: cells[json.dumps(requests[name], sort_keys=True)]

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("gain_core")
    tracks, stubs, row_boxes, y = {}, [], [], 0.0
    for row, order in rows:
        if order:
            order = [(devices[name], pcell(name), mirrored) for name, mirrored in order]
            y = place_row(top, row, order, pcell, tracks, stubs, row_boxes, y)
    wire(top, tracks, stubs, ports, row_boxes, y)

    library.add(*top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"gain_core: {len(devices)} devices placed in {len(row_boxes)} rows, "
          f"{sum(i['model'] in WIRE_LOADS for i in instances)} wire loads left out, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    return output


def place_row(top, row, order, pcell, tracks, stubs, row_boxes, y_cursor):
    """Draws a row, its ring and channels from y_cursor up; returns the next row's y_cursor."""
    name, kind, turned, _ = row

    def make(instance, cell, buses):
        if instance["model"].startswith("sg13_lv_"):
            macro = mos_macro(instance, cell, buses)
        elif instance["model"] == "rppd":
            macro = rppd_macro(instance, cell)
        else:
            macro = cmim_macro(instance, cell, pcell("via_stack"), pcell("plate_stack"))
        # a capacitor stays upright in a turned row, so its bottom plate
        # (the gate's net) joins the gate channel
        if (turned and instance["model"] != "cap_cmim") or any(re.fullmatch(p, instance["name"]) for p in TURNED):
            move(macro, turn=True)
        return macro

    # devices left to right about x = 0
    macros = [make(instance, cell, None) for instance, cell, _ in order]
    widths = [m.extent()[2] - m.extent()[0] for m in macros]
    flags = [mirrored for _, _, mirrored in order]
    before = flags.index(None) if None in flags else flags.count(False)
    lead = widths[before] / 2 if None in flags else -GAP / 2
    offsets, x = [], snap(-lead - sum(widths[:before]) - GAP * before)
    row_left, total = x, sum(widths) + GAP * (len(macros) - 1)
    for macro, width, mirrored in zip(macros, widths, flags):
        x0, _, x1, _ = macro.extent()
        offsets.append((x + x1, -1) if mirrored else (x - x0, 1))
        x = snap(x + width + GAP)

    # signal buses over the tall devices, spread over the lowest of them
    wanted = {}
    for (instance, cell, _), macro, (dx, sign) in zip(order, macros, offsets):
        active = mos_geometry(cell)[0] if macro.is_mos() else (0.0,) * 4
        if active[3] - active[1] >= BUS_LEAST_HEIGHT:
            low, high = sorted(dx + sign * x for x in macro.extent()[::2])
            for net in {u["nodes"][k] for u in units_of(instance) for k in (0, 2)} & BUS_NETS:
                wanted.setdefault(net, []).append((low, high, active[3] - active[1]))
    heights = {net: min(h for _, _, h in spans) for net, spans in wanted.items()}
    slots = pack({net: (min(s[0] for s in spans), max(s[1] for s in spans)) for net, spans in wanted.items()},
                 {net: int((h - BUS_EDGE - BUS_FIRST) / BUS_PITCH) + 1 for net, h in heights.items()})
    band = min(heights.values(), default=0.0) - BUS_EDGE - BUS_FIRST
    pitch = max(BUS_PITCH, band / max(max(slots.values(), default=0), 1))
    buses = {net: snap(BUS_FIRST + pitch * slot) for net, slot in slots.items()}
    macros = [make(instance, cell, buses) for instance, cell, _ in order]

    # A device turned in an upright row hangs from the row's top. A capacitor
    # among transistors reaches just past their gate side, so its via stacks
    # keep clear of the buses and the gate stubs stay short.
    ceiling = max(m.extent()[3] for m in macros)
    transistors = [m for m in macros if m.is_mos()]
    for macro in macros:
        if macro.flipped and not turned:
            move(macro, snap(ceiling - macro.extent()[3]))
        if macro.instance["model"] == "cap_cmim" and transistors:
            edge, sign = (min, -1) if turned else (max, 1)
            stacks = [y for _, _, y, _ in macro.stubs]
            move(macro, snap(edge(m.extent()[2 + sign] for m in transistors) - sign * STACK_CLEAR - edge(stacks)))
    bottom = min(m.extent()[1] for m in macros)

    # channel tracks, with the ring ties on the sources' side
    spans = {-1: {}, +1: {}}
    for macro, (dx, sign) in zip(macros, offsets):
        for net, sx, _, direction in macro.stubs:
            if direction:
                spans[direction].setdefault(net, []).append(dx + sign * sx)
    tie, tie_side = {"nmos": "vss", "pmos": "vdd"}.get(kind), +1 if turned else -1
    if tie:
        spans[tie_side].setdefault(tie, []).extend([row_left - RING_CLEAR - RING / 2,
                                                    row_left + total + RING_CLEAR + RING / 2])
    down, up = (pack({net: (min(xs), max(xs)) for net, xs in spans[side].items()}) for side in (-1, +1))
    (down_offsets, down_width), (up_offsets, up_width) = track_offsets(down), track_offsets(up)
    y_cursor = snap(y_cursor)
    tracks[(name, -1)] = {net: snap(y_cursor + down_width - down_offsets[k]) for net, k in down.items()}
    origin_y = snap(y_cursor + CHANNEL + down_width + (RING + RING_CLEAR if tie else 0.0) - bottom)
    tracks[(name, 0)] = {net: origin_y + (-y if turned else y) for net, y in buses.items()}

    row_box = [math.inf, math.inf, -math.inf, -math.inf]
    for macro, (dx, sign), mirrored in zip(macros, offsets, map(bool, flags)):
        x0, y0, x1, y1 = macro.extent()
        # a half-turn after a reflection in x mirrors the device about its y axis
        top.add(gdstk.Reference(macro.pcell, (dx, origin_y + macro.lift), rotation=math.pi if mirrored else 0,
                                x_reflection=mirrored != macro.flipped))
        for shape in macro.shapes:
            if isinstance(shape, gdstk.Reference):
                top.add(gdstk.Reference(shape.cell, (dx + sign * shape.origin[0], origin_y + shape.origin[1])))
            else:
                top.add((shape.copy().mirror((0, 0), (0, 1)) if mirrored else shape.copy()).translate(dx, origin_y))
        stubs += [(net, dx + sign * sx, origin_y + sy, direction, name) for net, sx, sy, direction in macro.stubs]
        left = min(dx + sign * x0, dx + sign * x1)
        row_box = [min(row_box[0], left), min(row_box[1], origin_y + y0),
                   max(row_box[2], left + x1 - x0), max(row_box[3], origin_y + y1)]

    # tap ring, its ties and the well
    if tie:
        inner = grow(row_box, RING_CLEAR)
        row_box = grow(inner, RING)
        draw_ring(top, inner, row_box, kind)
        edge = row_box[3] if tie_side > 0 else row_box[1]
        for tx in (row_box[0] + RING / 2, row_box[2] - RING / 2):
            top.add(square(tx, edge - tie_side * RING / 2, VIA, VIA1))
            top.add(rect(tx - WIRE / 2, edge, tx + WIRE / 2, edge - tie_side * RING, METAL2))
            stubs.append((tie, tx, edge, tie_side, name))
        if kind == "pmos":
            top.add(rect(*grow(row_box, 0.35), NWELL))

    channel_above = snap(row_box[3] + CHANNEL)
    tracks[(name, +1)] = {net: snap(channel_above + up_offsets[k]) for net, k in up.items()}
    row_boxes.append(row_box)
    return channel_above + up_width + ROW_SPACE


def wire(top, tracks, stubs, ports, row_boxes, y_cursor):
    """Stubs to their tracks on Metal2, channel tracks on Metal3, buses over
    the rows on Metal4, and risers on Metal5 joining each net's tracks."""
    spans = {}
    for net, sx, sy, direction, row_name in stubs:
        ty = tracks[(row_name, direction)][net]
        if direction:
            top.add(rect(sx - WIRE / 2, sy, sx + WIRE / 2, ty + direction * WIRE / 2, METAL2))
        top.add(square(sx, ty, VIA, VIA2))
        if not direction:
            top.add(square(sx, ty, PAD, METAL3), square(sx, ty, VIA, VIA3))
        spans.setdefault((row_name, direction, net), []).append(sx)

    # a riser over a capacitor would couple to its plate over its whole width
    obstacles = [shape.bounding_box() for shape in top.polygons if (shape.layer, shape.datatype) == METAL5]
    obstacles += [polygon.bounding_box() for reference in top.references for layer in (METAL4, METAL5)
                  for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1])]
    levels, reach = {}, {}
    for (row_name, direction, net), xs in spans.items():
        levels.setdefault(net, []).append(tracks[(row_name, direction)][net])
        reach.setdefault(net, []).extend(xs)
    risers = place_risers(levels, reach, ports, obstacles)

    for (row_name, direction, net), xs in spans.items():
        ty = tracks[(row_name, direction)][net]
        ends = xs + ([risers[net]] if net in risers else [])
        left, right = min(ends) - WIRE / 2, max(max(ends) + WIRE / 2, min(ends) + 0.5)
        top.add(rect(left, ty - WIRE / 2, right, ty + WIRE / 2, METAL3 if direction else METAL4))
        if net in risers:
            if direction:
                top.add(square(risers[net], ty, VIA, VIA3), square(risers[net], ty, PAD, METAL4))
            top.add(square(risers[net], ty, VIA, VIA4))
    for net, x in risers.items():
        low, high = min(levels[net]), max(max(levels[net]), min(levels[net]) + 0.5)
        top.add(rect(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2, METAL5))
        if net in ports:
            pin(top, net, x, high - WIRE / 2, high + WIRE / 2, high)
    # a port that no device uses still gets its labelled piece of metal
    for k, net in enumerate(net for net in ports if net not in levels):
        x, y = snap(min(box[0] for box in row_boxes) - 2.0 - RISER * k), snap(y_cursor)
        top.add(rect(x - WIRE / 2, y, x + WIRE / 2, y + 2.0, METAL5))
        pin(top, net, x, y, y + 2.0, y + 1.0)


def track_offsets(slots):
    """Each slot's centre from the channel's device edge, and the channel width;
    slots holding a signal net keep a wider pitch."""
    count = max(slots.values(), default=-1) + 1
    signal = [any(pair_side(net) for net, k in slots.items() if k == slot) for slot in range(count)]
    offsets = [(PITCH_SIGNAL if signal[0] else PITCH) / 2] if count else []
    for slot in range(1, count):
        offsets.append(offsets[-1] + (PITCH_SIGNAL if signal[slot] or signal[slot - 1] else PITCH))
    width = offsets[-1] + (PITCH_SIGNAL if signal[-1] else PITCH) / 2 if count else 0.0
    return offsets, width


def pair_side(net):
    """-1 for the p net of a differential pair, +1 for its n net, else 0."""
    match = re.fullmatch(r"(x\d|a\d|g\d|vrg\d|out|in|m\d)([pn])[ab]?", net)
    return 0 if not match else -1 if match.group(2) == "p" else 1


def partner(net):
    match = re.fullmatch(r"(m\d)([pn])([ab])", net) or re.fullmatch(r"(.+)([pn])()", net)
    return match and match.group(1) + {"p": "n", "n": "p"}[match.group(2)] + match.group(3)


def pack(spans, limits=None):
    """Gives each net a slot, signal pairs first; a p net wholly left of the
    centre and an n net wholly right of it may share one, which keeps the
    halves mirror images. Nets past their limit (a slot count) are left out."""
    rank = lambda net: (2 if net in ("vdd", "vss") else 0 if partner(net) in spans else 1,
                        re.sub(r"([pn])([ab]?)$", r"\2", net), net)
    taken, slots = {}, {}
    for net in sorted(spans, key=rank):
        low, high = spans[net]
        where = -1 if pair_side(net) < 0 and high <= -0.5 + 1e-6 else \
            1 if pair_side(net) > 0 and low >= 0.5 - 1e-6 else 0
        sides = {where} if where else {-1, 1}
        # a channel keeps one free track between the two nets of a pair
        apart = slots.get(partner(net)) if limits is None and where == 0 else None
        slot = 0
        while any(slot in taken.get(s, set()) for s in sides) or (apart is not None and abs(slot - apart) < 2):
            slot += 1
        if limits is not None and slot >= limits[net]:
            continue
        for s in sides:
            taken.setdefault(s, set()).add(slot)
        slots[net] = slot
    return slots


def place_risers(levels, reach, ports, obstacles):
    """Chooses a column a net, as near the middle of its stubs as the others
    allow. A net on one track that is no port needs no riser. The p and n
    nets of a pair take mirrored columns, the p net's left of the centre."""
    wanted = [net for net in levels if len(levels[net]) > 1 or net in ports]
    order = sorted(wanted, key=lambda n: (partner(n) not in levels, -(max(levels[n]) - min(levels[n])), n))
    taken, columns = [], {}

    def free(x, low, high, signal):
        for tx, tlow, thigh, tsignal in taken:
            space = RISER_SIGNAL if signal or tsignal else RISER
            if abs(tx - x) < space - 1e-6 and low < thigh + space and tlow < high + space:
                return False
        for (x0, y0), (x1, y1) in obstacles:
            if x + WIRE / 2 + 0.6 > x0 and x - WIRE / 2 - 0.6 < x1 and low - 0.6 < y1 and y0 < high + 0.6:
                return False
        return True

    for net in order:
        if net in columns:
            continue
        nets = [net] + [partner(net)] * (partner(net) in wanted)
        signal = bool(pair_side(net))
        xs = sorted(reach[net])
        centre = snap(xs[len(xs) // 2] / RISER_GRID) * RISER_GRID
        for k in range(4000):
            x = snap(centre + RISER_GRID * ((k + 1) // 2) * (1 if k % 2 else -1))
            if len(nets) > 1 and (abs(x) < (RISER_SIGNAL if signal else RISER) / 2 or pair_side(net) * x < 0):
                continue
            spots = [(n, s * x, min(levels[n]) - WIRE, max(levels[n]) + WIRE) for n, s in zip(nets, (1, -1))]
            if all(free(column, low, high, signal) for _, column, low, high in spots):
                for n, column, low, high in spots:
                    columns[n] = column
                    taken.append((column, low, high, signal))
                break
        else:
            raise SystemExit(f"gain_core: no column for net {net}")
    return columns


def grow(box, margin):
    return [box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin]


def pin(cell, net, x, low, high, at):
    cell.add(rect(x - WIRE / 2, low, x + WIRE / 2, high, METAL5_PIN),
             gdstk.Label(net, (x, at), layer=METAL5_LABEL[0], texttype=METAL5_LABEL[1]))


def draw_ring(cell, inner, outer, kind):
    for margin, layer in ((0.0, ACTIV), (-0.05, METAL1)) + (((0.1, PSD),) if kind == "nmos" else ()):
        cell.add(*gdstk.boolean(rect(*grow(outer, margin), layer), rect(*grow(inner, -margin), layer), "not",
                                layer=layer[0], datatype=layer[1]))
    for x0, y0, x1, y1 in [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                           (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]:
        horizontal = (x1 - x0) > (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 0.4) / 0.36)
        start = ((x0 if horizontal else y0) + (length - (count - 1) * 0.36) / 2)
        for position in (start + 0.36 * k for k in range(count)):
            cell.add(square(*((position, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, position)), 0.16, CONT))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "circuits/gain_core.sp"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/gain_core.gds"))
    parser.add_argument("--figure", help="also write a PNG of the layout here")
    args = parser.parse_args()
    output = Path(args.out)
    (output.parent / "pcells").mkdir(parents=True, exist_ok=True)
    build(args.netlist, output, output.parent / "pcells")
    rules.report(output)
    if args.figure:
        klayout("figure.py", gds=output, png=args.figure)


if __name__ == "__main__":
    main()
