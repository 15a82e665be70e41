# ============================================================================
# tf_core.py  drawn core of one threshold, placed and wired
# ============================================================================
import os
import re

import pya

# Device sizes are read from the cells' SPICE files, so a change there needs
# no edit here. Placement, nets and wiring below follow from them.
CELLS  = "cells"
OUTPUT = "build/layout/tf_core.gds"

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------

GAP         = 0.60            # Activ to Activ inside a row
TAP_GAP     = 1.00            # tap to device, clear of the pSD of either
RES_GAP     = -0.10           # rppd bounding boxes overlap, so EXTBlock and pSD merge
WIRE        = 0.24            # Metal2 to Metal4 wires
TRACK       = 0.56            # channel track pitch
CLEAR       = 0.36            # end to end between tracks sharing a slot
MARGIN      = 0.50            # channel to row
SPINE       = 0.60            # Metal4 spine pitch
VIA         = 0.19
PAD         = 0.31            # Metal1 under a Via1
END         = 0.15            # wire end beyond a via centre
RAIL        = (-1.10, -0.80)  # Metal1 supply rail under each transistor row
CLOCK_CLEAR = 5.0             # clock wires to VIN and VREF, on every metal
PAIR_SPINE  = 1.8             # spine of one differential pair to another
PAIR_PITCH  = 2.4             # between the two spines of one pair
OUTPUT_PITCH = 4.8            # the same for a preamplifier output pair
PAIR_SLOTS  = 4               # between the two tracks of one pair
MIRROR_GAP  = 6.0             # between a sensitive net's spines for the two slices
OUTPUT_GAP  = 4.2             # the same for the preamplifier outputs

# Extra Metal3 track length (um) on one preamplifier output, in the channel
# under the loads. The kick that SA1 puts on the outputs is common mode only if
# both load it equally, and each added micron moves the slice's systematic
# offset by 0.1 to 0.2 mV. The lengths are set on each slice's offset rather
# than on equal extracted totals: slice B's VN drop crosses slice A's drain
# straps, and with its outputs' totals 0.24 fF apart slice B sat at -1.8 mV.
BALANCE = {"VPA": 6.0, "VPB": 18.0}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "pSD": (14, 0)}

# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------

SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    return float(match[1]) * SCALE.get(match[2], 1e6 if match[2] == "" and float(match[1]) < 1e-3 else 1.0)


def read_sizes():
    sizes = {}
    for file in sorted(os.listdir(CELLS)):
        cell = file[:-6]
        for line in open(os.path.join(CELLS, file)):
            words = line.split("$")[0].split()
            if not words or words[0][0] not in "Xx":
                continue
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"):
                sizes[f"{cell[3:]}.{words[0]}"] = (model, microns(values["w"]), microns(values["l"]),
                                                   int(values.get("ng", "1")))
    return sizes


SIZES = read_sizes()

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------


def nm(value):
    return int(round(value * 1000))


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def box(x0, y0, x1, y1):
    return pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def square(x, y, half):
    return box(x - half, y - half, x + half, y + half)


class Item:
    """One placed PCell, or a dummy of one, in its own frame before placement."""

    def __init__(self, name, width, bottom, top):
        self.name, self.width, self.bottom, self.top = name, width, bottom, top
        self.pcell, self.inner = None, pya.Trans()
        self.shapes, self.terminals, self.fingers = [], [], []

    def add(self, layer, shape):
        self.shapes.append((layer, shape))

    def terminal(self, net, x, y, via, side):
        self.terminals.append((net, pya.Point(nm(x), nm(y)), via, side))


