#!/usr/bin/env python3
"""Test-mode bench."""

# The converter in test mode on transistors against the residue bench of each stage.
# First a residue deck runs each core pair alone with its stages under test in turn,
# sampling the taps with the four forced codes of the test sequence, and reads each
# residue at the end of its hold. An ideal back end quantizes those residues into the
# code differences that the logic should read out. Then the whole converter runs in
# test mode with its input at common mode, and its readout of every stage is compared
# with them. The figure is the largest difference in LSB.
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402

PERIOD_NS = 100.0
# Each stage's four test conversions: tap sign (+1 for +Vref/4) and forced code
SEQUENCE = [(1, 0), (1, 1), (-1, -1), (-1, 0)]
# Conversions before the first test, while the common-mode feedback starts up
WARM_UP = 6
# The logic edge lags the clock edge by its register and buffer
LOGIC_DELAY_NS = 0.3
# Counted load of each global phase net beyond the front pair, in fF (runs/phase_loads.md)
PHASE_LOADS_FF = {"phi1": 144, "phi1b": 94, "phi1d": 126, "phi1db": 134, "phi2": 132, "phi2b": 94,
                  "phi2d": 126, "phi2db": 134, "en1": 105, "en2": 105}


def log(message):
    print(f"testmode: {message}", flush=True)


def first_fall_ns(n):
    """Return the CLK fall at which stage 1 samples conversion n of a residue deck."""
    return 100.0 + n * PERIOD_NS


def level_source(name, windows, vddd):
    """Return a PWL source that is high in each (start, end) window, in ns, after the logic delay."""
    points = ["0 0"]
    for start, end in windows:
        rise = start + LOGIC_DELAY_NS
        fall = end + LOGIC_DELAY_NS
        points += [f"{rise}n 0", f"{rise + 0.2}n {{vddd}}", f"{fall}n {{vddd}}", f"{fall + 0.2}n 0"]
    return f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")"


def merge(windows):
    """Join windows that touch, so that a line held over two conversions does not glitch."""
    merged = []
    for start, end in sorted(windows):
        if merged and abs(merged[-1][1] - start) < 1e-9:
            merged[-1] = (merged[-1][0], end)
        else:
            merged.append((start, end))
    return merged


def residue_schedule(pair):
    """Return the stages of a core pair and, for each, its test conversions with their timing.

    Stage k of the pair's odd stage (k = 1, 3, 5) samples conversion n at t0 + (k - 1) T/2,
    but within a pair deck the odd stage samples on the CLK fall and the even one on the rise.
    Each entry holds the stage, the conversion's tap sign and forced code, the tap window,
    the force window and the moment at which the hold ends (all in ns).
    """
    odd = 2 * pair - 1
    entries = []
    for offset, stage in enumerate((odd, odd + 1)):
        for step, (sign, code) in enumerate(SEQUENCE):
            n = WARM_UP + 4 * offset + step
            sample = first_fall_ns(n) + offset * PERIOD_NS / 2
            entries.append({"stage": stage, "sign": sign, "code": code,
                            "tap": (sample - PERIOD_NS / 2, sample + PERIOD_NS / 2),
                            "force": (sample, sample + PERIOD_NS),
                            "hold_end": sample + PERIOD_NS / 2, "odd": offset == 0})
    return entries


