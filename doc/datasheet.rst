amebrx datasheet
================

amebrx is one burst-mode optical receiver lane, a hard macro for IHP SG13G2.
It takes the current of a DC-coupled photodiode and gives CMOS bits at
250 Mb/s. It is powered down between bursts, and after a wake-up it decides
bits within 1 us. One instance serves one fibre lane.

A pseudo-differential shunt-feedback TIA, whose reference comes from an
identical dummy cell, feeds a level shifter, a three-stage limiting amplifier
whose rsil loads follow R_F, so that its stages widen with the TIA, and a
continuous-time slicer. Offsets are removed twice. At wake-up a 5-bit
trim DAC at both TIA summing nodes is set by a successive-approximation search
with the light off. During the burst, peak detectors on the limiter outputs
drive a transconductor A_f that moves the level shifter until both output
peaks are equal. A series resistor R_pk places the detectors' pole so that
this loop does not ring. A SystemVerilog sequencer clocked at 62.5 MHz runs
the wake-up.

::

    photodiode                                                           pk_rst
    --- pd --+--[ TIA   ]--tia_out--[ level   ]--ls_p--[ limiter  ]--lim_outp--+--[ slicer ]-- dout
             |  [ dummy ]--tia_ref--[ shifter ]--ls_n--[ 3 stages ]--lim_outn--+
    trim DAC +-- both summing nodes     ^                                      |
      ^ code[4:0]                       +---- A_f <--- peak detectors <--------+
      |                                                 (R_pk, C_pk)
    [ sequencer, 62.5 MHz ] <-- dout through a two-flop synchroniser
      in: en, rst_n, trim_force, trim_in[4:0]   out: acquire, ready, trim[4:0]
    [ bias ] feeds every analog block and is off in power-down

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - pd
     - analog in
     - Photodiode anode at the TIA summing node. Photocurrent flows into the
       pin.
   * - dout
     - out
     - CMOS data on vddd and vssd, high for light
   * - clk
     - in
     - Sequencer clock, 62.5 MHz
   * - rst_n
     - in
     - Sequencer reset, active low. It may be asserted at any time and must
       be released synchronously to clk.
   * - en
     - in
     - Wake request. Low powers down every analog block.
   * - trim_force, trim_in[4:0]
     - in
     - Apply trim_in in place of the search. Hold them while en is high.
   * - acquire
     - out
     - High from the release of the peak detectors. The burst's light must
       start between its rise and one clock period after it.
   * - ready
     - out
     - High once the loop has acquired the burst and dout is valid
   * - trim[4:0]
     - out
     - The code applied to the trim DAC. It shows each trial code during the
       search and reads 0 in power-down.
   * - vdda, vssa
     - supply
     - Analog supply. The photodiode's cathode must be decoupled to this
       lane's vssa (see Photodiode return).
   * - vddd, vssd
     - supply
     - Sequencer and dout supply. It must be present whenever vdda is.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdda, vddd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 62.5
     -
     - MHz
   * - Data rate (NRZ)
     -
     - 250
     -
     - Mb/s
   * - Photodiode capacitance
     -
     - 3.5
     -
     - pF
   * - dout load
     -
     - 50
     -
     - fF

The characteristics below hold at the five corners of the specification: tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot
(1.32 V, 85 C), with the passives at their worst case for the slow corners and
their best case for the fast one, and ss_cold_bcs (1.08 V, -20 C, slow
transistors with best-case passives), where R_F and so the transimpedance are
lowest. Other pairs that the ranges allow are listed under Crossings.

Wake-up
-------

en is synchronised in two cycles, after which pdn is released and the
sequencer waits 16 cycles for the bias and the chain. It then searches the
trim code from the MSB with the light off, three cycles a bit, keeping a bit
while the dark input still reads as light, and ends one code past the last
code that read light (at most 31). When code 1 reads dark it tries code 0 in
one more step, so a search below the range ends on 0 and one above it on 31.
A final code of 0 or 31 is a failed search. The sequencer then releases the
peak detectors and raises acquire, waits 22 cycles and raises ready. en low
returns to power-down from any state within three clock edges.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Time at 62.5 MHz (ns)
   * - en synchroniser (plus up to one cycle for an asynchronous en)
     - 2
     - 32
   * - Power-up wait from pdn release
     - 16
     - 256
   * - Search, 5 bits of 3 cycles
     - 15
     - 240
   * - Bottom step, only when code 1 reads dark
     - 3
     - 48
   * - Acquisition, acquire to ready
     - 22
     - 352

With en rising 10 ns after a clock edge, ready rises 902 ns after en.

