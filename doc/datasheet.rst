arkspread datasheet
===================

arkspread multiplies a 100 MHz reference to the 3.05 GHz forwarded clock of a die-to-die link in
SKY130 at 1.8 V. The divider edge is retimed by the DCO clock, compared with the reference in the
time-amplifying dual-ramp DTC (TADR), and the TADR's two comparator edges are digitised by a
Vernier TDC. The loop logic runs on the divider output and steers a 9-bit fine array of an LC DCO.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or an extracted layout. No block is drawn yet, so every transistor figure is from the
schematic. The loop logic and its registers are described in the register guide
(``doc/registers.rst``).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Design
   * - ``dco``
     - vdd vss ibias band4..band0 fine8..fine0 outp outn clk
     - NMOS cross-coupled pair with a 44x tail mirror, 2 nH coil (pi model, Q 10), 5-bit MIM band
       bank (a band bit high disconnects capacitance), 9-bit MOS-capacitor fine array (a fine bit
       high raises the frequency), off plates returned to mid and low rails so that no oxide sees
       the tank peak, a mid rail held by a replica-set PMOS follower and fine-bit pull-downs in an
       isolated p-well, so that a fine-code step settles within a few nanoseconds, and a clock buffer of three AC-coupled self-biased stages and three plain
       stages sized for the divider, TADR and driver.
   * - ``mmd``
     - vdd vss clk modulus5..modulus0 div
     - Five TSPC 2/3 cells with extension (16 to 63). The modulus present at div rising edge k
       sets the length of cycle k. div is high for 14 clock periods, because each of its edges
       leaves a clk flop through one gate.
   * - ``tadr``
     - vdd vss clk ref div coarse3..coarse0 sign trim3..trim0 trim_mode out_main out_aux
       ramp_time5..ramp_time0
     - Ten-flop TSPC retimer, a balanced pick tree with a replica path for the divider edge, a PFD
       of custom dynamic flops, two MIM ramps with res_high_po branches R_o and R_o/8, a 4-bit trim
       of both ramp capacitors, inverter comparators. Codes and trim are latched at div rising.
       trim_mode blocks UP and DN, and ramp_time samples the main comparator at six instants half
       a DCO period apart across the ramp window.
   * - ``fine_dtc``
     - vdd vss ibias in code8..code0 out
     - Variable slope: a current-starved inverter with its current from the bias, a binary
       PMOS-capacitor bank, and a sharpening inverter.
   * - ``tdc``
     - vdd vss start stop clk q15..q0
     - Two 16-stage Vernier inverter lines, a static arbiter per stage with a buffered clear, and a
       retiming latch on div. q is a thermometer code, and the count of ones less 8 is the signed
       error.
   * - ``bias``
     - vdd vss en iout2 iout1 iout0
     - Constant-gm reference with res_high_po, 100 uA and two 20 uA outputs. The start-up
       compares a copy of the core current with a long NMOS sink.
   * - ``driver``
     - vdd vss in out
     - Four-stage tapered inverter chain, last stage about 70 Ohm, into 0.4 pF.

Control words
-------------

Every control reaches its block through a kit inverter, so the logic drives the complement.

.. list-table::
   :header-rows: 1

   * - Word
     - Width
     - Meaning
   * - modulus
     - 6
     - Divider modulus, 28 to 32 in use
   * - coarse, sign
     - 4, 1
     - TADR code m = -9..+9 (coarse is abs(m), sign is 1 for m < 0)
   * - trim, trim_mode
     - 4, 1
     - Ramp capacitance, code 0 fastest. trim_mode blocks UP and DN for the ramp-trim step.
   * - ramp_time
     - 6
     - From the TADR: bit k is high when the main comparator had fired by instant k
   * - code
     - 9
     - Fine-DTC code, higher is later
   * - band, fine
     - 5, 9
     - DCO band and fine words

Results
-------

