#!/usr/bin/env python3
"""Sizing tables from ngspice sweeps."""

import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WORK = ROOT / "build/tables"
OUT = ROOT / "tables"

# Device families: model, polarity, lengths, drain bias, gate sweep end, diffusion extension
FAMILIES = {
    "hv_nmos": ("sg13_hv_nmos", +1, [0.45, 0.6, 1.0, 2.0], 1.0, 1.8, 0.40),
    "hv_pmos": ("sg13_hv_pmos", -1, [0.4, 0.5, 1.0, 2.0], 1.0, 1.8, 0.40),
    "lv_nmos": ("sg13_lv_nmos", +1, [0.13, 0.26, 0.5, 1.0], 0.6, 1.2, 0.34),
    "lv_pmos": ("sg13_lv_pmos", -1, [0.13, 0.26, 0.5, 1.0], 0.6, 1.2, 0.34),
}
WIDTH_UM = 10.0

# Corners of the delay table: process, supply scale, temperature
DELAY_CORNERS = [("tt", "typical", 27), ("ss", "low", 85), ("ss", "low", -40), ("ff", "high", -40)]
SUPPLIES = {"lv": {"typical": 1.2, "low": 1.08, "high": 1.32},
            "hv": {"typical": 3.3, "low": 2.7, "high": 3.6}}


def library_lines(process="tt"):
    """Return the model library lines of one process corner."""
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}"]


def run_deck(name, text):
    """Run one deck in its own folder and return its log."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        sys.exit(f"tables: ngspice failed on {name}, see {folder / 'run.log'}")
    return folder


def gmid_table(family):
    """Sweep the gate of one device at each length and return the rows."""
    model, polarity, lengths, vds, vgs_end, ext = FAMILIES[family]
    rows = []
    for length in lengths:
        area = WIDTH_UM * ext
        perimeter = 2 * (WIDTH_UM + ext)
        device = f"n.xm1.n{model}"
        names = ["ids", "gm", "gds", "cgg", "vdss"]
        saves = " ".join(f"@{device}[{n}]" for n in names)
        # Source at ground for NMOS, at the supply for PMOS, so the sweep is in |VGS|
        if polarity > 0:
            bias = f"vd d 0 {vds}\nvg g 0 0\nxm1 d g 0 0"
        else:
            bias = f"vs s 0 2.0\nvd d 0 {2.0 - vds}\nvg g 0 2.0\nxm1 d g s s"
        text = "\n".join([
            f"* gm/ID sweep {family} L={length}u",
            *library_lines(),
            bias + f" {model} w={WIDTH_UM}u l={length}u as={area}p ad={area}p ps={perimeter}u pd={perimeter}u",
            f".save {saves}",
            f".dc vg {0.2 if polarity > 0 else 1.8} {vgs_end if polarity > 0 else 2.0 - vgs_end} {0.025 * polarity}",
            ".control",
            "run",
            f"wrdata sweep.txt {saves}",
            ".endc",
            ".end", ""])
        folder = run_deck(f"{family}_{length}", text)
        for line in (folder / "sweep.txt").read_text().split("\n"):
            fields = line.split()
            if len(fields) < 10:
                continue
            vgate = float(fields[0])
            ids, gm, gds, cgg, vdss = (abs(float(fields[2 * i + 1])) for i in range(5))
            if ids < 1e-12:
                continue
            vgs = vgate if polarity > 0 else 2.0 - vgate
            rows.append({"l_um": length, "vgs": round(vgs, 4),
                         "id_per_w": ids / WIDTH_UM,
                         "gm_id": gm / ids, "gm_gds": gm / gds if gds > 0 else math.inf,
                         "ft_ghz": gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else 0.0,
                         "vdsat": vdss})
    return rows


def delay_table(kind):
    """Measure a fan-out-of-four inverter delay at each delay corner."""
    rows = []
    if kind == "lv":
        inverter = "x{n} {o} {i} vdd 0 sg13g2_inv_1"
        include = f".include {STDCELLS}"
        sizes = "sg13g2_inv_1 (N 0.74u, P 1.12u, L 0.13u)"
    else:
        inverter = ("xn{n} {o} {i} 0 0 sg13_hv_nmos w=1u l=0.6u as=0.4p ad=0.4p ps=2.8u pd=2.8u\n"
                    "xp{n} {o} {i} vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u")
        include = ""
        sizes = "hv inverter (N 1u/0.6u, P 2u/0.5u)"
    for process, supply, temp in DELAY_CORNERS:
        vdd = SUPPLIES[kind][supply]
        # Drive a chain so the measured stage sees real edges and a fan-out of four
        lines = [f"* inverter delay {kind} {process} {vdd} V {temp} C", *library_lines(process), include,
                 f".temp {temp}", f"vdd vdd 0 {vdd}",
                 f"vin a 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)",
                 inverter.format(n=1, i="a", o="b"),
                 inverter.format(n=2, i="b", o="c")]
        for k in range(4):
            lines.append(inverter.format(n=10 + k, i="c", o=f"d{k}"))
            for j in range(4):
                lines.append(inverter.format(n=100 + 4 * k + j, i=f"d{k}", o=f"e{k}{j}"))
        lines += [".tran 2p 10n", ".control", "run",
                  f"meas tran fall trig v(b) val={vdd / 2} rise=1 targ v(c) val={vdd / 2} fall=1",
                  f"meas tran rise trig v(b) val={vdd / 2} fall=1 targ v(c) val={vdd / 2} rise=1",
                  "echo \"delay $&fall $&rise\" > delay.txt", ".endc", ".end", ""]
        folder = run_deck(f"delay_{kind}_{process}_{temp}", "\n".join(lines))
        values = (folder / "delay.txt").read_text().split()
        fall, rise = float(values[1]), float(values[2])
        rows.append({"cell": sizes, "process": process, "vdd": vdd, "temp": temp,
                     "fall_ps": round(fall * 1e12, 2), "rise_ps": round(rise * 1e12, 2)})
    return rows


def write_csv(path, rows):
    """Write rows with a header that says the file is generated."""
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/tables.py from ngspice sweeps; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in row.items()})


def main():
    OUT.mkdir(exist_ok=True)
    for family in FAMILIES:
        print(f"tables: gm/ID sweep of {family}", flush=True)
        write_csv(OUT / f"gmid_{family}.csv", gmid_table(family))
    for kind in ("lv", "hv"):
        print(f"tables: inverter delay, {kind}", flush=True)
        write_csv(OUT / f"delay_{kind}.csv", delay_table(kind))
    print("tables: done", flush=True)


if __name__ == "__main__":
    main()
