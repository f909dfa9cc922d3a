Design notes
============

Each entry is a failure met while the channel was built, with its cause and
the fix. Figures name the testbench that made them. Observations that have
not been acted on are listed at the end.

TIA and trim DAC
----------------

- A wider TIA input device raises the open-loop gain but adds more input
  capacitance than it gains. At 400 um the ss_hot bandwidth fell by about 10%,
  so the device stays at 150 um. The gain with R_F and the level shifter
  loading the output is 6.4 to 7.5, below the target of 9, while the Thevenin
  gain is 9.4 to 12.1 and ``tia_ac`` meets 200 MHz with 17% margin at ss_hot.
- With the level-shifter divider left on in power-down, each TIA input device
  is diode-connected through R_F and sinks about 0.5 mA. The divider has a
  PMOS off switch at vdda.
- At ff_hot the summing nodes sit at 0.44 V. The DAC's largest sink keeps
  about 40 mV above its saturation voltage there, and its full scale moves
  2.3% between 0.6 V and 0.45 V at the summing node (``dac_dc``, fed from the
  bias block).
- The DAC's noise at code 16 is 27.2 nA at tt and 28.5 nA at ff_hot, against
  25 nA. Lower noise needs more overdrive on the sinks, which the 0.44 V
  summing node at ff_hot does not leave.
- The DAC unit followed the bias core, whose gate-source difference across
  rsil is close to PTAT (80 mV at ss_cold, 103 mV at tt, 133 mV at ff_hot).
  The trim range at the limiter input fell from 32.5 mV at ff_hot to 19.0 mV
  at ss_cold, while the 20 mV test offset and the channel's random offset do
  not scale, and the search ended at code 28 at tt and 31 at ss_cold. The
  reference now adds vgs(n1)/rc to a copy of 0.6 of the core current. A
  replica of n1 sets the gate-source voltage and a follower holds it across a
  second rsil drawn like R_F. vgs(n1) rises where the difference falls, so the
  range is 32.4 to 34.6 mV over the corners and the search ends at code 25 at
  every corner, in ``trim_search`` and in ``burst``.
- The range must take the test offset plus three sigma of the random offset.
  Over 100 mismatch samples at tt (``signoff sim signoff/amebrx.toml
  trim_search --corner tt --samples 100``, outside CI), the offset that the
  search cancels is 19.7 mV mean and 3.5 mV sigma at the limiter input, the
  codes stay between 21 and 29, and ten samples at ss_cold and ff_hot spread
  like the same ten at tt within 10%. At every corner the search can take at
  least 11.5 mV (ff_hot) beyond the test offset before its code passes 30,
  which is 3.3 sigma. The step at the limiter input is 2.1 to 2.2 mV (4.6 uA
  at the input at tt), against 1.2 to 2.1 mV before.
- ``bias_start`` loaded each bias output with a 4 um2 diode, so it showed the
  mirrors and not the blocks. With the real blocks on the outputs and an
  ammeter on each DAC output, the first cut's DAC outputs reached 5% of their
  final value 166 ns (tt) to 221 ns (ss_hot) after en, because 7 uA charged
  the 1.2 pF of gate behind four reference units. The reference now has
  sixteen units at 37 uA, and every current settles 70 to 99 ns after en. The
  first search decision samples dout 16 clock cycles (256 ns) after the clock
  edge that releases pdn, which is 304 to 320 ns after en.
- The reference's noise reaches the summing nodes multiplied by the trim
  current, 2c - 31 units at code c, so the front end is noisier at the end of
  the search than at code 16, where ``tia_noise`` holds it. ``trim_search``
  runs ``.noise`` at its final code. At ff_hot it gives 192.5 nA at code 25
  and 196.7 nA with the chain balanced at code 30, against 189.2 nA at code 16.
  Most of the rise comes from the bias core and the reference mirrors inside
  the 11 MHz bandwidth of the DAC gate node, which a slower node would narrow
  at the cost of the start-up.
- The first vgs/rc follower leaked 0.3 uA at ff_hot in power-down. Its gate was
  at vssa, but it had 1.3 V across it and rc to vssa below it. A switch under
  rc cuts the path, and ``power_down`` gives 0.93 uA at ff_hot.
- With the larger unit at ss_cold, the 0.25 um switch of bit 0 dropped 0.19 V
  and left its unit 30 mV above its saturation voltage. Bits 0 and 1 now have
  twice the switch width per unit of the others, which leaves every unit at
  least 45 mV above it. Twice the width on every bit cost 1.3 MHz of TIA
  bandwidth at ss_hot, so bits 2 to 4 keep 0.25 um a unit.

TIA loop gain
-------------

The first TIA core, one NMOS common-source stage with a PMOS current-source
load, gave a loop gain of about 6.3 at ss with bcs passives at -20 C
(ss_cold_bcs), where R_F falls to 736 ohm. Zt was 55.98 dBohm against 57
(707.9 ohm), and the lower Zt also took the noise to 204.6 nA and the stage
ratio to 1.90. The figures of each attempt below come from ``signoff sim
signoff/amebrx.toml tia_ac --schematic`` (and ``tia_noise``, ``chain_ac``)
at ss_cold_bcs and ss_hot, on the circuit of the attempt.

A single stage cannot reach 57 dBohm there at any reasonable current. With an
open-loop output resistance R_out, Zt = R_out (gm R_F - 1)/(1 + gm R_out),
which tends to R_F - 1/gm as R_out grows, because the feedback current has to
flow into the input device. R_F - 1/gm above 708 ohm asks for gm above
36 mS at ss_cold_bcs, and with the level shifter's 1.3 kohm on the output
about 60 mS, three times the input device's gm at its current.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Attempt
     - Zt (dBohm), ss_cold_bcs / ss_hot
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Noise (nA)
   * - 1. Cascoded input device, 600 um by 1.6 um load
     - 56.30 / 61.71
     - 647 / 348
     - 45.4 / 48.9
     - 194.5 / 145.4
   * - 2. Two stages, the output from an NMOS mirror
     - 57.27 / 62.51
     - unstable
     - -20.4 / -13.6 (signal loop, the dummy's worse)
     - not run
   * - 3. Two stages, shunt-feedback output stage
     - 57.16 / 62.43
     - 349 / 204
     - 43.6 / 54.3
     - not run
   * - 4. As 3, with the dummy's capacitance, a lead zero and faster stage 3
     - 57.29 / 62.51
     - 449 / 220
     - 53.4 / 59.6
     - 174.3 / 147.3

1. The cascode and the longer load raised the amplifier's gain only from 6.3 to
   8.5, because the level shifter's 1.3 kohm and R_F now set the output
   resistance. Zt rose by 0.3 dB. The bandwidth rose to 647 MHz at
   ss_cold_bcs, which took the stage ratio further below 1.96.
2. A second stage moves the feedback current off the input device. The input
   stage (NMOS cascode and a PMOS current source) holds the gain at node x1,
   and a PMOS device from x1 into an NMOS diode, mirrored onto the output,
   gives the third inversion and sinks the level shifter's current. The loop
   gain reached 45 dB and Zt 57.27 dBohm, but the mirror's output is about
   1 kohm and C_F, which a loop gain this high needs, loads it through the
   input capacitance. The loop had no phase margin at any corner.
3. The output stage became a shunt-feedback stage. The PMOS device feeds its
   current into the gate of the output NMOS, and a 1 kohm rppd from the output
   back to that gate turns it into a voltage at about 1/gm of the output device.
   The signal loop then had 43.6 degrees at ss_cold_bcs, and a sweep of the
   x1 capacitance and C_F found no point with 45 degrees there and 200 MHz at
   ss_hot together. The dummy's loop, with no photodiode on its input, crossed
   over at three times the frequency and was the weaker one whenever x1 was
   made faster.
4. The dummy's input gets a 3.5 pF cap_cmim like the photodiode, so both loops
   are the same within the capacitor's 10%. That frees a lead zero at x1 (an
   rppd in series with the x1 capacitor), which gives back the phase that the
   input pole takes. A PMOS source adds 0.2 mA to the output device for a
   faster output pole, and the limiter's stage 3 runs at 1.16 mA on 510 ohm
   loads, which moves it from 881 to 965 MHz at ss_cold_bcs. Every row of the
   front end then holds at all five corners. The smallest figures are Zt
   57.29 dBohm at ss_cold_bcs, 219.6 MHz at ss_hot, 53.4 degrees at
   ss_cold_bcs, a stage ratio of 2.15 at ss_cold_bcs and 174.3 nA of noise at
   ss_cold_bcs.

The wider fingers of commit 1c6f811 (see "TIA layout") moved these figures a
little. On the schematic they give 431.2 MHz and 51.3 degrees at ss_cold_bcs
and 213.7 MHz and 57.0 degrees at ss_hot. On the redrawn pair the CI run of
6c07638 gives Zt 57.29 and 62.51 dBohm, 435.4 and 214.5 MHz, 49.9 and
55.9 degrees, noise 173.6 and 148.5 nA, and a stage ratio of 2.21 at
ss_cold_bcs.

The bandwidth is now 2.0 times wider at ss_cold_bcs than at ss_hot. R_F
alone accounts for 1.83 of it, and the bias current, which follows 1/R_F,
raises the gain-bandwidth at ss_cold_bcs for the rest. This spread is what
leaves 8% of margin on each side, on the 200 MHz at ss_hot and on the stage
ratio at ss_cold_bcs.