def mos(name, nets):
    """nets: drain gate source. Drains join on a Metal2 bar in the Activ, sources on a Metal1 bar below, gates on a poly bar above."""
    model, w, l, ng = SIZES[name]
    kind = model[-4:]
    finger = w / ng
    pitch = l + 0.38
    strips = [0.15 + i * pitch for i in range(ng + 1)]
    gates = [0.34 + l / 2 + i * pitch for i in range(ng)]
    drain, gate, source = nets.split()
    supply = {"nmos": "VSS", "pmos": "VDD"}[kind]
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise RuntimeError(f"tf_core: {name} has {finger:g} um fingers, which the PCell draws without contacts")
    if drain == supply != source:
        raise RuntimeError(f"tf_core: {name} has its drain on {supply}; name that net as its source")
    item = Item(name, strips[-1] + 0.15, RAIL[0], finger + 0.61)
    item.pcell = (kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    item.kind = kind

    sources, drains = strips[0::2], strips[1::2]
    item.add("Metal1", box(sources[0] - 0.18, -0.56, sources[-1] + 0.18, -0.32))
    for x in sources:
        item.add("Metal1", box(x - 0.08, RAIL[1] if source == supply else -0.32, x + 0.08, 0))
    middle = sources[len(sources) // 2] if len(sources) > 1 else sources[0]
    if source != supply:
        item.terminal(source, middle, -0.44, "m1", "low")

    # A dummy's drains cross the source bar to the rail.
    level = snap(min(finger / 2, 0.6))
    if drain == supply:
        for x in drains:
            item.add("Metal1", box(x - 0.08, RAIL[1], x + 0.08, 0))
    else:
        for x in drains:
            item.add("Metal1", square(x, level, PAD / 2))
            item.add("Via1", square(x, level, VIA / 2))
        if len(drains) > 1:
            item.add("Metal2", box(drains[0] - END, level - WIRE / 2, drains[-1] + END, level + WIRE / 2))
        item.terminal(drain, drains[len(drains) // 2], level, "m2", "low")

    for x in gates:
        item.add("GatPoly", box(x - l / 2, finger, x + l / 2, finger + 0.60))
    centre = snap((gates[0] + gates[-1]) / 2, 0.005)
    item.add("GatPoly", box(min(gates[0] - l / 2, centre - 0.15), finger + 0.30, max(gates[-1] + l / 2, centre + 0.15), finger + 0.60))
    item.add("Cont", square(centre, finger + 0.45, 0.08))
    item.terminal(gate, centre, finger + 0.45, "m1pad", "high")
    item.finger = finger
    for x in gates:
        item.fingers.append(({"device": name, "gate": gate}, x, finger / 2))
    return item


def dummy(name, net):
    return mos(name, f"{net} {net} {net}")


def tap(kind):
    item = Item(kind, 1.0, RAIL[0], 1.0)
    item.pcell = (kind, {"w": "1u", "l": "1u"})
    item.kind = kind
    item.add("Metal1", box(0.08, RAIL[1], 0.92, 0.5))
    return item


def resistor(name, nets, turned=False, sides="low high", length=None):
    """nets: bottom head then top head of the PCell. turned lays the body along x."""
    _, w, l, _ = SIZES[name]
    l = length or l
    item = Item(name, w + 0.4, -0.61, l + 0.61)
    item.pcell = ("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"})
    item.kind = "rppd"
    heads = [(w / 2, -0.28), (w / 2, l + 0.28)]
    for net, (x, y), side in zip(nets.split(), heads, sides.split()):
        item.terminal(net, x, y, "m1", side)
    item.fingers.append(({"device": name, "node": nets.split()[1]}, w / 2, l / 2))
    if turned:
        # R90 takes (x, y) to (-y, x); the body then runs from 0 to l along x.
        item.inner = pya.Trans(pya.Trans.R90, pya.Vector(nm(l + 0.61), nm(0.2)))
        item.width, item.bottom, item.top = l + 1.22, 0.0, w + 0.4
    else:
        item.inner = pya.Trans(pya.Vector(nm(0.2), 0))
    return item


def capacitor(name, nets):
    """nets: top plate then bottom plate. Both are brought down to Metal2 below the plate."""
    _, w, l, _ = SIZES[name]
    top, bottom = nets.split()
    item = Item(name, w + 1.2, -3.6, l + 0.6)
    item.pcell = ("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    item.kind = "cmim"
    item.inner = pya.Trans(pya.Vector(nm(0.6), 0))
    plate_x, strap_x = snap(0.25 * w), snap(0.75 * w)
    item.add("Metal5", box(plate_x - 0.5, -2.6, plate_x + 0.5, -0.3))
    item.stack = [(plate_x, -2.1), (strap_x, -3.1)]
    item.add("TopMetal1", box(strap_x - 0.9, -3.1, strap_x + 0.9, 0.5))
    item.add("Metal5", box(strap_x - 0.6, -3.5, strap_x + 0.6, -1.7))
    item.add("TopVia1", square(strap_x, -2.25, 0.21))
    item.terminal(bottom, plate_x, -2.1, "stack", "low")
    item.terminal(top, strap_x, -3.1, "stack", "low")
    return item


# ----------------------------------------------------------------------------
# Preamplifier and bias rows, bottom to top
# ----------------------------------------------------------------------------
# A row is (type, outer, centre): outer is slice A's part from the left edge
# inwards, in the slice's own net names, and slice B's part is its mirror
# image; centre items are drawn once, in the core's net names.

SLICE_NETS = {"VDD", "VSS"}
PORT_WIDTH = 4.40             # each slice's port item, ending 0.6 um from the centre line
PORT_X     = {"VP": 0.40, "VN": 3.96}


def for_slice(nets, side):
    ports = {"CK": f"CK{side}", "Q": f"Q{side}", "VP": f"VP{side}", "VN": f"VN{side}"}
    return " ".join(net if net in SLICE_NETS else ports.get(net, f"{side}_{net}") for net in nets.split())


def ports(side):
    """One slice's preamplifier outputs, handed over to the comparator block below the rows."""
    item = Item("ports", PORT_WIDTH, 0.0, 0.0)
    item.kind = "port"
    for net, x in PORT_X.items():
        item.terminal(for_slice(net, side), x, 0.0, "m2", "high")
    return item


def rows():
    # load segments D PA NA PB NB NB PB NA PA D, so each slice's pair shares one centroid
    # Each slice's output-side segments sit on its own side of the row, so its output
    # tracks never run under the other slice's; only the middle nodes cross the row.
    def load(phase, letter, segment):
        middle = f"r{letter.lower()}{phase.lower()}"
        end = "VDD" if segment == 1 else f"VP{phase}" if letter == "P" else f"VN{phase}"
        return resistor(f"pre.XR{letter}{phase}{segment}", f"{end} {middle}")

    loads = [resistor("pre.XRPA1", "VSS VSS")]
    loads += [load("A", "P", 2), load("A", "N", 2), load("B", "P", 1), load("B", "N", 1)]
    loads += [load("B", "N", 2), load("B", "P", 2), load("A", "N", 1), load("A", "P", 1)]
    loads += [resistor("pre.XRPA1", "VSS VSS")]

    # Each slice's VP cascode sits outside its VN cascode, as its load head and port do, so
    # the two outputs' wires do not interleave.
    return [
        ("port", lambda side: [ports(side)], []),
        ("nmos", None, [tap("ptap1"), mos("pre.XMCNA", "VPA VCAS dpa"), mos("pre.XMCPA", "VNA VCAS dna"),
                        mos("pre.XMCPB", "VNB VCAS dnb"), mos("pre.XMCNB", "VPB VCAS dpb"), tap("ptap1")]),
        ("rppd", None, loads),
        ("nmos", None, [tap("ptap1"), dummy("pre.XMNB1", "VSS"), mos("pre.XMNB1", "dpb VIN s"), mos("pre.XMPB1", "dnb VREF s"),
                        mos("pre.XMPB2", "dnb VREF s"), mos("pre.XMNB2", "dpb VIN s"), dummy("pre.XMNB2", "VSS"), tap("ptap1")]),
        ("nmos", None, [tap("ptap1"), dummy("pre.XMPA1", "VSS"), mos("pre.XMPA1", "dna VREF s"), mos("pre.XMNA1", "dpa VIN s"),
                        mos("pre.XMNA2", "dpa VIN s"), mos("pre.XMPA2", "dna VREF s"), dummy("pre.XMPA2", "VSS"), tap("ptap1")]),
        ("nmos", None, [tap("ptap1"), mos("bias.XMD", "VBN VBN VSS"), mos("pre.XMT", "s VBN VSS"), tap("ptap1")]),
        ("rppd", None, [resistor("bias.XRB1", "VDD rb", True, "low low"), resistor("bias.XRB2", "rb VBN", True, "low low")]),
        ("rppd", None, [resistor("bias.XRC", "VDD VCAS", True, "low low")]),
        ("pmos", None, [tap("ntap1"), mos("bias.XMF", "VSS VREF VCAS"), tap("ntap1")]),
        ("cmim", None, [capacitor("bias.XCB", "VBN VSS"), capacitor("bias.XCC", "VCAS VSS")]),
    ]


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def gap(left, right):
    if "rppd" in (left.kind, right.kind):
        return RES_GAP if left.kind == right.kind else 1.0
    if "cmim" in (left.kind, right.kind):
        return 6.0
    if "tap" in left.kind or "tap" in right.kind:
        return TAP_GAP
    return GAP


def lay(items, start):
    """x of each item's frame, left to right from start; returns the end."""
    x, placed = start, []
    for n, item in enumerate(items):
        if n:
            x += gap(items[n - 1], item)
        placed.append(snap(x))
        x += item.width
    return placed, x


def place_rows():
    """Centre items centred on x = 0; every slice part starts from one outer edge."""
    chosen, edge = rows(), 0.0
    for kind, outer, centre in chosen:
        if outer:
            width = lay(centre, 0)[1] if centre else 1.2
            edge = min(edge, -width / 2 - (1.0 if centre else 0) - lay(outer("A"), 0)[1])
    placed_rows = []
    for kind, outer, centre in chosen:
        width = lay(centre, 0)[1] if centre else 0
        row = [(item, x, False) for item, x in zip(centre, lay(centre, -width / 2)[0])] if centre else []
        if outer:
            left = outer("A")
            xs = lay(left, snap(edge))[0]
            row += [(item, x, False) for item, x in zip(left, xs)]
            row += [(item, -x, True) for item, x in zip(outer("B"), xs)]
        placed_rows.append((kind, row))
    return placed_rows


def frame(item, x, mirrored):
    """Item frame to core, without the row's height."""
    if mirrored:
        return pya.Trans(pya.Trans.M90, pya.Vector(nm(x), 0))
    return pya.Trans(pya.Vector(nm(x), 0))


# ----------------------------------------------------------------------------
# Nets: stubs, spines and tracks
# ----------------------------------------------------------------------------

PORTS_ABOVE = ["VIN", "VREF"]
PAIRS       = [("VPA", "VNA"), ("VPB", "VNB"), ("dna", "dpa"), ("dnb", "dpb"), ("rpa", "rna"), ("rpb", "rnb")]
CLOCKS      = r"CK[AB]|[AB]_(CK1|CK2|ckn|dckn)"
OUTPUTS     = r"V[PN][AB]"
OUTER       = "P"             # output whose stubs all lie outside the other's
SENSITIVE   = r"VIN|VREF|VCAS|VBN|V[PN][AB]|d[np][ab]|s"


def apart(net, other):
    """Spine pitch and free tracks between two nets: differential pairs keep off each other and off the
    supply tracks, whose coupling would otherwise load one net of a pair more than the other."""
    sensitive = [bool(re.fullmatch(SENSITIVE, one)) for one in (net, other)]
    if all(sensitive) and differential(net) != other:
        return PAIR_SPINE, 1
    if any(sensitive) and {net, other} & {"VDD", "VSS"}:
        return SPINE, 1
    return SPINE, 0


def twin(net):
    """The net's mirror image on the other slice's side of the preamplifier."""
    if re.fullmatch(r"V[PN][AB]|d[np][ab]|r[pn][ab]", net):
        return net[:-1] + {"a": "b", "b": "a", "A": "B", "B": "A"}[net[-1]]
    return None


def separate(net):
    """Preamplifier outputs: each track spans only its own net's stubs and spine, so neither output
    runs beside or across the other further than it must."""
    return bool(re.fullmatch(OUTPUTS, net))


def pitch(net):
    """Spine pitch within the net's differential pair."""
    return OUTPUT_PITCH if separate(net) else PAIR_PITCH


def differential(net):
    """The other half of a differential pair, which is wired beside it with equal lengths."""
    for pair in PAIRS:
        if net in pair:
            return pair[1 - pair.index(net)]
    return None


def choose_spines(stubs, channels, edge, blocked):
    """stubs: [(net, channel, x)]. One Metal4 spine a net across its channels, Metal4 at the outer edges for the supplies."""
    by_net = {}
    for net, channel, x in stubs:
        by_net.setdefault(net, []).append((channel, x))
    spines = []

    def span(nets):
        used = [channel for net in nets for channel, _ in by_net[net]]
        low, high = min(used), max(used)
        if set(nets) & set(PORTS_ABOVE):
            high = channels
        return low, high

    def free(x, low, high, net):
        for name, other, a, b in spines:
            pitch = apart(net, name)[0]
            if abs(other - x) < pitch - 1e-6 and not (high < a or low > b):
                return False
        return all(abs(x - bx) >= 1.0 or not (low <= 2 * row and high >= 2 * row + 1) for bx, row in blocked)

    def fits(nets, x, low, high):
        return all(free(x + n * pitch(net), low, high, net) for n, net in enumerate(nets))

    for net, x in (("VDD", -edge), ("VDD", edge), ("VSS", -edge - SPINE), ("VSS", edge + SPINE)):
        spines.append((net, x, -1, channels))
    done = {"VDD", "VSS"}
    grid = [snap(SPINE / 2 + SPINE * k) for k in range(-200, 200)]
    for net in sorted(by_net, key=lambda net: (differential(net) is None, net)):
        if net in done:
            continue
        nets = [net] + [other for other in [differential(net)] if other in by_net]
        if separate(net):
            nets.sort(key=lambda one: one[1] != OUTER)
        low, high = span(nets)
        if low == high and not set(nets) & set(PORTS_ABOVE):
            done.update(nets)
            continue
        partners = [twin(one) for one in nets]
        mirrored = all(one in by_net for one in partners) and partners != nets
        xs = sorted(x for one in nets for _, x in by_net[one])
        want = xs[len(xs) // 2] - (len(nets) - 1) * pitch(net) / 2
        for x in sorted(grid, key=lambda x: (abs(x - want), x)):
            if not fits(nets, x, low, high):
                continue
            inner = -OUTPUT_GAP / 2 if separate(net) else -MIRROR_GAP / 2 if re.fullmatch(SENSITIVE, net) else -SPINE / 2
            if mirrored and (x + (len(nets) - 1) * pitch(net) > inner or not all(
                    free(-(x + n * pitch(one)), *span(partners), one) for n, one in enumerate(partners))):
                continue
            for n, one in enumerate(nets):
                spines.append((one, x + n * pitch(one), low, high))
            if mirrored:
                for n, one in enumerate(partners):
                    spines.append((one, -(x + n * pitch(one)), *span(partners)))
                done.update(partners)
            break
        else:
            raise RuntimeError(f"tf_core: no room for the spine of {net}")
        done.update(nets)
    return spines


def crossings(lower, upper, channel, intervals, stubs, spines):
    """Stubs and spines of one net of a pair that cross the other's track, with lower below upper in the channel.
    Stubs in an even channel come down from the row above it, in an odd one up from the row below."""
    count = 0
    for net, way, other in ((lower, "up", upper), (upper, "down", lower)):
        a, b = intervals[other]
        xs = [x for name, c, x in stubs if name == net and c == channel and way == ("up" if c % 2 == 0 else "down")]
        xs += [x for name, x, low, high in spines if name == net and (high > channel if way == "up" else low < channel)]
        count += sum(a <= x <= b for x in xs)
    return count


def pack(intervals, stack=lambda names: names):
    """intervals: {net: (x0, x1)} of one channel; returns {net: slot}. A differential pair takes two neighbouring slots,
    lower first in the order that stack gives."""
    units, seen = [], set()
    order = sorted(intervals, key=lambda net: (-(intervals[net][1] - intervals[net][0]) if net in ("VDD", "VSS") else 0, net))
    for net in order:
        if net not in seen:
            names = [net] + [other for other in [differential(net)] if other in intervals]
            units.append(stack(names))
            seen.update(names)
    slots, taken = {}, []
    for names in units:
        x0, x1 = min(intervals[n][0] for n in names), max(intervals[n][1] for n in names)
        slot = 0
        while any(abs(s - slot - k * PAIR_SLOTS) <= apart(name, other)[1] and not (x1 + CLEAR <= a or x0 >= b + CLEAR)
                  for k, name in enumerate(names) for other, s, a, b in taken):
            slot += 1
        for k, name in enumerate(names):
            slots[name] = slot + k * PAIR_SLOTS
            taken.append((name, slot + k * PAIR_SLOTS, x0, x1))
    return slots


# ----------------------------------------------------------------------------
# Comparator blocks
# ----------------------------------------------------------------------------
# The input pairs of both slices sit in one block under the preamplifier. Each
# slice is a column beside it: SA1, the completion gate, SA2 and the RS latch
# on one axis, and the clock buffer beside SA1. A slice is drawn in its own
# frame, SA1's axis at x = 0 and the bottom of SA1's latch NMOS at y = 0, as
# slice A on the left; slice B is its mirror image.

SPACE   = 0.50            # Activ to Activ inside a comparator row
LINE1   = 0.20            # Metal1 jumper
BUS     = 0.60            # slice supply bus, Metal3
SLICE_X = -11.0           # SA1's axis of slice A
SLICE_Y = -10.5           # bottom of SA1's latch NMOS
RISE    = 3.5             # pair row A above SA1's latch NMOS
FALL    = 4.5             # pair row B below it, its outer gate track 1.5 um under row A
BOTTOM  = -30.2           # lower edge of a slice, where its ports are
STRAPS  = {"X1": 1.0, "S1": 1.8, "Y1": 2.6}
JOG     = {"X1": 5.0, "S1": 5.6, "Y1": 6.2}     # slice A's strap jogs, from the centre line
STRAP_END = 3.13          # straps' end in a slice's frame, over SA1's drain precharge
VDD_BUS = -10.6
VSS_BUS = -11.6
BRIDGE_VDD = -3.5         # height of each slice's Metal4 supply bridge, in the slice's frame
BRIDGE_VSS = -9.5
CK_X    = -9.9

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS   = ["Via1", "Via2", "Via3"]

# The left half of a slice is drawn, and the right half is its mirror image with these nets exchanged.
SWAP = {"X1": "Y1", "O1N": "O1P", "X2": "Y2", "O2N": "O2P", "L": "LN", "Q": "QN", "n1": "n2", "n3": "n4"}
SWAP.update({value: key for key, value in list(SWAP.items())})


class Canvas:
    """Shapes and PCells of one part of the comparator block, each wire with its net."""

    def __init__(self):
        self.shapes, self.cells, self.fingers = [], [], []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.shapes.append((layer, box(x0, y0, x1, y1), net))

    def pcell(self, kind, params, x, y):
        self.cells.append((kind, params, pya.Trans(pya.Vector(nm(x), nm(y)))))

    def moved(self, trans, rename=lambda net: net):
        other = Canvas()
        other.shapes = [(layer, shape.transformed(trans), net and rename(net)) for layer, shape, net in self.shapes]
        other.cells = [(kind, params, trans * place) for kind, params, place in self.cells]
        for nets, x, y in self.fingers:
            point = trans * pya.Point(nm(x), nm(y))
            names = {key: net if key == "device" else rename(net) for key, net in nets.items()}
            other.fingers.append((names, point.x / 1000, point.y / 1000))
        return other

    def add(self, other):
        self.shapes += other.shapes
        self.cells += other.cells
        self.fingers += other.fingers


def hline(c, layer, y, x0, x1, net, width=WIRE):
    c.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2, net)


def vline(c, layer, x, y0, y1, net, width=WIRE):
    c.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2, net)


def via(c, x, y, low, high, net):
    """Cuts from Metal low up to Metal high at one point. Landings are 0.3 um on Metal1 and 0.38 um
    on a metal between two cuts, both for the area rule, and 0.29 um on the end metals, which meet a wire."""
    for level in range(low, high):
        c.rect(CUTS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(low, high + 1):
        half = 0.15 if level == 1 else 0.19 if low < level < high else 0.145
        c.rect(METALS[level - 1], x - half, y - half, x + half, y + half, net)


def contact(c, x, y, net):
    c.rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    c.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    c.rect("Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)


def jumper(c, y, x0, x1, net):
    c.rect("Metal1", min(x0, x1) - 0.08, y - LINE1 / 2, max(x0, x1) + 0.08, y + LINE1 / 2, net)


def fingers_of(names):
    """Kind, finger width, length and finger count of schematic devices drawn as one PCell, one device a finger."""
    model, w, length, ng = SIZES[names[0]]
    finger, count = w / ng, 0
    for name in names:
        other, w, l, ng = SIZES[name]
        if other != model or l != length or abs(w / ng - finger) > 1e-9:
            raise RuntimeError(f"tf_core: {name} cannot share a PCell with {names[0]}")
        count += ng
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise RuntimeError(f"tf_core: {names[0]} has {finger:g} um fingers, which the PCell draws without contacts")
    return model[-4:], finger, length, count


def width_of(names):
    _, _, length, count = fingers_of(names)
    return snap(0.30 + count * (length + 0.38), 0.005)


class Mos:
    """One MOS PCell. x is the left end of its Activ, edge the Activ edge it grows from (grow 1 up, -1 down)."""

    def __init__(self, c, names, x, edge, grow):
        self.kind, finger, self.length, fingers = fingers_of(names)
        self.count = fingers
        self.pitch = self.length + 0.38
        self.x, self.width = snap(x, 0.005), width_of(names)
        self.low = snap(edge if grow > 0 else edge - finger, 0.005)
        self.high = snap(self.low + finger, 0.005)
        c.pcell(self.kind, {"w": f"{finger * fingers:g}u", "l": f"{self.length:g}u", "ng": str(fingers)}, self.x, self.low)

    def strip(self, index):
        return snap(self.x + 0.15 + index * self.pitch, 0.005)

    def record(self, c, nets):
        """Every finger's centre with the device's nets, for the centroid check."""
        for index in range(self.count):
            c.fingers.append((nets, self.gate(index), (self.low + self.high) / 2))

    def gate(self, index):
        return snap(self.x + 0.34 + self.length / 2 + index * self.pitch, 0.005)

    def pad(self, c, index, net, y, shift=0.0):
        """Gate contact at height y, moved sideways by shift on a poly bar."""
        x, half = self.gate(index), self.length / 2
        c.rect("GatPoly", x - half, min(y, self.low), x + half, max(y, self.high))
        if shift:
            c.rect("GatPoly", min(x, x + shift), y - 0.15, max(x, x + shift), y + 0.15)
        contact(c, x + shift, y, net)

    def extend(self, c, index, y, net):
        """The strip's Metal1 carried from its Activ to height y."""
        x = self.strip(index)
        c.rect("Metal1", x - 0.08, min(y, self.low), x + 0.08, max(y, self.high), net)


def join(c, upper, lower, index_upper=0, index_lower=0):
    """Poly from one device's gate down to the gate below it."""
    x, half = upper.gate(index_upper), upper.length / 2
    if abs(x - lower.gate(index_lower)) > 1e-6:
        raise RuntimeError("tf_core: joined gates are not aligned")
    c.rect("GatPoly", x - half, lower.high, x + half, upper.low)


def drains(c, upper, lower, index_upper, index_lower, net):
    """Metal1 from one device's strip down to the aligned strip of the device below it."""
    x = upper.strip(index_upper)
    if abs(x - lower.strip(index_lower)) > 1e-6:
        raise RuntimeError("tf_core: joined strips are not aligned")
    c.rect("Metal1", x - 0.08, lower.high, x + 0.08, upper.low, net)


def left_of(device, names):
    return device.x - SPACE - width_of(names)


def under(device, index, names, finger):
    """x of a PCell whose finger lies exactly below or above the given finger of device."""
    _, _, length, _ = fingers_of(names)
    return device.gate(index) - 0.34 - length / 2 - finger * (length + 0.38)


# ----------------------------------------------------------------------------
# One slice
# ----------------------------------------------------------------------------

def slice_a():
    """Slice A in its own frame; every net has the slice's own name."""
    c, half = Canvas(), Canvas()

    # SA1 NMOS: tail with its drain on the axis, latch NMOS either side
    tail = Mos(c, ["sa1.XMT"], 0.15 - width_of(["sa1.XMT"]), 0.6, 1)
    if abs(tail.strip(1)) > 1e-6:
        raise RuntimeError("tf_core: SA1's tail drain is off the axis")
    latch = Mos(half, ["sa1.XM3"], left_of(tail, ["sa1.XM3"]), 0.0, 1)
    tail.pad(c, 0, "CK1", -1.0, -tail.gate(0))
    via(c, tail.strip(0), 6.0, 1, 2, "VSS")
    via(c, tail.strip(1), STRAPS["S1"], 1, 2, "S1")

    # SA1 PMOS: output precharge and cross-coupled PMOS share the output strip
    pair = Mos(half, ["sa1.XMP1", "sa1.XM5"], under(latch, 0, ["sa1.XMP1", "sa1.XM5"], 1), -2.0, -1)
    drain = Mos(half, ["sa1.XMP3"], left_of(pair, ["sa1.XMP3"]), 0.0, -1)
    join(half, latch, pair, 0, 1)
    half.rect("GatPoly", latch.gate(0), -1.15, latch.gate(0) + 0.2, -0.85)
    contact(half, latch.gate(0) + 0.2, -1.0, "O1P")
    drains(half, latch, pair, 0, 1, "O1N")
    for device in (pair, drain):
        device.pad(half, 0, "CK1", -4.45)
        via(half, device.gate(0), -4.45, 1, 2, "CK1")
    drain.extend(half, 1, 2.75, "X1")
    for x in (drain.strip(0), pair.strip(0), pair.strip(2)):
        via(half, x, -3.0, 1, 2, "VDD")
    half.rect("NWell", drain.x - 0.31, -4.31, drain.x + drain.width + 0.31, 0.31)
    half.rect("pSD", drain.x - 0.18, -4.3, pair.x + pair.width + 0.18, -1.7)
    half.rect("pSD", drain.x - 0.18, -4.3, drain.x + drain.width + 0.18, 0.3)

    # SA1 wiring: straps over the latch NMOS, outputs crossed under it, clock up the axis
    end = -drain.strip(1)
    if abs(end - STRAP_END) > 1e-6:
        raise RuntimeError("tf_core: SA1's straps do not end where the pair rows expect")
    for net, y in STRAPS.items():
        hline(c, "Metal2", y, -end, end, net)
    for sign, net in ((1, "X1"), (-1, "Y1")):
        for x in (drain.strip(1), latch.strip(1)):
            via(c, sign * x, STRAPS[net], 1, 2, net)
    # Each output leaves its drains on the upper track and reaches the far gates on the lower one, so both
    # see SA1's NMOS on their own side and the PMOS on the other; O1P crosses over O1N on Metal3.
    cross = latch.gate(0) + 0.2
    hline(c, "Metal2", -0.4, latch.strip(0), -0.5, "O1N")
    vline(c, "Metal2", -0.5, -0.4, -1.6, "O1N")
    hline(c, "Metal2", -1.6, -0.5, -cross, "O1N")
    vline(c, "Metal2", -cross, -1.6, -1.0, "O1N")
    via(c, -cross, -1.0, 1, 2, "O1N")
    hline(c, "Metal2", -0.4, -latch.strip(0), 0.5, "O1P")
    via(c, 0.5, -0.4, 2, 3, "O1P")
    vline(c, "Metal3", 0.5, -0.4, -1.6, "O1P")
    hline(c, "Metal3", -1.6, 0.5, -1.1, "O1P")
    via(c, -1.1, -1.6, 2, 3, "O1P")
    hline(c, "Metal2", -1.6, -1.1, cross, "O1P", 0.29)
    vline(c, "Metal2", cross, -1.6, -1.0, "O1P")
    via(c, cross, -1.0, 1, 2, "O1P")
    via(c, latch.strip(0), -0.4, 1, 3, "O1N")
    via(c, -latch.strip(0), -0.4, 1, 3, "O1P")
    c.rect("Metal1", -0.08, -4.45, 0.08, -1.0, "CK1")
    via(c, 0.0, -4.45, 1, 2, "CK1")

    # completion gate: PMOS over NMOS, gates joined in poly
    gate_p = Mos(c, ["done.XMP4"], -width_of(["done.XMP4"]) / 2, -5.0, -1)
    input_p = Mos(half, ["done.XMP3"], left_of(gate_p, ["done.XMP3"]), -5.0, -1)
    gate_n = Mos(c, ["done.XMN4"], gate_p.x, -10.4, -1)
    input_n = Mos(c, ["done.XMN3"], input_p.x, -10.4, -1)
    stack_n = Mos(c, ["done.XMN2"], -input_p.x - input_p.width, -10.4, -1)
    join(half, input_p, input_n)
    contact(half, input_p.gate(0), -9.2, "O1N")
    join(c, gate_p, gate_n)
    c.rect("GatPoly", -0.2, -9.85, 0.0, -9.55)
    contact(c, -0.2, -9.7, "dckn")
    drains(c, gate_p, gate_n, 1, 1, "CK2")
    via(half, input_p.strip(1), -5.6, 1, 2, "dn1")
    via(c, gate_p.strip(0), -5.6, 1, 2, "dn1")
    hline(c, "Metal2", -5.6, input_p.strip(1), -input_p.strip(1), "dn1")
    via(half, input_p.strip(0), -7.5, 1, 2, "VDD")
    for x, y, net in ((gate_n.strip(1), -10.65, "CK2"), (stack_n.strip(0), -10.65, "CK2"),
                      (input_n.strip(1), -11.2, "dn2"), (stack_n.strip(1), -11.2, "dn2")):
        via(c, x, y, 1, 2, net)
    hline(c, "Metal2", -10.65, gate_n.strip(1), stack_n.strip(0), "CK2", 0.30)
    hline(c, "Metal2", -11.2, input_n.strip(1), stack_n.strip(1), "dn2")
    for device in (input_n, gate_n):
        device.extend(c, 0, -11.75, "VSS")
    c.rect("Metal1", -2.9, -12.05, 2.9, -11.75, "VSS")
    for x in (-3.0, 2.0):
        c.pcell("ptap1", {"w": "1u", "l": "1u"}, x, -12.25)
    via(c, -2.5, -11.9, 1, 2, "VSS")
    via(half, latch.strip(0), -9.2, 2, 3, "O1N")
    hline(half, "Metal2", -9.2, latch.strip(0), input_p.gate(0), "O1N")
    via(half, input_p.gate(0), -9.2, 1, 2, "O1N")
    via(c, -0.2, -9.7, 1, 2, "dckn")
    c.rect("pSD", input_p.x - 0.18, -9.3, -input_p.x + 0.18, -4.7)

    # CK2 down to SA2's precharge row
    link = (gate_n.strip(1) + stack_n.strip(0)) / 2
    via(c, link, -10.65, 2, 3, "CK2")
    vline(c, "Metal3", link, -10.65, -12.45, "CK2")
    via(c, link, -12.45, 2, 3, "CK2")

    # SA2 NMOS: tail with its drain on the axis, input and latch NMOS in one PCell either side
    tail2 = Mos(c, ["sa2.XMT"], 0.15 - width_of(["sa2.XMT"]), -16.0, -1)
    if abs(tail2.strip(1)) > 1e-6:
        raise RuntimeError("tf_core: SA2's tail drain is off the axis")
    group = Mos(half, ["sa2.XM4", "sa2.XM2"], left_of(tail2, ["sa2.XM4", "sa2.XM2"]), -16.0, -1)
    cross2 = Mos(half, ["sa2.XM6"], under(group, 0, ["sa2.XM6"], 0), -12.9, -1)
    output2 = Mos(half, ["sa2.XMP2"], left_of(cross2, ["sa2.XMP2"]), -12.9, -1)
    node2 = Mos(half, ["sa2.XMP4"], left_of(output2, ["sa2.XMP2"]), -12.9, -1)
    tail2.pad(c, 0, "CK2", -15.55, -tail2.gate(0))
    join(half, cross2, group, 0, 0)
    half.rect("GatPoly", group.gate(0), -14.6, group.gate(0) + 0.2, -14.3)
    contact(half, group.gate(0) + 0.2, -14.45, "O2N")
    drains(half, cross2, group, 0, 0, "O2P")
    group.pad(half, 1, "O1N", -15.55)
    jumper(half, -13.15, output2.strip(1), cross2.strip(0), "O2P")
    for x in (node2.strip(0), output2.strip(0), cross2.strip(1)):
        via(half, x, -13.15, 1, 2, "VDD")
    for device in (output2, node2):
        device.pad(half, 0, "CK2", -12.45)
        via(half, device.gate(0), -12.45, 1, 2, "CK2")
    node2.extend(half, 1, -13.95, "Y2")
    via(half, node2.strip(1), -13.8, 1, 3, "Y2")
    vline(half, "Metal3", node2.strip(1), -13.8, -17.0, "Y2")
    via(half, node2.strip(1), -17.0, 2, 3, "Y2")
    hline(half, "Metal2", -17.0, node2.strip(1), group.strip(1), "Y2")
    via(half, group.strip(1), -17.0, 1, 2, "Y2")
    via(half, group.strip(2), -17.0, 1, 2, "S2")
    via(c, tail2.strip(1), -17.0, 1, 2, "S2")
    hline(c, "Metal2", -17.0, group.strip(2), -group.strip(2), "S2")
    via(half, latch.strip(0), -15.55, 2, 3, "O1N")
    hline(half, "Metal2", -15.55, latch.strip(0), group.gate(1), "O1N")
    via(half, group.gate(1), -15.55, 1, 2, "O1N")
    vline(c, "Metal3", latch.strip(0), -0.4, -15.55, "O1N")
    vline(c, "Metal3", -latch.strip(0), -0.4, -15.55, "O1P")
    half.rect("pSD", node2.x - 0.18, -14.2, cross2.x + cross2.width + 0.18, -12.6)

    # SA2 wiring: outputs crossed above the NMOS, clock down the axis
    cross = group.gate(0) + 0.2
    via(c, cross2.strip(0), -13.85, 1, 3, "O2P")
    hline(c, "Metal2", -13.85, cross2.strip(0), -cross, "O2P")
    vline(c, "Metal2", -cross, -13.85, -14.45, "O2P")
    via(c, -cross, -14.45, 1, 2, "O2P")
    via(c, -cross2.strip(0), -15.05, 1, 3, "O2N")
    hline(c, "Metal2", -15.05, -cross2.strip(0), cross, "O2N")
    vline(c, "Metal2", cross, -15.05, -14.45, "O2N")
    via(c, cross, -14.45, 1, 2, "O2N")
    c.rect("Metal1", -0.08, -15.55, 0.08, -12.45, "CK2")
    via(c, 0.0, -12.45, 1, 2, "CK2")
    hline(c, "Metal2", -12.45, node2.gate(0), -node2.gate(0), "CK2")
    tail2.extend(c, 0, -20.45, "VSS")

    # RS latch: NMOS over PMOS, one column a gate, reset half on the left
    names_n = [["rslatch.XMN4"], ["rslatch.XMN3"], ["rslatch.XMN8"], ["rslatch.XMN7"]]
    names_p = [["rslatch.XMP4"], ["rslatch.XMP3"], ["rslatch.XMP8"], ["rslatch.XMP7"]]
    columns, x = [], -0.9
    for name_n, name_p in zip(names_n, names_p):
        x -= width_of(name_n)
        columns.append((Mos(half, name_n, x, -20.9, -1), Mos(half, name_p, x, -26.0, -1)))
        x -= SPACE
    for nmos, pmos in columns:
        join(half, nmos, pmos)
    (n1, p1), (n2, p2), (n3, p3), (n4, p4) = columns
    for device, index in ((n1, 1), (n3, 1)):
        device.extend(half, index, -20.45, "VSS")
    jumper(half, -21.4, n2.strip(1), n1.strip(0), "n2")
    jumper(half, -21.4, n4.strip(1), n3.strip(0), "n4")
    jumper(half, -26.25, p2.strip(1), p1.strip(0), "LN")
    jumper(half, -26.25, p4.strip(1), p3.strip(0), "QN")
    for device, index in ((p1, 1), (p2, 0), (p3, 1), (p4, 0)):
        device.extend(half, index, -29.45, "VDD")
    half.rect("pSD", p4.x - 0.18, -29.3, p1.x + p1.width + 0.18, -25.7)

    # RS latch wiring: cross-coupled nodes and inputs under the NMOS
    for x in (n1.gate(0), n3.gate(0)):
        contact(c, x, -24.3, "L")
        via(c, x, -24.3, 1, 2, "L")
        contact(c, -x, -24.9, "LN")
        via(c, -x, -24.9, 1, 2, "LN")
    for x in (n2.gate(0), n4.gate(0)):
        contact(c, x, -25.5, "O2P")
        via(c, x, -25.5, 1, 2, "O2P")
        contact(c, -x, -25.5, "O2N")
        via(c, -x, -25.5, 1, 2, "O2N")
    rise = (p1.strip(0) + p2.strip(1)) / 2
    for sign, net, y in ((1, "L", -24.3), (-1, "LN", -24.9)):
        c.rect("Metal1", -sign * n2.strip(0) - 0.08, y, -sign * n2.strip(0) + 0.08, n2.low, net)
        c.rect("Metal1", -sign * rise - 0.08, -26.25, -sign * rise + 0.08, y, net)
        via(c, -sign * n2.strip(0), y, 1, 2, net)
        via(c, -sign * rise, y, 1, 2, net)
        hline(c, "Metal2", y, -sign * n2.strip(0), sign * n3.gate(0), net)
    for sign, net in ((1, "O2P"), (-1, "O2N")):
        via(c, sign * cross2.strip(0), -25.5, 2, 3, net)
        hline(c, "Metal2", -25.5, sign * cross2.strip(0), sign * n4.gate(0), net)
        vline(c, "Metal3", sign * cross2.strip(0), -13.85, -25.5, net)
    for sign, net in ((-1, "Q"), (1, "QN")):
        x = sign * n4.strip(0)
        via(c, x, -23.0, 1, 3, net)
        vline(c, "Metal3", x, -23.0, BOTTOM if net == "Q" else -26.25, net)
        via(c, x, -26.25, 2, 3, net)
        hline(c, "Metal2", -26.25, x, sign * p4.strip(1), net)
        via(c, sign * p4.strip(1), -26.25, 1, 2, net)
    c.rect("NWell", p4.x - 0.31, -29.31, -p4.x + 1.6, -25.69)
    c.pcell("ntap1", {"w": "1u", "l": "1.14u"}, -p4.x + 0.55, -28.07)
    c.rect("Metal1", -p4.x + 0.85, -29.6, -p4.x + 1.25, -27.6, "VDD")

    # clock buffer beside SA1: three inverters, PMOS over NMOS
    inverters = [(["done.XMP1"], ["done.XMN1"], "CK1", "dckn"), (["clkbuf.XMP2"], ["clkbuf.XMN2"], "ckn", "CK1"),
                 (["clkbuf.XMP1"], ["clkbuf.XMN1"], "CK", "ckn")]
    x, buffer = -6.6, []
    for name_p, name_n, net_in, net_out in inverters:
        p = Mos(c, name_p, x, -9.4, 1)
        n = Mos(c, name_n, x, -10.8, -1)
        join(c, p, n)
        c.rect("GatPoly", p.gate(0) - 0.2, -10.4, p.gate(0), -10.1)
        contact(c, p.gate(0) - 0.2, -10.25, net_in)
        drains(c, p, n, 1, 1, net_out)
        via(c, p.strip(0), -9.0, 1, 2, "VDD")
        buffer.append((p, n))
        x = left_of(p, name_p)
    (p3, n3), (p2, n2), (p1, n1) = buffer
    jumper(c, -10.25, p1.strip(1), p2.gate(0) - 0.2, "ckn")
    jumper(c, -10.25, p2.strip(1), p3.gate(0) - 0.2, "CK1")
    n3.extend(c, 0, -11.9, "VSS")
    for p, n in buffer:
        via(c, n.strip(0), -11.9, 1, 2, "VSS")
    via(c, CK_X, -10.25, 2, 3, "CK")
    hline(c, "Metal2", -10.25, CK_X, p1.gate(0) - 0.2, "CK")
    via(c, p1.gate(0) - 0.2, -10.25, 1, 2, "CK")
    vline(c, "Metal3", CK_X, -10.25, BOTTOM, "CK")
    via(c, p2.strip(1), -4.45, 1, 2, "CK1")
    hline(c, "Metal2", -4.45, p2.strip(1), -drain.gate(0), "CK1")
    via(c, p3.strip(1), -9.7, 1, 2, "dckn")
    hline(c, "Metal2", -9.7, p3.strip(1), -latch.strip(0) + 0.3, "dckn")
    c.rect("pSD", p1.x - 0.18, -9.7, p3.x + p3.width + 0.18, -1.1)

    # wells and taps
    c.rect("NWell", p1.x - 0.31, -9.71, -drain.x + 0.31, -1.69)
    c.rect("NWell", p1.x - 0.31, -9.71, p3.x + p3.width + 0.31, -1.09)
    c.pcell("ntap1", {"w": "1u", "l": "1u"}, -5.3, -4.0)
    via(c, -4.8, -3.15, 1, 2, "VDD")
    c.rect("NWell", node2.x - 0.31, -14.21, -node2.x + 1.84, -12.59)
    c.pcell("ntap1", {"w": "1u", "l": "1u"}, -node2.x + 0.6, -13.9)
    via(c, -node2.x + 1.1, -13.15, 1, 2, "VDD")
    for x in (-2.2, 1.2):
        c.pcell("ptap1", {"w": "1u", "l": "1u"}, x, 5.5)
        via(c, x + 0.5, 6.0, 1, 2, "VSS")
    for x in (p4.x - 1.4, -p4.x + 0.4):
        c.pcell("ptap1", {"w": "1u", "l": "1u"}, x, -20.95)

    # supplies: straps out to one bus of each supply at the outer edge
    for y, right in ((-3.0, -drain.strip(0)), (-7.5, -input_p.strip(0)), (-9.0, p3.strip(0)), (-13.15, -node2.x + 1.1)):
        hline(c, "Metal2", y, VDD_BUS, right, "VDD")
        via(c, VDD_BUS, y, 2, 3, "VDD")
    for y, right in ((6.0, 1.7), (-11.9, -2.5)):
        hline(c, "Metal2", y, VSS_BUS, right, "VSS")
        via(c, VSS_BUS, y, 2, 3, "VSS")
    c.rect("Metal1", VSS_BUS, -20.6, -p4.x + 1.2, -20.3, "VSS")
    via(c, VSS_BUS, -20.45, 1, 3, "VSS")
    c.rect("Metal1", VDD_BUS, -29.6, -p4.x + 1.25, -29.3, "VDD")
    via(c, VDD_BUS, -29.45, 1, 3, "VDD")
    vline(c, "Metal3", VDD_BUS, -29.45, -3.0, "VDD", BUS)
    vline(c, "Metal3", VSS_BUS, -20.45, 6.0, "VSS", BUS)

    c.add(half)
    c.add(half.moved(pya.Trans(pya.Trans.M90, pya.Vector(0, 0)), lambda net: SWAP.get(net, net)))
    return c, {"CK": CK_X, "Q": -n4.strip(0)}


# ----------------------------------------------------------------------------
# Input pairs of both slices
# ----------------------------------------------------------------------------

# SA1's gate tracks above each pair row, for the outer and the inner devices. The lower track
# serves the inner gates and stops at them, so the upper one crosses none of their gate wires and
# runs beside the lower one only over the middle.
GATE_TRACKS = {"inner": 5.0, "outer": 6.5}


def gate_track(pattern, letter):
    return GATE_TRACKS["inner" if letter == pattern[1] else "outer"]


def port_x(side, letter):
    """x of a preamplifier output's Metal4 drop from the port row to SA1's gate track."""
    return (-1 if side == "A" else 1) * (PORT_WIDTH + 0.6 - PORT_X[letter])


def pair_rows():
    """SA1's input pairs, A-INP A-INN A-INN A-INP over B-INN B-INP B-INP B-INN with a dummy at each end.
    Each row's drains and sources run out on Metal2 straps to its slice, and its gates up to its preamplifier outputs."""
    c = Canvas()
    pitch = width_of(["sa1.XM1"]) + SPACE
    rows = {"A": (SLICE_Y + RISE, "PNNP", -1), "B": (SLICE_Y - FALL, "NPPN", 1)}
    names = {"P": ["sa1.XM1", "sa1.XM1B"], "N": ["sa1.XM2", "sa1.XM2B"]}
    for side, (y, pattern, out) in rows.items():
        used = {"P": 0, "N": 0}
        devices = []
        for k, letter in enumerate("D" + pattern + "D"):
            x = (k - 2.5) * pitch - width_of(["sa1.XM1"]) / 2
            name = ["sa1.XM1"] if letter == "D" else [names[letter][used[letter]]]
            if letter != "D":
                used[letter] += 1
            devices.append((letter, Mos(c, name, x, y, 1)))

        # Drains face each other across every gap (S D D S S D D S), so each drain strip has one source
        # and one drain of the other input beside it; each device is the mirror image of its partner.
        for k, (letter, device) in enumerate(devices):
            if letter == "D":
                continue
            source, drain = (0, 1) if k % 2 else (1, 0)
            net = "X1" if letter == "P" else "Y1"
            via(c, device.strip(source), y + STRAPS["S1"], 1, 2, f"{side}_S1")
            via(c, device.strip(drain), y + STRAPS[net], 1, 2, f"{side}_{net}")
        jog = JOG if side == "A" else {"Y1": JOG["X1"], "S1": JOG["S1"], "X1": JOG["Y1"]}
        for net, offset in STRAPS.items():
            x = out * jog[net]
            hline(c, "Metal2", y + offset, -out * devices[4][1].strip(1), x, f"{side}_{net}")
            vline(c, "Metal2", x, y + offset, SLICE_Y + offset, f"{side}_{net}")
            hline(c, "Metal2", SLICE_Y + offset, x, -out * (SLICE_X + STRAP_END), f"{side}_{net}")

        # gates: pad above each device, one Metal3 track for each input
        inputs = {"P": f"VP{side}", "N": f"VN{side}", "D": "VSS"}
        for letter, device in devices:
            device.pad(c, 0, inputs[letter], y + 4.45)
            device.record(c, {"device": name[0], "gate": inputs[letter]})
        for letter in "PN":
            net, offset = inputs[letter], gate_track(pattern, letter)
            gates = [device.gate(0) for other, device in devices if other == letter]
            ends = gates + [port_x(side, f"V{letter}")]
            hline(c, "Metal3", y + offset, min(ends), max(ends), net, 0.30)
            for x in gates:
                via(c, x, y + 4.45, 1, 2, net)
                vline(c, "Metal2", x, y + 4.45, y + offset, net)
                via(c, x, y + offset, 2, 3, net)

        # dummies tied to a tap at each row end, above the straps in row A and below row B
        for sign, (_, device) in ((-1, devices[0]), (1, devices[5])):
            inner, outer = device.x + 0.07, device.x + device.width - 0.07
            c.rect("Metal1", inner, y + 3.7, outer, y + 4.605, "VSS")
            tap_x = sign * 4.4 - (1.0 if sign < 0 else 0.0)
            if side == "A":
                c.pcell("ptap1", {"w": "1u", "l": "1u"}, tap_x, y + 3.2)
                c.rect("Metal1", min(sign * 4.6, sign * 3.9), y + 3.7, max(sign * 4.6, sign * 3.9), y + 4.1, "VSS")
            else:
                c.pcell("ptap1", {"w": "1u", "l": "1u"}, tap_x, y - 1.6)
                c.rect("Metal1", min(sign * 4.6, inner, outer), y - 1.2, max(sign * 4.6, inner, outer), y + 0.2, "VSS")

    # preamplifier outputs from the port row: Metal4 down to each slice's gate tracks
    for side in "AB":
        y = rows[side][0]
        for letter in PORT_X:
            x, net, low = port_x(side, letter), f"{letter}{side}", y + gate_track(rows[side][1], letter[1])
            via(c, x, 1.0, 2, 4, net)
            vline(c, "Metal4", x, 1.0, low, net)
            via(c, x, low, 3, 4, net)
    return c


# ----------------------------------------------------------------------------
# The whole comparator block
# ----------------------------------------------------------------------------

def comparator(edge):
    """Pair rows and both slices in core coordinates, with the port labels. Each slice's supply buses
    reach the preamplifier's supply spines on Metal4: VDD a little lower than VSS, so that neither
    bridge crosses the other supply's spine."""
    c = pair_rows()
    body, ports = slice_a()
    for side, trans in (("A", pya.Trans(pya.Vector(nm(SLICE_X), nm(SLICE_Y)))),
                        ("B", pya.Trans(pya.Trans.M90, pya.Vector(nm(-SLICE_X), nm(SLICE_Y))))):
        names = {"CK": f"CK{side}", "Q": f"Q{side}", "VDD": "VDD", "VSS": "VSS"}
        c.add(body.moved(trans, lambda net, names=names, side=side: names.get(net, f"{side}_{net}")))
    labels = []
    for sign, side in ((-1, "A"), (1, "B")):
        for net, x in ports.items():
            labels.append((f"{net}{side}", -sign * (SLICE_X + x), SLICE_Y + BOTTOM + 0.3))
        for net, bus, spine, y in (("VDD", VDD_BUS, edge, BRIDGE_VDD), ("VSS", VSS_BUS, edge + SPINE, BRIDGE_VSS)):
            x = -sign * (SLICE_X + bus)
            via(c, x, SLICE_Y + y, 3, 4, net)
            hline(c, "Metal4", SLICE_Y + y, x, sign * spine, net)
            vline(c, "Metal4", sign * spine, SLICE_Y + y, 0.0, net)
    return c, labels


def shorts(block):
    """Two nets may not touch on one metal; LVS would find it too, but not where."""
    for layer in METALS:
        regions = {}
        for name, shape, net in block.shapes:
            if name == layer and net:
                regions.setdefault(net, pya.Region()).insert(shape)
        nets = sorted(regions)
        for n, net in enumerate(nets):
            for other in nets[n + 1:]:
                touch = regions[net].merged().interacting(regions[other].merged())
                if not touch.is_empty():
                    overlap = regions[net] & regions[other]
                    where = overlap.bbox() if not overlap.is_empty() else touch.bbox()
                    raise RuntimeError(f"tf_core: {net} touches {other} on {layer} at {where}")


# ----------------------------------------------------------------------------
# Matched groups
# ----------------------------------------------------------------------------
# Each group's nets must share one centroid of their placed fingers, which LVS
# cannot see: it compares device classes and sizes, not their order in a row.
# A group takes the fingers of its devices and tells its nets apart by one
# terminal, the gate wherever it can, so that a wiring fault is left to LVS.

MATCHED = [
    ("preamplifier pair of slice A",      r"pre\.XM[NP]A\d",    "gate", ("VIN", "VREF")),
    ("preamplifier pair of slice B",      r"pre\.XM[NP]B\d",    "gate", ("VIN", "VREF")),
    ("preamplifier pairs of both slices", r"pre\.XM[NP][AB]\d", "gate", ("VIN", "VREF")),
    ("SA1 pair of slice A",               r"sa1\.",             "gate", ("VPA", "VNA")),
    ("SA1 pair of slice B",               r"sa1\.",             "gate", ("VPB", "VNB")),
    ("SA1 pairs of both slices",          r"sa1\.",             "gate", ("VPA VPB", "VNA VNB")),
    ("loads of slice A",                  r"pre\.XR",           "node", ("rpa", "rna")),
    ("loads of slice B",                  r"pre\.XR",           "node", ("rpb", "rnb")),
]
CENTROID_TOLERANCE = 0.005


def centroids(fingers):
    """fingers: [(nets, x, y)] in core coordinates. Raises on the first group whose nets part."""
    for group, devices, terminal, nets in MATCHED:
        found = []
        for names in nets:
            points = [(x, y) for terminals, x, y in fingers
                      if re.match(devices, terminals["device"]) and terminals.get(terminal) in names.split()]
            if not points:
                raise RuntimeError(f"tf_core: centroid of {group}: no finger of {names} is placed")
            found.append((names, sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points), len(points)))
        (_, x0, y0, n0), others = found[0], found[1:]
        if any(abs(x - x0) > CENTROID_TOLERANCE or abs(y - y0) > CENTROID_TOLERANCE or n != n0 for _, x, y, n in others):
            where = ", ".join(f"{names} ({n} fingers) at ({x:.3f}, {y:.3f})" for names, x, y, n in found)
            raise RuntimeError(f"tf_core: centroid mismatch in the {group}: {where}")
    print(f"tf_core: {len(MATCHED)} matched groups, each on one common centre")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("tf_core")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    wires = {}

    def draw(name, shape, net=None):
        top.shapes(layer[name]).insert(shape)
        if net:
            wires.setdefault(net, pya.Region()).insert(shape)

    placed = place_rows()
    channels = 2 * len(placed)

    # stubs: every terminal to a track in the channel below or above its row
    stubs, terminals = [], []
    for index, (kind, row) in enumerate(placed):
        for item, x, mirrored in row:
            move = frame(item, x, mirrored)
            for net, point, via, side in item.terminals:
                where = move * item.inner * point
                channel = 2 * index + (side == "high")
                stubs.append((net, channel, where.x / 1000))
                terminals.append((index, net, channel, where, via))

    extent = max(max(abs(x), abs(x + (-item.width if mirrored else item.width))) for _, row in placed for item, x, mirrored in row)
    blocked = [(t.x / 1000, index) for index, net, channel, t, via in terminals if via == "stack"]
    edge = snap(extent + 1.5)
    spines = choose_spines(stubs, channels, edge, blocked)

    intervals = [dict() for _ in range(channels)]
    reach = {(net, c) for net, x, low, high in spines for c in range(max(low, 0), min(high, channels - 1) + 1)}
    landed = {(net, c) for net, c, _ in stubs}
    points = stubs + [(net, c, x) for net, x, low, high in spines for c in range(max(low, 0), min(high, channels - 1) + 1)]
    for net, channel, x in points:
        other = differential(net)
        if (net, channel) in landed or ((other, channel) in landed and (net, channel) in reach and not separate(net)):
            a, b = intervals[channel].get(net, (x, x))
            intervals[channel][net] = (min(a, x), max(b, x))
    for chosen in intervals:
        for net in list(chosen):
            other = differential(net)
            if other in chosen and not separate(net):
                chosen[net] = (min(chosen[net][0], chosen[other][0]), max(chosen[net][1], chosen[other][1]))
    intervals = [{net: (a - END, max(b + END, a - END + 0.6)) for net, (a, b) in chosen.items()} for chosen in intervals]
    for net, extra in BALANCE.items():
        channel = max(c for c in range(channels) if net in intervals[c])
        a, b = intervals[channel][net]
        intervals[channel][net] = (a - extra, b) if a + b < 0 else (a, b + extra)

    # Of a preamplifier output pair, the net whose wires would cross the other's track goes on top.
    def stack(channel):
        def order(names):
            if len(names) < 2 or not separate(names[0]):
                return names
            return min((names, names[::-1]), key=lambda pair: crossings(*pair, channel, intervals[channel], stubs, spines))
        return order

    slots = [pack(chosen, stack(channel)) for channel, chosen in enumerate(intervals)]
    counts = [max(chosen.values(), default=-1) + 1 for chosen in slots]

    # heights: channel, row, channel, row by row
    track_y, row_y, y = [None] * channels, [], 0.0
    for index, (kind, row) in enumerate(placed):
        bottom = min(item.bottom for item, _, _ in row)
        height = max(item.top for item, _, _ in row)
        low, high = 2 * index, 2 * index + 1
        track_y[low] = [snap(y + MARGIN + WIRE / 2 + k * TRACK) for k in range(counts[low])]
        base = snap(y + MARGIN + counts[low] * TRACK + MARGIN - bottom)
        row_y.append(base)
        start = base + height + MARGIN
        track_y[high] = [snap(start + WIRE / 2 + k * TRACK) for k in range(counts[high])]
        y = start + counts[high] * TRACK + MARGIN
    ceiling = snap(y + 1.0)

    # devices
    fingers = []
    for index, (kind, row) in enumerate(placed):
        lift = pya.Trans(pya.Vector(0, nm(row_y[index])))
        for item, x, mirrored in row:
            move = lift * frame(item, x, mirrored)
            for nets, fx, fy in item.fingers:
                point = move * item.inner * pya.Point(nm(fx), nm(fy))
                fingers.append((nets, point.x / 1000, point.y / 1000))
            if not item.pcell:
                continue
            name, params = item.pcell
            cell = layout.create_cell(name, "SG13_dev", params)
            top.insert(pya.CellInstArray(cell.cell_index(), move * item.inner))
            for layer_name, shape in item.shapes:
                draw(layer_name, move * item.inner * shape)
            if kind == "cmim":
                for sx, sy in item.stack:
                    via = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal5",
                                                                        "vn_columns": 1, "vn_rows": 1})
                    top.insert(pya.CellInstArray(via.cell_index(), move * item.inner * pya.Trans(pya.Vector(nm(sx), nm(sy)))))
                    for metal in ("Metal3", "Metal4"):
                        draw(metal, move * item.inner * square(sx, sy, 0.3))
        # one n-well over a PMOS row and its taps
        if kind == "pmos":
            ends = [x + (-item.width if mirrored else item.width) for item, x, mirrored in row] + [x for _, x, _ in row]
            height = max(item.finger for item, _, _ in row if hasattr(item, "finger"))
            draw("NWell", box(min(ends) - 0.31, row_y[index] - 0.31, max(ends) + 0.31, row_y[index] + height + 0.31))

        # supply rail, tied to both spines of its supply at the edges
        if kind in ("nmos", "pmos"):
            reach = edge + SPINE if kind == "nmos" else edge
            y0, y1 = row_y[index] + RAIL[0], row_y[index] + RAIL[1]
            draw("Metal1", box(-reach - 0.3, y0, reach + 0.3, y1))
            for x in (-reach, reach):
                draw("Via1", square(x, (y0 + y1) / 2, VIA / 2))
                draw("Via2", square(x, (y0 + y1) / 2, VIA / 2))
                draw("Via3", square(x, (y0 + y1) / 2, VIA / 2))
                for metal in ("Metal2", "Metal3"):
                    draw(metal, square(x, (y0 + y1) / 2, 0.3))

    # terminals to tracks
    for index, net, channel, where, via in terminals:
        point = pya.Point(where.x, where.y + nm(row_y[index]))
        x, y = point.x / 1000, point.y / 1000
        ty = track_y[channel][slots[channel][net]]
        if via in ("m1", "m1pad"):
            if via == "m1pad":
                draw("Metal1", square(x, y, PAD / 2))
            draw("Via1", square(x, y, VIA / 2))
        draw("Metal2", box(x - WIRE / 2, min(y, ty) - END, x + WIRE / 2, max(y, ty) + END), net)
        draw("Via2", square(x, ty, VIA / 2))

    # tracks
    for channel in range(channels):
        for net, (x0, x1) in intervals[channel].items():
            ty = track_y[channel][slots[channel][net]]
            draw("Metal3", box(x0, ty - WIRE / 2, x1, ty + WIRE / 2), net)

    # spines, with the ports at the edges
    for net, x, low, high in spines:
        ys = [track_y[c][slots[c][net]] for c in range(max(low, 0), min(high, channels - 1) + 1) if net in slots[c]]
        for ty in ys:
            draw("Via3", square(x, ty, VIA / 2))
        y0 = 0.0 if low < 0 else min(ys) - END
        y1 = ceiling if high >= channels else max(ys) + END
        if net in ("VDD", "VSS"):
            y0, y1 = 0.0, ceiling
        if y1 - y0 < 0.7:
            y0, y1 = (y0 + y1) / 2 - 0.35, (y0 + y1) / 2 + 0.35
        draw("Metal4", box(x - WIRE / 2, y0, x + WIRE / 2, y1), net)
        if net in PORTS_ABOVE + ["VDD", "VSS"]:
            top.shapes(layout.layer(50, 25)).insert(pya.Text(net, pya.Trans(pya.Vector(nm(x), nm(y1 - 0.4)))))

    # comparator block, its supplies tied to the spines and its ports at the lower edge
    block, labels = comparator(edge)
    for layer_name, shape, net in block.shapes:
        draw(layer_name, shape, net)
    for kind, params, place in block.cells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(pya.CellInstArray(cell.cell_index(), place))
    for text, x, y in labels:
        top.shapes(layout.layer(30, 25)).insert(pya.Text(text, pya.Trans(pya.Vector(nm(x), nm(y)))))
    shorts(block)
    centroids(fingers + block.fingers)

    # No clock wire may come near the bus or the tap line, on any metal.
    clocks, inputs = pya.Region(), pya.Region()
    for net, region in wires.items():
        if re.fullmatch(CLOCKS, net):
            clocks += region
        if net in ("VIN", "VREF"):
            inputs += region
    near = clocks.sized(nm(CLOCK_CLEAR)) & inputs
    if not near.is_empty():
        raise RuntimeError(f"tf_core: a clock wire lies within {CLOCK_CLEAR} um of VIN or VREF at {near.bbox()}")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"tf_core: {top.bbox().width() / 1000:.2f} um by {top.bbox().height() / 1000:.2f} um, "
          f"{sum(len(row) for _, row in placed)} items, {len(spines)} spines, written to {OUTPUT}")


main()
