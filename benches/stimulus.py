"""Photodiode light patterns of the burst and dcd testbenches.

The sequencer is synchronous to the testbench clock, so its acquire output
rises at the same time at every corner.  The light starts one clock period
after it, which is the latest start that the datasheet allows, and the PRBS7
phase puts its run of seven ones and the six zeros after it on the first bits
that are counted after ready.
"""

import argparse
import pathlib
import sys

UNIT_INTERVAL_NS = 4.0
CLOCK_PERIOD_NS = 16.0
EDGE_NS = 0.2

# sequencer timing in the testbenches (en at 50 ns, clock rising at 8 ns + k 16 ns)
EN_NS = 50.0
ACQUIRE_NS = 600.0
READY_NS = 952.0
LIGHT_DELAY_NS = CLOCK_PERIOD_NS

# burst
BURST_OFF_UA = 20.0
BURST_ON_UA = 50.0
BURST_BITS_AFTER_READY = 130
BURST_LIGHT_NS = ACQUIRE_NS + LIGHT_DELAY_NS
BURST_FIRST_COUNTED = int(round((READY_NS - BURST_LIGHT_NS) / UNIT_INTERVAL_NS))
PRBS7_PERIOD = 127
BURST_PHASE = (-BURST_FIRST_COUNTED) % PRBS7_PERIOD
BURST_STOP_NS = READY_NS + BURST_BITS_AFTER_READY * UNIT_INTERVAL_NS + 6.0

# dcd: a trimmed wake, then a trim_force wake at code 16 after one clock period of en low
DCD_HIGH_UA = 4.0
DCD_EN_LOW_NS = 1040.0
DCD_EN_HIGH_NS = 1056.0
DCD_FORCED_ACQUIRE_NS = 1368.0
DCD_FORCED_READY_NS = 1720.0
DCD_PERIODS = 8

# the eighth period after ready ends 66 ns after it at every corner
DCD_TAIL_NS = (DCD_PERIODS + 2) * 2 * UNIT_INTERVAL_NS
DCD_FORCED_CODE = 16
DCD_STOP_NS = DCD_FORCED_READY_NS + DCD_TAIL_NS

# run_length: a 1010 from the light start to ready, then runs of equal bits
RUN_1010_BITS = int(round((READY_NS - BURST_LIGHT_NS) / UNIT_INTERVAL_NS))


