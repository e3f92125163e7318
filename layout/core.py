# Front core layout

import math
import os
import subprocess
import sys
import tempfile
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
STUB = 0.2          # vertical Metal3 or Metal5 from a terminal to its track
TRACK = 0.2         # horizontal Metal4 track
PITCH = 0.8         # track and spine pitch
TRIM = 2.7          # length of each Cs plate's patch over its summing track, set from Magic's figures
WIDE = 2.4          # spine pitch next to a sensitive net
GAP = 2.0           # from a device's active edge to the next device
CENTRE = 1.2        # half the gap between the two halves of a row
TAP_GAP = 1.5       # from a tap to the devices' active
ROW_GAP = 3.0       # between the bands
TAP_NET = {"nmos": "vssa", "pmos": "vdda"}
# Sensitive nets: their tracks and spines keep a free pitch to their neighbours
SENSITIVE = {"sop", "son", "sep", "sen", "outp", "outn", "cmfb", "xn", "xp"}
# Sensitive spines from the rows outwards: one net of each P and N pair, then cmfb
SPINE_ORDER = ["sop", "sep", "outp", "cmfb"]
# Switch phases and DAC levels, which swing the full VDDA: kept apart from the signals
CLOCKS = set("p1 p1b p2 p2b p1d p1db p2d p2db en1 en2 odp odpb odn odnb odz odzb "
             "edp edpb edn ednb edz edzb otrack otrackb otap otapb etrack etrackb etap etapb".split())

# Devices
# Each entry: name, kind, total width (um), length (um), fingers, nets. A MOS lists
# drain, gate and source (the bulk is the row's tap); a capacitor lists its top plate
# (PLUS) and bottom plate (MINUS). A device drawn in parts is named NAME.1 to NAME.N;
# LVS merges the parts back into one.
OTA = [
    ("tail", "nmos", 32, 0.6, 10, ("tail", "vbn", "vssa")),
    ("sw1", "nmos", 16, 0.6, 2, ("s1", "en1", "tail")),
    ("sw2", "nmos", 16, 0.6, 2, ("s2", "en2", "tail")),
    ("cbn", "nmos", 1.4, 4, 1, ("vbcn", "vbcn", "tail")),
    ("cbp", "pmos", 4.2, 0.5, 1, ("vbcn", "vbp", "vdda")),
    # input pairs: inp1=son, inn1=sop, inp2=sen, inn2=sep at the core level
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
    # neutralization: each input gate to the opposite cascode node, top plate on the gate
    ("neutral1p", "cap", 2.56, 2.56, 1, ("son", "xp")),
    ("neutral1n", "cap", 2.56, 2.56, 1, ("sop", "xn")),
    ("neutral2p", "cap", 2.56, 2.56, 1, ("sen", "xp")),
    ("neutral2n", "cap", 2.56, 2.56, 1, ("sep", "xn")),
    ("refreshap", "cap", 5.75, 5.75, 1, ("aap", "abp")),
    ("refreshan", "cap", 5.75, 5.75, 1, ("aan", "abn")),
    ("c1p", "cap", 4, 4, 1, ("outp", "cmfb")),
    ("c1n", "cap", 4, 4, 1, ("outn", "cmfb")),
    ("refreshbp", "cap", 5.75, 5.75, 1, ("bap", "bbp")),
    ("refreshbn", "cap", 5.75, 5.75, 1, ("ban", "bbn")),
]
# CMFB transmission gates: name, refresh node, gate, gate complement, other side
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
    ("aspn", "nmos", "wan", ("tapp", "taptrack", "csp")), ("aspp", "pmos", "wap", ("tapp", "taptrackb", "csp")),
    ("afpn", "nmos", "wan", ("tapp", "taptrack", "cfp")), ("afpp", "pmos", "wap", ("tapp", "taptrackb", "cfp")),
    ("asnn", "nmos", "wan", ("tapn", "taptrack", "csn")), ("asnp", "pmos", "wap", ("tapn", "taptrackb", "csn")),
    ("afnn", "nmos", "wan", ("tapn", "taptrack", "cfn")), ("afnp", "pmos", "wap", ("tapn", "taptrackb", "cfn")),
]
SLICE_PORTS = ("inp inn sump sumn outp outn vrefp vrefn vcm top topb track trackb hold holdb "
               "dp dpb dn dnb dz dzb csp csn cfp cfn tapp tapn taptrack taptrackb").split()
