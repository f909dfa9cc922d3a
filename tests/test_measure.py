import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import stimulus  # noqa: E402

UNIT = 4e-9


def nrz(bits, start, delay, edge=100e-12, low=0.0, high=1.2, step=50e-12, stop=None):
    """A sampled NRZ waveform of bits from start + delay, with linear edges."""
    stop = stop if stop is not None else start + delay + len(bits) * UNIT
    time, value = [], []
    t = 0.0
    while t <= stop:
        position = (t - start - delay) / UNIT
        index = math.floor(position)
        if index < 0:
            level = low
        else:
            bit = bits[min(index, len(bits) - 1)]
            previous = bits[index - 1] if index >= 1 else 0
            into = (position - index) * UNIT
            target = high if bit else low
            origin = high if previous else low
            level = target if into >= edge else origin + (target - origin) * into / edge
        time.append(t)
        value.append(level)
        t += step
    return time, value


def square(high_time, low_time, periods, start=10e-9, step=20e-12, level=1.2):
    time, value = [], []
    t = 0.0
    stop = start + periods * (high_time + low_time) + 5e-9
    while t <= stop:
        phase = (t - start) % (high_time + low_time) if t >= start else high_time + 1
        time.append(t)
        value.append(level if phase < high_time else 0.0)
        t += step
    return time, value


# crossings


def test_crossings_give_time_and_sense():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert measure.crossings(time, value, 1.5) == [(1.5, 1), (2.5, -1)]


def test_first_crossing_keeps_direction():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [2.0, 0.0, 2.0, 0.0, 2.0]
    assert measure.first_crossing(time, value, 1.0, 1) == pytest.approx(1.5)
    assert measure.first_crossing(time, value, 1.0, -1) == pytest.approx(0.5)
    assert measure.first_crossing(time, value, 1.0, -1, after=1.0) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, value, 5.0, 1)


# bit errors


def test_clean_stream_has_no_errors_and_the_right_latency():
    bits = stimulus.prbs7(60)
    time, dout = nrz(bits, 0.0, 1.3 * UNIT)
    result = measure.count_bit_errors(time, dout, 0.6, bits, 0.0, UNIT, count_from=20 * UNIT)
    assert result["errors"] == 0
    assert result["delay"] == pytest.approx(1.8 * UNIT, abs=0.05 * UNIT)
    # samples 1.8 units after each bit start: bits 19 to 59 fall at or after 20 units
    assert result["checked"] == 41


@pytest.mark.parametrize("latency_bits", [0, 5])
def test_latency_search_finds_small_and_large_delays(latency_bits):
    bits = stimulus.prbs7(80)
    time, dout = nrz(bits, 0.0, (latency_bits + 0.2) * UNIT)
    result = measure.count_bit_errors(time, dout, 0.6, bits, 0.0, UNIT, count_from=10 * UNIT)
    assert result["errors"] == 0
    assert result["delay"] == pytest.approx((latency_bits + 0.7) * UNIT, abs=0.05 * UNIT)


def test_flipped_bits_are_counted_only_inside_the_window():
    bits = stimulus.prbs7(60)
    received = list(bits)
    for index in (5, 30, 31, 45):
        received[index] ^= 1
    time, dout = nrz(received, 0.0, 0.4 * UNIT)
    result = measure.count_bit_errors(time, dout, 0.6, bits, 0.0, UNIT, count_from=20 * UNIT)
    assert result["errors"] == 3


def test_inverted_stream_is_all_errors():
    bits = [1, 0] * 30
    inverted = [1 - bit for bit in bits]
    time, dout = nrz(inverted, 0.0, 0.4 * UNIT)
    result = measure.count_bit_errors(time, dout, 0.6, bits, 0.0, UNIT, count_from=0.0, max_latency_bits=0)
    assert result["errors"] == result["checked"]


def test_stuck_output_counts_every_zero():
    bits = stimulus.prbs7(40)
    time = [k * 1e-10 for k in range(1700)]
    dout = [1.2] * len(time)
    result = measure.count_bit_errors(time, dout, 0.6, bits, 0.0, UNIT, count_from=0.0, max_latency_bits=0)
    assert result["errors"] == bits[: result["checked"]].count(0)


