Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the
plan. Each finding below was shown with a failing case and changed the plan. The last column names
the test or run that covers it, and says so plainly where that run does not exist yet.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The auxiliary ramp took the PFD pulse on the side chosen by the sign of TQ, so at m = 0 an
       error of the other sign read as -8|e|. The loop cannot lock at N = 30.0, and N = 30.5 shows
       a 164 ps dead zone.
     - blocking
     - UP always discharges the auxiliary R_o/8 branch and DN the main one. The sign of m steers
       INP only.
     - ``tadr`` deck, rows ``tadr_zero_gain_least`` and ``tadr_zero_gain_most`` (sweep of
       t_div - t_ref from -20 to +20 ps at m = 0, both signs): monotonic with local gains of
       -8.3 to -9.2 at tt, not met at ss_hot and ff_cold (see S4). The model and settle cases at
       N = 30.0 are not built yet.
   * - R2
     - A 30 MHz fine range cannot hold the 15.25 MHz spread between bands of up to 21 MHz. The
       fine word clips for about 20% of each triangle.
     - blocking
     - Fine range of at least band step + 15.25 MHz + 8 MHz + 3 MHz at every corner, a 9-bit
       fine array of at least 50 MHz, band steps of at most 18 MHz at tt.
     - ``dco`` deck, rows ``dco_fine_headroom`` and ``dco_band_step``. The model case with the
       spread centre half a band off is not built yet.
   * - R3
     - The spread ramp leaves a type-II loop 19.5 to 23.7 ps behind, beyond the TDC range.
     - blocking
     - Two-point modulation of the spread and of every frequency-word step.
     - Model case with spreading switched on in lock. Not built yet (spread and model).
   * - R4
     - A 7-bit fine DTC cannot meet both range at ff_cold and LSB at ss_hot, because inverter
       delay moves about 1.95 times between them.
     - major
     - 9 bits, slope current from the bias, low bits through a first-order sigma-delta.
     - ``fine_dtc`` deck, rows ``fine_dtc_range`` and ``fine_dtc_lsb`` at every corner.
   * - R5
     - The spur budget terms follow one TQ sequence and add linearly, to -40.4 dBc.
     - major
     - Linear budget of 0.6 ps and at least 0.3 LSB rms of noise at the TDC for the LMS.
     - The spur row. Not built yet (model and LMS).
   * - R6
     - The loop gain carries the TDC LSB, which moves from about 8 to 16 ps over corners.
       ss_hot then peaks 1.78 dB.
     - major
     - Measure the TDC gain by correlation with a known fine-code dither and divide the PI gains
       by it.
     - ``tdc`` deck prints the LSB at every corner. The correlation and the logic-bench case are
       not built yet.
   * - R7
     - Untrimmed at ff_cold, tau_o ln(VDD/Vth) falls to 3.18 ns against 3.42 ns of ramp used
       before t_div.
     - major
     - trim[1:0] scales both ramp capacitors alike, and the sequencer sets it before LMS.
     - ``tadr`` deck prints ``ramp_ns`` and the main comparator time at each trim code
       (``ramp_trim0_ns`` to ``ramp_trim3_ns``) at every corner. The sweep at 2.96 GHz with
       m = +9 and -9 in both polarities at every trim code, and the sequencer, are not built yet.
   * - R8
     - A stopped DCO also stops clk_fb, so lock stays set, and several sequencer steps can wait
       for ever.
     - blocking
     - A ref_clk watchdog, a time-out and failure state on every step, and a sticky lol pin.
     - Logic-bench cases. Not built yet (sequencer, watchdogs, logic bench).
   * - R9
     - A DCO/4 counter in synthesized logic misses timing at the slow corner.
     - major
     - The band search counts clk_fb at a fixed modulus of 32 over 800 reference cycles.
     - Flow slack rows and band-search cases. Not built yet.
   * - R10
     - The transistor loop holds about 1,270 MOSFETs and would take about 42 minutes.
     - major
     - At most 1,100 MOSFETs and 0.8 us simulated, under 45 minutes on one core.
     - The ``loop`` command bench prints its MOSFET count (1,155 instances in this cut, over the
       1,100 of the fix) and the CPU minutes of its closed-loop run.
   * - R11
     - Driver and DCO buffer power were underestimated.
     - minor
     - Driver 12 mW, buffer 6 mW, total 43 mW.
     - ``driver`` deck prints ``power_mw``. The power row of the cycles run is not built yet.

Second review
-------------

A second reading of the plan gave six more cases. Each was checked with the shortest run that
could show it, or kept as a rule for a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At N = 30.5 with spreading off, the coarse codes 0 and 4 cancel every TQ value, so the
       fine-DTC remainder is constant and LMS learns nothing of the fine gain. Spreading later
       sweeps the remainder over 41 ps, and a 30% gain error then exceeds the TDC range.
     - major
     - Start-up LMS runs on a nearby training word whose fraction is not a multiple of 1/8, and
       holds the fine gain while its remainder is constant.
     - Not built yet (LMS, sequencer). Listed as ``lms_training_word``.
   * - S2
     - After a band search at -40 C the die warms to 125 C with the band held, and a fine range
       with 3 MHz of drift margin runs out.
     - major
     - Size the fine range for the measured drift.
     - Scratch runs at tt with band 12 and fine 279 held: +6.1 MHz at -40 C and -10.0 MHz at
       125 C (schematic). The fine range is 76.6 MHz at tt with 34 MHz of headroom, so tt holds.
       Other corners and supplies are not run yet. Listed as ``dco_drift_tracking``.
   * - S3
     - Ramp trim is timed while PFD pulses of the free-running loop still discharge the main
       ramp, so a good part is trimmed to the largest capacitance.
     - major
     - A trim mode that blocks UP and DN, and a DCO-clocked timing of out_main for the logic.
     - Not built yet (sequencer, trim mode). Listed as ``ramp_trim_mode``.
   * - S4
     - The PFD reset overlap discharges both ramps through R_o and R_o/8 together. At m = +8 the
       comparators can fire inside the overlap, where the residual error sees a gain of 8/9.
     - major
     - tau_o ln(VDD/Vth) must exceed 3.42 ns plus nine times the longest overlap, and the gain
       through zero is checked at m = +9 and -9.
     - ``tadr`` deck, rows ``tadr_ramp_budget``, ``tadr_full_code_gain_least`` and
       ``tadr_full_code_gain_most``. The kit-flop PFD overlaps for about 270 ps at tt, so the
       budget is not met.
   * - S5
     - A five-step binary band search can end a whole band step from the target, but the fine
       range only allows half a step.
     - major
     - Keep the counts of both bracketing bands and select the nearer one.
     - Not built yet (band search). Listed as ``band_search_bracket``.
   * - S6
     - The supply figure divides the comparator span at m = +9 and -9 by a fixed 8, so it cannot
       see a supply-dependent gain of the R_o/8 branches.
     - minor
     - Find at each supply the input that balances full code at m = +9 and -9, and take the
       difference of those inputs as the span.
     - ``tadr`` deck, row ``tadr_input_supply`` (``tadr.supply_input_ps_per_v``).