The headroom of the input stage is tight at the 1.08 V corners. Node x1 sits
one PMOS gate-source voltage below vdda (0.55 V at ss_cold), and the input
device and its cascode share it. A diode at five times the cascode's current
density biases the cascode gate, which keeps both devices 75 mV or more above
their saturation voltages at every corner. The first cascode bias, a long
diode, left the cascode 30 mV above it at ss_hot and the input device 51 mV
above it at ss_cold. A dark input at the top trim codes lifts the output by
up to 60 mV and lowers x1 by less, because the output stage has a gain of
about two.

The first drawing of the two-stage cell drew 285 uA in ``power_down`` at
ss_cold_bcs (commit 4f309e1). The input device's gate, sum, had no path to
ground in power-down, and the photodiode's dark current lifted it until the
input device conducted from x1, which the power-down switch holds at vdda.
An NMOS switch now holds each output, and through R_F its summing node, at
vssa in power-down, and another holds the cascode gate there. ``power_down``
then gave 0.018 uA at ss_cold_bcs and 2.0 uA at ff_hot on the schematic
(commit 92c48c2), and the same on the redrawn pair (0b8f0e3). Even so, the
power-down stretch of a transient on the extracted pair takes 15 to 20 Newton
iterations a time point at the ss corners, against 5 on the schematic. The
200 ns of power-down at the start of the model's power deck took 5 min at
ss_cold_bcs on the drawing before the switches. The cause was not found
(removing the wiring capacitance of the cascode gate alone made it fast once,
but the effect of each net was erratic).

Power rose with the second stage. The first cut of attempt 4 drew 11.18 mW at
tt in ``burst``. The input stage then went from 1.5 mA to 1.3 mA, the output
stage's source from 0.3 mA to 0.2 mA and the shunt resistor from 1 kohm to
1.57 kohm (less current in the PMOS device), which took 0.8 mA off the supply
with the same bandwidth and phase margin.

Bias and slicer
---------------

- The first start-up circuit of the bias did not release. Its 2 um sense
  device could not pull the kick node below the kick device's threshold
  against the pull-up, so the start-up kept injecting current into the core.
  The sense device was widened to 5 um.
- With a 20 um long pull-up on the kick node, start-up took 101 ns at ss_hot,
  mostly spent charging that node. At 10 um the worst case is 76 ns
  (``bias_start``).
- Long-channel lv NMOS has a threshold near 0.25 V. A 35 um2 slicer input pair
  under PMOS diode loads was left with about 50 mV of drain-source voltage, so
  the preamplifier has rppd loads with a 0.3 V drop. The same low threshold
  makes long NMOS devices leak tens of nA with the gate at vssa, so every NMOS
  current path has a series switch of minimum length.
- The first slicer (preamplifier, OTA, inverters) had a systematic offset of
  -2.4 mV at ss_cold and +4.7 mV at ff_hot, because the OTA output rests at an
  NMOS V_GS while the inverter trip point follows vdd/2.
- A matched current comparator after the OTA removed the offset but made the
  falling edge 180 ps slower (4.5% DCD), because the OTA output swings rail to
  rail and the new threshold sat near the low rail.
- The slicer now makes two complementary outputs, each driving an inverter
  that sets or resets a NAND latch, so both input edges take the same kind of
  path. The reset edge crossed one more gate than the set edge (45 ps), and the
  reset side is sized stronger, leaving under 10 ps. The latch holds inside a
  symmetric dead band of +-1.5 mV (ss_cold) to +-8 mV (ff_hot) at the slicer
  input, which adds no duty-cycle error and keeps dout clean on a slow input.

Limiter and offset loop
-----------------------

- The first limiter stages gave 2.65 to 2.75 instead of 3.4. The pairs at
  l=0.13u had 1.7 kohm of output resistance against a 433 ohm load. The pairs
  moved to l=0.16u at about 6.5 uA/um with a 0.30 V load drop.
- Wider pairs recovered the gain but cut stages 1 and 2 to 0.9 GHz, because each
  pair's gate-drain overlap is multiplied by the stage gain. Cross-coupled
  cap_cmim at about 0.8 of the overlap bring the stages to 1.08, 1.23 and
  1.08 GHz (``postamp_ac`` at tt, stand-in slicer load).
- The first discharge branch sank current from an NMOS diode that nothing fed,
  so the detectors ran at 0.1 nA. A PMOS mirror now turns the current around
  (5 uA to 0.5 uA to 0.1 uA).
- The reset-level replica's current source ran at 7 uA instead of 5 uA, because
  its drain sat 0.45 V above the reference's, which put the reset level 70 mV
  too low. The replica now uses the limiter's tail finger with a 25 kohm
  resistor that brings its drain to the tails' level.
- A 1 um NMOS reset switch barely conducted at a 0.76 V reset level, and the
  follower on the saturated output held its C_pk 20 mV above the other.
  Transmission gates replaced it.
- The reset buffer's output moved 11 mV under the current that a hard-driven
  follower pushes into it. Its tail is now 60 uA, switched on only while pk_rst
  is asserted, and a wider PMOS mirror keeps its input pair saturated at a 0.9 V
  reset level.
- A_f gave 0.76 with 200 uA and 80 ohm of degeneration, and its tail had only
  0.10 V at ss_cold with l=0.13u inputs. It now has 240 uA, 60 ohm and l=0.25u
  inputs (0.93, and 0.17 V on the tail at ss_cold). A PMOS input is not usable,
  because the followers run in weak inversion and the detector outputs sit only
  0.15 V below the limiter outputs.

- The first cut's discharge sinks were single 1u/2u devices in weak inversion
  at 0.1 uA. A follower's V_GS follows the log of its sink current, so each
  sink's threshold offset reached its held peak in full, 3.9 mV sigma at
  lim_out, and one of ten mismatch samples gave 13.9% DCD. Each sink is now a
  stack of eight 1u/10u fingers at about 0.3 V of overdrive, where its current
  mismatch moves the held peak by about 0.15 mV.
- The discharge chain stepped 20 uA down through unlike devices (a 1 um finger
  off the 4 um reference, then 10:1 and 5:1 in devices of other widths), and the
  current was 46 nA at ss_cold against 0.1 uA. Every step is now a count of
  equal fingers, and the current follows the bias current.
- At 0.1 uA of discharge the offset loop acquired a residual of one DAC step
  too slowly at ss_hot. ``dcd_forced`` gave 10.7% (code 15) and 9.0%
  (code 17) there, still falling by 0.6% over the last four periods, against
  3.4% to 4.9% and settled at the other corners. A detector follows its peak
  through a follower in weak inversion, whose small-signal time constant is
  about C_pk n V_T / I_discharge (near 1 us at 0.1 uA), and at ss_hot the
  limiter's stages give 2.9 instead of 3.4, so the loop gain that speeds it
  is lower. The discharge diode now has 15 fingers instead of 30, which gives
  0.20 uA at tt, 145 nA at ss_cold and 273 nA at ff_hot (``detector_op``), and
  ``dcd_forced`` gives 7.9% and 7.0% at ss_hot with the change over the last
  four periods under 0.08%. The droop in a run of equal bits doubles with it,
  and ``make run-length`` measures what the channel takes.
- The reset-level replica (a 1 um rppd against the 2 um loads, with a tail
  finger and a discharge chain of its own) sat 1 mV below the dark output at
  ss_cold and 42 mV above it at ff_hot, where a 4 uA p-p input peaks only
  18 mV above the common mode, so neither detector charged. The reset level now
  comes from the limiter outputs themselves. Their loads are equal and carry the
  whole tail, so their common mode is the dark level whatever the differential
  state. Two rppd resistors as wide as stage 3's loads and as long as 32 of
  them average the outputs, and a 1 uA finger into the middle lifts the
  average by a margin that follows the output swing. A copy of the detector at
  sixteen times the discharge current takes the follower's V_GS and R_pk drop
  off it. The reset level lies 6.4 to 11.3 mV above the released detectors'
  dark level over the corners (``detector_op``), with 1.4 mV sigma over
  mismatch at tt (30 samples, at 0.1 uA of discharge).
- The averaging resistors were first drawn as two strings of 32 stage-3 loads
  in series. With the extracted TIA, the operating point of ``detector_op`` at
  ss_cold stopped on a singular matrix inside the strings, whose 64 resistors
  each bring internal nodes of their own. One rppd a side of the same width and
  resistance (140.24 um, 18.2 kohm at tt) converges at every corner and moves
  the reset margin by under 0.1 mV.
- A first version of that replica, four detector copies on a discharge diode
  fed with 4 uA, settled more than 500 ns after power-up. The limiter outputs
  sit at vdda until its tails are biased, which lifts the reset level to about
  1 V, and the diode charged 7 pF of long fingers slowly. ``loop_step`` then
  released detectors held far above the peaks, the loop moved by droop alone,
  and the testbench read 1.3% overshoot and 760 ns to settle at tt. The diode
  now takes 20 uA, and the replica's sink is two diode fingers rather than
  sixteen stacks. The reset level is within 1 mV 240 ns after power-up at
  ss_cold.
- With the larger A_f, both C_pk rose to 1.6 V at power-up. The level-shifter
  switch lifts the taps before A_f has any tail current, A_f's tail node follows
  them, and its 0.9 pF of gate capacitance carries the step onto C_pk. rbus is
  now held at vssa in power-down. That clamp then drew 37 uA through the
  followers, whose gates sit at vdda in power-down, so each follower has a drain
  switch and the buffer's mirror is held off. ``power_down`` gives 1.50 uA at
  ff_hot (0.92 uA on the first cut), most of it leakage of the buffer's input
  pair into the clamp.
