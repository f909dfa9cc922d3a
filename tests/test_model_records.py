import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_records  # noqa: E402
import stimulus  # noqa: E402

LIGHT_NS = 616.0
READY_NS = 952.0


def record_text(bits, delay_ns, pattern="prbs7", bits_after_ready=131, run_bits=0, ready_ns=READY_NS,
                flips=(), invert=False, tail=4):
    """A model record whose dout follows bits from the light start, delay_ns late on the 50 ps grid."""
    sent = list(bits) + [0] * tail
    for index in flips:
        sent[index] ^= 1
    if invert:
        sent = [1 - bit for bit in sent]
    end_ns = LIGHT_NS + len(sent) * stimulus.UNIT_INTERVAL_NS
    lines = [f"pattern {pattern}", f"bits {bits_after_ready}", f"run_bits {run_bits}", "off_ua 20", "amp_ua 30",
             "step_ns 0.05", f"light_ns {LIGHT_NS:.3f}", "dout 0"]
    level = 0
    for index, bit in enumerate(sent):
        if bit != level:
            lines.append(f"edge {LIGHT_NS + index * stimulus.UNIT_INTERVAL_NS + delay_ns:.3f} {bit}")
            level = bit
    lines += ["en_ns 50.000", "acquire_ns 600.000", f"ready_ns {ready_ns:.3f}", "code 24", f"end_ns {end_ns:.3f}"]
    return "\n".join(lines) + "\n"


def burst(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return measure.measure_model_burst(measure.read_model_record(path))


def prbs7_bits():
    return stimulus.model_bits("prbs7", 131)


# patterns

def test_prbs15_seed_period_and_balance():
    bits = stimulus.prbs(15, 2 * 32767)
    assert bits[:30] == [1] * 15 + [0] * 14 + [1]
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert stimulus.prbs(7, 127) == stimulus.prbs7(127)


def test_model_bits_put_the_seed_on_the_first_counted_bit():
    first = stimulus.BURST_FIRST_COUNTED
    long_burst = stimulus.model_bits("prbs15", 32767)
    assert len(long_burst) == first + 32767
    assert long_burst[first - 1] == 0
    assert long_burst[first:first + 16] == [1] * 15 + [0]
    assert stimulus.model_bits("prbs7", 131) == stimulus.burst_bits()[:first + 131]
    assert stimulus.model_bits("runs", 32, 8) == stimulus.run_length_bits(8)
    with pytest.raises(ValueError):
        stimulus.model_bits("runs", 33, 8)
    with pytest.raises(ValueError):
        stimulus.model_bits("prbs9", 100)
    with pytest.raises(ValueError):
        stimulus.prbs(1, 10)


# records

def test_burst_known_answer(tmp_path):
    result = burst(tmp_path, record_text(prbs7_bits(), 1.35))
    assert result["bit_errors"] == 0
    assert result["bits_checked"] == 131
    assert result["trim_code"] == 24
    # the change happened half a grid step before its stamp, and the sample is half a bit later
    assert result["latency_ns"] == pytest.approx(1.325 + 2.0, abs=0.01)
    assert result["wake_ns"] == pytest.approx(READY_NS + 3.325 - 50.0, abs=0.01)


def test_burst_counts_flips_from_ready_only(tmp_path):
    first = stimulus.BURST_FIRST_COUNTED
    result = burst(tmp_path, record_text(prbs7_bits(), 1.35, flips=(first, first + 40, first + 41)))
    assert result["bit_errors"] == 3
    result = burst(tmp_path, record_text(prbs7_bits(), 1.35, flips=(first - 1, 10)))
    assert result["bit_errors"] == 0


def test_burst_with_swapped_edges_fails_most_bits(tmp_path):
    result = burst(tmp_path, record_text(prbs7_bits(), 1.35, invert=True))
    # the latency search may pick another bit, but no shift of an inverted PRBS7 fits
    assert result["bit_errors"] > 0.4 * result["bits_checked"]


def test_burst_one_bit_late_counts_the_bit_before_ready(tmp_path):
    result = burst(tmp_path, record_text(prbs7_bits(), 5.35))
    assert result["bit_errors"] == 0
    assert result["latency_ns"] == pytest.approx(7.325, abs=0.01)
    assert result["bits_checked"] == 132
    assert result["wake_ns"] == pytest.approx(READY_NS + 3.325 - 50.0, abs=0.01)


def test_run_length_record(tmp_path):
    bits = stimulus.model_bits("runs", 64, 16)
    first = stimulus.BURST_FIRST_COUNTED
    result = burst(tmp_path, record_text(bits, 1.0, pattern="runs", bits_after_ready=64, run_bits=16,
                                         flips=(first + 15, first + 47)))
    assert result["bit_errors"] == 2
    assert result["bits_checked"] == 64


def test_ready_off_the_sequencer_timing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        burst(tmp_path, record_text(prbs7_bits(), 1.35, ready_ns=READY_NS + 16.0))


def test_record_and_pattern_must_agree(tmp_path):
    with pytest.raises(measure.MeasureError):
        burst(tmp_path, record_text(stimulus.model_bits("runs", 32, 8), 1.0, pattern="runs", bits_after_ready=33,
                                    run_bits=8))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end_ns", "finish_ns"),
    lambda text: text.replace("code 24\n", ""),
    lambda text: text.replace("ready_ns 952.000", "ready_ns 952.0x0"),
    lambda text: text + "ready_ns 952.000\n",
    lambda text: text.replace("edge 620.350 0\n", ""),
    lambda text: text.replace("edge 620.350 0", "edge 610.350 0"),
    lambda text: text.replace("edge 620.350 0", "edge 620.350"),
    lambda text: text.replace("light_ns 616.000", "light_ns nan"),
    lambda text: "",
])
def test_garbled_record_fails(tmp_path, change):
    text = record_text(stimulus.model_bits("runs", 32, 8), 0.35, pattern="runs", bits_after_ready=32, run_bits=8)
    assert "edge 620.350 0\n" in text
    path = tmp_path / "record.txt"
    path.write_text(change(text))
    with pytest.raises(measure.MeasureError):
        measure.read_model_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_model_record(tmp_path / "none.txt")


