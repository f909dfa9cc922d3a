"""The sequencer's testbench around the model, in Icarus and Verilator, and its
reset test in Icarus. Both work in $SIGNOFF_DIR and print `name = number` lines.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "amebrx_seq.sv"
MODEL = ROOT / "model" / "amebrx.sv"
BENCH = ROOT / "benches" / "sequencer_tb.sv"
RESET_BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"

COUNT = re.compile(r"^([a-z_]+) = (\d+)$")
RESET_COUNTS = ("reset_cycles", "run_cycles", "searched_wakes", "forced_wakes",
                "unknown_in_reset", "unknown_after_reset", "unknown_outputs")


class BenchError(Exception):
    pass


def counts_of(text):
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = int(match.group(2))
    return found


def run_steps(folder, name, steps):
    output = []
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output.append(result.stdout + result.stderr)
        (folder / f"{name}.log").write_text("\n".join(output))
        if result.returncode != 0:
            raise BenchError(f"{name}: {pathlib.Path(command[0]).name} ended with {result.returncode}")
    return output[-1]


def icarus(folder, name, top, sources):
    binary = folder / f"{name}.vvp"
    compile_step = ["iverilog", "-g2012", "-Wall", "-I", str(MODEL.parent), "-s", top, "-o", str(binary)]
    compile_step += [str(path) for path in sources]
    return run_steps(folder, name, [compile_step, ["vvp", "-n", str(binary)]])


def verilator(folder, name, top, sources):
    build = folder / name
    shutil.rmtree(build, ignore_errors=True)
    compile_step = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME",
                    "-Wno-UNUSEDSIGNAL", "--build-jobs", "1", "-I" + str(MODEL.parent), "--top-module", top,
                    "-Mdir", str(build)]
    compile_step += [str(path) for path in sources]
    return run_steps(folder, name, [compile_step, [str(build / f"V{top}")]])


def bench(folder):
    sources = [RTL, MODEL, BENCH]
    failures = {}
    for simulator, run in (("icarus", icarus), ("verilator", verilator)):
        output = run(folder, f"sequencer_{simulator}", "sequencer_tb", sources)
        found = counts_of(output)
        if "failures" not in found:
            raise BenchError(f"{simulator}: no failures line")
        failed = [line for line in output.splitlines() if re.search(r"\sFAIL\s", line)]
        if len(failed) != found["failures"]:
            raise BenchError(f"{simulator}: {len(failed)} FAIL lines for failures = {found['failures']}")
        for line in failed:
            print(f"{simulator}: {line.strip()}")
        failures[simulator] = found["failures"]
    print(f"failures_icarus = {failures['icarus']}")
    print(f"failures_verilator = {failures['verilator']}")
    print(f"failures = {failures['icarus'] + failures['verilator']}")


def reset(folder):
    output = icarus(folder, "sequencer_reset", "sequencer_reset_tb", [RTL, RESET_BENCH])
    found = counts_of(output)
    missing = [name for name in RESET_COUNTS if name not in found]
    if missing:
        raise BenchError(f"reset test: no {', '.join(missing)}")

    # a run that never reached ready by both paths proves little
    for name in ("reset_cycles", "run_cycles", "searched_wakes", "forced_wakes"):
        if found[name] == 0:
            raise BenchError(f"reset test: {name} = 0")
    for name in RESET_COUNTS:
        print(f"{name} = {found[name]}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=("bench", "reset"))
    arguments = parser.parse_args()
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise BenchError("SIGNOFF_DIR is not set")
        folder = pathlib.Path(directory).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if arguments.test == "bench":
            bench(folder)
        else:
            reset(folder)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