- A_f left saturation at ff_hot, where its drains sat at the level-shifter
  outputs (0.77 V) and its gates at held peaks up to 1.19 V. Its drains now sink
  at a tap 0.26 of the way down the upper leg, about 1.1 V at ff_hot. The
  transfer to ls is 0.26 of that at ls, so A_f needs 800 uA and 400u/0.5u
  devices to keep 0.70 from vpk to ls; at l=0.25u the length mismatch alone gave
  0.6 mV a device. The tap alone left 46 mV above V_DSAT with both held peaks at
  the limited level, because A_f's own current keeps the tap about 0.13 V below
  vdda. The followers are now 10u/3u, whose V_GS is 70 mV higher at ff_hot and
  whose gate loads lim_out with 50 fF instead of 66 fF. ``detector_op`` gives
  122 mV above V_DSAT at ff_hot. A_f's noise at the limiter input fell with its
  transfer, and ``tia_noise`` gives 160 to 173 nA over the corners (169 to
  189 nA before). Its current raises the burst's power to 9.30 mW at tt and
  13.5 mW at ff_hot.
- Fed from the averaged outputs, the reset buffer's offset ran from 0.1 mV
  (ss_hot) to 7.5 mV (ff_hot), because its output sits up to 130 mV from its
  mirror's diode voltage. Cascodes on the input pair, biased from the averaging
  node, and a 64u/2u pmos mirror hold it within 0.7 mV over the corners. The
  buffer's loop gain is 37 to 45 dB and crosses 0 dB at 14 to 31 MHz with 76 to
  125 degrees of phase margin, and its follower response has no peaking
  (``reset_buffer``). The testbench moves the limiter's common mode through its
  bias current, which reaches the buffer only through the reset level, and takes
  the loop gain as H/(1 - H) from the follower response H.

Limiter loads and the stage ratio at the crossings
--------------------------------------------------

- At ff, 1.32 V, -20 C with bcs passives the narrowest limiter stage was 1.77
  times the TIA bandwidth, against the specification's 1.96 (``chain_ac``:
  TIA 541 MHz, stages 1054, 1243 and 959 MHz). The crossings run of f04534b
  printed it, and the documents called it met. Of the 81 points of ``make
  stage-ratio-grid`` five missed, all at -20 C with bcs passives: ff at 1.32 V
  (1.772) and 1.2 V (1.852), tt at 1.32 V (1.839) and 1.2 V (1.940), ss at
  1.32 V (1.890). ``signoff/amebrx_cold.toml`` now judges those nine points
  in CI, and failed on that limiter (commit f1d1bb1).
- Cause: R_F is rsil, whose 3100 ppm/K and passive corner take it to 0.73 of
  its typical value there, so the TIA's bandwidth spans 215 MHz (ss_hot) to
  541 MHz, while the limiter's rppd loads moved stage 3 only from 820 to
  1040 MHz. The locked corners reach a TIA of at most 436 MHz (ss_cold_bcs),
  so CI never saw the miss.
- Attempt 1: loads of rsil with the same resistance at tt (1, 1.5 and 2 um
  wide, at most 0.3 mA per um), so each stage follows R_F. The narrowest ratio
  rose to 1.977, but rsil's area capacitance (about 10 to 17 fF at each
  output) cut stage 3 at tt from 921 to 887 MHz.
- Attempt 2, kept: as 1, with stage 3 at 480 ohm, an 88 um pair and a
  1.24 mA tail (62 fingers instead of 58). The narrowest ratio is 2.12 at ff,
  1.32 V, -20 C, bcs, and every point of the grid holds 1.96 (2.12 to 3.58,
  ``make stage-ratio-grid`` on 1c5ee5c). Before the commit, ``signoff sim``
  at single corners gave these moves against the CI run of 6c07638:

  - The stage gains are 2.9 to 3.6 over the five corners (2.8 to 4.0
    before), because rsil's tempco offsets the pairs' falling gm. The
    limiter's gain rose at ss_hot (23.9 to 36.1) and ff_hot (34.7 to 43.0),
    fell at ss_cold_bcs (44.2 to 27.2) and stayed at tt (36.9 to 36.4).
  - ``dcd_forced`` at ss_hot fell from 6.30% to 4.04%. At ss_cold_bcs it is
    5.54%.
  - ``tia_noise`` at ss_cold_bcs rose from 173.6 to 184.7 nA. The rise is in
    the reset switches that stand for C_pk's sampled kT/C: the limiter's
    output common mode, and with it the reset level, sit 55 mV higher
    there, and the transmission gates' NMOS and PMOS share the noise
    differently (split by device from ``.noise``). Stage 1's rsil loads alone
    move it by 1.0 nA.
  - The reset margin at ff_hot rose from 11.21 to 11.63 mV against 12, and
    fell at ss_cold from 6.43 to 6.22 mV. It is a margin current on the rppd
    averaging resistors, which do not follow the rsil loads.
  - The sensitivity estimate at ss_hot fell from 7.94 to 6.46 uA p-p and the
    model's settling error there from 8.92% to 6.64%. The burst's power at
    ff_hot rose from 14.59 to 14.69 mW, and stage 1's tail keeps 79 mV above
    V_DSAT at ss_hot, the least of the three.

- ``loop_step`` at the crossing ff_wcs_hot stopped at 1.55 us with a time
  step too small at the pdn level shifter's internal node, at the deck's
  reltol of 1e-3 (``make crossings`` on 1c5ee5c). The same deck at 1e-4 ran
  through in 7.4 min and gave 0.0017% overshoot, and the deck is back at the
  configuration's 1e-4 since ddeedcf. The five locked corners had run at 1e-3
  in about 4 min each in the CI run of 1c5ee5c.

Offsets outside the loop
------------------------

The loop nulls the difference of the held peaks, so every offset between a
limiter output and A_f's output current reaches the decision point in full, as
does the slicer's. The table gives each term as a sigma of the differential at
lim_out at tt, with the loop's own residual beside them. Device terms use the
kit's 3.9 mV um threshold mismatch a device. The simulated rows come from
``offset_budget``, which holds both detectors on the limiter's shorted outputs
and reads the difference of the A_f currents, and sweeps the slicer's input for
its threshold (``signoff sim signoff/amebrx.toml offset_budget --corner tt
--samples 30`` on commit 5ad3ab7, with 0.2 uA of discharge and the extracted
TIA).

.. list-table::
   :header-rows: 1
   :widths: 40 30 15

   * - Term
     - Devices
     - mV
   * - Detector followers
     - 10u/3u, 30 um2 each
     - 1.0
   * - Discharge sinks
     - eight 1u/10u fingers in series
     - 0.2
   * - A_f pair
     - 400u/0.5u
     - 0.4
   * - Detectors and A_f, simulated
     -
     - 1.13
   * - Slicer, simulated
     - 35u/1u input pair, unchanged
     - 1.53
   * - Sum
     -
     - 1.9
   * - Loop residual, 4 uA p-p 1010
     - A about 26, A_post 38
     - 1.5 to 4.0

The residual is not random. The loop leaves 1/(1 + A) of the shift it makes,
which is the input's 2 uA mean (1.5 mV at lim_out) plus up to one step of trim
residual. The plan allotted 1.5 mV to the random terms. The slicer's 35 um2
input pair is kept although the slicer is the largest term, because ``dcd``
gives 0.15% to 2.91% after trim over the ten samples at tt (``signoff sim
signoff/amebrx.toml dcd --corner tt --samples 10`` on commit 5ad3ab7). The limiter output crosses
the threshold on edges much steeper than the sine that the plan's
DCD = (2/pi) asin(offset/amplitude) assumes.

Longest run of equal bits
-------------------------

``make run-length`` runs a burst at the specification's levels (20 uA off,
30 uA amplitude, 20 mV added limiter offset) whose light is a 1010 from one
clock after acquire to ready and then two runs of N ones and two of N zeros,
and counts errors after ready. The first row ran at tt on commit 7854ed3
(``signoff sim signoff/amebrx.toml run_length --corner tt --samples 0 --at
run_bits=32,36,40,44,48 -j 5``), the second on commit 5ad3ab7, with the first
TIA, and a dash marks a point not run there.

.. list-table::
   :header-rows: 1

   * - N
     - 8
     - 16
     - 32
     - 36
     - 40
     - 44
     - 48
     - 64
     - 96
     - 128
   * - Errors, 7854ed3
     - \-
     - \-
     - 0
     - 0
     - 0
     - 0
     - 4
     - \-
     - \-
     - \-
   * - Errors, 5ad3ab7
     - 0
     - 0
     - 0
     - 0
     - 8
     - 18
     - 28
     - 66
     - 138
     - 206
   * - Bits
     - 32
     - 64
     - 128
     - 144
     - 160
     - 176
     - 192
     - 256
     - 384
     - 512

The channel takes runs of up to 44 equal bits at tt with no error, against
seven in PRBS7 (36 with the first TIA). In a run, the detector of the output
that stays low droops at 0.2 uA on about 2.2 pF, which is the expected cause
of the errors at longer runs; those waveforms were not examined.

Off level and amplitude
-----------------------

``make off-level`` runs the burst of ``burst`` (sequencer, 20 mV test offset,
the same PRBS7 from one clock after acquire with 200 ps edges, errors counted
from ready) in the testbench ``off_level``, whose off level and amplitude are
deck parameters. The grid below ran at tt on commit 7854ed3 (``signoff sim
signoff/amebrx.toml off_level --corner tt --samples 0 --at
off_ua=0,20,50,100,150 --at amp_ua=4,8,16,30 -j 5``). Every run compared 131
bits after ready (132 at 50 uA off and 4 uA), and every search ended at code
23. The table gives the bit errors at each off level (rows) and amplitude
(columns).

