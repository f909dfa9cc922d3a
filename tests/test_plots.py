import csv
import json
import math
import pathlib
import shutil
import struct
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASE = ROOT / "tests" / "cases" / "plots" / "values.csv"
EXTRACTED = "* The cells of bench {bench}\n* amebrx_tia, extracted by Magic\n.subckt amebrx_tia a b\n.ends amebrx_tia\n.subckt amebrx_lim a b\n.ends amebrx_lim\n"
SCHEMATIC = "* The cells of bench {bench}\n.subckt amebrx_tia a b\n.ends amebrx_tia\n.subckt amebrx_lim a b\n.ends amebrx_lim\n"


def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_run(tmp_path, cells=EXTRACTED):
    """A run folder laid out as signoff leaves it, with the case's values.csv and made-up waveforms."""
    run = tmp_path / "run"
    spec = run / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASE, spec / "values.csv")

    # one-pole transimpedance curves
    for corner, pole in zip(plots.CORNERS, (330e6, 350e6, 430e6, 230e6, 300e6), strict=True):
        folder = spec / "tia_ac" / corner
        folder.mkdir(parents=True)
        frequencies = [1e5 * 10 ** (k / 10) for k in range(54)]
        rows = [(f, 20 * math.log10(900 / math.hypot(1, f / pole))) for f in frequencies]
        write_columns(folder / "tia_ac.txt", ["frequency", "zt_db"], rows)
        (folder / "cells.spice").write_text(cells.format(bench="tia_ac"))

    # burst: acquire at 600 ns, ready at 952 ns, a 1010 on dout from 620 ns
    folder = spec / "burst" / "tt"
    folder.mkdir(parents=True)
    times = [k * 1e-9 for k in range(1101)]

    def step(at_ns):
        return [1.2 if t >= at_ns * 1e-9 else 0.0 for t in times]

    dout = [1.2 if t >= 620e-9 and int((t - 620e-9) / 4e-9) % 2 == 0 else 0.0 for t in times]
    digital = list(zip(times, step(50), step(600), step(952), dout))
    write_columns(folder / "burst.txt", ["time", "v(en)", "v(acquire)", "v(ready)", "v(dout)"], digital)
    analog = [(t, 0.76 + d / 100, 0.74, 0.8 + d / 4, 1.1 - d / 4) for t, d in zip(times, dout)]
    write_columns(folder / "burst_analog.txt", ["time", "v(ls_p)", "v(ls_n)", "v(xrx.lim_outp)", "v(xrx.lim_outn)"], analog)
    (folder / "cells.spice").write_text(cells.format(bench="burst"))

    for sample in range(1, 11):
        folder = spec / "dcd" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells.format(bench="dcd"))
    return run


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def edit_values(run, keep=lambda row: True, change=lambda row: row):
    path = run / "spec" / "values.csv"
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    rows = [rows[0]] + [change(row) for row in rows[1:] if keep(row)]
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)


# whole runs


def test_three_small_plots_from_a_run(tmp_path):
    run = make_run(tmp_path)
    out = tmp_path / "out"
    out.mkdir()
    assert plots.main([str(run), "--commit", "abc1234", "--out", str(out)]) == 0
    for name in ("amebrx_tia_zt.png", "amebrx_burst.png", "amebrx_dcd.png"):
        path = out / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100_000


def test_the_spec_folder_serves_as_well(tmp_path):
    run = make_run(tmp_path)
    assert plots.main([str(run / "spec"), "--out", str(tmp_path)]) == 0


