"""Waveform measurements of the amebrx testbenches.

Each testbench writes its waveforms with wrdata into $SIGNOFF_DIR, and
`python3 benches/measure.py BENCH` prints its figures as `name = number`.
Anything missing or unreadable raises, so that the run fails.
"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import stimulus  # noqa: E402


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(waveforms, name):
    for key in waveforms:
        if key.lower() == name.lower():
            return waveforms[key]
    raise MeasureError(f"no waveform {name}")


def crossings(time, value, level):
    """Times at which value crosses level, each with +1 (rising) or -1 (falling)."""
    found = []
    for index in range(1, len(time)):
        before = value[index - 1] - level
        after = value[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            when = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((when, 1 if after >= 0 else -1))
    return found


def first_crossing(time, value, level, direction, after=-math.inf):
    for when, sense in crossings(time, value, level):
        if sense == direction and when >= after:
            return when
    raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level} after {after}")


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when} lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return value[low] + share * (value[high] - value[low])


def count_bit_errors(time, dout, level, bits, start, unit, count_from, max_latency_bits=8):
    """Bit errors of dout against bits sent from start, one every unit.

    The sampling phase is the eye centre, half a unit after the mean phase of
    the dout crossings; the whole-bit latency is the one with the fewest
    errors.  Bits are counted when their sample lies at or after count_from
    and inside the record.
    """
    if unit <= 0:
        raise MeasureError("the unit interval must be positive")
    edges = [when for when, _ in crossings(time, dout, level) if when >= start]
    if edges:
        angle_x = sum(math.cos(2 * math.pi * (when - start) / unit) for when in edges)
        angle_y = sum(math.sin(2 * math.pi * (when - start) / unit) for when in edges)
        phase = (math.atan2(angle_y, angle_x) / (2 * math.pi)) % 1.0 * unit
    else:
        phase = 0.0
    best = None
    for latency in range(max_latency_bits + 1):
        delay = phase + 0.5 * unit + latency * unit
        errors = checked = 0
        first_sample = None
        for index, bit in enumerate(bits):
            sample = start + index * unit + delay
            if sample < count_from or sample > time[-1]:
                continue
            received = 1 if value_at(time, dout, sample) >= level else 0
            errors += received != bit
            checked += 1
            if first_sample is None:
                first_sample = sample
        if checked and (best is None or errors < best["errors"]):
            best = {"errors": errors, "checked": checked, "delay": delay, "first_sample": first_sample}
    if best is None:
        raise MeasureError("no bit lies inside the counted window")
    return best


def duty_errors(time, dout, level, count_from, periods, unit):
    """(T_high - T_low) / (2 unit) in percent for each whole period from the first rise after count_from."""
    edges = [(when, sense) for when, sense in crossings(time, dout, level) if when >= count_from]
    while edges and edges[0][1] < 0:
        edges.pop(0)
    needed = 2 * periods + 1
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} dout crossings after {count_from}, {needed} needed")
    edges = edges[:needed]
    for (_, sense), (_, next_sense) in zip(edges, edges[1:]):
        if sense == next_sense:
            raise MeasureError("dout crossings do not alternate")
    errors = []
    for k in range(periods):
        high = edges[2 * k + 1][0] - edges[2 * k][0]
        low = edges[2 * k + 2][0] - edges[2 * k + 1][0]
        errors.append(100.0 * (high - low) / (2 * unit))
    return errors


def duty_cycle_distortion(time, dout, level, count_from, periods, unit):
    """|T_high - T_low| / (2 unit) in percent, over whole periods from the first rise after count_from."""
    errors = duty_errors(time, dout, level, count_from, periods, unit)
    return abs(sum(errors) / periods)


def duty_settling(time, dout, level, count_from, periods, unit):
    """DCD of the first period after count_from, and its change over the last four periods."""
    if periods < 4:
        raise MeasureError("the change needs four periods or more")
    errors = duty_errors(time, dout, level, count_from, periods, unit)
    return abs(errors[0]), abs(errors[-1] - errors[-4])


def period_averages(time, value, start, period, count):
    """Mean of value over each of count periods from start (trapezoids on the record's points)."""
    averages = []
    for index in range(count):
        begin = start + index * period
        end = begin + period
        if begin < time[0] or end > time[-1]:
            raise MeasureError(f"period {begin}..{end} lies outside the record")
        points = [(begin, value_at(time, value, begin))]
        points += [(t, v) for t, v in zip(time, value) if begin < t < end]
        points.append((end, value_at(time, value, end)))
        area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
        averages.append(area / period)
    return averages


def step_response(time, value, step_time, period, before=4, after=None, band=0.02):
    """Overshoot in percent of the step, and the time to stay within band of it.

    value is averaged over each period; the start is the mean of `before`
    periods ahead of the step, the end the mean of the last four periods.
    """
    if after is None:
        after = int((time[-1] - step_time) // period)
    if after < 8:
        raise MeasureError("fewer than eight periods after the step")
    initial = sum(period_averages(time, value, step_time - before * period, period, before)) / before
    averages = period_averages(time, value, step_time, period, after)
    final = sum(averages[-4:]) / 4
    step = final - initial
    if step == 0:
        raise MeasureError("the response does not move")
    sign = 1 if step > 0 else -1
    overshoot = max(0.0, max(sign * (average - final) for average in averages)) / abs(step)
    settled_index = 0
    for index, average in enumerate(averages):
        if abs(average - final) > band * abs(step):
            settled_index = index + 1
    return {
        "overshoot_pct": 100.0 * overshoot,
        "settle_ns": settled_index * period,
        "step": step,
    }


def moving_average(time, value, period, at):
    """Mean of value over (t - period, t] for each t in at, from the running integral."""
    integral = [0.0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        integral.append(integral[-1] + step * (value[index] + value[index - 1]) / 2)
    averages = []
    for when in at:
        if when - period < time[0] or when > time[-1]:
            raise MeasureError(f"window ending at {when} lies outside the record")
        averages.append((value_at(time, integral, when) - value_at(time, integral, when - period)) / period)
    return averages


def release_settling(time, value, release, period, band=0.02, resolution=1e-9):
    """Time from release until the one-period moving average of value stays within
    band of its largest excursion from the final value (the mean of the last four
    periods), interpolated between points resolution apart."""
    if time[-1] - release < 12 * period:
        raise MeasureError("fewer than twelve periods after the release")
    count = int((time[-1] - release - period) / resolution)
    at = [release + period + index * resolution for index in range(count + 1)]
    averages = moving_average(time, value, period, at)
    final = sum(moving_average(time, value, period, [time[-1] - k * period for k in range(4)])) / 4
    excursion = max(abs(average - final) for average in averages)
    if excursion == 0:
        raise MeasureError("the level shift does not move after the release")
    limit = band * excursion
    ends = moving_average(time, value, period, [time[-1], time[-1] - 4 * period])
    if abs(ends[0] - ends[1]) > limit:
        raise MeasureError("the level shift still moves over the last four periods")
    last = None
    for index, average in enumerate(averages):
        if abs(average - final) > limit:
            last = index
    if last is None:
        return {"settle_ns": (at[0] - release) * 1e9, "excursion": excursion, "final": final}
    if last == len(averages) - 1:
        raise MeasureError("the level shift has not settled by the end of the record")
    outside = abs(averages[last] - final) - limit
    inside = abs(averages[last + 1] - final) - limit
    share = outside / (outside - inside)
    settled = at[last] + share * resolution
    return {"settle_ns": (settled - release) * 1e9, "excursion": excursion, "final": final}


def average_power(time, supplies, begin, end):
    """Mean power, in W, of (volts, current waveform) pairs over begin..end."""
    total = 0.0
    for volts, current in supplies:
        charge = sum(period_averages(time, current, begin, end - begin, 1))
        total += volts * abs(charge)
    return total


def read_code(waveforms, when, level):
    time = column(waveforms, "time")
    code = 0
    for index in range(5):
        code |= (1 if value_at(time, column(waveforms, f"v(code{index})"), when) >= level else 0) << index
    return code


def check_light_start(time, acquire, level, light_ns, after=-math.inf):
    t_acquire = first_crossing(time, acquire, level, 1, after=after)
    late = light_ns * 1e-9 - t_acquire
    if not 0 <= late <= stimulus.LIGHT_DELAY_NS * 1e-9 + 0.5e-9:
        raise MeasureError(f"the light starts {late:.3e} s after acquire")


def measure_burst(waveforms, vdd):
    time = column(waveforms, "time")
    half = vdd / 2
    t_en = first_crossing(time, column(waveforms, "v(en)"), half, 1)
    t_ready = first_crossing(time, column(waveforms, "v(ready)"), half, 1)
    bits = stimulus.burst_bits()
    light = stimulus.BURST_LIGHT_NS * 1e-9
    check_light_start(time, column(waveforms, "v(acquire)"), half, stimulus.BURST_LIGHT_NS)
    result = count_bit_errors(
        time, column(waveforms, "v(dout)"), half, bits, light, stimulus.UNIT_INTERVAL_NS * 1e-9, t_ready
    )
    power = average_power(
        time,
        [(vdd, column(waveforms, "i(vvdda)")), (vdd, column(waveforms, "i(vvddd)"))],
        t_ready,
        time[-1],
    )
    return {
        "bit_errors": result["errors"],
        "bits_checked": result["checked"],
        "wake_ns": (max(t_ready, result["first_sample"]) - t_en) * 1e9,
        "power_mw": power * 1e3,
        "trim_code": read_code(waveforms, t_ready, half),
        "latency_ns": result["delay"] * 1e9,
    }


def measure_dcd(waveforms, vdd):
    time = column(waveforms, "time")
    half = vdd / 2
    dout = column(waveforms, "v(dout)")
    ready = column(waveforms, "v(ready)")
    unit = stimulus.UNIT_INTERVAL_NS * 1e-9
    periods = stimulus.DCD_PERIODS
    t_ready = first_crossing(time, ready, half, 1)
    t_forced = first_crossing(time, ready, half, 1, after=stimulus.DCD_EN_HIGH_NS * 1e-9)
    at_ready, change = duty_settling(time, dout, half, t_ready, periods, unit)
    return {
        "dcd_pct": duty_cycle_distortion(time, dout, half, t_ready, periods, unit),
        "dcd_ready_pct": at_ready,
        "dcd_change_pct": change,
        "dcd_untrimmed_pct": duty_cycle_distortion(time, dout, half, t_forced, periods, unit),
        "trim_code": read_code(waveforms, t_ready, half),
    }


def measure_dcd_forced(waveforms, vdd):
    """DCD of the two trim_force wakes, the first at a code below the centre, the second above it."""
    time = column(waveforms, "time")
    half = vdd / 2
    dout = column(waveforms, "v(dout)")
    ready = column(waveforms, "v(ready)")
    acquire = column(waveforms, "v(acquire)")
    unit = stimulus.UNIT_INTERVAL_NS * 1e-9
    periods = stimulus.DCD_PERIODS
    figures = {}
    for name, en_ns, acquire_ns, code in zip(
        ("below", "above"), stimulus.FORCED_EN_NS, stimulus.FORCED_ACQUIRE_NS, stimulus.FORCED_CODES
    ):
        check_light_start(time, acquire, half, acquire_ns + stimulus.LIGHT_DELAY_NS, after=en_ns * 1e-9)
        t_ready = first_crossing(time, ready, half, 1, after=en_ns * 1e-9)
        if read_code(waveforms, t_ready, half) != code:
            raise MeasureError(f"the {name} wake runs at code {read_code(waveforms, t_ready, half)}, not {code}")
        at_ready, change = duty_settling(time, dout, half, t_ready, periods, unit)
        figures[f"dcd_{name}_pct"] = duty_cycle_distortion(time, dout, half, t_ready, periods, unit)
        figures[f"dcd_{name}_ready_pct"] = at_ready
        figures[f"dcd_{name}_change_pct"] = change
    return figures


def measure_run_length(waveforms, vdd, run_bits):
    """Bit errors after ready of the run_length testbench's 1010 and runs of run_bits."""
    time = column(waveforms, "time")
    half = vdd / 2
    check_light_start(time, column(waveforms, "v(acquire)"), half, stimulus.BURST_LIGHT_NS)
    t_ready = first_crossing(time, column(waveforms, "v(ready)"), half, 1)
    result = count_bit_errors(
        time,
        column(waveforms, "v(dout)"),
        half,
        stimulus.run_length_bits(run_bits),
        stimulus.BURST_LIGHT_NS * 1e-9,
        stimulus.UNIT_INTERVAL_NS * 1e-9,
        t_ready,
    )
    return {"run_bits": run_bits, "bit_errors": result["errors"], "bits_checked": result["checked"]}


def measure_off_level(waveforms, vdd, off_ua, amp_ua):
    """Bit errors after ready of the burst's PRBS7 at another off level and amplitude."""
    time = column(waveforms, "time")
    half = vdd / 2
    dout = column(waveforms, "v(dout)")
    check_light_start(time, column(waveforms, "v(acquire)"), half, stimulus.BURST_LIGHT_NS)
    t_ready = first_crossing(time, column(waveforms, "v(ready)"), half, 1)
    result = count_bit_errors(
        time,
        dout,
        half,
        stimulus.burst_bits(),
        stimulus.BURST_LIGHT_NS * 1e-9,
        stimulus.UNIT_INTERVAL_NS * 1e-9,
        t_ready,
    )
    return {
        "off_ua": off_ua,
        "amp_ua": amp_ua,
        "bit_errors": result["errors"],
        "bits_checked": result["checked"],
        "dout_high_pct": 100.0 * high_share(time, dout, half, t_ready, time[-1]),
        "trim_code": read_code(waveforms, t_ready, half),
    }


def high_share(time, value, level, begin, end):
    """Share of begin..end during which value lies at or above level."""
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"{begin}..{end} lies outside the record")
    high = [1.0 if v >= level else 0.0 for v in value]
    return period_averages(time, high, begin, end - begin, 1)[0]


def measure_loop_step(large, small, step_time, period):
    """Overshoot and settling of the large and the small test offset step, each from its own
    record; overshoot_pct is the larger of the two overshoots."""
    figures, steps = {}, {}
    for name, waveforms in (("large", large), ("small", small)):
        time = column(waveforms, "time")
        shift = [p - n for p, n in zip(column(waveforms, "v(ls_p)"), column(waveforms, "v(ls_n)"))]
        result = step_response(time, shift, step_time, period)
        steps[name] = abs(result["step"])
        figures[f"overshoot_{name}_pct"] = result["overshoot_pct"]
        figures[f"settle_{name}_ns"] = result["settle_ns"] * 1e9
    if steps["large"] <= steps["small"]:
        raise MeasureError("the large step moves the level shift no more than the small one")
    figures["overshoot_pct"] = max(figures["overshoot_large_pct"], figures["overshoot_small_pct"])
    return figures


def read_run_bits(folder):
    path = pathlib.Path(folder, "run_bits.txt")
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    try:
        value = float(path.read_text().split()[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: no run length in it") from None
    if value != int(value) or value < 1:
        raise MeasureError(f"{path}: {value} is no run length")
    return int(value)


def read_levels(folder):
    """Off level and amplitude in uA, as the off_level testbench wrote them."""
    path = pathlib.Path(folder, "levels.txt")
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        off_ua, amp_ua = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"{path}: expected an off level and an amplitude, found {words}") from None
    if not (math.isfinite(off_ua) and math.isfinite(amp_ua)) or off_ua < 0 or amp_ua <= 0:
        raise MeasureError(f"{path}: off level {off_ua} and amplitude {amp_ua} are no light")
    return off_ua, amp_ua


# model records, from benches/model/burst_tb.sv

MODEL_RECORD_FIELDS = {
    "pattern": str, "bits": int, "run_bits": int, "off_ua": float, "amp_ua": float, "step_ns": float,
    "light_ns": float, "dout": int, "en_ns": float, "acquire_ns": float, "ready_ns": float,
    "code": int, "end_ns": float,
}
MODEL_GRID_NS = 0.05


def read_model_record(path):
    """Settings, time stamps (ns) and dout changes of one model testbench run."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such record")
    record = {"edges": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        try:
            if words[0] == "edge" and len(words) == 3:
                record["edges"].append((float(words[1]), int(words[2])))
                continue
            kind = MODEL_RECORD_FIELDS.get(words[0])
            if kind is None or len(words) != 2:
                raise MeasureError(f"{where}: unexpected line '{line.strip()}'")
            if words[0] in record:
                raise MeasureError(f"{where}: {words[0]} given twice")
            record[words[0]] = kind(words[1])
        except ValueError:
            raise MeasureError(f"{where}: unreadable line '{line.strip()}'") from None
    missing = [name for name in MODEL_RECORD_FIELDS if name not in record]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if any(not math.isfinite(record[name]) for name, kind in MODEL_RECORD_FIELDS.items() if kind is float):
        raise MeasureError(f"{path}: a stamp or level is not a number")
    if not record["en_ns"] < record["acquire_ns"] < record["light_ns"] <= record["ready_ns"] < record["end_ns"]:
        raise MeasureError(f"{path}: en, acquire, light, ready and end are out of order")
    level, last = record["dout"], record["light_ns"]
    for when, new_level in record["edges"]:
        if new_level == level or new_level not in (0, 1):
            raise MeasureError(f"{path}: dout goes from {level} to {new_level} at {when} ns")
        if not last < when <= record["end_ns"]:
            raise MeasureError(f"{path}: the dout change at {when} ns is out of order")
        level, last = new_level, when
    return record


def edge_waveform(record, grid=MODEL_GRID_NS):
    """dout from its changes, each a ramp over the grid step before its stamp, because the
    testbench sees a change one grid step after the step in which it happened at the latest."""
    time, value = [record["light_ns"]], [float(record["dout"])]
    for when, level in record["edges"]:
        if when - grid > time[-1]:
            time.append(when - grid)
            value.append(value[-1])
        if when > time[-1]:
            time.append(when)
            value.append(float(level))
        else:
            value[-1] = float(level)
    if record["end_ns"] > time[-1]:
        time.append(record["end_ns"])
        value.append(value[-1])
    return time, value


def measure_model_burst(record):
    """Bit errors from ready, against the bits that the testbench sent, and the wake-up time."""
    try:
        bits = stimulus.model_bits(record["pattern"], record["bits"], record["run_bits"])
    except ValueError as error:
        raise MeasureError(str(error)) from None
    unit = stimulus.UNIT_INTERVAL_NS
    if record["ready_ns"] - record["light_ns"] != stimulus.BURST_FIRST_COUNTED * unit:
        raise MeasureError(f"ready at {record['ready_ns']} ns is not {stimulus.BURST_FIRST_COUNTED} bits "
                           f"after the light start at {record['light_ns']} ns")
    time, dout = edge_waveform(record)
    result = count_bit_errors(time, dout, 0.5, bits, record["light_ns"], unit, record["ready_ns"])
    return {
        "bit_errors": result["errors"],
        "bits_checked": result["checked"],
        "wake_ns": max(record["ready_ns"], result["first_sample"]) - record["en_ns"],
        "trim_code": record["code"],
        "latency_ns": result["delay"],
    }


def clean_up_to(errors):
    """The largest point below which, itself included, every point has no error (None if the
    smallest fails)."""
    found = None
    for point in sorted(errors):
        if errors[point] != 0:
            break
        found = point
    return found


def clean_from(errors):
    """The smallest point above which, itself included, every point has no error (None if the
    largest fails)."""
    found = None
    for point in sorted(errors, reverse=True):
        if errors[point] != 0:
            break
        found = point
    return found


def main(argv):
    benches = ("burst", "dcd", "dcd_forced", "loop_step", "run_length", "off_level")
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: measure.py " + "|".join(benches), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd_text:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        waveforms = read_wrdata(pathlib.Path(folder, f"{bench}.txt"))
        if bench == "burst":
            figures = measure_burst(waveforms, float(vdd_text))
        elif bench == "dcd":
            figures = measure_dcd(waveforms, float(vdd_text))
        elif bench == "dcd_forced":
            figures = measure_dcd_forced(waveforms, float(vdd_text))
        elif bench == "run_length":
            figures = measure_run_length(waveforms, float(vdd_text), read_run_bits(folder))
        elif bench == "off_level":
            figures = measure_off_level(waveforms, float(vdd_text), *read_levels(folder))
        else:
            small = read_wrdata(pathlib.Path(folder, "loop_step_small.txt"))
            figures = measure_loop_step(waveforms, small, LOOP_STEP_NS * 1e-9, LOOP_PERIOD_NS * 1e-9)
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


LOOP_STEP_NS = 800.0
LOOP_PERIOD_NS = 2 * stimulus.UNIT_INTERVAL_NS

if __name__ == "__main__":
    sys.exit(main(sys.argv))