# duty-cycle distortion


@pytest.mark.parametrize("high,low", [(4.4e-9, 3.6e-9), (3.6e-9, 4.4e-9)])
def test_dcd_of_a_known_square_wave_either_way(high, low):
    time, dout = square(high, low, 12)
    assert measure.duty_cycle_distortion(time, dout, 0.6, 0.0, 8, UNIT) == pytest.approx(10.0, abs=0.2)


def test_dcd_scales_with_the_error():
    time, dout = square(4.2e-9, 3.8e-9, 12)
    assert measure.duty_cycle_distortion(time, dout, 0.6, 0.0, 8, UNIT) == pytest.approx(5.0, abs=0.2)


def settling_square(errors, start=10e-9, step=20e-12, level=1.2):
    """A 1010 whose period k has the duty error errors[k], in percent of a unit."""
    time, value = [], []
    edges = []
    t = start
    for error in errors:
        high = UNIT * (1 + error / 100)
        edges.append((t, t + high))
        t += 2 * UNIT
    stop = t + 5e-9
    now = 0.0
    while now <= stop:
        time.append(now)
        value.append(level if any(begin <= now < end for begin, end in edges) else 0.0)
        now += step
    return time, value


def test_duty_errors_keep_their_sign_and_order():
    time, dout = settling_square([6.0, -2.0, 0.0, 4.0])
    errors = measure.duty_errors(time, dout, 0.6, 0.0, 3, UNIT)
    assert errors == pytest.approx([6.0, -2.0, 0.0], abs=0.6)


def test_settling_gives_the_first_period_and_the_late_change():
    time, dout = settling_square([12.0, 9.0, 6.0, 5.0, 4.0, 4.0, 2.0, 1.0, 0.0])
    at_ready, change = measure.duty_settling(time, dout, 0.6, 0.0, 8, UNIT)
    assert at_ready == pytest.approx(12.0, abs=0.6)
    assert change == pytest.approx(3.0, abs=0.6)


def test_settling_of_a_falling_error_is_positive_too():
    time, dout = settling_square([-8.0, -8.0, -8.0, -8.0, -8.0, -8.0, -8.0, -1.0, 0.0])
    at_ready, change = measure.duty_settling(time, dout, 0.6, 0.0, 8, UNIT)
    assert at_ready == pytest.approx(8.0, abs=0.6)
    assert change == pytest.approx(7.0, abs=0.6)
    with pytest.raises(measure.MeasureError):
        measure.duty_settling(time, dout, 0.6, 0.0, 3, UNIT)


def test_dcd_needs_enough_periods():
    time, dout = square(4e-9, 4e-9, 3)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle_distortion(time, dout, 0.6, 0.0, 8, UNIT)


# step response


def second_order(step_time, zeta, natural, size, stop, step=0.5e-9, offset=0.0, ripple=0.0, period=8e-9):
    time, value = [], []
    t = 0.0
    while t <= stop:
        if t < step_time:
            response = 0.0
        else:
            x = t - step_time
            if zeta >= 1:
                response = 1 - (1 + natural * x) * math.exp(-natural * x)
            else:
                damped = natural * math.sqrt(1 - zeta * zeta)
                response = 1 - math.exp(-zeta * natural * x) * (
                    math.cos(damped * x) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * x)
                )
        carrier = ripple * math.copysign(1.0, math.sin(2 * math.pi * (t / period + 0.01)))
        time.append(t)
        value.append(offset + size * response + carrier)
        t += step
    return time, value


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_critically_damped_step_has_no_overshoot(size):
    time, value = second_order(400e-9, 1.0, 2 * math.pi * 5e6, size, 1.6e-6, offset=0.01, ripple=0.005)
    result = measure.step_response(time, value, 400e-9, 8e-9)
    assert result["overshoot_pct"] < 0.05
    assert result["step"] == pytest.approx(size, rel=0.01)
    # 2% of a critically damped step: natural x t = 5.83
    assert result["settle_ns"] * 1e9 == pytest.approx(5.83 / (2 * math.pi * 5e6) * 1e9, abs=9)


