#!/usr/bin/env python3
"""Converter bench."""

import bisect
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model_parameters import (ParameterError, block_parameters, code_difference,  # noqa: E402
                                      run_model, write_parameters)
from measure import ngspice  # noqa: E402
from measure.quantizer import code_errors, fit_delay, ideal_code  # noqa: E402
from measure.tables import read_columns  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Record
PERIOD_NS = 100.0
# A shorter record may be asked for while designing; sign-off always takes 64.
CONVERSIONS = int(os.environ.get("NAPEL_CONVERSIONS", "64"))
INPUT_HZ = 1.0e6
AMPLITUDE_V = 0.5 * 10 ** (-1 / 20)          # -1 dBFS, differential peak
RAMP_NS = 20.0                                # supply ramp
# Start-up before the record
# The ladder's power-up path, on until 0.37 to 0.70 us after the ramp, moves stage 1's
# residues by 6 to 8 mV while it is on. A record from 0.8 us samples first 0.13 us
# after it turns off at the latest corner (runs/step_control.md, section "Start-up").
START_NS = 800.0

# Step control
# Trapezoidal integration with steps of at most 2 ns, reltol 1e-3 and the trtol of 1
# that the XSPICE devices impose keeps every OTA's residue at each hold end within 0.74
# of 0.1 LSB at the input of a run capped at 0.1 ns, at tt and slow_cold. xtrtol 2, 3
# and 7 and reltol 2e-3 each broke that limit or stopped in the supply ramp with
# 'timestep too small' (runs/step_control.md).
METHOD = "trap"
MAX_STEP_NS = 2.0
RELTOL = 1e-3
# Print the simulated time this often while ngspice runs
PROGRESS_NS = 500.0
# The logic puts out a sample four periods after its stage-1 edge, midway through its output period.
LATENCY_PERIODS = 4
# Sampling instant
# The instant is one constant delay from Phi1's mid-rail crossing, fitted to the record
# on this grid with gain and offset left unfitted. An estimate from the top plate's
# switch and the summing node's tracking lag fell up to 1.17 ns late, since it missed
# the bottom plate (doc/failures/sampling-instant.md).
DELAY_GRID_NS = (-5.0, 5.0, 0.01)
# Seed of the model's noise draws
MODEL_SEED = 20261223