def residue_deck(settings, pair):
    """Return the residue deck of one core pair."""
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    entries = residue_schedule(pair)
    odd = 2 * pair - 1
    cell = "core_front" if pair == 1 else "core_back"
    stop = max(e["hold_end"] for e in entries) + 5
    lines = [
        f"Napel test-mode residue, stages {odd} and {odd + 1}",
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/core.spice",
        f".include {converter.STDCELLS}",
        ".options klu method=gear reltol=1e-3",
        "",
        "* supplies from a ramp; vstim feeds only the bench's drivers",
        f"vdda vdda 0 pwl(0 0 2n {vdd})",
        f"vddd vddd 0 pwl(0 0 2n {vddd})",
        f"vstim stim 0 pwl(0 0 2n {vddd})",
        "ibias vdda ibias dc 10u",
        "",
        "* references through 50 ohm, taps started at their settled values",
        "vrefp referencep 0 1.75",
        "vrefn referencen 0 1.25",
        "rrefp referencep vrefp 50",
        "rrefn referencen vrefn 50",
        "xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder",
        ".ic v(tap2)=1.375 v(tap3)=1.4375 v(vcm)=1.5 v(tap5)=1.5625 v(tap6)=1.625",
        "",
        "* input at common mode through 50 ohm, as the tester holds it",
        "vinp inpsrc 0 1.5",
        "vinn innsrc 0 1.5",
        "rinp inpsrc inp 50",
        "rinn innsrc inn 50",
        "",
        "* clock through 50 ohm and a kit inverter; CLK rises at 50 ns + k 100 ns, falls 50 ns later",
        f"vclk clksrc 0 pulse({vddd} 0 50n 0.2n 0.2n 50n 100n)",
        "rclk clksrc clkr 50",
        "xclk clk clkr stim 0 sg13g2_inv_1",
        "",
        "* phase generator and the shared up-shifters",
        "xpg clk p1 p1d p2 p2d p1dn p2dn vddd 0 phase_generator",
        "xsp1 p1 phi1 phi1b vddd vdda 0 up_shifter",
        "xsp1d p1d phi1d phi1db vddd vdda 0 up_shifter",
        "xsp2 p2 phi2 phi2b vddd vdda 0 up_shifter",
        "xsp2d p2d phi2d phi2db vddd vdda 0 up_shifter",
        "xsp1dn p1dn en1 en1b vddd vdda 0 up_shifter",
        "xsp2dn p2dn en2 en2b vddd vdda 0 up_shifter",
    ]
    lines += [
        "* Load every global phase net with the rest of its counted fan-out",
        "* The loads beyond the front pair (runs/phase_loads.md): the gates of the other pairs,",
        "* the strobes and the track gates of stages 3 to 6, and the schematic wire. The",
        "* next stage's slice and the strobes instanced below are in them too, about 20 fF a",
        "* net. The deck of stages 3 and 4 takes the same loads. en1b and en2b drive nothing.",
    ]
    for index, (net, load) in enumerate(PHASE_LOADS_FF.items()):
        lines.append(f"xl{index} {net} 0 cparasitic c={load}f")

    # Test lines through kit buffers
    lines += ["", "* test lines of the stages under test, through kit buffers"]
    odd_entries = [e for e in entries if e["odd"]]
    even_entries = [e for e in entries if not e["odd"]]
    sign_windows = merge([e["tap"] for e in entries if e["sign"] > 0])
    lines.append(level_source("tapsign", sign_windows, vddd))
    lines.append("xbsign tapsign tapsign_src stim 0 sg13g2_buf_1")
    for name, chosen, phase in (("odd", odd_entries, "phi1d"), ("even", even_entries, "phi2d")):
        lines.append(level_source(f"tapen_{name}", merge([e["tap"] for e in chosen]), vddd))
        lines.append(f"xbtap_{name} tapen_{name} tapen_{name}_src stim 0 sg13g2_buf_1")
        lines.append(level_source(f"fplus_{name}", merge([e["force"] for e in chosen if e["code"] > 0]), vddd))
        lines.append(f"xbplus_{name} fplus_{name} fplus_{name}_src stim 0 sg13g2_buf_1")
        lines.append(level_source(f"fminus_{name}", merge([e["force"] for e in chosen if e["code"] < 0]), vddd))
        lines.append(f"xbminus_{name} fminus_{name} fminus_{name}_src stim 0 sg13g2_buf_1")
        # Gate the shared delayed phase at VDDA with the stage's up-shifted test enable, as napel does
        lines.append(f"xen_{name} tapen_{name} tapen_{name}h tapen_{name}hb vddd vdda 0 up_shifter_static")
        lines.append(f"xtg_{name} {phase} {phase}b tapen_{name}h tapen_{name}hb {name[0]}track {name[0]}trackb "
                     f"{name[0]}tap {name[0]}tapb vdda 0 track_gate")
        for net in (f"{name[0]}track", f"{name[0]}trackb", f"{name[0]}tap", f"{name[0]}tapb"):
            lines.append(f"xw{net} {net} 0 cparasitic c=20f")
    lines += [
        "* every code is forced: a stage not under test holds code 0",
        "vforce force_src 0 pwl(0 0 2n {vddd})",
        "xbforce force force_src stim 0 sg13g2_buf_1",
        "",
        "* tap selector",
        "xssign tapsign sign signb vddd vdda 0 up_shifter_static",
        "xtapsel tap5 tap3 sign signb tapp tapn vdda 0 tap_select",
        "xwtapp tapp 0 cparasitic c=60f",
        "xwtapn tapn 0 cparasitic c=60f",
        "",
        "* DAC decode and up-shifters of both stages; the comparator inputs are masked by force",
        "xdec1 0 0 p2d force fplus_odd fminus_odd dp1 dn1 dz1 vddd 0 dac_decode",
        "xudp1 dp1 odp odpb vddd vdda 0 up_shifter_dac",
        "xudn1 dn1 odn odnb vddd vdda 0 up_shifter_dac",
        "xudz1 dz1 odz odzb vddd vdda 0 up_shifter_dac",
        "xdec2 0 0 p1d force fplus_even fminus_even dp2 dn2 dz2 vddd 0 dac_decode",
        "xudp2 dp2 edp edpb vddd vdda 0 up_shifter_dac",
        "xudn2 dn2 edn ednb vddd vdda 0 up_shifter_dac",
        "xudz2 dz2 edz edzb vddd vdda 0 up_shifter_dac",
        "",
        "* bias and the core pair",
        "xbias ibias vbn vbcp vbp vdda 0 bias",
        "xcore inp inn outp outn vrefp vrefn vcm phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2",
        "+ otrack otrackb otap otapb etrack etrackb etap etapb tapp tapn",
        f"+ odp odpb odn odnb odz odzb edp edpb edn ednb edz edzb vbn vbcp vbp vdda 0 {cell}",
    ]
    if cell == "core_front":
        lines += ["* output wires to the next pair, as napel draws them",
                  "xwop outp 0 cparasitic c=20f", "xwon outn 0 cparasitic c=20f"]
    lines += [
        "* next stage's slice as the load, tracking on Phi1D, its hold at code 0",
        "xnext outp outn sumnp sumnn vcm vcm vrefp vrefn vcm",
        "+ phi1 phi1b phi1d phi1db phi2d phi2db 0 vdda 0 vdda phi2d phi2db vdda 0 tapp tapn 0 vdda mdac",
        "* comparators of the even stage and the next stage on the output",
        "xstrobe2 phi2 strobe2 vdda 0 strobe",
        "xstrobe3 phi1 strobe3 vdda 0 strobe",
        "xch2 outp outn tap5 tap3 strobe2 ch2 chb2 vdda 0 comparator",
        "xcl2 outp outn tap3 tap5 strobe2 cl2 clb2 vdda 0 comparator",
        "xch3 outp outn tap5 tap3 strobe3 ch3 chb3 vdda 0 comparator",
        "xcl3 outp outn tap3 tap5 strobe3 cl3 clb3 vdda 0 comparator",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop}n 0 1n",
        "echo testmode: residue transient done",
        "let residue = v(outp) - v(outn)",
        "let vref = v(vrefp) - v(vrefn)",
        "let va = v(vdda)[length(v(vdda)) - 1]",
        "let top = 0.9 * va",
        "let bottom = 0.1 * va",
        "echo \"# stage sign code residue_v vref_v\" > residues.txt",
    ]
    # Read each residue 0.5 ns ahead of whichever of the ending phase and its complement moves first
    for entry in entries:
        phase = "phi2" if entry["odd"] else "phi1"
        after = entry["hold_end"] - 10
        lines += [
            "let end = -1",
            "let lead = -1",
            "let value = 1e3",
            "let reference = -1",
            f"meas tran end when v({phase})=top fall=1 td={after}n > /dev/null",
            f"meas tran lead when v({phase}b)=bottom rise=1 td={after}n > /dev/null",
            "let read = end - 0.5n",
            "if lead lt end",
            "  let read = lead - 0.5n",
            "end",
            "if ((end gt 0) * (lead gt 0)) gt 0",
            "  meas tran value find residue at=$&read > /dev/null",
            "  meas tran reference find vref at=$&read > /dev/null",
            "end",
            f"echo \"{entry['stage']} {entry['sign']} {entry['code']} $&value $&reference\" >> residues.txt",
        ]
    lines += ["echo testmode: residues read", ".endc", ".end", ""]
    return "\n".join(lines)


