# Front core layout

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "layout" / "pcells"
OUTPUT = ROOT / "build" / "gds" / "core_front.gds"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# GDS layers of SG13G2
LAYER = {
    "activ": 1, "poly": 5, "cont": 6, "metal1": 8, "via1": 19, "metal2": 10, "via2": 29,
    "metal3": 30, "via3": 49, "metal4": 50, "via4": 66, "metal5": 67, "topvia1": 125,
    "topmetal1": 126, "nwell": 31, "psd": 14, "thickox": 44,
}
LABEL = (50, 25)

# Wiring sizes in um
VIA = 0.19          # Via1 to Via4
PAD = 0.4           # metal around a via; 0.16 um2 clears the 0.144 um2 minimum area
STUB = 0.3          # vertical Metal3 from a terminal to its track
TRACK = 0.3         # horizontal Metal4 track
PITCH = 0.8         # track pitch
GAP = 2.4           # from a device's active edge to the next device
ROW_GAP = 2.5       # from a channel to the next row

# Devices
# Each entry: name, kind, total width (um), length (um), fingers, nets. A MOS lists drain,
# gate and source (the bulk is the row's tap); a capacitor lists its top plate (PLUS)
# and bottom plate (MINUS). Devices split for matching are drawn as halves, ".a" and
# ".b", which LVS merges back into one.
OTA = [
    ("tail", "nmos", 32, 0.6, 10, ("tail", "vbn", "vssa")),
    ("sw1", "nmos", 16, 0.6, 2, ("s1", "en1", "tail")),
    ("sw2", "nmos", 16, 0.6, 2, ("s2", "en2", "tail")),
    ("cbn", "nmos", 1.4, 4, 1, ("vbcn", "vbcn", "tail")),
    ("cbp", "pmos", 4.2, 0.5, 1, ("vbcn", "vbp", "vdda")),
]
# input pairs: inp1=son, inn1=sop, inp2=sen, inn2=sep at the core level
HALVES = [
    ("i1p", "nmos", 32, 0.6, 4, ("xn", "son", "s1")),
    ("i1n", "nmos", 32, 0.6, 4, ("xp", "sop", "s1")),
    ("i2p", "nmos", 32, 0.6, 4, ("xn", "sen", "s2")),
    ("i2n", "nmos", 32, 0.6, 4, ("xp", "sep", "s2")),
    ("cnn", "nmos", 48, 1.0, 6, ("outn", "vbcn", "xn")),
    ("cnp", "nmos", 48, 1.0, 6, ("outp", "vbcn", "xp")),
    ("cpn", "pmos", 72, 0.5, 8, ("outn", "vbcp", "yn")),
    ("cpp", "pmos", 72, 0.5, 8, ("outp", "vbcp", "yp")),
    ("ldn", "pmos", 42, 0.5, 6, ("yn", "cmfb", "vdda")),
    ("ldp", "pmos", 42, 0.5, 6, ("yp", "cmfb", "vdda")),
]
OTA_CAPS = [
    ("cap", "cap", 5.75, 5.75, 1, ("aap", "abp")),
    ("can", "cap", 5.75, 5.75, 1, ("aan", "abn")),
    ("c1p", "cap", 4, 4, 1, ("outp", "cmfb")),
    ("c1n", "cap", 4, 4, 1, ("outn", "cmfb")),
    ("ccbp", "cap", 5.75, 5.75, 1, ("bap", "bbp")),
    ("ccbn", "cap", 5.75, 5.75, 1, ("ban", "bbn")),
]
# CMFB transmission gates: (name, refresh node, gate, gate complement, other side)
GATES = [
    ("saap", "aap", "p1", "p1b", "outp"), ("saan", "aan", "p1", "p1b", "outn"),
    ("sabp", "abp", "p1", "p1b", "cmfb"), ("sabn", "abn", "p1", "p1b", "cmfb"),
    ("raap", "aap", "p2", "p2b", "vcm"), ("raan", "aan", "p2", "p2b", "vcm"),
    ("rabp", "abp", "p2", "p2b", "vbp"), ("rabn", "abn", "p2", "p2b", "vbp"),
    ("sbap", "bap", "p2", "p2b", "outp"), ("sban", "ban", "p2", "p2b", "outn"),
    ("sbbp", "bbp", "p2", "p2b", "cmfb"), ("sbbn", "bbn", "p2", "p2b", "cmfb"),
    ("rbap", "bap", "p1", "p1b", "vcm"), ("rban", "ban", "p1", "p1b", "vcm"),
    ("rbbp", "bbp", "p1", "p1b", "vbp"), ("rbbn", "bbn", "p1", "p1b", "vbp"),
]
for name, node, gate, complement, other in GATES:
    OTA.append((name + "n", "nmos", 0.5, 0.6, 1, (node, gate, other)))
    OTA.append((name + "p", "pmos", 0.5, 0.5, 1, (node, complement, other)))