.. list-table::
   :header-rows: 1

   * - Off level (uA)
     - 4 uA
     - 8 uA
     - 16 uA
     - 30 uA
   * - 0
     - 0
     - 0
     - 0
     - 0
   * - 20
     - 0
     - 0
     - 0
     - 0
   * - 50
     - 49
     - 3
     - 0
     - 0
   * - 100
     - 63
     - 63
     - 6
     - 0
   * - 150
     - 63
     - 63
     - 63
     - 63

The specification's 30 uA amplitude gives no error up to an off level of
100 uA and fails at 150 uA. The smallest amplitude with no error is 4 uA (the
smallest tried) at 0 and 20 uA, 16 uA at 50 uA and 30 uA at 100 uA. On the
first TIA (commits 73d1ccf and 466f1de) 16 uA was still clean at 100 uA, and
off levels of 200 to 400 uA failed at every amplitude tried. Every failure is
on the light side. Where 63 errors are listed, dout stays high after ready and
every zero of the 131 bits is wrong.

The waveforms of the runs on the first TIA show two limits. The difference ls_p - ls_n,
less the 20 mV test offset, is the limiter's input. Taken as the middle
between its 5% and 95% points after ready, it lies on the light side by 0.4 to
0.7 mV at 20 uA, 1.0 to 1.5 mV at 50 uA and 2.6 to 3.3 mV at 100 uA over the
four amplitudes. This fits the loop's 1/(1 + A) residual (see Offsets outside
the loop), which grows with the shift that the off level asks for. The
signal's half swing there is 1.2 to 1.3 mV at 4 uA and 2.4 to 2.6 mV at 8 uA,
so the small amplitudes fail once the residual comes near it. Above 100 uA the
residual grows much faster, to 15.5 mV at 150 uA and 41 mV at 200 uA, and from
200 uA to 400 uA it rises by about 0.5 mV a microampere, twenty times its slope
below 100 uA. The loop runs out of range between 100 and 150 uA. Which part of
it reaches its end first (A_f's current or its headroom at the tap) was not
examined.

Channel
-------

- The first ``burst`` runs used a 20 ps transient step, which ngspice also
  takes as the largest step, and a run at tt took 5 min 50 s. A 100 ps step
  (the integrator still shortens it on every edge) took the run at ss_cold to
  2 min 38 s with the same figures.
- The first ``trim_search`` ended at code 31 at every corner. In ngspice's
  control language a ``>`` inside ``let`` redirects the output to a file, so
  the comparison was never made. The testbench compares with ``gt`` and
  ``lt``.
- The first ``dcd`` testbench kept the 20 mV test offset of ``burst``. The
  trim_force arm at code 16 then leaves 20 mV against a 1.15 mV signal, dout
  stops toggling and the measurement fails. The specification's DCD case has
  no added offset, so ``dcd`` has none.
- At the corners the search ends at code 16, one unit above the middle of
  the range, so its residual sits near the 2 uA mean of the 0 to 4 uA 1010
  and ``dcd`` hardly moved the offset loop. ``dcd_forced`` makes two
  trim_force wakes at codes 15 and 17, about one DAC step either side of the
  eye, and both DCD testbenches print the DCD of the first period after ready
  (dcd_ready_pct) and its change over the last four of the eight periods
  (dcd_change_pct), which shows whether the loop has settled.
- To save CPU time ``loop_step`` was shortened to a step at 700 ns and an end
  at 1100 ns. At ss_hot the response was then still 8% short of its final
  value at the end, and the measurement, which takes the final value from the
  last four periods, read 0.39% of overshoot. The testbench steps at 800 ns
  and ends at 1600 ns again.
- The plan's light started at the release of pk_rst, which was no pin. The
  sequencer now has an acquire output, and the testbenches start the light one
  clock period after it, the latest time allowed. A burst whose light started
  at ready instead gave 0 errors in 132 bits at tt (a run outside CI), because
  the detectors charge at a large overdrive and the loop settled within about
  40 ns of the first light.

TIA layout
----------

The pair was redrawn for the two-stage cell (commits 93bcdc2 and 0b8f0e3).
From the bottom up the block holds the capacitors (both C_F in a column,
xcdum, both xcx1), a channel for the feedback ends, the four rsil resistors,
and the devices. The input devices keep their common-centroid row D A B B A D,
now of 5-finger halves of 12 um fingers, with the cascodes in a row A B B A
above, each half over its own input half. The loads are a cross-coupled quad
of 20-finger units, and the output stages of both cells sit side by side in
the same orientation, with dd running straight down from xm5 to xm7. The
block is 174.0 um by 130.4 um (22708 um2), 2.6 times the first drawing,
mostly the 7.7 pF of new capacitors. The failures met and fixed:

- The kit's ntap1 PCell draws nBuLay with its n-well, and the front-end deck's
  NBL.b asks same-net nBuLay shapes to be 1.5 um apart or merged. Two n-well
  tie rings closer than that failed. The wells are joined by n-well and nBuLay
  bridges.
- Spacing and enclosure slips (M2.c at the cascode drain rails, M2.b and M3.b
  at the xm7 rails under the gate strap's via, Sal.b between the rppd pairs,
  V1.c1, M5.b at the xcdum plate tab, M2.d on small pads, NW.f and pSD.d at
  the bias rings) were each fixed where they were drawn.
- LVS shorted fb_sig and fb_dum, where a box was drawn with its x ends
  swapped, and a check of the bounding box found stacks at the origin drawn
  without their unit's frame.

On the extraction the phase margin is about 2 degrees lower than on the
schematic and the bandwidth 1 to 2% higher (456.0 MHz and 51.4 degrees at
ss_cold_bcs, 221.2 MHz at ss_hot). Leaving out one group of wiring
capacitance at a time in the ss_cold_bcs deck showed dd as the costliest net
for its capacitance (1.1 degrees for 15 fF), and it already takes the
shortest path the floorplan allows.

That drawing extracted to 194 MOS devices, about 41% of the channel's, and
the full ``signoff run signoff/amebrx.toml`` took 220 CPU-min, over the
200 that CI may take. Commit 1c6f811 gave the loads, the cascodes and the
output devices fewer and wider fingers (xm2 20 of 26 um, xm1c 8 of 30 um,
xm5 4 of 20 um, xm8 3 of 26 um). The kit's PMOS draws about a third more
current a micrometre with 13 um fingers than with 26 um fingers at the same
gate voltage, so the load mirror's reference xmb3 is one 26 um finger, the
width of a load finger, and xmb2, xmb4 and xmb5 were resized to keep the bias
voltages. The redrawn pair (94cd748) keeps the quad of loads, now 10 fingers
of 26 um a unit, puts xmb3 at the right end of the quad's upper row, the bias
block between the quad and the output stages, and xm5, the x1 pull-ups and
xm8 of both cells in one PMOS row. It extracts to 118 MOS devices and is
174.0 um by 134.7 um (23456 um2). The quad's 26 um rows left its middle more
than 20 um from an n-well tie (LU.a), so an ntap bar crosses the channel
between the drain buses. Note that xmb3, as a single finger, has the
diffusion of an end finger of a load unit, not of an inner one, which the
extraction does not carry. On the redrawn pair ``tia_ac`` gives 435.4 MHz
and 49.9 degrees at ss_cold_bcs and 214.5 MHz at ss_hot, 1.1 to 1.5 degrees
below the schematic, ``chain_ac`` a stage ratio of 2.21 at ss_cold_bcs, and
``tia_noise`` 173.6 nA there.

The text below describes the first drawing, of the one-stage cell.

``layout/amebrx_tia.py`` draws the TIA pair from the kit's PCells, and
``signoff run signoff/amebrx_tia.toml`` signs it off on its own. The input
devices and the loads have 15 um fingers, as in the schematic. The input
devices of both cells share one row, D A B B A D, in which A and B are the
5-finger halves of the signal and dummy devices and D is a one-finger dummy at
vssa. The row is common-centroid along x, and every finger spans its full
height. The PMOS loads form a cross-coupled quad of 10-finger units, D A B D
above D B A D, with both drain buses and both outputs in the channel between
the rows. The two R_F lie side by side between two dummy rsil along the top,
their summing-node ends on the left and their feedback ends at the right edge
beside the output ports. The block is 153.1 um by 58.3 um (8917 um2), against
153.1 um by 37.6 um (5749 um2) with 5 um fingers. R_F sets the width and the
quad's two rows of 15 um fingers set the height, so the area right of the quad,
under the resistors, is empty. The vssa port is on a Metal3 strap at the left
edge and the vdda port on a Metal2 bar over the right side of the n-well tap
ring, which is where the level above connects them.

The wiring capacitance of each net comes from ``signoff extract
signoff/amebrx_tia.toml amebrx_tia`` (Magic, capacitance only). A net's figure
includes its coupling to other signal nets, which is listed separately for the
pairs that matter. The first column is the layout script at commit 16d0362,
the second the same layout before the supply straps and the wider output
wiring (commit e14ee75), and the third commit 34db887, which drew 5 um fingers.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Net
     - Strapped (fF)
     - Before the straps (fF)
     - 5 um fingers (fF)
   * - sum_sig
     - 9.8
     - 9.6
     - 13.7
   * - sum_dum
     - 9.5
     - 9.3
     - 12.7
   * - tia_out
     - 90.0
     - 84.0
     - 61.2
   * - tia_ref
     - 85.7
     - 80.0
     - 58.8
   * - fb_sig
     - 2.3
     - 2.3
     - 1.6
   * - fb_dum
     - 2.3
     - 2.3
     - 1.7
   * - pbias
     - 102.7
     - 101.6
     - 128.3
   * - ib
     - 9.1
     - 9.1
     - 9.2
   * - tia_out to tia_ref
     - 5.5
     - 4.7
     - 3.4
   * - sum_sig to tia_out
     - 1.7
     - 1.7
     - 1.9
   * - sum_dum to tia_ref
     - 1.7
     - 1.7
     - 1.9
   * - All wiring (amebrx_tia.wiring_fF)
     - 378.7
     - 366.3
     - 353.8

The supply and output currents below are the ff_hot operating point of the
``tia_ac`` deck that ``signoff run signoff/amebrx_tia.toml`` writes, run in
ngspice with 0 V sources added in series with the TIA's supply and output
pins. The pair draws 3.71 mA from vdda and returns 4.96 mA to vssa (2.92 mA
and 3.80 mA at tt). Each input device carries 2.45 mA and each load 1.83 mA,
and the level shifter drives 0.61 mA into each output. The kit's technology
LEF allows 1 mA/um in Metal1, 2 mA/um in Metal2 and Metal3 and 0.4 mA a Via1
or Via2 cut. Where two metals of one net run together and are tied by vias,
the current divides by their sheet conductance (0.135 ohm/sq for Metal1 and
0.103 ohm/sq for Metal2 and Metal3, from the same LEF), and the table gives
the layer nearest its limit. Every path stays below 75% of its limit.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 14 10

   * - Path
     - Current (mA)
     - Metal and cuts
     - Density
     - Of limit
   * - Input source strip, two fingers
     - 0.49
     - Metal1 0.26 um, Metal2 0.2 um, Metal3 0.3 um over the lowest 4.5 um
     - Metal1 0.66 mA/um
     - 66%
   * - NMOS source bus at the row's left end
     - 4.89
     - Metal1 2.5 um, Metal3 3.7 um
     - Metal1 0.67 mA/um
     - 67%
   * - Metal3 to the vssa port
     - 4.89
     - 3.7 um, 40 Via1 and 80 Via2 cuts on the way
     - 1.32 mA/um
     - 66%
   * - NMOS guard ring beside the strap
     - about 0.35
     - Metal1 1 um
     - 0.35 mA/um
     - 35%
   * - Load source strip, two fingers
     - 0.18
     - Metal1 0.3 um
     - 0.61 mA/um
     - 61%
   * - PMOS source bus at the tap ring, each row
     - 1.83
     - Metal1 1.2 um, Metal3 1.2 um
     - Metal1 0.66 mA/um
     - 66%
   * - PMOS source bus left of its Metal3
     - 0.52 at most
     - Metal1 1.2 um
     - 0.44 mA/um
     - 44%
   * - Bar to the vdda port, each half
     - 1.83
     - Metal2 1.5 um over the tap ring's Metal1 1 um, 9 Via2 cuts from each
       strap
     - Metal1 0.62 mA/um
     - 62%
   * - Input drain strip, two fingers
     - 0.49
     - Metal1 0.26 um, Metal2 0.3 um over the lowest 3.5 um
     - Metal1 0.73 mA/um
     - 73%
   * - Input drain rail below the strip
     - 0.49
     - Metal2 0.36 um
     - 1.36 mA/um
     - 68%
   * - Input device to its load (drain buses, drops, tia_ref Metal3)
     - 2.45
     - 1.7 um, 9 Via2 cuts at each tia_ref via
     - 1.44 mA/um
     - 72%
   * - Drain bus along the rest of the load
     - 1.81 at most
     - Metal2 1.3 um
     - 1.39 mA/um
     - 70%
   * - tia_out link at the centre
     - 1.53
     - Metal2 1.1 um
     - 1.39 mA/um
     - 70%
   * - tia_ref jump at the centre
     - 1.53
     - Metal3 1.2 um, 6 Via2 cuts a side
     - 0.26 mA a cut
     - 64%
   * - Level shifter to each output
     - 0.61
     - Metal3 0.5 um, 3 Via2 cuts
     - 1.23 mA/um
     - 62%

- The ptap1 and ntap1 PCells keep their Metal1 inside the bar, 0.16 um from
  its ends along w and 0.03 um along l, so four bars abutted as a guard ring
  left a Metal1 gap at every corner, which failed M1.b. The layout script draws
  its own Metal1 over the whole ring.
- The ptap1 PCell centres its contacts along the bar, so whether the end
  contacts of a side bar clear those of the top and bottom bars depends on the
  side bar's length. At 25.8 um the NMOS guard ring had contacts 0.17 um apart
  at all four corners (Cnt.b), and at 25.7 um 0.29 um. With the wider drain
  buses below the row the ring is 26.5 um tall, which passes, as 26.4 um and
  26.6 um do.
- The first output routing ran tia_out and tia_ref side by side along the
  channel between the PMOS rows, 0.5 um apart over 46 um. The extraction gave
  12.2 fF between the two outputs and 75 fF on tia_out. The outputs now run on
  the loads' own drain buses, one half of the channel each, and cross once at
  the centre and once where they enter from the NMOS row, and the loads' drain
  Metal2 lands only at the foot of each strip. With 5 um fingers this left
  3.4 fF between the outputs and 61 fF on tia_out.
- Moving the drain vias to the foot of each strip shortened the Metal2 of mb2's
  drain, which then no longer reached the pbias line, and LVS reported pbias in
  two pieces. That Metal2 now runs up to the line.
- With 15 um fingers an inner source or drain strip of an input device carries
  two fingers' current, 0.37 mA at tt and 0.49 mA at ff_hot (operating point of
  ``tia_ac``), three times as much as with 5 um fingers, so the PCell's
  0.16 um strip is too narrow for the Metal1 limit. Every strip of the input
  devices has 0.26 um of Metal1 and 0.2 um of Metal2 over its whole length,
  joined every micron, and every load strip (0.18 mA at ff_hot) has 0.3 um of
  Metal1. The Metal2 on the drain strips adds about 22 fF to each
  output, and added 30 fF when it was 0.3 um wide.
