"""Datasheet plots from one signoff run of signoff/amebrx.toml.

`signoff run` and `signoff sim` leave the same layout in their output folder:
spec/values.csv, and one folder a run under spec/BENCH/ named after its
point (tt, tt_sample_3).  The plots are made from what is there, and any
waveform, row or netlist that a plot needs and does not find ends the script
with an error.
"""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_cold_bcs", "ss_hot", "ff_hot")
LIMITS = ROOT / "signoff" / "amebrx.limits.toml"
SIZE_IN = (6.0, 4.0)
DPI = 100
WINDOW_BEFORE_NS = 20.0
WINDOW_AFTER_NS = 100.0


class PlotError(Exception):
    pass


def spec_folder(run):
    """The folder that holds values.csv, given the run's output folder or its spec folder."""
    run = pathlib.Path(run)
    for folder in (run / "spec", run):
        if (folder / "values.csv").is_file():
            return folder
    raise PlotError(f"{run}: no spec/values.csv")


def read_values(path):
    """Rows of values.csv as (row, where, value, unit)."""
    rows = []
    with open(path, newline="") as stream:
        table = csv.reader(stream)
        header = next(table, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(table, start=2):
            if len(fields) != 5:
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise PlotError(f"{path}:{number}: {fields[2]!r} is no number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {fields[2]} is not finite")
            rows.append((fields[0], fields[1], value, fields[3]))
    return rows


def at_corners(rows, name, corners=CORNERS):
    found = {where: value for row, where, value, _ in rows if row == name}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"values.csv has no {name} at {', '.join(missing)}")
    return [found[corner] for corner in corners]


def over_samples(rows, name):
    """{sample number: value} of a mismatch row, whose points read 'tt sample N'."""
    found = {}
    for row, where, value, _ in rows:
        if row != name:
            continue
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not match:
            raise PlotError(f"values.csv: {name} at {where!r} is no mismatch sample")
        found[int(match[2])] = value
    if not found:
        raise PlotError(f"values.csv has no samples of {name}")
    return found


def limit_of(name, bound):
    limits = tomllib.loads(LIMITS.read_text())
    for row in limits.get("spec", []):
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise PlotError(f"{LIMITS.name} gives no {bound} for {name}")


def netlist_of(folders):
    """How the circuit of these run folders was simulated, from the cells.spice that signoff wrote."""
    labels = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"{path}: no such netlist")
        extracted = re.findall(r"(?m)^\* (\S+), extracted by", path.read_text())
        labels.add(f"extracted {', '.join(extracted)}, other blocks schematic" if extracted else "schematic")
    if len(labels) != 1:
        raise PlotError(f"the runs of one figure differ in their netlists: {sorted(labels)}")
    return labels.pop()