**Light-start contract.** The burst's light must start between the rise of
acquire and one clock period after it, and must stay present until ready and
beyond. Light before acquire falls into the search, which needs a dark input.
The detectors are reset to a level a few millivolts above the limiter's dark
output (the reset margin below), so a burst that starts after ready is
acquired only after ready, and its first bits are not valid. The burst and
DCD testbenches, and the off-level and run-length records that reuse the
burst's timing, start the light one clock period after acquire, the latest
start allowed.

Electrical characteristics
--------------------------

Unless a row says otherwise the figures come from one run of ``bash .ci/run``
on a clean clone of commit ddeedcf on 2026-12-23, in which ``signoff run
signoff/amebrx.toml``, ``signoff run signoff/amebrx_cold.toml`` and ``signoff
run signoff/amebrx_tia.toml`` all ended SIGNOFF PASS. Min and max are over the five corners, typ is tt, and mismatch
rows are over ten fixed-seed samples at tt. The source column gives what was
simulated: T is the transistors, with the TIA pair from its extracted layout
and every other block from its schematic, M is the real-number model with its
parameters from block simulations at the same corner, R is the sequencer RTL
in Icarus and Verilator, and G is the sequencer's routed gates. Noise figures
are estimates from ngspice's .noise, because its devices are silent in
transient.

.. list-table::
   :header-rows: 1
   :widths: 30 24 8 8 8 8 10 4

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Src
   * - Transimpedance, tia_out - tia_ref
     - 3.5 pF photodiode, 1 MHz
     - 57.29
     - 59.95
     - 62.51
     - dBohm
     - >= 57
     - T
   * - TIA bandwidth (-3 dB)
     - 3.5 pF photodiode
     - 214.6
     - 333.1
     - 433.9
     - MHz
     - >= 200
     - T
   * - TIA phase margin, smaller of signal and dummy loops
     -
     - 49.7
     - 59.6
     - 59.6
     - deg
     - >= 45
     - T
   * - Narrowest limiter stage over TIA bandwidth
     - each stage loaded by the next
     - 2.73
     - 2.85
     - 3.58
     -
     - >= 1.96
     - T
   * - Narrowest limiter stage over TIA bandwidth
     - -20 C, bcs passives, tt, ss and ff at 1.08, 1.2 and 1.32 V (signoff/amebrx_cold.toml), typ at tt and 1.2 V
     - 2.12
     - 2.36
     - 2.73
     -
     - >= 1.96
     - T
   * - Input-referred noise, 175 MHz
     - code 16, detectors in reset
     - 147.7
     - 148.9
     - 184.7
     - nA rms
     - <= 200
     - T
   * - Input-referred noise at the searched code
     - corners; mismatch 149.0 to 152.5
     - 150.0
     - 150.3
     - 185.6
     - nA rms
     - <= 200
     - T
   * - Bit errors after ready
     - PRBS7, 20 uA off, 30 uA amplitude, 20 mV limiter offset, 131 bits
     - 0
     - 0
     - 0
     -
     - 0
     - T
   * - Wake-up, en to ready and the first correct bit
     - en 10 ns after a clock edge
     - 906.0
     - 906.2
     - 907.0
     - ns
     - <= 1000
     - T
   * - Offset loop step overshoot
     - 20 mV step with the 30 uA 1010 and 2 mV step with the 4 uA 1010, the larger
     - 0.00019
     - 0.0038
     - 0.0044
     - %
     - <= 0.5
     - T
   * - Offset loop settling after release
     - 1010 of 20 to 50 uA, light from the release, code 24, 20 mV offset, 2% of the excursion
     - 110.5
     - 126.6
     - 243.2
     - ns
     -
     - T
   * - Model against transistors, settling after release
     - same case, Icarus and Verilator
     - 3.50
     - 3.50
     - 6.64
     - %
     - <= 10
     - M
   * - Duty-cycle distortion after trim
     - 4 uA p-p 1010, corners
     - 0.02
     - 0.26
     - 1.05
     - %
     - <= 8
     - T
   * - Duty-cycle distortion after trim
     - 4 uA p-p 1010, mismatch
     - 0.05
     -
     - 2.86
     - %
     - <= 8
     - T
   * - Duty-cycle distortion before trim
     - 4 uA p-p 1010, code 16, mismatch
     - 0.06
     -
     - 10.79
     - %
     - printed
     - T
   * - Duty-cycle distortion at a forced code one step off the eye
     - codes 15 and 17
     - 2.73
     - 3.61
     - 5.53
     - %
     - <= 8
     - T
   * - Trim code of the search
     - 20 mV offset, dark; mismatch 20 to 25
     - 23
     - 23
     - 24
     -
     - 1 to 30
     - T
   * - Trim range beyond the test offset
     - at the limiter input
     - 16.0
     - 18.7
     - 18.7
     - mV
     - >= 10.5
     - T
   * - Trim DAC unit
     - model parameter
     - 1.67
     - 2.24
     - 3.13
     - uA
     -
     - T
   * - Slicer dead band at lim_outp - lim_outn
     - model parameter
     - 1.3
     - 6.5
     - 11.9
     - mV
     -
     - T
   * - Reset level above the detectors' dark level
     -
     - 6.2
     - 8.6
     - 11.6
     - mV
     - 4 to 12
     - T
   * - A_f above V_DSAT at the highest held peak
     -
     - 122
     - 285
     - 438
     - mV
     - >= 50
     - T
   * - Reset buffer phase margin
     - loop broken at the buffer's input, driving both C_pk
     - 68.4
     - 72.6
     - 117.8
     - deg
     - >= 45
     - T
   * - Bias start-up into the real blocks
     - en to 95% of the currents
     - 76.1
     - 112.6
     - 150.5
     - ns
     - <= 200
     - T
   * - Sensitivity at a BER of 1e-12 (estimate)
     - 14.07 i_n from .noise, plus twice the loop's residual and the dead band, at the input
     - 5.27
     - 5.35
     - 6.46
     - uA p-p
     - <= 3 (stretch)
     - M
   * - Sequencer testbench failures
     - Icarus and Verilator, around the model
     -
     - 0
     -
     -
     - 0
     - R
   * - Sequencer outputs unknown after reset
     - Icarus, X and random inputs
     -
     - 0
     -
     -
     - 0
     - R
   * - Sequencer routing violations
     - DRC and antenna after routing
     -
     - 0
     -
     -
     - 0
     - G
   * - Sequencer setup and hold slack
     - slow and fast Liberty, 5% derate, 16 ns
     - 0.105
     -
     - 1.717
     - ns
     - >= 0
     - G

