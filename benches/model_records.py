"""Long records on the real-number model: bursts, run lengths and off levels."""

import argparse
import concurrent.futures
import hashlib
import pathlib
import re
import shlex
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402

SOURCES = [ROOT / "rtl" / "amebrx_seq.sv", ROOT / "model" / "amebrx.sv", ROOT / "benches" / "model" / "burst_tb.sv"]
TOP = "burst_tb"
PARAMETER_FILE = "amebrx_params.svh"
TEST_OFFSET_V = 0.02
MAX_JOBS = 3
BURST_OFF_UA = 20.0
BURST_AMP_UA = 30.0
PRBS15_BITS = 2 ** 15 - 1
TRANSISTOR_BURST_BITS = 131

# transistor records at tt on commit 7854ed3 (doc/design_notes.rst)
TRANSISTOR_RUN_ERRORS = {32: 0, 36: 0, 40: 0, 44: 0, 48: 4}
TRANSISTOR_OFF_ERRORS = {
    (0, 4): 0, (0, 8): 0, (0, 16): 0, (0, 30): 0,
    (20, 4): 0, (20, 8): 0, (20, 16): 0, (20, 30): 0,
    (50, 4): 49, (50, 8): 3, (50, 16): 0, (50, 30): 0,
    (100, 4): 63, (100, 8): 63, (100, 16): 6, (100, 30): 0,
    (150, 4): 63, (150, 8): 63, (150, 16): 63, (150, 30): 63,
}
TRANSISTOR_BURST_ERRORS = 0

PARAMETER_LINE = re.compile(r"^\s*\.([A-Z][A-Z0-9_]*)\(([^()]+)\),?\s*$")


class RecordError(Exception):
    pass


def read_parameters(folder):
    path = folder / PARAMETER_FILE
    if not path.exists():
        raise RecordError(f"{path}: no such parameter file (run signoff sim signoff/amebrx.toml model first)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PARAMETER_LINE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: unreadable line")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: {match.group(2)} is no number") from None
    if values.get("LIM_OFFSET_V") != TEST_OFFSET_V:
        raise RecordError(f"{path}: LIM_OFFSET_V is {values.get('LIM_OFFSET_V')}, not the {TEST_OFFSET_V} V test offset")
    if "STEP_NS" in values:
        raise RecordError(f"{path}: sets STEP_NS, which the testbench sets")
    return path


def commit():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def check_step(step_ns):
    # the light's 50 ps grid must fall between model steps, and half a step must be whole ps
    if step_ns <= 0:
        raise RecordError("the step must be positive")
    ratio = measure.MODEL_GRID_NS / step_ns
    half_ps = step_ns * 500.0
    if abs(ratio - round(ratio)) > 1e-9 or abs(half_ps - round(half_ps)) > 1e-9:
        raise RecordError(f"a step of {step_ns} ns does not divide the {measure.MODEL_GRID_NS} ns light grid "
                          "into steps whose halves are whole ps")