# Test-tap switches (wan, wap) have the fixed minimum sizes of circuits/mdac.spice
STAGE1 = dict(wsn=4, wsp=8, wln=2, wlp=4, wrn=2, wrp=8, wan=0.5, wap=1)
STAGE2 = dict(wsn=2, wsp=4, wln=2, wlp=4, wrn=1, wrp=2, wan=0.5, wap=1)
# The four slices of core_front: name, widths, nets in the order of SLICE_PORTS
SLICES = [
    ("odd1", STAGE1, "inp inn sop son outp outn vrefp vrefn vcm p1 p1b otrack otrackb p2d p2db "
                     "odp odpb odn odnb odz odzb osp1 osn1 ofp1 ofn1 tapp tapn otap otapb"),
    ("odd2", STAGE1, "inp inn sop son outp outn vrefp vrefn vcm p1 p1b otrack otrackb p2d p2db "
                     "odp odpb odn odnb odz odzb osp2 osn2 ofp2 ofn2 tapp tapn otap otapb"),
    ("even1", STAGE2, "outp outn sep sen outp outn vrefp vrefn vcm p2 p2b etrack etrackb p1d p1db "
                      "edp edpb edn ednb edz edzb esp1 esn1 efp1 efn1 tapp tapn etap etapb"),
    ("even2", STAGE2, "outp outn sep sen outp outn vrefp vrefn vcm p2 p2b etrack etrackb p1d p1db "
                      "edp edpb edn ednb edz edzb esp2 esn2 efp2 efn2 tapp tapn etap etapb"),
]
UNIT = 6  # MDAC unit capacitor, 6 x 6 um
UNIT_PLATES = ("csp", "csn", "cfp", "cfn")


def slice_devices(name, widths, nets):
    """The devices of one MDAC slice with the core's nets; switches over 4 um get two fingers."""
    wiring = dict(zip(SLICE_PORTS, nets.split()))
    found = []
    for device, kind, width, ends in SLICE:
        w = widths[width]
        found.append((f"{name}.{device}", kind, w, 0.6 if kind == "nmos" else 0.5, 1 if w <= 4 else 2,
                      tuple(wiring[end] for end in ends)))
    for plate, top in (("csp", "sump"), ("cfp", "sump"), ("csn", "sumn"), ("cfn", "sumn")):
        found.append((f"{name}.{plate}", "cap", UNIT, UNIT, 1, (wiring[top], wiring[plate])))
    return found


WHOLE = {entry[0]: entry[1:] for entry in OTA}
for entry in SLICES:
    WHOLE.update({device[0]: device[1:] for device in slice_devices(*entry)})


# Parts drawn as one finger: each input quarter is then one narrow 8 um finger, which
# keeps the input row, and with it the summing nodes' tracks, short
ONE_FINGER = {"i1p", "i1n", "i2p", "i2n"}


def part(name):
    """A device, NAME, or part K of N equal parts of it, NAME.K/N, with fingers near 4 um."""
    if "/" not in name:
        return WHOLE[name]
    base, count = name.rsplit("/", 1)
    device = base.rsplit(".", 1)[0]
    kind, w, l, _, nets = WHOLE[device]
    w /= int(count)
    return kind, w, l, 1 if device in ONE_FINGER else max(1, round(w / 4)), nets


def parts(name, count):
    return [f"{name}.{k}/{count}" for k in range(1, count + 1)]


# Rows: left half from the centre out, and the right half as the mirror image with
# the P-side devices swapped for their N-side partners
def pair_swap(pairs):
    swap = {}
    for p, n in pairs:
        swap[p], swap[n] = n, p
    return swap


SWAP = pair_swap([("i1p", "i1n"), ("i2p", "i2n"), ("cnp", "cnn"), ("cpp", "cpn"), ("ldp", "ldn"),
                  ("refreshap", "refreshan"), ("c1p", "c1n"), ("refreshbp", "refreshbn"),
                  ("neutral1n", "neutral1p"), ("neutral2n", "neutral2p"), ("sw1", "sw2")]
                 + [(g[0] + k, h[0] + k) for g, h in zip(GATES[0::2], GATES[1::2]) for k in "np"]
                 + [(f"{s}.{p}", f"{s}.{n}") for s, *_ in SLICES
                    for p, n in (("rpn", "rnn"), ("rpp", "rnp"), ("tspn", "tsnn"), ("tspp", "tsnp"), ("tfpn", "tfnn"),
                                 ("tfpp", "tfnp"), ("hpn", "hnn"), ("hpp", "hnp"), ("pppn", "pnnn"), ("pppp", "pnnp"),
                                 ("npnn", "nnpn"), ("npnp", "nnpp"), ("csp", "csn"), ("cfp", "cfn"),
                                 ("aspn", "asnn"), ("aspp", "asnp"), ("afpn", "afnn"), ("afpp", "afnp"))])


