#!/usr/bin/env python3
"""Logic replay in Icarus alone."""

# A converter record keeps the logic's ports in logic.vcd as the co-simulation saw
# them. This script applies every recorded input change at its recorded time to the
# logic in plain Icarus, where no time step is ever taken back, and compares each
# output bit's changes with the record's, which lag by the d_cosim delay of 10 ps.
# usage: replay_logic.py RUN_FOLDER   (for example build/signoff/napel.sim.converter/spec/converter/tt)
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The record's outputs lag the logic by the d_cosim delay
DELAY_FS = 10_000
# Allowed difference in an output's time
TOLERANCE_FS = 1_000


def port_map():
    """Return the deck's input and output nodes with the logic's port bits."""
    inputs = {"d_clk": "clk", "d_rst_n": "rst_n", "d_test": "test"}
    inputs.update({f"d_stage{k}": f"test_stage[{k}]" for k in range(3)})
    inputs.update({f"d_{kind}{k}": f"{kind}[{k - 1}]" for kind in ("hi", "lo") for k in range(1, 7)})
    inputs.update({f"d_f{k}": f"flash[{k - 1}]" for k in range(1, 4)})
    outputs = {f"d_dout{b}": f"dout[{b}]" for b in range(8)}
    outputs.update({f"d_raw{b}": f"raw[{b}]" for b in range(14)})
    for kind, port in (("force", "force_enable"), ("fplus", "fplus"), ("fminus", "fminus"), ("tapen", "tap_enable")):
        outputs.update({f"d_{kind}{k}": f"{port}[{k - 1}]" for k in range(1, 7)})
    outputs["d_tapsign"] = "tap_sign"
    outputs.update({f"d_dhi{b}": f"test_diff_hi[{b}]" for b in range(9)})
    outputs.update({f"d_dlo{b}": f"test_diff_lo[{b}]" for b in range(9)})
    outputs["d_done"] = "test_done"
    return inputs, outputs


def read_vcd(path):
    """Return the VCD's changes as (time in fs, node, value)."""
    names, changes, now = {}, [], 0
    for line in Path(path).read_text().split("\n"):
        line = line.strip()
        if line.startswith("$var"):
            fields = line.split()
            names[fields[3]] = fields[4]
        elif line.startswith("#"):
            now = int(line[1:])
        elif len(line) > 1 and line[0] in "01xzXZ" and line[1:] in names:
            changes.append((now, names[line[1:]], line[0].lower()))
    return changes


def bench(changes, inputs, outputs):
    """Return a Verilog bench that applies the input changes and prints every output change."""
    lines = ["`timescale 1ns / 1fs", "module replay;",
             "logic clk = 0, rst_n = 0, test = 0;", "logic [2:0] test_stage = 0, flash = 0;",
             "logic [5:0] hi = 0, lo = 0;", "logic [7:0] dout;", "logic [13:0] raw;",
             "logic [8:0] test_diff_lo, test_diff_hi;", "logic test_done, tap_sign;",
             "logic [5:0] force_enable, fplus, fminus, tap_enable;",
             "napel_logic logic_under_test(.*);"]
    for node, port in outputs.items():
        lines.append(f'always @({port}) $display("%.6f {node} %b", $realtime, {port});')
    lines.append("initial begin")
    last = 0
    for moment, node, value in changes:
        if node not in inputs:
            continue
        if moment > last:
            lines.append(f"  #({(moment - last) / 1e6:.6f});")
            last = moment
        lines.append(f"  {inputs[node]} = 1'b{value};")
    lines += ["  #100 $finish;", "end", "endmodule", ""]
    return "\n".join(lines)


def settled(changes):
    """Return the changes from the initial 0 of every output, with repeats of the same value dropped."""
    kept, level = [], "0"
    for moment, value in changes:
        if value != level:
            kept.append((moment, value))
            level = value
    return kept


def after(changes, moment):
    """Return the level at moment as a first change, then the changes after it."""
    level = "0"
    for t, v in changes:
        if t <= moment:
            level = v
    return [(moment, level)] + [(t, v) for t, v in changes if t > moment]


def main():
    folder = Path(sys.argv[1])
    inputs, outputs = port_map()
    changes = read_vcd(folder / "logic.vcd")
    recorded_nodes = {node for _, node, _ in changes}
    outputs = {node: port for node, port in outputs.items() if node in recorded_nodes}
    print(f"replay: {len(changes)} changes of {len(recorded_nodes)} nodes in {folder / 'logic.vcd'}", flush=True)

    # Run the recorded inputs through the logic alone
    (folder / "replay.sv").write_text(bench(changes, inputs, outputs))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "replay.vvp"), str(folder / "replay.sv"),
                    str(ROOT / "rtl/napel_logic.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(folder / "replay.vvp")], capture_output=True, text=True, check=True)
    print("replay: Icarus alone done", flush=True)

    # Compare each output's changes
    replayed = {node: [] for node in outputs}
    for line in result.stdout.split("\n"):
        fields = line.split()
        if len(fields) == 3 and fields[1] in replayed:
            replayed[fields[1]].append((round(float(fields[0]) * 1e6), fields[2]))
    # Compare from the reset's release: before it the record holds the VCD's initial 0
    # where Icarus has an unknown that it does not print
    release = next(t for t, n, v in changes if n == "d_rst_n" and v == "1")
    differences = 0
    for node in sorted(outputs):
        recorded = after(settled([(t, v) for t, n, v in changes if n == node]), release)
        alone = after(settled(replayed[node]), release - DELAY_FS)
        if len(recorded) != len(alone):
            print(f"replay: {node} changes {len(recorded)} times in the record, {len(alone)} times alone")
            differences += 1
        for (t_record, v_record), (t_alone, v_alone) in zip(recorded, alone):
            if v_record != v_alone or abs(t_record - t_alone - DELAY_FS) > TOLERANCE_FS:
                print(f"replay: {node} took {v_record} at {t_record / 1e6:.4f} ns in the record, "
                      f"{v_alone} at {t_alone / 1e6:.4f} ns alone")
                differences += 1
    print(f"replay: {len(outputs)} outputs compared, {differences} differences")
    sys.exit(1 if differences else 0)


if __name__ == "__main__":
    main()
