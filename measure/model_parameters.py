"""Model parameters from block decks."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import ngspice

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_RUN = ROOT / "build/napel_model_run.vvp"

# Fixed design values
VREF_V = 0.5
HOLD_NS = 47.5                 # hold from Phi2D rise to Phi2 fall at tt, as in the model
BOLTZMANN = 1.380649e-23
# Sampling capacitance per side: Cs and Cf of two slices (stages 1, 2) or one (3 to 6)
SAMPLING_F = {1: 216e-15, 2: 216e-15, 3: 108e-15, 4: 108e-15, 5: 108e-15, 6: 108e-15}
# The OTA and the feedback network's share of the hold noise, as a multiple of the
# sampled kT/C power. This is an estimate from the plan's noise budget (the OTA and
# later stages double the input-referred noise): no .noise run of the OTA backs it,
# and ngspice devices make no noise in a transient.
OTA_NOISE_SHARE = 1.0

# Parameter names in the order of the model's file
STAGE_FIELDS = ("gain", "offset_hi_v", "offset_lo_v", "tau_ns", "crosstalk", "noise_v", "offset_v")
FLASH_NAMES = ("flash_offset_low_v", "flash_offset_middle_v", "flash_offset_high_v")
NAMES = tuple(f"stage{k}_{field}" for k in range(1, 7) for field in STAGE_FIELDS) + FLASH_NAMES + ("seed",)

# Comparators of the threshold deck: sub-ADC hi and lo of each stage, then the flash
# Each stage's pair has its own strobe, as in the converter.
# The flash's +-Vref/2 comparators carry its longer pairs.
COMPARATORS = ([(f"stage{k}_offset_hi_v", 0.125, "tap5 tap3", f"clk{k}", "") for k in range(1, 7)]
               + [(f"stage{k}_offset_lo_v", -0.125, "tap3 tap5", f"clk{k}", "") for k in range(1, 7)]
               + [("flash_offset_low_v", -0.25, "tap2 tap6", "flashclk", " lpair=1.2u"),
                  ("flash_offset_middle_v", 0.0, "vcm vcm", "flashclk", ""),
                  ("flash_offset_high_v", 0.25, "tap6 tap2", "flashclk", " lpair=1.2u")])
BISECTION_STROBES = 9          # 256 mV window to 0.5 mV

# Counted load in fF of each VDDA phase net that a pair deck drives, beyond what the deck
# holds (runs/phase_loads.md): the other pairs' gates, the strobes, the six track gates and
# the wire. Each deck's stages track on the shared delayed phases, so Phi1D and Phi2D and
# their complements also carry the 20 fF wire of the deck's own tracking lines.
PHASE_LOADS_FF = {
    "front": {"phi1": 144, "phi1b": 94, "phi1d": 168, "phi1db": 174, "phi2": 132, "phi2b": 94,
              "phi2d": 168, "phi2db": 174, "en1": 105, "en2": 105},
    "back": {"phi1": 236, "phi1b": 250, "phi1d": 198, "phi1db": 211, "phi2": 228, "phi2b": 179,
             "phi2d": 198, "phi2db": 212, "en1": 130, "en2": 130},
}
# Phi1's counted load less the threshold deck's seven strobes of 12.7 fF each; the deck's
# strobes stand for Phi1's four and Phi2's three
STROBE_PHASE_LOAD_FF = 164


class ParameterError(ValueError):
    """A parameter file or a figure that can't be used."""