def environment():
    """Return the corner settings that signoff passes, or stop when one is missing."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        sys.exit(f"converter: {', '.join(missing)} not set; run this bench through signoff")
    return {n: os.environ[n] for n in names}


def logic_ports(test=False):
    """Return the logic's digital inputs and outputs as the deck names them, with the readout under test.

    ngspice's eprvcd takes at most 93 names.
    """
    stages = range(6, 0, -1)
    inputs = (["d_clk", "d_rst_n", "d_test", "d_stage2", "d_stage1", "d_stage0"]
              + [f"d_{kind}{k}" for kind in ("hi", "lo") for k in stages] + ["d_f3", "d_f2", "d_f1"])
    outputs = ([f"d_dout{b}" for b in range(7, -1, -1)] + [f"d_raw{b}" for b in range(13, -1, -1)]
               + [f"d_{kind}{k}" for kind in ("force", "fplus", "fminus", "tapen") for k in stages]
               + ["d_tapsign"])
    if test:
        outputs += [f"d_{kind}{b}" for kind in ("dhi", "dlo") for b in range(8, -1, -1)] + ["d_done"]
    return inputs + outputs


def logic_lines(vddd, test=None, start_ns=START_NS):
    """Return the logic in Icarus with its bridges, and the converter instance.

    test is None for normal conversion, or the lines of the sources test and
    stage2 to stage0 (TEST and TEST_STAGE) for a record in test mode, whose readout
    is then bridged back to analog as well. The reset ends 50 ns before start_ns.
    """
    testing = test is not None
    stages = range(1, 7)
    down = " ".join(f"hi{k}" for k in reversed(stages)) + " " + " ".join(f"lo{k}" for k in reversed(stages))
    digital_in = " ".join(f"d_{n}" for n in down.split())
    lines_out = [f"{kind}{k}" for kind in ("force", "fplus", "fminus") for k in reversed(stages)]
    lines_out += [f"tapen{k}" for k in reversed(stages)] + ["tapsign"]
    outputs = ([f"d_dout{b}" for b in range(7, -1, -1)] + [f"d_raw{b}" for b in range(13, -1, -1)]
               + [f"d_dlo{b}" for b in range(8, -1, -1)] + [f"d_dhi{b}" for b in range(8, -1, -1)]
               + ["d_done"] + [f"d_{n}" for n in lines_out])
    pins = ("inp inn vrefp vrefn vcm ibias clk\n+ " + " ".join(f"hi{k}" for k in stages) + "\n+ "
            + " ".join(f"lo{k}" for k in stages) + " f1 f2 f3\n+ "
            + " ".join(f"force{k}" for k in stages) + "\n+ " + " ".join(f"fplus{k}" for k in stages)
            + "\n+ " + " ".join(f"fminus{k}" for k in stages)
            + "\n+ " + " ".join(f"tapen{k}" for k in stages) + " tapsign\n+ vdda 0 vddd 0 vdda_clock vddd_clock")
    if not testing:
        test = ["* normal conversion: TEST and TEST_STAGE low", "vtest test 0 0",
                "vstage2 stage2 0 0", "vstage1 stage1 0 0", "vstage0 stage0 0 0"]
    lines = [
        "* converter",
        f"xadc {pins} napel",
        "",
        "* reset, released in the first clock low phase after start-up",
        "* Icarus starts its registers unknown, and a reset low from time zero gives them no",
        "* falling edge, so rst_n falls at 1 ns. Without that edge the registers clocked in the",
        "* supply ramp went unknown, and the buffers and decoders of their lines sat at mid-rail",
        "* (doc/failures/converter-logic-unknown-start.md).",
        f"vrst rst_n 0 pwl(0 {vddd} 1n {vddd} 1.2n 0 {start_ns - 50}n 0 {start_ns - 49.8}n {vddd})",
        *test,
        "",
        "* Set every bridge delay, because the XSPICE default is 1 ns, and use one threshold,",
        "* because a band between two thresholds turns each clock edge into two edges in Verilog.",
        f".model to_logic adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=10p fall_delay=10p",
        f"abridge_in [clk rst_n test stage2 stage1 stage0 {down} f3 f2 f1]",
        f"+ [d_clk d_rst_n d_test d_stage2 d_stage1 d_stage0 {digital_in} d_f3 d_f2 d_f1] to_logic",
        "",
        "* correction logic in Icarus, ports in the module's order, vectors from the top bit",
        '.model logic d_cosim simulation="ivlng" sim_args=["' + str(ROOT) + '/build/napel_logic.vvp"] delay=10p',
        f"acorrection [d_clk d_rst_n d_test d_stage2 d_stage1 d_stage0 {digital_in} d_f3 d_f2 d_f1]",
        "+ [" + " ".join(outputs) + "] logic",
        "",
        "* outputs back to analog; force and tap lines through kit buffers as on the chip",
        f".model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=100p t_fall=100p",
        "abridge_out [" + " ".join(f"d_dout{b}" for b in range(8)) + " " + " ".join(f"d_{n}" for n in lines_out) + "]",
        "+ [" + " ".join(f"dout{b}" for b in range(8)) + " " + " ".join(f"{n}_raw" for n in lines_out) + "] to_analog",
        *[f"xbuf_{n} {n} {n}_raw vddd 0 sg13g2_buf_1" for n in lines_out],
        "",
        "* output code as one node for reading",
        "bcode code 0 v = (" + " + ".join(f"{1 << b} * v(dout{b})" for b in range(8)) + f") / {vddd}",
    ]
    if testing:
        # Weigh each 9-bit two's complement readout into one node
        readout = ([f"d_dhi{b}" for b in range(9)] + [f"d_dlo{b}" for b in range(9)] + ["d_done"])
        lines += [
            "",
            "* test readout as nodes for reading",
            "abridge_test [" + " ".join(readout) + "]",
            "+ [" + " ".join(n[2:] for n in readout) + "] to_analog",
            "breadhi readhi 0 v = (" + " + ".join(f"{1 << b} * v(dhi{b})" for b in range(8))
            + f" - 256 * v(dhi8)) / {vddd}",
            "breadlo readlo 0 v = (" + " + ".join(f"{1 << b} * v(dlo{b})" for b in range(8))
            + f" - 256 * v(dlo8)) / {vddd}",
        ]
    return lines


# Test-mode record
# TEST rises just before the first conversion of the record. TEST_DONE follows 30
# conversions later; then TEST_STAGE steps through 1 to 6, one period each, and each
# readout is read just before the next step (the logic registers it at the CLK rise).
# The first test conversion samples the taps three periods after TEST, near 1.05 us,
# once the startup bench has every tap within 1 mV of its value at every corner (1.0 us
# after the ramp). The first readout is read about two periods after TEST_DONE rises;
# test_readout() stops if TEST_DONE is low then.
TEST_START_NS = 750.0
TEST_READ_PERIODS = 31


def test_schedule():
    """Return the times in ns at which TEST_STAGE takes 1 to 6, and the read times."""
    steps = [TEST_START_NS + (TEST_READ_PERIODS + k) * PERIOD_NS + 25 for k in range(6)]
    return steps, [t + 95 for t in steps]


def test_sources(vddd):
    """Return the sources of TEST and TEST_STAGE for a test-mode record."""
    steps, _ = test_schedule()
    lines = ["* test mode from just before the record, TEST_STAGE stepped once TEST_DONE is up",
             f"vtest test 0 pwl(0 0 {TEST_START_NS - 20}n 0 {TEST_START_NS - 19.8}n {vddd})"]
    for bit in (2, 1, 0):
        points = ["0 0"]
        level = 0
        for stage, moment in zip(range(1, 7), steps):
            new = (stage >> bit) & 1
            if new != level:
                points += [f"{moment}n {level * vddd}", f"{moment + 0.2}n {new * vddd}"]
                level = new
        lines.append(f"vstage{bit} stage{bit} 0 pwl(" + " ".join(points) + ")")
    return lines


def stop_time_ns(test=False):
    """Return the end of the sine record, or with test of the test-mode record."""
    if test:
        _, reads = test_schedule()
        return reads[-1] + 5
    return START_NS + (CONVERSIONS + LATENCY_PERIODS + 2) * PERIOD_NS


def deck(settings, test=False):
    """Return the converter deck: a sine record, or with test a test-mode record at common mode."""
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    stop_ns = stop_time_ns(test)
    if test:
        _, reads = test_schedule()
        title = "Napel converter in test mode, input at common mode"
        inputs = ["vinp inp_src 0 1.5", "rinp inp_src inp 50", "vinn inn_src 0 1.5", "rinn inn_src inn 50"]
        saves = ".save v(clk) v(code) v(readhi) v(readlo) v(done)"
        reading = ["echo \"# time_s readhi readlo done\" > readout.txt"]
        for moment in reads:
            # A failed measure keeps its old value, so start each from an impossible one
            # The measure is not named done: a vector of that name would hide the node v(done)
            reading += ["let hi = 1e3", "let lo = 1e3", "let ready = -1",
                        f"meas tran hi find v(readhi) at={moment}n",
                        f"meas tran lo find v(readlo) at={moment}n",
                        f"meas tran ready find v(done) at={moment}n",
                        f"echo \"{moment * 1e-9:.4e} $&hi $&lo $&ready\" >> readout.txt"]
        logic = logic_lines(vddd, test_sources(vddd), TEST_START_NS)
    else:
        half = AMPLITUDE_V / 2
        title = f"Napel converter, {CONVERSIONS} conversions of a 1 MHz -1 dBFS sine"
        inputs = [f"vinp inp_src 0 sin(1.5 {half} {INPUT_HZ} {START_NS}n)", "rinp inp_src inp 50",
                  f"vinn inn_src 0 sin(1.5 {-half} {INPUT_HZ} {START_NS}n)", "rinn inn_src inn 50"]
        saves = ".save v(xadc.p1h) v(clk) v(code) i(vdda) i(vddd) i(vdda_clock) i(vddd_clock) v(vrefp) v(vrefn)"
        reading = [
            f"meas tran idda avg i(vdda) from={START_NS}n to={stop_ns}n",
            f"meas tran iddd avg i(vddd) from={START_NS}n to={stop_ns}n",
            f"meas tran idda_clock avg i(vdda_clock) from={START_NS}n to={stop_ns}n",
            f"meas tran iddd_clock avg i(vddd_clock) from={START_NS}n to={stop_ns}n",
            f"let clock = -(idda_clock * {vdd} + iddd_clock * {vddd})",
            f"let power = -(idda * {vdd} + iddd * {vddd}) + clock",
            "echo \"power $&power\" > record.txt",
            "echo \"clock $&clock\" >> record.txt",
            f"meas tran vrefp_avg avg v(vrefp) from={START_NS}n to={stop_ns}n",
            f"meas tran vrefn_avg avg v(vrefn) from={START_NS}n to={stop_ns}n",
            "let vref = vrefp_avg - vrefn_avg",
            "echo \"vref $&vref\" >> record.txt",
            "wrdata waves.txt v(xadc.p1h) v(clk) v(code)",
        ]
        logic = logic_lines(vddd)
    return "\n".join([
        title,
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
        f".include {ROOT}/circuits/flash.spice",
        f".include {ROOT}/circuits/core.spice",
        f".include {ROOT}/circuits/napel.spice",
        f".include {STDCELLS}",
        "* Use KLU, which is twice as fast here; this deck has no .noise.",
        f".options klu method={METHOD} reltol={RELTOL}",
        "",
        "* supplies, ramped so that start-up is part of the run",
        f"vdda vdda 0 pwl(0 0 {RAMP_NS}n {vdd})",
        f"vddd vddd 0 pwl(0 0 {RAMP_NS}n {vddd})",
        "* the phase generator and the shifters of phases and test lines on their own branch",
        f"vdda_clock vdda_clock 0 pwl(0 0 {RAMP_NS}n {vdd})",
        f"vddd_clock vddd_clock 0 pwl(0 0 {RAMP_NS}n {vddd})",
        "",
        "* Start the decoupled taps at their settled values. The switch junctions still pull",
        "* VCM down while VDDA is low, and the core's start-up pulls every tap, so the ladder's",
        "* power-up path, which the startup bench checks at every corner, must settle them.",
        ".ic v(xadc.tap2)=1.375 v(xadc.tap3)=1.4375 v(vcm)=1.5 v(xadc.tap5)=1.5625 v(xadc.tap6)=1.625",
        "",
        "* references and input through 50 ohm",
        "vrefp refp_src 0 1.75",
        "rrefp refp_src vrefp 50",
        "vrefn refn_src 0 1.25",
        "rrefn refn_src vrefn 50",
        *inputs,
        "",
        "* bias current from VDDA, so VDDA's current includes it",
        "ibias vdda ibias 10u",
        "",
        "* clock through a kit inverter; CLK falls at 50 ns + k x 100 ns",
        f"vclk clk_src 0 pulse(0 {vddd} {PERIOD_NS / 2}n 200p 200p {PERIOD_NS / 2 - 0.2}n {PERIOD_NS}n)",
        "xclk clk clk_src vddd 0 sg13g2_inv_1",
        "",
        *logic,
        "",
        "* Save only what the record needs; every node of this deck over 8 us takes gigabytes.",
        saves,
        f".tran 0.1n {stop_ns}n 0 {MAX_STEP_NS}n",
        ".control",
        "set num_threads=1",
        "run",
        "echo converter: transient done",
        *reading,
        "* Keep the logic's ports as the co-simulation saw them, for a replay in Icarus alone",
        f"eprvcd {' '.join(logic_ports(test))} > logic.vcd",
        "echo converter: measures done",
        ".endc",
        ".end", ""])


def run_deck(folder, name, text, label="converter", stop_ns=None):
    """Write a deck, run it in ngspice in its folder with its progress, and stop when ngspice fails."""
    if ngspice.run(folder, name, text, label, progress_ns=PROGRESS_NS, stop_ns=stop_ns) != 0:
        sys.exit(f"{label}: ngspice failed, see {name}.log")


def test_readout(settings, folder):
    """Run the converter in test mode and return {stage: (TEST_DIFF_HI, TEST_DIFF_LO)}."""
    logic = ROOT / "build/napel_logic.vvp"
    if not logic.exists():
        sys.exit(f"converter: {logic} is missing; run make logic first")
    run_deck(folder, "testmode", deck(settings, test=True), "testmode", stop_time_ns(test=True))
    readout = {}
    rows = [line.split() for line in (folder / "readout.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) != 6:
        sys.exit(f"converter: {len(rows)} readouts in readout.txt, not 6")
    for stage, fields in zip(range(1, 7), rows):
        try:
            hi, lo, done = (float(f) for f in fields[1:4])
        except ValueError:
            sys.exit(f"converter: unreadable readout {fields!r}")
        if abs(hi) > 256 or abs(lo) > 256:
            sys.exit(f"converter: stage {stage}'s readout was not measured")
        if done < 0.9:
            sys.exit(f"converter: TEST_DONE is low when stage {stage}'s readout is read")
        if abs(hi - round(hi)) > 0.05 or abs(lo - round(lo)) > 0.05:
            sys.exit(f"converter: stage {stage}'s readout {hi}, {lo} is between two codes")
        readout[stage] = (int(round(hi)), int(round(lo)))
    return readout


def read_figures(path):
    """Return the total power, the clock power and the reference that the deck wrote."""
    names = ("power", "clock", "vref")
    values = {}
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in names:
            sys.exit(f"converter: unexpected line in {path}: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            sys.exit(f"converter: unreadable line in {path}: {line!r}")
    if set(values) != set(names):
        sys.exit(f"converter: {path} lacks power, clock power or reference")
    return values["power"], values["clock"], values["vref"]


def falling_edges(times, values, level, after):
    """Return the times at which a waveform falls through a level, interpolated."""
    edges = []
    for i in range(1, len(times)):
        if times[i] > after and values[i - 1] >= level > values[i]:
            share = (values[i - 1] - level) / (values[i - 1] - values[i])
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return edges


def input_voltage(moment):
    """Return the differential input of the sine record at a moment in seconds."""
    return AMPLITUDE_V * math.sin(2 * math.pi * INPUT_HZ * (moment - START_NS * 1e-9))


def value_at(times, values, moment):
    """Return the last value at or before a moment."""
    index = bisect.bisect_right(times, moment) - 1
    if index < 0:
        sys.exit(f"converter: no data at {moment} s")
    return values[index]


def model_agreement(settings, folder, inputs, codes):
    """Return the largest |model code - transistor code| on the converter's own record.

    The model's parameters come from block decks that this bench runs itself at its
    corner; no result of another bench is read.
    """
    work = folder / "model"
    work.mkdir(exist_ok=True)
    try:
        values = block_parameters(settings, work, "converter", MODEL_SEED)
        parameters = work / "model_parameters.txt"
        write_parameters(parameters, values)
        model_codes = run_model(inputs, parameters, work, "converter")
        with open(work / "agreement.txt", "w") as table:
            table.write("# input_v transistor_code model_code\n")
            for vin, code, model_code in zip(inputs, codes, model_codes):
                table.write(f"{vin:+.6f} {code} {model_code}\n")
        return code_difference(model_codes, codes)
    except ParameterError as error:
        sys.exit(f"converter: {error}")


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    logic = ROOT / "build/napel_logic.vvp"
    if not logic.exists():
        sys.exit(f"converter: {logic} is missing; run make logic first")
    print(f"converter: corner {os.environ.get('SIGNOFF_CORNER', '?')}, writing the deck", flush=True)
    run_deck(folder, "converter", deck(settings), stop_ns=stop_time_ns())
    power, clock_power, vref = read_figures(folder / "record.txt")
    rows = read_columns(folder / "waves.txt", 6)
    times = [r[0] for r in rows]
    vdd = float(settings["SIGNOFF_VDD"])
    vddd = float(settings["SIGNOFF_VDDD"])
    starts = falling_edges(times, [r[1] for r in rows], vdd / 2, START_NS * 1e-9)[:CONVERSIONS]
    clocks = falling_edges(times, [r[3] for r in rows], vddd / 2, START_NS * 1e-9 - 5e-9)[:CONVERSIONS]
    if len(starts) != CONVERSIONS or len(clocks) != CONVERSIONS:
        sys.exit(f"converter: {len(starts)} sampling edges and {len(clocks)} clock edges, not {CONVERSIONS}")

    # Read each sample's code
    output = [r[5] for r in rows]
    codes = []
    for edge in starts:
        code = value_at(times, output, edge + LATENCY_PERIODS * PERIOD_NS * 1e-9)
        rounded = round(code)
        if abs(code - rounded) > 0.05:
            sys.exit(f"converter: code {code} for the sample after {edge} s is between two codes")
        codes.append(int(rounded))

    # Fit the sampling instant
    low, high, step = (x * 1e-9 for x in DELAY_GRID_NS)
    try:
        delay = fit_delay(codes, starts, input_voltage, low, high, step)
    except ValueError as error:
        sys.exit(f"converter: no sampling instant: {error}")
    print(f"converter: stage 1 samples {-delay * 1e9:.2f} ns before Phi1 crosses VDDA/2, "
          "fitted to the record", flush=True)

    # Compare with an ideal quantizer at each sampling instant
    instants = [edge + delay for edge in starts]
    inputs = [input_voltage(moment) for moment in instants]
    delays = [moment - clock_time for moment, clock_time in zip(instants, clocks)]
    errors = code_errors(codes, inputs)
    with open(folder / "codes.txt", "w") as table:
        table.write("# time_s input_v code ideal error\n")
        for sample_time, vin, code, error in zip(instants, inputs, codes, errors):
            table.write(f"{sample_time:.6e} {vin:+.6f} {code} {ideal_code(vin)} {error:+d}\n")
    print(f"code_error_lsb = {max(abs(e) for e in errors)}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"clock_power_mw = {clock_power * 1e3:.4f}")
    print(f"vref_v = {vref:.5f}")
    print(f"aperture_delay_ns = {sum(delays) / len(delays) * 1e9:.3f}")

    # Convert the same inputs with the model
    print("converter: the model on the same inputs, from this corner's block decks", flush=True)
    print(f"model_error_lsb = {model_agreement(settings, folder, inputs, codes)}")


if __name__ == "__main__":
    main()