def read_residues(path):
    """Return {(stage, sign, code): (residue, vref)} from a residue deck's file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}: unreadable line {line!r}")
        stage, sign, code = (int(f) for f in fields[:3])
        residue, vref = float(fields[3]), float(fields[4])
        if abs(residue) > 1.5 or not 0.3 < vref < 0.7:
            raise ValueError(f"{path}: stage {stage} has no residue or reference in {line!r}")
        values[(stage, sign, code)] = (residue, vref)
    return values


def ideal_readout(stage, code, residue, vref):
    """Return D for a stage's forced code and its residue, through an ideal back end.

    D = c_k 2^(7-k) + the back end's code, with c = d + 1. An ideal pipeline from
    stage k + 1 with its flash puts out floor(2^(7-k) (r / Vref + 1)), clamped to
    its 2^(8-k) codes (the logic's correction formula for a shorter pipeline).
    """
    if not 1 <= stage <= 6 or code not in (-1, 0, 1):
        raise ValueError(f"stage {stage} code {code} is not a test conversion")
    weight = 1 << (7 - stage)
    back = int((residue / vref + 1) * weight // 1)
    back = min(max(back, 0), 2 * weight - 1)
    return (code + 1) * weight + back


def expected_differences(residues):
    """Return {stage: (hi, lo)} from the residue bench: D(+1) - D(0) at +Vref/4, D(0) - D(-1) at -Vref/4."""
    expected = {}
    for stage in range(1, 7):
        d = {}
        for sign, code in SEQUENCE:
            if (stage, sign, code) not in residues:
                raise ValueError(f"the residue bench gave no residue for stage {stage}, sign {sign}, code {code}")
            residue, vref = residues[(stage, sign, code)]
            d[(sign, code)] = ideal_readout(stage, code, residue, vref)
        expected[stage] = (d[(1, 1)] - d[(1, 0)], d[(-1, 0)] - d[(-1, -1)])
    return expected


def residue_bench(settings, folder):
    """Run the residue decks and return each stage's expected differences."""
    residues = {}
    # Stages 3 and 4 and stages 5 and 6 are the same core_back circuit with the same
    # nominal devices and loads in this deck, so one deck serves both pairs.
    for pair in (1, 2):
        name = f"residue{pair}"
        log(f"running the residue deck of stages {2 * pair - 1} and {2 * pair}")
        converter.run_deck(folder, name, residue_deck(settings, pair), "testmode")
        for (stage, sign, code), value in read_residues(folder / "residues.txt").items():
            residues[(stage, sign, code)] = value
            if pair == 2:
                residues[(stage + 2, sign, code)] = value
        (folder / "residues.txt").rename(folder / f"{name}.txt")
    for (stage, sign, code), (residue, vref) in sorted(residues.items()):
        log(f"stage {stage} at {'+' if sign > 0 else '-'}Vref/4, code {code:+d}: residue {residue:+.5f} V")
    return expected_differences(residues)


def main():
    settings = converter.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    expected = residue_bench(settings, folder)
    for stage, (hi, lo) in expected.items():
        log(f"stage {stage}: the residue bench expects TEST_DIFF_HI {hi:+d} and TEST_DIFF_LO {lo:+d}")
    readout = converter.test_readout(settings, folder)
    worst = 0
    for stage in range(1, 7):
        hi, lo = readout[stage]
        error = max(abs(hi - expected[stage][0]), abs(lo - expected[stage][1]))
        log(f"stage {stage}: the converter reads out HI {hi:+d} and LO {lo:+d}, {error} LSB off")
        worst = max(worst, error)
    print(f"readout_error_lsb = {worst}")


if __name__ == "__main__":
    main()