def swap_part(name):
    """The partner of a part: the same part number of the partner device."""
    if "/" in name:
        base, count = name.rsplit("/", 1)
        device, number = base.rsplit(".", 1)
        return f"{SWAP.get(device, device)}.{number}/{count}"
    return SWAP.get(name, name)


def row(kind, left):
    """A row: its kind, its left half from the centre out, and the right half."""
    return kind, left, [swap_part(name) if name else None for name in left]


def quarters(*names):
    return {name: parts(name, 4) for name in names}


# Input pairs in quarters: each device's four parts sum to the row's centre
Q = quarters("i1p", "i1n", "i2p", "i2n")
INPUTS = [Q["i1p"][0], Q["i2p"][0], Q["i1n"][1], Q["i2n"][1], Q["i2n"][2], Q["i1n"][2], Q["i2p"][3], Q["i1p"][3]]
# Loads in quarters, the same way
L = quarters("ldp", "ldn")
LOADS = [L["ldp"][0], L["ldn"][1], L["ldn"][2], L["ldp"][3]]
SLICE_N = ["tspn", "tfpn", "hpn", "pppn", "npnn", "aspn", "afpn"]
SLICE_P = ["tspp", "tfpp", "hpp", "pppp", "npnp", "aspp", "afpp"]


def slice_row(kind, first, second):
    devices = SLICE_N if kind == "nmos" else SLICE_P
    zz = "zzn" if kind == "nmos" else "zzp"
    return row(kind, [f"{first}.{zz}.1/2"] + [f"{first}.{d}" for d in devices]
               + [f"{second}.{zz}.1/2"] + [f"{second}.{d}" for d in devices])


def reset_row(kind):
    device = "rpn" if kind == "nmos" else "rpp"
    return row(kind, [f"{s}.{device}" for s, *_ in SLICES])


def cap_rows(first, second):
    """One stage's unit array, 2 x 4 in a ring of dummies, as two bands of two rows.

    Each plate kind's two units are point-symmetric about the array's centre, so Cs
    and Cf of both sides share one centroid, and the array is also the mirror image
    of itself with P and N swapped.
    """
    inner = [[f"{first}.cfn", f"{first}.csp"], [f"{second}.cfp", f"{second}.csn"]]
    return [(row("cap", [None, None, None]), row("cap", [inner[0][0], inner[0][1], None])),
            (row("cap", [inner[1][0], inner[1][1], None]), row("cap", [None, None, None]))]


# Bands, bottom to top: a row, its channel, and a row drawn upside down above it
BANDS = [
    (row("nmos", [g[0] + "n" for g in GATES[0::2]]), row("pmos", [g[0] + "p" for g in GATES[0::2]])),
    (row("cap", ["c1p", "refreshap", "refreshbp"]), row("pmos", LOADS + ["cbp.1/2"])),
    (row("pmos", ["cpp"]), row("nmos", ["cnp"])),
    (row("nmos", ["tail.1/2", "sw1", "cbn.1/2"]), row("nmos", INPUTS)),
    # Neutralization: the summing nodes' spines pass here anyway, so only the cascode
    # nodes' tracks cross the cell. sop and sep have their spines on the left.
    (row("cap", ["neutral1n"]), row("cap", ["neutral2n"])),
    (reset_row("nmos"), reset_row("pmos")),
    *cap_rows("odd1", "odd2"),
    (slice_row("nmos", "odd1", "odd2"), slice_row("pmos", "odd1", "odd2")),
    *cap_rows("even1", "even2"),
    (slice_row("nmos", "even1", "even2"), slice_row("pmos", "even1", "even2")),
]

PORTS = ("inp inn outp outn vrefp vrefn vcm p1 p1b p2 p2b p1d p1db p2d p2db en1 en2 "
         "otrack otrackb otap otapb etrack etrackb etap etapb tapp tapn "
         "odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda vssa").split()