def run_length_bits(run_bits, runs=2):
    """Every bit of the run_length light, from the light start on."""
    if run_bits < 1:
        raise ValueError("a run has at least one bit")
    return [1, 0] * (RUN_1010_BITS // 2) + ([1] * run_bits + [0] * run_bits) * runs


# dcd_forced: two trim_force wakes, one code either side of the centre of the 1010,
# with en low for one clock period between them
FORCED_CODES = (15, 17)
FORCED_EN_NS = (EN_NS, 818.0)
FORCED_EN_LOW_NS = 802.0
FORCED_ACQUIRE_NS = (360.0, 1128.0)
FORCED_READY_NS = (712.0, 1480.0)
FORCED_STOP_NS = FORCED_READY_NS[1] + DCD_TAIL_NS


def prbs(order, count, phase=0):
    """Bits of x^order + x^(order - 1) + 1 from an all-ones seed, starting at bit `phase`."""
    if order < 2:
        raise ValueError("a PRBS needs an order of 2 or more")
    if count < 0 or phase < 0:
        raise ValueError("count and phase must not be negative")
    state = [1] * order
    bits = []
    for index in range(phase + count):
        if index >= phase:
            bits.append(state[0])
        state = state[1:] + [state[0] ^ state[1]]
    return bits


def prbs7(count, phase=0):
    return prbs(7, count, phase)


# model records: bits from the light start, with the seed of a PRBS on the first counted bit
MODEL_PATTERNS = {"prbs7": 7, "prbs15": 15}


def model_bits(pattern, bits_after_ready, run_bits=0):
    """Every bit that benches/model/burst_tb.sv sends, up to the last one counted."""
    if pattern == "runs":
        if bits_after_ready != 4 * run_bits:
            raise ValueError(f"runs of {run_bits} bits give {4 * run_bits} bits after ready")
        return run_length_bits(run_bits)
    if pattern not in MODEL_PATTERNS:
        raise ValueError(f"unknown pattern {pattern}")
    if bits_after_ready < 1:
        raise ValueError("at least one bit after ready")
    order = MODEL_PATTERNS[pattern]
    phase = (-BURST_FIRST_COUNTED) % (2 ** order - 1)
    return prbs(order, BURST_FIRST_COUNTED + bits_after_ready, phase)


def burst_bits():
    """Every bit of the burst, from the light start on."""
    return prbs7(BURST_FIRST_COUNTED + BURST_BITS_AFTER_READY + 2, BURST_PHASE)


def bit_waveform(bits, start_ns, low_ua, high_ua, dark_ua=0.0):
    """PWL corners of an NRZ current: dark before start_ns, linear edges of EDGE_NS."""
    points = [(0.0, dark_ua)]
    level = dark_ua
    for index, bit in enumerate(bits):
        target = high_ua if bit else low_ua
        if target != level:
            edge_start = start_ns + index * UNIT_INTERVAL_NS
            points.append((edge_start, level))
            points.append((edge_start + EDGE_NS, target))
            level = target
    return points


def dark_after(points, stop_ns, dark_ua=0.0):
    """End a waveform at stop_ns with one edge back to dark."""
    level = points[-1][1]
    if stop_ns <= points[-1][0]:
        raise ValueError("the light must end after its last edge")
    return points + [(stop_ns, level), (stop_ns + EDGE_NS, dark_ua)]


def burst_points():
    return bit_waveform(burst_bits(), BURST_LIGHT_NS, BURST_OFF_UA, BURST_ON_UA)


def dcd_points():
    first_bits = int((DCD_EN_LOW_NS - ACQUIRE_NS - LIGHT_DELAY_NS) // UNIT_INTERVAL_NS)
    first = bit_waveform([1, 0] * (first_bits // 2), ACQUIRE_NS + LIGHT_DELAY_NS, 0.0, DCD_HIGH_UA)
    first = dark_after(first, ACQUIRE_NS + LIGHT_DELAY_NS + (first_bits // 2) * 2 * UNIT_INTERVAL_NS)
    forced_start = DCD_FORCED_ACQUIRE_NS + LIGHT_DELAY_NS
    forced_bits = int((DCD_STOP_NS - forced_start) // UNIT_INTERVAL_NS)
    second = bit_waveform([1, 0] * (forced_bits // 2 + 1), forced_start, 0.0, DCD_HIGH_UA)
    return first + second[1:]


def forced_points():
    points = [(0.0, 0.0)]
    ends = (FORCED_EN_LOW_NS, FORCED_STOP_NS)
    for acquire, end in zip(FORCED_ACQUIRE_NS, ends):
        start = acquire + LIGHT_DELAY_NS
        periods = int((end - start) // (2 * UNIT_INTERVAL_NS))
        arm = bit_waveform([1, 0] * periods, start, 0.0, DCD_HIGH_UA)
        points += dark_after(arm, start + periods * 2 * UNIT_INTERVAL_NS)[1:]
    return points


def pwl_card(name, node_from, node_to, points, unit="u"):
    """An ngspice PWL source, a current flowing from node_from into node_to, or a voltage across them."""
    lines = [f"{name} {node_from} {node_to} pwl("]
    for time_ns, level in points:
        lines.append(f"+ {time_ns:.3f}n {level:.3f}{unit}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def include_text(points, what):
    return (
        f"* {what}, generated by benches/stimulus.py (make stimulus); do not edit\n"
        + pwl_card("ilight", "0", "pd", points)
    )


def off_level_text():
    # bits at 1 V, which the testbench scales to its amplitude with a transconductor
    points = bit_waveform(burst_bits(), BURST_LIGHT_NS, 0.0, 1.0)
    return (
        "* PRBS7 bits of the burst at 1 V, generated by benches/stimulus.py (make stimulus); do not edit\n"
        + pwl_card("vbits", "bits", "0", points, unit="")
    )


def files():
    return {
        "burst_light.inc": include_text(burst_points(), "PRBS7 burst light"),
        "dcd_light.inc": include_text(dcd_points(), "1010 light of the dcd testbench"),
        "dcd_forced_light.inc": include_text(forced_points(), "1010 light of the dcd_forced testbench"),
        "off_level_bits.inc": off_level_text(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", metavar="FOLDER", help="write the include files there")
    parser.add_argument("--check", metavar="FOLDER", help="fail if the files there differ")
    args = parser.parse_args(argv)
    if not args.write and not args.check:
        parser.error("give --write or --check")
    stale = []
    for name, text in files().items():
        if args.write:
            pathlib.Path(args.write, name).write_text(text)
        if args.check:
            path = pathlib.Path(args.check, name)
            if not path.exists() or path.read_text() != text:
                stale.append(name)
    if stale:
        print("stale generated files: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
