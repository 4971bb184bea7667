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
     - ``tadr`` deck, rows ``tadr_zero_gain_least`` and ``tadr_zero_gain_most`` (local gain
       about the null at m = 0, both signs). Model cases at N = 30.0 and 30.5 with spreading off
       (``tests/test_model.py``). The settle case is not built yet.
   * - R2
     - A 30 MHz fine range cannot hold the 15.25 MHz spread between bands of up to 21 MHz. The
       fine word clips for about 20% of each triangle.
     - blocking
     - Fine range of at least band step + 15.25 MHz + 8 MHz + 3 MHz at every corner, a 9-bit
       fine array of at least 50 MHz, band steps of at most 18 MHz at tt.
     - ``dco`` deck, rows ``dco_fine_headroom`` and ``dco_band_step`` at every corner. Model
       case with the spread centre half a band step off for three triangles
       (``tests/test_model.py``).
   * - R3
     - The spread ramp leaves a type-II loop 19.5 to 23.7 ps behind, beyond the TDC range.
     - blocking
     - Two-point modulation of the spread and of every frequency-word step.
     - Model case with spreading switched on in lock, with TDC clipping, for three triangles,
       and the same case without feed-forward, which loses lock (``tests/test_model.py``). The
       ``model`` bench's ``frequency_accuracy`` row at every corner.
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
     - ``tdc`` deck prints the LSB at every corner. Logic-bench cases with the TDC LSB at 0.6
       and 1.6 times nominal, and the same model cases.
   * - R7
     - Untrimmed at ff_cold, tau_o ln(VDD/Vth) falls to 3.18 ns against 3.42 ns of ramp used
       before t_div.
     - major
     - trim[3:0] scales both ramp capacitors alike, and the sequencer sets it before LMS (see F4
       and V5).
     - ``tadr`` deck rows ``tadr_ramp_window`` and ``tadr_trim_step``. Logic-bench ramp-time
       sweep. The sweep at 2.96 GHz with m = +9 and -9 at every trim code is not built yet.
   * - R8
     - A stopped DCO also stops clk_fb, so lock stays set, and several sequencer steps can wait
       for ever.
     - blocking
     - A ref_clk watchdog, a time-out and failure state on every step, and a sticky lol pin.
     - Logic-bench cases for a stopped clk_fb, a DCO that never oscillates, a target outside
       every band and a stopped reference, checked at the pins (``logic`` bench).
   * - R9
     - A DCO/4 counter in synthesized logic misses timing at the slow corner.
     - major
     - The band search counts clk_fb at a fixed modulus of 32 over 800 reference cycles.
     - Logic-bench band-search cases at both band ends. The flow slack rows are not built yet.
   * - R10
     - The transistor loop holds about 1,270 MOSFETs and would take about 42 minutes.
     - major
     - At most 1,100 MOSFETs and 0.8 us simulated, under 45 minutes on one core.
     - The ``loop`` command bench prints its MOSFET count and the CPU minutes of its closed-loop
       run. The repaired blocks bring the count to 1,773 instances, over the 1,100 of the fix.
   * - R11
     - Driver and DCO buffer power were underestimated.
     - minor
     - Driver 12 mW, buffer 6 mW, total 43 mW.
     - ``driver`` deck prints ``power_mw``. The ``power`` row of the cycles run is not built
       yet.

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
     - Model case of LMS at N = 30.5 with spreading off, then on (``tests/test_model.py``).
       Logic-bench cold start, which runs the training word.
   * - S2
     - After a band search at -40 C the die warms to 125 C with the band held, and a fine range
       with 3 MHz of drift margin runs out.
     - major
     - Size the fine range for the measured drift.
     - ``dco`` deck prints ``drift_mhz`` at every corner, and ``dco_fine_headroom`` counts it
       twice (see V2).
   * - S3
     - Ramp trim is timed while PFD pulses of the free-running loop still discharge the main
       ramp, so a good part is trimmed to the largest capacitance.
     - major
     - A trim mode that blocks UP and DN, and a DCO-clocked timing of out_main for the logic.
     - TADR trim_mode and ramp_time[5:0]. Logic-bench ramp-time sweep through the trim rule.
   * - S4
     - The PFD reset overlap discharges both ramps through R_o and R_o/8 together. At m = +8 the
       comparators can fire inside the overlap, where the residual error sees a gain of 8/9.
     - major
     - tau_o ln(VDD/Vth) must exceed 3.42 ns plus nine times the longest overlap, and the gain
       through zero is checked at m = +9 and -9.
     - ``tadr`` deck, rows ``tadr_overlap``, ``tadr_ramp_window``,
       ``tadr_full_code_gain_least`` and ``tadr_full_code_gain_most`` (see F2).
   * - S5
     - A five-step binary band search can end a whole band step from the target, but the fine
       range only allows half a step.
     - major
     - Keep the counts of both bracketing bands and select the nearer one.
     - Model case with band-search targets swept across a band step. Logic-bench band search.
   * - S6
     - The supply figure divides the comparator span at m = +9 and -9 by a fixed 8, so it cannot
       see a supply-dependent gain of the R_o/8 branches.
     - minor
     - Find at each supply the input that balances full code at m = +9 and -9, and take the
       difference of those inputs as the span.
     - ``tadr`` deck, row ``tadr_supply``, now taken from the null inputs at m = +9 and -9 at
       each supply (see F3).