# Inner nets that the gain bench probes: stage 2's bottom plates, which store stage 1's residue
PROBES = "esp1 esn1 efp1 efn1 esp2 esn2 efp2 efn2".split()


# Kit PCells
def run_pcell(device, params, name):
    """Run KLayout on one PCell, unless its GDS is there already."""
    out = PCELLS / f"{name}.gds"
    if not out.exists():
        command = ["klayout", "-zz", "-nn", str(KLAYOUT / "tech" / "sg13g2.lyt"), "-r", str(ROOT / "layout" / "pcell.py"),
                   "-rd", f"device={device}", *[arg for key, value in params.items() for arg in ("-rd", f"{key}={value}")],
                   "-rd", f"name={name}", "-rd", f"out={out}"]
        # Give KLayout a temporary folder of its own: the kit's PCell library writes each
        # preprocessed module under one fixed name there and removes it after loading, so
        # two runs that share the folder, from this build or another, clash.
        with tempfile.TemporaryDirectory(prefix="napel-pcell-") as scratch:
            run = subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT), "TMPDIR": scratch},
                                 capture_output=True, text=True)
        if run.returncode or not out.exists():
            sys.exit(f"core: KLayout failed on {name}:\n{run.stdout}{run.stderr}")
        print(f"core: made PCell {name}")
    return out


def device_pcell(key):
    kind, w, l, ng = key
    name = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    device = {"nmos": "nmosHV", "pmos": "pmosHV", "cap": "cmim"}[kind]
    return run_pcell(device, {"w": f"{w:.4g}e-6", "l": f"{l:.4g}e-6", "ng": ng}, name)


def tap_pcell(key):
    kind, length = key
    name = f"{kind}_{length:g}".replace(".", "p")
    height = 0.78 if kind == "ptap" else 1.0
    return run_pcell("ptap1" if kind == "ptap" else "ntap1", {"w": f"{length:.4g}e-6", "l": f"{height}e-6", "ng": 1}, name)


class Frame:
    """Place local coordinates: x0 + sx * u, y0 + sy * v."""

    def __init__(self, x0, y0, sx=1, sy=1):
        self.x0, self.y0, self.sx, self.sy = x0, y0, sx, sy

    def point(self, u, v):
        return self.x0 + self.sx * u, self.y0 + self.sy * v

    def reference(self, cell):
        rotation = math.pi if self.sx < 0 else 0
        reflect = (self.sx < 0) != (self.sy < 0)
        return gdstk.Reference(cell, (self.x0, self.y0), rotation=rotation, x_reflection=reflect)


class Layout:
    """The top cell, its PCells, and the terminals that wait for their tracks."""

    def __init__(self):
        self.library = gdstk.Library("napel", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("core_front")
        self.cells = {}
        self.stubs = []     # (channel, net, x, y, metal): a stub from (x, y) to the net's track
        self.channels = []  # [(net, y of its track)] for each channel
        self.unit_channels = {}  # {channel: {bottom plate: (top plate, "cs" or "cf")}} for the MDAC units

    def box(self, layer, x0, y0, x1, y1, frame=None):
        if frame:
            (x0, y0), (x1, y1) = frame.point(x0, y0), frame.point(x1, y1)
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer]))

    def square(self, layer, x, y, size, frame=None):
        if frame:
            x, y = frame.point(x, y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y, frame=None):
        """A via from Metal<lower> to the metal above, with pads on both."""
        if frame:
            x, y = frame.point(x, y)
        metals = ["metal1", "metal2", "metal3", "metal4", "metal5"]
        self.square(f"via{lower}", x, y, VIA)
        for metal in (metals[lower - 1], metals[lower]):
            self.square(metal, x, y, PAD)

    def via_on_track(self, metal, x, y):
        """A via from a Metal4 track to Metal3 or Metal5, with a pad on that side only.

        A Metal4 pad would stand out of the track and leave notches between two
        stubs of the same net.
        """
        self.square("via3" if metal == 3 else "via4", x, y, VIA)
        self.square(f"metal{metal}", x, y, PAD)

    def stub(self, channel, net, u, v, frame, flipped=None):
        """A terminal at (u, v): Metal3 from an upright row, Metal5 from a row upside down."""
        metal = 5 if (frame.sy < 0 if flipped is None else flipped) else 3
        if metal == 5:
            self.via(3, u, v, frame)
            self.via(4, u, v, frame)
        self.stubs.append((channel, net, *frame.point(u, v), metal))

    def read(self, key, path):
        cell = gdstk.read_gds(str(path)).cells[0]
        self.library.add(cell)
        self.cells[key] = cell


