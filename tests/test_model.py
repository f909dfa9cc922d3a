import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402

PERIOD = 8e-9


def release_record(tau, release=300e-9, stop=1300e-9, step=50e-12, start=20e-3, dip=-8e-3, final=19e-3):
    """A level shift that dips at the release and returns to final with time constant tau,
    with a 1010 ripple of one period on top."""
    time, value = [], []
    t = 0.0
    while t <= stop:
        if t < release:
            level = start
        else:
            level = final + (dip + start - final) * math.exp(-(t - release) / tau)
        ripple = 0.5e-3 if ((t - release) % PERIOD) < PERIOD / 2 else -0.5e-3
        time.append(t)
        value.append(level + ripple)
        t += step
    return time, value


def test_release_settling_known_answer():
    for tau in (20e-9, 40e-9):
        time, value = release_record(tau)
        result = measure.release_settling(time, value, 300e-9, PERIOD)
        # the one-period mean lags the exponential by about half a period
        expected = tau * math.log(1 / 0.02) + PERIOD / 2
        assert result["settle_ns"] == pytest.approx(expected * 1e9, rel=0.05)
        assert result["final"] == pytest.approx(19e-3, abs=0.05e-3)


def test_release_settling_orders_and_sign():
    fast = measure.release_settling(*release_record(20e-9), 300e-9, PERIOD)["settle_ns"]
    slow = measure.release_settling(*release_record(40e-9), 300e-9, PERIOD)["settle_ns"]
    assert slow > 1.8 * fast
    time, value = release_record(30e-9)
    flipped = measure.release_settling(time, [-v for v in value], 300e-9, PERIOD)["settle_ns"]
    assert flipped == pytest.approx(measure.release_settling(time, value, 300e-9, PERIOD)["settle_ns"])


def test_release_settling_fails_on_short_or_unsettled_record():
    time, value = release_record(30e-9, stop=350e-9)
    with pytest.raises(measure.MeasureError):
        measure.release_settling(time, value, 300e-9, PERIOD)
    time, value = release_record(3e-6)
    with pytest.raises(measure.MeasureError):
        measure.release_settling(time, value, 300e-9, PERIOD)
    flat = [0.0] * len(time)
    with pytest.raises(measure.MeasureError):
        measure.release_settling(time, flat, 300e-9, PERIOD)


def test_moving_average_known_answer():
    time = [index * 1e-9 for index in range(101)]
    value = [t * 1e9 for t in time]
    assert measure.moving_average(time, value, 10e-9, [50e-9]) == [pytest.approx(45.0)]
    with pytest.raises(measure.MeasureError):
        measure.moving_average(time, value, 10e-9, [5e-9])


def test_fit_limiter_recovers_a_known_law():
    gain, swing, shape = 3.4, 0.63, 3.6
    inputs = [-0.3 + 0.0005 * index for index in range(1201)]
    outputs = [model.limiter_law(x, gain, swing, shape) for x in inputs]
    found_swing, found_shape, rms = model.fit_limiter(inputs, outputs, gain)
    assert found_swing == pytest.approx(swing, rel=0.01)
    assert found_shape == pytest.approx(shape, abs=0.15)
    assert rms < 1e-3
    with pytest.raises(model.BenchError):
        model.fit_limiter(inputs, [0.0] * len(inputs), gain)


def test_fit_follower_recovers_a_known_law():
    resistance, threshold, body, slope, specific = 55e3, 0.16, 0.13, 0.03, 1e-6
    points = []
    for peak in (0.4, 0.7, 0.9):
        for step in range(40):
            current = 2e-8 * 1.15 ** step
            volts = model.follower_volts(current, resistance, threshold, slope, specific) + body * peak
            points.append((current, peak, volts))
    found = model.fit_follower(points)
    assert found[0] == pytest.approx(resistance, rel=0.05)
    assert found[2] == pytest.approx(body, abs=0.01)
    assert found[3] == pytest.approx(slope, abs=0.002)
    assert found[5] < 1e-3


def test_figures_of_reads_only_numbers():
    text = "zt = 872.9\nnoise\nin_rms_a = 1.7E-07\nbad = nan-ish\n"
    assert model.figures_of(text) == {"zt": 872.9, "in_rms_a": 1.7e-07}
    with pytest.raises(model.BenchError):
        model.require({"zt": 1.0}, ["zt", "in_rms_a"], "front")


def test_fit_gate_coupling_recovers_a_known_law():
    charges = [0.0, 0.1, 0.3, 0.5, 0.8, 1.1, 1.6, 2.2]
    couplings = [2e-15 + 40e-15 * q ** 1.2 for q in charges]
    offset, span, power, rms = model.fit_gate_coupling(charges, couplings)
    assert offset == pytest.approx(2e-15, abs=0.5e-15)
    assert span == pytest.approx(40e-15, rel=0.05)
    assert power == pytest.approx(1.2, abs=0.06)
    assert rms < 0.5e-15
    with pytest.raises(model.BenchError):
        model.fit_gate_coupling(charges, [5e-15 - 1e-15 * q for q in charges])