def test_edge_waveform_crosses_half_a_grid_step_early():
    record = {"light_ns": 0.0, "dout": 0, "end_ns": 10.0, "edges": [(1.0, 1), (1.05, 0), (3.0, 1)]}
    time, value = measure.edge_waveform(record)
    assert all(later > earlier for earlier, later in zip(time, time[1:]))
    found = measure.crossings(time, value, 0.5)
    assert [sense for _, sense in found] == [1, -1, 1]
    assert found[0][0] == pytest.approx(0.975)
    assert found[2][0] == pytest.approx(2.975)
    assert value[-1] == 1.0 and time[-1] == 10.0


# summaries over a sweep

def test_clean_up_to_in_both_orders():
    errors = {8: 0, 12: 0, 16: 3, 20: 0, 24: 9}
    assert measure.clean_up_to(errors) == 12
    assert measure.clean_up_to(dict(reversed(list(errors.items())))) == 12
    assert measure.clean_up_to({36: 0, 40: 8}) == measure.clean_up_to({40: 8, 36: 0}) == 36
    assert measure.clean_up_to({8: 1, 12: 0}) is None


def test_clean_from_in_both_orders():
    errors = {2: 29, 3: 4, 4: 0, 6: 1, 8: 0, 30: 0}
    assert measure.clean_from(errors) == 8
    assert measure.clean_from(dict(reversed(list(errors.items())))) == 8
    assert measure.clean_from({4: 53, 16: 0}) == measure.clean_from({16: 0, 4: 53}) == 16
    assert measure.clean_from({4: 0, 30: 63}) is None


# the runner

def test_parameter_file_is_required_and_read(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)
    path = tmp_path / "amebrx_params.svh"
    path.write_text("        .ZT_OHM(872.91),\n        .LIM_OFFSET_V(0.02)\n")
    assert model_records.read_parameters(tmp_path) == path
    path.write_text("        .ZT_OHM(872.91),\n        .LIM_OFFSET_V(0)\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)
    path.write_text("        .ZT_OHM(872.91,\n        .LIM_OFFSET_V(0.02)\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)
    path.write_text("        .STEP_NS(0.01),\n        .LIM_OFFSET_V(0.02)\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(tmp_path)


@pytest.mark.parametrize("step_ns, fits", [(0.05, True), (0.01, True), (0.025, False), (0.1, False), (0.0, False)])
def test_step_must_fall_between_the_light_grid(step_ns, fits):
    if fits:
        model_records.check_step(step_ns)
    else:
        with pytest.raises(model_records.RecordError):
            model_records.check_step(step_ns)


def test_model_testbench_sends_the_bits_that_are_checked(tmp_path):
    # the model's own defaults, so that no parameter run is needed
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    (tmp_path / "amebrx_params.svh").write_text("        .LIM_OFFSET_V(0.02)\n")
    parameters = model_records.read_parameters(tmp_path)
    run = model_records.build("icarus", parameters, tmp_path, 0.05)
    cases = {
        "prbs15": {"pattern": "prbs15", "bits": 300, "off_ua": 20, "amp_ua": 30},
        "runs": {"pattern": "runs", "run_bits": 12, "off_ua": 20, "amp_ua": 30},
        "dark": {"pattern": "prbs7", "bits": 40, "off_ua": 20, "amp_ua": 0.01},
    }
    results, failures = model_records.run_cases(run, tmp_path, cases, 0.05, 3)
    assert failures == {}
    assert results["prbs15"]["bit_errors"] == 0
    assert results["prbs15"]["bits_checked"] == 300
    assert results["runs"]["bit_errors"] == 0
    assert results["runs"]["bits_checked"] == 48
    assert results["dark"]["bit_errors"] > 10
    for result in results.values():
        assert result["wake_ns"] == pytest.approx(905.0, abs=1.5)


def test_model_testbench_refuses_garbled_settings(tmp_path):
    (tmp_path / "amebrx_params.svh").write_text("        .LIM_OFFSET_V(0.02)\n")
    run = model_records.build("icarus", model_records.read_parameters(tmp_path), tmp_path, 0.05)
    cases = {
        "unknown": {"pattern": "prbs9", "bits": 10, "off_ua": 20, "amp_ua": 30},
        "no_level": {"pattern": "prbs7", "bits": 10, "off_ua": 20},
        "no_runs": {"pattern": "runs", "off_ua": 20, "amp_ua": 30},
    }
    results, failures = model_records.run_cases(run, tmp_path, cases, 0.05, 3)
    assert results == {}
    assert sorted(failures) == ["no_level", "no_runs", "unknown"]