for name, kind, width, length, fingers, nets in HALVES:
    OTA.append((name + ".a", kind, width / 2, length, fingers // 2, nets))
    OTA.append((name + ".b", kind, width / 2, length, fingers // 2, nets))

# MDAC slice, in the names of circuits/mdac.spice; widths name the slice's parameters
SLICE = [
    ("rpn", "nmos", "wrn", ("sump", "top", "vcm")), ("rpp", "pmos", "wrp", ("sump", "topb", "vcm")),
    ("rnn", "nmos", "wrn", ("sumn", "top", "vcm")), ("rnp", "pmos", "wrp", ("sumn", "topb", "vcm")),
    ("tspn", "nmos", "wsn", ("inp", "track", "csp")), ("tspp", "pmos", "wsp", ("inp", "trackb", "csp")),
    ("tfpn", "nmos", "wsn", ("inp", "track", "cfp")), ("tfpp", "pmos", "wsp", ("inp", "trackb", "cfp")),
    ("tsnn", "nmos", "wsn", ("inn", "track", "csn")), ("tsnp", "pmos", "wsp", ("inn", "trackb", "csn")),
    ("tfnn", "nmos", "wsn", ("inn", "track", "cfn")), ("tfnp", "pmos", "wsp", ("inn", "trackb", "cfn")),
    ("hpn", "nmos", "wln", ("cfp", "hold", "outp")), ("hpp", "pmos", "wlp", ("cfp", "holdb", "outp")),
    ("hnn", "nmos", "wln", ("cfn", "hold", "outn")), ("hnp", "pmos", "wlp", ("cfn", "holdb", "outn")),
    ("pppn", "nmos", "wln", ("csp", "dp", "vrefp")), ("pppp", "pmos", "wlp", ("csp", "dpb", "vrefp")),
    ("pnnn", "nmos", "wln", ("csn", "dp", "vrefn")), ("pnnp", "pmos", "wlp", ("csn", "dpb", "vrefn")),
    ("npnn", "nmos", "wln", ("csp", "dn", "vrefn")), ("npnp", "pmos", "wlp", ("csp", "dnb", "vrefn")),
    ("nnpn", "nmos", "wln", ("csn", "dn", "vrefp")), ("nnpp", "pmos", "wlp", ("csn", "dnb", "vrefp")),
    ("zzn", "nmos", "wln", ("csp", "dz", "csn")), ("zzp", "pmos", "wlp", ("csp", "dzb", "csn")),
]
SLICE_PORTS = ("inp inn sump sumn outp outn vrefp vrefn vcm top topb track trackb hold holdb "
               "dp dpb dn dnb dz dzb csp csn cfp cfn").split()
STAGE1 = dict(wsn=4, wsp=8, wln=2, wlp=4, wrn=2, wrp=8)
STAGE2 = dict(wsn=2, wsp=4, wln=2, wlp=4, wrn=1, wrp=2)
# The four slices of core_front: name, widths, nets in the order of SLICE_PORTS
SLICES = [
    ("odd1", STAGE1, "inp inn sop son outp outn vrefp vrefn vcm p1 p1b p1d p1db p2d p2db "
                     "odp odpb odn odnb odz odzb osp1 osn1 ofp1 ofn1"),
    ("odd2", STAGE1, "inp inn sop son outp outn vrefp vrefn vcm p1 p1b p1d p1db p2d p2db "
                     "odp odpb odn odnb odz odzb osp2 osn2 ofp2 ofn2"),
    ("even1", STAGE2, "outp outn sep sen outp outn vrefp vrefn vcm p2 p2b p2d p2db p1d p1db "
                      "edp edpb edn ednb edz edzb esp1 esn1 efp1 efn1"),
    ("even2", STAGE2, "outp outn sep sen outp outn vrefp vrefn vcm p2 p2b p2d p2db p1d p1db "
                      "edp edpb edn ednb edz edzb esp2 esn2 efp2 efn2"),
]
UNIT = 6  # MDAC unit capacitor, 6 x 6 um


def slice_devices(name, widths, nets):
    """The devices of one MDAC slice with the core's nets; switches over 4 um get two fingers."""
    wiring = dict(zip(SLICE_PORTS, nets.split()))
    found = {}
    for device, kind, width, ends in SLICE:
        w = widths[width]
        found[f"{name}.{device}"] = (kind, w, 0.6 if kind == "nmos" else 0.5, 1 if w <= 4 else 2,
                                     tuple(wiring[end] for end in ends))
    for plate, top in (("csp", "sump"), ("cfp", "sump"), ("csn", "sumn"), ("cfn", "sumn")):
        found[f"{name}.{plate}"] = ("cap", UNIT, UNIT, 1, (wiring[top], wiring[plate]))
    return found


DEVICES = {name: (kind, w, l, ng, nets) for name, kind, w, l, ng, nets in OTA + OTA_CAPS}
for entry in SLICES:
    DEVICES.update(slice_devices(*entry))


def slice_row(kind, first, second):
    """One stage's switches of a kind: the first slice, then the second mirrored."""
    names = [device for device, side, *_ in SLICE if side == kind]
    return [f"{first}.{n}" for n in names] + [f"{second}.{n}" for n in reversed(names)]


def cap_array():
    """Both stages' unit arrays, each 2 x 4 in a ring of dummies, as four rows of twelve.

    Each plate kind has its two units point-symmetric about the array's centre, so
    Cs and Cf of both sides share one centroid; P and N units alternate.
    """
    rows = []
    for row in range(4):
        units = []
        for stage, (first, second) in (("odd", ("odd1", "odd2")), ("even", ("even1", "even2"))):
            inner = {1: [f"{first}.csp", f"{first}.cfn", f"{first}.cfp", f"{first}.csn"],
                     2: [f"{second}.csn", f"{second}.cfp", f"{second}.cfn", f"{second}.csp"]}
            middle = inner.get(row, [None] * 4)
            units += [None] + middle + [None]
        rows.append(("cap", units))
    return rows


# Rows, bottom to top; each has a wiring channel above it
ROWS = [
    ("nmos", ["cbn", "sw1", "tail", "sw2"]),
    ("nmos", ["i1p.a", "i1n.a", "i2p.a", "i2n.a", "i2n.b", "i2p.b", "i1n.b", "i1p.b"]),
    ("nmos", ["cnn.a", "cnp.a", "cnp.b", "cnn.b"]),
    ("pmos", ["cpn.a", "cpp.a", "cpp.b", "cpn.b"]),
    ("pmos", ["ldn.a", "ldp.a", "ldp.b", "ldn.b", "cbp"]),
    ("nmos", [g[0] + "n" for g in GATES]),
    ("pmos", [g[0] + "p" for g in GATES]),
    ("nmos", slice_row("nmos", "odd1", "odd2")),
    ("pmos", slice_row("pmos", "odd1", "odd2")),
    ("nmos", slice_row("nmos", "even1", "even2")),
    ("pmos", slice_row("pmos", "even1", "even2")),
    ("cap", ["cap", "can", "c1p", "c1n", "ccbp", "ccbn"]),
] + cap_array()

PORTS = ("inp inn outp outn vrefp vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db en1 en2 "
         "odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda vssa").split()


# Kit PCells
def pcell_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def make_pcell(key):
    """Run KLayout on one PCell, unless its GDS is there already."""
    kind, w, l, ng = key
    name = pcell_name(*key)
    out = PCELLS / f"{name}.gds"
    if not out.exists():
        device = {"nmos": "nmosHV", "pmos": "pmosHV", "cap": "cmim"}[kind]
        command = ["klayout", "-zz", "-nn", str(KLAYOUT / "tech" / "sg13g2.lyt"), "-r", str(ROOT / "layout" / "pcell.py"),
                   "-rd", f"device={device}", "-rd", f"w={w}e-6", "-rd", f"l={l}e-6", "-rd", f"ng={ng}",
                   "-rd", f"name={name}", "-rd", f"out={out}"]
        run = subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT)}, capture_output=True, text=True)
        if run.returncode or not out.exists():
            sys.exit(f"core: KLayout failed on {name}:\n{run.stdout}{run.stderr}")
        print(f"core: made PCell {name}")
    return name, out


class Layout:
    """The top cell, its PCells, and the terminals that wait for their tracks."""

    def __init__(self):
        self.library = gdstk.Library("napel", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("core_front")
        self.cells = {}
        self.stubs = []     # (channel, net, x, y): a Metal3 stub from (x, y) up to the net's track
        self.channels = []  # (y of the first track, [nets])

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y):
        """A via from Metal<lower> to the metal above, with pads on both."""
        names = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        self.square(f"via{lower}", x, y, VIA)
        for metal in (names[lower - 1], names[lower]):
            self.square(metal, x, y, PAD)


def load_pcells(layout, keys):
    """Make the PCells two at a time and read them in."""
    with ThreadPoolExecutor(2) as pool:
        made = list(pool.map(make_pcell, keys))
    for key, (name, path) in zip(keys, made):
        cell = gdstk.read_gds(str(path)).cells[0]
        layout.library.add(cell)
        layout.cells[key] = cell


def shapes(cell, layer):
    """Bounding boxes of a PCell's shapes on one layer, sorted by x."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYER[layer] and polygon.datatype == 0]
    return sorted(boxes, key=lambda box: box[0][0])


# Place and wire
def mos(layout, channel, kind, w, l, ng, nets, x, y):
    """Draw one transistor at (x, y); return its right edge.

    The PCell's drain and source stripes alternate; even stripes are the drain.
    Each terminal's stripes join on a Metal2 strap, and a Metal3 stub rises from the
    first stripe. The gates join on a poly bar above the active with Metal1 over it,
    and the gate's stub rises beside the device.
    """
    cell = layout.cells[(kind, w, l, ng)]
    layout.top.add(gdstk.Reference(cell, (x, y)))
    stripes = [(box[0][0] + box[1][0]) / 2 for box in shapes(cell, "metal1")]
    fingers = shapes(cell, "poly")
    active = max(shapes(cell, "activ"), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    height = active[1][1] - active[0][1]
    right = x + active[1][0]
    drain, gate, source = nets

    # Source and drain straps
    for parity, net in ((0, drain), (1, source)):
        level = y + (height * (0.75 if parity == 0 else 0.25) if ng > 1 else height / 2)
        own = [x + stripe for stripe in stripes[parity::2]]
        for stripe in own:
            layout.box("metal1", stripe - 0.15, level - PAD / 2, stripe + 0.15, level + PAD / 2)
            layout.square("via1", stripe, level, VIA)
        layout.box("metal2", own[0] - PAD / 2, level - PAD / 2, own[-1] + PAD / 2, level + PAD / 2)
        layout.via(2, own[0], level)
        layout.stubs.append((channel, net, own[0], level))

    # Gate bar, its contacts and its stub
    bar = y + height + 0.40
    layout.box("poly", x + fingers[0][0][0], y + height + 0.18, x + fingers[-1][1][0], y + height + 0.62)
    for finger in fingers:
        layout.square("cont", x + (finger[0][0] + finger[1][0]) / 2, bar, 0.16)
    side = right + 0.6
    layout.box("metal1", x + (fingers[0][0][0] + fingers[0][1][0]) / 2 - 0.2, bar - 0.15, side + 0.2, bar + 0.15)
    layout.via(1, side, bar)
    layout.via(2, side, bar)
    layout.stubs.append((channel, gate, side, bar))

    # Implant over the PMOS gate bar
    if kind == "pmos":
        layout.box("psd", x + active[0][0] - 0.18, y - 0.4, x + active[1][0] + 0.18, y + height + 0.85)
    return side + 0.2, y + height + 0.85


def capacitor(layout, channel, a, nets, x, y):
    """Draw one MIM unit with its lower left MIM corner at (x, y); return its right edge.

    The top plate leaves on a TopMetal1 tab at the upper right and drops through
    TopVia1 to a Metal5 pad; the bottom plate leaves on a Metal5 tab at the upper left.
    Both reach Metal3 stubs through Via4 and Via3.
    """
    cell = layout.cells[("cap", a, a, 1)]
    layout.top.add(gdstk.Reference(cell, (x, y)))
    top, bottom = nets

    # Bottom plate tab
    layout.box("metal5", x, y + a + 0.5, x + 1.0, y + a + 2.2)
    layout.via(4, x + 0.5, y + a + 1.7)
    layout.via(3, x + 0.5, y + a + 1.7)
    layout.stubs.append((channel, bottom, x + 0.5, y + a + 1.7))

    # Top plate tab
    middle = x + a - 1.3
    layout.box("topmetal1", middle - 0.82, y + a - 1.0, middle + 0.82, y + a + 3.6)
    layout.square("topvia1", middle, y + a + 2.8, 0.42)
    layout.box("metal5", middle - 0.5, y + a + 1.6, middle + 0.5, y + a + 3.3)
    layout.via(4, middle, y + a + 1.9)
    layout.via(3, middle, y + a + 1.9)
    layout.stubs.append((channel, top, middle, y + a + 1.9))
    return x + a + 0.6, y + a + 3.6


def tap(layout, channel, kind, x0, x1, y):
    """A substrate or well tap along the row, wired to VSSA or VDDA at its left end."""
    length = round(x1 - x0, 2)
    key = ("ptap" if kind == "nmos" else "ntap", length)
    cell = layout.cells[key]
    layout.top.add(gdstk.Reference(cell, (x0, y)))
    height = 0.78 if kind == "nmos" else 1.0
    layout.via(1, x0 + 1.0, y + height / 2)
    layout.via(2, x0 + 1.0, y + height / 2)
    layout.stubs.append((channel, "vssa" if kind == "nmos" else "vdda", x0 + 1.0, y + height / 2))
    return y + height


def place(layout):
    """Place the rows bottom up, each with its channel of tracks above it."""
    y = 0.0
    for channel, (kind, names) in enumerate(ROWS):
        first = len(layout.stubs)
        if kind in ("nmos", "pmos"):
            widths = [DEVICES[name][1] / DEVICES[name][3] for name in names]
            length = sum(layout.cells[DEVICES[n][:4]].bounding_box()[1][0] + GAP for n in names) + 4
            base = tap(layout, channel, kind, -3.0, -3.0 + length, y)
            devices = base + 1.5
            x, top = 0.0, devices
            for name in names:
                _, w, l, ng, nets = DEVICES[name]
                x, high = mos(layout, channel, kind, w, l, ng, nets, x, devices)
                x += GAP - 0.8
                top = max(top, high)
            if kind == "pmos":
                layout.box("nwell", -3.8, y - 0.8, x + 1.0, top + 0.6)
            layout.box("thickox", -3.8, devices - 0.8, x + 1.0, top + 0.4)
            y = top
        else:
            x, top = 0.0, y
            for name in names:
                a = DEVICES[name][1] if name else UNIT
                nets = DEVICES[name][4] if name else ("vssa", "vssa")
                right, high = capacitor(layout, channel, a, nets, x + 0.6, y + 0.6)
                x = right + 2.0
                top = max(top, high)
            y = top
        # Tracks in order of first use
        nets = list(dict.fromkeys(net for _, net, *_ in layout.stubs[first:]))
        layout.channels.append((y + 1.0, nets))
        y += 1.0 + PITCH * len(nets) + ROW_GAP


def wire(layout):
    """Run each stub up to its track, and join a net's tracks in several channels by a spine."""
    right = max(x for _, _, x, _ in layout.stubs) + 3.0
    where = {}
    for channel, (base, nets) in enumerate(layout.channels):
        for index, net in enumerate(nets):
            where.setdefault(net, []).append((channel, base + PITCH * index))
    spines = {net: right + PITCH * n for n, net in enumerate(sorted(net for net, places in where.items() if len(places) > 1))}
    reach = {}
    for channel, net, x, y in layout.stubs:
        track = dict(where[net])[channel]
        layout.box("metal3", x - STUB / 2, y, x + STUB / 2, track)
        layout.via(3, x, track)
        low, high = reach.get((channel, net), (x, x))
        reach[(channel, net)] = (min(low, x), max(high, x))
    for (channel, net), (low, high) in reach.items():
        track = dict(where[net])[channel]
        if net in spines:
            high = spines[net]
            layout.via(3, high, track)
        layout.box("metal4", low - PAD / 2, track - TRACK / 2, high + PAD / 2, track + TRACK / 2)
    for net, x in spines.items():
        levels = [track for _, track in where[net]]
        layout.box("metal3", x - STUB / 2, min(levels) - PAD / 2, x + STUB / 2, max(levels) + PAD / 2)

    # Port labels on each port's first track
    for net in PORTS:
        if net not in where:
            sys.exit(f"core: port {net} has no track")
        channel, track = where[net][0]
        low, _ = reach[(channel, net)]
        layout.top.add(gdstk.Label(net, (low, track), layer=LABEL[0], texttype=LABEL[1]))
    print(f"core: {len(layout.stubs)} stubs, {sum(len(n) for _, n in layout.channels)} tracks, {len(spines)} spines")


def main():
    layout = Layout()

    # Collect the PCells: each device size, and a tap for each row's length
    keys = sorted({DEVICES[name][:4] for _, names in ROWS for name in names if name} | {("cap", UNIT, UNIT, 1)})
    load_pcells(layout, keys)
    taps = []
    for kind, names in ROWS:
        if kind in ("nmos", "pmos"):
            length = round(sum(layout.cells[DEVICES[n][:4]].bounding_box()[1][0] + GAP for n in names) + 4, 2)
            taps.append(("ptap" if kind == "nmos" else "ntap", length))
    for key in sorted(set(taps)):
        name = f"{key[0]}_{key[1]:g}".replace(".", "p")
        out = PCELLS / f"{name}.gds"
        if not out.exists():
            device = "ptap1" if key[0] == "ptap" else "ntap1"
            height = 0.78 if key[0] == "ptap" else 1.0
            command = ["klayout", "-zz", "-nn", str(KLAYOUT / "tech" / "sg13g2.lyt"), "-r", str(ROOT / "layout" / "pcell.py"),
                       "-rd", f"device={device}", "-rd", f"w={key[1]}e-6", "-rd", f"l={height}e-6", "-rd", "ng=1",
                       "-rd", f"name={name}", "-rd", f"out={out}"]
            run = subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT)}, capture_output=True, text=True)
            if run.returncode or not out.exists():
                sys.exit(f"core: KLayout failed on {name}:\n{run.stdout}{run.stderr}")
            print(f"core: made PCell {name}")
        cell = gdstk.read_gds(str(out)).cells[0]
        layout.library.add(cell)
        layout.cells[key] = cell

    # Place, wire and write
    place(layout)
    wire(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUTPUT))
    (low, high) = layout.top.bounding_box()
    print(f"core: wrote {OUTPUT.relative_to(ROOT)}, {high[0] - low[0]:.1f} x {high[1] - low[1]:.1f} um")


if __name__ == "__main__":
    PCELLS.mkdir(parents=True, exist_ok=True)
    main()