First-loop review
-----------------

The first closed loop of first-cut blocks was reviewed after it landed. The block decks were run
at the sign-off corners and at corner crossings, the TADR waveforms were read cycle by cycle, and
the logic was synthesised with register-fed gains. Each finding was shown by a simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The TADR's code latches did not write at ff_cold or at tt with VDD + 50 mV, because their
       keepers overpowered the kit inverter that drove them. INP never occurred and the full-code
       span was -4 ps.
     - blocking
     - The latch's feedback inverter is switched off while the latch is open. Rows bound the null-
       input span between m = +9 and -9 to 18 T_DCO/8 within 5%.
     - ``tadr`` deck at every corner and both supply steps, rows ``tadr_span_least``,
       ``tadr_span_most`` and ``tadr_supply``.
   * - F2
     - The kit-flop PFD overlapped UP and DN for 201 to 381 ps, so each ramp lost nine times that
       and both ramps fired inside the overlap at m = +9 and -9.
     - blocking
     - A PFD of custom dynamic flops with a NOR reset, and branch drivers that reach full swing
       inside the overlap.
     - ``tadr`` deck rows ``tadr_overlap``, ``tadr_full_code_gain_least``,
       ``tadr_full_code_gain_most`` and ``tadr_ramp_window`` at every corner.
   * - F3
     - The tadr deck placed the reference for tt only, so at ss_hot and ff_cold its zero lay 155 and
       228 ps from the null.
     - major
     - The deck finds the null input by search at each corner, code, supply and sample, and takes
       every figure about it.
     - ``tadr`` deck at every corner.
   * - F4
     - Trim only added capacitance, the off segments' plates floated, and trim was not latched.
     - major
     - trim[3:0] both ways about nominal, latched at div rise, every off segment held at a rail.
     - ``tadr`` deck rows ``tadr_trim_step`` and ``tadr_ramp_window``.
   * - F5
     - The set-wins run latch kept R_o on against the precharge, and a late comparator ate the next
       cycle.
     - major
     - A reset-wins run latch. Both ramps fire and precharge before the next div rise in the
       shortest cycle.
     - ``tadr`` deck cycles at modulus 28 and 3.096 GHz, row ``tadr_ramp_window``.
   * - F6
     - INP was m T_DCO plus 5.6 to 9.9 ps, because t_div and the pick saw different loads.
     - major
     - Every retimer tap carries the same load, and the divider edge passes a replica of the pick
       tree.
     - ``tadr`` deck row ``tadr_inl``.
   * - F7
     - The constant-gm bias locked in its low state on a supply ramp at 1.71 V when cold.
     - blocking
     - The start-up senses a copy of the core current against a long NMOS sink and kicks until the
       core conducts.
     - ``bias`` deck rows ``bias_current_min`` and ``bias_current_max`` at every corner, at -40 and
       125 C and at 1.71 and 1.89 V, after fast and slow supply ramps. Crossings in the design
       notes.
   * - F8
     - The TDC clear reached 0.96 V at 1.71 V and -40 C, so the word stuck while the monotonic row
       passed. At a fast, hot crossing the zero lay 12 LSB off.
     - blocking
     - A buffered clear that reaches the rail. The monotonic figure needs 14 distinct words, and a
       row holds the zero within 2 LSB.
     - ``tdc`` deck rows ``tdc_monotonic`` and ``tdc_offset`` at every corner. The offset still
       misses at three crossings (design notes).
   * - F9
     - At ss and -40 C the DCO clock reached only 1.27 V and the divider stopped. The decks loaded
       the buffer lightly.
     - blocking
     - A buffer of three AC-coupled self-biased stages and three plain stages, loaded in its deck by
       the divider, the TADR clock buffer and the driver.
     - ``dco`` deck rows ``dco_clock_swing``, ``dco_clock_swing_low``, ``dco_clock_duty_least`` and
       ``dco_clock_duty_most``. The mmd deck clocks the divider through the buffer's output stages.
   * - F10
     - The DCO drifted 12.5 to 29 MHz with its band held, against 3 MHz in the headroom figure.
     - major
     - The deck measures the drift at each corner, and the fine unit was doubled to about 110 MHz of
       range at tt.
     - ``dco`` deck, rows ``dco_fine_headroom`` (drift counted twice) at every corner.
   * - F11
     - The tank peak put 2.4 to 2.5 V across a fine-array capacitor's thin oxide.
     - major
     - Off fine bits and band plates return to mid and low rails from a resistor string.
     - ``dco`` deck row ``dco_stress`` at every corner.
   * - F12
     - The TDC word reached the DCO fine word through a combinational path launched and captured on
       one edge.
     - blocking
     - Registered codes, the TDC word captured on edge j + 2, a pipelined PI filter and written
       constraints (flow/arkspread_logic.sdc).
     - Logic-bench latency and code-alignment cases. The flow rows are not built yet.
   * - F13
     - The forwarded-clock duty was judged on the driver fed from an ideal 50% pulse.
     - major
     - The driver deck runs the DCO with its real buffer and loads.
     - ``driver`` deck row ``duty_cycle`` at every corner. It misses at ss, 1.71 V and -40 C (design
       notes).
   * - F14
     - The transistor loop could not finish on a slow host within its bench time.
     - blocking
     - KLU for every transient, preset runs side by side, TADR preset decks that measure every cycle
       they run, time-zero presets in the co-simulation wrapper. The loop bench now runs its four
       fits at once with a 20 ns probe in the DCO fit, one open-loop probe, 38 cycles and a relative
       tolerance of 2e-3, and ``make check`` starts every sign-off run at once so that no bench waits
       behind the long runs. The loop's closed-loop run still needs over an hour of CPU, so CI cuts
       the bench at 30 minutes and its rows stay listed.
     - Each transistor bench prints its probe's CPU seconds per simulated ns. CI's wall time is in
       the closing note of each change. The loop still misses its budget (``loop_cpu_budget`` on
       the pending list).
   * - F15
     - The loop bench's lock rested on its own settings and an initial error taken against a moving
       phase.
     - major
     - The loop bench takes the initial error from the settled phase, prints the phase drift over
       the held cycles and normalizes its gains by the TDC LSB measured at its corner. It places
       the reference from the first divider edge after the fractional sequence has started, and
       fits the TADR's branch shifts near the balance at the coarse codes that the channel uses.
     - ``loop`` bench figures ``initial_error_ps``, ``drift_ps_per_cycle`` and row ``lock_typical``.
   * - F16
     - The DCO fine LSB was 183 to 190 kHz against 100 kHz, with no sigma-delta.
     - major
     - A 4-bit first-order sigma-delta below the fine word in the loop filter (1/16 of a code).
     - ``dco`` deck prints ``fine_lsb_khz``. Logic unit bench of the loop filter. The jitter row is
       not built yet.

