Design notes
============

Each entry is a failure met while the channel was built, with its cause and
the fix. Figures name the testbench that made them. Observations at the
corners that have not been acted on yet are listed at the end.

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
  1.6% between 0.6 V and 0.45 V at the summing node.
- The DAC's noise is 25.6 nA at tt against 25 nA. Lower noise needs more
  overdrive on the sinks, which the 0.44 V summing node at ff_hot does not
  leave.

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
  equal fingers. The current is 0.10 uA at tt and follows the bias current, to
  74 nA at ss_cold and 141 nA at ff_hot (``detector_op``).
- The reset-level replica (a 1 um rppd against the 2 um loads, with a tail
  finger and a discharge chain of its own) sat 1 mV below the dark output at
  ss_cold and 42 mV above it at ff_hot, where a 4 uA p-p input peaks only
  18 mV above the common mode, so neither detector charged. The reset level now
  comes from the limiter outputs themselves. Their loads are equal and carry the
  whole tail, so their common mode is the dark level whatever the differential
  state. Two strings of 32 stage-3 load resistors average the outputs, and a
  1 uA finger into the middle lifts the average by a margin that follows the
  output swing. A copy of the detector at sixteen times the discharge current
  takes the follower's V_GS and R_pk drop off it. The reset level lies 5.6 to
  10.6 mV above the released detectors' dark level over the corners, with
  1.4 mV sigma over mismatch at tt (``detector_op``, 30 samples).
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
  101 mV above V_DSAT at ff_hot. A_f's noise at the limiter input fell with its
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
--samples 30``).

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
     - 0.15
   * - A_f pair
     - 400u/0.5u
     - 0.4
   * - Detectors and A_f, simulated
     -
     - 0.93
   * - Slicer, simulated
     - 35u/1u input pair, unchanged
     - 1.69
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
gives 0.32% to 2.75% after trim over the ten samples at tt (``signoff sim
signoff/amebrx.toml dcd --corner tt --samples 10``). The limiter output crosses
the threshold on edges much steeper than the sine that the plan's
DCD = (2/pi) asin(offset/amplitude) assumes.

Channel
-------

- The first ``burst`` runs used a 20 ps transient step, which ngspice also
  takes as the largest step, and a run at tt took 5 min 50 s. A 100 ps step
  (the integrator still shortens it on every edge) took the run at ss_cold to
  2 min 38 s with the same figures.
- The first ``dcd`` testbench kept the 20 mV test offset of ``burst``. The
  trim_force arm at code 16 then leaves 20 mV against a 1.15 mV signal, dout
  stops toggling and the measurement fails. The specification's DCD case has
  no added offset, so ``dcd`` has none.

- The plan's light started at the release of pk_rst, which was no pin. The
  sequencer now has an acquire output, and the testbenches start the light one
  clock period after it, the latest time allowed. A burst whose light started
  at ready instead gave 0 errors in 132 bits at tt (a run outside CI), because
  the detectors charge at a large overdrive and the loop settled within about
  40 ns of the first light.

Corners and mismatch, not yet acted on
--------------------------------------

- At ss_cold the burst's search ends at code 31, the end of the range. The DAC
  unit follows the bias, whose full scale at the input falls to 43 uA at
  ss_cold against about 39 uA for the test offset there, and the search also
  carries the limiter's and TIA's own offsets. The row trim_in_range lists it.
- ``tia_noise`` gave 185 nA at tt and 169 to 189 nA at the other corners in
  the CI run of commit 44b264e, and gives 160 to 173 nA with A_f at the
  level-shifter tap, above the 145 nA budget. In a split by device at tt on
  the first cut (``signoff sim``, outside CI) the largest terms are the two R_F (54 and 56 nA), the
  limiter's first pair (57 nA a device), the level shifter's resistors and A_f
  (about 40 nA a device each), and the reset switches (60 nA each), which hold
  C_pk in this testbench. With the detectors released instead, the loop closed
  and the followers linearised at their 0.1 uA discharge current, ``.noise``
  gives 233 nA at tt, most of the increase below 1 MHz. Neither case is the
  peak-hold state of a burst, so the testbench holds the detectors in reset,
  whose kT/C on C_pk is that of a held peak.
- Limiter stage 3 reaches 842 MHz with the slicer, detectors and averaging
  strings as its load (``chain_ac`` at tt), below the 1 GHz aim, because the
  slicer's input is 282 fF a side with its Miller capacitance. The stage ratio
  is 2.63 at tt and 2.18 at ss_cold against 1.96.
- The offset loop settles more slowly at ss_hot. ``loop_step`` comes within 2%
  of the step in 464 ns there, against 192 to 208 ns at the other corners
  (328 ns at ss_hot with the first cut's detectors). Its overshoot is 0.02%.
- The burst's power at ff_hot is 13.5 mW (row power_corners, printed), up from
  12.4 mW, because A_f's 800 uA follow the bias current, which is 45% above
  its typical value there.
