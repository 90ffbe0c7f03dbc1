import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import screen  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_BINARY = ROOT / "build" / "model" / "slicer_model_run"

CLOCK_PERIOD = 1.25e-9
FIRST_EDGE = 0.1e-9
# coarse ramp over more than the trim range at code 0, then a fine ramp about its transition
COARSE_DECISIONS = 21
COARSE_LOW_MV = -48.0
COARSE_STEP_MV = 4.8
FINE_DECISIONS = 15
FINE_STEP_MV = 1.2


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; the model bench runs under signoff")
    return value


def section(text, start, end, source):
    begin = text.find(start)
    finish = text.find(end, begin + 1)
    if begin < 0 or finish < 0:
        fail(f"{source} has changed: '{start}' to '{end}' not found")
    return text[begin:finish]


def replace(text, old, new, source):
    if old not in text:
        fail(f"{source} has changed: '{old}' not found")
    return text.replace(old, new)


def testbench():
    # the whole slicer of the residual bench, with the half units and the input sources
    # taken apart so that either half unit and a ramp or pulse can be set alone
    source = "benches/held_testbench.spice"
    text = (ROOT / source).read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(".include"))
    text = replace(text, ".param held=0", ".param h=0 overdrive=0 ramp_rate=0 held=0", source)
    # each input is the common mode, a ramp, a pulse and half of vd in series, and vinp and
    # vinn keep their names, so that the bisection sets vd on them as in the residual bench
    text = replace(text, "vinp inp_source vcm dc {vd/2}",
                   "vinp inp_source inp_step dc {vd/2}\n"
                   "vinp_step inp_step inp_ramp pulse({-overdrive/2} {overdrive/2} 0.7n 60p 60p 1.19n 2.5n)\n"
                   "binp_ramp inp_ramp vcm v = {ramp_rate}*time/2",
                   source)
    text = replace(text, "vinn vcm inn_source dc {vd/2}",
                   "vinn inn_step inn_source dc {vd/2}\n"
                   "vinn_step inn_step inn_ramp pulse({overdrive/2} {-overdrive/2} 0.7n 60p 60p 1.19n 2.5n)\n"
                   "binn_ramp vcm inn_ramp v = {ramp_rate}*time/2",
                   source)
    # once the code is held, half_p is low and half_n follows the source ehalf
    core = re.search(r"^xcore (.*) slicer_core$", text, re.MULTILINE)
    pins = core.group(1).split() if core else []
    if len(pins) != 21:
        fail(f"{source} has changed: no xcore line with the 21 pins of slicer_core")
    half_p, half_n = pins[7:9]
    pins[7:9] = ["model_half_p", "model_half_n"]
    text = text.replace(core.group(0), "\n".join([
        f"bmodel_half_p model_half_p 0 v = v(held_select) > 0.5 ? v(code_half_p) : v({half_p})",
        f"bmodel_half_n model_half_n 0 v = v(held_select) > 0.5 ? v(code_half) : v({half_n})",
        "ehalf code_half 0 vdd 0 {h}",
        "ehalfp code_half_p 0 vdd 0 0",
        f"xcore {' '.join(pins)} slicer_core"]))
    logic = (ROOT / "spice/slicer_cal_logic.spice").read_text().replace("$ROOT", str(ROOT))
    return logic + "\n" + text


def control():
    lines = (ROOT / "benches/model.control").read_text()
    lines = re.sub(r"^\.include (\S+)", rf".include {ROOT}/benches/\1", lines, flags=re.MULTILINE)
    for name, value in (("COARSE_DECISIONS", COARSE_DECISIONS), ("COARSE_LOW", COARSE_LOW_MV * 1e-3),
                        ("COARSE_STEP", COARSE_STEP_MV * 1e-3), ("FINE_DECISIONS", FINE_DECISIONS),
                        ("FINE_STEP", FINE_STEP_MV * 1e-3), ("FIRST_EDGE", FIRST_EDGE),
                        ("CLOCK_PERIOD", CLOCK_PERIOD)):
        lines = lines.replace(name, f"{value:.6g}")
    return lines