def build(simulator, parameters, folder, step_ns):
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        binary = folder / f"{TOP}.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-I", str(parameters.parent), "-I", str(ROOT / "model"),
                   "-s", TOP, f"-P{TOP}.STEP_NS={step_ns}", "-o", str(binary)] + [str(path) for path in SOURCES]
        run = ["vvp", "-n", str(binary)]
    else:
        build_folder = folder / "verilator"
        shutil.rmtree(build_folder, ignore_errors=True)
        command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
                   "--build-jobs", "1", "-I" + str(parameters.parent), "-I" + str(ROOT / "model"),
                   "--top-module", TOP, f"-GSTEP_NS={step_ns}", "-Mdir", str(build_folder)]
        command += [str(path) for path in SOURCES]
        run = [str(build_folder / f"V{TOP}")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(shlex.join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{command[0]} ended with {result.returncode}, see {folder / 'build.log'}")
    return run


def run_case(run, folder, name, settings, step_ns):
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    command = run + [f"+{key}={value}" for key, value in settings.items()] + [f"+out={record}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(shlex.join(command) + "\n" + output)
    if result.returncode != 0 or re.search(r"\b(fatal|error)\b", output, re.IGNORECASE):
        raise RecordError(f"{name}: the testbench ended with {result.returncode}, see {folder / (name + '.log')}")
    found = measure.read_model_record(record)

    # the record must be the run that was asked for
    asked = dict(settings, step_ns=step_ns)
    for key, value in asked.items():
        if key in found and found[key] != type(found[key])(value):
            raise RecordError(f"{name}: the record gives {key} {found[key]}, not {value}")
    return measure.measure_model_burst(found)


def run_cases(run, folder, cases, step_ns, jobs):
    results, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_case, run, folder, name, settings, step_ns): name
                   for name, settings in cases.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except (RecordError, measure.MeasureError) as error:
                failures[name] = str(error)
    return results, failures


def number(value):
    return f"{value:g}"


def label(value):
    return number(value).replace(".", "p")


def verdict(model_errors, transistor_errors):
    if transistor_errors is None:
        return ""
    return "agrees" if (model_errors == 0) == (transistor_errors == 0) else "differs"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [header, *rows]]
    return "\n".join(lines)


# records

def burst_cases(arguments):
    cases = {"prbs15": {"pattern": "prbs15", "bits": arguments.bits},
             "prbs7": {"pattern": "prbs7", "bits": TRANSISTOR_BURST_BITS},
             "prbs7_long": {"pattern": "prbs7", "bits": arguments.bits}}
    for settings in cases.values():
        settings.update(off_ua=BURST_OFF_UA, amp_ua=BURST_AMP_UA)
    return cases


def burst_report(results):
    figures, rows = {}, []
    for name in ("prbs15", "prbs7", "prbs7_long"):
        result = results.get(name)
        if result is None:
            rows.append([name, "-", "-", "-", "-", "-"])
            continue
        for key in ("bit_errors", "bits_checked", "wake_ns", "trim_code"):
            figures[f"{name}_{key}"] = result[key]
        transistor = TRANSISTOR_BURST_ERRORS if name == "prbs7" else None
        rows.append([name, result["bits_checked"], result["bit_errors"], f"{result['wake_ns']:.1f}",
                     result["trim_code"],
                     "-" if transistor is None else f"{transistor} in 131, {verdict(result['bit_errors'], transistor)}"])
    return figures, table(["light", "bits", "errors", "wake_ns", "code", "transistors"], rows)


def run_length_cases(arguments):
    return {f"run_{bits}": {"pattern": "runs", "run_bits": bits, "off_ua": BURST_OFF_UA, "amp_ua": BURST_AMP_UA}
            for bits in arguments.run_bits}


def run_length_report(results, arguments):
    figures, rows, errors = {}, [], {}
    for bits in arguments.run_bits:
        result = results.get(f"run_{bits}")
        transistor = TRANSISTOR_RUN_ERRORS.get(bits)
        if result is None:
            rows.append([bits, "-", "-", "-" if transistor is None else transistor, ""])
            continue
        errors[bits] = result["bit_errors"]
        figures[f"run_{bits}_bit_errors"] = result["bit_errors"]
        figures[f"run_{bits}_bits_checked"] = result["bits_checked"]
        rows.append([bits, result["bits_checked"], result["bit_errors"], "-" if transistor is None else transistor,
                     verdict(result["bit_errors"], transistor)])
    longest = measure.clean_up_to(errors)
    if longest is not None and len(errors) == len(arguments.run_bits):
        figures["longest_clean_run_bits"] = longest
    return figures, table(["run_bits", "bits", "errors", "transistors", ""], rows)


def off_level_cases(arguments):
    return {f"off_{label(off)}_amp_{label(amp)}": {"pattern": "prbs7", "bits": TRANSISTOR_BURST_BITS,
                                                   "off_ua": number(off), "amp_ua": number(amp)}
            for off in arguments.off_ua for amp in arguments.amp_ua}


def off_level_report(results, arguments):
    figures, rows = {}, []
    complete = True
    by_amplitude = {amp: {} for amp in arguments.amp_ua}
    for off in arguments.off_ua:
        row, by_level = [number(off)], {}
        for amp in arguments.amp_ua:
            name = f"off_{label(off)}_amp_{label(amp)}"
            result = results.get(name)
            transistor = TRANSISTOR_OFF_ERRORS.get((off, amp))
            if result is None:
                complete = False
                row.append("-")
                continue
            errors = result["bit_errors"]
            figures[f"{name}_bit_errors"] = errors
            by_level[amp] = errors
            by_amplitude[amp][off] = errors
            cell = str(errors)
            if transistor is not None:
                cell += f" ({transistor}{'' if verdict(errors, transistor) == 'agrees' else '!'})"
            row.append(cell)
        smallest = measure.clean_from(by_level) if complete else None
        if smallest is not None:
            figures[f"smallest_clean_amp_ua_off_{label(off)}"] = smallest
        row.append("-" if smallest is None else number(smallest))
        rows.append(row)
    if complete and BURST_AMP_UA in by_amplitude:
        largest = measure.clean_up_to(by_amplitude[BURST_AMP_UA])
        if largest is not None:
            figures[f"largest_clean_off_ua_amp_{label(BURST_AMP_UA)}"] = largest
    header = ["off_ua"] + [f"{number(amp)} uA" for amp in arguments.amp_ua] + ["smallest clean"]
    note = "# transistor errors in parentheses, marked ! where only one of the two has errors"
    return figures, table(header, rows) + "\n" + note


RECORDS = {
    "burst": (burst_cases, lambda results, arguments: burst_report(results)),
    "run-length": (run_length_cases, run_length_report),
    "off-level": (off_level_cases, off_level_report),
}


def numbers(text, kind=float):
    try:
        values = [kind(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is no list of numbers") from None
    if not values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text} is empty or repeats a value")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--params", default="build/signoff/model_tt/spec/model/tt",
                        help="folder of amebrx_params.svh; its name is the corner")
    parser.add_argument("--out", help="output folder, build/model_records/RECORD by default")
    parser.add_argument("--simulator", choices=("icarus", "verilator"), default="icarus")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--step-ns", type=float, default=0.05)
    parser.add_argument("--bits", type=int, default=PRBS15_BITS, help="bits after ready of the long bursts")
    parser.add_argument("--run-bits", type=lambda text: numbers(text, int),
                        default="8,12,16,20,24,28,32,36,37,38,39,40,44,48,52,56,60,64,80,96,128")
    parser.add_argument("--off-ua", type=numbers, default=",".join(str(10 * k) for k in range(21)) + ",250,300,400")
    parser.add_argument("--amp-ua", type=numbers, default="2,3,4,6,8,12,16,30")
    arguments = parser.parse_args(argv)

    try:
        if not 1 <= arguments.jobs <= MAX_JOBS:
            raise RecordError(f"--jobs must lie between 1 and {MAX_JOBS}")
        if arguments.bits < 1 or min(arguments.run_bits) < 1 or min(arguments.amp_ua) <= 0 or min(arguments.off_ua) < 0:
            raise RecordError("bits, run lengths and amplitudes must be positive, off levels not negative")
        check_step(arguments.step_ns)
        folder = pathlib.Path(arguments.params).resolve()
        parameters = read_parameters(folder)
        out = pathlib.Path(arguments.out or ROOT / "build" / "model_records" / arguments.record).resolve()
        out.mkdir(parents=True, exist_ok=True)
        run_lines = [
            f"# commit {commit()}",
            f"# command {shlex.join(['python3', 'benches/model_records.py'] + (argv if argv is not None else sys.argv[1:]))}",
            f"# parameters {parameters} (corner {folder.name}, sha256 "
            f"{hashlib.sha256(parameters.read_bytes()).hexdigest()[:12]})",
            f"# simulator {arguments.simulator}, step {number(arguments.step_ns)} ns",
        ]
        print("\n".join(run_lines), flush=True)

        make_cases, report = RECORDS[arguments.record]
        cases = make_cases(arguments)
        run = build(arguments.simulator, parameters, out, arguments.step_ns)
        results, failures = run_cases(run, out, cases, arguments.step_ns, arguments.jobs)
    except RecordError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    figures, text = report(results, arguments)
    lines = run_lines + [f"{name} = {number(value)}" for name, value in figures.items()] + [text]
    lines += [f"# failed {name}: {failures[name]}" for name in sorted(failures)]
    (out / "record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[len(run_lines):]))
    for name in sorted(failures):
        print(f"model_records: {name}: {failures[name]}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