def shapes(cell, layer):
    """Bounding boxes of a PCell's shapes on one layer, sorted by x."""
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYER[layer] and polygon.datatype == 0]
    return sorted(boxes, key=lambda box: box[0][0])


def active(cell):
    return max(shapes(cell, "activ"), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))


# Devices
def mos_size(layout, key):
    """(width of the drawn device to its gate stub, height to its gate bar) in local um."""
    box = active(layout.cells[key])
    return box[1][0] + 0.8, box[1][1] + 0.85


def mos(layout, channel, key, nets, frame):
    """Draw one transistor in its frame, local origin at its active's lower left.

    The PCell's drain and source stripes alternate; even stripes are the drain.
    Each terminal's stripes join on a Metal2 strap, and its stub leaves from the
    first stripe. The gates join on a poly bar beyond the active with Metal1 over it,
    and the gate's stub leaves beside the device.
    """
    kind, w, l, ng = key
    cell = layout.cells[key]
    layout.top.add(frame.reference(cell))
    stripes = [(box[0][0] + box[1][0]) / 2 for box in shapes(cell, "metal1")]
    fingers = shapes(cell, "poly")
    right, height = active(cell)[1]
    drain, gate, source = nets

    # Source and drain straps
    for parity, net in ((0, drain), (1, source)):
        level = height * (0.75 if parity == 0 else 0.25) if ng > 1 else height / 2
        own = stripes[parity::2]
        for stripe in own:
            layout.box("metal1", stripe - 0.15, level - PAD / 2, stripe + 0.15, level + PAD / 2, frame)
            layout.square("via1", stripe, level, VIA, frame)
        layout.box("metal2", own[0] - PAD / 2, level - PAD / 2, own[-1] + PAD / 2, level + PAD / 2, frame)
        layout.via(2, own[0], level, frame)
        layout.stub(channel, net, own[0], level, frame)

    # Gate bar, its contacts and its stub
    bar = height + 0.40
    layout.box("poly", fingers[0][0][0], height + 0.18, fingers[-1][1][0], height + 0.62, frame)
    for finger in fingers:
        layout.square("cont", (finger[0][0] + finger[1][0]) / 2, bar, 0.16, frame)
    side = right + 0.6
    layout.box("metal1", (fingers[0][0][0] + fingers[0][1][0]) / 2 - 0.2, bar - 0.15, side + 0.2, bar + 0.15, frame)
    layout.via(1, side, bar, frame)
    layout.via(2, side, bar, frame)
    layout.stub(channel, gate, side, bar, frame)

    # Implant over the PMOS gate bar
    if kind == "pmos":
        layout.box("psd", -0.18, -0.4, right + 0.18, height + 0.85, frame)


def capacitor(layout, channel, key, nets, frame):
    """Draw one MIM unit in its frame, local origin at the MIM's lower left.

    The top plate leaves on a TopMetal1 tab at the upper right and drops through
    TopVia1 to a Metal5 pad; the bottom plate leaves on a Metal5 tab at the upper left.
    Both reach their stubs through Via4 and Via3.
    """
    a = key[1]
    layout.top.add(frame.reference(layout.cells[key]))
    top, bottom = nets

    # Bottom plate tab
    # Move it onto the plate's margin on a small unit, where it would meet the top plate's pad
    left = 0.5 if a >= 4 else -0.1
    layout.box("metal5", left - 0.5, a + 0.5, left + 0.5, a + 2.2, frame)
    layout.via(4, left, a + 1.7, frame)
    layout.via(3, left, a + 1.7, frame)
    layout.stub(channel, bottom, left, a + 1.7, frame)

    # Top plate tab
    middle = a - 1.3
    layout.box("topmetal1", middle - 0.82, a - 1.0, middle + 0.82, a + 3.6, frame)
    layout.square("topvia1", middle, a + 2.8, 0.42, frame)
    layout.box("metal5", middle - 0.5, a + 1.6, middle + 0.5, a + 3.3, frame)
    layout.via(4, middle, a + 1.9, frame)
    layout.via(3, middle, a + 1.9, frame)
    layout.stub(channel, top, middle, a + 1.9, frame)