- The supply currents ran in 1 um of Metal1. The NMOS source bus, 2.5 um of
  Metal1, carried both input devices to the guard ring, and the guard ring, the
  bridges to the outer ring and the left side of the outer ring carried up to
  4.9 mA at ff_hot in 1 um to the vssa port, nearly five times the limit. Each
  PMOS source bus, 1.2 um, took its row's 1.8 mA into the tap ring, whose left
  side carried it in 1 um to the vdda port. The vssa current now leaves on a
  Metal3 strap, 3.7 um wide, over the source bus and out over both rings to a
  vssa port on Metal3 at the left edge, and every source strip of the input
  devices is tied into it by a Metal3 rail. Each PMOS source bus has 1.2 um of
  Metal3 over it, tied to it at every source strip, from the middle of the
  left unit, where its own Metal1 stops being enough, to a Metal2 bar over the
  right side of the tap ring, which joins the rows and carries the vdda port.
  The rings now carry little current. The straps added 3.8 fF to tia_out,
  mostly where they cross the drain feet and run beside the drain buses, so
  they keep 0.6 to 0.7 um off the drain buses and the vdda strap covers only
  the part of the row that needs it.
- The tia_ref jump at the centre had 4 Via2 cuts a side for 1.53 mA, 0.38 mA
  a cut against 0.4 mA, and 1 um of Metal3. The Metal2 and Metal3 that carry
  an input device's whole 2.45 mA were 1.3 um wide (94% of the limit), the
  Metal2 under each drain strip 0.3 um (82%), and Metal1 took about half of a
  drain strip's current in 0.26 um (90%). The jump now has 6 cuts a side and
  1.2 um of Metal3, the wiring from each input device to its load is 1.7 um
  wide, and the drain strips have wider Metal2 over their lowest 3.5 um and
  under them. This added 2.2 fF to tia_out. With the straps, tia_out went from
  84.0 fF to 90.0 fF and the amplifier pole at ss_hot from 940 MHz to 926 MHz,
  while the bandwidth there rose from 225.1 MHz to 225.6 MHz and the noise did
  not move (``signoff sim signoff/amebrx.toml tia_ac tia_noise --samples 0
  -j 2`` on commits e14ee75 and 16d0362). The figures of the strapped layout
  are:

  .. list-table::
     :header-rows: 1
     :widths: 36 16 16 16 16

     * - Corner
       - tt
       - ss_cold
       - ss_hot
       - ff_hot
     * - Transimpedance (dBohm), at least 57
       - 58.8
       - 58.5
       - 61.3
       - 58.9
     * - Bandwidth (MHz), at least 200
       - 326.0
       - 348.6
       - 225.6
       - 302.9
     * - Phase margin, smaller loop (deg), at least 45
       - 81.8
       - 79.9
       - 83.3
       - 83.9
     * - Input-referred noise (nA rms), at most 200
       - 184.4
       - 185.8
       - 168.4
       - 188.8

- The schematic once carried estimated wire loads of 20 fF at each output and
  30 fF at each summing node, which the extraction replaced. At ss_hot the
  amplifier pole falls from 1.20 GHz on the schematic to 0.94 GHz on the
  extraction, but the bandwidth moves only from 223.6 MHz to 225.1 MHz,
  because the input pole sets it (``signoff sim signoff/amebrx.toml tia_ac
  --corner ss_hot``, with and without ``--schematic``).