def run_words(run, config, commit):
    report = pathlib.Path(run, "report.json")
    if report.is_file():
        try:
            facts = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise PlotError(f"{report}: {error}") from None
        if facts.get("name") != pathlib.Path(config).stem:
            raise PlotError(f"{report} is a run of {facts.get('name')}, not of {config}")
        verdict = f" (SIGNOFF {facts['verdict']})" if "verdict" in facts else ""
        return f"signoff run of {config} in {run}{verdict}, commit {commit or 'not given'}"
    return f"signoff sim of {config} in {run}, commit {commit or 'not given'}"


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, path, footnote):
    figure.text(0.01, 0.01, footnote, fontsize=5.5, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# TIA transimpedance


def plot_tia(spec, rows, path, words):
    bandwidths = at_corners(rows, "tia_bw")
    folders = [spec / "tia_ac" / corner for corner in CORNERS]
    footnote = f"{words}; {netlist_of(folders)}"
    figure, (axes,) = new_figure()
    for corner, folder, bandwidth in zip(CORNERS, folders, bandwidths):
        curve = measure.read_wrdata(folder / "tia_ac.txt")
        frequency = measure.column(curve, "frequency")
        axes.semilogx([f / 1e6 for f in frequency], measure.column(curve, "zt_db"), label=f"{corner}, {bandwidth:.0f} MHz")
    minimum = limit_of("tia_zt", "min")
    axes.axhline(minimum, color="grey", linestyle=":", linewidth=0.8, label=f"limit {minimum:g} dBohm")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_title("TIA transimpedance, 3.5 pF photodiode", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, title="corner, -3 dB", title_fontsize=7)
    finish(figure, path, footnote)


# burst acquisition


def acquisition_window(digital, vdd):
    time = measure.column(digital, "time")
    half = vdd / 2
    acquire = measure.first_crossing(time, measure.column(digital, "v(acquire)"), half, 1)
    ready = measure.first_crossing(time, measure.column(digital, "v(ready)"), half, 1)
    if ready <= acquire:
        raise PlotError("ready rises before acquire")
    return acquire - WINDOW_BEFORE_NS * 1e-9, min(ready + WINDOW_AFTER_NS * 1e-9, time[-1])


def clip(time, values, begin, end):
    kept = [(t, v) for t, v in zip(time, values) if begin <= t <= end]
    if len(kept) < 2:
        raise PlotError("no samples inside the acquisition window")
    return [t * 1e9 for t, _ in kept], [v for _, v in kept]


def plot_burst(spec, path, words):
    folder = spec / "burst" / "tt"
    footnote = f"{words}; {netlist_of([folder])}"
    digital = measure.read_wrdata(folder / "burst.txt")
    analog = measure.read_wrdata(folder / "burst_analog.txt")
    vdd = max(measure.column(digital, "v(en)"))
    begin, end = acquisition_window(digital, vdd)
    figure, (shift, limiter, logic) = new_figure(3)

    analog_time = measure.column(analog, "time")
    difference = [1e3 * (p - n) for p, n in zip(measure.column(analog, "v(ls_p)"), measure.column(analog, "v(ls_n)"))]
    shift.plot(*clip(analog_time, difference, begin, end), linewidth=0.7)
    shift.set_ylabel("ls_p - ls_n\n(mV)", fontsize=7)

    for name, label in (("v(xrx.lim_outp)", "lim_outp"), ("v(xrx.lim_outn)", "lim_outn")):
        limiter.plot(*clip(analog_time, measure.column(analog, name), begin, end), linewidth=0.7, label=label)
    limiter.set_ylabel("Limiter (V)", fontsize=7)
    limiter.legend(fontsize=6, loc="lower right")

    # logic traces stacked one above the other
    digital_time = measure.column(digital, "time")
    for offset, name in enumerate(("dout", "ready", "acquire")):
        times, values = clip(digital_time, measure.column(digital, f"v({name})"), begin, end)
        logic.plot(times, [v / vdd + 1.5 * offset for v in values], linewidth=0.7)
        logic.text(begin * 1e9, 1.5 * offset + 0.5, name + " ", fontsize=6, ha="right", va="center")
    logic.set_yticks([])
    logic.set_xlabel("Time (ns)")
    logic.set_xlim(begin * 1e9, end * 1e9)
    for axes in (shift, limiter, logic):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    amplitude = stimulus.BURST_ON_UA - stimulus.BURST_OFF_UA
    shift.set_title(
        f"PRBS7 burst acquisition at tt ({stimulus.BURST_OFF_UA:g} uA off, {amplitude:g} uA amplitude, 20 mV offset)",
        fontsize=8,
    )
    finish(figure, path, footnote)


# duty-cycle distortion over mismatch


def dcd_samples(rows):
    after = over_samples(rows, "dcd")
    before = over_samples(rows, "dcd_untrimmed")
    if sorted(after) != sorted(before):
        raise PlotError("dcd and dcd_untrimmed have different samples")
    samples = sorted(after)
    return samples, [after[s] for s in samples], [before[s] for s in samples]


def plot_dcd(spec, rows, path, words):
    samples, after, before = dcd_samples(rows)
    folders = [spec / "dcd" / f"tt_sample_{sample}" for sample in samples]
    footnote = f"{words}; {netlist_of(folders)}"
    figure, (axes,) = new_figure()
    width = 0.38
    labels = [f"before trim, {min(before):.2f} to {max(before):.2f}%", f"after trim, {min(after):.2f} to {max(after):.2f}%"]
    axes.bar([s - width / 2 for s in samples], before, width, label=labels[0])
    axes.bar([s + width / 2 for s in samples], after, width, label=labels[1])
    maximum = limit_of("dcd", "max")
    axes.axhline(maximum, color="grey", linestyle=":", linewidth=0.8, label=f"limit after trim {maximum:g}%")
    axes.set_xticks(samples)
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("DCD (%)")
    axes.set_title(f"DCD of the {stimulus.DCD_HIGH_UA:g} uA p-p 1010 at tt, {len(samples)} mismatch samples", fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7)
    finish(figure, path, footnote)
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="output folder of signoff run or signoff sim")
    parser.add_argument("--config", default="signoff/amebrx.toml")
    parser.add_argument("--commit", default="", help="commit that the run was made from")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        spec = spec_folder(args.run)
        rows = read_values(spec / "values.csv")
        words = run_words(spec.parent if spec.name == "spec" else spec, args.config, args.commit)
        plot_tia(spec, rows, out / "amebrx_tia_zt.png", words)
        plot_burst(spec, out / "amebrx_burst.png", words)
        plot_dcd(spec, rows, out / "amebrx_dcd.png", words)
    except (PlotError, measure.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
