import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stimulus  # noqa: E402


def test_prbs7_starts_with_the_seed_run():
    assert "".join(map(str, stimulus.prbs7(28))) == "1111111000000100000110000101"


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_phase_skips_bits():
    assert stimulus.prbs7(10, phase=5) == stimulus.prbs7(15)[5:]
    with pytest.raises(ValueError):
        stimulus.prbs7(10, phase=-1)


def test_longest_runs_start_at_the_first_counted_bit():
    bits = stimulus.burst_bits()
    first = stimulus.BURST_FIRST_COUNTED
    assert bits[first - 1] == 0
    assert bits[first:first + 13] == [1] * 7 + [0] * 6
    assert stimulus.BURST_LIGHT_NS + first * stimulus.UNIT_INTERVAL_NS == stimulus.READY_NS


def test_burst_light_levels_and_edges():
    points = stimulus.burst_points()
    assert points[0] == (0.0, 0.0)
    assert points[1] == (stimulus.BURST_LIGHT_NS, 0.0)
    levels = {current for _, current in points[2:]}
    assert levels == {stimulus.BURST_OFF_UA, stimulus.BURST_ON_UA}
    for (t0, c0), (t1, c1) in zip(points[1:], points[2:]):
        assert t1 > t0
        if c0 != c1:
            assert t1 - t0 == pytest.approx(stimulus.EDGE_NS)


def test_dcd_light_is_dark_between_the_wakes():
    points = stimulus.dcd_points()
    times = [t for t, _ in points]
    assert times == sorted(times)
    between = [c for t, c in points if stimulus.DCD_EN_LOW_NS <= t <= stimulus.DCD_FORCED_ACQUIRE_NS]
    assert between and all(c == 0.0 for c in between)
    assert max(c for _, c in points) == stimulus.DCD_HIGH_UA


def test_committed_includes_are_current():
    assert stimulus.main(["--check", str(ROOT / "benches")]) == 0


def test_a_stale_include_is_found(tmp_path):
    stimulus.main(["--write", str(tmp_path)])
    (tmp_path / "burst_light.inc").write_text("* edited\n")
    assert stimulus.main(["--check", str(tmp_path)]) == 1


def test_run_length_bits_follow_the_1010_with_runs():
    bits = stimulus.run_length_bits(5)
    first = stimulus.RUN_1010_BITS
    assert bits[:first] == [1, 0] * (first // 2)
    assert bits[first:] == ([1] * 5 + [0] * 5) * 2
    assert stimulus.BURST_LIGHT_NS + first * stimulus.UNIT_INTERVAL_NS == stimulus.READY_NS
    with pytest.raises(ValueError):
        stimulus.run_length_bits(0)


def test_off_level_bits_follow_the_burst_light():
    card = stimulus.off_level_text().splitlines()
    assert card[1] == "vbits bits 0 pwl("
    points = [(float(line.split()[1][:-1]), float(line.split()[2])) for line in card[2:-1]]
    burst = stimulus.burst_points()
    assert [t for t, _ in points] == pytest.approx([t for t, _ in burst])
    # every burst level above the dark start is the off level plus the bit's amplitude
    span = stimulus.BURST_ON_UA - stimulus.BURST_OFF_UA
    for (_, bit), (time, light) in zip(points[2:], burst[2:]):
        assert light == pytest.approx(stimulus.BURST_OFF_UA + span * bit)