- Magic extracts every finger as a device of its own, and each becomes one PSP
  instance. With 5 um fingers the drawn pair was 198 instances in place of the
  schematic's 9, and ``signoff sim signoff/amebrx.toml loop_step --corner tt
  --samples 0`` took 6 min 8 s from the extraction against 2 min 38 s from the
  schematic. Merging the extracted fingers into one device each was rejected,
  because the kit's model cards depend on ng and pre_layout, so a merged device
  does not simulate like the drawn fingers. The schematic now has 15 um fingers
  (ng=10 for each input device and ng=20 for each load), and the extraction has
  72 MOS instances: 20 input fingers, 40 load fingers, 6 in the bias devices
  and 6 dummies. The channel then has 294 MOS instances against 231 on the
  schematic. The same ``loop_step`` run took 3 min 17 s from the extraction and
  2 min 32 s with ``--schematic``, one after the other on a shared 8-core
  machine (load average about 4). An earlier pair on the same devices took
  3 min 16 s and 2 min 17 s, so the extraction costs 1.3 to 1.4 times the
  schematic's run time.

Real-number model
-----------------

``model/amebrx.sv`` is one SystemVerilog module with the macro's pins, the
photocurrent ``pd`` in amperes and the supplies as real inputs. It contains
the sequencer RTL unchanged and steps the channel every 10 ps. The TIA is one
pole, the level shifter a gain plus A_f's shift, and each limiter stage an
inverting law g x / (1 + |g x / L|^p)^(1/p) followed by its pole. Each
detector is a follower channel of the EKV form with a body term, feeding its
source node, R_pk and C_pk, and the two C_pk are coupled through A_f's gates.
The slicer is a threshold with a dead band and a delay, and pdn holds every
state at rest. The testbench ``model`` (``benches/model.py``) takes every
parameter from short block decks at the corner it is given (front end,
limiter and A_f with the loop open, follower sweeps, slicer trip points,
power-down and start-up), writes them into its run folder, and runs the
release of the offset loop in the model under Icarus and Verilator and on the
transistors (``benches/model/release.sp``). The release case is code 24, the
20 mV test offset and a 1010 of 20 to 50 uA from the release. Settling is
defined once, in ``measure.release_settling``: the time from the release until
the one-period moving average of ls_p - ls_n stays within 2% of its largest
excursion from its final value.

Both simulators give the same figures to the last digit. With its parameters
from the same corner the model settles within 10% of the transistors at every
corner (the CI run of ddeedcf, on the two-stage TIA and the limiter's rsil
loads; the attempts below ran on commit 0c955ab, with the first TIA). The
model is faster at every corner, and the margin is thinnest at ss_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (ns)
     - Model (ns)
     - Error (%)
   * - tt
     - 126.6
     - 122.1
     - 3.5
   * - ss_cold
     - 176.0
     - 167.5
     - 4.8
   * - ss_cold_bcs
     - 117.6
     - 111.1
     - 5.5
   * - ss_hot
     - 243.2
     - 227.0
     - 6.6
   * - ff_hot
     - 110.5
     - 104.2
     - 5.7

The attempts, each run at tt on commit 0c955ab against the same transistor
release (116.0 ns):

1. tanh limiter stages, one follower law of the gate-to-C_pk voltage, and one
   C_pk per detector: 89 ns (23%). The detectors of the transistors rose
   together, which the model's independent C_pk could not do.
2. A measured limiter law per stage and the level shifter's gain at DC: 77
   ns. The level shifter's gain had been taken at code 24 with the limiter
   limited, where the followers drive current into the reset switches and
   move A_f. The gain now comes from codes 16 and 24 with the test offset
   balancing the limiter at 24, and the model's level shift before the
   release agrees with the transistors to 0.01 mV.
3. The follower's body effect (the threshold rises with the source, 33 mV
   between gates at 0.98 and 1.19 V): 75 ns, with both C_pk still independent.
4. The coupling of the two C_pk through A_f's gates and tail, measured by an
   ac current into one detector (17% of its voltage reaches the other): 91 ns
   (21%).
5. The follower's source node with its capacitance and its coupling to the
   gate, both measured at 1 GHz at the dark operating point: 96 ns (17%), and
   13 to 21% over the corners.
6. The source's coupling to the gate made to grow with the follower's
   inversion charge, C_off + C_span q^power, measured by ac currents into the
   source node and the gate at eleven follower currents from 0 to 2.5 uA
   (5 fF cut off, 49 fF at 1.4 uA at tt): 112 ns (3.5%), the version in the
   repository.

The cause was found by comparing the follower's source node under a
transistor 1010 at its gate, with C_pk held by a source. With a constant
coupling the model's source rose 36 mV above the transistors' on each rising
edge and recovered from each falling edge with twice their time constant,
because the gate-to-source capacitance of the 10 um by 3 um follower grows
tenfold as its channel turns on. Before that was found, a small step of the
test offset (1 mV) after settling had shown the transistors returning with a
33 ns time constant and the model with 27 ns at nearly the same loop gain (19.8
and 21.1), and the differential capacitance of the two C_pk had been checked
at 2.43 pF in both. A current of 36 nA that the other detector pushes into the
held node through A_f, while it drifts, first looked like a charge pump in
the follower.

Two traps of the simulators were met. Verilator passes ``$realtime`` to
``$fwrite`` in whole nanoseconds, so the testbenches count their own time
stamps. A comment that begins with the word Verilator is read by Verilator
as a directive, and an unknown one is an error.

The sensitivity estimate, a stretch row, is 5.3 to 6.5 uA p-p over the
corners against 3 uA (CI run of ddeedcf). Its noise part alone, 14.07 times
147.7 to 184.7 nA, is 2.1 to 2.6 uA, and the loop's residual offset at the
limiter input, 1.4 to 2.1 uA referred to the input and counted twice, is
the larger part. The dead band adds 0.11 to 0.46 uA.

Records on the model
--------------------

Records too long for a transistor run are made on the real-number model
``model/amebrx.sv``. The testbench ``benches/model/burst_tb.sv`` wakes the
model with the trim search, as ``burst`` does, and starts the light one clock
after acquire with 200 ps edges on a 10 nA dark current. Its pattern (PRBS7,
PRBS15 or the runs of ``run_length``), off level and amplitude are plusargs,
and the 20 mV test offset is the model's LIM_OFFSET_V from the parameter file.
The testbench writes every change of dout, stamped on its own 50 ps grid, and
``benches/measure.py`` counts the bit errors from ready with the sampling of
the transistor records (the eye centre from the dout crossings and the
whole-bit latency with the fewest errors). A PRBS is started so that its seed,
with the longest run of ones, is the first bit counted. The PRBS15 is
x^15 + x^14 + 1 from an all-ones seed, in the shift convention of the PRBS7.

``make model-records`` runs ``benches/model_records.py`` for the three
records in Icarus, three simulations side by side, and prints each table with
the transistor points beside it (``make model-burst``, ``model-run-length`` and
``model-off-level`` run one record each). It reads ``amebrx_params.svh`` from
the folder PARAMS, by default ``build/signoff/model_tt/spec/model/tt``, which
``signoff sim signoff/amebrx.toml model --corner tt --samples 0 --out
build/signoff/model_tt`` writes, and fails if the file is missing or its
LIM_OFFSET_V is not 20 mV. MODEL_SIMULATOR=verilator runs Verilator instead.
Each record is kept with its commit, command, parameter file and corner in
``build/model_records/RECORD/record.txt``.

The figures below come from ``make model-records
PARAMS=/work/ci_final2/build/signoff/amebrx/spec/model/tt MODEL_JOBS=3`` on
commit 7854ed3, with the transistor points of this section typed into
``benches/model_records.py``, at the default 50 ps model step and with the
parameter file that the CI run of 7854ed3 wrote at tt. The three records took
1 min 34 s on three cores. On an earlier version of the model (commit 3f35978,
whose loop settled 17% faster than the transistors) Verilator wrote the same
records as Icarus, and a 10 ps step gave the same points with and without
errors, with the counts of the failing points moving by up to 2 bits.

The records count from ready, 22 cycles after the release. The model has no
noise, so a record without errors means that the model's eye is open at every
bit, not an error rate.

.. list-table::
   :header-rows: 1

   * - Light at 20 uA off, 30 uA amplitude
     - Bits after ready
     - Bit errors
     - Wake-up (ns)
     - Transistors (``burst``, tt)
   * - PRBS15
     - 32767
     - 0
     - 905.6
     - \-
   * - PRBS7
     - 131
     - 0
     - 905.6
     - 0 errors in 131 bits, 906.1 ns
   * - PRBS7
     - 32767
     - 0
     - 905.6
     - \-

Every search ended at code 23, as in ``burst``. The longest runs of the PRBS15
are 15 ones and 14 zeros, well inside the run length below.

The run-length record sends the light of ``run_length`` (a 1010 from the light
start to ready, then two runs of N ones and two of N zeros) and counts 4N
bits after ready.

.. list-table::
   :header-rows: 1

   * - N
     - Bits
     - Model errors
     - Transistor errors
   * - 8
     - 32
     - 0
     - \-
   * - 12
     - 48
     - 0
     - \-
   * - 16
     - 64
     - 0
     - \-
   * - 20
     - 80
     - 0
     - \-
   * - 24
     - 96
     - 0
     - \-
   * - 28
     - 112
     - 0
     - \-
   * - 32
     - 128
     - 0
     - 0
   * - 36
     - 144
     - 0
     - 0
   * - 37
     - 148
     - 0
     - \-
   * - 38
     - 152
     - 0
     - \-
   * - 39
     - 156
     - 0
     - \-
   * - 40
     - 160
     - 0
     - 0
   * - 44
     - 176
     - 7
     - 0
   * - 48
     - 192
     - 18
     - 4
   * - 52
     - 208
     - 28
     - \-
   * - 56
     - 224
     - 38
     - \-
   * - 60
     - 240
     - 48
     - \-
   * - 64
     - 256
     - 58
     - \-
   * - 80
     - 320
     - 95
     - \-
   * - 96
     - 384
     - 131
     - \-
   * - 128
     - 512
     - 200
     - \-

