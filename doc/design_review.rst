Design review
=============

The architecture was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner. Each fault below was found by
hand and fixed in the architecture. The last column names the testbench or
test of this project that must show the fix; a figure not yet met at every
corner stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Light that starts at the first bit after ready meets a threshold still at
       the dark level. The 20 uA off level reads as one until the loop has
       moved about 20 mV, and detectors still climbing from reset let the loop
       follow runs of six and seven equal bits.
     - serious
     - The light starts during acquisition, before ready, and bits are counted
       from ready. The detectors are reset just below the smallest expected
       peak.
     - ``burst`` at every corner (rows prbs, prbs_tt, wake)
   * - 2
     - The damping condition was sized with one limiter stage's pole. Three
       stages and the A_f node make the loop ring (1.4% to 2.8% overshoot at
       ff_hot).
     - serious
     - p_post is the effective pole 1/sum(tau) of the three stages and the
       A_f node. R_pk C_pk is sized from it with 20% spread on R_pk C_pk and
       30% on the loop gain, which is about 30.
     - ``loop_step`` at every corner (row loop_overshoot)
   * - 3
     - The slicer offset, follower mismatch, discharge-current mismatch and
       A_f offset lie outside the loop, and releasing the loop undoes the
       slicer offset that the search absorbed. With small devices this is
       about 18% DCD for the worst of ten samples.
     - serious
     - 1.5 mV sigma at lim_out for these terms (about 35 um2 a pair), with
       their capacitance in stage 3's load, and the loop's proportional
       residual counted beside them.
     - ``dcd`` over ten samples and at every corner; dcd_untrimmed printed
   * - 4
     - The TIA bandwidth left out the amplifier's output resistance, so
       200 MHz is missed at ss_hot with a gain of 6.
     - serious
     - Open-loop gain of 9 or more at ss_hot with a PMOS current-source load,
       and 45 degrees of phase margin in both the signal and dummy loops.
     - ``tia_ac`` at every corner (rows tia_bw, tia_zt, tia_pm)
   * - 5
     - The noise budget referred post-TIA terms through R_F instead of Zt
       times the level shifter's gain, and left out A_f. The total came to
       220 to 260 nA.
     - serious
     - Every term is referred through Zt g_ls, with a 300 ohm level shifter,
       A_f near 0.9, limiter stage 1 at 0.4 mA a side and no dummy filter.
     - ``tia_noise`` at every corner (row noise)
   * - 6
     - The trim range left out the level shifter's gain and the limiter's
       offset, and fell 25% at ss_cold. The need is 47 to 51 uA against
       38.75 uA.
     - moderate
     - A 1.75 uA unit (+-54 uA) set by a voltage across an rsil resistor
       drawn like R_F, so that the range tracks 1/R_F. A final code of 0 or
       31 is a failed search.
     - ``burst`` prints trim_code at every corner; ``dcd`` over mismatch
   * - 7
     - The power-up wait ended before the bias reached 95%, so the MSB could
       be decided on a half-biased chain.
     - moderate
     - A 16-cycle wait from pdn release and 3-cycle search steps.
     - ``burst`` and ``dcd`` at ss_cold; ``bias_start`` at every corner
   * - 8
     - About 19 whole-channel runs at 10 minutes each fill the 30-minute CI
       aim.
     - moderate
     - At most 5 minutes a whole-channel run at ss_cold, a short trim_force
       arm in ``dcd``, and circuit faults on the short testbenches.
     - the CI log's run time, in the README
   * - 9
     - The light's start was tied to the release of pk_rst, which is not a
       pin. Light sent on ready meets detectors still at their reset level
       for about 2.5 R_pk C_pk, and light sent early corrupts the last search
       steps. Every row passed.
     - serious
     - The acquire output rises at pk_rst release and means that light may
       be sent. The light must start within one clock period of it, and the
       acquisition wait is 22 cycles. Both testbenches start their light at
       that latest time.
     - ``burst`` and ``dcd`` at every corner (rows prbs, wake, dcd)
   * - 10
     - PRBS7 started at pk_rst release puts ready in a stretch with no run
       longer than two bits, so a loop that has not settled still gives zero
       errors.
     - serious
     - The pattern's phase puts the seven ones and the six zeros after them
       on the first bits counted after ready.
     - ``burst`` (rows prbs, prbs_tt); ``tests/test_stimulus.py``
   * - 11
     - The search keeps the last code that still reads light, leaving 0 to
       3.5 uA on the light side. This adds to the signal's mean and takes the
       loop residual past the DCD budget with mismatch.
     - moderate
     - The sequencer adds one to the searched code, stopping at 31, so the
       residual lies between -3.5 and 0 uA.
     - ``dcd`` over mismatch; the sequencer's own testbench (pending)
   * - 12
     - With a dark input only the detector on the high output charges. An
       overshoot turns its follower off, both capacitors then droop together
       and the shift holds, so the step reads as no overshoot.
     - moderate
     - ``loop_step`` runs a 1010 input large enough to keep both detectors
       charging, steps the offset after they settle, and measures the level
       shift averaged over each data period.
     - ``loop_step`` (row loop_overshoot); ``tests/test_measure.py``

