Crossings
=========

The locked corners pair slow transistors with slow passives and fast with
fast. The specification's ranges (1.08 to 1.32 V, -20 to 85 C, and the kit's
process and passive corners) allow other pairs, so each block's shortest
testbench is run once at the crossings below, outside CI, by ``make
crossings``. ss with bcs passives at -20 C, where Zt is lowest, is a locked
corner (ss_cold_bcs) and is judged in CI. The channel's TIA is the extracted layout, and every other block
is its schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 14

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32
     - -20
     - wcs
   * - ff_wcs_hot
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_bcs_hot
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_bcs_cold
     - ff
     - 1.32
     - -20
     - bcs

Results
-------

The figures come from one run of ``make crossings JOBS=6`` on the files of
commit 1c5ee5c (``signoff sim crossings/amebrx_crossings.toml BENCH -j 6`` for
each bench). Limits are the specification's where it has one and the project's
own rows otherwise. Every figure holds its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9

   * - Figure (limit)
     - ss_cold_low
     - ff_hot_low
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_bcs_hot
     - ff_bcs_cold
   * - TIA transimpedance, dBohm (>= 57)
     - 59.73
     - 60.05
     - 59.73
     - 62.52
     - 60.07
     - 57.30
   * - TIA bandwidth, MHz (>= 200)
     - 309
     - 317
     - 353
     - 242
     - 295
     - 538
   * - TIA phase margin, deg (>= 45)
     - 58.4
     - 52.4
     - 69.6
     - 65.1
     - 48.5
     - 59.1
   * - Noise at code 16, nA (<= 200)
     - 153.4
     - 151.2
     - 140.7
     - 139.1
     - 158.3
     - 164.8
   * - Noise at the searched code, nA (<= 200)
     - 154.4
     - 152.8
     - 143.2
     - 140.8
     - 159.0
     - 168.5
   * - Narrowest limiter stage over TIA bandwidth (>= 1.96)
     - 3.00
     - 3.04
     - 2.56
     - 3.24
     - 3.29
     - 2.12
   * - Trim code with the 20 mV test offset (1 to 30)
     - 23
     - 24
     - 24
     - 24
     - 23
     - 24
   * - Spare trim range, mV (>= 10.5)
     - 16.2
     - 16.2
     - 15.9
     - 15.6
     - 20.1
     - 18.2
   * - DAC unit, uA
     - 2.29
     - 2.14
     - 2.18
     - 1.58
     - 2.33
     - 3.05
   * - Bias start-up, ns (<= 200)
     - 81.0
     - 119.6
     - 98.3
     - 113.3
     - 131.5
     - 84.2
   * - A_f above V_DSAT, mV (>= 50)
     - 436
     - 111
     - 294
     - 116
     - 252
     - 295
   * - Reset margin, mV (4 to 12)
     - 6.2
     - 10.2
     - 9.2
     - 10.4
     - 8.4
     - 10.6
   * - Reset buffer phase margin, deg (>= 45)
     - 114.0
     - 71.7
     - 69.0
     - 71.1
     - 82.6
     - 66.5
   * - Offset loop step overshoot, % (<= 0.5)
     - 0.0000985
     - 0.00148
     - 0.00513
     - 0.00172 *
     - 0.0000600
     - 0.00377

\* ``loop_step`` at ff_wcs_hot stopped at 1.55 us with a time step too small
at the deck's reltol of 1e-3 of that commit. The figure is from the same deck
run again by ngspice with reltol 1e-4 in its place, read by
``benches/measure.py loop_step``. The deck runs at 1e-4 since commit ddeedcf;
the other five crossings of this table ran at 1e-3.

The DAC is monotonic at every crossing, with at most 0.08 LSB of DNL. The
slicer's delay is 0.82 to 1.39 ns over the crossings and input amplitudes, and
its rising and falling delays differ by 7 ps at most (``slicer_tran``).

The tightest figures are at bcs passives. With fast transistors at -20 C,
R_F is at its lowest and Zt is 57.30 dBohm, 0.3 dB above the limit, the same
margin as at the locked ss_cold_bcs, and the narrowest limiter stage is 2.12
times the TIA bandwidth. With slow transistors at 85 C the phase margin is
48.5 degrees, the lowest of the crossings.

Stage ratio over the whole grid
-------------------------------

The stage ratio is lowest where the TIA is widest, at -20 C with bcs passives,
so it is also run at every crossing of tt, ss and ff transistors, -20, 27 and
85 C, typ, bcs and wcs passives and 1.08, 1.2 and 1.32 V: ``make
stage-ratio-grid JOBS=6`` on commit 1c5ee5c, 81 points of ``chain_ac``. Every
point holds 1.96. The lowest are at -20 C with bcs passives and the highest
supply:

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 18 12

   * - Transistors, passives, temperature
     - Supply (V)
     - TIA bandwidth (MHz)
     - Narrowest stage (MHz)
     - Ratio
   * - ff, bcs, -20 C
     - 1.32
     - 540
     - 1145
     - 2.12
   * - tt, bcs, -20 C
     - 1.32
     - 527
     - 1166
     - 2.21
   * - ff, bcs, -20 C
     - 1.20
     - 512
     - 1150
     - 2.24
   * - ss, bcs, -20 C
     - 1.32
     - 516
     - 1176
     - 2.28

The highest is 3.58, at ss_hot. CI judges the nine points at -20 C with bcs
passives in ``signoff/amebrx_cold.toml`` (row lim_stage_bw_cold).