def write_parameters(path, values):
    """Write a parameter file for the model, one 'name value' a line, in the model's order."""
    missing = [n for n in NAMES if n not in values]
    unknown = [n for n in values if n not in NAMES]
    if missing or unknown:
        raise ParameterError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"parameter {name} is {value!r}, not a finite number")
        lines.append(f"{name} {int(value)}" if name == "seed" else f"{name} {value:.9g}")
    Path(path).write_text("# Napel model parameters\n" + "\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file as the model does: every name once, no other name."""
    values = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ParameterError(f"{path} line {number} is not 'name value': {line!r}")
        name, text = fields
        if name not in NAMES:
            raise ParameterError(f"{path} line {number} names an unknown parameter {name}")
        if name in values:
            raise ParameterError(f"{path} gives {name} twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ParameterError(f"{path} line {number}: {text!r} is not a number") from None
    missing = [n for n in NAMES if n not in values]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    return values


def read_figures(text, names):
    """Return the 'name = number' lines of a log for the names asked, each printed once."""
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ParameterError(f"figure {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ParameterError(f"figure {name} reads {value!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise ParameterError(f"figure {name} is {value}")
    missing = [n for n in names if n not in found]
    if missing:
        raise ParameterError(f"figures {', '.join(missing)} were not printed")
    return found


# Decks

def _preamble(title, settings):
    """Return a deck's title, includes and options."""
    return [
        title,
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/core.spice",
        f".include {STDCELLS}",
        "* KLU at reltol 1e-3",
        ".options method=gear reltol=1e-3 klu",
    ]


HOLD_READS = """
* Read a residue 0.5 ns ahead of whichever of a phase and its complement moves first
* The CMFB share and reset switches kick the output as the phase falls.
"""


def pair_deck(pair, settings):
    """Return the deck that measures a core pair's two gains, its settling and its crosstalk.

    The phases come from drivers at VDDA at the tt timing, each phase switching with its
    complement as the up-shifters' outputs do; stage 1 (or 3) is at code 0 through the
    decoder and its up-shifters, stage 2 (or 4) at code 0 from drivers.
    The odd stage samples +100 mV up to the sample at 851.5 ns and -100 mV from the one
    at 951.5 ns. Holds a (851.5 ns) and b (951.5 ns) start from the same even-stage
    residue, so their difference is the odd stage's gain; holds b and c (1051.5 ns)
    have the same input and start from even-stage residues of opposite sign, so their
    difference is the carry-over from the sharing stage. The even stage's residues of
    a and b over the odd stage's give the even stage's gain with that carry-over.
    """
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    cell = {"front": "core_front", "back": "core_back"}[pair]
    loads = PHASE_LOADS_FF[pair]
    lines = _preamble(f"Napel model: gains, settling and crosstalk of {cell}", settings) + [
        "",
        "* Phase driver at VDDA, sized like the up-shifter's output stage, into its net's counted load",
        ".subckt phase_driver in out vdda vssa params: load=60f",
        "xn out in vssa vssa sg13_hv_nmos w=7.2u l=0.6u ng=1 as=2.88p ad=2.88p ps=15.2u pd=15.2u",
        "xp out in vdda vdda sg13_hv_pmos w=18u l=0.5u ng=1 as=7.2p ad=7.2p ps=36.8u pd=36.8u",
        "xw out vssa cparasitic c={load}",
        ".ends phase_driver",
        "* DAC line driver at VDDA, sized like the DAC up-shifter's output stage",
        ".subckt dac_driver in out vdda vssa",
        "xn out in vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u",
        "xp out in vdda vdda sg13_hv_pmos w=11u l=0.5u ng=1 as=4.4p ad=4.4p ps=22.8u pd=22.8u",
        ".ends dac_driver",
        "",
        "* supplies from a ramp",
        f"vdda vdda 0 pwl(0 0 2n {vdd})",
        f"vddd vddd 0 pwl(0 0 2n {vddd})",
        f"vstim stim 0 pwl(0 0 2n {vddd})",
        "ibias vdda ibias dc 10u",
        "",
        "* references through 50 ohm, common mode from the ladder",
        "vrefp referencep 0 1.75",
        "vrefn referencen 0 1.25",
        "rrefp referencep vrefp 50",
        "rrefn referencen vrefn 50",
        "xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder",
        ".ic v(tap2)=1.375 v(tap3)=1.4375 v(vcm)=1.5 v(tap5)=1.5625 v(tap6)=1.625",
        "",
        "* odd-stage input through 50 ohm",
        "vinp inpsrc 0 pwl(0 1.55 875n 1.55 876n 1.45)",
        "vinn innsrc 0 pwl(0 1.45 875n 1.45 876n 1.55)",
        "rinp inpsrc inp 50",
        "rinn innsrc inn 50",
        "",
        "* phases at VDDA, timed as the phase generator at tt; each source is the complement",
        f"vsp1 sp1 0 pulse({vdd} 0 3.5n 0.3n 0.3n 47.7n 100n)",
        f"vsp1b sp1b 0 pulse(0 {vdd} 3.5n 0.3n 0.3n 47.7n 100n)",
        f"vsp1d sp1d 0 pulse({vdd} 0 4.4n 0.3n 0.3n 47.9n 100n)",
        f"vsp1db sp1db 0 pulse(0 {vdd} 4.4n 0.3n 0.3n 47.9n 100n)",
        f"vsp2 sp2 0 pulse({vdd} 0 53.6n 0.3n 0.3n 47.6n 100n)",
        f"vsp2b sp2b 0 pulse(0 {vdd} 53.6n 0.3n 0.3n 47.6n 100n)",
        f"vsp2d sp2d 0 pulse({vdd} 0 54.5n 0.3n 0.3n 47.8n 100n)",
        f"vsp2db sp2db 0 pulse(0 {vdd} 54.5n 0.3n 0.3n 47.8n 100n)",
        f"vsen1 sen1 0 pulse(0 {vdd} 4.7n 0.3n 0.3n 47.9n 100n)",
        f"vsen2 sen2 0 pulse(0 {vdd} 54.8n 0.3n 0.3n 47.8n 100n)",
        *[f"xd{n} s{n} {net} vdda 0 phase_driver load={loads[net]}f"
          for n, net in ((n, n.replace('p1', 'phi1').replace('p2', 'phi2'))
                         for n in ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "en1", "en2"))],
        "",
        "* odd-stage hold at VDDD through a kit inverter, 0.4 ns ahead of Phi2D",
        f"vshold shold 0 pulse({vddd} 0 54.1n 0.2n 0.2n 47.9n 100n)",
        "xhold hold1 shold stim 0 sg13g2_inv_1",
        "",
        "* odd-stage code 0 through kit buffers, the decoder and its up-shifters",
        f"vhigh highsrc 0 {vddd}",
        "vlow lowsrc 0 0",
        "xbf1 force1 highsrc stim 0 sg13g2_buf_1",
        "xbp1 fplus1 lowsrc stim 0 sg13g2_buf_1",
        "xbm1 fminus1 lowsrc stim 0 sg13g2_buf_1",
        "xdec1 0 0 hold1 force1 fplus1 fminus1 dp1 dn1 dz1 vddd 0 dac_decode",
        "xudp1 dp1 odp odpb vddd vdda 0 up_shifter_dac",
        "xudn1 dn1 odn odnb vddd vdda 0 up_shifter_dac",
        "xudz1 dz1 odz odzb vddd vdda 0 up_shifter_dac",
        "",
        "* even-stage code 0 from drivers, 1.2 ns after Phi1D like the decoder",
        f"vsz2 sz2 0 pulse({vdd} 0 5.6n 0.3n 0.3n 47.9n 100n)",
        f"vsz2b sz2b 0 pulse(0 {vdd} 5.6n 0.3n 0.3n 47.9n 100n)",
        "xdz2 sz2 edz vdda 0 dac_driver",
        "xdz2b sz2b edzb vdda 0 dac_driver",
        "",
        "* bias and the core pair",
        "xbias ibias vbn vbcp vbp vdda 0 bias",
        "* Both stages track on the delayed phases, with their test-tap switches off",
        "xcore inp inn outp outn vrefp vrefn vcm phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db en1 en2",
        "+ phi1d phi1db 0 vdda phi2d phi2db 0 vdda tap5 tap3",
        f"+ odp odpb odn odnb odz odzb 0 vdda 0 vdda edz edzb vbn vbcp vbp vdda 0 {cell}",
    ]
    if pair == "front":
        lines += ["* output wires to the next pair and the comparators, which the level above draws",
                  "xwop outp 0 cparasitic c=20f",
                  "xwon outn 0 cparasitic c=20f"]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(inp) v(inn) v(phi1) v(phi1b) v(phi2) v(phi2b) v(vdda)",
        f"echo \"model {pair}: supply ramp, eight samples to start up, then +100, -100 and -100 mV\"",
        "* Cap steps at 1 ns, so that the settling tail is resolved",
        "tran 1n 1103n 0 1n",
        "let residue = v(outp) - v(outn)",
        "let input = v(inp) - v(inn)",
        "let va = v(vdda)[length(v(vdda)) - 1]",
        "let top = 0.9 * va",
        "let bottom = 0.1 * va",
        "let middle = 0.5 * va",
        "let missing = 0",
        HOLD_READS.strip(),
        "* Odd-stage holds end as Phi2 falls, even-stage holds as Phi1 falls.",
    ]
    reads = [("odd_a", 2, 890), ("odd_b", 2, 990), ("odd_c", 2, 1090),
             ("even_a", 1, 940), ("even_b", 1, 1040)]
    for name, phase, after in reads:
        lines += [
            "let end = -1",
            "let lead = -1",
            f"meas tran end when v(phi{phase})=top fall=1 td={after}n > /dev/null",
            f"meas tran lead when v(phi{phase}b)=bottom rise=1 td={after}n > /dev/null",
            "let read = end - 0.5n",
            "if lead lt end",
            "  let read = lead - 0.5n",
            "end",
            "if ((end lt 0) + (lead lt 0)) gt 0",
            "  let missing = missing + 1",
            "  let read = 0",
            "end",
            "let value = 1e3",
            f"meas tran value find residue at=$&read > /dev/null",
            "if abs(value) gt 10",
            "  let missing = missing + 1",
            "end",
            f"let residue_{name} = value",
            f"let read_{name} = read",
        ]
    lines += [
        "* Stage inputs where the odd stage samples, as Phi1 falls",
    ]
    for name, after in (("a", 840), ("b", 940), ("c", 1040)):
        lines += [
            "let sample = -1",
            f"meas tran sample when v(phi1)=middle fall=1 td={after}n > /dev/null",
            "let value = 1e3",
            "if sample gt 0",
            "  meas tran value find input at=$&sample > /dev/null",
            "end",
            "if abs(value) gt 10",
            "  let missing = missing + 1",
            "end",
            f"let input_{name} = value",
        ]
    lines += [
        "* Settling tail of hold b, which steps from about +0.4 V to -0.2 V",
        "let early = read_odd_b - 32n",
        "let late = read_odd_b - 24n",
        "let tail_early = 1e3",
        "let tail_late = 1e3",
        "meas tran tail_early find residue at=$&early > /dev/null",
        "meas tran tail_late find residue at=$&late > /dev/null",
        "if (abs(tail_early) + abs(tail_late)) gt 10",
        "  let missing = missing + 1",
        "end",
        "",
        "* Report",
        "if missing gt 0",
        f"  echo \"model {pair}: $&missing measures failed, so no figure is printed\"",
        "else",
    ]
    for name in ("input_a", "input_b", "input_c", "residue_odd_a", "residue_odd_b", "residue_odd_c",
                 "residue_even_a", "residue_even_b", "tail_early", "tail_late"):
        lines.append(f"  echo \"{name} = $&{name}\"")
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(settings):
    """Return the deck that bisects the threshold of every comparator at once.

    The circuit is the comparator bench's: a phase from two hv inverters, a strobe
    block for each stage's pair and one for the flash, each comparator on its own input
    source through 50 ohm, wired to the taps as in the converter, with a down-shifter
    and a kit gate as its load. One search per comparator, at VCM, nominal sample.
    """
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    lines = _preamble("Napel model: comparator thresholds", settings)
    lines[-1] = "* reltol 2e-3, as the comparator bench\n.options method=gear reltol=2e-3"
    lines += [
        "",
        "* supplies from a ramp",
        f"vddd vddd 0 pwl(0 0 1n {vddd})",
        f"vdda vdda 0 pwl(0 0 1n {vdd})",
        f"vclock vclock 0 pwl(0 0 1n {vdd})",
        "",
        "* references through 50 ohm",
        "vrefp referencep 0 1.75",
        "vrefn referencen 0 1.25",
        "rrefp referencep vrefp 50",
        "rrefn referencen vrefn 50",
        "xladder vrefp vrefn tap2 tap3 vcm tap5 tap6 0 ladder",
        "",
        "* phase from two hv inverters; it falls at 4 ns and every 5 ns after",
        f"vphase phasesource 0 pulse({vdd} 0 3.8n 200p 200p 2.3n 5n)",
        "* sized like the up-shifter's last two stages",
        "xbuffer1 phaseb phasesource 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u",
        "xbuffer2 phaseb phasesource vclock vclock sg13_hv_pmos w=5u l=0.5u ng=1 as=2p ad=2p ps=10.8u pd=10.8u",
        "xdrive1 phase phaseb 0 0 sg13_hv_nmos w=7.2u l=0.6u ng=1 as=2.88p ad=2.88p ps=15.2u pd=15.2u",
        "xdrive2 phase phaseb vclock vclock sg13_hv_pmos w=18u l=0.5u ng=1 as=7.2p ad=7.2p ps=36.8u pd=36.8u",
        f"xwphase phase 0 cparasitic c={STROBE_PHASE_LOAD_FF}f",
        *[f"xstrobe{k} phase clk{k} vclock 0 strobe" for k in range(1, 7)],
        "xstrobeflash phase flashclk vclock 0 strobe",
        "",
        "* comparators, each at its ideal threshold to start",
    ]
    for k, (name, ideal, references, clock, size) in enumerate(COMPARATORS):
        lines += [
            f"* {name}",
            f"vinp{k} sourcep{k} 0 pwl(0 {1.5 + ideal / 2} 1 {1.5 + ideal / 2})",
            f"vinn{k} sourcen{k} 0 pwl(0 {1.5 - ideal / 2} 1 {1.5 - ideal / 2})",
            f"rinp{k} sourcep{k} inp{k} 50",
            f"rinn{k} sourcen{k} inn{k} 50",
            f"xcomparator{k} inp{k} inn{k} {references} {clock} latch{k} latchn{k} vdda 0 comparator{size}",
            f"xshifter{k} latch{k} out{k} vdda vddd 0 down_shifter",
            f"xload{k} loadout{k} out{k} vddd 0 sg13g2_inv_1",
        ]
    count = len(COMPARATORS)
    indices = " ".join(str(k) for k in range(count))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"let ideal = vector({count})",
        *[f"let ideal[{k}] = {ideal}" for k, (_, ideal, *_) in enumerate(COMPARATORS)],
        "let low = ideal - 0.128",
        "let high = ideal + 0.128",
        "let middle = ideal",
        f"echo \"model comparators: {count} thresholds, {BISECTION_STROBES} strobes at VCM\"",
        "* Read each strobe 3.8 ns after its phase falls, while the SR latch holds it",
        "let strobes = 0",
        "let misread = 0",
        "let check = 4e-9 + 3.8e-9",
        "stop when time > $&check",
        f"tran 100p {4 + 5 * BISECTION_STROBES - 1.2}n 0 100p",
        f"while strobes < {BISECTION_STROBES}",
        "  delete all",
        "  let last = length(time) - 1",
        "  let clockhigh = 0",
        *[f"  let clockhigh = clockhigh + (v({c})[last] gt v(vdda)[last] / 2)"
          for c in [f"clk{k}" for k in range(1, 7)] + ["flashclk"]],
        f"  foreach k {indices}",
        "    let decided = v(out$k)[last] - v(vddd)[last] / 2",
        "    if decided gt 0",
        "      let high[$k] = middle[$k]",
        "    else",
        "      let low[$k] = middle[$k]",
        "    end",
        "  end",
        "  let strobes = strobes + 1",
        "  if clockhigh gt 0",
        "    let misread = misread + 1",
        "  end",
        f"  if strobes < {BISECTION_STROBES}",
        "    let middle = (low + high) / 2",
        f"    foreach k {indices}",
        "      let plus = 1.5 + middle[$k] / 2",
        "      let minus = 1.5 - middle[$k] / 2",
        "      alter @vinp{$k}[pwl] = [ 0 $&plus 1 $&plus ]",
        "      alter @vinn{$k}[pwl] = [ 0 $&minus 1 $&minus ]",
        "    end",
        "    let check = check + 5e-9",
        "    stop when time > $&check",
        "    resume",
        "  end",
        "end",
        "let threshold = (low + high) / 2",
        "* Report each offset, unless a strobe was read while a clock was high",
        "if misread gt 0",
        "  echo \"model comparators: $&misread strobes were misread, so no offset is printed\"",
        "else",
    ]
    for k, (name, *_) in enumerate(COMPARATORS):
        lines += [f"  let offset = threshold[{k}] - ideal[{k}]", f"  echo \"{name} = $&offset\""]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(name, text, folder, label):
    """Run one deck in ngspice in its own folder, and return its log; stop on any error."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    code = ngspice.run(work, name, text, label)
    log_text = (work / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise ParameterError(f"ngspice failed on {name} (exit {code}), see {work / name}.log")
    for line in log_text.split("\n"):
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise ParameterError(f"ngspice reports an error on {name}: {line.strip()}")
    return log_text


# Parameters from the decks' figures

PAIR_FIGURES = ("input_a", "input_b", "input_c", "residue_odd_a", "residue_odd_b", "residue_odd_c",
                "residue_even_a", "residue_even_b", "tail_early", "tail_late")


def pair_parameters(figures):
    """Return the odd and even gains and offsets, tau_ns and crosstalk of a pair.

    With the settling left e = exp(-t_hold / tau) and the crosstalk x, a hold that
    starts from s ends at r = (1 - e) t + (e + x) s for a target t. Holds a and b
    start from the same s, so their slope over the inputs is (1 - e) times the odd
    gain; holds b and c have nearly the same input, so what is left of their
    difference over that of their starting residues is e + x. The tail of hold b
    gives tau from two points 8 ns apart, taken against the hold's end. What is left
    of the mean of holds a and b, over the gain, is the input-referred offset; hold
    a starts from about the even-stage residue of a, since its input is the same.
    """
    f = figures
    step = f["input_a"] - f["input_b"]
    if abs(step) < 0.05:
        raise ParameterError(f"the odd-stage input steps by {step} V, not about 0.2 V")
    # Settling time constant from the tail
    early = f["tail_early"] - f["residue_odd_b"]
    late = f["tail_late"] - f["residue_odd_b"]
    if early == 0 or late == 0 or early / late <= 1:
        raise ParameterError(f"hold b's tail ({early} V, then {late} V from its end) does not decay")
    tau_ns = 8.0 / math.log(early / late)
    left = math.exp(-HOLD_NS / tau_ns)
    # Odd-stage gain, then the carry-over, then the even-stage gain
    odd_gain = (f["residue_odd_a"] - f["residue_odd_b"]) / step / (1 - left)
    starts = f["residue_even_b"] - f["residue_even_a"]
    if abs(starts) < 0.2:
        raise ParameterError(f"the even-stage residues differ by {starts} V, not about 0.8 V")
    carry = (f["residue_odd_c"] - f["residue_odd_b"] - (1 - left) * odd_gain * (f["input_c"] - f["input_b"])) / starts
    crosstalk = carry - left
    # The even stage's hold starts from its own input, the odd stage's residue
    odd_step = f["residue_odd_a"] - f["residue_odd_b"]
    even_gain = ((f["residue_even_a"] - f["residue_even_b"]) / odd_step - carry) / (1 - left)
    for name, value in (("odd gain", odd_gain), ("even gain", even_gain)):
        if not 1.8 < value < 2.2:
            raise ParameterError(f"the {name} reads {value}, not near 2")
    # Offsets from the means of holds a and b
    odd_mean = (f["residue_odd_a"] + f["residue_odd_b"]) / 2
    odd_input = (f["input_a"] + f["input_b"]) / 2
    odd_offset = (odd_mean - carry * f["residue_even_a"]) / ((1 - left) * odd_gain) - odd_input
    even_mean = (f["residue_even_a"] + f["residue_even_b"]) / 2
    even_offset = (even_mean - carry * odd_mean) / ((1 - left) * even_gain) - odd_mean
    return {"odd_gain": odd_gain, "even_gain": even_gain, "tau_ns": tau_ns, "crosstalk": crosstalk,
            "odd_offset": odd_offset, "even_offset": even_offset}


def noise_v(stage, temperature_c):
    """Return a stage's input-referred rms noise from its sampling capacitors (an estimate)."""
    kelvin = temperature_c + 273.15
    sampled = 2 * BOLTZMANN * kelvin / SAMPLING_F[stage]       # both sides, differential
    return math.sqrt(sampled * (1 + OTA_NOISE_SHARE))


def block_parameters(settings, folder, label, seed):
    """Run every block deck at this corner and return the model's parameters."""
    values = {"seed": seed}
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    # Pairs: core_back is the circuit of stages 3 and 4, and of stages 5 and 6
    for pair, stages in (("front", ((1, 2),)), ("back", ((3, 4), (5, 6)))):
        log = run_deck(f"pair_{pair}", pair_deck(pair, settings), folder, label)
        found = pair_parameters(read_figures(log, PAIR_FIGURES))
        print(f"{label}: {pair} pair gains {found['odd_gain']:.5f} and {found['even_gain']:.5f}, "
              f"offsets {1e3 * found['odd_offset']:+.3f} and {1e3 * found['even_offset']:+.3f} mV, "
              f"tau {found['tau_ns']:.3f} ns, crosstalk {found['crosstalk']:.3e}", flush=True)
        for odd, even in stages:
            for k, side in ((odd, "odd"), (even, "even")):
                values[f"stage{k}_gain"] = found[f"{side}_gain"]
                values[f"stage{k}_offset_v"] = found[f"{side}_offset"]
                values[f"stage{k}_tau_ns"] = found["tau_ns"]
                values[f"stage{k}_crosstalk"] = found["crosstalk"]
    # Comparators
    names = [name for name, *_ in COMPARATORS]
    log = run_deck("comparators", comparator_deck(settings), folder, label)
    offsets = read_figures(log, names)
    for name in names:
        if abs(offsets[name]) > 0.127:
            raise ParameterError(f"{name} reads {offsets[name]} V, at the edge of its search")
    values.update(offsets)
    print(f"{label}: comparator offsets " + ", ".join(f"{1e3 * offsets[n]:+.1f}" for n in names) + " mV",
          flush=True)
    # Noise from the capacitors
    for k in range(1, 7):
        values[f"stage{k}_noise_v"] = noise_v(k, temperature)
    return values


# Model runs

def run_model(inputs, parameters_path, folder, label):
    """Convert inputs in volts with the model and the logic in Icarus, and return the codes."""
    if not MODEL_RUN.exists():
        raise ParameterError(f"{MODEL_RUN} is missing; run make logic first")
    folder = Path(folder)
    inputs_path = folder / "model_inputs.txt"
    codes_path = folder / "model_codes.txt"
    inputs_path.write_text("".join(f"{v:.9f}\n" for v in inputs))
    if codes_path.exists():
        codes_path.unlink()
    print(f"{label}: running the model on {len(inputs)} inputs", flush=True)
    result = subprocess.run(["vvp", "-n", str(MODEL_RUN), f"+params={parameters_path}",
                             f"+inputs={inputs_path}", f"+codes={codes_path}"],
                            capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or not codes_path.exists():
        raise ParameterError(f"the model run failed, see {folder / 'model_run.log'}")
    return read_codes(codes_path, len(inputs))


def read_codes(path, count):
    """Read one 8-bit code a line, exactly count of them."""
    codes = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            code = int(line)
        except ValueError:
            raise ParameterError(f"{path} line {number} is not a code: {line!r}") from None
        if not 0 <= code <= 255:
            raise ParameterError(f"{path} line {number}: code {code} is outside 0 to 255")
        codes.append(code)
    if len(codes) != count:
        raise ParameterError(f"{path} holds {len(codes)} codes, not {count}")
    return codes


def code_difference(model_codes, transistor_codes):
    """Return the largest |model code - transistor code| over a record, in LSB."""
    model_codes = list(model_codes)
    transistor_codes = list(transistor_codes)
    if not model_codes:
        raise ParameterError("no codes to compare")
    if len(model_codes) != len(transistor_codes):
        raise ParameterError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    for code in model_codes + transistor_codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
            raise ParameterError(f"code {code!r} is not an integer from 0 to 255")
    return max(abs(m - t) for m, t in zip(model_codes, transistor_codes))


def main_guard(function):
    """Run a bench's main, turning a ParameterError into a failed exit."""
    try:
        function()
    except ParameterError as error:
        sys.exit(f"{function.__module__}: {error}")

