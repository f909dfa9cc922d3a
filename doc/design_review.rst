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

One case is known to miss and stays outside CI. At ff with bcs passives and
-20 C, R_F is 734 ohm, so Zt can't reach 57 dBohm at any gain. It is run with
the crossings and listed in ``signoff/pending``.