The longest run with no error is 40 bits on the model and 44 bits on the
transistors. At 44 bits the model gives 7 errors and the transistors none, and
at 48 bits both fail (18 and 4). The errors come from the droop of the
detectors during a long run, which moves the threshold toward the run's level.

The off-level record sends the PRBS7 burst of ``off_level`` and counts 131 bits
after ready. The table gives the model's bit errors at each off level (rows)
and amplitude (columns), with the transistors' in parentheses where they ran.
The last column is the smallest amplitude from which every larger one gave no
error.

.. list-table::
   :header-rows: 1

   * - Off level (uA)
     - 2 uA
     - 3 uA
     - 4 uA
     - 6 uA
     - 8 uA
     - 12 uA
     - 16 uA
     - 30 uA
     - Smallest with no error (uA)
   * - 0
     - 0
     - 0
     - 0 (0)
     - 0
     - 0 (0)
     - 0
     - 0 (0)
     - 0 (0)
     - 2
   * - 10
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 2
   * - 20
     - 38
     - 7
     - 0 (0)
     - 0
     - 0 (0)
     - 0
     - 0 (0)
     - 0 (0)
     - 4
   * - 30
     - 63
     - 33
     - 12
     - 0
     - 0
     - 0
     - 0
     - 0
     - 6
   * - 40
     - 63
     - 61
     - 35
     - 6
     - 0
     - 0
     - 0
     - 0
     - 8
   * - 50
     - 63
     - 63
     - 60 (49)
     - 18
     - 4 (3)
     - 0
     - 0 (0)
     - 0 (0)
     - 12
   * - 60
     - 63
     - 63
     - 63
     - 44
     - 12
     - 0
     - 0
     - 0
     - 12
   * - 70
     - 63
     - 63
     - 63
     - 61
     - 27
     - 0
     - 0
     - 0
     - 12
   * - 80
     - 63
     - 63
     - 63
     - 63
     - 56
     - 2
     - 0
     - 0
     - 16
   * - 90
     - 63
     - 63
     - 63
     - 63
     - 63
     - 29
     - 0
     - 0
     - 16
   * - 100
     - 63
     - 63
     - 63 (63)
     - 63
     - 63 (63)
     - 63
     - 35 (6)
     - 0 (0)
     - 30
   * - 110
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 58
     - \-
   * - 120
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 130
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 140
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 150
     - 63
     - 63
     - 63 (63)
     - 63
     - 63 (63)
     - 63
     - 63 (63)
     - 63 (63)
     - \-
   * - 160
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 170
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 180
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 190
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 200
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 250
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 300
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-
   * - 400
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - 63
     - \-

At 30 uA the model gives no error up to an off level of 100 uA and fails at
110 uA (58 errors). The transistors gave none at 100 uA and 63 at 150 uA and
ran nothing between, so the model's limit lies inside their bracket but is not
checked by them.

The smallest amplitude with no error is 2 uA (the smallest run) at 0 and
10 uA, 4 uA at 20 uA, 12 uA at 50 uA and 30 uA at 100 uA. The transistors, run
at 4, 8, 16 and 30 uA only, gave 4 uA at 0 and 20 uA, 16 uA at 50 uA and
30 uA at 100 uA.

Every point that both ran agrees on whether it has errors (one burst, four of
the five run lengths and all 20 off-level points), except the run of 44 bits,
where the model gives 7 errors and the transistors none. The counts of the
failing points differ by up to 14 bits (48 bits of run) and 29 bits (100 uA
off at 16 uA). Both limits come from effects whose parameters the model takes
from the block simulations, the detectors' discharge for the run length and
the loop's residual and the end of A_f's range for the off level. The points
between the transistor points and the PRBS15 rest on the model alone, at tt,
without noise or mismatch.

Sequencer
---------

The testbench found that the search could not end on code 0. After its last
bit the sequencer adds one to the code that last read light, and code 0 is
never tried, so a kept code of 0 (code 1 read dark) always ended on 1, which
lies inside the range of 1 to 30 that the trim rows accept. A search below
the range went unseen. The sequencer now tries code 0 in one more step of
three cycles when code 1 reads dark, and ends on 1 if code 0 reads light and
on 0 if it reads dark. Wakes whose search ends elsewhere keep their timing.

Sequencer flow
--------------

``flow/run.sh`` runs the stock ORFS flow on amebrx_seq with sg13g2_stdcell
at 16 ns, with the slow and fast Liberty corners, and times the routed block
in OpenSTA one corner at a time with a derate of 0.95 and 1.05. Inputs other
than en and dout, and the outputs, have budgets from the mean clock arrival.
en and dout reach only the synchronisers' first stages and are bounded to 2
ns. rst_n is asserted at any time and must be released synchronously to clk,
so its release is timed as recovery and removal.

After the search gained its bottom step, the flow's timing step stopped with
three unannotated drivers. They were the clock tree's dummy loads
(clkload0 to clkload2), whose outputs drive no net. The timing script now
requires parasitics on every driven net only. ``make flow`` on commit 018695a
gave 0 routing and antenna violations, a setup slack of 1.717 ns (slow) and a
hold slack of 0.105 ns (fast), with 279 cells and 3730 um2, in 81 s.

Power-down across the supplies and a shared bias
------------------------------------------------

The figures below come from ``signoff sim signoff/amebrx.toml BENCH
--corner CORNER`` on commit ffce8c6, before the TIA's second stage.

- With vdda at 1.32 V and vddd at 1.08 V, ``power_down`` on the netlists of
  11b8c8d gave 42.85 uA at ff_hot, against 1.50 uA with vddd at 1.32 V. The
  PMOS switches on vdda took their gates from kit buffers on vddd. pdn and
  pk_rst now pass through two copies of amebrx_vdda_shifter, and the channel
  gives 1.53 uA with vddd at vdda, at 1.08 V and at 1.32 V. The trim code
  stays on vddd, because it drives NMOS switches only. With vddd away from
  vdda the DAC's switch gates follow vddd, and its currents at code 10000
  moved by -0.6% (ff_hot, vddd 1.08 V) and +1.2% (ss_cold, vddd 1.32 V),
  which the search takes up.
- A PMOS switch in the drain of each bias output dropped 110 to 184 mV at
  ss_cold, because the lines sit at 0.45 to 0.70 V. The switch moved to the
  source, and every PMOS leg of the core has the same switch, so the drops
  cancel in the mirror ratio. At 0.5 um of switch a microampere every line
  still lost 0.3%, which raised ``dcd_forced`` below the eye at ss_hot by
  0.08 points. At 2 um a microampere the lines are within 0.1% of 11b8c8d.
- The first crossing of dout onto vddd loaded the latch's q and qb, and
  ``dcd_forced`` below the eye at ss_hot rose from 7.88% to 8.13%. q now
  drives its old inverter alone and the crossing follows that inverter, and
  the last PMOS of the driver went from 9 um to 8.6 um, which gives 7.88% and
  7.01% at ss_hot again. That row moves by 0.08 points between a 100 ps and a
  20 ps time step on 11b8c8d as well, so its margin is at the size of the
  solver's error.
- ``power_down`` no longer co-simulates the sequencer. With three channels
  awake in the initial operating point every gmin and source step failed at
  ss_cold, and the run had not finished after 10 minutes. The channels start
  in power-down instead, are woken from 20 ns to 220 ns by the testbench's
  pdn, and then sleep.
- ``shared_bias`` feeds two channels from one amebrx_bias and one
  amebrx_bias_lane. With lane b asleep, lane a's line currents move by 0.003%
  to 0.041% over the corners, and the sleeping lane draws 0.026 to 1.87 uA.
  With lane b's switches forced on (a copy, at ff_hot) it read 142.7 uA.