def run_ngspice(deck, name, directory):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log_path = directory / f"{name}.log"
    with open(log_path, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice failed on {path} (see {log_path})")
    return log_path.read_text()


def values(text, prefix):
    found = {}
    for match in re.finditer(rf"^{prefix} (\S+) (\S+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            fail(f"unreadable {prefix} line for {match.group(1)}: {match.group(2)}")
    return found


def need(found, names, source):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        fail(f"{source} did not give {', '.join(missing)}")


def half_fraction(half_mv, unit_mv, knee_units):
    # the fraction of a unit that moves shift(n) = unit*n/(1 + n/knee) by the half step at code 0
    return half_mv / (unit_mv - half_mv / knee_units)


def trim_law(shift_3_mv, shift_31_mv):
    # unit and knee of shift(n) = unit*n/(1 + n/knee) through codes 3 and 31
    ratio = (3 * shift_31_mv) / (31 * shift_3_mv)
    if abs(1 - ratio) < 1e-6:
        return shift_3_mv / 3, 1e9
    knee_units = (31 * ratio - 3) / (1 - ratio)
    return shift_3_mv * (1 + 3 / knee_units) / 3, knee_units


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    directory = Path(environment("SIGNOFF_DIR"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    if not MODEL_BINARY.exists():
        fail(f"{MODEL_BINARY} is missing; make model builds it")

    # transistors: search, model parameters and screening ramp of one sample
    commands = control()
    deck = "\n".join([
        "* model parameters, transistor search and screening ramp of one sample",
        f".include {header}",
        f".include {netlist}",
        testbench(),
        commands,
        ".end",
    ])
    log = run_ngspice(deck, "slicer", directory)
    transient = values(log, "figure")
    need(transient, ["held_code", "threshold_zero_mv", "threshold_pos_3_mv", "threshold_neg_3_mv",
                     "threshold_pos_31_mv", "threshold_neg_31_mv", "threshold_half_n_mv",
                     "threshold_half_p_mv", "threshold_held_mv", "delay_5mv_ps", "delay_20mv_ps",
                     "window_ps", "fine_low_mv"], "the transistor run")
    coarse = values(log, "coarse")
    decisions = values(log, "ramp")
    if len(coarse) != COARSE_DECISIONS or len(decisions) != FINE_DECISIONS:
        fail(f"the ramps gave {len(coarse)} and {len(decisions)} decisions of {COARSE_DECISIONS} and {FINE_DECISIONS}")

    # noise of the first stage over the window of the extracted core
    source = "benches/noise.sp"
    noise_text = (ROOT / source).read_text()
    circuit = section(noise_text, "* first stage in evaluation", ".control", source)
    analysis = section(noise_text, "noise v(noise_dip, noise_din)", "print input_rms_mv", source)
    analysis = replace(analysis, "let window = $window_value",
                       f"let window = {transient['window_ps'] * 1e-12:.6g}", source)
    noise_deck = "\n".join([
        "* input-referred noise of the first stage, an estimate from .noise over the window",
        f".include {header}",
        f".include {netlist}",
        circuit,
        ".control",
        "set num_threads=1",
        analysis,
        'echo "figure input_rms_mv $&input_rms_mv"',
        ".endc",
        ".end",
    ])
    noise = values(run_ngspice(noise_deck, "noise", directory), "figure")
    need(noise, ["input_rms_mv"], "the noise run")

    # model parameters
    offset_mv = transient["threshold_zero_mv"]
    shift_p_3_mv = transient["threshold_pos_3_mv"] - offset_mv
    shift_n_3_mv = offset_mv - transient["threshold_neg_3_mv"]
    range_p_mv = transient["threshold_pos_31_mv"] - offset_mv
    range_n_mv = offset_mv - transient["threshold_neg_31_mv"]
    half_n_mv = offset_mv - transient["threshold_half_n_mv"]
    half_p_mv = transient["threshold_half_p_mv"] - offset_mv
    if min(shift_p_3_mv, shift_n_3_mv, range_p_mv, range_n_mv, half_n_mv, half_p_mv) <= 0:
        fail("a trim shift is not positive (see slicer.log)")
    unit_p_mv, knee_p_units = trim_law(shift_p_3_mv, range_p_mv)
    unit_n_mv, knee_n_units = trim_law(shift_n_3_mv, range_n_mv)

    # each half unit as the fraction of a unit of its own side that moves that side's fitted trim
    # law by its measured half step at code 0; the halves differ by their own mismatch
    half_fraction_p = half_fraction(half_p_mv, unit_p_mv, knee_p_units)
    half_fraction_n = half_fraction(half_n_mv, unit_n_mv, knee_n_units)
    if half_fraction_p <= 0 or half_fraction_n <= 0:
        fail(f"a half step ({half_p_mv:.3f} mV p, {half_n_mv:.3f} mV n) lies beyond the trim law of its side")
    regeneration_ps = (transient["delay_5mv_ps"] - transient["delay_20mv_ps"]) / math.log(4)
    parameters = {
        "offset_mv": offset_mv,
        "unit_p_mv": unit_p_mv,
        "unit_n_mv": unit_n_mv,
        "knee_p_units": knee_p_units,
        "knee_n_units": knee_n_units,
        "half_fraction_p": half_fraction_p,
        "half_fraction_n": half_fraction_n,
        "noise_mv": noise["input_rms_mv"],
        "delay_5mv_ps": transient["delay_5mv_ps"],
        "regeneration_ps": regeneration_ps,
    }

    # model
    arguments = [f"+{name}={value:.6g}" for name, value in parameters.items()]
    result = subprocess.run([str(MODEL_BINARY), *arguments, f"+noise_seed={seed}", "+verilator+quiet"],
                            capture_output=True, text=True)
    (directory / "model.log").write_text(result.stdout + result.stderr)
    model = values(re.sub(r"^(model_\w+) = ", r"model \1 ", result.stdout, flags=re.MULTILINE), "model")
    if result.returncode != 0 or "model_code" not in model or "model_residual_mv" not in model:
        fail(f"the model run failed (see {directory / 'model.log'})")

    # screening at code 0, as a tester would
    ramp_file = directory / "ramp.txt"
    ramp_lines = ["* input_mv q, the fine ramp, one decision a clock edge, code 0"]
    for index in range(FINE_DECISIONS):
        input_mv = transient["fine_low_mv"] + index * FINE_STEP_MV
        ramp_lines.append(f"{input_mv:.4f} {int(decisions[str(index)])}")
    ramp_file.write_text("\n".join(ramp_lines) + "\n")
    coarse_lines = ["* input_mv q, the coarse ramp that placed the fine one, code 0"]
    for index in range(COARSE_DECISIONS):
        coarse_lines.append(f"{COARSE_LOW_MV + index * COARSE_STEP_MV:.4f} {int(coarse[str(index)])}")
    (directory / "coarse.txt").write_text("\n".join(coarse_lines) + "\n")
    try:
        screen_offset_mv = screen.ramp_offset(screen.read_decisions(ramp_file))
    except (OSError, ValueError) as error:
        fail(f"screening: {error}")
    screen_code = screen.held_code(screen_offset_mv, unit_p_mv, unit_n_mv, half_fraction_p, half_fraction_n,
                                   parameters["knee_p_units"], parameters["knee_n_units"])

    held_code = int(round(transient["held_code"]))
    model_code = int(round(model["model_code"]))
    print("parameters measured on slicer_core extracted by Magic, noise from .noise of the "
          "first_stage schematic over the extracted core's window")
    transistor_residual_mv = transient["threshold_held_mv"]
    model_residual_mv = model["model_residual_mv"]
    print(f"code_difference = {model_code - held_code}")
    print(f"residual_difference_mv = {model_residual_mv - transistor_residual_mv:.3f}")
    print(f"residual_mv = {transistor_residual_mv:.3f}")
    print(f"model_residual_mv = {model_residual_mv:.3f}")
    print(f"screen_code_difference = {held_code - screen_code}")
    print(f"held_code = {held_code}")
    print(f"model_code = {model_code}")
    print(f"screen_code = {screen_code}")
    print(f"offset_mv = {offset_mv:.3f}")
    print(f"screen_offset_mv = {screen_offset_mv:.3f}")
    print(f"unit_p_mv = {unit_p_mv:.3f}")
    print(f"unit_n_mv = {unit_n_mv:.3f}")
    print(f"range_p_mv = {range_p_mv:.2f}")
    print(f"range_n_mv = {range_n_mv:.2f}")
    print(f"knee_p_units = {parameters['knee_p_units']:.4g}")
    print(f"knee_n_units = {parameters['knee_n_units']:.4g}")
    print(f"shift_p_3_mv = {shift_p_3_mv:.3f}")
    print(f"shift_n_3_mv = {shift_n_3_mv:.3f}")
    print(f"half_p_mv = {half_p_mv:.3f}")
    print(f"half_n_mv = {half_n_mv:.3f}")
    print(f"half_fraction_p = {half_fraction_p:.4f}")
    print(f"half_fraction_n = {half_fraction_n:.4f}")
    print(f"noise_mv = {noise['input_rms_mv']:.3f}")
    print(f"delay_5mv_ps = {transient['delay_5mv_ps']:.1f}")
    print(f"delay_20mv_ps = {transient['delay_20mv_ps']:.1f}")
    print(f"regeneration_ps = {regeneration_ps:.1f}")
    print(f"window_ps = {transient['window_ps']:.1f}")


if __name__ == "__main__":
    main()