@pytest.mark.parametrize("size", [0.02, -0.02])
def test_underdamped_step_shows_its_overshoot(size):
    zeta = 0.69
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta * zeta))
    time, value = second_order(400e-9, zeta, 2 * math.pi * 5e6, size, 2.0e-6, ripple=0.005)
    result = measure.step_response(time, value, 400e-9, 8e-9)
    assert result["overshoot_pct"] == pytest.approx(expected, abs=0.15)


def test_step_response_needs_a_record_after_the_step():
    time, value = second_order(400e-9, 1.0, 2 * math.pi * 5e6, 0.02, 430e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, value, 400e-9, 8e-9)


# the loop_step measurement on made-up records


def loop_record(size, zeta, stop):
    time, value = second_order(800e-9, zeta, 2 * math.pi * 5e6, size, stop, ripple=0.25 * size)
    return {"time": time, "v(ls_p)": [v + 0.6 for v in value], "v(ls_n)": [0.6] * len(time)}


def write_loop_record(path, waveforms):
    rows = zip(waveforms["time"], waveforms["v(ls_p)"], waveforms["v(ls_n)"])
    path.write_text(" time v(ls_p) v(ls_n)\n" + "".join(f" {t:.6e} {p:.9e} {n:.9e}\n" for t, p, n in rows))


@pytest.mark.parametrize("ringing", ["large", "small"])
def test_loop_step_prints_the_larger_overshoot(ringing):
    zeta = 0.69
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta * zeta))
    large = loop_record(0.02, zeta if ringing == "large" else 1.0, 1.6e-6)
    small = loop_record(0.002, zeta if ringing == "small" else 1.0, 1.28e-6)
    figures = measure.measure_loop_step(large, small, 800e-9, 8e-9)
    quiet = "small" if ringing == "large" else "large"
    assert figures[f"overshoot_{ringing}_pct"] == pytest.approx(expected, abs=0.15)
    assert figures[f"overshoot_{quiet}_pct"] < 0.05
    assert figures["overshoot_pct"] == figures[f"overshoot_{ringing}_pct"]
    # 2% of a critically damped step: natural x t = 5.83
    assert figures[f"settle_{quiet}_ns"] == pytest.approx(5.83 / (2 * math.pi * 5e6) * 1e9, abs=9)


def test_loop_step_records_swapped_fail():
    large = loop_record(0.02, 1.0, 1.6e-6)
    small = loop_record(0.002, 1.0, 1.28e-6)
    with pytest.raises(measure.MeasureError):
        measure.measure_loop_step(small, large, 800e-9, 8e-9)


def test_main_fails_without_the_small_step(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_loop_record(tmp_path / "loop_step.txt", loop_record(0.02, 1.0, 1.6e-6))
    assert measure.main(["measure.py", "loop_step"]) == 1
    write_loop_record(tmp_path / "loop_step_small.txt", loop_record(0.002, 1.0, 1.28e-6))
    assert measure.main(["measure.py", "loop_step"]) == 0


# waveform files


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_wrdata_is_read_by_name(tmp_path):
    path = write(tmp_path, " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    waveforms = measure.read_wrdata(path)
    assert measure.column(waveforms, "V(A)") == [1.0, 3.0, 5.0]
    with pytest.raises(measure.MeasureError):
        measure.column(waveforms, "v(c)")


@pytest.mark.parametrize(
    "text",
    [
        " time v(a)\n 0 1\n 1e-9 x\n 2e-9 2\n",
        " time v(a)\n 0 1\n 1e-9\n 2e-9 2\n",
        " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 2\n",
        " time v(a)\n 0 1\n 0 2\n 2e-9 2\n",
        " time v(a)\n",
    ],
)
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path, text))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "burst"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


# the burst measurement on a made-up record


def burst_record(flip=(), code=26):
    bits = stimulus.burst_bits()
    received = list(bits)
    for index in flip:
        received[index] ^= 1
    light = stimulus.BURST_LIGHT_NS * 1e-9
    time, dout = nrz(received, light, 1.1e-9, step=0.1e-9, stop=stimulus.BURST_STOP_NS * 1e-9)

    def step_at(when):
        return [1.2 if t >= when else 0.0 for t in time]

    waveforms = {
        "time": time,
        "v(en)": step_at(stimulus.EN_NS * 1e-9),
        "v(acquire)": step_at(stimulus.ACQUIRE_NS * 1e-9),
        "v(ready)": step_at(stimulus.READY_NS * 1e-9),
        "v(dout)": dout,
        "i(vvdda)": [-5e-3] * len(time),
        "i(vvddd)": [-1e-4] * len(time),
    }
    for index in range(5):
        waveforms[f"v(code{index})"] = [1.2 if code >> index & 1 else 0.0] * len(time)
    return waveforms


