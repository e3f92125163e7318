"""Phase net loads

Counts the gates, junctions and wire on every global phase net of the analog top
from the netlists, and prices them with unit capacitances that one ngspice run of
the kit's models measures at tt. Prints a Markdown report.

Usage: python3 scripts/phase_loads.py [EXTRACTED_CELLS] > runs/phase_loads.md
EXTRACTED_CELLS is a cells.spice of a converter run, from which the wire of the
drawn front pair on its phase ports is read; without it that wire is left out.
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "napel"
FILES = ["napel", "core", "core_front", "mdac", "ota", "bias", "ladder", "ladder_start",
         "phase_generator", "up_shifter", "up_shifter_dac", "up_shifter_static", "track_gate",
         "tap_select", "strobe", "comparator", "down_shifter", "dac_decode", "flash"]
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
NETS = ["p1h", "p1hb", "p2h", "p2hb", "p1dh", "p1dhb", "p2dh", "p2dhb", "en1", "en2"] + [
    f"{kind}{k}{side}" for k in range(1, 7) for kind in ("tr", "tt") for side in ("h", "hb")]
DAC_NETS = [f"d{level}{k}{side}" for k in range(1, 7) for level in ("p", "n", "z") for side in ("h", "hb")]
STATIC_NETS = [f"tapen{k}{side}" for k in range(1, 7) for side in ("h", "hb")] + ["signh", "signhb"]

SUPPLIES = {"sg13_hv_nmos": 3.3, "sg13_hv_pmos": 3.3, "sg13_lv_nmos": 1.2, "sg13_lv_pmos": 1.2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text, params):
    """Evaluate a SPICE value or a braced expression with the given parameters."""
    text = text.strip()
    if text.startswith("{"):
        expression = text[1:-1]
        expression = re.sub(r"(\d+(?:\.\d*)?(?:e-?\d+)?)([fpnumk])(?![a-z])",
                            lambda m: f"({m.group(1)}*{SCALE[m.group(2)]})", expression)
        return float(eval(expression, {"sqrt": math.sqrt}, dict(params)))
    match = re.fullmatch(r"([-+\d.e]+)([fpnumk]?)\w*", text, re.I)
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def read_netlists():
    """Return each subcircuit as (ports, default parameters, element lines)."""
    circuits = {}
    for name in FILES:
        path = os.path.join(ROOT, "circuits", name + ".spice")
        text = open(path).read().replace("\n+", " ")
        current = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                plain = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                defaults = {}
                for w in words[2:]:
                    if "=" in w:
                        k, v = w.split("=", 1)
                        defaults[k] = number(v, {})
                current = words[1]
                circuits[current] = (plain, defaults, [])
            elif key == ".ends":
                current = None
            elif current and key.startswith("x"):
                circuits[current][2].append(words)
    return circuits


def flatten(circuits, name, mapping, params, path, out):
    """Append (path, model, nets, sizes) of every MOSFET and cparasitic below name."""
    ports, defaults, elements = circuits[name]
    local = dict(defaults)
    local.update(params)
    for words in elements:
        nodes = [w for w in words[1:] if "=" not in w]
        assigns = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        model = nodes[-1]
        nets = [mapping.get(n, f"{path}{words[0]}.{n}" if False else f"{path}{n}") for n in nodes[:-1]]
        if model in DEVICES:
            sizes = {k: number(v, local) for k, v in assigns.items() if k in ("w", "l", "as", "ad", "ps", "pd")}
            out.append((path + words[0], model, nets, sizes))
        elif model == "cparasitic":
            out.append((path + words[0], model, nets, {"c": number(assigns["c"], local)}))
        elif model in circuits:
            child_ports = circuits[model][0]
            child_map = dict(zip(child_ports, nets))
            child_params = {k: number(v, local) for k, v in assigns.items()}
            flatten(circuits, model, child_map, child_params, path + words[0] + ".", out)


def unit_capacitances():
    """Measure gate and junction charge per unit size of each device type at tt."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["Unit capacitances",
             f".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             f".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"]
    probes = []
    for model, supply in SUPPLIES.items():
        short = model.split("_", 1)[1]
        low = 0.6e-6 if model == "sg13_hv_nmos" else 0.5e-6 if model == "sg13_hv_pmos" else 0.13e-6
        body = "0" if "nmos" in model else f"s{short}"
        lines.append(f"vs{short} s{short} 0 {supply}")
        # Swing each gate over the full supply with its drain and source at the off rail
        for tag, length in (("a", low), ("b", 4 * low)):
            rail = "0" if "nmos" in model else f"s{short}"
            start, end = (0, supply) if "nmos" in model else (supply, 0)
            lines += [f"vg{short}{tag} g{short}{tag} 0 pwl(0 {start} 1n {end})",
                      f"x{short}{tag} {rail} g{short}{tag} {rail} {body} {model} w=10u l={length} "
                      "as=0 ad=0 ps=0 pd=0"]
            probes.append((f"gate_{short}_{tag}", f"vg{short}{tag}", supply))
        # Swing each drain with the device off, for area and perimeter
        for tag, (area, perim) in (("c", (10e-12, 0)), ("d", (10e-12, 20e-6))):
            rail = "0" if "nmos" in model else f"s{short}"
            start, end = (0, supply) if "nmos" in model else (supply, 0)
            lines += [f"vd{short}{tag} d{short}{tag} 0 pwl(0 {start} 1n {end})",
                      f"x{short}{tag} d{short}{tag} {rail} {rail} {body} {model} w=1u l={low} "
                      f"as={area} ad={area} ps={perim} pd={perim}"]
            probes.append((f"drain_{short}_{tag}", f"vd{short}{tag}", supply))
    lines += [".tran 1p 1.2n", ".control", "set num_threads=1", "run"]
    for name, source, _ in probes:
        lines += [f"let q = integ(i({source}))", "let last = q[length(q) - 1]", f"echo {name} $&last"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = os.path.join(folder, "units.sp")
        open(deck, "w").write("\n".join(lines) + "\n")
        spiceinit = os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        if os.path.exists(spiceinit):
            open(os.path.join(folder, ".spiceinit"), "w").write(open(spiceinit).read())
        env = dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=600)
    charge = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].startswith(("gate_", "drain_")):
            charge[words[0]] = abs(float(words[1]))
    units = {}
    for model, supply in SUPPLIES.items():
        short = model.split("_", 1)[1]
        low = 0.6 if model == "sg13_hv_nmos" else 0.5 if model == "sg13_hv_pmos" else 0.13
        ca = charge[f"gate_{short}_a"] / supply
        cb = charge[f"gate_{short}_b"] / supply
        per_area = (cb - ca) / (10 * 3 * low)           # F per um2 of channel
        per_width = (ca - per_area * 10 * low) / 10     # F per um of overlap and fringe
        ja = charge[f"drain_{short}_c"] / supply / 10    # F per um2 of junction
        jp = (charge[f"drain_{short}_d"] / supply - ja * 10) / 20  # F per um of perimeter
        units[model] = (per_area, per_width, ja, jp)
    return units


