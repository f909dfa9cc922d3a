Crossings
=========

The locked corners pair slow transistors with slow passives and fast with
fast. The specification's ranges (1.08 to 1.32 V, -20 to 85 C, and the kit's
process and passive corners) allow other pairs, so each block's shortest
testbench is run once at the crossings below, outside CI, by ``make
crossings``. The channel's TIA is the extracted layout, and every other block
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
   * - ss_bcs_cold
     - ss
     - 1.08
     - -20
     - bcs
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

The figures come from one run of ``make crossings`` on commit 5ad3ab7
(``signoff sim crossings/amebrx_crossings.toml BENCH -j 4`` for each bench).
Limits are the specification's where it has one and the project's own rows
otherwise. Figures that miss are marked with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9

   * - Figure (limit)
     - ss_cold_low
     - ff_hot_low
     - ff_wcs_cold
     - ff_wcs_hot
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_bcs_cold
   * - TIA transimpedance, dBohm (>= 57)
     - 58.45
     - 58.83
     - 58.69
     - 61.39
     - 55.98 *
     - 58.80
     - 56.23 *
   * - TIA bandwidth, MHz (>= 200)
     - 357
     - 287
     - 366
     - 234
     - 461
     - 297
     - 481
   * - TIA phase margin, deg (>= 45)
     - 79.9
     - 84.7
     - 81.5
     - 84.7
     - 79.1
     - 83.1
     - 80.5
   * - Noise at code 16, nA (<= 200)
     - 168.6
     - 178.8
     - 154.0
     - 145.3
     - 204.6 *
     - 191.3
     - 186.7
   * - Noise at the searched code, nA (<= 200)
     - 171.9
     - 182.3
     - 158.6
     - 148.2
     - 208.2 *
     - 193.8
     - 192.4
   * - Narrowest limiter stage over TIA bandwidth (>= 1.96)
     - 2.09
     - 3.22
     - 2.01
     - 3.41
     - 1.90 *
     - 3.14
     - 1.80 *
   * - Trim code with the 20 mV test offset (1 to 30)
     - 24
     - 25
     - 25
     - 25
     - 24
     - 24
     - 25
   * - Spare trim range, mV (>= 10.5)
     - 11.3
     - 11.4
     - 11.9
     - 11.3
     - 12.8
     - 15.0
     - 13.8
   * - DAC unit, uA
     - 2.29
     - 2.14
     - 2.18
     - 1.59
     - 3.14
     - 2.33
     - 3.06
   * - Bias start-up, ns (<= 200)
     - 79.0
     - 83.3
     - 55.9
     - 78.1
     - 74.1
     - 92.6
     - 51.5
   * - A_f above V_DSAT, mV (>= 50)
     - 433
     - 111
     - 294
     - 117
     - 434
     - 251
     - 294
   * - Reset margin, mV (4 to 12)
     - 6.4
     - 9.8
     - 9.5
     - 9.7
     - 8.1
     - 8.2
     - 11.2
   * - Reset buffer phase margin, deg (>= 45)
     - 127
     - 79
     - 77
     - 77
     - 110
     - 89
     - 75
   * - Offset loop step overshoot, % (<= 0.5)
     - 0.00001
     - 0.0001
     - 0.00002
     - 0.001
     - 0.00002
     - 0.007
     - 0.0004

The DAC is monotonic at every crossing, with at most 0.08 LSB of DNL. The
slicer's delay is 0.74 to 1.20 ns over the crossings and input amplitudes, and
its rising and falling delays differ by 0.01 ns at most (``slicer_tran``).

Misses
------

Every miss is at bcs passives and -20 C, where rsil is at its lowest and
R_F is about 734 ohm. They are listed in ``signoff/pending``.

- Transimpedance. Zt = (A0 R_F - R_out)/(1 + A0) can't exceed R_F, which is
  57.3 dBohm at 734 ohm, so no amplifier gain reaches 57 dBohm. With the
  amplifier's gain of about 6.2 it is 56.0 and 56.2 dBohm. Meeting it would
  take a longer R_F, which moves the typical design and costs bandwidth at
  ss_hot, where the TIA has 13% of margin (225 MHz).
- Noise. The current noise of R_F rises as 1/R_F, and every term after the TIA
  is referred to the input through the lower Zt, so the front end gives
  204.6 nA at code 16 and 208.2 nA at the searched code at ss_bcs_cold, 2% and
  4% over. ff_bcs_cold, whose faster transistors give more gain after the TIA,
  stays at 186.7 nA.
- Stage bandwidth ratio. The lower R_F raises the TIA's bandwidth to 461 and
  481 MHz, while the limiter's stage 3, loaded by the slicer and the
  detectors, stays near 870 MHz, so the narrowest stage is 1.90 and 1.80 times
  the TIA's bandwidth. The limiter's absolute bandwidth is no lower there than
  at the locked corners.
