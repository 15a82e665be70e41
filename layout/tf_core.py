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
CLOCK_SPINE = 5.0             # clock spine to a comparator node's spine
CLOCK_SLOTS = 4               # free tracks between a clock and a comparator node
PAIR_SPINE  = 1.8             # spine of one differential pair to another
PAIR_PITCH  = 1.2             # between the two spines of one pair
PAIR_SLOTS  = 2               # between the two tracks of one pair
MIRROR_GAP  = 6.0             # between a comparator node's spines in the two slices

# Extra Metal3 track length (um) on the lighter net of a differential pair,
# so that both nets carry the same extracted capacitance. The kick that SA1
# puts on the preamplifier outputs is common mode only if both outputs load it
# equally; 1.7 fF of imbalance there gave 2.5 mV of systematic offset.
BALANCE = {"VPA": 23.0, "VPB": 20.5, "A_Y1": 19.0, "B_Y1": 19.0, "A_O1N": 15.0, "B_O1N": 12.0, "A_O2P": 8.5, "B_O2P": 8.5}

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
        self.shapes, self.terminals = [], []

    def add(self, layer, shape):
        self.shapes.append((layer, shape))

    def terminal(self, net, x, y, via, side):
        self.terminals.append((net, pya.Point(nm(x), nm(y)), via, side))


def mos(name, nets, flip=False):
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
    item.finger, item.flip = finger, bool(flip)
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
# Rows, bottom to top
# ----------------------------------------------------------------------------
# A row is (type, outer, centre): outer is slice A's part from the left edge
# inwards, in the slice's own net names, and slice B's part is its mirror
# image; centre items are drawn once, in the core's net names.

SLICE_NETS = {"VDD", "VSS"}


def for_slice(nets, side):
    ports = {"CK": f"CK{side}", "Q": f"Q{side}", "VP": f"VP{side}", "VN": f"VN{side}"}
    return " ".join(net if net in SLICE_NETS else ports.get(net, f"{side}_{net}") for net in nets.split())


def slice_pair(side, pattern):
    names = {"P": ["XM1", "XM1B"], "N": ["XM2", "XM2B"]}
    nets = {"P": "X1 VP S1", "N": "Y1 VN S1"}
    used = {"P": 0, "N": 0}
    row = [dummy("sa1.XM1", "VSS")]
    for letter in pattern:
        row.append(mos(f"sa1.{names[letter][used[letter]]}", for_slice(nets[letter], side)))
        used[letter] += 1
    return row + [dummy("sa1.XM1", "VSS")]