@pytest.mark.parametrize(
    "damage",
    [
        lambda run: (run / "spec" / "tia_ac" / "ss_hot" / "tia_ac.txt").unlink(),
        lambda run: (run / "spec" / "burst" / "tt" / "burst_analog.txt").unlink(),
        lambda run: (run / "spec" / "burst" / "tt" / "cells.spice").unlink(),
        lambda run: (run / "spec" / "dcd" / "tt_sample_4" / "cells.spice").unlink(),
        lambda run: (run / "spec" / "values.csv").unlink(),
        lambda run: edit_values(run, keep=lambda row: row[:2] != ["tia_bw", "ff_hot"]),
        lambda run: edit_values(run, keep=lambda row: row[:2] != ["dcd_untrimmed", "tt sample 7"]),
        lambda run: edit_values(run, keep=lambda row: not row[0].startswith("dcd")),
        lambda run: edit_values(run, change=lambda row: row[:2] + ["x"] + row[3:] if row[0] == "dcd" else row),
        lambda run: edit_values(run, change=lambda row: row[:4] if row[0] == "tia_zt" else row),
        lambda run: (run / "spec" / "tia_ac" / "tt" / "tia_ac.txt").write_text("frequency zt_db\n1e5 59\n"),
        lambda run: (run / "spec" / "tia_ac" / "tt" / "cells.spice").write_text(SCHEMATIC.format(bench="tia_ac")),
        lambda run: (run / "report.json").write_text(json.dumps({"name": "amebrx_tia", "verdict": "PASS"})),
        lambda run: (run / "report.json").write_text("{"),
    ],
)
def test_anything_missing_or_garbled_fails(tmp_path, damage):
    run = make_run(tmp_path)
    damage(run)
    assert plots.main([str(run), "--out", str(tmp_path)]) == 1


# parts


def test_dcd_samples_are_paired_by_number_whatever_their_order(tmp_path):
    rows = plots.read_values(CASE)
    samples, after, before = plots.dcd_samples(rows)
    assert samples == list(range(1, 11))
    assert after[4] == 3.0 and before[4] == 7.5
    assert plots.dcd_samples(list(reversed(rows))) == (samples, after, before)


@pytest.mark.parametrize("order", [1, -1])
def test_dcd_legend_gives_the_range_either_way(tmp_path, order):
    rows = [
        ("dcd", "tt sample 1", 0.5, "%"),
        ("dcd", "tt sample 2", 2.75, "%"),
        ("dcd_untrimmed", "tt sample 1", 8.5, "%"),
        ("dcd_untrimmed", "tt sample 2", 1.25, "%"),
    ][::order]
    run = make_run(tmp_path)
    labels = plots.plot_dcd(run / "spec", rows, tmp_path / "dcd.png", "words")
    assert labels == ["before trim, 1.25 to 8.50%", "after trim, 0.50 to 2.75%"]


def test_a_sample_row_without_a_sample_fails():
    with pytest.raises(plots.PlotError):
        plots.over_samples([("dcd", "tt", 1.0, "%")], "dcd")


def test_corner_values_come_in_corner_order():
    rows = plots.read_values(CASE)
    assert plots.at_corners(rows, "tia_bw") == [330.0, 350.0, 430.0, 230.0, 300.0]
    assert plots.at_corners(list(reversed(rows)), "tia_bw") == [330.0, 350.0, 430.0, 230.0, 300.0]


def test_netlist_is_read_from_the_runs(tmp_path):
    run = make_run(tmp_path)
    folders = [run / "spec" / "tia_ac" / corner for corner in plots.CORNERS]
    assert plots.netlist_of(folders) == "extracted amebrx_tia, other blocks schematic"
    plain = make_run(tmp_path / "plain", cells=SCHEMATIC)
    assert plots.netlist_of([plain / "spec" / "burst" / "tt"]) == "schematic"
    with pytest.raises(plots.PlotError):
        plots.netlist_of(folders + [plain / "spec" / "burst" / "tt"])


def test_footnote_names_the_run(tmp_path):
    run = make_run(tmp_path)
    assert plots.run_words(run, "signoff/amebrx.toml", "") == (
        f"signoff sim of signoff/amebrx.toml in {run}, commit not given"
    )
    (run / "report.json").write_text(json.dumps({"name": "amebrx", "verdict": "OPEN"}))
    assert plots.run_words(run, "signoff/amebrx.toml", "f395315") == (
        f"signoff run of signoff/amebrx.toml in {run} (SIGNOFF OPEN), commit f395315"
    )


def test_acquisition_window_spans_acquire_to_after_ready(tmp_path):
    run = make_run(tmp_path)
    digital = plots.measure.read_wrdata(run / "spec" / "burst" / "tt" / "burst.txt")
    begin, end = plots.acquisition_window(digital, 1.2)
    assert begin == pytest.approx(580e-9, abs=1e-9)
    assert end == pytest.approx(1052e-9, abs=1e-9)