# Rows
def key_of(name):
    if name is None:
        return ("cap", UNIT, UNIT, 1)
    kind, w, l, ng, _ = part(name)
    return (kind, w, l, ng)


def nets_of(name):
    return ("vssa", "vssa") if name is None else part(name)[4]


def size_of(layout, kind, name):
    """(width, height) of one device of a row, in local um from its origin."""
    key = key_of(name)
    if kind == "cap":
        return key[1] + 1.2, key[1] + 3.6
    return mos_size(layout, key)


def half_width(layout, kind, left):
    step = GAP - 0.8 if kind != "cap" else 2.0
    return CENTRE + sum(size_of(layout, kind, name)[0] + step for name in left)


def draw_row(layout, channel, kind, left, right, base, flipped):
    """Draw a row whose device edge nearest the channel lies at base; return its far edge.

    A row below its channel stands upright and has its tap below the devices; a row
    above its channel is drawn upside down, with its tap above.
    """
    sy = -1 if flipped else 1
    heights = [size_of(layout, kind, name)[1] for name in left + right]
    step = GAP - 0.8 if kind != "cap" else 2.0
    far = base - sy * max(heights)
    if kind == "cap":
        margin = 0.6
    else:
        margin = TAP_GAP
    for side, names in ((-1, left), (1, right)):
        x = CENTRE
        for name in names:
            width, height = size_of(layout, kind, name)
            # The device's local origin sits so that its channel edge is at base
            origin_v = base - sy * height
            if kind == "cap":
                capacitor(layout, channel, key_of(name), nets_of(name), Frame(side * (x + 0.6), origin_v, side, sy))
            else:
                mos(layout, channel, key_of(name), nets_of(name), Frame(side * x, origin_v, side, sy))
            x += width + step
    if kind == "cap":
        return far - sy * margin
    span = half_width(layout, kind, left) + 1.0
    # Tap along the whole row, wired at its left end
    tap_y = far - sy * margin
    kind_tap = "ptap" if kind == "nmos" else "ntap"
    length = round(2 * span, 2)
    height = 0.78 if kind == "nmos" else 1.0
    low = tap_y - height if not flipped else tap_y
    layout.top.add(gdstk.Reference(layout.cells[(kind_tap, length)], (-span, low)))
    layout.via(1, -span + 1.0, low + height / 2)
    layout.via(2, -span + 1.0, low + height / 2)
    layout.stub(channel, "vssa" if kind == "nmos" else "vdda", -span + 1.0, low + height / 2, Frame(0, 0), flipped)
    edge = low if not flipped else low + height
    # Thick oxide over the devices, and the well over a PMOS row and its tap
    inner, outer = sorted((base + sy * 0.4, far - sy * 0.8))
    layout.box("thickox", -span - 0.8, inner, span + 0.8, outer)
    if kind == "pmos":
        inner, outer = sorted((base + sy * 0.6, edge - sy * 0.8))
        layout.box("nwell", -span - 0.8, inner, span + 0.8, outer)
    return edge


def tap_keys(layout):
    keys = set()
    for band in BANDS:
        for kind, left, _ in band:
            if kind != "cap":
                keys.add(("ptap" if kind == "nmos" else "ntap", round(2 * (half_width(layout, kind, left) + 1.0), 2)))
    return sorted(keys)