The sensitivity estimate misses the stretch goal of 3 uA p-p at every corner
(5.27 to 6.46 uA p-p). The larger part is the offset loop's proportional
residual, 1.36 to 2.09 uA at the input and counted twice.

Power
-----

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_cold_bcs
     - ss_hot
     - ff_hot
     - Unit
     - Limit
   * - Active power during the burst (vdda and vddd)
     - 10.21
     - 6.96
     - 9.35
     - 7.09
     - 14.69
     - mW
     - <= 12 at tt
   * - Power-down current of the analog blocks (vdda), worst of vddd at vdda,
       1.08 V and 1.32 V
     - 0.0912
     - 0.0200
     - 0.0196
     - 0.122
     - 2.02
     - uA
     - <= 3 at ff_hot
   * - Power-down current of vddd, worst of the three
     - 0.0022
     - 0.00024
     - 0.00024
     - 0.0018
     - 0.086
     - uA
     -

All from the CI run of ddeedcf (T). The specification sets active power at
typical only, and at ff_hot the burst takes 14.69 mW, because A_f's 800 uA and
every other tail follow the bias current, which is 45% above its typical
value there.

Supplies and power-down
-----------------------

vdda and vddd may each sit anywhere from 1.08 V to 1.32 V, independently.
pdn and pk_rst are moved from vddd onto vdda by two level shifters inside the
macro, so every PMOS switch on vdda is held off at the full vdda whichever
supply is higher. vddd must be present whenever vdda is, because the level
shifters' state is undefined without it. ``power_down`` runs three channels at
each corner, with vddd at vdda, at 1.08 V and at 1.32 V, and takes the worst
vdda current of the three.

At every corner the vdda current in power-down differs by less than 0.1 nA
between the three vddd settings.

Sharing the bias across lanes
-----------------------------

amebrx_bias holds the reference core and the bias lines of one lane. Further
lanes take one amebrx_bias_lane each on the core's pg and z, with their own
pdn from the vdda domain. A lane's lines are switched off at the bias while it
sleeps, so a sleeping lane takes nothing from the core, and the blocks keep
their own power-down clamps. The core must be powered while any lane is awake.
With one lane asleep, the other lane's bias currents move by at most 0.041%
(ss_hot) and the sleeping lane draws at most 2.35 uA (ff_hot), against 1% and
3 uA (``shared_bias``, CI run of ddeedcf). Note that a lane waking disturbs
the other lanes' bias currents, by up to 38% and for about 75 ns at ff_hot (``shared_bias`` waveform on commit
ffce8c6, read from a copy of its deck), so lanes should be woken outside the
bursts of their neighbours or the neighbours' first 75 ns accepted as lost.

dout
----

dout is driven from vddd and vssd, away from the rails of the TIA's input
devices. The latch stays on vdda and crosses to vddd through a level shifter
that draws no static current. dout's threshold for timing is vddd/2.

Photodiode return
-----------------

A voltage on the far side of the photodiode's capacitance reaches the summing
node as a current of omega C_pd, 2.75 uA per mV at 125 MHz for 3.5 pF. The
dummy's input carries a matched 3.5 pF cap_cmim to vssa, so a disturbance
common to the photodiode's return and vssa cancels between the two cells. The
photodiode's cathode must therefore be decoupled to the lane's own vssa.