Revised-plan review
-------------------

The plan revised for F1 to F16 was read once more against its own numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The coarse code of a comparison met the fine code of the one before.
     - blocking
     - Coarse code and sign launched one clk_fb edge before the fine code.
     - Logic-bench code alignment at N = 30.5 and 30.3367 against the model. The cycles run is not
       built yet.
   * - V2
     - Drift counted once in the fine-range inequality.
     - blocking
     - Drift counts twice.
     - ``dco`` row ``dco_fine_headroom``. Model cases ramping the drift after a cold and a hot
       search.
   * - V3
     - A transistor run cannot reach and hold a lock count of 64 within its CPU budget.
     - blocking
     - Transistor runs program a count of 16 and say so. The model and the logic bench cover 64 and
       a slipping loop.
     - Logic-bench slipping-loop case and model lock-count cases.
   * - V4
     - A retimer modelled with the divider jitters t_div by a time step.
     - major
     - The settle run keeps the TADR whole on transistors.
     - ``settle`` bench (Verilog-A DCO fitted at the corner, divider in the logic's image, TADR with
       its retimer, fine DTC, TDC, bias and driver on transistors), rows ``lock_settle`` and
       ``model_agreement``.
   * - V5
     - Whole-period ramp_time bins and 0.4 ns trim steps can leave no code inside the window.
     - major
     - ramp_time sampled on both DCO edges, and trim steps of at most 0.25 ns.
     - ``tadr`` row ``tadr_trim_step``. Logic-bench ramp-time sweep in 1% steps.