Figures are given as tt / ss_hot / ff_cold where a row holds at every corner. Each comes from
``signoff sim`` of one bench, not from a whole ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Source, run
   * - DCO lowest frequency
     - at most 2.96 GHz
     - 2.759 / 2.618 / 2.907 GHz
     - schematic, ``dco`` deck in a local CI run
   * - DCO highest frequency
     - at least 3.096 GHz
     - 3.287 / 3.133 / 3.458 GHz
     - schematic, ``dco`` deck in a local CI run
   * - DCO band overlap
     - at least 30%
     - 89.7 / 87.3 / 92.0%
     - schematic, ``dco`` deck in a local CI run
   * - DCO fine range, largest band step
     - at least 50 MHz, at most 18 MHz at tt
     - 109.8, 16.1 / 90.3, 16.5 / 134.3, 16.0 MHz
     - schematic, ``dco`` deck in a local CI run
   * - DCO drift with band and code held
     - counted twice in the headroom
     - 18.0 / 9.0 / 28.9 MHz
     - schematic, ``dco`` deck in a local CI run
   * - DCO fine headroom
     - at least 0
     - 34.5 / 32.6 / 37.3 MHz
     - schematic, ``dco`` deck in a local CI run
   * - DCO fine step
     - at most 100 kHz after the sigma-delta
     - 260 / 250 / 279 kHz a code, 1/16 of a code through the loop filter's sigma-delta
     - schematic, ``dco`` deck; RTL
   * - Largest device voltage in the tank
     - at most 1.98 V
     - 1.756 / 1.748 / 1.887 V
     - schematic, ``dco`` deck in a local CI run
   * - DCO settling after a fine-code step
     - at most 10 ns
     - 3.20 / 4.18 / 2.56 ns (255 to 256 and a carry near the preset, both ways)
     - schematic, ``dco`` deck in a local CI run
   * - Forwarded-clock duty cycle at 0.4 pF
     - 45 to 55%
     - 52.4 / 50.0 / 53.1%
     - schematic, ``driver`` deck in a local CI run
   * - Bias current after a supply ramp
     - -40% to +60% of design
     - -30.8% to +52.6% over the three corners at both supply and temperature ends
     - schematic, ``bias`` deck in a local CI run
   * - TDC LSB and zero input
     - zero within 2 LSB of mid-range
     - 11.4 ps, -0.48 / 21.4 ps, +0.75 / 7.0 ps, -1.35 LSB
     - schematic, ``tdc`` deck in a local CI run
   * - Fine-DTC LSB
     - at most 0.5 ps, range at least 55 ps
     - 0.293 ps at tt, met at the three corners
     - schematic, ``fine_dtc`` deck in a local CI run
   * - TADR span, supply sensitivity, gain at m = 0
     - 700.8 to 774.6 ps, at most 40 ps/V, -6 to -10
     - 752.6 / 741.8 / 762.3 ps, 2.13 / 5.53 / 9.61 ps/V (nominal runs; mismatch samples 4.00 and 12.1 at tt, 15.7 and 40.8 at ss_hot, 9.73 and 36.0 at ff_cold, 40.8 unmet), -8.40 / -8.47 / -8.53
     - schematic, ``tadr`` deck in a local CI run
   * - TADR reset overlap, ramp window, INL, trim step
     - at most 100 ps, at least 0, at most 0.15 ps, at most 0.25 ns
     - 73.3 / 101.0 / 54.5 ps, 360 / 44 / 122 ps, 2.56 / 2.37 / 2.27 ps, 0.17 / 0.23 / 0.13 ns
     - schematic, ``tadr`` deck in a local CI run
   * - Logic bench
     - no failed check
     - 0 failures in 19 cases
     - RTL around the model, ``logic`` bench
   * - Monitor mean and rms error
     - 1 LSB and 15%
     - 0.057 LSB and 5.0%
     - RTL around the model, ``logic`` bench
   * - Stopped reference to lol
     - at most 1 us
     - 0.079 us
     - RTL around the model, ``logic`` bench
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL, ``reset`` bench
   * - Bandwidth, peaking, frequency accuracy, cold start
     - 1 to 2.5 MHz, 1.5 dB, 25 ppm, 250 us
     - 1.543 / 1.497 / 1.510 MHz, 0.573 / 0.582 / 0.579 dB, 0.88 / 0.58 / 0.77 ppm, 167.3 / 167.3 / 167.9 us
     - model, ``model`` bench in a local CI run
   * - Normal starts over the range of N: failed, latest lock
     - 0, at most 250 us
     - 0 of 18 at every corner, 187.1 / 181.4 / 200.8 us
     - model, ``model`` bench in a local CI run
   * - Whole loop on transistors, lock held
     - at least 10 cycles
     - 11 at tt, flag up at cycle 28
     - schematic, ``loop`` bench in a local CI run (tt)
   * - Settling run, lock held
     - at least 10 cycles
     - 15 / 16 / 11
     - event-driven DCO and divider, the rest schematic, ``settle`` bench in a local CI run
   * - Model against the loop runs
     - at most 20%
     - 16.0% (whole loop, tt), 12.8% / 15.4% / 14.0% (settle)
     - model and schematic, ``loop`` and ``settle`` benches in a local CI run
   * - Ten cycles in lock: count errors, wrong corrections, power
     - 0, 0, at most 90 mW
     - 0, 0 at every corner, 26.2 / 24.1 / 28.5 mW, N = 30.639
     - schematic, ``cycles`` bench in a local CI run
   * - Jitter, spurs, power
     - specification
     - not built yet
     -

The model bench fits the DCO, TADR, TDC and fine DTC at its corner and runs the cold start with
band search, trim, gain measurements and LMS. With the TADR fitted near its balance at the coarse
codes in use it gives 1.50 to 1.54 MHz of bandwidth, at most 0.582 dB of peaking, at most 0.88 ppm
of frequency error and 167.3 to 167.9 us to lock over tt, ss_hot and ff_cold (``model`` bench in a
local run of ``.ci/run`` on a clean clone, model with blocks fitted on the schematic). The same
bench starts the loop at N = 29.6, 29.8, 29.99, 30.6, 30.8 and 30.96, spread off, three noise
seeds each, and every start locks at every corner (the same local CI run). With every pair of coarse branch shifts
from 0.8 to 1.2 at the tt fit made before the mid-rail change, all 75 cold starts of the model
lock, the slowest in 229.3 us.

The closed-loop benches (``loop``, ``settle`` and ``cycles``) run in CI at every corner that their
rows name, and every bench makes its own block fits. The whole loop holds 1,535 MOSFET instances
and locks at tt from 9.1 ps off its settled phase, with its flag up at cycle 28 of 40, so it
holds 11 cycles. The settling run drives an XSPICE oscillator from the DCO's fitted
tuning law, and the cycles bench checks ten comparisons on N = 30.639 with every block on
transistors. The cycles run starts in lock at the DCO code that its own tuning runs find, with
the reference set to N periods of that code, which moves it from 100 MHz by -22, +99 and -41 ppm
at tt, ss_hot and ff_cold.

Plots
-----

.. image:: dco_tuning.png

.. image:: lock_transient.png

Both plots are generated by ``python -m arkspread.plots`` (``tuning`` and ``lock``) from the runs
named in their titles. The lock transient is the whole loop on transistors at tt, run outside CI
(``loop`` bench at tt, schematic, TADR before its driver change), from 11.0 ps off the
settled phase to the lock flag at cycle 33. Phase noise by source and the layout are not plotted
yet, because the noise estimate and the TADR layout are not built.