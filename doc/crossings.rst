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

The figures come from one run of ``make crossings JOBS=3`` on commit f04534b
(``signoff sim crossings/amebrx_crossings.toml BENCH -j 3`` for each bench).
Limits are the specification's where it has one and the project's own rows
otherwise. Every figure holds its limit except the narrowest limiter stage
over the TIA bandwidth at ff_bcs_cold, 1.77 against >= 1.96, which fails.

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
     - 316
     - 353
     - 242
     - 294
     - 539
   * - TIA phase margin, deg (>= 45)
     - 58.5
     - 52.4
     - 69.7
     - 65.0
     - 48.4
     - 59.2
   * - Noise at code 16, nA (<= 200)
     - 150.2
     - 151.9
     - 140.2
     - 139.7
     - 160.2
     - 162.8
   * - Noise at the searched code, nA (<= 200)
     - 151.3
     - 153.5
     - 142.7
     - 141.4
     - 160.8
     - 166.4
   * - Narrowest limiter stage over TIA bandwidth (>= 1.96)
     - 2.65
     - 3.20
     - 2.31
     - 3.63
     - 3.49
     - 1.77 *
   * - Trim code with the 20 mV test offset (1 to 30)
     - 23
     - 24
     - 24
     - 24
     - 23
     - 24
   * - Spare trim range, mV (>= 10.5)
     - 15.4
     - 16.2
     - 15.9
     - 15.6
     - 20.4
     - 18.2
   * - DAC unit, uA
     - 2.29
     - 2.14
     - 2.18
     - 1.58
     - 2.33
     - 3.05
   * - Bias start-up, ns (<= 200)
     - 82.0
     - 121.2
     - 100.3
     - 116.1
     - 132.3
     - 85.7
   * - A_f above V_DSAT, mV (>= 50)
     - 436
     - 111
     - 294
     - 116
     - 252
     - 295
   * - Reset margin, mV (4 to 12)
     - 6.4
     - 9.7
     - 9.5
     - 9.6
     - 8.1
     - 11.2
   * - Reset buffer phase margin, deg (>= 45)
     - 117.8
     - 71.4
     - 69.1
     - 70.8
     - 81.8
     - 66.7
   * - Offset loop step overshoot, % (<= 0.5)
     - 0.00249
     - 0.000171
     - 0.00322
     - 0.000812
     - 0.000212
     - 0.00514

\* A figure that fails its limit.

The DAC is monotonic at every crossing, with at most 0.08 LSB of DNL. The
slicer's delay is 0.82 to 1.39 ns over the crossings and input amplitudes, and
its rising and falling delays differ by 7 ps at most (``slicer_tran``).

The tightest figures are at bcs passives. With fast transistors at -20 C,
R_F is at its lowest and Zt is 57.30 dBohm, 0.3 dB above the limit, the same
margin as at the locked ss_cold_bcs. With slow transistors at 85 C the phase
margin is 48.4 degrees, the lowest of the crossings.