def place(layout):
    """Place the bands bottom up: a row, its channel of tracks, and a row upside down."""
    y = 0.0
    for channel, (lower, upper) in enumerate(BANDS):
        first = len(layout.stubs)
        kind, left, right = lower
        heights = [size_of(layout, kind, name)[1] for name in left + right]
        reach = max(heights) + (TAP_GAP + 0.78 + 0.2 if kind != "cap" else 0.6)
        base = y + reach
        draw_row(layout, channel, kind, left, right, base, flipped=False)
        # Count the channel's tracks from both rows' nets before drawing the upper row
        nets = [net for name in left + right for net in nets_of(name)]
        nets += [net for name in upper[1] + upper[2] for net in nets_of(name)]
        nets += [TAP_NET[row_kind] for row_kind in (kind, upper[0]) if row_kind in TAP_NET]
        order = list(dict.fromkeys(nets))
        # Give each P-side net's partner the next track, below it in every other
        # channel, so that both see the same neighbours over the cell
        paired = []
        for net in order:
            for one in (net, PARTNER.get(net))[::1 if channel % 2 else -1]:
                if one in order and one not in paired:
                    paired.append(one)
        order = paired
        # The lower row's phases, its supply as a shield, the signals, the upper row's
        # supply and its phases. Each transmission gate's NMOS and PMOS halves then see
        # the same crossings between their phase stubs and the signal tracks.
        below = {net for name in left + right for net in nets_of(name)}
        above = {net for name in upper[1] + upper[2] for net in nets_of(name)}
        supplies = [TAP_NET.get(kind), TAP_NET.get(upper[0])]
        supplies[0:1] = [supplies[0]] + [n for n in order if n in TAP_NET.values() and n not in supplies]
        groups = [[n for n in order if n in CLOCKS and n in below], supplies[:-1],
                  [n for n in order if n not in CLOCKS and n not in TAP_NET.values()],
                  supplies[1:], [n for n in order if n in CLOCKS and n in above and n not in below]]
        # Unit channels: the summing nodes by the units' row, then VSSA, then the plates
        units = [name for name in left + right + upper[1] + upper[2] if name and name.rsplit(".", 1)[-1] in UNIT_PLATES]
        if units:
            sums = {part(name)[4][0] for name in units}
            plates = {part(name)[4][1] for name in units}
            groups = [[n for n in order if n in sums], ["vssa"], [n for n in order if n in plates]]
            if units[0] in upper[1] + upper[2]:
                groups.reverse()
            layout.unit_channels[channel] = {part(name)[4][1]: (part(name)[4][0], name.rsplit(".", 1)[-1][:2])
                                             for name in units}
        groups = [[n for n in group if n] for group in groups]
        seen = set()
        groups = [[n for n in group if not (n in seen or seen.add(n))] for group in groups]
        tracks, level = [], base + 1.2
        for group in groups:
            for net in group:
                if net in SENSITIVE:
                    level += PITCH
                tracks.append((net, level))
                level += PITCH * (2 if net in SENSITIVE else 1)
            level += PITCH
        layout.channels.append(tracks)
        upper_base = level + 0.4
        y = draw_row(layout, channel, upper[0], upper[1], upper[2], upper_base, flipped=True) + ROW_GAP
        if not {net for _, net, *_ in layout.stubs[first:]} <= set(order):
            sys.exit(f"core: band {channel} has a stub with no track")


def partners():
    """Each P-side net and its N-side partner, both ways, from the mirrored rows."""
    found = {}
    for band in BANDS:
        for _, left, right in band:
            for one, other in zip(left, right):
                for net, mirror in zip(nets_of(one), nets_of(other)):
                    if net != mirror and net not in CLOCKS:
                        for one, two in ((net, mirror), (mirror, net)):
                            if found.setdefault(one, two) != two:
                                sys.exit(f"core: {one} mirrors both {found[one]} and {two}")
    return found


PARTNER = partners()


def spine_places(layout, where):
    """Place the spines, each as near the rows as the bands that it passes allow.

    A spine stands at the mirror place of its partner's, or of itself for a shared
    net, so that both sides see the same wiring. Two spines whose spans overlap
    keep a pitch, a wide one next to a sensitive net. The sensitive nets come
    nearest, each followed by a supply spine as a shield, then the quiet nets, then
    the other supplies, then the switch phases.
    """
    reach = [0.0] * len(layout.channels)
    for channel, _, x, _, _ in layout.stubs:
        reach[channel] = max(reach[channel], abs(x) + 1.0)
    spread = sorted((net for net, places in where.items() if len(places) > 1),
                    key=lambda n: (n in CLOCKS, n in TAP_NET.values(), n not in SENSITIVE, n))
    # Shield each sensitive spine from the next with a supply spine
    sensitive = [n for n in SPINE_ORDER if n in spread]
    shields = [n for n in ("vssa", "vdda", "vcm") if n in spread]
    first = [n for pair in zip(sensitive, shields + [None] * len(sensitive)) for n in pair if n]
    spread = first + [n for n in spread if n not in first]
    spines, placed = {}, []
    for net in spread:
        if net in spines:
            continue
        channels = [channel for channel, _ in where[net]]
        low, high = min(level for _, level in where[net]) - 1.0, max(level for _, level in where[net]) + 1.0
        x = max(reach[min(channels):max(channels) + 1]) + 1.0
        while any(low < top and bottom < high and abs(x - other) < (WIDE if net in SENSITIVE or name in SENSITIVE else PITCH)
                  for other, bottom, top, name in placed):
            x += 0.1
        x = round(x, 2)
        placed.append((x, low, high, net))
        mirror = PARTNER.get(net, net)
        left = net if mirror == net or sum(s[2] for s in layout.stubs if s[1] == net) < 0 else mirror
        right = mirror if left == net else net
        spines.setdefault(left, []).append(-x)
        spines.setdefault(right, []).append(x)
    return spines