def test_burst_figures_of_a_clean_record():
    figures = measure.measure_burst(burst_record(), 1.2)
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] >= 127
    assert figures["trim_code"] == 26
    assert figures["power_mw"] == pytest.approx(1.2 * 5.1, rel=1e-3)
    # the bit that starts at ready crosses 1.15 ns later and is sampled half a unit after that
    assert figures["wake_ns"] == pytest.approx(stimulus.READY_NS - stimulus.EN_NS + 3.15, abs=0.06)


def test_burst_counts_errors_after_ready_only():
    first = stimulus.BURST_FIRST_COUNTED
    figures = measure.measure_burst(burst_record(flip=(first - 10, first + 3, first + 100)), 1.2)
    assert figures["bit_errors"] == 2


def test_burst_reads_the_code_bit_order():
    assert measure.measure_burst(burst_record(code=0b00011), 1.2)["trim_code"] == 3
    assert measure.measure_burst(burst_record(code=0b11000), 1.2)["trim_code"] == 24


# the dcd_forced measurement on a made-up record


def forced_record(codes=stimulus.FORCED_CODES, errors=(5.0, -2.5), light_late_ns=0.0):
    # whole picoseconds, so that the edges fall on the grid
    step_ps = 100
    stop_ps = int(stimulus.FORCED_STOP_NS * 1000)
    time = [k * step_ps * 1e-12 for k in range(stop_ps // step_ps + 1)]
    dout = [0.0] * len(time)
    for acquire_ns, error in zip(stimulus.FORCED_ACQUIRE_NS, errors):
        start_ps = int((acquire_ns + stimulus.LIGHT_DELAY_NS) * 1000) + 1000
        high_ps = round(4000 * (1 + error / 100))
        for index in range(len(time)):
            into_ps = index * step_ps - start_ps
            if 0 <= into_ps < 110 * 4000 and into_ps % 8000 < high_ps:
                dout[index] = 1.2

    def steps(times_ns, ends_ns):
        return [1.2 if any(t0 * 1e-9 <= now < t1 * 1e-9 for t0, t1 in zip(times_ns, ends_ns)) else 0.0 for now in time]

    ends = (stimulus.FORCED_EN_LOW_NS, stimulus.FORCED_STOP_NS + 1)
    acquire = [t - light_late_ns for t in stimulus.FORCED_ACQUIRE_NS]
    waveforms = {
        "time": time,
        "v(en)": steps(stimulus.FORCED_EN_NS, ends),
        "v(acquire)": steps(acquire, ends),
        "v(ready)": steps(stimulus.FORCED_READY_NS, ends),
        "v(dout)": dout,
    }
    for index in range(5):
        waveforms[f"v(code{index})"] = steps(
            [stimulus.FORCED_EN_NS[k] for k in range(2) if codes[k] >> index & 1],
            [ends[k] for k in range(2) if codes[k] >> index & 1],
        )
    return waveforms


def test_forced_arms_are_told_apart():
    figures = measure.measure_dcd_forced(forced_record(), 1.2)
    assert figures["dcd_below_pct"] == pytest.approx(5.0, abs=0.3)
    assert figures["dcd_above_pct"] == pytest.approx(2.5, abs=0.3)
    assert figures["dcd_above_change_pct"] == pytest.approx(0.0, abs=0.3)


def test_forced_arm_at_the_wrong_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.measure_dcd_forced(forced_record(codes=(16, 17)), 1.2)


def test_forced_arm_with_late_light_fails():
    with pytest.raises(measure.MeasureError):
        measure.measure_dcd_forced(forced_record(light_late_ns=20.0), 1.2)


# the run_length measurement


def run_record(run_bits, flip=()):
    bits = stimulus.run_length_bits(run_bits)
    received = list(bits)
    for index in flip:
        received[index] ^= 1
    light = stimulus.BURST_LIGHT_NS * 1e-9
    time, dout = nrz(received, light, 1.1e-9, step=0.1e-9)

    def step_at(when):
        return [1.2 if t >= when else 0.0 for t in time]

    return {
        "time": time,
        "v(acquire)": step_at(stimulus.ACQUIRE_NS * 1e-9),
        "v(ready)": step_at(stimulus.READY_NS * 1e-9),
        "v(dout)": dout,
    }


def test_run_length_counts_errors_in_the_runs_only_after_ready():
    first = stimulus.RUN_1010_BITS
    figures = measure.measure_run_length(run_record(12, flip=(first - 3, first + 11, first + 30)), 1.2, 12)
    assert figures["bit_errors"] == 2
    assert figures["run_bits"] == 12
    clean = measure.measure_run_length(run_record(12), 1.2, 12)
    assert clean["bit_errors"] == 0
    assert clean["bits_checked"] >= 4 * 12 - 2


def test_run_length_of_the_wrong_pattern_shows_errors():
    assert measure.measure_run_length(run_record(8), 1.2, 16)["bit_errors"] > 0


@pytest.mark.parametrize("text", ["", "x", "0", "2.5"])
def test_garbled_run_bits_fail(tmp_path, text):
    (tmp_path / "run_bits.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_run_bits(tmp_path)


def test_run_bits_are_read(tmp_path):
    (tmp_path / "run_bits.txt").write_text("24\n")
    assert measure.read_run_bits(tmp_path) == 24
    with pytest.raises(measure.MeasureError):
        measure.read_run_bits(tmp_path / "nothing")


# the off_level measurement


def test_off_level_counts_errors_after_ready_and_keeps_the_levels():
    first = stimulus.BURST_FIRST_COUNTED
    figures = measure.measure_off_level(burst_record(flip=(first - 4, first + 2, first + 40, first + 41)), 1.2, 50.0, 8.0)
    assert figures["bit_errors"] == 3
    assert figures["bits_checked"] >= 127
    assert (figures["off_ua"], figures["amp_ua"]) == (50.0, 8.0)
    assert figures["trim_code"] == 26


def test_off_level_of_a_stuck_output_counts_every_zero():
    waveforms = burst_record()
    waveforms["v(dout)"] = [1.2] * len(waveforms["time"])
    figures = measure.measure_off_level(waveforms, 1.2, 100.0, 4.0)
    assert figures["dout_high_pct"] == pytest.approx(100.0)
    # 63 zeros among the 131 bits after ready, and a later latency only finds more
    assert figures["bits_checked"] == 131
    assert figures["bit_errors"] == 63


def test_high_share_of_a_known_duty():
    time = [k * 0.1 for k in range(101)]
    value = [1.0 if (k // 10) % 4 == 0 else 0.0 for k in range(101)]
    # high during the first of every four tenths, edges one step wide
    assert measure.high_share(time, value, 0.5, 0.0, 8.0) == pytest.approx(0.25, abs=0.02)
    with pytest.raises(measure.MeasureError):
        measure.high_share(time, value, 0.5, 5.0, 11.0)


@pytest.mark.parametrize("text", ["", "20", "20 x", "20 30 40", "-5 30", "20 0", "nan 30"])
def test_garbled_levels_fail(tmp_path, text):
    (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_levels(tmp_path)


def test_levels_are_read_in_their_order(tmp_path):
    (tmp_path / "levels.txt").write_text("100 4\n")
    assert measure.read_levels(tmp_path) == (100.0, 4.0)
    (tmp_path / "levels.txt").write_text("4 100\n")
    assert measure.read_levels(tmp_path) == (4.0, 100.0)
    with pytest.raises(measure.MeasureError):
        measure.read_levels(tmp_path / "nothing")


def test_main_fails_without_the_off_level_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "off_level"]) == 1
    (tmp_path / "off_level.txt").write_text(" time v(dout)\n 0 0\n 1e-9 1.2\n 2e-9 1.2\n")
    assert measure.main(["measure.py", "off_level"]) == 1