def wires_from_extraction(path):
    """Sum the extracted capacitance of the drawn front pair on each of its ports."""
    totals = defaultdict(float)
    inside = False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1] == "core_front":
            ports = words[2:]
            inside = True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0].startswith("Cw"):
            for net in words[1:3]:
                if net in ports:
                    totals[net] += number(words[3], {})
    return totals


def main():
    print("phase_loads: reading the netlists", file=sys.stderr)
    circuits = read_netlists()
    ports = circuits[TOP][0]
    elements = []
    flatten(circuits, TOP, {p: p for p in ports}, {}, "", elements)
    print("phase_loads: measuring unit capacitances at tt", file=sys.stderr)
    units = unit_capacitances()
    extracted = wires_from_extraction(sys.argv[1]) if len(sys.argv) > 1 else {}
    front_map = {}
    for words in circuits[TOP][2]:
        if words[0] == "xcore1":
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            front_map = dict(zip(circuits["core_front"][0], nodes))

    gates = defaultdict(float)
    gate_um = defaultdict(float)
    outside = defaultdict(float)
    beyond = defaultdict(float)
    drawn = defaultdict(float)
    junctions = defaultdict(float)
    wires = defaultdict(float)
    for name, model, nets, sizes in elements:
        if model == "cparasitic":
            if nets[1] in ("vssa", "vssd"):
                wires[nets[0]] += sizes["c"]
            continue
        drain, gate, source, _ = nets
        per_area, per_width, ja, jp = units[model]
        w, l = sizes["w"] * 1e6, sizes["l"] * 1e6
        gates[gate] += per_area * w * l + per_width * w
        if not name.startswith("xtg"):
            outside[gate] += per_area * w * l + per_width * w
        if not name.startswith(("xcore1.", "xtg1.", "xtg2.")):
            beyond[gate] += per_area * w * l + per_width * w
        gate_um[gate] += w
        for net, area, perim in ((drain, sizes.get("ad", 0), sizes.get("pd", 0)),
                                 (source, sizes.get("as", 0), sizes.get("ps", 0))):
            junctions[net] += ja * area * 1e12 + jp * perim * 1e6
    for port, value in extracted.items():
        if port in front_map:
            drawn[front_map[port]] += value

    print("# Phase net loads\n")
    print("This file is generated by scripts/phase_loads.py"
          + (f" with the front pair's extraction from {sys.argv[1].replace(ROOT + '/', '')}" if extracted else "")
          + ". Do not edit it.\n")
    print("The script flattens the analog top (circuits/napel.spice) from the schematics and adds, on each "
          "net, the gate capacitance of every device whose gate it drives, the junction capacitance of every "
          "drain and source on it, and the wire elements (cparasitic) on it. The drawn front pair adds the "
          "capacitance that its extraction gives on its phase ports, to anything; its devices are counted "
          "from the schematic. Each gate is priced as its charge over a full swing of its supply with source "
          "and drain at the off rail, and each junction as its charge over a full swing with the device off, "
          "per um2 and per um, from one ngspice run of the kit's models at tt (27 C).\n")
    print("| Device | Gate, fF/um2 | Gate edge, fF/um | Junction, fF/um2 | Junction edge, fF/um |")
    print("|---|---|---|---|---|")
    for model, (a, b, c, d) in units.items():
        print(f"| {model} | {a * 1e15:.2f} | {b * 1e15:.3f} | {c * 1e15:.3f} | {d * 1e15:.3f} |")
    def table(title, nets, note=""):
        print(f"\n## {title}\n")
        if note:
            print(note + "\n")
        print("| Net | Gate width, um | Gates, fF | Junctions, fF | Wire, fF | Drawn wire, fF "
              "| Total, fF | Bench load, fF | Beyond the front pair, fF |")
        print("|---|---|---|---|---|---|---|---|---|")
        for net in nets:
            total = gates[net] + junctions[net] + wires[net] + drawn[net]
            bench = outside[net] + wires[net] + drawn[net]
            rest = beyond[net] + wires[net]
            print(f"| {net} | {gate_um[net]:.1f} | {gates[net] * 1e15:.0f} | {junctions[net] * 1e15:.0f} "
                  f"| {wires[net] * 1e15:.0f} | {drawn[net] * 1e15:.0f} | {total * 1e15:.0f} "
                  f"| {bench * 1e15:.0f} | {rest * 1e15:.0f} |")

    print("Wire is the estimated wire elements of the schematics, and drawn wire the capacitance "
          "that the front pair's extraction gives on its port. The bench load is what a block bench "
          "puts on the net as one capacitor when it instances the shifters and track gates "
          "themselves: the total less the junctions and less the track gates' own gates. A bench that "
          "instances the front pair, from its extraction, and the track gates of stages 1 and 2 "
          "puts the last column on the net: the gates of everything else on it, the track gates of "
          "stages 3 to 6 among them, and the schematic wire.")
    table("Global phases at VDDA", NETS[:10],
          "The junctions include those of the driving up-shifter's own output stage.")
    table("Tracking lines", NETS[10:],
          "tr is a stage's input tracking line and tt its test-tap tracking line; h is the true "
          "line and hb its complement.")
    print("\n## Phase up-shifter output stages\n")
    print("Each of the six phase up-shifters (up_shifter) drives one of the global phases above "
          "and its complement from latch node a, through three inverters (xo) and two (xc):\n")
    print("| Device | Node | W, um | L, um |")
    print("|---|---|---|---|")
    for words in circuits["up_shifter"][2]:
        if words[0][:3] in ("xo1", "xo2", "xo3", "xc1", "xc2", "xc3"):
            sizes = dict(w.split("=", 1) for w in words if "=" in w)
            print(f"| {words[0]} | {words[1]} | {number(sizes['w'], {}) * 1e6:g} | {number(sizes['l'], {}) * 1e6:g} |")
    table("DAC lines", DAC_NETS)
    table("Static test lines", STATIC_NETS)

if __name__ == "__main__":
    main()