The plan held one case outside CI as out of reach: at bcs passives and
-20 C, R_F is about 736 ohm, and Zt was said to be unable to reach 57 dBohm
at any gain. That was wrong, because Zt = R_F A/(1 + A) reaches 57 dBohm once
the loop gain A is 25 or more. The case is now the locked corner ss_cold_bcs
(finding 22 below).

Review of the first cut
-----------------------

The first channel was reviewed from its netlists and the waveforms of a CI run,
with a few operating points worked by hand. Each fault below was fixed at its
cause, and the last column names the testbench or row that shows the fix at
every corner, on the channel with the extracted TIA.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 13
     - The detectors' discharge sinks (1 um x 2 um at 0.1 uA, weak inversion)
       move each held peak by their threshold difference, about 3.9 mV sigma
       at lim_out. DCD after trim reached 13.9% on one of ten samples.
     - serious
     - Each sink is a stack of eight 1u/10u fingers (about 0.2 mV sigma),
       the followers are 30 um2 and A_f is 400u/0.5u. The discharge current
       is 0.2 uA, so the loop acquires a residual of one DAC step within the
       acquisition wait at ss_hot. Every offset outside the loop is budgeted in mV at lim_out
       in the design notes.
     - ``dcd`` over ten samples (row dcd); ``offset_budget`` by hand
   * - 14
     - A_f left saturation at ff_hot (V_DS 50 mV against V_DSAT 153 mV at a
       held peak of 1.05 V), so its gain fell from 0.93 to 0.43 and the loop
       gain left the spread that the damping was sized for.
     - serious
     - A_f sinks its current at a tap near the top of the level shifter's
       upper leg, so its drains sit 0.25 to 0.35 V above the limiter input.
     - ``detector_op`` (row af_headroom, at least 50 mV); ``loop_step``
   * - 15
     - The reset level came from a replica that sat 1 mV below the dark
       output at ss_cold and 42 mV above it at ff_hot, above a small signal's
       peaks, and the discharge current was half its design value.
     - serious
     - The reset level is taken from the limiter outputs' common mode through
       strings of stage 3's own load resistors, lifted by a margin current in
       them, and every discharge and margin current is a count of equal
       fingers.
     - ``detector_op`` (row reset_margin, 4 to 12 mV)
   * - 16
     - At the corners the search ends at code 16, whose residual lies near
       the mean of the 4 uA p-p input, so ``dcd`` never exercised the loop,
       and one sample was still settling at ready.
     - serious
     - ``dcd_forced`` runs two trim_force wakes at codes 15 and 17, about one
       DAC step either side of the eye. ``dcd`` and ``dcd_forced`` print the
       DCD of the first period after ready and its change over the last four
       periods of the window.
     - ``dcd_forced`` (rows dcd_forced_below, dcd_forced_above); ``dcd``
   * - 17
     - ``bias_start`` loaded the mirrors with small diodes, not the blocks.
       The DAC reference charged about 1.2 pF at 7 uA and settled after the
       first search decisions.
     - moderate
     - The testbench feeds the real blocks through ammeters, the DAC outputs
       included. The DAC reference has sixteen units at 37 uA, so every
       current settles about 200 ns before the first decision, 304 to 320 ns
       after en.
     - ``bias_start`` (row bias_start)
   * - 18
     - The DAC unit followed the bias core's PTAT difference, so the trim
       range in volts fell at cold and the search ended at code 31 at
       ss_cold.
     - serious
     - The DAC reference adds vgs/R across a second rsil drawn like R_F to a
       copy of the core current, and the range is 32 to 35 mV at the limiter
       input at every corner, against the 20 mV test offset and 3.5 mV sigma.
       The noise at the searched code is simulated as well.
     - ``burst`` (row trim_in_range); ``trim_search`` at every corner and
       over ten samples (rows trim_search_range, trim_search_mismatch,
       trim_spare, noise_trimmed)
   * - 19
     - The reset buffer drives both C_pk through transmission gates as a
       unity-gain amplifier, and its stability was not shown.
     - moderate
     - Cascodes and a long PMOS mirror. The loop gain is read from the
       buffer's follower response.
     - ``reset_buffer`` (row reset_buffer_pm, at least 45 degrees)
   * - 20
     - ``tia_noise`` gave 189 nA at ff_hot on the schematic, and the drawn TIA
       adds capacitance at its input.
     - moderate
     - The channel's rows are judged with the extracted TIA. ``tia_noise``
       holds the detectors in reset, which stands for a detector that
       recharges C_pk at every peak, and A_f is biased as in a burst.
     - ``tia_noise`` (row noise)
   * - 21
     - The loop follows runs of equal bits, and the longest run that the
       channel takes was not known.
     - moderate
     - ``make run-length`` steps the run length of a burst at tt outside CI.
       The result is recorded in the design notes.
     - the recorded sweep

