"""The model testbench: block parameters, then the offset loop's release on the
model and on the transistors at one corner.

signoff runs it once for each corner with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set, and reads the `name = number` lines that it prints.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RELEASE_CODE = 24
RELEASE_NS = 300.0
RELEASE_PERIOD_NS = 8.0
# both records end 800 ns after the release; at ss_hot, the slowest corner, the
# transistors' settling then reads 0.3 ns shorter than with 1000 ns
RECORD_NS = 800.0
SETTLE_BAND = 0.02
TEST_OFFSET_V = 0.02
POWER_RELEASE_NS = 200.05

# every parameter of model/amebrx.sv that the testbench measures; the others are
# the model's time step and the test offset, which the testbenches set
MEASURED = (
    "ZT_OHM", "TIA_BW_HZ", "TIA_OFFSET_V", "DAC_UNIT_A", "LS_GAIN", "LS_OFFSET_V",
    "STAGE1_GAIN", "STAGE2_GAIN", "STAGE3_GAIN", "STAGE1_LIMIT_V", "STAGE2_LIMIT_V", "STAGE3_LIMIT_V",
    "STAGE1_SHAPE", "STAGE2_SHAPE", "STAGE3_SHAPE", "STAGE1_BW_HZ", "STAGE2_BW_HZ", "STAGE3_BW_HZ",
    "LIM_CM_V", "PEAK_R_OHM", "FOLLOWER_VT_V", "FOLLOWER_BODY", "FOLLOWER_NUT_V", "FOLLOWER_IS_A",
    "SOURCE_C_F", "GATE_C_OFF_F", "GATE_C_SPAN_F", "GATE_C_POWER", "PEAK_C_F", "PEAK_COUPLING_F",
    "DISCHARGE_A", "RESET_V", "AF_GAIN", "AF_LIMIT_V", "AF_SHAPE", "AF_BW_HZ",
    "SLICER_OFFSET_V", "SLICER_BAND_V", "SLICER_DELAY_NS", "BIAS_START_NS", "IDD_ACTIVE_A", "IDD_DOWN_A",
)
SET_BY_TESTBENCH = ("STEP_NS", "LIM_OFFSET_V")

# Q for a BER of 1e-12, twice for peak to peak
BER_FACTOR = 14.07

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found or math.isnan(found[name])]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


class Run:
    def __init__(self):
        self.folder = pathlib.Path(setting("SIGNOFF_DIR"))
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.pdk = setting("PDK_ROOT")
        self.folder.mkdir(parents=True, exist_ok=True)
        osdi = pathlib.Path(self.pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        lines = ["set ng_nomodcheck", "set num_threads=1"]
        for name in OSDI:
            if not (osdi / name).exists():
                raise BenchError(f"{osdi / name}: no such model library")
            lines.append(f"osdi {osdi / name}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def spice(self, name, values=None):
        """Runs benches/model/NAME.sp on the corner's header and netlist, and returns its figures."""
        text = (DECKS / f"{name}.sp").read_text()
        title, _, body = text.partition("\n")
        body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", self.pdk)
        for key, value in dict(values or {}, vdd=self.vdd).items():
            body = body.replace("{" + key + "}", f"{value:.9g}")
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice {name}.sp ended with {result.returncode}")
        for line in (result.stdout + result.stderr).splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise BenchError(f"ngspice {name}.sp: {line.strip()}")
        return figures_of(result.stdout)

    def table(self, name):
        return measure.read_wrdata(self.folder / name)


# block parameters