Corner-work review
------------------

What landed after the first-loop review was read as a designer would read it, CI was replayed on
a clean clone, and the logic and the model were tried on cases that their own benches do not
contain.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The closed-loop rows had left CI for a configuration outside ``signoff/``, at 73 to 178
       CPU minutes a corner, and ff_cold was never run.
     - critical
     - The loop, settle and cycles benches are back in ``signoff/arkspread.toml`` with budgets a
       run (design notes, CI budget).
     - Every closed-loop row in ``signoff/arkspread.toml`` at every corner it names.
   * - C2
     - Benches shared block fits through a folder of pickles, so the model fault's rerun took the
       unpatched TADR, TDC and fine-DTC fits.
     - major
     - The shared folder is gone. Every bench and every fault rerun makes its own fits.
     - CI run with no shared folder. The model fault's log shows its own fits.
   * - C3
     - A frequency-word write while locked moves the modulator but not the fine word, and the
       loop never relocks without a reset.
     - major
     - Not mended yet (pending row ``logic_word_step``).
     - No case yet.
   * - C4
     - A write to CONTROL with a reserved bit set is accepted with no flag.
     - minor
     - Not mended yet (pending row ``logic_reserved_bits``).
     - No case yet.
   * - C5
     - The ramp-time sampler leaves ramp_time[0] at 0.8 to 1.05 V for a cycle when out_main fires
       about 170 ps before a gated-clock edge.
     - major
     - Not mended yet (pending row ``tadr_ramp_time_level``).
     - No row yet.
   * - C6
     - The model's bandwidth and peaking are the linear formula at the measured gains, not
       measured on its own loop.
     - major
     - Not mended yet (pending row ``model_bandwidth_measured``).
     - No row yet.
   * - C7
     - At the crossings the DCO buffer drops edges, the driver's duty reaches 78%, the TDC zero lies
       9 LSB off and a cross-pair device sees 2.264 V.
     - major
     - Not mended yet (pending row ``corner_crossings``).
     - Crossing runs outside CI, in the design notes.
   * - C8
     - ``signoff run -j 24`` on 8 cores ran every deck at a third of a core.
     - minor
     - ``make check`` runs ``signoff run -j 8``, and the closed-loop rows come first.
     - CI time in the design notes.
   * - C9
     - One module of 1,078 lines held the block fits, the fit store, the deck writers and three
       benches.
     - minor
     - Split into ``bench``, ``decks``, ``fits``, ``closed_loop`` and one module a bench.
     - Reading.
   * - C10
     - The ramp trim fails at skewed process corners and the tadr post script crashes with skewed
       passives. The bias current reaches +64% with low resistance at 125 C and 1.89 V.
     - major
     - Not mended yet (pending row ``corner_crossings``).
     - No row yet.
   * - C11
     - The whole-transistor loop decks stopped in their operating point after the co-simulation's
       event alternation.
     - critical
     - The loop decks start the comparators at their idle level (``.ic`` on out_main and out_aux,
       which with static clocks had no settled level at ff_cold) and try Newton, gmin and source
       stepping before the pseudo-transient. The co-simulation wrapper reports the preset
       controls while it resets, so the blocks see them step once.
     - ``loop`` at tt and ``cycles`` at every corner in CI.
   * - C12
     - Settle agreed with the model within 40.3% at ss_hot, from initial errors under 8 ps, at
       about 16 P a run.
     - major
     - At ss_hot one TDC word is 2.57 ps at the loop input, 40% of a 6.4 ps step, so the figure was
       one word of difference in one cycle. Settle now starts 14 ps from its settled phase at
       ss_hot and 9.5 ps elsewhere, and runs on an event-exact DCO and divider.
     - ``settle`` rows ``lock_settle`` and ``model_agreement`` at every corner in CI.
   * - C13
     - ``make`` on a fresh clone looked for one results folder a bench and for the loop bench, and
       ended 2.
     - major
     - Not mended yet (pending row ``make_first_command``).
     - No case yet.