Review of the signed-off channel
--------------------------------

The channel that ended SIGNOFF PASS at four corners was reviewed from its
netlists, testbenches, layout script, model and documents, with short runs on
a copy. The locked limits gained the corner ss_cold_bcs from the first finding.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 22
     - At ss with bcs passives and -20 C the core's loop gain was 6.3, so Zt
       was 55.98 dBohm, the noise 204.6 nA and the stage ratio 1.90.
     - serious
     - A second stage with a shunt-feedback output, so the feedback current
       no longer flows into the input device, C_F and a lead zero for the
       bandwidth and margin, a matched capacitance on the dummy's input, and
       limiter stage 3 at 1.16 mA. Four attempts are recorded in the design
       notes.
     - ``tia_ac``, ``tia_noise`` and ``chain_ac`` at ss_cold_bcs (rows
       tia_zt, tia_bw, tia_pm, noise, lim_stage_bw); ``make crossings``
   * - 23
     - PMOS switches on vdda took their gates from vddd buffers. With vdda at
       1.32 V and vddd at 1.08 V power-down drew 42.8 uA at ff_hot.
     - serious
     - pdn and pk_rst are shifted onto vdda by the macro's own level shifter.
     - ``power_down`` with vddd at vdda, at 1.08 V and at 1.32 V (row
       pd_current at the worst of the three)
   * - 24
     - Each block clamped its bias line to vssa in power-down, so a shared
       bias would lose about 105 uA into each sleeping lane.
     - serious
     - Each lane's bias outputs are switched off at the bias by its own pdn,
       and further lanes take an amebrx_bias_lane on the core.
     - ``shared_bias`` (rows shared_bias_shift, shared_bias_sleep_current)
   * - 25
     - The dummy's input had no capacitance like the photodiode's, so 1 mV at
       125 MHz on the return or on vssa read as 2.6 to 2.75 uA. dout switched
       on vdda and vssa.
     - moderate
     - dout's driver is on vddd and vssd. The dummy's input carries a 3.5 pF
       MIM to vssa, and the photodiode must be returned to vssa.
     - ``rejection`` (run by hand, figures in the datasheet); ``tia_ac``
       (both loops)
   * - 26
     - reset_buffer_pm read H/(1 - H) with the excitation on ib_lim, which
       also moves the cascode gates, and read 127 degrees at ss_cold.
     - moderate
     - The loop is broken at xbin2's gate, which is a port tied to rbus one
       level up, and measured by double injection.
     - ``reset_buffer`` (row reset_buffer_pm)
   * - 27
     - loop_step's 20 mV step overdrives the limiter, so it showed only the
       large-signal response.
     - moderate
     - A second step of 2 mV with the 4 uA p-p 1010, and the larger
       overshoot of the two is the figure.
     - ``loop_step`` (row loop_overshoot)
   * - 28
     - The model's defaults were typed in and differed from the measured
       values.
     - moderate
     - model/amebrx_defaults.svh is written by ``make model-defaults`` from
       the model testbench's tt parameter file, and the model takes every
       measured default from it.
     - ``tests/test_model_defaults.py``; the model testbench (row
       model_settle)
   * - 29
     - CI took 217 CPU-min at four corners, close to the 120-minute limit
       on two cores, before the fifth corner.
     - serious
     - Shorter runs of ``dcd``, ``dcd_forced``, ``burst`` and the model
       testbench with the same windows and light, ngspice's default trtol in
       the decks with a co-simulated sequencer, a reltol of 1e-3 in
       ``loop_step``, whose figures it leaves unchanged, and wider fingers in the drawn TIA pair (118
       extracted devices instead of 194).
     - the CI log's CPU time (``.ci/run`` prints each configuration's), in
       the README
   * - 30
     - Crossings called met with the narrowest limiter stage 1.77 times the
       TIA bandwidth at ff_bcs_cold; the settling row hid its light start.
     - minor
     - The documents name the failing figure and the light start.
     - doc/crossings.rst, the datasheet
   * - 31
     - The narrowest limiter stage was 1.77 times the TIA bandwidth at ff,
       1.32 V, -20 C, bcs; rppd loads did not follow rsil's R_F.
     - moderate
     - rsil limiter loads; stage 3 at 480 ohm and 1.24 mA.
     - ``chain_ac`` in ``signoff/amebrx_cold.toml`` (row lim_stage_bw_cold)

Two smaller findings were mended in the documents and comments. The datasheet
gives the light start as between the rise of acquire and one clock period
after it, says what trim[4:0] shows during the search and in power-down, and
names the supplies of dout. The comments of amebrx_dcl give the detectors'
discharge current as the 0.2 uA that the netlist sets.