def front_end(run):
    found = require(run.spice("front"), [
        "tia_d16_v", "tia_d24_v", "ls_d16_v", "ls_d24_v", "lim_cm_v", "reset_v", "idd_active_a",
        "ls_gain", "tia_gain", "tia_bw_hz", "stage1_gain", "stage1_bw_hz",
        "stage2_gain", "stage2_bw_hz", "stage3_gain", "stage3_bw_hz", "in_rms_a"], "front")
    zt = found["tia_gain"]
    # a code step moves one unit from the dummy side to the signal side
    unit = (found["tia_d24_v"] - found["tia_d16_v"]) / (8 * 2 * zt)
    if unit <= 0:
        raise BenchError("front: a higher code does not raise tia_out against tia_ref")
    dark = 10e-9
    # the level shifter's gain at dc, where the loop acts
    shifter = (found["ls_d24_v"] - found["ls_d16_v"]) / (found["tia_d24_v"] - found["tia_d16_v"])
    return {
        "ZT_OHM": zt,
        "TIA_BW_HZ": found["tia_bw_hz"],
        "DAC_UNIT_A": unit,
        "TIA_OFFSET_V": found["tia_d16_v"] + zt * (dark - unit * (2 * 16 - 31)),
        "LS_GAIN": shifter,
        "LS_OFFSET_V": found["ls_d16_v"] - shifter * found["tia_d16_v"],
        "STAGE1_GAIN": found["stage1_gain"],
        "STAGE2_GAIN": found["stage2_gain"],
        "STAGE3_GAIN": found["stage3_gain"],
        "STAGE1_BW_HZ": found["stage1_bw_hz"],
        "STAGE2_BW_HZ": found["stage2_bw_hz"],
        "STAGE3_BW_HZ": found["stage3_bw_hz"],
        "LIM_CM_V": found["lim_cm_v"],
        "RESET_V": found["reset_v"],
        "IDD_ACTIVE_A": found["idd_active_a"],
    }, found["in_rms_a"]


def limiter_law(value, gain, swing, shape):
    linear = gain * value
    return linear / (1 + abs(linear / swing) ** shape) ** (1 / shape)


def fit_limiter(inputs, outputs, gain):
    """Swing L and shape p of y = g x / (1 + |g x / L|^p)^(1/p), least squares in y."""
    points = list(zip(inputs, outputs))[::5]
    largest = max(abs(y) for _, y in points)
    if largest <= 0:
        raise BenchError("limiter: the output does not move")
    best = None
    for shape_step in range(0, 71):
        shape = 1.0 + 0.1 * shape_step
        for swing_step in range(0, 61):
            swing = largest * (1.0 + 0.005 * swing_step)
            error = sum((limiter_law(x, gain, swing, shape) - y) ** 2 for x, y in points)
            if best is None or error < best[0]:
                best = (error, swing, shape)
    error, swing, shape = best
    return swing, shape, math.sqrt(error / len(points))


def limiter(run, gains):
    found = require(run.spice("limiter"), ["peak_c_meas_f", "peak_follow", "af_bw_hz"], "limiter")
    # each C_pk node to ground, and the coupling between them through A_f
    follow = found["peak_follow"]
    if not 0 <= follow < 1:
        raise BenchError(f"limiter: vpk_n follows vpk_p by {follow}")
    to_ground = found["peak_c_meas_f"] / (1 + follow)
    coupling = follow * to_ground / (1 - follow)
    waveforms = run.table("limiter_dc.txt")
    sweep = measure.column(waveforms, "v-sweep")
    stage1 = measure.column(waveforms, "stage1")
    stage2 = measure.column(waveforms, "stage2")
    lim = measure.column(waveforms, "lim_diff")
    vpk = measure.column(waveforms, "vpk_diff")
    shift = measure.column(waveforms, "ls_diff")

    # each stage against its own input, inverting
    stages = (("STAGE1", sweep, stage1), ("STAGE2", stage1, stage2), ("STAGE3", stage2, lim))
    found_laws = {}
    worst = 0.0
    for name, before, after in stages:
        swing, shape, rms = fit_limiter([-x for x in before], after, gains[f"{name}_GAIN"])
        found_laws[f"{name}_LIMIT_V"] = swing
        found_laws[f"{name}_SHAPE"] = shape
        worst = max(worst, rms)
    if sweep[0] >= 0 or sweep[-1] <= 0:
        raise BenchError("limiter: the sweep does not cross zero")

    # A_f from the held peaks: slope within 20 mV of balance, swing at the ends
    middle = min(range(len(sweep)), key=lambda index: abs(sweep[index]))
    pairs = [(v, s - shift[middle]) for v, s in zip(vpk, shift) if abs(v - vpk[middle]) < 0.02]
    if len(pairs) < 3:
        raise BenchError("limiter: too few points near balance for A_f's gain")
    mean_x = sum(v for v, _ in pairs) / len(pairs)
    mean_y = sum(s for _, s in pairs) / len(pairs)
    gain = (sum((v - mean_x) * (s - mean_y) for v, s in pairs)
            / sum((v - mean_x) ** 2 for v, _ in pairs))
    swing, shape, rms = fit_limiter([v - vpk[middle] for v in vpk], [x - shift[middle] for x in shift], gain)
    worst = max(worst, rms)
    if worst > 0.02 * found_laws["STAGE3_LIMIT_V"]:
        raise BenchError(f"limiter: a stage law fits only within {worst * 1e3:.1f} mV rms")
    return dict(found_laws, PEAK_C_F=to_ground, PEAK_COUPLING_F=coupling, AF_GAIN=gain, AF_LIMIT_V=swing, AF_SHAPE=shape,
                AF_BW_HZ=found["af_bw_hz"]), worst