Input-referred current per mV of disturbance at 125 MHz, at code 10000 with
the detectors in reset (``signoff sim signoff/amebrx.toml rejection`` at the
five corners on commit 7854ed3, T):

.. list-table::
   :header-rows: 1

   * - Corner
     - Return alone (uA/mV)
     - vssa alone (uA/mV)
     - vdda (uA/mV)
     - Return and vssa together (uA/mV)
   * - tt
     - 2.75
     - 2.75
     - 0.002
     - 0.002
   * - ss_cold
     - 2.75
     - 2.74
     - 0.014
     - 0.013
   * - ss_cold_bcs
     - 2.75
     - 2.76
     - 0.009
     - 0.014
   * - ss_hot
     - 2.75
     - 2.73
     - 0.016
     - 0.015
   * - ff_hot
     - 2.75
     - 2.76
     - 0.011
     - 0.011

Longest run of equal bits
-------------------------

With the burst's levels and the 20 mV offset, a 1010 until ready and then runs
of N ones and N zeros give no error up to N = 44 on the transistors at tt and
4 errors at N = 48 (``make run-length`` on commit 7854ed3, T). The model gives
no error up to 40 bits and 7 errors at 44 (``make model-records`` with the tt
parameter file of the CI run of 7854ed3, M). A long run lets the detectors
droop at their discharge current, which moves the threshold toward the run's
level. A line code or scrambler that bounds the run length to 40 bits keeps
the link inside both records. The model gives no error in a PRBS15 burst of
32767 bits after ready (M).

Offset loop against the off level
---------------------------------

The loop must shift the threshold by the burst's mean current. Its range sets
the largest off level, and its proportional residual the smallest amplitude at
a given off level. PRBS7 bursts at tt, 131 bits compared after ready:

.. list-table::
   :header-rows: 1

   * - Off level (uA)
     - 0
     - 20
     - 50
     - 100
     - 110
     - 150
   * - Smallest amplitude with no error, transistors (uA)
     - 4 or less
     - 4 or less
     - 16
     - 30
     - \-
     - none to 30
   * - Smallest amplitude with no error, model (uA)
     - 2
     - 4
     - 12
     - 30
     - none to 30
     - none to 30

The transistor points come from ``make off-level`` at tt on commit 7854ed3
(amplitudes 4, 8, 16 and 30 uA only, T), the model's from ``make
model-records`` with the tt parameter file of the CI run of 7854ed3 (M). At
30 uA both give no error up to 100 uA off. The transistors fail at 150 uA and
the model from 110 uA. The full tables are in doc/design_notes.rst.

Crossings
---------

Each block's shortest testbench was run once at six crossings of the
specification's ranges outside the locked corners (``make crossings`` on
the files of commit 1c5ee5c, T, doc/crossings.rst). Every figure holds its
limit there. The narrowest limiter stage over the TIA bandwidth was also run at
81 crossings of tt, ss and ff, -20, 27 and 85 C, typ, bcs and wcs passives and
1.08, 1.2 and 1.32 V (``make stage-ratio-grid`` on 1c5ee5c) and is 2.12 to 3.58
against >= 1.96, lowest at ff, 1.32 V, -20 C with bcs passives.
The tightest are the transimpedance at ff with bcs passives at -20 C,
57.30 dBohm, and the TIA's phase margin at ss with bcs passives at 85 C,
48.5 degrees.

Layout
------

The TIA pair is drawn by ``layout/amebrx_tia.py``. The input devices of the
signal and dummy cells share one common-centroid row (D A B B A D) with their
cascodes above, the two R_F lie side by side between dummy resistors, the
PMOS loads form a cross-coupled quad with dummies, and the output stages of
both cells share one row in the same orientation. The block is 174.0 um by
134.7 um, clean in DRC and LVS, and every channel testbench simulates it from
its capacitance extraction. The other blocks are schematics with estimated
wire loads and are not drawn. The sequencer routes to 279 cells and 3730 um2
of sg13g2_stdcell.

.. image:: amebrx_tia.png

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Files
   * - SPICE
     - ip/, one subcircuit a block, joined by ip/amebrx.spice
   * - Layout
     - layout/amebrx_tia.py, the TIA pair (``make layout``)
   * - Real-number model
     - model/amebrx.sv, with its parameters from ``benches/model.py`` at a
       corner
   * - Sequencer RTL and flow
     - rtl/amebrx_seq.sv, flow/ (``make flow``)

Curves
------

The plots are made by ``doc/plots.py`` from the CI run of commit ddeedcf (T).

.. image:: amebrx_tia_zt.png

.. image:: amebrx_burst.png

.. image:: amebrx_dcd.png