- The source nodes between the bias switches and the devices they feed float
  on leakage in power-down. While ngspice stalled in power-down at ss_cold,
  commit 1c6f811 tied each of them to a rail or a line through a small
  switch, in the core and in each lane, and raised abstol from 1 pA to
  10 pA. The lane's ties went to its lines at vssa, which put the whole vdda
  across the 232 um of 0.13 um lane switches, and ``power_down`` at ff_hot
  rose from 2.03 uA to 2.95 uA, against 3 uA. With abstol at 10 pA,
  ``power_down``, ``shared_bias`` and ``bias_start`` run at all five corners
  without any of the ties, so the stalls had come from the tolerance, and
  every tie was removed. Without them ``power_down`` gives 2.01 uA at ff_hot
  (2.18 uA with the core's ties alone), a sleeping lane draws 2.35 uA at
  ff_hot and the other lane's currents move by 0.041% at ss_hot
  (``signoff sim`` at the five corners on the netlists of 6ce7768 less the
  ties).

Reset buffer and the dummy's input
----------------------------------

- ``reset_buffer`` read the loop gain as H/(1 - H) with ib_lim excited, which
  also moves the cascode gates and the followers, and overstated the gain by
  8 to 12 dB. With the loop broken at xbin2's gate by double injection the
  margin is 68.3 degrees (ff_hot) to 117.7 degrees (ss_cold) on commit
  15b58f3, against 76.2 to 127.3 degrees before. At ss_cold the reset gates
  are weak at the 0.56 V reset level (6.3 kohm a gate), which puts a zero near
  20 MHz, so the phase comes back to about -60 degrees and the gain stays flat
  above the crossover. The buffer was not changed.
- A voltage behind the photodiode's capacitance reads at the input as
  omega C_pd, 2.75 uA per mV at 125 MHz, and so did vssa, because the summing
  node follows vssa. A matched cap_cmim on the dummy's input was tried on
  commit 15b58f3. With its bottom plate on the photodiode's return the residue
  is 0.004 uA per mV at tt and 0.22 to 0.26 uA per mV at the other corners,
  where the MIM is 10% off, and it added 0.1 to 1.8 nA of noise. It was first
  left out, because the noise row was missed at ss_cold_bcs then. The TIA's
  second stage made it necessary for another reason (its lead zero needs both
  loops alike, see "TIA loop gain"), and with the noise now 174 nA at
  ss_cold_bcs it is kept, with its bottom plate on vssa, since a macro pin for
  the photodiode's return would only serve a photodiode returned apart from
  vssa. ``rejection`` on commit 9321a32 then reads 2.75 uA per mV from the
  return alone, 2.74 to 2.76 uA per mV from vssa alone, and 0.002 to 0.014 uA
  per mV with the photodiode returned to vssa. The datasheet therefore asks for
  the photodiode to be returned to the lane's vssa.

CI time
-------

The CI run of 048e1a0 took 217 CPU-min on the machine of that run. The same
configuration at five corners took 136 CPU-min here (/work/base, under load),
most of it in ``dcd`` (15 runs, 59 min), the model testbench (24 min),
``dcd_forced`` (20 min), ``loop_step`` (14 min) and ``burst`` (10 min). A
``dcd`` run spends most of its time in 2 to 10 ps steps after each edge of
dout, because XSPICE lowers trtol to 1 for a deck with a co-simulated
sequencer.

- ``dcd`` and ``dcd_forced`` hold en low for one clock edge between their two
  wakes instead of three, and end 80 ns after the last ready, where the eighth
  measured period ends 65 ns after ready in every earlier run. Both set
  xtrtol=7, ngspice's default, which the decks without a sequencer already
  use. ``burst`` sets the same and a 400 ps step limit.
- A 400 ps limit in ``dcd`` was tried and dropped. It added 0.013% of jitter
  to dcd_change_pct, and with trtol 7 took the DCD at tt to 0.19%.
- The model's transistor release and records end 800 ns after the release
  instead of 1000 ns, and the slicer's delay has a short transient of its own.
- ``loop_step`` also runs the 2 mV step with the 4 uA p-p 1010 at code 16, in a
  second transient. A step 300 ns after the release, tried first, made the
  large step settle 8 ns sooner at tt, so both stay 500 ns after it.
- Against the benches before (export of 11b8c8d, same load): ``dcd`` 225 s to
  159 s at tt, ``dcd_forced`` 225 s to 170 s, ``burst`` 160 s to 85 s, the
  model 272 s to 206 s, and ``loop_step`` 181 s to 309 s for its two steps.
  ``dcd`` moved by 0.02 to 0.05 points (0.313% to 0.338% at tt), which is the
  old deck's own error against a 50 ps step (0.334%), and ten mismatch samples
  ended on the same codes within 0.04 points.
- The two-stage TIA took the full run to 220 CPU-min (``signoff run
  signoff/amebrx.toml`` before 1c6f811, 8 runs at a time), with ``dcd`` at
  280 s a run and ``loop_step`` at 620 s. The wider fingers of the drawn pair
  (194 to 118 extracted MOS devices) were the first step.
- At ss_hot ``loop_step`` gave an overshoot of 0.02319% and 0.02320% for the
  small step and 408 ns and 272 ns of settling at both reltol 1e-4 and 1e-3,
  in 461 s and 276 s, so the deck sets 1e-3. It ran at the five corners of
  the CI run of 2b13774 and at the six crossings.
- reltol 1e-3 was tried and dropped in three more decks. ``dcd`` at tt gave
  0.336% against 0.265% and a period-to-period change of 0.013% against
  0.0005%, so its edges need the tighter tolerance. ``burst`` stopped at
  ss_hot with a time step too small 1.17 us into the run. The model's
  transistor release settled in 343.04 ns against 342.89 ns at ss_hot, in
  238 s against 305 s, but in the CI run of 2b13774 its time step collapsed
  at ff_hot 678 ns into the run, at the internal node of the pdn level
  shifter, and the model row gave no value there. Should ``loop_step`` stop
  the same way after a change, its deck goes back to 1e-4 (about 16 CPU-min
  more over the five corners). It did, at the crossing ff_wcs_hot after the
  limiter's loads became rsil, and the deck is back at 1e-4 since ddeedcf.
- With all of the above, ``bash .ci/run`` on a clean clone took 167.7 CPU-min
  and 22 min 33 s on 8 cores for commit 7854ed3, and 161.8 CPU-min and
  21 min 34 s for commit 6c07638 (/usr/bin/time around the whole script),
  against the 200 CPU-min that CI may take. ``signoff run
  signoff/amebrx.toml`` is 160.4 CPU-min of the latter.
- With the limiter's rsil loads, the CI run of 1c5ee5c took 145.0 CPU-min
  with ``loop_step`` at 1e-3, and that of ddeedcf, with ``loop_step`` back at
  1e-4, 161.3 CPU-min and 21 min 36 s on 8 cores (159.9 CPU-min in
  ``signoff/amebrx.toml``, 0.3 in ``signoff/amebrx_cold.toml``). The two
  runs give the same figures except the loop's overshoot, which stays below
  0.005%.

Open observations
-----------------

The figures below come from the CI run of commit ddeedcf unless another run
is named.

- ``tia_noise`` gives 147.7 to 184.7 nA over the corners with the extracted
  TIA, and ``trim_search`` 150.0 to 185.6 nA at the searched code, the
  highest at ss_cold_bcs, where R_F's current noise is largest and the reset
  switches' share has grown since the limiter's loads became rsil (above). In a split by
  device at tt on the first cut (``signoff sim``, outside CI) the largest terms
  were the two R_F (54 and 56 nA), the limiter's first pair (57 nA a device),
  the level shifter's resistors and A_f (about 40 nA a device each), and the
  reset switches (60 nA each), which hold C_pk in this testbench. With the
  detectors released instead, the loop closed and the followers linearised at
  their discharge current, ``.noise`` gave 233 nA at tt on the first cut, most
  of the increase below 1 MHz. A released, linearised detector is not a state
  of a burst, in which each detector recharges C_pk at every peak and holds it
  in between, so the testbench holds the detectors in reset, whose kT/C on
  C_pk stands for the sampled noise of a held peak.
- The transimpedance peaks by 1.6 to 2.6 dB before it rolls off (1.71 dB at
  168 MHz at tt, 2.64 dB at 224 MHz at ss_cold_bcs, 1.90 dB at 112 MHz at
  ss_hot, read from ``tia_ac``'s curves), which goes with the loop's phase
  margin of 49.7 to 59.6 degrees. The burst and the DCD rows hold with it,
  and no row of the specification bounds it.
- Over the five corners the stage ratio is lowest at ss_cold_bcs (2.73), and
  over the crossings at ff, 1.32 V, -20 C with bcs passives (2.12, the TIA at
  540 MHz, ``signoff/amebrx_cold.toml``), 8% above the specification's 1.96.
  The TIA's bandwidth is lowest at ss_hot (214.6 MHz), 7% above 200 MHz.
- The offset loop is slowest at ss_hot. ``loop_step`` settles in 336 ns for
  the large step and 192 ns for the small one there, against 88 to 232 ns at
  the other corners. ``dcd_forced`` is highest at ss_cold_bcs, 5.53% at code
  17, where the limiter's gain is lowest. That row moved by 0.08 points
  between a 100 ps and a 20 ps time step on 11b8c8d, so its figure carries
  the solver's error of that size.
- The reset margin is 11.63 mV at ff_hot, 0.37 mV under the limit of 12
  (11.21 mV before the limiter's loads became rsil), and 6.22 mV at
  ss_cold. The smallest peak of the 4 uA p-p 1010 above the common mode,
  against which the upper limit was set, was not measured again after the
  change, which lowered the limiter's gain at the cold corners (27.2 at
  ss_cold_bcs). The detectors there still charge from the 4 uA 1010: ``dcd``
  gives 1.05% and ``dcd_forced`` 5.53% at ss_cold_bcs.
- The burst's power at ff_hot is 14.69 mW (row power_corners, printed),
  because A_f's 800 uA and every tail follow the bias current, which is 45%
  above its typical value there.
- A lane that wakes while another runs kicks the shared mirror gate, and the
  running lane's bias currents move by up to 38% for about 75 ns at ff_hot
  (``shared_bias`` waveform on ffce8c6, read from a copy of its deck).
  ``shared_bias`` takes settled currents only.
- In power-down the extracted pair made the transient stiff at the ss
  corners, and ``power_down`` and ``shared_bias`` stalled until the absolute
  current tolerance went from 1 pA to 10 pA (``[spice]`` in the
  configurations).
- At ss_cold the operating point of ``detector_op`` with the detectors
  released converges only through ngspice's transient fallback, after gmin
  and source stepping fail, and signoff notes it. A 1 Tohm shunt at every
  node, more gmin steps, a DC sweep of pk_rst and the other order of the two
  operating points were tried and did not help. The reset margin there agrees
  within 0.01 mV between those runs.