def channel_volts(current, slope, specific):
    """The follower's gate drive above VT for a channel current, 2 n Ut ln(exp(sqrt(i/IS)) - 1)."""
    root = math.sqrt(current / specific)
    if root > 30:
        return 2 * slope * root
    return 2 * slope * math.log(math.expm1(root))


def follower_volts(current, resistance, threshold, slope, specific):
    return resistance * current + threshold + channel_volts(current, slope, specific)


def solve3(matrix, vector):
    """Gaussian elimination of a 3 x 3 system."""
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("detector: the follower fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][3] / rows[index][index] for index in range(3)]


def fit_follower(points):
    """R, VT, body factor, n Ut and IS of
    v_g - v_pk = R i + VT + body v_pk + 2 n Ut ln(exp(sqrt(i/IS)) - 1),
    least squares in volts over (i, v_pk, v_g - v_pk) points."""
    best = None
    for slope_step in range(0, 61):
        slope = 0.02 + 0.001 * slope_step
        for specific_step in range(0, 81):
            specific = 10 ** (-9 + 0.05 * specific_step)
            if any(math.sqrt(i / specific) >= 30 for i, _, _ in points):
                continue
            rows = [(i, pk, v - channel_volts(i, slope, specific)) for i, pk, v in points]
            basis = [(i, 1.0, pk) for i, pk, _ in rows]
            matrix = [[sum(b[j] * b[k] for b in basis) for k in range(3)] for j in range(3)]
            vector = [sum(b[j] * y for b, (_, _, y) in zip(basis, rows)) for j in range(3)]
            resistance, threshold, body = solve3(matrix, vector)
            error = sum((y - resistance * i - threshold - body * pk) ** 2 for i, pk, y in rows)
            if resistance > 0 and (best is None or error < best[0]):
                best = (error, resistance, threshold, body, slope, specific)
    if best is None:
        raise BenchError("detector: no follower law fits")
    error, resistance, threshold, body, slope, specific = best
    return resistance, threshold, body, slope, specific, math.sqrt(error / len(points))


SOURCE_POINTS = 11


def fit_gate_coupling(charges, couplings):
    """C_off, C_span and power of C = C_off + C_span q^power, least squares in C."""
    best = None
    for power_step in range(0, 51):
        power = 0.5 + 0.05 * power_step
        basis = [q ** power for q in charges]
        count = len(basis)
        mean_b = sum(basis) / count
        mean_c = sum(couplings) / count
        spread = sum((b - mean_b) ** 2 for b in basis)
        if spread == 0:
            continue
        span = sum((b - mean_b) * (c - mean_c) for b, c in zip(basis, couplings)) / spread
        offset = mean_c - span * mean_b
        error = sum((offset + span * b - c) ** 2 for b, c in zip(basis, couplings))
        if span > 0 and offset >= 0 and (best is None or error < best[0]):
            best = (error, offset, span, power)
    if best is None:
        raise BenchError("detector: no gate coupling law fits")
    error, offset, span, power = best
    return offset, span, power, math.sqrt(error / len(charges))


def detector(run):
    names = ["gate_high_v", "gate_mid_v"]
    for index in range(SOURCE_POINTS):
        names += [f"source{index}_net_a", f"source{index}_c_f", f"source{index}_gate_share"]
    found = require(run.spice("detector"), names, "detector")
    sweeps = [run.table(name) for name in ("detector_high.txt", "detector_mid.txt")]

    # with the follower cut off, the source takes the discharge current alone
    off = [-current for waveforms in sweeps
           for v, current in zip(measure.column(waveforms, "follower_v"), measure.column(waveforms, "net_a"))
           if v < 0.05]
    if len(off) < 6:
        raise BenchError("detector: the sweep does not reach the cut-off follower")
    discharge = sum(off) / len(off)
    if discharge <= 0:
        raise BenchError("detector: no discharge current")

    points = []
    for waveforms in sweeps:
        for v, current, peak in zip(measure.column(waveforms, "follower_v"),
                                    measure.column(waveforms, "net_a"),
                                    measure.column(waveforms, "vpk")):
            if 0.1 * discharge < current + discharge < 20e-6:
                points.append((current + discharge, peak, v))
    if len(points) < 16:
        raise BenchError("detector: too few points on the follower's law")
    resistance, threshold, body, slope, specific, rms = fit_follower(points[::2])
    if rms > 2e-3:
        raise BenchError(f"detector: the follower law fits only within {rms * 1e3:.2f} mV rms")

    # source node: C_S to ground and the gate's share, against the inversion charge q = sqrt(i / IS)
    charges, couplings, grounded = [], [], []
    for index in range(SOURCE_POINTS):
        current = max(found[f"source{index}_net_a"] + discharge, 0.0)
        total = found[f"source{index}_c_f"]
        share = found[f"source{index}_gate_share"]
        if not (0 < share < 1 and total > 0):
            raise BenchError(f"detector: source point {index} reads {total} F and a share of {share}")
        charges.append(math.sqrt(current / specific))
        couplings.append(share * total)
        grounded.append((1 - share) * total)
    offset, span, power, coupling_rms = fit_gate_coupling(charges, couplings)
    if coupling_rms > 0.1 * max(couplings):
        raise BenchError(f"detector: the gate coupling fits only within {coupling_rms * 1e15:.1f} fF rms")

    # the fit's resistance is R_pk (1 + body), because the body term sees v_pk, not the source
    return {
        "PEAK_R_OHM": resistance / (1 + body),
        "FOLLOWER_VT_V": threshold,
        "FOLLOWER_BODY": body,
        "FOLLOWER_NUT_V": slope,
        "FOLLOWER_IS_A": specific,
        "DISCHARGE_A": discharge,
        "SOURCE_C_F": sum(grounded) / len(grounded),
        "GATE_C_OFF_F": offset,
        "GATE_C_SPAN_F": span,
        "GATE_C_POWER": power,
    }, rms


def slicer(run, lim_cm):
    found = require(run.spice("slicer", {"lim_cm": lim_cm}),
                    ["slicer_up_v", "slicer_down_v", "slicer_delay_ns"], "slicer")
    band = found["slicer_up_v"] - found["slicer_down_v"]
    if band < 0:
        raise BenchError("slicer: the trip points are crossed")
    return {
        "SLICER_OFFSET_V": (found["slicer_up_v"] + found["slicer_down_v"]) / 2,
        "SLICER_BAND_V": band,
        "SLICER_DELAY_NS": found["slicer_delay_ns"],
    }


def power(run):
    run.spice("power")
    waveforms = run.table("power.txt")
    time = measure.column(waveforms, "time")
    current = measure.column(waveforms, "idd")
    level = measure.column(waveforms, "cm")
    release = POWER_RELEASE_NS * 1e-9
    down = measure.moving_average(time, current, 50e-9, [release])[0]
    final = measure.moving_average(time, level, 50e-9, [time[-1]])[0]

    # the chain counts as biased once the limiter's common mode stays within 5 mV
    last = None
    for when, value in zip(time, level):
        if when > release and abs(value - final) > 5e-3:
            last = when
    if last is None or time[-1] - last < 100e-9:
        raise BenchError("power: the limiter's common mode does not settle after pdn")
    return {"IDD_DOWN_A": down, "BIAS_START_NS": (last - release) * 1e9}


# the model

def write_parameters(parameters, path):
    lines = [f"        .{name}({value:.9g})" for name, value in sorted(parameters.items())]
    path.write_text(",\n".join(lines) + "\n")


def defaults_text(parameters):
    """The measured parameters as the model's default macros, for model/amebrx_defaults.svh."""
    missing = sorted(set(MEASURED) - set(parameters))
    extra = sorted(set(parameters) - set(MEASURED))
    if missing or extra:
        raise BenchError(f"defaults: missing {', '.join(missing) or 'none'}, unknown {', '.join(extra) or 'none'}")
    lines = ["`ifndef AMEBRX_DEFAULTS_SVH", "`define AMEBRX_DEFAULTS_SVH", ""]
    for name in sorted(parameters):
        value = parameters[name]
        if not math.isfinite(value):
            raise BenchError(f"defaults: {name} is {value}")
        lines.append(f"`define AMEBRX_{name} {value:.9g}")
    lines += ["", "`endif"]
    return "\n".join(lines) + "\n"


def run_model(run, simulator):
    sources = [ROOT / "rtl" / "amebrx_seq.sv", MODEL / "amebrx.sv", DECKS / "release_tb.sv"]
    record = run.folder / f"release_{simulator}.txt"
    parameters = [f"CODE={RELEASE_CODE}", f"RECORD_NS={RECORD_NS}"]
    if simulator == "icarus":
        binary = run.folder / "release.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-I", str(run.folder), "-I", str(MODEL), "-o", str(binary)]
        command += [f"-Prelease_tb.{value}" for value in parameters] + [str(path) for path in sources]
        steps = [command, ["vvp", "-n", str(binary), f"+out={record}"]]
    else:
        build = run.folder / "verilator"
        shutil.rmtree(build, ignore_errors=True)
        command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME",
                   "-Wno-UNUSEDSIGNAL", "--build-jobs", "1", "-I" + str(run.folder), "-I" + str(MODEL),
                   "--top-module", "release_tb", "-Mdir", str(build)]
        command += [f"-G{value}" for value in parameters] + [str(path) for path in sources]
        steps = [command, [str(build / "Vrelease_tb"), f"+out={record}"]]
    output = []
    for command in steps:
        result = subprocess.run(command, cwd=run.folder, capture_output=True, text=True)
        output.append(result.stdout + result.stderr)
        if result.returncode != 0:
            (run.folder / f"release_{simulator}.log").write_text("\n".join(output))
            raise BenchError(f"{simulator}: {command[0]} ended with {result.returncode}")
    (run.folder / f"release_{simulator}.log").write_text("\n".join(output))
    found = require(figures_of(output[-1]), ["release_ns"], f"{simulator} model")
    waveforms = measure.read_wrdata(record)
    time = measure.column(waveforms, "time")
    shift = measure.column(waveforms, "shift")
    release = found["release_ns"] * 1e-9
    settling = measure.release_settling(time, shift, release, RELEASE_PERIOD_NS * 1e-9, SETTLE_BAND)
    # the threshold's distance from the middle of the 1010 at the limiter input
    residual = settling["final"] - TEST_OFFSET_V
    return settling["settle_ns"], residual