Review of the revised verification plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With a lock count of 16 the recorded runs raised the flag at cycles 30 to 33, so runs of 36
       and 40 cycles would hold 2 to 9.
     - critical
     - The preset fraction of a DCO code is fed forward from the first edge, and a balance probe
       finds the settled phase that the initial error is set against. The sequencer arms the lock
       pin with its move to LOCKED, a reference edge sooner than before.
     - Rows ``lock_typical`` and ``lock_settle``, and the co-simulation wrapper bench's check of
       the pin's delay after the detector.
   * - W2
     - Two channels in the cycles bench cost 37 P at tt.
     - major
     - One channel, N = 30.639.
     - Rows ``lock_cycles``, ``lock_count`` and ``lock_sign``.
   * - W3
     - The TADR's gain at m = -9 moved 0.62 between 10 and 5 ps step limits, against a margin of
       0.96.
     - major
     - The tadr deck's null searches run at 5 ps (their figures hold at 2.5 ps) and its trim and
       supply transients at 10 ps. Settle keeps 10 ps, but at 5 ps its model error moved 0.45
       points against a tenth of a 2.4-point margin, so that limit is not shown for the figure
       (pending row ``settle_step_limit``).
     - Step-limit comparisons in the design notes.
   * - W4
     - The named budgets summed to 135 P and the measured costs to about 275 P.
     - critical
     - One budget table that sums every run (design notes, CI budget).
     - CI wall time and each bench's printed ``cpu_s``.
   * - W5
     - Without shared fits the model fault reruns the whole model bench at three corners.
     - major
     - The TADR fit runs the tadr deck's one-cycle searches, and the TDC fit sweeps +-100 ps.
     - The model bench's printed ``cpu_s``.

Faults filed against the built blocks
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ramp_time assumed a 12-period div, the divider gave 13 or 14, and at ff_cold no trim code
       fit the window.
     - blocking
     - div cleared by a clk flop at 14 periods; sampler shortened.
     - Rows ``tadr_ramp_window`` and ``cold_start``.
   * - T2
     - Starts at N = 29.6, 29.8, 30.6, 30.8 timed out in ACQUIRE; 30.96 hit failure 4 at ss_hot.
     - blocking
     - Acquire on N rounded to a quarter, modulator cleared; relative training word; margin 10.
     - Rows ``model_range_starts``, ``model_range_lock_time``; logic case range_starts.