def rows():
    latch_p = [("rslatch.XMP7", "QN O2P VDD"), ("rslatch.XMP8", "QN L VDD"), ("rslatch.XMP3", "LN O2P VDD"),
               ("rslatch.XMP4", "LN L VDD"), ("rslatch.XMP2", "L LN VDD"), ("rslatch.XMP1", "L O2N VDD"),
               ("rslatch.XMP6", "Q LN VDD"), ("rslatch.XMP5", "Q O2N VDD")]
    done_p = [("done.XMP2", "dn1 O1P VDD"), ("done.XMP3", "dn1 O1N VDD"), ("done.XMP4", "CK2 dckn dn1"),
              ("done.XMP1", "dckn CK1 VDD")]
    clock_p = [("clkbuf.XMP2", "CK1 ckn VDD"), ("clkbuf.XMP1", "ckn CK VDD")]
    latch_n = [("rslatch.XMN7", "QN O2P ln4"), ("rslatch.XMN8", "ln4 L VSS"), ("rslatch.XMN3", "LN O2P ln2"),
               ("rslatch.XMN4", "ln2 L VSS"), ("rslatch.XMN2", "ln1 LN VSS"), ("rslatch.XMN1", "L O2N ln1"),
               ("rslatch.XMN6", "ln3 LN VSS"), ("rslatch.XMN5", "Q O2N ln3")]
    done_n = [("done.XMN2", "CK2 O1P dn2"), ("done.XMN3", "dn2 O1N VSS"), ("done.XMN4", "CK2 dckn VSS"),
              ("done.XMN1", "dckn CK1 VSS")]
    clock_n = [("clkbuf.XMN2", "CK1 ckn VSS"), ("clkbuf.XMN1", "ckn CK VSS")]
    sa2_n = [("sa2.XM3", "O2N O2P X2"), ("sa2.XM1", "X2 O1P S2"), ("sa2.XMT", "S2 CK2 VSS"), ("sa2.XM2", "Y2 O1N S2", 1),
             ("sa2.XM4", "O2P O2N Y2", 1)]
    sa1_n = [("sa1.XM3", "O1N O1P X1"), ("sa1.XMT", "S1 CK1 VSS"), ("sa1.XM4", "O1P O1N Y1", 1)]
    sa2_p = [("sa2.XMP1", "O2N CK2 VDD"), ("sa2.XM5", "O2N O2P VDD"), ("sa2.XMP3", "X2 CK2 VDD"),
             ("sa2.XMP4", "Y2 CK2 VDD", 1), ("sa2.XM6", "O2P O2N VDD", 1), ("sa2.XMP2", "O2P CK2 VDD", 1)]
    sa1_p = [("sa1.XMP1", "O1N CK1 VDD"), ("sa1.XM5", "O1N O1P VDD"), ("sa1.XMP3", "X1 CK1 VDD"),
             ("sa1.XMP4", "Y1 CK1 VDD", 1), ("sa1.XM6", "O1P O1N VDD", 1), ("sa1.XMP2", "O1P CK1 VDD", 1)]

    # A third entry flips a device, so that the halves of SA1 and SA2 face each other.
    # A PMOS row that reaches the centre shares one tap there, since two nBuLay squares would sit too close.
    def outer(entries, kind, inner=True):
        return lambda side: [tap(kind)] + [mos(name, for_slice(nets, side), flip=flip) for name, nets, *flip in entries] + [tap(kind)] * inner

    # load segments D PA NA PB NB NB PB NA PA D, so each slice's pair shares one centroid
    def load(phase, letter, segment):
        middle = f"r{letter.lower()}{phase.lower()}"
        end = "VDD" if segment == 1 else f"VP{phase}" if letter == "P" else f"VN{phase}"
        return resistor(f"pre.XR{letter}{phase}{segment}", f"{end} {middle}")

    loads = [resistor("pre.XRPA1", "VSS VSS")]
    loads += [load(phase, letter, 1) for phase, letter in ("AP", "AN", "BP", "BN")]
    loads += [load(phase, letter, 2) for phase, letter in ("BN", "BP", "AN", "AP")]
    loads += [resistor("pre.XRPA1", "VSS VSS")]

    return [
        ("pmos", outer(latch_p, "ntap1"), []),
        ("nmos", outer(latch_n, "ptap1"), []),
        ("pmos", outer(sa2_p + clock_p + done_p + sa1_p, "ntap1", False), [tap("ntap1")]),
        ("nmos", outer(sa2_n + clock_n + done_n + sa1_n, "ptap1"), slice_pair("B", "NPPN")),
        ("nmos", None, [tap("ptap1")] + slice_pair("A", "PNNP") + [tap("ptap1")]),
        ("nmos", None, [tap("ptap1"), mos("pre.XMCPA", "VNA VCAS dna"), mos("pre.XMCNA", "VPA VCAS dpa"),
                        mos("pre.XMCNB", "VPB VCAS dpb"), mos("pre.XMCPB", "VNB VCAS dnb"), tap("ptap1")]),
        ("rppd", None, loads),
        ("nmos", None, [tap("ptap1"), dummy("pre.XMNB1", "VSS"), mos("pre.XMNB1", "dpb VIN s"), mos("pre.XMPB1", "dnb VREF s"),
                        mos("pre.XMPB2", "dnb VREF s"), mos("pre.XMNB2", "dpb VIN s"), dummy("pre.XMNB2", "VSS"), tap("ptap1")]),
        ("nmos", None, [tap("ptap1"), dummy("pre.XMPA1", "VSS"), mos("pre.XMPA1", "dna VREF s"), mos("pre.XMNA1", "dpa VIN s"),
                        mos("pre.XMNA2", "dpa VIN s"), mos("pre.XMPA2", "dna VREF s"), dummy("pre.XMPA2", "VSS"), tap("ptap1")]),
        ("nmos", None, [tap("ptap1"), mos("bias.XMC1", "VCAS VCAS vc"), mos("bias.XMC2", "vc vc VSS"),
                        mos("bias.XMD", "VBN VBN VSS"), mos("pre.XMT", "s VBN VSS"), tap("ptap1")]),
        ("rppd", None, [resistor("bias.XRB1", "VDD rb", True, "low low"), resistor("bias.XRB2", "rb VBN", True, "low low")]),
        ("rppd", None, [resistor("bias.XRC", "VDD VCAS", True, "low low")]),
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
    """Centre items centred on x = 0; every slice part starts from one outer edge, so that the latch lies under SA2."""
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
    """Item frame to core, without the row's height. A flipped item faces the other way within its own place."""
    flip = getattr(item, "flip", False)
    if mirrored and flip:
        return pya.Trans(pya.Vector(nm(x - item.width), 0))
    if mirrored or flip:
        return pya.Trans(pya.Trans.M90, pya.Vector(nm(x + item.width * flip), 0))
    return pya.Trans(pya.Vector(nm(x), 0))


# ----------------------------------------------------------------------------
# Nets: stubs, spines and tracks
# ----------------------------------------------------------------------------

PORTS_BELOW = ["CKA", "QA", "CKB", "QB"]
PORTS_ABOVE = ["VIN", "VREF"]
PAIRS       = [("O1P", "O1N"), ("X1", "Y1"), ("O2P", "O2N"), ("X2", "Y2"), ("L", "LN"),
               ("VPA", "VNA"), ("VPB", "VNB"), ("dna", "dpa"), ("dnb", "dpb"), ("rpa", "rna"), ("rpb", "rnb")]
CLOCKS      = r"CK[AB]|[AB]_(CK1|CK2|ckn|dckn)"
SENSITIVE   = r"VIN|VREF|VCAS|VBN|V[PN][AB]|d[np][ab]|s|[AB]_(O1P|O1N|O2P|O2N|X1|Y1|S1|X2|Y2|L|LN)"


def apart(net, other):
    """Spine pitch and free tracks between two nets: clocks keep off the comparator nodes, and pairs off each other."""
    tags = [bool(re.fullmatch(CLOCKS, one)) - bool(re.fullmatch(SENSITIVE, one)) for one in (net, other)]
    if -1 in tags and 1 in tags:
        return CLOCK_SPINE, CLOCK_SLOTS
    if tags == [-1, -1] and differential(net) != other:
        return PAIR_SPINE, 1
    return SPINE, 0


def mirror_key(net):
    return (net[2:], net[0]) if re.match("[AB]_", net) else (net, "")


def twin(net):
    """The net's mirror image in the other slice, slices' own preamplifier nets included."""
    for a, b in (("A_", "B_"), ("CKA", "CKB"), ("QA", "QB")):
        if net.startswith(a):
            return b + net[len(a):]
        if net.startswith(b):
            return a + net[len(b):]
    if re.fullmatch(r"V[PN][AB]|d[np][ab]|r[pn][ab]", net):
        return net[:-1] + {"a": "b", "b": "a", "A": "B", "B": "A"}[net[-1]]
    return None


def differential(net):
    """The other half of a differential pair, which is wired beside it with equal lengths."""
    side, name = (net[:2], net[2:]) if re.match("[AB]_", net) else ("", net)
    for pair in PAIRS:
        if name in pair:
            return side + pair[1 - pair.index(name)]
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
        if set(nets) & set(PORTS_BELOW):
            low = -1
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
        return all(free(x + n * PAIR_PITCH, low, high, net) for n, net in enumerate(nets))

    for net, x in (("VDD", -edge), ("VDD", edge), ("VSS", -edge - SPINE), ("VSS", edge + SPINE)):
        spines.append((net, x, -1, channels))
    done = {"VDD", "VSS"}
    grid = [snap(SPINE / 2 + SPINE * k) for k in range(-200, 200)]
    for net in sorted(by_net, key=lambda net: (differential(net) is None, mirror_key(net))):
        if net in done:
            continue
        nets = [net] + [other for other in [differential(net)] if other in by_net]
        low, high = span(nets)
        if low == high and not set(nets) & set(PORTS_BELOW + PORTS_ABOVE):
            done.update(nets)
            continue
        partners = [twin(one) for one in nets]
        mirrored = all(one in by_net for one in partners) and partners != nets
        xs = sorted(x for one in nets for _, x in by_net[one])
        want = xs[len(xs) // 2] - (len(nets) - 1) * PAIR_PITCH / 2
        for x in sorted(grid, key=lambda x: (abs(x - want), x)):
            if not fits(nets, x, low, high):
                continue
            inner = -MIRROR_GAP / 2 if re.fullmatch(SENSITIVE, net) else -SPINE / 2
            if mirrored and (x + (len(nets) - 1) * PAIR_PITCH > inner or not all(
                    free(-(x + n * PAIR_PITCH), *span(partners), one) for n, one in enumerate(partners))):
                continue
            for n, one in enumerate(nets):
                spines.append((one, x + n * PAIR_PITCH, low, high))
            if mirrored:
                for n, one in enumerate(partners):
                    spines.append((one, -(x + n * PAIR_PITCH), *span(partners)))
                done.update(partners)
            break
        else:
            raise RuntimeError(f"tf_core: no room for the spine of {net}")
        done.update(nets)
    return spines


def pack(intervals):
    """intervals: {net: (x0, x1)} of one channel; returns {net: slot}. A differential pair takes two neighbouring slots."""
    units, seen = [], set()
    order = sorted(intervals, key=lambda net: (-(intervals[net][1] - intervals[net][0]) if net in ("VDD", "VSS") else 0, mirror_key(net)))
    for net in order:
        if net not in seen:
            names = [net] + [other for other in [differential(net)] if other in intervals]
            units.append(names)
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
        if (net, channel) in landed or ((other, channel) in landed and (net, channel) in reach):
            a, b = intervals[channel].get(net, (x, x))
            intervals[channel][net] = (min(a, x), max(b, x))
    for chosen in intervals:
        for net in list(chosen):
            other = differential(net)
            if other in chosen:
                chosen[net] = (min(chosen[net][0], chosen[other][0]), max(chosen[net][1], chosen[other][1]))
    intervals = [{net: (a - END, max(b + END, a - END + 0.6)) for net, (a, b) in chosen.items()} for chosen in intervals]
    for net, extra in BALANCE.items():
        channel = max((c for c in range(channels) if net in intervals[c]), key=lambda c: intervals[c][net][1] - intervals[c][net][0])
        a, b = intervals[channel][net]
        intervals[channel][net] = (a - extra, b) if a + b < 0 else (a, b + extra)
    slots = [pack(chosen) for chosen in intervals]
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
    for index, (kind, row) in enumerate(placed):
        lift = pya.Trans(pya.Vector(0, nm(row_y[index])))
        for item, x, mirrored in row:
            move = lift * frame(item, x, mirrored)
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

        # one NWell over each PMOS row and its taps, one pSD over each run of PMOS
        if kind == "pmos":
            devices = pya.Region()
            for item, x, mirrored in row:
                if item.kind == "pmos":
                    devices.insert(lift * frame(item, x, mirrored) * box(0, 0, item.width, item.finger))
            wells = devices.dup()
            for item, x, mirrored in row:
                if item.kind == "ntap1":
                    wells.insert(lift * frame(item, x, mirrored) * box(0, 0, 1, 1))
            draw("NWell", wells.bbox().enlarged(nm(0.5), nm(0.5)))
            tallest = max(item.finger for item, _, _ in row if item.kind == "pmos")
            for run in devices.sized(nm(GAP), 0).merged().sized(-nm(GAP), 0).each():
                hull = run.bbox()
                draw("pSD", pya.Box(hull.left - nm(0.18), nm(row_y[index] - 0.3), hull.right + nm(0.18), nm(row_y[index] + tallest + 0.3)))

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
        if net in PORTS_BELOW + PORTS_ABOVE + ["VDD", "VSS"]:
            ly = y0 + 0.4 if net in PORTS_BELOW else y1 - 0.4
            top.shapes(layout.layer(50, 25)).insert(pya.Text(net, pya.Trans(pya.Vector(nm(x), nm(ly)))))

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