def wire(layout):
    """Run each stub to its track, and join a net's tracks in several channels by spines."""
    where = {}
    for channel, tracks in enumerate(layout.channels):
        for net, level in tracks:
            where.setdefault(net, []).append((channel, level))
    spines = spine_places(layout, where)
    reach = {}
    for channel, net, x, y, metal in layout.stubs:
        track = dict(where[net])[channel]
        layout.box(f"metal{metal}", x - STUB / 2, y, x + STUB / 2, track)
        # Widen each Cs plate's stub over its own summing track. Without it each summing
        # node couples about 0.13 fF more to the other side's Cs plate than to its Cf
        # plate, most likely where that Cs stub passes the node's Cf unit; this overlap,
        # the same on every side, makes up the difference (doc/core.md).
        top, plate = layout.unit_channels.get(channel, {}).get(net, (None, None))
        if plate == "cs":
            level = dict(where[top])[channel]
            layout.box(f"metal{metal}", x - TRIM / 2, level - 0.3, x + TRIM / 2, level + 0.3)
        layout.via_on_track(metal, x, track)
        low, high = reach.get((channel, net), (x, x))
        reach[(channel, net)] = (min(low, x), max(high, x))
    # Run each summing track past every plate stub of its unit channel, so that it
    # crosses each side's Cs and Cf stubs once, and the VSSA shield past both tracks
    for channel, plates in layout.unit_channels.items():
        span = max(abs(x) for stub_channel, net, x, _, _ in layout.stubs if stub_channel == channel and net in plates) + 0.6
        sums = [net for net, _ in layout.channels[channel] if net not in plates and net != "vssa"]
        for net in sums:
            low, high = reach[(channel, net)]
            reach[(channel, net)] = (min(low, -span), max(high, span))
        low, high = reach[(channel, "vssa")]
        reach[(channel, "vssa")] = (min([low] + [reach[(channel, net)][0] - 1.0 for net in sums]),
                                    max([high] + [reach[(channel, net)][1] + 1.0 for net in sums]))
    for (channel, net), (low, high) in reach.items():
        track = dict(where[net])[channel]
        for x in spines.get(net, []):
            low, high = min(low, x), max(high, x)
            layout.via_on_track(3, x, track)
        # Keep a lone stub's track over the minimum area
        high = max(high, low + 0.4)
        layout.box("metal4", low - PAD / 2, track - TRACK / 2, high + PAD / 2, track + TRACK / 2)
    for net, places in spines.items():
        levels = [track for _, track in where[net]]
        for x in places:
            layout.box("metal3", x - STUB / 2, min(levels) - PAD / 2, x + STUB / 2, max(levels) + PAD / 2)

    # Port and probe labels on each net's first track
    for net in PORTS + PROBES:
        if net not in where:
            sys.exit(f"core: net {net} has no track")
        channel, track = where[net][0]
        low, _ = reach[(channel, net)]
        layout.top.add(gdstk.Label(net, (low, track), layer=LABEL[0], texttype=LABEL[1]))
    print(f"core: {len(layout.stubs)} stubs, {sum(map(len, layout.channels))} tracks, {sum(map(len, spines.values()))} spines")


def main():
    PCELLS.mkdir(parents=True, exist_ok=True)
    layout = Layout()

    # Make the device PCells, then the taps, whose lengths follow the rows
    # Run KLayout one PCell at a time
    keys = sorted({key_of(name) for band in BANDS for _, left, right in band for name in left + right})
    for key in keys:
        layout.read(key, device_pcell(key))
    taps = tap_keys(layout)
    for key in taps:
        layout.read(key, tap_pcell(key))

    # Place, wire and write
    place(layout)
    wire(layout)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(str(OUTPUT))
    low, high = layout.top.bounding_box()
    print(f"core: wrote {OUTPUT.relative_to(ROOT)}, {high[0] - low[0]:.1f} x {high[1] - low[1]:.1f} um")


if __name__ == "__main__":
    main()