def run_transistors(run):
    run.spice("release")
    waveforms = run.table("release.txt")
    time = measure.column(waveforms, "time")
    shift = [p - n for p, n in zip(measure.column(waveforms, "v(ls_p)"),
                                   measure.column(waveforms, "v(ls_n)"))]
    settling = measure.release_settling(time, shift, RELEASE_NS * 1e-9, RELEASE_PERIOD_NS * 1e-9,
                                        SETTLE_BAND)
    return settling["settle_ns"]


def main():
    try:
        run = Run()
        parameters, noise = front_end(run)
        stages, stage_rms = limiter(run, parameters)
        parameters.update(stages)
        follower, follower_rms = detector(run)
        parameters.update(follower)
        parameters.update(slicer(run, parameters["LIM_CM_V"]))
        parameters.update(power(run))
        write_parameters(dict(parameters, LIM_OFFSET_V=TEST_OFFSET_V), run.folder / "amebrx_params.svh")
        (run.folder / "amebrx_defaults.svh").write_text(defaults_text(parameters))

        settle_icarus, residual = run_model(run, "icarus")
        settle_verilator, _ = run_model(run, "verilator")
        settle_spice = run_transistors(run)
    except (BenchError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = [abs(settle - settle_spice) / settle_spice * 100
              for settle in (settle_icarus, settle_verilator)]

    # sensitivity estimate: noise from .noise, dead band and loop residual at the input
    to_input = parameters["ZT_OHM"] * parameters["LS_GAIN"]
    gain = parameters["STAGE1_GAIN"] * parameters["STAGE2_GAIN"] * parameters["STAGE3_GAIN"]
    band = parameters["SLICER_BAND_V"] / gain / to_input
    offset = abs(residual) / to_input
    sensitivity = BER_FACTOR * noise + 2 * offset + band

    figures = {
        "settle_spice_ns": settle_spice,
        "settle_icarus_ns": settle_icarus,
        "settle_verilator_ns": settle_verilator,
        "settle_error_icarus_pct": errors[0],
        "settle_error_verilator_pct": errors[1],
        "settle_error_pct": max(errors),
        "in_rms_na": noise * 1e9,
        "sensitivity_uapp": sensitivity * 1e6,
        "residual_ua": offset * 1e6,
        "dead_band_ua": band * 1e6,
        "follower_fit_mv": follower_rms * 1e3,
        "stage_fit_mv": stage_rms * 1e3,
    }
    for name, value in sorted(parameters.items()):
        figures["param_" + name.lower()] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
