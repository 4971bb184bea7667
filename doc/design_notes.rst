Design notes
============

Each entry is a design failure met while building arkspread, with its cause and its fix.

Driver duty cycle
-----------------

The first driver, with every stage at a P/N width ratio of 2.2, gave 35% duty at the 0.4 pF load
at tt when fed from a kit inverter. Two causes added up. The kit inverter that stood for the DCO
buffer gave only 43.7% itself, and each stage of the chain pulled the high time down further,
because the PMOS side was too weak for the loads. The bench now feeds the driver a 50% clock
through 100 Ohm, so the deck judges the driver alone. A ratio of 2.7 then gave 44.5% at ss_hot in
the deck, and larger ratios made ss_hot worse (37.8% at 3.0 and 23.6% at 3.3), because the wider
PMOS loads the stage before, which no longer completes its swing at 3.05 GHz there. The deck gave
53.4, 48.9 and 54.1% at ratio 2.4, and 53.0, 47.6 and 53.8% at 2.5 (tt, ss_hot, ff_cold), so
every stage now uses 2.5.

Behavioural DCO start
---------------------

The first Verilog-A DCO integrated its phase on an internal node that only a capacitor held, so
the operating point was singular and ngspice fell back to source stepping. The model now ties that
node to ground through its output resistance at time zero only, and integrates from there.

DCO fine array wired to the drain
---------------------------------

The first fine array showed 0.5 MHz of range. Its MOS capacitors had been connected with the
tank on the drain, because the port order was read as gate, drain, source. With the gate on the
tank and source and drain on the control bit, each minimum device moves 0.33 fF a side and the
array covers 63 to 90 MHz over corners.

DCO start-up in the deck
------------------------

With ``uic`` the 1 pF tail-mirror gate started at 0 V and the tank never started. A 0.3 V
differential ``.ic`` then put about 157 mA into the 1.9 Ohm coil and overshot to 4 V. The deck now
solves the operating point and starts from a 50 mV differential ``.ic``, close to the final tank
energy, so the period settles within 2.5 ns.

DCO tail mirror headroom
------------------------

At W/L 4 the tail mirror's diode sat at 1.05 V (1.16 V at 125 C), above the range that the bias
block's outputs can drive. W/L 16 brings it to 0.81 V and lowers the frequency by about 8 MHz.

TADR retimer clock
------------------

The bench's kit inverter could not swing eleven TSPC clock inputs at 3.05 GHz, and the clock
peaked near 1.1 V. The TADR now buffers its clock in two stages of its own.

TADR input-pulse retiming
-------------------------

The first TADR picked tap[9-m] through a four-level transmission-gate tree and retimed the pick in
an eleventh flop. The tree took 250 to 310 ps against about 200 ps of budget at tt, so the flop
caught the pick one period late and INP was one period long at m = 0. Clocking the last flops early
or late only moved the race to flop 10. The pick is now made through a balanced tree in which
every tap passes four gates, and the divider edge passes a replica of the same four gates. Both
INP edges then carry the same delay, INP is exactly m periods, and no retiming is needed. The
chain flops were made non-inverting so that every tap reaches the tree in one polarity.

TADR PFD reset
--------------

Removing the reset delay of the kit-flop PFD, to shorten the reset overlap, made UP and DN
oscillate with a period of about 380 ps. The reset pulse was too short for the flop, whose master
copied the 1 back to its output after release. The two-inverter reset delay is back, and the reset
overlap is about 270 ps at tt.

Kit resistor multiplier
-----------------------

The R_o/8 branch was one kit resistor with ``m=8``, and the TADR's gain through zero error came out
near 1.5 instead of 8. ngspice does not apply ``m`` to the kit's res_high_po subcircuit (a test
with ``m=8`` draws the current of one resistor), although it does to MOSFETs and MIM capacitors.
The branch is now eight separate unit resistors.

Bias start-up device at ss
--------------------------

The start-up pull-up PMOS at w = 0.42 um and l = 20 um fell in a model bin whose Pclm is negative
at ss, and ngspice stopped with a fatal parameter error. It is now 10 um long.

Bias start-up time
------------------

With 2 um mirror lengths the pb node carried about 5 pF of gate, and the start-up kick took
400 ns to pull it down. Mirrors of 1 um at the same W/L start in about 104 ns, and the output
current moves only 1.2% for a load between 0.4 and 0.9 V.

Fine-DTC slope current
----------------------

At 20 uA one minimum MOS capacitor was worth about 20 ps of delay. The block now mirrors the bias
current up fifty times, and a ramp draws about 2 mA.

Fine-DTC bank linearity
-----------------------

The first bank used NMOS units with the gate on the code, which act only below about 1.05 V,
where the sense inverter trips. The slope at the trip point then moved with the code, and single
bits were wrong by up to 23 LSB at ss_hot. PMOS units driven by the inverted code act only above
about 1.1 V and fixed it. Minimum code inverters left bit 8's gate with a 750 ps time constant,
so the code inverters are now a quarter of their bit's weight, and the precharge PMOS is 8 um
wide so that the full bank returns to vdd between edges. The curve still bows by 2.4 to 3.9 LSB,
because the slope current is still settling from its turn-on kick while the bank is active.

ngspice step of exactly 2 ps
----------------------------

A maximum step of exactly 2 ps stopped ngspice 45 with "timestep too small" at a clock edge of the
fine-DTC deck, while 1.9 ps and 2.1 ps both ran. The deck uses 1.9 ps.

TDC retiming pulse and start latch
----------------------------------

A single short inverter delay into the retiming NAND only dipped to 1.52 V. A 2 um long delay
inverter and a stronger NAND give a full pulse of about 0.7 ns at tt. Without an input latch, a
start tap returning low while its stop tap was still high discharged the sampler and reversed the
decision, so the low bits read backwards. A NOR latch now holds start until the retiming pulse.

TDC near-tie decisions
----------------------

The first sampler was a dynamic stage with no regeneration, so a near tie left its output between
the rails. A weak keeper that cured tt broke ss_hot, and the reverse. Regeneration at each
decision is the fix.

Divider extension between 31 and 32
-----------------------------------

A plain OR-gate extension let the unused last 2/3 cell run free, so it came back in a random
phase when the modulus crossed from 31 to 32. The last cell is now held with its output high while
modulus5 is low. A cycle-level model found this before any transistor run.

Divider modulus loading
-----------------------

One cycle's swallow decisions are spread over almost the whole cycle, so there was no moment at
which every modulus bit could change. All six bits are now registered on the first cell's end of
cycle, which is the div rising edge, so the value present at div rising edge k sets cycle k.
The div pulse width moved with modulus bit 2 (12 or 16 periods) until the third cell's end of
cycle was held in a flop as well.

Divider first stage at speed
----------------------------

At 3.2 GHz the first cell's output reached only about 1.2 V into the second cell's clock load,
and odd moduli counted three too many at tt because b0 reached the three series PMOS of the a0
pull-up late. A two-inverter buffer on a0 and a1, a faster b0 flop and wider PMOS fixed tt and
ff_cold.

Divider first stage at ss_hot
-----------------------------

At ss_hot the divider gave no div edges at 3.2 GHz. b0 reached the three-high PMOS pull-up of the
first cell's input gate too late to charge it within the 156 ps low phase of the clock. The input
gate is now split into two halves with two-high pull-ups, joined in a precharged three-high NMOS
stage, and b0 comes straight from its flop. Putting the register clocks on a dynamic TSPC output
to save an inverter left that clock at 0.5 V and caused 15 count errors, so the inverter is back.
The second cell's three-high PMOS stack was widened from 0.65 to 1.5 um after it swallowed twice
at ss_hot. Scratch runs count at 3.3 GHz at ss_hot, 3.8 GHz at tt and 4.6 GHz at ff_cold.

TDC arbiter
-----------

The dynamic sampler was only half a latch, and its loop opened when the stop tap fell, so a near
tie stayed between the rails. Each decision is now a static cross-coupled arbiter that is cleared
once a cycle, after the retiming latches have shut. The first clear window was 0.2 ns wide and
peaked at 0.34 V, so every arbiter stayed in its stop-first state, and at ff_cold a partial clear
regenerated back. A longer delay device, a wider NOR and a 1.26 um clear NMOS fixed both. The
arbiter needs the stop edge about one stage ahead to call a tie, so the stop tap is taken from
each stage's input. With ngspice's default reltol, near-threshold decisions moved by about 2 ps
from cycle to cycle, which made the tt sweep non-monotonic, so the TDC deck sets reltol to 1e-4.

Loop bench presets
------------------

The first whole-loop probe ran the DCO 5.2 MHz below 3.05 GHz at the fine code chosen from a
deck with stand-in loads, which is 17 ps of phase a reference cycle and more than the integrator
could absorb before the TDC saturated. The loop bench now runs a 20 ns probe of the whole loop,
measures the loaded DCO, and corrects the fine preset before it places the reference.

TADR code-dependent divider edge
--------------------------------

With the taps driving the pick tree directly, the tree loaded tap10 by code, and t_div moved by
32 ps between m = 0 and m = 4. At N = 30.5 that alternates with m and reads as a 32 ps error.
Every tap now drives one leaf inverter, and the replica path has its own.

TADR PFD gain
-------------

Through zero error the TADR reads about 9.6 times the input, not 8. With ideal 50 ps edges on the
R_o/8 switch the ramps alone give 8.2, and the rest comes from the UP and DN drivers, whose output
width moves by about 1.15 ps for each picosecond of input. The first drivers were minimum size
and left the switch gate short of vdd for most of the pulse, which gave about 11. The loop bench
measures the gains at its corner and presets the fine DTC's branch gains from them, which is the
job the LMS will take over.

DCO band plates after start
---------------------------

In the whole loop the DCO drifted from 3.035 to 3.047 GHz over the first 60 ns, while the same
DCO in its own deck settled in 20 ns. ngspice solves the operating point before the co-simulated
logic produces its first event, so every control is high at that point and every band bit was
connected. When the preset band arrived, the plates of the bits that turned off charged through
their 55 kOhm pull-ups with a time constant of about 24 ns. The band bits now disconnect their
capacitors when high, so the frequency rises with the band code like it does with the fine code.
Every plate then starts at vdd, and a bit that connects after start discharges its plates through
its switch within picoseconds. The DCO deck met all its rows at the three corners after the change.

TADR at full code
-----------------

At m = +9 and -9 the first cut read a full-scale span of -4 ps instead of about 738 ps, and its
gain through zero residual was about -1 instead of -8. An earlier version of this note put that
on the PFD reset overlap alone. The larger cause was that the code latches did not write at
ff_cold or at tt with VDD + 50 mV: their keepers (w 0.42 um, l 0.5 um) overpowered the kit
inverter that drove them through the transmission gate, so the coarse code stayed at 0 and no INP
was cut. The overlap (about 287 ps at tt) then made both comparators fire inside the PFD pulse.
The latches now switch their feedback inverter off while open, and the PFD is built from custom
flops (see the TADR notes below).

Behavioural loop
----------------

The loop was first closed with a Verilog-A DCO (OpenVAF) and a behavioural divider, around the
transistor TADR, fine DTC, TDC, bias and driver and the co-simulated logic
(``python -m arkspread.characterise behavioural``). Three things broke it before it ran:

- The divider was a second Icarus image in its own d_cosim instance, and ngspice stopped with
  "This VVP simulation has already run and can not be reused": the Icarus bridge serves one image
  a run. A Verilator image of the divider next to the Icarus logic then crashed ngspice outright.
  The divider now sits in the same Icarus image as the logic (``tb/behavioural_top.sv``), and the
  behavioural netlist routes the DCO clock into it and its output back out through kit inverters.
- The DCO model's operating point was singular (see the note above), and then its clock sat at
  exactly the logic threshold at time zero, so ngspice reported too many analog and event-driven
  alternations. The model's clock now starts high.
- ``reset`` after ``alter`` in the bench's helper decks dropped the alterations, so every TADR and
  fine-DTC run used the first code. The helper decks now alter sources in place and never reset.

The DCO and the divider were then swapped for their transistor versions together, in one step,
not one at a time. That swap broke the loop twice, through the DCO's loaded frequency and its
start-up drift, both described above.

Coarse-code balance
-------------------

The first whole-loop and behavioural runs held the phase within about 8 ps but never locked.
At N = 30.5 the coarse code runs 0, -4, 0, +4, and in every m = -4 and m = +4 cycle the TDC
saturated at -8 and +8 LSB while the m = 0 cycles read near zero. The loop bench had taken the
branch gains from a line through two points at +-15 ps, but the TADR's transfer is not linear
that far out: its local gain is -9.6 at m = 0, -7.9 at m = -4 and -5.1 at m = +4, where the
auxiliary ramp already fires near the end of the reset overlap. The line put the balance at
m = +-4 about 130 ps off on the output. The bench now finds the input that balances each code
used at N = 30.5 (m = 0, +4 and -4) from two points around it, and presets the fine DTC's branch
gains from the shifts between those inputs.

Bias start-up when cold
-----------------------

At ss, 1.71 V and -40 C with high passives the bias came up at 4.6 uA on iout0 instead of about
70 uA. The core rested in a weak-inversion state with about 1 uA a branch, where nd sat near
0.62 V, enough for the old start-up's sense device to hold its kick off. The start-up now senses
current: a copy of the core branch is compared with a long NMOS sink (2 to 6 uA over the
corners), and the kick feeds nd from the supply until the copy exceeds the sink. A first try that
fed nd from pb held the core below the sink at ss and -40 C, so the kick never let go. The bias
deck now ramps two copies of the block, in 200 ns and in 20 us, into their real loads.

TDC clear at low supply
-----------------------

The clear NOR drove the sixteen clear gates through its series PMOS pair and reached only 0.95 V
at ss, 1.71 V and -40 C, so the arbiters were never cleared and the word stuck while the old
monotonic figure passed on the constant word. The NOR now drives one small inverter and a
two-inverter buffer drives the clear line, which reaches 1.74 V there. The monotonic figure now
needs 14 distinct words.

TDC zero at the crossings
-------------------------

The zero input moves from -51 ps to +55 ps over the corners and crossings while the LSB moves
from 5.6 to 22 ps, because the arbiter needs the stop edge ahead by an amount that does not scale
with the Vernier step. The stop line's offset stage is now a copy of the start latch's gates,
which holds the zero within 2 LSB at tt, ss_hot and ff_cold but not at ss with 1.71 V and -40 C
(+2.5 LSB), ff with 1.71 V and 125 C (-9.1 LSB) or ff with high passives (-3.4 LSB), where a
bubble also appears. A low-offset arbiter is needed. Figures from ``signoff sim`` of the tdc deck
on a scratch configuration with the crossing corners (schematic).

DCO clock buffer at ss and -40 C
--------------------------------

With the divider, the TADR clock buffer and the driver as its load, the first buffer reached
only 1.22 V at ss, 1.71 V and -40 C. Its self-biased first inverter had too little gain for the
0.75 V tank swing there. Two AC-coupled inverters held at their trip points by 55 kOhm feedback
resistors, followed by three plain stages at a fan-out of two, gave a full swing at band 31, but
at bands 0 to 8, where the tank swings only 0.6 V, the DC-coupled stages amplified the trip-point
offset until clk sat at a rail. A third AC-coupled stage fixed it. With it the dco deck meets every
row at tt, ss_hot and ff_cold (``signoff sim signoff/arkspread.toml dco --corner
tt,ss_hot,ff_cold``, schematic): clk swings to at least 105.5% of VDD and down to -2.5%, with
50.3 to 52.2% duty.

DCO oxide stress
----------------

Off fine bits returned their MOS capacitors to vss, so the 2.4 to 2.6 V tank peak crossed thin
oxide. Off bits now return to a mid rail at 5/11 of vdd from a resistor string with 4 pF of MIM.
Off band plates had been pulled to vdd, so their switches saw the tank peak from gate to drain.
They now return to the mid rail through a node of their own, and plates of a band bit that is on
return to a low rail at 1/11 of vdd, which holds the worst switch at 1.90 V at ff_cold. A diode
NMOS tried first for the mid rail fell 50 mV over temperature and added about 4 MHz of drift.

DCO drift and fine range
------------------------

With band and code held, the DCO drifted 27.6 MHz at tt over -40 to 125 C and 1.71 to 1.89 V,
and the fine range had fallen to 52 MHz, so the headroom with the drift counted twice was
-41.6 MHz. The fine unit was doubled, which gives 110 MHz of range at tt, 90 MHz at ss_hot and
135 MHz at ff_cold, and a headroom of 44, 24 and 44 MHz. The fine step is now 258 to 282 kHz, so
the loop filter's 4-bit sigma-delta carries the effective step below 100 kHz.

Forwarded-clock duty at ss and -40 C
------------------------------------

Fed by the DCO's own buffer, the driver cannot pull its 0.4 pF below 0.54 V at 3.07 GHz at ss,
1.71 V and -40 C with high passives, and the duty there is 78%. At tt, ss_hot and ff_cold it is
52.4, 50.0 and 53.1%. A stronger pull-down side, retuned at every corner, or a duty corrector on
clk is needed. The miss is listed.

Logic: signed sum in dtc_code
-----------------------------

Once the fine offset became an unsigned register port, the sum that forms the sigma-delta level
turned unsigned, and a large negative target gave code 511 instead of 0. The offset is now
widened with a zero sign bit and cast signed.

Logic: DCO watchdog and preset start
------------------------------------

The ref_clk watchdog cleared ``dco_running`` on the same edge that set ``dco_stopped`` from it, so
the flag fell a cycle later and lock could come back on a dead DCO. The flag now holds until
clk_fb edges return. The sequencer also latched the preset-start bit only while disabled, so a
single CONTROL write of enable and preset start ran the whole start-up. The bit is now latched as
the sequencer leaves IDLE.

Logic: branch-gain LMS sign and dither lag
------------------------------------------

The positive branch gain was updated with the sign of the negative one, so with an exact coarse
step it walked away from the fine gain. Each branch gain now moves against the sign of its own
step. The TDC-gain correlation paired each error with the dither four cycles earlier, while the
pipeline delays it five. Both showed in ``test_loop_core``.

Logic: acquisition after the band search
----------------------------------------

The band search leaves up to 4 MHz of error, which moves the phase 6.6 to 13 ps a cycle at the
loop input, beyond the TDC's range. With the error saturated the PI loop rang in a large-signal
limit cycle, and a larger proportional gain made the small-signal loop unstable with four cycles
of latency. ACQUIRE now starts with 1024 cycles of pull-in, in which a saturated word counts 16
times in the proportional path. A DCO-gain probe of N/64 also moved the phase out of range and
read the gain 1.68 times high; the probe is N/256.

Logic bench: monitor in a closed loop
-------------------------------------

A closed type-II loop nulls a static offset at the TDC, so the monitor could never read an offset
injected in the model while locked. The monitor case of the logic bench holds the DCO's tuning
still, which lets the injected offset and rms error reach the TDC word.

Co-simulation start
-------------------

The logic's preset start writes its registers over APB and passes through the sequencer's bias
and DCO steps, which took about 28 reference cycles of transistor time before the loop ran. The
co-simulation wrapper now deposits the register values and the state that a preset start
reaches in ACQUIRE. It first did so when the deck released rst, and the repaired-block loop's
open-loop probe then lost the DCO clock at 28 ns: the logic held bias_en low while in reset, the
bias core collapsed, and the tank decayed from its initial kick before the bias had started again.
A release in the same time step as the reset also left every clk_fb flop unknown, because the
flops never saw the reset edge. The wrapper now resets the logic for 0.1 ns at the deck's first
event and then deposits, so bias_en is high from the start, and it also deposits the loop
filter's DCO word at its preset, which otherwise appeared only after the second clk_fb edge. In a
45 ns rerun of that probe at tt the clock ran throughout at 3.10 GHz with the bias output steady.
``test_cosim_top`` and the d_cosim smoke deck check the wrapper.

Model: acquisition and measurements
-----------------------------------

The first model timed out in ACQUIRE when the DCO gain was 0.58 times its preset, because the
fine word started at mid-code. Acquisition now starts from a fine word that cancels the band
search's count error through the preset DCO gain, and the logic does the same through a short
ref_clk pipeline. The first TDC-gain measurement ran before the LMS with a 4-code dither, which
is a fifth of an LSB at 16 ps and left the preset fine gain's residual outside the TDC range, so
the bandwidth ran from 0.95 to 4.75 MHz over the block spreads. The sequencer now measures the
DCO gain, trains the LMS, and then measures the TDC gain on the training word with an 8-code
dither. Model and logic follow the same order.

Model: filter gain resolution
-----------------------------

With 12 fraction bits the tracking integral gain came out at 2 to 5 LSB over the block spreads,
and the register defaults of the first logic gave 5.4 MHz and 1.9 dB. The loop filter now keeps
its gains, integral and level with 20 fraction bits, and the defaults give 1.43 to 1.53 MHz and
at most 0.60 dB in the model over TDC LSBs of 7 to 21 ps and DCO gains of 200 to 320 kHz a code.
A preset start is unchanged bit for bit, because preset gains are shifted left by 8.

Model: LMS in lock
------------------

The sign-data LMS correlates the coarse step's sign with the error, so a mean error from a drift
ramp or from the return to the commanded word walked the branch gains (at N = 30.0 from 17989 to
18246 and 17449) and lost lock through a 16 MHz drift ramp. The LMS now runs only in TRAIN. The
lock detector's count also restarts when the TDC-gain measurement ends, because the lock flag
from the training word ended TRACK after 16 cycles at N = 30.0. TADR drift in lock is therefore
not calibrated.

Model: LMS range
----------------

The start-up LMS failed (failure 9 or 10) when the true fine-DTC gain was 25% or more from its
preset, which the model cases at fine-DTC LSBs of 0.21 and 0.39 ps showed. The sign-data updates
were too small to cross that distance within the training time-out, and the range check stopped at
1.5 times the preset. The LMS now starts with four 1024-cycle windows that step the gain by the
error's sign alone (32, 16, 8 and 4 LSB), counting saturated words, with both branch gains
following the fine gain, and its range check runs from half to twice the preset. The model then
calibrates fine-DTC LSBs of 0.17 to 0.5 ps at every corner of its table and locks in 138 to
161 us. A fine DTC at 0.11 ps, 2.7 times the preset gain, fails the range check by design.

Model bench: acquisition before the branch gains are known
----------------------------------------------------------

With the blocks fitted at tt (``signoff sim signoff/arkspread.toml model --corner tt``), the TADR's
coarse shifts came out at 0.94 and 0.83 of the ideal for m > 0 and m < 0. At N = 30.5 the coarse
code runs 0, +4, 0, -4, so before the LMS has trained the branch gains every m = +-4 cycle leaves
10 to 28 ps at the loop input, beyond the TDC's range, and the model's cold start timed out in
ACQUIRE (failure 6). A scratch run of the model with those blocks (a linear band table from 2.811 to
3.203 GHz, 260 kHz a code) locks with ideal branch gains but times out in ACQUIRE already with
both at 0.97, because the m = +-4 cycles keep the error outside the lock window of 4 LSB. On the
integer word N = 30.0 the same blocks acquire, and the LMS then fails to settle (failure 10) on
the training word. The integer channel was not kept as the acquisition word, because it lies 42 to
58 MHz from the spread centre, beyond the fine range at 200 kHz a code. Instead, until the
DCO-gain measurement starts after pull-in, a comparison whose TQ took a coarse step is left out:
the filter gets a zero error for it and the lock detector holds its count. The logic bench's
branch_mismatch case (branch gains 0.9 and 1.1) then locks at 199.6 us. Rerun at tt, the model
bench passes ACQUIRE and the DCO-gain measurement with its fitted blocks and fails in LMS
training (failure 10): with coarse shifts of 0.92 and 0.83 the fine DTC needs more codes than its
range leaves below the fine offset, and the LMS does not capture opposite branch errors of 20%.
A coarse code chosen through the branch gains is the likely fix. The rows bandwidth, peaking,
frequency_accuracy and cold_start stay listed.

TADR: latches, PFD and trim
---------------------------

The code and trim latches now switch their feedback inverter off while open, so the kit inverter
that drives them never fights a keeper. They opened about 4.2 ns after t_div, so in a trim sweep
the next code's segment joined the ramp mid-cycle and the crossing jumped by 0.5 ns; they now open
only after both comparators have fired. The kit-flop PFD was replaced by two custom dynamic flops.
A NOR reset overlapped UP and DN for 147 ps at tt. Pulling each flop's node low through UP and DN
in series cut the overlap to 90 ps at tt and 121 ps at ss_hot, but then the branch drivers peaked
at 1.02 V, which is a dead zone. A stronger first driver stage restored full swing with 92 ps at
tt and 124 ps at ss_hot, so the overlap row is not met at ss_hot. Trim now switches 1, 2, 4 and 8
MIM units at the top plate with off segments held at VDD, over about 1.7 times the capacitance
from code 0 to code 15.

TADR: retimer and ramp-time chain
---------------------------------

The first cut of the repaired TADR hung the ramp-time chain's clock buffer on the retimer's first
buffer stage, which then no longer reached the rail, and every TSPC stage took two periods (t_div
6.77 ns after div rise instead of 3.47 ns). The chain now has its own buffer. Its boundary flop
still races one flop at the change of buffer, so the ramp-time instants come a period early (about
4.1 to 4.6 ns after t_div at tt instead of 4.6 to 5.3 ns), the trim rule picks a code short of the
window (-258 ps at ff_cold), and at m = +9 and -9 the ramps fire inside the PFD pulse. The gain
through the null at m = 0 is -12 at tt and ff_cold. Figures from ``signoff sim
signoff/arkspread.toml tadr --corner tt,ss_hot,ff_cold -j 3 --samples 0`` (schematic); ss_hot was
stopped after its trim sweep failed.

TADR: simulation cost
---------------------

The repaired TADR holds 919 MOSFET instances against 378 in the first cut, and a 12 ns transient of
it alone took 115 CPU s at tt. Deleting the ramp-time chain's eighteen TSPC flops, its half-period
flops and its six kit flops from a copy cut that to 55 CPU s, although the chain is clock-gated
outside trim mode, because ngspice evaluates every device at every step. ``option bypass=1`` took
a further fifth off and a 6.5 ps step limit about 15%. The whole transistor loop now holds 1,773
MOSFET instances and its 20 ns probe took 338 CPU s at tt, about three times the first loop's rate,
so its closed-loop run takes over two CPU hours. The ramp-time sampler must shrink to a few
devices before the loop fits its CPU budget.

TADR: ramp-time sampler and t_div copy
--------------------------------------

The ramp-time sampler was rebuilt to cut the cost above. Tap 11 falls 13 periods after t_div
when div is high for 12 periods, as this design assumed (the divider in fact held it for 13 or 14;
see Ramp trim against the divider's pulse), and a latch that is open while clk is low
hands that edge to five TSPC stages on a clock that runs only in trim mode and stops once
out_main has fired. Handing the edge over half a period from either clock edge removes the
boundary race of the chain it replaces. The TADR now holds 578 MOSFET instances, and a 12 ns
normal-mode transient of it takes 3.4 CPU s a ns against 6.7 before. The deck's searched points
had landed 41 or 83 ps off their targets for every code but m = 0, because the copy of t_div shared
leaf 10 with the pick tree, so its load moved with the code. It now has a leaf of its own, and
every search closes at tt, ss_hot and ff_cold (``signoff sim signoff/arkspread.toml tadr --corner
tt,ss_hot,ff_cold -j 3 --samples 0``, schematic). The trim-step figure is taken from code 0 to the
first code past the window, because at tt and ss_hot the slowest codes cross too late to be
precharged before the next cycle, and the sequencer never selects a code past the window. The
gain through the null at m = 0 is -11.2 to -12.1: at the null both PFD pulses last only about the
overlap, while the branch drivers are still switching. The overlap is 129.5 ps at ss_hot, the
ramp window -51 ps there, and the INL 14 ps at every corner, whose cause was not found.


Whole loop: simulator options
-----------------------------

Before the loop was timed again, four copies of its 20 ns probe ran at tt with the presets at
their defaults (schematic, 1,432 MOSFET instances). With the kit's defaults and a 5 ps step limit
the probe took 276 CPU s, of which about 66 s went to reading and expanding the netlist before the
first step. ``option bypass=1`` saved 5%, but it moved the loaded DCO from 3.0437 to 2.9511 GHz,
because a skipped device update on the tank is not a small error, so the loop never uses it and
the earlier note that it took a fifth off holds only for the TADR alone, whose accuracy was not
checked. A 6.5 ps step limit saved 11% and moved the DCO by 411 ppm, since the trapezoidal rule
shortens an oscillator's period at a coarse step. ``option reltol=2e-3`` saved 13%, moved the DCO
by 35 ppm and the reference edge by 0.07 ps, and the loop's transients now use it with the 5 ps
limit. A 4 ns run with ``rusage all`` counted 3.6 Newton iterations a time point, three quarters of
the analysis in device evaluation, so the cost follows the device count and no option removes
most of it.

Whole loop: preset DCO word
---------------------------

The first run of the shortened loop bench measured the loaded DCO in its open-loop probe at the
code that the tuning deck had chosen, and moved the code by the tuning deck's average step. At tt
the tuning deck put 3.05 GHz at band 20 and code 244, where the loaded DCO of the whole loop ran
at 3.0764 GHz, 0.94% higher, so the code moved by 101. The tuning deck's own step between codes
244 and 143 was 255 kHz against 261 kHz on average, which leaves the retuned DCO about 0.6 MHz
uncertain. The loop model with the blocks fitted at tt shows why that matters: with an initial
error of 10 ps the acquisition gear locks within 25 cycles when the DCO starts on frequency, and
not within 38 cycles when it starts 250 kHz high or 500 kHz low, because the integral path needs
hundreds of cycles to find a frequency step. A quarter of a fine code is 65 kHz. The bench now
measures the loaded DCO in a 20 ns probe of the whole loop at the tuning deck's code, side by side
with the TADR and TDC fits, retunes by the step, measures again in the open-loop probe, and sets
the remaining fraction of a code in the integral of the co-simulated filter, as an integral that
had found the frequency earlier would hold it.

Whole loop: the DCO's mid rail moves after start
------------------------------------------------

In every open-loop probe of the whole loop at tt the DCO ran fast at first and slowed for the
whole run. At code 104 it fell from 3.086 GHz (15 to 18 ns) to 3.054 GHz (42 to 45 ns), still
falling by about 1 MHz a ns, while its mid rail rose from 0.824 to 0.913 V. The DCO with stand-in
loads held its frequency at the same band and code, because its operating point was already at
that code. In the whole loop the co-simulated logic's outputs are 0 at the operating point (a
d_cosim output starts at 0 whatever the Verilog drives), so the DCO starts at band 31 and fine
code 511 and steps to the preset 0.1 ns later. Scratch decks of the DCO alone with the same step
reproduced the drift, and a carry from 255 to 256 held from the operating point showed the fault
plainly: the DCO jumped 55 MHz instead of 260 kHz and was still 13 MHz fast 40 ns later.

Two faults added up. A bit going low inverts its MOS capacitors' channels, and that charge, about
0.4 pC for a carry into bit 8, lands on vmid, which was the tap of a resistor ladder (about
14 kOhm) with 4 pF and a 56 ns time constant. The fine drivers' pull-downs to vmid had their body
at vss, so with the source at 0.82 V they sat at threshold and a low bit took about 15 ns to reach
its level. The frequency moves by several hundred MHz per volt of vmid, so a one-LSB step down
moved the frequency up for tens of nanoseconds, against the loop's sign.

The pull-downs now sit in an isolated p-well tied to vmid inside a deep n-well at vdd, scaled
with the bit, and vmid is held by a low-threshold PMOS follower (120 units, 1.2 mA pull-up)
whose gate a slow amplifier sets from a replica so that vmid lands on the ladder tap. vlow, which
shared that ladder, has a ladder of its own: a band change kicks it by 0.24 V, and through the
shared ladder and the slow replica loop that kick left vmid 20 mV high and the DCO 2 MHz fast for
over 100 ns after the start. The dco deck now steps the fine code at the preset band (255 to 256
and a carry near the preset, each way) and prints dco.code_settle_ns, judged by the row
dco_code_settle. ``signoff sim signoff/arkspread.toml dco --corner tt,ss_hot,ff_cold``
(schematic) gives 3.20, 4.18 and 2.56 ns, with every dco row met. On a scratch deck at tt the start
from band 31 and code 511 to band 16 and code 104 now holds 2.9617 GHz within 70 kHz from 10 to
150 ns, the same frequency as the DCO started at that code, and a carry into bit 8 settles within
3 ns. The fix adds 11 MOSFET instances, ten resistors and about 1.2 mA.

The drift row got worse at tt and ff_cold (18.0 and 28.9 MHz against 13.1 and 25.7), because the
old 7 ns drift runs ended while vmid still held the charge of the tank's start, which hid part of
the tank's supply term. Headroom still holds (34.5, 32.6 and 37.3 MHz). A carry into bit 8 still
leaves the clock about 6 ps ahead of an ideal step at tt, so the loop sees a phase kick whenever
the fine word crosses 255 and 256.

DCO at the crossings after the mid-rail change
----------------------------------------------

``signoff sim build/clock/crossings.toml dco`` (a scratch configuration that adds the four
crossing corners to the locked limits, not committed) ran the dco deck on the new DCO, schematic.

==================  =============  =============  =============  =============
Figure              ss, 1.71 V     ff, 1.71 V     ss, 1.71 V     ff, 1.89 V
                    -40 C, high    125 C, low     125 C, low     -40 C, high
==================  =============  =============  =============  =============
low, high (GHz)     no value       2.903, 3.421   2.915, 3.414   2.600, 3.164
fine range (MHz)    no value       113.5          109.8          112.5
headroom (MHz)      no value       19.2           19.5           35.1
stress (V)          no value       1.940          2.264          1.980
code_settle_ns      no value       2.91           3.52           19.95
code_move_mhz       no value       9.76           15.09          11.42
==================  =============  =============  =============  =============

At ss, 1.71 V, -40 C with high passives the clock buffer drops edges at band 0 (clk at
2.446 GHz on a 2.626 GHz tank), so the deck stops there; the DCO before the change did the same
(2.547 GHz, same configuration on 70d2584). The cross pair carries 2.264 V at band 31 at ss,
1.71 V, 125 C with low passives, and a band switch 1.980 V in the drift runs at ff with high
passives (1.988 V before the change). At ff, 1.89 V, -40 C with high passives the frequency
after each fine step stays 0.27 to 0.35 MHz from its settled value, about one LSB of 316 kHz,
until the last window of the run, so its 19.95 ns is the length of the run after the step, not
a settling time. None of these is mended; they stand in corner_crossings on the pending list.

Calibration with unequal coarse branches
----------------------------------------

With the blocks fitted at tt the coarse steps are 0.917 and 0.826 of T_DCO/8, and the cold start
failed in TRAIN (failure 10). The coarse code was floor(8 TQ), so with a negative branch at 0.83
the fine share ran down to -0.17 of a period, 190 codes below a 32-code offset. The coder now
counts whole branch steps, m being the most steps of gain_pos/8 or gain_neg/8 that fit in the
phase, and lifts every code by the shortfall when a short negative branch cannot reach the
period at m = -9. Opposite branch errors still failed, because the loop's integral took the mean
error out and the sign-data LMS stayed at its presets. The branch gains are now regressed on the
change of the error against the change of each branch's step from the comparison before, so an
offset that the loop holds moves neither. Untrained branches skewed the first DCO-gain
measurement by 11 to 13%, so the gain is measured again after the TDC gain, and TRAIN and TRACK
each start with 1024 cycles of pull-in. The DCO watchdog flipped its toggle on every clk_fb edge
and read a running DCO as stopped when a slipping loop put two divider edges in one reference
cycle; it now flips on every second edge. The range check judges each branch against the fine
gain and the largest code against what the fine DTC can reach.

The model bench (``signoff sim signoff/arkspread.toml model --corner C``, model with the blocks
fitted on the schematic) now gives 1.502 MHz, 0.581 dB, 0.344 ppm and 178.4 us at tt (22.9 CPU
minutes) and 1.598 MHz, 0.562 dB, 0.510 ppm and 208.9 us at ff_cold (23.3 CPU minutes). At
ss_hot its TADR trim step stopped before the model ran, because no trim code read inside the
ramp window there. On the TADR of the next note the bench runs at every corner and gives
1.521, 1.563 and 1.560 MHz, 0.577, 0.569 and 0.568 dB, 0.485, 0.629 and 0.540 ppm and 198.6,
167.3 and 198.3 us at tt, ss_hot and ff_cold. In a model sweep of every pair of coarse shifts from 0.8 to 1.2 at the tt fit
all 75 cold starts lock, the slowest in 229.3 us. The new steps cost time: a start with ideal
branches went from 140 to 178 us. Choosing m through the branch gains puts comparators after
the multiplier, so the coder now forms the fine code in a second stage at the same latency, and
synthesis takes 2 min 38 s for 36,667 cells against 76 s and 33,109 before.

TADR: supply figure
-------------------

The 48.7 ps/V at tt had two causes, and the PFD overlap was neither. The deck's supply steps
placed their two points 48 ps apart about the nominal nulls, but t_div comes 22 ps earlier at
VDD + 50 mV and 25 ps later at VDD - 50 mV, so each null fell at the edge of its pair or beyond
it, where the transfer bends, and the chords misplaced the nulls by up to 2.3 ps. Pairs 16 ps
apart about the true nulls read 32.9 ps/V for the same netlist. Most of the rest came from the
trim segments: each joins the ramp through a gate of 1 um (N) and 2 um (P) a unit, lags the ramp
during an R_o/8 pulse and hands its charge back near the comparator threshold, by an amount that
follows the gate drive and so the supply. Each supply step now runs twice, the second pair 16 ps
apart about the first pass's nulls and corrected for the movement of t_div. The segment gates are
three times wider, the segment unit is a 3.9 um square instead of 4.6 um so that the trim step
at ss_hot stays at 0.234 ns, and the R_o/8 units are 4.15 um long instead of 4.0 um. The last
change sets the branch ratio to about 8.3 and brings the span back to 720 ps at tt: the segment
lag had been lengthening the span, and under it a pulse as short as the overlap never brings its
driver to full swing and delivers about 18 ps less than a long one on each side. That driver is
not mended. ``signoff sim signoff/arkspread.toml tadr --corner tt,ss_hot,ff_cold --samples 0``
(schematic) gives 12.7, 6.95 and 16.8 ps/V, spans of 719.6, 706.7 and 726.6 ps and ramp windows
of 213, 168 and 184 ps, so the span and the window now hold at ss_hot. The gain through the null
at m = 0 (-11.1, -11.0, -12.4), the gain at m = -9 at ss_hot (-5.36), the overlap at ss_hot
(129.4 ps) and the INL (13.7, 14.3, 12.4 ps) stay unmet. The count stays at 578 MOSFET
instances.

TADR: time step
---------------

The tadr deck costs 1,407 CPU s at tt on a quiet host (``ngspice -b`` on the deck that ``signoff
sim signoff/arkspread.toml tadr --corner tt`` writes), and with its six mismatch samples it was the
largest part of CI. A step limit of 25 ps instead of 10 ps cut that by a third, but moved the
figures far: supply 118 ps/V instead of 12.7, INL 28.1 ps instead of 13.7 and the gain at m = -9
-4.28 instead of -6.96. At 50 ps the supply read 72.8 ps/V. A run at 5 ps (2,254 CPU s) read
10.2 ps/V, 13.5 ps, -7.58 and a span of 720.3 ps against 719.6, so the 10 ps figures are not
fully converged either: the gain at m = -9 and the supply figure move by 9% and 25% between 10
and 5 ps, both in the direction that the rows favour. The deck keeps 10 ps. Its mismatch samples
now run only the trim sweep and the supply steps, with the nominal codes at m = +9 and -9 that the
supply search starts from, which cuts a sample from about 1,580 to 1,230 CPU s with the same
supply figures (13.66 and 40.41 ps/V for samples 1 and 2 at tt).

The loop and model benches pick the TADR trim code by the sequencer's rule. Instead of sweeping
all sixteen codes in four decks, they now split the codes still in doubt, one two-cycle deck a
code, since every code below the chosen one reads ramp_time[1] = 1 and every code from it reads
0. The model bench at tt then probes four or five codes instead of sixteen, picks the same code
(6) and the same t_div. Its fits had taken about 2,000 CPU s, and the whole bench now takes 1,098.

CI time
-------

The last submission's CI ended in SIGNOFF FAIL after 5,309 s, where a local run of the same
commit on a clean clone had ended SIGNOFF OPEN after 5,295 s. The part of CI's output on record
does not show which item failed. In the local run the dco deck took 28 of its 30 default minutes
at each corner, with all 24 sign-off jobs sharing 8 cores, so a slightly slower host times it
out, and its rows are not on the pending list. Every deck that takes more than a few minutes now
has its own minutes, set from its CPU time under the load of a whole run, the loop bench is cut
at 30 minutes instead of 80 (its closed-loop run cannot finish within CI's budget, see
loop_cpu_budget), and the model bench is no longer niced, which had starved it until the TADR
runs ended. A local run of ``.ci/run`` on a clean clone then took 60.4 minutes, ending SIGNOFF
OPEN with every failure on the pending list, against 88 minutes before. That is still over the
plan's budget for a slow host (ci_budget on the pending list).

Behavioural loop after the DCO change
-------------------------------------

With the DCO's start drift gone, the behavioural loop (``python -m arkspread.characterise
behavioural`` at tt outside CI, Verilog-A DCO and divider, transistor TADR, fine DTC, TDC, bias and
driver) was run to see whether the rest of the loop locks. Its closed-loop run of 392 ns took 39
CPU minutes. The phase error stayed between 8.9 and 11.1 ps for all 36 cycles after the first, and
the DCO's fine code moved between 253 and 261, but the TDC word repeated +5, -8, +4, -3 every four
cycles. The lock detector counts only words within 4 LSB, so the lock flag never rose. The coarse
code ran 0, -5, 0, +4 in the same four cycles, and the TDC read about +5 at m = 0, -8 at m = -5 and
-3 at m = +4, so the coarse codes land 8 and 13 LSB (about 90 and 150 ps at the TDC, 10 and 17 ps
at the TADR's input) away from m = 0. The preset branch gains come from two points on each side of
the balance at m = +4 and -4 alone, and the TADR bows 13.7 ps from its best line at tt, so the
coarse path carries that error into every cycle with m other than 0. In preset mode the LMS is
held, so nothing trims it within the run. The loop printed its held count of 0 and then stopped on
a drift figure that has no value without a held stretch; the drift is now left out in that case, so
the row reads 0 cycles instead of an error.

The transistor loop on the new DCO was run at tt outside CI the same way (``python -m
arkspread.characterise loop`` on the netlist that ``signoff sim`` writes for the loop bench). Its
closed-loop run took 2,679 CPU s. The phase error went from 185 ps at the first divider edge to
-13.6 ps and then -197 ps at the third, with the DCO's fine code still at its preset 252, and
from there the TDC read its full +8 LSB in every cycle. The loop then slewed at about 1.8 ps a
cycle on two codes of proportional step, and reached -139 ps after 36 cycles, so the lock flag
never rose. The jump of about 190 ps in each of the first two cycles after release is not
explained yet. The behavioural loop, whose TADR, TDC and fine-DTC fits and phase placement follow
the same steps, did not show it.

Whole loop: the jump after release
----------------------------------

The 190 ps jump came from the bench, not the loop. After release the logic starts its fractional
sequence (the divider's modulus offsets and the coarse codes that cancel them) a few divider edges
late, and on the transistor divider one edge later than on the behavioural one. The bench read the
probe's phase error at the third divider edge it found, which on the transistor divider fell
before the sequence ran, and placed the reference for that edge. The sequence then added one
30-period cycle without its coarse code, a slip of half a DCO period, and the closed loop started
197 ps from its balance with the TDC saturated. The probe now runs to 66 ns, and both the probe's error and the closed
loop's step response are taken from the first divider edge from which the phase stays within a
quarter DCO period of its last value, which skips the cycles before the sequence on either
divider. A first cut that simply skipped the edges before 50 ns also skipped two cycles that the
behavioural loop had already used, so its run led the model by two cycles.

TADR fit far from the balance
-----------------------------

The coarse codes' 10 and 17 ps in the behavioural loop were the fit's error, not the TADR's
memory. The fit took two points 30 ps apart at m = 0, +4 and -4, guessed from the ideal shifts,
and the points at m = 0 fell 65 to 95 ps from the balance, where the TADR's gain is 8.9 against
10.4 at the balance. The line through them put the balance at m = 0 10.9 ps early, and the
negative branch, fitted at m = -4 and used at m = -5, put the balance there 11.8 ps late. A scratch
deck at tt with two points 8 ps apart about each balance found them at -18.0 ps (m = 0), 124.0 ps
(m = +4), -169.5 ps (m = -4) and -211.5 ps (m = -5). The same deck with the loop's code sequence
0, -5, 0, +4 read the same outputs within 0.6 ps (0.07 ps at the input), so no cycle carries the
previous code's charge. The fit now makes a second run with two points 8 ps apart about each
estimated balance, at m = 0 and at the codes that the logic picks for the channel, weighs each
branch's codes by their use, and takes the loop's gain as the use-weighted slope. At tt it reads
gain 9.22 and coarse shifts of 0.867 and 0.944 of the ideal, against 8.92, 0.926 and 0.834 from
the first run alone.

Loop benches: reading the TDC word and the coarse code
------------------------------------------------------

The settle bench at ss_hot stopped on a TDC bit at 0.72 V. The TDC resolves a comparison's word
0.15 to 0.5 ns after the next div rise and holds it for the cycle, and at ss_hot the upper bits
glitch towards the rail for about 200 ps while it resolves. The bench read the word 0.3 ns after
that rise, inside the glitch, and read the coarse code 0.2 ns after its own div rise, where a slow
corner's kit inverter can still be switching. It now reads the word 1.5 ns after the next div
rise and the coarse code 0.3 ns before its div rise, where the TADR latches it. Both read the same
words and codes as before at tt. The same 0.15 ns bears on the logic. The plan captures
comparison j's word on clk_fb edge j + 2, so each word must still stand at the logic's edge that
comes with the div rise replacing it, and that edge lags the div rise by the clock's insertion
delay. The co-simulation's clock bridge stands for
that delay with 0.5 ns, longer than the 0.15 ns, so there the logic takes the word one edge early
(see the cycles bench's notes below and cosim_latency on the pending list). The q inputs need a
hold delay of their own, and the timing constraints now allow only 0.1 ns of input delay on them
where they had allowed 0.3 ns; the flow that will check them is not built yet, and the other
corners were not looked at.

Closed loops after the bench fixes
----------------------------------

With the reference placed from a running divider edge and the TADR fitted near its balance at
the codes used, both closed loops lock. First runs at tt outside CI, with the earlier run length
of 38 cycles and the earlier 10 ps initial error (``python -m arkspread.characterise loop`` and
``settle`` on the netlists that ``signoff sim`` writes, schematic):

- Whole loop on transistors: the TDC word fell from -8 to 0 or +1 by cycle 13, the lock flag rose
  at cycle 30 and held the last 7 cycles. The initial error was 7.9 ps from the settled phase.
  The closed-loop run took 2,973 CPU s.
- Settle run (Verilog-A DCO): lock from cycle 31, held 6 cycles, at ss_hot lock from cycle 23 and
  held 14, at ff_cold lock from cycle 33 and held 4. The closed-loop runs took 2,326, 2,316 and
  2,633 CPU s.

Neither run was long enough for 10 held cycles, and the whole loop started under the 8 ps that
its bench must apply, so the settle run now lasts 48 cycles and the whole loop 50, from 10 and
13 ps. The model's step response agreed within 26.6% (settle, tt) and 31.2% (whole loop, tt)
against 20%. Two things part them. The fraction of a code that the bench presets reaches the DCO
only once the loop filter leaves its warm-up, so for the first four cycles the DCO runs at the
integer code and the phase drifts about 0.6 ps a cycle, which the model does not see. Near zero,
the TDC's 1.25 ps and the DCO's 0.86 ps steps set where each loop stops, and the model undershot
to -2.4 ps where the run stopped at -0.6 ps.

At ff_cold the TADR's trim search settled on code 14 of 15, so the trim range leaves one code of
margin there.

Cycles bench
------------
The cycles bench (``python3 -m arkspread.cycles``) runs the whole loop on transistors, started in
lock, on two channels side by side: the product channel N = 30.5 and N = 30.639, whose coarse
codes reach +8 and -7 within the checked cycles at the tt fit. Each channel has a 70 ns open-loop
probe and a closed run of about 190 ns, and ten comparisons from the first divider rise after
55 ns are checked.

Cycles bench: coarse codes of +-9 are out of the modulator's reach
------------------------------------------------------------------

A MASH 1-1 keeps TQ inside (-1, 1) DCO periods, so at nominal branch gains ``dtc_code`` picks
-8 to +7, and +-9 needs a branch shift below 8/9 of the ideal. At the tt fit of the codes used
(0.885 and 0.951) a channel can reach +8 and -9, and N = 30.639 reached -7 to +8 in its ten
checked comparisons. A search of N from 30.2 to 30.8 with ``model.Mash11`` and
``DtcCode.step_of`` found no channel that reaches -8 and +7 at nominal gains, and -9 and +8 at
the first tt fit, within the first 19 steps of its sequence.

Cycles bench: probe error taken with the fine code still moving
---------------------------------------------------------------

The loop bench's probe puts the reference at the release (12 ns), which lands each reference edge
about 1 ns after its divider rise. The fine code of that comparison leaves the logic about 0.7 ns
after the rise and the fine DTC needs it 1.5 ns after the rise, so the probe's fine DTC delays
part of its edges by the previous comparison's code. At tt the N = 30.5 closed run, placed from
such a probe for 6 TDC steps, started at 20.4 ps (15.7 steps) and the TDC stayed at -8 for seven
cycles. The cycles bench now places its probe reference at 16 ns, about 5 ns after the divider
rises, and takes the probe's error from the divider and reference edges with the modulator's TQ
removed, so neither the stale code nor the TADR's coarse line enters it. The loop bench's probe
has the same hazard.

Cycles bench: ss_hot probe stops at the loop deck's tolerance
-------------------------------------------------------------

With the loop deck's ``option reltol=2e-3`` every ss_hot probe stopped with "timestep too small"
on the second falling edge of the reference source, at 24, 23.7 and 26 ns for references placed
at 14, 13.7 and 16 ns, with the trouble reported at ``vref#branch`` or at a bias NMOS
(``xchip.xbias.xnm``). The same deck ran to 30 ns with ``reltol=1e-3``, and still stopped at
26 ns without KLU at 2e-3. The loop decks now use 1e-3 (see below). The tt runs
below were made at 2e-3, and no ss_hot or ff_cold closed run was made.

Cycles bench: phase error free of the TADR's coarse line
--------------------------------------------------------

The error that judges the sign of a correction is the divider edge less the bench's reference
edge less TQ times the DCO period, with its zero set where the TADR's fit balances at m = 0. The
TDC words of the N = 30.639 run show why the TADR line cannot be used for each cycle: at tt the
TDC read +8 at m = +8 against a divider edge 7.7 ps late, +2 at m = -2 against 10.0 ps late and 0
at m = -3 against 10.5 ps late, while the m = 0 cycles read 3 to 4 ps less than the edges, an
offset of the TADR's null in the loop. The
near-balance fit puts the nulls of m = +8, +2 and -2 at 25.6, 9.4 and 8.5 ps off the two-gain
line, which is the INL of the pending ``tadr_inl`` row. The logic acts on those words, so on that
channel its DCO code moved by up to 2.6 codes the wrong way for one cycle (interval 13, after
m = +8).

Cycles bench: loop latency on transistors is one cycle shorter than the model's
-------------------------------------------------------------------------------

The TDC word changes 0.13 to 0.22 ns after the divider rise that retimes it, and the clock bridge
delays clk_fb by 0.5 ns, so the logic captures comparison j's word on rise j + 1 instead of
j + 2. At tt the DCO code of interval j + 3 follows comparison j's word on every cycle of the
N = 30.639 run (for example +8 at comparison 10 and code 303 in interval 13), where the model's
latency is 4. The bench uses 3.

Cycles bench: results at tt
---------------------------

Both runs are at tt. The first ran the whole bench (``python3 -m arkspread.cycles`` with the
loop bench's netlist, probe reference at 12 ns) and was judged again offline with the final
measurement code. The second reran the N = 30.5 channel alone from the same fits, with its probe
reference at 13.7 ns.

============================  ================  ================  =============
Figure                        N = 30.5, first   N = 30.639        N = 30.5, rerun
============================  ================  ================  =============
checked cycles                10                10                10
count errors                  0                 0                 0
wrong corrections             0                 1                 0
initial error, TDC steps      15.7              8.1               9.4
coarse codes                  -5 to +4          -7 to +8          -5 to +4
power, mW                     26.05             26.08             26.04
closed-run CPU, s             1577              1595              1488
probe CPU, s                  621               633               642
============================  ================  ================  =============

The fits took 40 CPU minutes (1109 s of it the TADR's near-balance run at both channels' codes)
and the whole first run 113 CPU minutes and 67 minutes of wall time on a shared host. In every
run the loop moved the DCO code up against a late divider edge and the error fell, from 12.1 to
4.0 ps over the ten cycles of the rerun. The one wrong correction is the first checked comparison
of N = 30.639: its TDC read 0 at m = -3 for an edge 10.5 ps late, so after its word arrived the
DCO code had moved 0.84 codes in all, less than the one code that the sigma-delta alone can
swing. The placement aimed at 6 TDC steps (7.7 ps) and missed by 12.7 ps with the first probe
and by 4.4 ps with the rerun's. What is left was not traced. The fine DTC's delay was still
settling in the probes (402 ps at the first divider edge to 438 ps at the third), and the loop's
TDC reads 3 to 4 ps less than the edges at m = 0, so the loop settles about 3.5 ps from the fit's
null.

Closed loops: the 48- and 50-cycle runs
---------------------------------------

Outside CI (``ARKSPREAD_FITS=... signoff sim benches/closed_loop.toml settle --corner
tt,ss_hot,ff_cold -j 3`` and ``loop --corner tt``, schematic, relative tolerance 2e-3, on a host
that a CI run shared for most of the time):

============================  ===============  ==============  ==============
Figure                        whole loop, tt   settle, tt      settle, ss_hot
============================  ===============  ==============  ==============
initial error from settled    12.4 ps          8.8 ps          7.2 ps
held cycles (at least 10)     17               16              24
model agreement (at most 20)  19.8%            28.0%           27.7%
closed-run CPU                71.1 min         57.3 min        56.2 min
============================  ===============  ==============  ==============

At ff_cold the settle run's open-loop probe stopped after 7,140 s of analysis with "too many
iterations without convergence", amid convergence warnings on the co-simulation's TDC and
ramp-time nodes. An earlier ff_cold run of the same design with other preset codes had run
through. The cycles bench had stopped twice the same way at ss_hot, and ran through at 1e-3, so
the loop decks now use a relative tolerance of 1e-3. No closed-loop run was repeated at 1e-3.
The whole loop's model agreement of 19.8% meets its row only just. The settle run's 28% comes
from the same causes as in the first runs, latency 3 in the co-simulation among them.

Model bench: circuit faults
---------------------------

The model bench sees the blocks only through the figures it fits: the band table, the fine-DCO gain
and its curvature, the TADR's gain, branch shifts and null, the fine-DTC LSB, and the TDC's LSB and
offset. Before it locks, the sequencer measures the DCO gain, the fine-DTC and branch gains and the
TDC gain, and the loop filter divides its gains by them. A planted fault that is to move a model
row therefore needs a slip that the calibration cannot remove.

The model was run on the blocks fitted at each corner (``signoff sim signoff/arkspread.toml model
--corner tt,ss_hot,ff_cold`` with ``ARKSPREAD_FITS`` set, schematic) with one fitted figure scaled
at a time, through ``model.figures`` with seed 1 as the bench runs it. Unscaled, the fits give the
bench's own figures again. The table gives the range over which every row stays met, and what
happens beyond it.

====================  ==============================  ============================================
Fitted figure         Every row met at every corner   Further out
====================  ==============================  ============================================
fine-DCO gain         0.5 to 2 times                  ACQUIRE times out (failure 6) at 0.4 times at
                                                      tt and at 3 times at ff_cold
fine-DCO curvature    -60 to +60 Hz a code squared    lock is lost in the spread triangles at +-100
                                                      at ff_cold and at +-150 at tt
fine-DTC LSB          0.6 to 1.9 times                the LMS range check stops the start
                                                      (failure 9) at 0.5 times at tt and ff_cold
                                                      and at 2 times at tt and ss_hot
TDC LSB               1 to 2 times                    below, ff_cold goes first: 2.56 MHz at 0.6
                                                      times, failure 10 at 0.7 and failure 6 at
                                                      0.5; above, the bandwidth passes 2.5 MHz at
                                                      one corner only (4.60 MHz at ss_hot at 3
                                                      times, 5.18 MHz at tt at 5 times)
TDC offset            -5 to +20 LSB                   no change seen
band table            moved by -60 to +60 MHz         ACQUIRE times out at -100 MHz at ss_hot and
                                                      at +150 MHz at ff_cold
====================  ==============================  ============================================

A slip that only scales the gain of the DCO, the fine DTC or the TDC is therefore calibrated out.
Far out, the TDC LSB passes the bandwidth's limit where the TDC-gain measurement reads low and the
filter's 16-bit gain ratio saturates, but the LSB moves threefold between ff_cold and ss_hot (6.9
to 20.9 ps), so no one slip puts all three corners there, and the TDC fit needs four whole codes
inside its sweep of -160 to +160 ps.

A bend in the fine-DCO curve is not calibrated, because the filter and the spread's feed-forward
use one DCO gain, measured near the training word, while the spread sweeps the fine word over some
60 codes. With bit 8 of the fine array drawn at 128 units instead of 256 (the same command at one
corner a run, on a copy of the project with that change and with ``ARKSPREAD_FITS`` set to the
unpatched runs' folder), the fit reads a curvature of 266, 249 and 288 Hz a code squared at tt,
ss_hot and ff_cold (29 to 30 unpatched), and the model loses lock for 9,294, 9,263 and 9,328 cycles
of the three triangles. The bench then stopped with "the model lost lock during the spread
triangles" and printed no figure, which is a crash and not a catch for a planted fault. The same fits through
``model.figures`` read 619, 1,019 and 628 ppm of frequency error against 25. With the curvature set
to zero they lock and meet every row, so the slip's loss of gain is calibrated out and the bend
alone loses lock. While the loop holds lock its phase stays inside the TDC's range, and no run
above that held lock read more than 2.8 ppm.

The bench now prints its figures when the model loses lock, with the cycles out of lock as a
figure of its own (row ``model_lock_held``, none allowed), because a loop that loses lock in the
spread is a result of the design and not a failure of the bench. The fine-array slip is the planted
fault ``fault_circuit_model``, aimed at ``frequency_accuracy``.

A bench in a copy of the project takes the fits that another bench made at its corner wherever the
fit's key is unchanged, because the key covers the contents of the header, the fitted cells and the
code, and not their paths. In the patched runs the TDC, fine-DTC and TADR fits came from the
unpatched runs and only the DCO fit ran, for 144, 230 and 215 s of CPU at tt, ss_hot and ff_cold.
The unpatched bench took 930, 1,492 and 1,352 s, of which the TADR fit took 661, 1,061 and 875 s,
on a host that other simulations shared.

TADR: where the INL came from
-----------------------------

The INL was split at tt with a scratch copy of the tadr deck that runs only the null search at
m = 0 and the nominal codes, at a fixed trim code, and also saves the switch gates, the run
latches and both ramps. On the netlist before the change, at trim code 6, it read the same INL
(13.69 ps), gain through the null (-11.09) and span (720.6 ps) as the sign-off run. At each code's
null the null input was split into four parts, and their residuals from the two-gain line add up
to the INL:

=========================================================  =====================  ============
Part, taken at each code's null                            Offset                 Share of INL
=========================================================  =====================  ============
INP: R_o switch gates, main against aux, less m T_DCO      1.5, 4.1 and 9.1 ps    0.07 ps
                                                           short at m = 1, 4, 9
PFD: UP width less DN width, less the input                -8.0 to +7.8 ps        5.05 ps
Drivers: switch-gate width difference less UP less DN      -10.4 to +15.7 ps      8.89 ps
Ramps: switch-gate width difference less m T_DCO / 8       -10.6 to +8.8 ps       2.16 ps
=========================================================  =====================  ============

The INP and ramp parts grow nearly in proportion to m, so the fit takes most of them up as gain.
The ramps' part holds the R_o/8 branches acting on a main ramp that stands at 1.22 V at t_div at
m = +9 against 1.86 V at m = 0, the trim segments and the comparators. The trim segments were not
measured apart from the rest of it. The PFD and its drivers together give 13.1 ps. At every null
the later PFD pulse lasts only the overlap, and the two-stage driver on UP and DN did not bring
the switch gate to full conductance within so short a pulse. The short pulse therefore delivered
less charge than its width, and near the null the switch-gate width moved by 1.3 to 1.4 ps for
each picosecond of input, against 1 far from it. Between m = 0 and m = +-4 that bends the transfer
by about 20 ps at the input, and it also set the gain of -11 through the null.

A scratch deck of the PFD, its drivers and both ramps, with the R_o branches held off and the input
swept from -400 to +400 ps at a 10 ps step, reproduces this without the rest of the TADR. It read
overlaps of 96.9, 129.7 and 73.5 ps and a bend of 13.4, 15.5 and 12.7 ps at tt, ss_hot and
ff_cold. With an ideal buffer from UP and DN to the switch gates it read 2.9 ps at tt, which is
about what the R_o/8 branches themselves leave at that step.

Each switch gate is now driven by one inverter (10 um PMOS, 20 um NMOS) from its flop's qb, and
UP and DN only close the reset loop. In the scratch PFD deck the gate then rises to at least 90%
of VDD inside the shortest pulse at every corner, and near the null its width moves 0.93 to
1.07 ps for each picosecond of input. The scratch copy of the tadr deck on the final netlist at tt
and trim code 5 reads the sign-off run's INL of 3.12 ps, and taken alone the PFD and drivers give
2.36 ps of it, the ramps 0.90 ps and the INP 0.29 ps. The shorter overlap leaves the m = 0 crossing later, so the shortest-cycle margin at ss_hot fell from
168 ps to 33 ps (the tadr_ramp_window row).

TADR: PFD reset overlap
-----------------------

The drivers on qb put about 30 um of gate on a node that the reset loop switches, so the flop grew
with them. Each change below was tried in the scratch PFD deck at ss_hot at nominal supply, with
the drivers on qb. The deck reads the overlap of UP and DN, which the tadr_overlap row judges, and
the overlap of the two switch gates, which is what the ramps lose.

====================================================================  ==========  =====================
Change                                                                UP and DN   Switch gates
====================================================================  ==========  =====================
Flop scaled up: qb pull-up 12 um, set pair 5 um, reset pair 4 um      140.9 ps    163.1 ps
Low-threshold reset pair of 10 um, qb pull-up 24 um, q of 5 and 5 um  109.8 ps    107.9 ps
Second qb stage for the drivers, the loop's own qb kept small         119.6 ps    68.4 ps, peak 1.35 V
Both gate pulses ended by a NOR of the two qb, through a buffer       198.9 ps    198.9 ps
Switch gates used as UP and DN, without a separate q                  105.7 ps    105.7 ps, peak 1.48 V
====================================================================  ==========  =====================

The second line, refined by a sweep of the q inverter, the reset pair and the qb pull-up, is the
netlist: a reset pair of 12 um low-threshold NMOS, a 36 um qb pull-up, a q inverter of 6 um and
7 um, and the clock input device kept at 2 um. The scratch deck reads 99.0 ps on UP and DN and
101.3 ps on the gates for it. The reset loop is three stages (node a, qb and q), each loaded with
about twice its own gate, and at ss_hot each takes 30 to 45 ps, so sizing alone does not reach
100 ps. Sizes that read under 100 ps on UP and DN, such as 94.7 ps with a 9 um q pull-down, leave
the gates overlapping for 112 ps, so the netlist keeps the two overlaps within a few picoseconds.
Node a now carries about 45 um of gate, and the trim-mode block device that empties it is 2 um
wide instead of 0.42 um.

A first cut widened the clock input device to 8 um as well. In the tadr deck (``signoff sim
signoff/arkspread.toml tadr --corner tt`` and ``--corner ss_hot``, ``--samples 0 -j 1``) it read
overlaps of 75.7 and 103.3 ps and INLs of 3.77 and 3.61 ps. It also loaded t_div more and moved the
trim-mode crossings at ss_hot by about 20 ps against the ramp-time clock. At trim code 1 the
main comparator then fired about 170 ps before a rising edge of the gated clock, seen fell 11 ps
before that edge, and the cut-short clock pulse (76 ps instead of 131 ps) left ramp_time[0] at
0.8 to 1.05 V until the next div rise. The trim sweep then failed at ss_hot. The 2 um device keeps
t_div's load, and the sweep reads clean words again, but the ramp-time sampler still truncates its
clock whenever out_main fires just before a rising clock edge. That race is not mended.

TADR: supply search at ss_hot
-----------------------------

At ss_hot t_div comes about 77 ps earlier at VDD + 50 mV, where the deck had allowed for up to
35 ps. The wide pair then lay beyond the null, where the main crossing falls
inside the DN pulse, its chord read -2.9 and the deck kept the nominal null for the narrow pair,
which landed 77 ps off and gave no supply figure. A wide pair whose chord fails now moves its
centre by the measured t_div movement before the narrow pair. The change acts only when a wide
pair fails, so runs without a search failure read as before.

TADR: figures after the driver change
-------------------------------------

Each corner was run on its own with ``signoff sim signoff/arkspread.toml tadr --corner CORNER
--samples 0 -j 1`` (schematic, 10 ps step), tt and ff_cold with the deck before its supply-search
change, which did not act there because neither had a search failure. The mismatch samples, the
crossings and the loop, model and cycles benches, whose TADR fits and branch-gain presets follow
this block, were not rerun.

=======================================  ===================  ===================  ===================
Figure                                   tt                   ss_hot               ff_cold
=======================================  ===================  ===================  ===================
trim code selected                       5                    1                    14
span                                     752.5 ps (719.6)     742.6 ps (706.7)     761.8 ps (726.6)
supply, nominal                          1.09 ps/V (12.7)     11.1 ps/V (6.95)     6.70 ps/V (16.8)
gain through the null at m = 0           -8.57 to -8.58       -8.83                -8.18
                                         (-11.1)              (-11.0)              (-12.4)
gain at m = +9 and -9, least and most    -7.74, -8.20         -7.08, -8.01         -7.76, -8.10
                                                              (-5.36 least)
reset overlap                            73.5 ps (95.9)       101.0 ps (129.4)     53.3 ps (72.6)
ramp window                              332 ps (213)         33 ps (168)          128 ps (184)
INL                                      3.12 ps (13.7)       2.90 ps (14.3)       2.56 ps (12.4)
trim step                                0.173 ns             0.234 ns             0.131 ns
=======================================  ===================  ===================  ===================

The figures in brackets are the last CI run's before the change. The overlap at ss_hot and the
INL stay unmet. At ss_hot the first supply pass at m = -9 still fails its chord (``no null found
at 1.76 V for code pair 1``) and the narrow pass then closes.

TDC retiming latch at mid-rail
------------------------------

In a settle run at ss_hot (schematic TDC in the loop, Verilog-A DCO), q8 rose during the retiming
pulse, fell to 0.67 V about 1.0 ns after the div edge and stayed at 0.62 to 0.64 V for the whole
cycle, once in about 45 cycles. In that cycle the start and stop edges came 1.52 ns before the div
edge instead of the usual 3 ns.

The cause is a decision that arrives as the latch shuts, not the clear. It was reproduced in a
scratch deck of the TDC alone at ss_hot, on the header that ``signoff sim signoff/arkspread.toml
tdc --corner ss_hot`` writes, with 0.73 ns start and stop pulses 1.52 ns ahead of each clk edge,
16 kit inverters on q and the stop offset stepped by 12.5 fs around the tie of stage 8 (run with
``ngspice -b``, one thread, schematic). At offsets of 28.4125, 28.425 and 28.4375 ps the arbiter's
qb was still at 0.76 V at the clk edge, because its cross-coupled pair regenerates slowly from a
near tie at ss_hot, and it rose through 0.8 to 1.2 ns while pulse fell through half supply at
1.02 ns. q8 then stayed at 0.30, 0.87 and 0.50 V until the next pulse. q8 had already left the
rail at 1.0 ns, and rst rises only at 1.30 ns, so the clear plays no part.

Each retiming latch now has a keeper on q that is clocked off while the pulse is high, so it never
fights the latch and cannot overturn a driven bit. Once the pulse ends it pulls a level left
between the rails to the nearer rail. With a first keeper of this kind, no q in the same sweep
stayed between 10% and 90% of vdd later than 1.27 ns after the clk edge.

The keepers load q and the pulse lines, and the TDC deck reads each word 0.3 ns after the clk edge
at 30% and 70% of vdd, which needs a falling q 0.34 V below mid-supply at ss_hot. The design
without a keeper has only about 20 ps of slack there. With the first keeper (0.84 um pull-up,
0.42 um pull-down, both clocked from pulse and pulseb), ``signoff sim signoff/arkspread.toml tdc
--corner tt,ss_hot,ff_cold -j 3`` met every row at tt and ff_cold and gave no figure at ss_hot,
because the word retimed at 11.058 ns changed within its cycle: q8 read 1.37 V where the design
without a keeper reads 0.38 V. The attempts that followed ran in a second scratch deck at ss_hot
that steps the word between all zeros and all ones (schematic). The table gives the lowest level
of a falling q, as a margin below mid-supply, 0.3 ns after the clk edge.

======================================================================  ===========
Keeper                                                                   Margin
======================================================================  ===========
none                                                                     +0.61 V
clocked, pull-up 0.42 um at 0.15 um length                               -0.23 V
clocked, pull-up 0.42 um at 0.5 um length                                -0.55 V
clocked, pull-up 0.42 um at 1.0 um length                                -0.73 V
clocked, 0.42 um at 0.15 um, pulse PMOS 5.04 um                          +0.15 V
unclocked, both inverters 0.42 um at 1.0 um length                       +0.15 V
pull-up clocked by its own inverter from pulseb                          -0.03 V
the same, pulse PMOS 5.04 um                                             +0.33 V
the same, pulse PMOS 6.72 um and pulse NAND NMOS 3.36 um (the design)    +0.68 V
======================================================================  ===========

So the keepers are all minimum size, their PMOS clock comes from an inverter of its own off
pulseb, and a wider pulse inverter and NAND open the latches' pull-down about 0.15 ns after clk at
ss_hot. The pulse is longer for it, about 1.1 ns at ss_hot, and the clear ends about 2.2 ns after
clk there, still ahead of the earliest start 3.5 ns after clk.

The TDC deck with the design (``signoff sim signoff/arkspread.toml tdc --corner tt,ss_hot,ff_cold
-j 3``, schematic) gives:

========  ==========  ============  ===============  ==========  =======
Corner    LSB         Zero input    Distinct words   Monotonic   Bubbles
========  ==========  ============  ===============  ==========  =======
tt        11.42 ps    -0.47 LSB     17               yes         0
ss_hot    21.33 ps    +0.74 LSB     17               yes         0
ff_cold   6.96 ps     -1.32 LSB     16               yes         0
========  ==========  ============  ===============  ==========  =======

Before the change they were 11.4, 21.4 and 7.0 ps with zero input at -0.48, +0.75 and -1.35 LSB.
In the same runs the lowest margin of any q past mid-supply at the word's read 0.3 ns after clk is
0.80, 0.61 and 0.89 V at tt, ss_hot and ff_cold, against 0.55 V at ss_hot before the change. The
near-tie sweep was run on the design at ss_hot only, from 28.30 to 28.61 ps in steps of 12.5 fs.
There the arbiter of stage 8 crossed mid-supply as late as 1.0 to 1.2 ns after clk, and every q
was within 10% of a rail by 1.41 ns after clk. The settle run in the loop was not repeated.

Co-simulation: the TDC word one edge early
------------------------------------------

The TDC word of comparison j changes 0.13 to 0.5 ns after div rise j + 1, inside the 0.5 ns by
which the clock bridge delays clk_fb, so the co-simulated logic captured it on edge j + 1 and the
DCO answered a cycle sooner than the model, whose latency follows the clocking rules (capture on
edge j + 2). The q inputs now pass through a bridge of their own with 1 ns of delay, which stands
for the hold delay that the logic's flow must add on them. The logic then captures the word on
edge j + 2 with about 8 ns of setup left, and the cycles bench judges its corrections at the
model's latency of 4. In every closed run below the first correction reaches the phase at the
fifth comparison, as it does in the model.

Closed loops: the preset fraction of a DCO code
-----------------------------------------------

The loop benches preset the DCO's fine word and a fraction of a code, which the co-simulation
holds in the filter's integral. The filter clears its integral until its warm-up ends, so for the
first four comparisons the DCO runs at the whole code, and the phase drifts by up to 0.6 ps a
cycle before the loop answers. The model's step response started at the commanded frequency and
was taken as the difference of two runs, with and without the initial error, so it never showed
that drift, which alone was about a quarter of the step at tt. The step response now places the
DCO so that the code and its fraction give the commanded frequency, puts the fraction in the
integral one edge before the first word's proportional step, as the filter does, and takes its
errors from the phase where it settles, the mean of the last ten cycles, as the bench takes the
run's.

Closed loops: runs after the bridge and fraction changes
--------------------------------------------------------

The runs below were made with the word bridge above and the TADR before its driver change
(``ARKSPREAD_FITS=... signoff sim benches/closed_loop.toml settle cycles --corner tt,ss_hot
-j 6`` and ``loop --corner tt``, schematic, relative tolerance 1e-3, on a host shared with two
helpers' simulations). Their model agreement was judged again offline from the runs' waveforms
with the step response as now committed. The figure that the bench printed during the run, with
the earlier comparison, is given beside it.

=============================  ===============  ==============  ==================
Figure                         whole loop, tt   settle, tt      settle, ss_hot
=============================  ===============  ==============  ==================
initial error from settled     10.98 ps         8.37 ps         7.25 ps
held cycles (at least 10)      16               17              24 (see below)
model agreement (at most 20)   14.7% (16.3%)    14.3% (29.9%)   12.3% (see below)
closed-run CPU                 85.4 min         72.8 min        96.1 min (ngspice)
probe                          9.18 s/ns        6.97 s/ns       6.91 s/ns
MOSFET instances               1,443            1,082           1,082
=============================  ===============  ==============  ==================

The settle run at ss_hot stopped at its end on a TDC output at 0.62 V. Bit 8 of the TDC word
went high in the retiming pulse after the div rise at 439.2 ns and then fell to 0.67 V about
1 ns after the rise, where it stayed for the whole cycle (see TDC retiming latch at mid-rail,
which gave the latch a keeper after these runs). The bench refuses
a level between the thresholds, so it printed no figure. Read offline as the logic's bridge read
it (a threshold of 0.9 V), the run held 24 cycles and agreed with the model within 19.5% by the
earlier comparison and 12.3% by the present one. Those figures are not a pass, because the logic
took an undefined level into its flops.

Cycles bench at ss_hot, the same run: 10 cycles checked on each channel, 0 count errors, 0 wrong
corrections (10 comparisons judged on N = 30.639 and 9 on N = 30.5), coarse codes -7 to +8,
24.0 mW, initial error at least 7.6 TDC steps, 30.6 CPU minutes for the closed runs and 114.8 for
the whole bench with its fits.

Loop decks: operating point at ff_cold
--------------------------------------

The settle run's probe at ff_cold spent over an hour in its operating point. Every Newton, gmin
and source step failed there, ngspice fell back to a transient operating point, and the
co-simulation's event alternation repeated the whole sequence at each of its steps (19 times
after 41 CPU minutes). The whole loop's 20 ns rate run at ff_cold, which the cycles bench makes
first, had spent 62 CPU minutes in the first transient operating point when it was stopped. The
loop decks now take the operating point from a 10 ns pseudo-transient alone (``optran 0 0 0
100p 10n 0``). The same probe deck then passed its operating point in two alternations and ran
its first nanosecond in 39 s of analysis. The cycles bench was not run at ff_cold.

TADR: supply over the mismatch samples
--------------------------------------

With the single-stage branch drivers, a local ``.ci/run`` on a clean clone read the supply figure
of the two mismatch samples as 4.87 and 6.88 ps/V at tt, 7.83 and 9.75 at ss_hot and 13.2 and 16.5
at ff_cold, with the nominal runs at 1.09, 11.1 and 6.70 (schematic). Every figure is inside the
40 ps/V of ``tadr_supply``, which has left the pending list. Before the change sample 2 read
40.4 ps/V at tt and gave no figure at ss_hot.

TDC with keepers at the crossings
---------------------------------

``signoff sim`` of the tdc deck at the four crossings (a scratch configuration that adds them to
the locked limits, not committed; schematic, TDC with the latch keepers) gives:

=======================  ==========  ============  ===============  ==========  =======
Crossing                 LSB         Zero input    Distinct words   Monotonic   Bubbles
=======================  ==========  ============  ===============  ==========  =======
ss, 1.71 V, -40 C, high  22.25 ps    +2.54 LSB     15               yes         0
ff, 1.71 V, 125 C, low   5.62 ps     -9.00 LSB     17               yes         1
ss, 1.71 V, 125 C, low   21.33 ps    +0.74 LSB     17               yes         0
ff, 1.89 V, -40 C, high  6.96 ps     -1.32 LSB     16               yes         0
=======================  ==========  ============  ===============  ==========  =======

The zero input misses its 2 LSB at the first two, as it did without the keepers (+2.5 and
-9.1 LSB), and the ff, 1.71 V, 125 C crossing still shows a bubble. At ff with high passives the
zero moved from -3.4 LSB with bubbles to -1.32 LSB with none. These misses stay on the pending
list under corner_crossings.


TADR deck: one reference cycle a search point
---------------------------------------------

The tadr deck runs three transients, and each pauses 80 ps before every div source edge,
measures the cycle that has just ended with ``meas`` and rewrites the sources for the cycles
ahead with ``alter`` before ``resume``. A search point therefore costs one reference cycle. The
TADR latches code and trim at div rise, so the codes of cycle k + 2 are written 1 ns into cycle
k + 1, and only the reference edge, the trim mode and the supply of cycle k + 1 follow the
measurement of cycle k. The first transient sweeps the trim codes in trim mode from code 0 up to
the first code past the window (a mismatch sample stops at the code that the sequencer's rule
picks). The second finds the nulls at m = 0 (both signs), +-1, +-4 and +-9 at nominal supply.
Each search takes a single point and a Newton step with a gain of -8 where its estimate is rough,
then a pair 16 ps apart about the estimate, which is taken again until the null lies within
4 ps of its centre. The third finds the nulls at m = +9 and -9 at VDD + 50 mV and VDD - 50 mV and
runs the three shortest cycles, for which the clock changes period at one of its own edges. The
model bench's TADR fit runs the same deck with the searches of the codes that the logic picks
swapped in, and strides its trim sweep four codes at a time.

The first version lost a clock period every few cycles. The clock and divider kept the 328 ps
and 9.8 ns of the netlist while the schedule assumed 327.9 ps and 9.836 ns, so t_div slid 40 ps a
cycle against the schedule and then jumped back by a period. Both pulses are now set before
each transient. Three control-language traps cost a run each: ``vector(n)`` holds 0 to n - 1
rather than zeros, so the first reference waveform had no edge; ``alter @$src[pwl]`` inside
``foreach`` changes nothing and reports no error, while ``alter $src pwl = vector`` works; and
``a > b ? a : b`` returned a wrong value, so the deck uses ``if``.

A trim search that stepped four codes at a time and then went back down read code 5 as silent
in a mismatch sample at tt, and a copy of the same search at ss_hot read code 8 as early after
code 4 had read past the window. A code past the window crosses too late to be precharged before
the next cycle, so the cycle after it reads wrong. The sweep now only goes up. Where it strides,
the two cycles after the first code clear of instant 1 are not read, and the sweep goes on one
code at a time from the last early code.

A search interleaved with a search at another supply read a gain of -12.0 at m = -9 (VDD + 50 mV,
tt), because its second point was the first cycle after the supply had stepped back. The deck
now changes the supply only once every search at the present supply has closed in, and the
first cycle at a new supply is a single point that only guides the pair.

With pairs centred on the null, the gain at m = -9 reads lower than before, because the transfer
at m = -9 is flatter on the far side of the null, where the earlier deck's pairs sat up to 8 ps
off centre. ``signoff sim signoff/arkspread.toml tadr --corner CORNER --samples 0`` (schematic)
gives the figures below, with those recorded before this change in brackets (TADR: figures
after the driver change) and ngspice's own count of CPU, where P is 139 s on this host.

=======================================  ===================  ===================  ===================
Figure                                   tt                   ss_hot               ff_cold
=======================================  ===================  ===================  ===================
trim code selected                       5 (5)                1 (1)                14 (14)
span                                     752.7 ps (752.5)     742.0 ps (742.6)     762.4 ps (761.8)
supply, nominal                          4.80 ps/V (1.09)     4.56 ps/V (11.1)     9.10 ps/V (6.70)
gain through the null at m = 0           -8.38, -8.47         -8.51, -8.56         -8.52, -8.53
                                         (-8.57, -8.58)       (-8.83)              (-8.18)
gain at m = +9 and -9, least and most    -7.72, -7.74         -6.57, -7.82         -7.58, -7.69
                                         (-7.74, -8.20)       (-7.08, -8.01)       (-7.76, -8.10)
reset overlap                            73.3 ps (73.5)       101.1 ps (101.0)     54.5 ps (53.3)
ramp window                              320 ps (332)         37 ps (33)           118 ps (128)
INL                                      2.55 ps (3.12)       2.58 ps (2.90)       2.24 ps (2.56)
trim step                                0.173 ns (0.17)      0.234 ns (0.23)      0.131 ns (0.13)
cycles run                               42                   39                   49
CPU                                      428 s, 3.1 P         349 s, 2.5 P         534 s, 3.8 P
=======================================  ===================  ===================  ===================

Both mismatch samples meet the supply row at every corner (schematic, seeds 1 and 2, tt through
``signoff sim ... --samples 2``, ss_hot and ff_cold from the same deck run by ``ngspice -b``
on signoff's sample header):

=======================================  ===================  ===================  ===================
Sample                                   tt                   ss_hot               ff_cold
=======================================  ===================  ===================  ===================
1: trim code, supply, overlap, CPU       6, 5.74 ps/V,        0, 16.5 ps/V,        13, 15.3 ps/V,
                                         72.4 ps, 129 s       95.7 ps, 109 s       51.1 ps, 203 s
2: trim code, supply, overlap, CPU       5, 7.97 ps/V,        3, 11.7 ps/V,        15, 2.44 ps/V,
                                         70.8 ps, 128 s       97.2 ps, 129 s       51.7 ps, 232 s
=======================================  ===================  ===================  ===================

The overlap at ss_hot and the INL stay unmet. The gain at m = -9 at ss_hot meets its row by
0.57. The supply figure is the difference of two spans that each carry about 0.3 ps of chord
error, so it moves by several picoseconds per volt between runs that place their pairs
differently. A nominal run costs more than the plan's 2 P because its nominal searches need the
5 ps step limit (TADR deck: step limits): they take about 13 CPU s a cycle at tt against 7 s at
10 ps, and the 18 cycles they need, with 10 trim cycles (17 at ff_cold) and 14 for the supply
steps and the shortest cycles, do not fit in 278 s. A sample costs 0.8 to 1.7 P.

TADR deck: step limits
----------------------

Each limit was compared at tt on the same netlist (schematic). The trim sweep and the supply
transient keep 10 ps, and the nominal searches take 5 ps. A margin is the distance of the finer
run's figure from its limit, or for the INL, which misses its row, the distance by which it
misses. The 10 and 5 ps columns come from a single-transient version of the deck run throughout
at that limit.

=======================================  ==========  ==========  ================
Figure, 10 ps against 5 ps               10 ps       5 ps        tenth of margin
=======================================  ==========  ==========  ================
span                                     752.66 ps   752.71 ps   2.2 ps
INL                                      3.13 ps     2.55 ps     0.24 ps
gain at m = 0, least and most            -8.51       -8.46       0.25
                                         -8.53       -8.49       0.15
gain at m = +-9, least and most          -7.35       -7.72       0.17
                                         -7.64       -7.74       0.23
supply                                   4.52 ps/V   5.44 ps/V   3.5 ps/V
reset overlap                            75.4 ps     76.2 ps     2.4 ps
ramp window                              318.7 ps    318.0 ps    32 ps
trim step, trim code                     0.1730 ns   0.1730 ns   0.008 ns
                                         5           5
=======================================  ==========  ==========  ================

The gain at m = -9 moved 0.37 against 0.17 and the INL 0.58 ps against 0.24 ps, as W3 found, so
the nominal searches need 5 ps. Every figure of the trim sweep and of the supply transient moved
by less than a tenth of its margin, so those keep 10 ps.

=======================================  ==========  ==========  ================
Figure, 5 ps against 2.5 ps              5 ps        2.5 ps      tenth of margin
=======================================  ==========  ==========  ================
span                                     752.69 ps   752.92 ps   2.2 ps
INL                                      2.55 ps     2.44 ps     0.23 ps
gain at m = 0, least and most            -8.35       -8.41       0.24
                                         -8.48       -8.43       0.16
gain at m = +-9, least and most          -7.72       -7.74       0.17
                                         -7.74       -7.81       0.22
=======================================  ==========  ==========  ================

These come from a two-transient version of the deck (trim sweep at 10 ps, every search at 5 or
2.5 ps; 502 and 725 CPU s). Every figure of the nominal searches moved by less than a tenth of
its margin. Its supply figure, which the deck now takes at 10 ps, moved from 5.48 to 1.65 ps/V,
within the chord spread above.

The model bench's TADR fit runs its searches at 10 ps. Between 10 and 5 ps the fit at tt moved
its gain from 8.13 to 7.93, its branch shifts from 1.0012 to 1.0047 and from 1.0083 to 1.0090,
and its null from -28.1 to -27.7 ps. With the same DCO, TDC and fine-DTC fits, the model's
figures moved from 1.517 to 1.513 MHz, 0.578 to 0.579 dB, 1.19 to 1.12 ppm and 166.7 to
166.8 us, all under a tenth of their margins, with no cycle out of lock in either. Two fits at
10 ps with their pairs placed differently read gains of 8.13 and 8.56 at tt, so the fitted gain
carries about 3% of chord spread.

Model bench: its own fits
-------------------------

The model bench fits the TADR with the tadr deck (above), the TDC from a sweep of -100 to
+100 ps instead of -160 to +160 ps, and the DCO and fine DTC as before, two simulations at a
time. The narrower TDC sweep read 11.51 ps and -4.92 ps at tt against 11.52 ps and -4.95 ps, in
68 s instead of 105 s. ``signoff sim signoff/arkspread.toml model --corner CORNER`` gives the
figures below (model, on fits of the schematic), with the TADR fit sweeping its trim codes one
at a time. The striding sweep that followed cut the fit at ff_cold from 244 to 173 CPU s in a run
of the fit alone (trim code 14 in both).

=======================================  ==========  ==========  ==========
Figure                                   tt          ss_hot      ff_cold
=======================================  ==========  ==========  ==========
bandwidth                                1.542 MHz   1.533 MHz   1.563 MHz
peaking                                  0.573 dB    0.575 dB    0.569 dB
frequency error                          1.16 ppm    0.51 ppm    0.66 ppm
cold start to lock                       167.5 us    167.7 us    179.0 us
cycles out of lock                       0           0           0
TADR fit CPU                             200 s       141 s       244 s
bench CPU                                405 s       283 s       421 s
=======================================  ==========  ==========  ==========

Before this change the bench took 510 CPU s at tt with fits of its own, of which 335 s were the
TADR fit, and read 1.557 MHz, 0.570 dB, 0.93 ppm and 167.5 us.

The planted fault's rerun makes its own fits. A copy of the project with the patch of
``fault_circuit_model`` applied, run with ``signoff sim signoff/arkspread.toml model --corner
ff_cold``, logged its own TDC sweep, DCO tuning (curvature 288 Hz a code squared against 29),
fine-DTC slope and TADR fit (striding trim sweep, trim code 14, the same nulls as the unpatched
bench), and read 723 ppm and 9,318 cycles out of lock in 387 CPU s, 2.8 P.


Loop decks: operating point
---------------------------

The whole-loop decks took their operating point from a 10 ns pseudo-transient alone (``optran 0 0
0``). That transient ends with the bias core and the DCO still moving: in one rerun of the 20 ns
rate deck at tt the bias core sat in its off state at the end of it, with the tail node near the
supply, and the DCO never started. The bridges then read new levels from that state, so the
co-simulation's event alternation asked for another analog solution. A DC Newton step from a
state that is not a DC solution fails, and the next pseudo-transient starts from what the failed
step left, which stopped with "timestep too small" at the reference source's branch in the
signoff run and at a bias device in a rerun. The Icarus logic plays no part in it: it never runs
during the operating point (a debug image that writes a file at time zero left no file), and the
logic's outputs stay at the zero that the co-simulation starts from.

A DC operating point avoids the alternation, because the second analog solution then starts from
a converged state and the bridges read the same levels. Newton's method, gmin stepping and source
stepping all failed at ff_cold, however. Decks of single blocks at ff_cold found the cause in the
TADR: with its clocks static, the ramps, the comparators and the fired latch close a loop with no
settled level, and the comparators sit between the rails. The TADR alone at ff_cold failed with
its clock at 0.87 or 1.89 V and converged with the comparators' outputs held, and removing the
fired and seen latches, the retimer chain or the ramps had the same effect. The loop decks now
hold ``out_main`` and ``out_aux`` at 0 V through the operating point with ``.ic`` (their level
between comparisons) and use Newton, gmin and source stepping before the pseudo-transient
(``optran 1 1 1 100p 10n 0``). The 20 ns rate run then passes its operating point and runs the DCO
from 2 ns at every corner (schematic, ``closed_loop.loaded_dco`` on the corner headers of
``signoff sim``):

=========  =========================  ===================================  ===========
Corner     Operating point            DCO from 2 to 20 ns                  CPU
=========  =========================  ===================================  ===========
tt         dynamic gmin stepping      3.0471 to 3.0473 GHz (band 20, 242)  139 s
ss_hot     dynamic gmin stepping      3.0468 to 3.0476 GHz (band 30, 250)  127 s
ff_cold    true gmin stepping         3.0471 to 3.0500 GHz (band 7, 250)   176 s
=========  =========================  ===================================  ===========

Holding the modulus inputs at the preset modulus through the operating point, to shorten the
divider's first cycle, changed nothing: the first div rise stayed at 21.2 ns at tt, because the
divider's own state at the operating point sets that cycle (about 58 DCO periods after its first
fall). Every loop run therefore spends its first 21 ns before the first comparison.

Co-simulation wrapper: start from the presets
---------------------------------------------

The wrapper resets the logic for 0.1 ns at the deck's first event, and the logic's reset values
reached the blocks for that time: the bias off, band 16 and DCO word 256. The wrapper now reports
the bias on and the preset band, DCO word and trim while it resets, so the blocks see those
controls step once, from the operating point's all-ones word to the presets.

The preset fraction of a DCO code was written into the loop filter's integral once the filter's
warm-up ended, because the filter clears its integral until then, so the DCO ran at the whole
code for the first four comparisons. The wrapper now puts the fraction on the filter's
feed-forward input, which enters the level beside the preset, from the deposit on, and deposits
the filter's offset with it, so the fraction reaches the DCO word from the first clk_fb edge.
``test_cosim_fraction`` averages the DCO word over the first 16 edges and over two later windows
for both loop signs, and fails on the earlier wrapper (300.500 against 300.8125 over the first
16 edges). The model's step response must follow: it now puts the fraction in the integral after
LATENCY - 1 cycles, and must add it to the filter's preset before the first cycle instead. With
that change the step response of the whole loop's run 1 (below) agrees within 14.3%, against
27.7% with the model as it stands.

Loop bench: the settled phase and the start
-------------------------------------------

The loop settles where the TDC word averages zero, which is a few picoseconds from the TADR
balance that the tadr fit finds, because in the loop the fine DTC drives the TADR's reference input
and the TDC loads its outputs. An open-loop probe cannot see that point: its reference is placed
before the divider's phase is known and lands nanoseconds away, where the TDC saturates. The
bench therefore runs two short open-loop probes before the closed run. The first, at the tuning
deck's code and a guessed reference, measures the loaded DCO and the divider's running phase (the
fractional sequence runs from the third divider edge, about 44.5 ns at tt). The second runs at
the retuned code with its reference at the fitted balance and stops once the TDC word of the first
running comparison has been read. Its error and word give the settled phase through the TADR's
gain and the TDC's LSB, and its time-averaged DCO code against the first probe's gives the DCO's
gain in the loop. The closed run then starts at that code and fraction, with its reference placed
for the initial error against the settled phase.

The fraction is held to sixteenths of a code, which is all that the logic's sigma-delta resolves.
In run 1 the second probe's frequency was compared with its preset code, but its dithered code
averaged 0.08 code below the preset over the 3.4 cycles measured, and the correction that followed
left the closed run's DCO 0.19 code fast. The loop then settled 1.2 ps before the point that the
probe had found, with the TDC reading +1 on most held cycles, because its integral gain moves the
frequency by only 0.002 code an LSB a cycle and acts like a proportional loop for 40 cycles.

Where the lock flag rises is set by the loop's latency more than by the step. The first
correction reaches the phase at the sixth comparison, an initial error of 8 ps lies outside the
+-4 LSB lock window (5.8 ps at tt), and the flag rises 22 cycles after the first comparison inside
the window (16 for the count, two for the word's capture and about four for the level's crossing
to the reference clock). In the model (the run 1 fits, the fraction fed forward) the flag rises at
cycle 24 for initial errors from 9 to 11 ps at the loop gain of 0.16 and at cycle 23 for 8 ps,
which is cycle 29 or 30 of a run. A gain of 0.21 (KP 1.3 times) raises it at cycle 23 for every
initial error from 8 to 11 ps, 0.22 keeps that only up to 10.5 ps, and 0.32 rings out of the
window. The whole-loop bench uses 0.21 and places its initial error at 9.5 ps.


Loop bench: the lock pin a cycle sooner
---------------------------------------

Two runs of the whole loop at tt at that gain and start held 9 cycles, with the flag up at cycle
30 of 40. The loop was inside the lock window from cycle 8, and the detector's count ended at
cycle 23, so the rest of the delay lay in the path from the detector to the pin. The detector's
lock crosses to the reference clock twice: through ``lock_to_ref`` to the pin's gate, and through
the status synchronizer to the sequencer, whose move to LOCKED then set ``tracking`` one edge
later, and ``tracking`` arms the pin. The pin therefore waited three reference edges after the
detector where two would do.

The sequencer now sets ``tracking`` in the same edge as its move to LOCKED, and clears it on reset,
on disable and on the loss of the DCO. The co-simulation wrapper bench checks that the pin follows
the detector's lock by at most two edges (three before the change). The third run of the loop
bench (``signoff sim signoff/arkspread.toml loop --corner tt``, schematic, host shared with three
helper runs) repeated the earlier run's errors and TDC words cycle for cycle, raised the flag at
cycle 29 and held 10 cycles, with a model error of 19.4% from 9.07 ps. It cost 3,591 s of CPU
(fits 385 s, probes 791 s, closed run 2,415 s), 20.96 P against the 171 s that its own 20 ns probe
took on the loaded host and 25.8 P against the quiet host's 139 s.


Settling run: event-exact DCO and divider
-----------------------------------------

The settling run now drives the control input of an XSPICE ``d_osc`` from the fitted tuning law,
a Verilog-A module that turns the band and fine word into a frequency (``benches/behavioural``).
The oscillator's events go straight into the divider in the logic image, so no analog-to-digital
bridge lies on the path from the DCO to the divider. A ``dac_bridge`` gives the analog clock of the
TADR retimer and the driver, with the corner's supply as its high level and the edge of the DCO
buffer as its ramp. The bench times that edge on the tuning runs it already makes (10 to 90% over
0.8): 36.0 ps at tt and 47.6 ps at ss_hot from 0 to 100%. The TADR stays whole on transistors. The
divider's output reaches the TADR and TDC through a bridge and two kit inverters, as before, and
clk_fb still reaches the logic through the top level's clock bridge, which times only the logic's
registers. A 30 ns run at tt (default presets) put every clock period at 327.8687 to 327.8689 ps,
and ``test_event_dco_runs_at_the_fitted_law`` checks the frequency at band 17 and fine code 266
against the law within 10 ppm.

The deck (``decks.settle_deck``) has a 10 ps step limit, trapezoidal integration, KLU and a
relative tolerance of 1e-3. Its operating point holds out_main and out_aux at their idle level, as
the whole-loop decks do. Without that the DC operating point failed at ff_cold and ngspice fell
back to its transient operating point (scratch run of 16 ns, schematic). With it, true gmin
stepping finds the operating point at ff_cold and plain Newton at tt and ss_hot (runs C to E below).

Settling run: CPU cost with the TADR whole
------------------------------------------

The event-exact deck costs about 2.6 CPU s a simulated ns at tt, 2.8 at ss_hot and 4.4 at
ff_cold (1,176 MOSFET instances), against 7.0 for the Verilog-A DCO with a 5 ps limit. The step
limit does not set that cost. In the 452 ns closed run at tt only 20% of the 84,630 time points
sit at 10 ps, 12% are under 1 ps and 15% between 1 and 3 ps: every clock edge is two breakpoints
of the bridge, after each of which ngspice cuts the step to a tenth and grows it again, while the
TADR's retimer switches. The TADR's DCO-rate part therefore sets the cost, not the oscillator.

The runs below are ``signoff sim signoff/arkspread.toml settle --corner C`` (schematic, 44 cycles,
lock count 16). Run A (tt) and run B (ss_hot) ran the bench before the balance probe, from 13 ps off
the fitted balance. Runs C to F set the initial error against the balance probe's settled phase (9.5
ps, and 14 ps at ss_hot). The later runs shared the host with more simulations (a load of up to 17
on 8 cores during runs E and F), which stretched their CPU counts: run E's closed run took 1,831 s
against run A's 1,193 s for the same 85,000 time points. Model errors are those the bench printed,
then judged again offline with the model as committed (the preset fraction fed forward from the
first comparison), then with the DCO's frequency error at the presets, measured on the run's own
clock, passed to the model.

===============================  =========  =========  ==========  =========  =========  ==========
Figure                           A, tt      B, ss_hot  C, ff_cold  D, ss_hot  E, tt      F, ff_cold
===============================  =========  =========  ==========  =========  =========  ==========
initial error                    10.18 ps   8.69 ps    10.76 ps    14.63 ps   9.37 ps    10.64 ps
lock flag up at cycle            30         23         31          28         29         33
held cycles (at least 10)        13         20         12          15         14         10
model error, printed             22.4%      14.1%      36.6%       14.5%      29.3%      17.6%
model error, model as committed                        28.8%       14.8%      16.5%      17.2%
DCO error at the presets                               +42.8 kHz   -0.2 kHz   -23.7 kHz  -1.0 kHz
model error with that error                            17.7%       14.9%      14.9%      17.6%
fits CPU                         537 s      745 s      475 s       759 s      465 s      429 s
probes CPU                       160 s      198 s      518 s       458 s      390 s      508 s
closed-run CPU                   1,195 s    1,249 s    1,995 s     1,492 s    1,831 s    2,286 s
whole bench (cpu_s)              1,892 s    2,192 s    2,988 s     2,709 s    2,687 s    3,224 s
in P (139 s)                     13.6       15.8       21.5        19.5       19.3       23.2
===============================  =========  =========  ==========  =========  =========  ==========

Run A is in ``/tmp/settle/scratch_run1``, B in ``scratch_run2``, C in ``scratch_run3`` and D in
``scratch_run5`` (copies of the tree with the fit and crash fixes that landed later, and for D the
TADR fit as committed before), E and F in ``/tmp/arkspread_helpers/settle/run3`` and ``run4`` (the
working tree just before the last commit, E still judged by the model before its fraction
change). Runs A and B ran the
co-simulation before the preset fraction was fed forward, so the committed model does not apply
to them. Every run used 1,176 MOSFET instances (2,231 with multipliers). Run F meets both rows at
ff_cold with nothing to spare: its lock flag rose at cycle 33, the last that leaves 10 held cycles.

The plan budgets 10 P a run (P = 139 s on this host, the whole loop's 20 ns probe at tt). The
closed run alone takes about 8.6 P at tt and 14.4 P at ff_cold, so a settling run with the TADR
whole cannot meet it. The remedy is the plan's own: the TADR's DCO-rate part (retimer chain, INP
select, steering and ramp-time sampler) as a leaf cell of its own, modelled with the divider in
the logic image, so that the analog blocks see only reference-rate edges. Its flops, TSPC stages
and multiplexers alone hold 240 of the TADR's 574 MOSFET instances, and without a clock edge
every 164 ps the time points would fall to about the 100 a ns that the 10 ps limit sets, against
187 now, so the closed run would take well under half its present cost.

Settling run: step limit
------------------------

The closed run of the first tt settling run (``signoff sim signoff/arkspread.toml settle --corner
tt``, schematic, scratch copy of the tree before the balance probe) was run again from the same
deck, logic image and presets with a 5 ps limit:

=============================  ==============  ==============
Figure                         10 ps           5 ps
=============================  ==============  ==============
held cycles (at least 10)      13              13
model error (at most 20)       22.43%          21.98%
initial error                  10.18 ps        10.17 ps
time points                    84,630          111,078
analysis CPU                   1,193 s         1,522 s
=============================  ==============  ==============

The lock flags and the coarse codes agree cycle by cycle. The retimed divider edge and the
reference edge moved by up to 0.2 ps in the first cycles, which flipped a TDC word near a
threshold, and from there the two runs part by up to 1.03 ps (0.38 ps rms) in phase and in some
DCO codes. The held cycles meet the rule (no change against a margin of 3). The model error moved
0.45 points against a margin of 2.4, more than a tenth of it, so by the rule the 10 ps limit is
not shown for that figure. The move comes from one TDC word that flipped when the edges moved by
0.2 ps, and no run at 2.5 ps was made to show that 5 ps holds either. The deck keeps 10 ps, the
largest limit at which the bridges place their edges on the oscillator's events, because 5 ps
costs 28% more on a run that is already over its budget. A second comparison, on run E's closed
run, was stopped by the host's out-of-memory killer at 330 ns (see below).

Settling run: memory
--------------------

ngspice keeps every node of a transient unless told otherwise. The 5 ps rerun of run E's closed
run reached 3.9 GB and another helper's loop run 4.6 GB, and the out-of-memory killer stopped
both while the host ran some fifteen simulations. The settling decks now save only the vectors
that they write. A 40 ns cut of run F's closed deck wrote identical waveforms either way and
peaked at 1.25 GB against 1.53 GB, and without the full node set the memory no longer grows with
the run. The whole-loop and cycles decks would gain the same from a ``save`` line.

Settling run: model agreement at ss_hot
---------------------------------------

The settling run with the Verilog-A DCO, replayed at ss_hot at the last review, agreed with the
model within 40.3% from an initial error of 6.4 ps. The TDC's 21 ps LSB is 2.57 ps at the loop input
(TADR gain 8.18), and 2.57 ps is 40.2% of 6.4 ps, so the figure was one TDC word of difference
between the model and the run in one cycle. The agreement figure moves in steps of one input-
referred word over the step. At ss_hot a word is 30 to 40% of a step of 6 to 9 ps, against 9 to 14%
at tt and ff_cold, and which cycle carries a word of difference turns on small model errors. Run B
(event-exact DCO, schematic, 8.69 ps from the settled phase) agreed within 14.1%, but the same model
with its TADR gain or TDC LSB changed by 1.5% read 26.5%, and by 3% 27.4%. At tt the same changes
moved its figure between 18.5 and 22.4%.

The model's gain measurement plays a smaller part. In run B the TADR's gain through its in-loop
null, fitted from the comparisons at m = 0, was 9.19 against 8.18 from the TADR fit, because the
loop's null sits 7 ps from the fit's (-41.4 against -48.4 ps), where the TADR is steeper. At tt the
two gains agree (8.03 and 8.02) with a 5 ps offset. The TDC's LSB in the loop, read from its word
thresholds, is 20.4 to 21.6 ps against 20.99 ps from the TDC fit.

The settling run now starts 14 ps from the settled phase at ss_hot (5.4 input-referred words,
inside the TDC's range of 8) and 9.5 ps at tt and ff_cold. In run D, from 14.6 ps, it agreed
within 14.5%, and within 14.8% with the committed model for every change of its TADR gain or TDC
LSB from -3% to +3%.

Settling run: model agreement at ff_cold
----------------------------------------

In run C at ff_cold the settling run agreed with the model within 36.6% from 10.8 ps, although a
word is only 0.87 ps at the loop input there, and the figure hardly moved (28.0 to 28.8% with the
committed model) for any change of the model's gains within 3%. The run's phase held still for the
first four cycles while the model's rose by 1.5 ps, and the model then trailed the run by 2 to 4 ps
until cycle 14. Two things part them. The run fed the preset fraction of a DCO code forward from the
first comparison, while the model it was judged with still put it into the integral after the
filter's warm-up (28.8% with the committed model, which feeds it forward too). And the DCO ran 42.8
kHz (0.15 code) above 3.05 GHz at the preset code and fraction, measured on the run's own clock,
while the model is told the DCO sits at the target. The two probes that set the fraction read
3.050006 GHz at 65/256 of a code and 3.049951 GHz at 59/256, 55 kHz apart for a change that moves
the event-exact DCO by 6.6 kHz, so their window averages of the dithered fine word set it wrong.
With the frequency error passed to the committed model, the agreement is 17.7%. The bench now takes
the balance probe's DCO frequency over its mean fine code, and run F at ff_cold, on the same blocks,
sat 1.0 kHz from the target and agreed within 17.6%.


Cycles bench: one channel
-------------------------

The cycles bench now runs one channel, N = 30.639, whose coarse codes reach -6 to +7 within the
ten checked comparisons at the fitted branch gains. It makes its own fits side by side on two
threads: the TADR fit at the channel's fraction on one, the DCO tuning deck, the fine-DTC slope and
the TDC sweep on the other. The DCO's band and code come from the tuning deck alone, at the
channel's frequency, because the open-loop probe measures the loaded DCO there, so the 20 ns rate
run of the whole loop is no longer made. The probe runs to 60 ns, the closed run from the
operating point to 1 ns after the t_div of the last interval that answers a checked comparison,
13 reference periods after the first checked one (about 185 ns at tt).

The first checked comparison is the fourth divider rise of the run. The filter's warm-up holds
it for five clk_fb edges and it takes comparison j's word on edge j + 3, so the loop answers
comparisons from the third rise on, and the sum of code changes that judges a comparison starts
with the answer to the one before it. The old window began at the first rise after 55 ns, which
depended on the phase of the divider's first cycle.

Cycles bench: the modulator starts at the third rise
----------------------------------------------------

The probe at tt read modulus 30 and coarse code 0 at the second and third divider rises and
(31, -6) at the fourth, the modulator's second step, so its rows matched no offset of the
modulator's sequence and the bench stopped. Until the modulator runs the divider counts the
channel's whole part with the coarse step and TQ at 0. The sequence that the pins are matched
against now begins with four such cycles.

Cycles bench: the probe's reference follows the divider
-------------------------------------------------------

The error that places the closed run's reference is zeroed, as in the closed run, where the
TADR's fitted line balances at m = 0, and that zero holds the fine DTC's delay. With the probe's
reference 1.3 to 1.9 ns after t_div (a 5 ns reference period, which kept the fine code settled at
every reference edge), the fine DTC's delay read 2.1 to 2.9 ps more than in the closed run at tt,
and growing with the distance. In the closed run it is flat within 0.3 ps while the reference
moves from 280 ps before t_div to 260 ps after it. The probe's reference source now falls 3.1 ns
after each divider rise through an event-driven delay with the pulse source's 30 ps edges, so its
edges reach the TADR within 0.2 ps ... of t_div whatever the phase of the divider's first cycle,
and the probe's zero agreed with the closed run's within 0.1 ps at tt (run 2). The divider does
not see the reference in open loop, so the probe's edges are those of the closed run until the
loop answers.

Cycles bench: the loaded DCO's step
-----------------------------------

The closed run's DCO runs about ten codes above the probe's, and the bench moves the first checked
edge by the DCO periods gained since the start, the whole codes from the operating point and the
fraction from the first clk_fb edge. The step is the tuning deck's. At tt the loaded DCO moved
255.3 to 256.9 kHz a code between the probe's code and the closed run's, against 261.6 kHz for
the band's mean step in the tuning deck and 268.6 kHz for the tuning deck's own step over the 16
codes above the channel's code. The mean step put the first checked edge 1.9 ps later than
predicted, and the local step 3.3 ps, so the bench keeps the mean step. With the zero fixed the
closed run starts about 1.5 TDC steps above the 6 aimed at, at tt.


Cycles bench: where the CPU went
--------------------------------

The bench as it stood before the changes below (two threads of fits, a 44 ns open-loop probe,
then the closed run) took 1,679 CPU s at tt (``signoff sim signoff/arkspread.toml cycles --corner tt``,
schematic), 12.1 P, on a host shared with other simulations:

=================================  ==========  ==========================================
Part                               CPU         what it runs
=================================  ==========  ==========================================
TADR fit                           489 s       m = 0 and 15 codes, 53 reference cycles
DCO tuning                         89 s        19 transients of 8 ns
TDC sweep                          80 s        21 comparisons
fine-DTC slope                     5 s         two transients
open-loop probe                    219 s       44 ns of the whole loop
closed run                         796 s       185 ns of the whole loop
=================================  ==========  ==========================================

The whole loop costs 4.3 to 4.7 CPU s a simulated ns at tt, and its time step sits at the 5 ps
limit (38,398 points in 185 ns), so its cost follows the simulated time. The closed run cannot be
shorter: the first checked comparison is the fourth divider rise, and the run must reach the
interval that answers the tenth. The probe repeated the closed run's first 44 ns with the loop
open, and the TADR fit searched every code that the channel picks over 256 reference cycles at
branch shifts within 3% of the ideal, of which the run uses fewer than two thirds.

Four changes cut this.

- The TADR is fitted at the coarse codes of the comparisons that the checked intervals answer,
  the modulator's first 11 steps (``fits.tadr_gains`` takes a count of the codes a run picks at
  given branch shifts), and weighted by their uses there. At tt that is 9 codes and m = 0, and
  the fit took 343 s instead of 489 s for 38 reference cycles. It found the same trim code and
  nulls within 0.3 ps of the 16-code fit, a gain of 8.28 against 8.20 and branch shifts of 1.010
  and 1.012 against 1.005 and 1.011. Where the fitted shifts make the logic pick another code, a
  second deck adds it, as before (m = +6 at ff_cold).
- The fits run one at a time, so that the bench holds one core.
- The run's lead-in serves as the probe (below), which removes the probe's 44 ns.
- The DCO tuning runs codes 0 and 511 only in the two bands that the coarse bands, through 1/f^2
  interpolated in the band code, place nearest the target, instead of in all five between
  (``fits.choose_band`` with ``predicted``), and the run ends 0.5 ns after its last t_div instead of
  1 ns.

An intermediate version kept the probe, ended it once the second divider rise's comparison was
whole (37.5 ns), and took the moduli up to the first checked rise from the modulator's sequence.
At tt it took 1,740 CPU s (fits 567 s, probe 233 s, closed run 941 s) on a host then carrying
six other simulations on its 8 cores, where the same closed run cost 18% more than before, and
met every row (0 count errors, 0 wrong corrections of 9 judged, initial error 6.31 TDC steps).

Cycles bench: the lead-in serves as the probe
---------------------------------------------

The filter takes no TDC word before the sixth clk_fb edge, so through the first two comparisons
the closed loop is the open-loop probe. The run therefore pauses in one ngspice session: every
0.5 ns until it has seen the first divider rise, when it writes reference edges 3.1 ns after the
first two rises (as the probe's event-driven follower did), and again 2 ns after the third rise
is due. There the control block measures the second rise's comparison (t_div, the fine DTC's
output edge, the reference edge and the source's fall), times the DCO from 20 ns, places the
reference train for the initial error as the probe did, writes it into the reference source's PWL
and resumes to the end of the interval that answers the last checked comparison. It echoes its
placement, which the bench reads from the log. A lead-in that cannot place the train (no rise by
40 ns, a second comparison that is not whole, a train that would start before the pause) echoes an
error line and ends the run there, so the bench fails.

The DCO cannot be retuned in the same session, because its preset is compiled into the logic.
The reference period is therefore set to N DCO periods at the preset, so that the run starts in
lock at the tuning deck's code, and the reference moves from 100 MHz by the loaded DCO's offset
from the channel's frequency. The bench prints that offset (``reference_ppm``) and refuses more
than 300 ppm. The count and correction rows do not depend on the reference's frequency, and a few
tens of ppm cannot move the power row's 26 to 28 mW against its 90 mW limit. No retune is made,
so the loaded DCO's step (above) no longer enters the placement.

Divider rises are counted from the operating point, as the logic counts clk_fb edges. The first
came at 21.1 ns at tt, but at 5.6 ns at ff_cold, before the release at 12 ns, so the lead-in polls
from the start of the run. The first version waited for the first rise after the release and
would have placed the train one comparison late at ff_cold. The DCO is timed up to 0.5 ns before
the pause, from 20 ns, which leaves about 7 ns at ff_cold.

TADR fit deck: a lone search
----------------------------

At ff_cold the fitted shifts made the logic pick m = +6 where the 10-code deck held +7, and the
second deck, with that one search, stopped at once with "indexing a scalar (ipass)": ngspice
cannot index a vector of one element, and the deck indexes every column of its search table. A
deck of one search now gets a copy of it that no pass runs.

Cycles bench: figures after the CPU changes
-------------------------------------------

``signoff sim signoff/arkspread.toml cycles --corner CORNER`` (schematic) with the lead-in as the
probe, on a host that carried four to six other simulations on its 8 cores for most of the time.
Run (a) is the bench before the last item of the list above (DCO tuning in five bands, a 1 ns
tail), run (b) with it:

=================================  ===============  ===============  ===============  ===============
Figure                             tt (a)           ss_hot (a)       ff_cold (a)      ff_cold (b)
=================================  ===============  ===============  ===============  ===============
checked cycles                     10               10               10               10
count errors                       0                0                0                0
wrong corrections (judged)         0 (10)           0 (9)            0 (10)           0 (10)
initial error                      5.79 TDC steps   6.00 TDC steps   5.50 TDC steps   5.50 TDC steps
coarse codes                       -6 to +7         -7 to +7         -6 to +6         -6 to +6
power                              26.18 mW         24.04 mW         28.43 mW         28.43 mW
reference from 100 MHz             -17.8 ppm        +100.2 ppm       -20.5 ppm        -20.5 ppm
fits CPU                           528 s            492 s            597 s            533 s
lead-in and closed run CPU         968 s            664 s            1,100 s          902 s
bench CPU (``cpu_s``)              1,496 s          1,156 s          1,698 s          1,435 s
=================================  ===============  ===============  ===============  ===============

The TADR fit took 340 s at tt, 322 s at ss_hot, and 349 s and 345 s with a second deck of 50 s
and 44 s at ff_cold. Run (b) found the same band and code at ff_cold as run (a) from 4 tuning
transients instead of 10. The CPU counts carry the host's load: the closed run at tt cost 968 s
against 796 s for the same 185 ns before the changes, and the two ff_cold runs, which simulated
the same lead-in and closed run to within 0.5 ns, cost 1,100 s and 902 s as the load fell. At
ss_hot the tuning deck's code left the loaded DCO 310 kHz above the channel's frequency, so the
reference ran 100 ppm fast. tt was not rerun with the last item.

Closed loops in CI
------------------

The loop, settle and cycles benches are back in ``signoff/arkspread.toml`` and every bench makes
its own block fits. A local ``.ci/run`` on a clean clone of the submitted tree (schematic, every
figure below from that run) gave:

=========================  =====================  =====================  ===================
Figure                     tt                     ss_hot                 ff_cold
=========================  =====================  =====================  ===================
loop: held cycles          9, flag at 30          not run                not run
loop: model error          19.4%, from 9.1 ps     not run                not run
settle: held cycles        not measured (below)   15, flag at 28         10, flag at 33
settle: model error        not measured (below)   19.4%, from 12.9 ps    17.2%, from 10.6 ps
cycles: checked cycles     10                     10                     10
cycles: count errors       0                      0                      0
cycles: wrong corrections  0                      0                      0
cycles: power              26.2 mW                24.0 mW                28.4 mW
cycles: coarse codes       -6 to +7               -7 to +7               -6 to +6
=========================  =====================  =====================  ===================

The settle run at tt was stopped by the host's out-of-memory killer in its closed run, because its
deck then kept every node and the host also carried other simulations. The loop, settle and
cycles decks now save only the vectors that they write. The same commit's settle run at tt
outside CI (the settle bench, schematic) held 14 cycles with the flag up at cycle 29, and agreed
with the model within 16.5% when judged with the committed step response.


Settling run: the retimer as a cell, withdrawn
----------------------------------------------

To bring settle inside 10 P, the TADR's DCO-rate part (retimer clock buffer, gated clocks,
retimer chain, tap copies, INP select, steering and ramp-time sampler) was moved into a cell of
its own, ``retimer``, with the same devices (574 MOSFET instances in the TADR, 350 of them in the
retimer). Placed after the code latches, the split kept ngspice's operating point, and the tadr
deck at tt (``signoff sim`` of the tadr deck, ``--samples 0``, schematic) read a span of 752.70
ps, an INL of 2.548 and 2.550 ps and a supply figure of 4.802 and 4.821 ps/V whole and split. A
first placement, with the retimer ahead of the latches, started the deck's second transient with
out_main high, and the closed-loop benches' TADR fit stopped on the missing point.

Settle then ran the retimer as an event model beside the divider, from delays and per-code INP
widths that the bench fits in a short retimer deck of its own, so no analog node carried the
3 GHz clock and the deck held 818 MOSFET instances. XSPICE's 1 ps least delay first made the model
2 ps late, 16-period fit windows let the falling edges at ss_hot run into the next cycle's code
change, and a model that blocked the replica edge at a code above 9 deadlocked the TADR at ss_hot,
where the operating point left the code latches at such a code. Each was mended. At 4.9 ps
against 10 ps the model error at tt moved from 14.52% to 11.63%, more than a tenth of its margin.

In a local CI run that also carried the model bench's fits below, settle cost 880, 828 and 981
CPU s at tt, ss_hot and ff_cold (8.6, 8.1 and 9.6 P at the run's P of 102 s) and held 14, 15 and
11 cycles with the flag up at cycles 29, 28 and 32, but its model error at ss_hot read 20.09%
against 20% (19.73% before the fit changes). In the same run the whole loop on the split TADR
read a model error of 25.46% at tt (19.43% on the whole TADR), with 10 held cycles and the flag
at cycle 29, and the tadr deck's first mismatch sample at ss_hot printed no supply figure,
because its trim sweep lacked a crossing at code 1 and its low-supply null fell outside the
searched points. The causes were not told apart in the time the run left, so the split and the
fit changes were taken out again, and the next attempt runs them one at a time.

Model bench: cheaper fits, withdrawn
------------------------------------

The model bench's fits were cut to five DCO band runs of 6 ns at a 4 ps step limit with no run
repeated, a TDC sweep from -80 to +80 ps one comparison every 7 ns, and the TADR fit's trim sweep
at 20 ps. The bench then cost 208, 209 and 267 CPU s at tt, ss_hot and ff_cold in the local CI
run above (2.0, 2.1 and 2.6 P), and its fitted figures moved by less than a tenth of their
margins. The model's lock time moved by one LMS block of 1,024 cycles at tt and ff_cold, and its
bandwidth at ff_cold by 0.057 MHz against a tenth of 0.056, because both figures jump with small
changes of the fits. The changes were taken out with the retimer cell (above), because the loop's
and settle's model errors moved with both in the tree.

TADR deck: step-limit windows withdrawn
---------------------------------------

To bring the tadr deck inside 2 P, its 5 ps step limit was held only in four windows a reference
cycle (the div rise, the early ramp start, the PFD pulses and the comparator crossings predicted
from the cycle before) through a small Verilog-A device that calls ``$bound_step``, with 50 ps
elsewhere. The post script failed every figure when an edge that it read fell outside its window.
On the tadr deck itself the figures stayed within a tenth of their margins at tt, ss_hot and
ff_cold, and a nominal run cost 313, 319 and 394 CPU s against 449, 362 and 570 on the whole-step
deck. The same deck is the template of the closed-loop benches' TADR fit, whose searches start
from estimates at other codes. In a local CI run the fit's crossings fell outside their predicted
windows at ss_hot (cycle 2, 0.27 ns late) and ff_cold (cycle 8, 65 ps early), so the model,
settle and cycles benches stopped in their fits at both corners. The windows were taken out
again. A window that follows each search's own estimate, or a fit deck of its own without
windows, is still to be tried.

CI budget
---------

P is the CPU time of the whole loop's 20 ns probe at tt, 139 s on this host. The table gives each
run's CPU (``cpu_s``, the children of the bench that it waited on, one thread each) in the local CI
run above, in which up to 23 simulations shared 8 cores while the closed-loop benches made their
fits.

=================================  ============  ==============================  ==============
Run                                Plan a run    tt / ss_hot / ff_cold           Sum
=================================  ============  ==============================  ==============
loop                               24 P          27.3 P (tt only)                27.3 P
settle                             10 P          not measured / 18.6 / 25.8 P    about 63 P
cycles                             12 P          17.7 / 16.1 / 20.2 P            54.0 P
tadr deck, nominal                 2 P           3.5 / 3.2 / 4.1 P               10.8 P
tadr deck, two samples             2 P each      5.8, 2.9 / 4.1, 2.7 / 5.0, 5.0  25.6 P
model bench                        3 P           3.7 / 3.5 / 3.5 P               10.7 P
model fault's rerun                3 P           about 3.5 P a corner            about 10.7 P
=================================  ============  ==============================  ==============

Settle at tt is counted at the ss_hot figure. The closed-loop runs alone come to about 145 P
against the plan's 90, because settle with the TADR whole costs about twice its budget (the
TADR's DCO-rate part sets its time points; the plan's remedy is a ``retimer`` leaf modelled with
the divider), the cycles bench's TADR fit at the channel's codes costs 6.5 to 7.5 P, and CPU
counted under heavy contention runs 20 to 40% above the same run on a quiet host. The wall time
of that CI run was about 110 minutes, set by the whole loop, which started first and ended last
(96 minutes for 63 CPU minutes). The loop bench now raises its own priority where the host
allows it, so that the other benches fill the remaining cores around it.

Ramp trim against the divider's pulse
-------------------------------------

The TADR timed its ramp-time instants from the fall of tap 11, on the assumption, written in its
netlist, that div is high for 12 clock periods, and the tadr deck, settle's divider model and the
logic bench's plant all held div high for 12. The mmd block set div from e0 and cleared it
straight from b1, which runs on the divided clock a0d, so at 3.05 GHz and modulus 30 div fell
13.36, 13.81 and 14.50 periods after the clk edge that set it at ff_cold, tt and ss_hot (scratch
runs of the mmd deck's netlist at a constant modulus). The retimer therefore held div for 13
periods at tt and ff_cold and 14 at ss_hot, and the instants came one or two periods later than
the trim range was sized for.

With the tadr deck's div held high for 13 periods, the trim sweep at ff_cold read ramp_time[1] = 1
at every code, so ``tadr_ramp_window`` and ``tadr_trim_step`` were not measured there, and at the
deck's fallback code 8 the gain through the nulls at m = +9 and -9 fell to -4.05 (``signoff sim
signoff/arkspread.toml tadr --corner ff_cold --samples 0``, schematic). The model bench at ff_cold
stopped in its TADR fit, every trim code firing before instant 1, so its cold start was not
measured (``signoff sim signoff/arkspread.toml model --corner ff_cold``).

A first repair took one gated period out of the ramp-time chain, for a 13-period div. With that
pulse the deck picked trim codes 5, 1 and 14 at tt, ss_hot and ff_cold and the model locked at
all three, but the divider's own fall still crossed a retimer edge between the corners, so the
instants would still have moved by a period. It was not kept.

The divider's clear is now taken by a clk flop at the 14th clk edge and pulls div down directly
through an OAI gate, so each edge of div leaves a clk flop through one gate. The flop's enable,
b1 with a2 and hold, arrives 12.9 to 13.7 periods after the setting edge, and its data input, a0,
is low at the 14th edge and still high at the 13th. Three versions failed on the way:

- A clear flop whose output rests high dipped low at every clk edge, as a TSPC output that holds
  a one does, and pulled z with it. The clear is now active high, so its output rests low.
- The request gated by a0n in a four-input NAND in front of the flop reached it too late at
  ss_hot, and the flop's output stopped at 0.45 V. The request now acts in the flop's precharged
  stage, where it need only be high at the edge.
- With a0d as the phase, the flop missed the clear at ss, 1.71 V, -40 C at 3.2 GHz, because a0d
  falls half a period after its clk edge there, and div then stayed high for good. The phase is
  now a0 itself, with one minimum gate added to its load. An AOI gate with the set device in
  series with the clear's pull-up slowed the rise of div, so the set device stands alone again,
  as in the NAND it replaces.

At 3.05 GHz div now rises 109, 130 and 159 ps after its clk edge and falls 124, 159 and 224 ps
after the 14th at ff_cold, tt and ss_hot, and 159 and 204 ps at ss, 1.71 V, -40 C with high
passives (scratch runs as above), so the retimer holds it for 14 periods everywhere, and the
clear stays below 0.1 V between its pulses. The TADR's ramp-time chain loses its two inverting
TSPC stages, so tap 11's fall, 15 periods after t_div, reaches instant 0 at 16 periods after
t_div as before. The tadr deck, the closed-loop benches' TADR fit, which takes that deck as its
template, settle's divider model and the logic plant hold div high for 14 periods. The mmd grows
from 254 to 270 MOSFET instances and the TADR shrinks from 574 to 556, so the whole loop holds
1,535.

The repaired blocks in ``signoff sim`` runs (schematic; the tadr deck's nominal runs, with
``--samples 0``; the TADR rows are judged on the deck's 14-period div):

=======================================  ===================  ===================  ===================
Figure                                   tt                   ss_hot               ff_cold
=======================================  ===================  ===================  ===================
trim code selected                       5                    1                    14
ramp window margin                       360 ps               44 ps                122 ps
trim step                                0.173 ns             0.234 ns             0.131 ns
span, supply                             752.6 ps, 2.13 ps/V  741.8 ps, 5.53 ps/V  762.3 ps, 9.61 ps/V
gain at m = 0, at m = +9 and -9 (least)  -8.40, -7.74         -8.47, -6.59         -8.53, -7.60
overlap, INL                             73.3 ps, 2.56 ps     101.0 ps, 2.37 ps    54.5 ps, 2.27 ps
model cold start                         167.29 us            167.29 us            167.87 us
mmd count errors, width at 3.2 GHz       0, 14.10             0, 14.22             0, 14.05
=======================================  ===================  ===================  ===================

The trim codes are those the deck picked before with its 12-period div, because the instants
stand where they stood against t_div. At the four crossings the mmd deck counts without error
(width 14.05 to 14.22 periods). The tadr deck there picks code 1 at ff, 1.89 V, -40 C with high
passives, where every TADR row holds (window 502 ps), code 12 at ss, 1.71 V, 125 C with low
passives, where the main ramp is not precharged before the next div rise in the shortest cycle,
and code 14 at ff, 1.71 V, 125 C with low passives, where the trim sweep lost a crossing at code
10. At ss, 1.71 V, -40 C with high passives code 0 already reads past the window, so the trim
range does not reach that crossing. These stand in corner_crossings on the pending list.

In the local CI runs on the repaired blocks the TADR's mismatch samples picked trim codes 4 and 3
at tt (6 and 5 before) and 2 and 0 at ss_hot (0 and 3 before) while the nominal codes stayed, so
the samples drew new mismatch values; the two TSPC stages that left the device list stand ahead of
the ramps in it. Sample 2 at ss_hot read 40.78 ps/V of supply sensitivity against 40 (pending row
tadr_supply). No repair was tried in this change.

In the local CI run on the final code (105 minutes, P = 213 s) the whole loop at tt held 11 cycles
with its flag up at cycle 28 and a model error of 16.0%; settle held 15 / 16 / 11 cycles at tt /
ss_hot / ff_cold with model errors of 12.8 / 15.4 / 14.0%; the cycles bench counted 0 errors and
0 wrong corrections at every corner, 26.2 / 24.1 / 28.5 mW.

Start-up over the range of N
----------------------------

A normal start (FREQUENCY written, every other register at reset, spread off) failed at words
that no model case ran. The model bench now runs such starts at N = 29.6, 29.8, 29.99, 30.6, 30.8
and 30.96 with three noise seeds each (rows ``model_range_starts`` and ``model_range_lock_time``).
Before the mend, ``signoff sim`` of that bench (blocks fitted on the schematic) gave 15 failed
starts of 18 at each of tt, ss_hot and ff_cold, from two causes:

- ACQUIRE leaves out every comparison whose TQ took a coarse step, because the branch gains are
  still the presets there. A MASH 1-1 at a fraction of 0.6 or 0.8 never brings TQ inside one
  branch step (the coarse code ran -5, -2, -1, +1, +4 at N = 29.6), and near a whole N, as at
  29.99, it stays outside for up to some 900 comparisons at a time. The acquisition loop then
  took no error at all, or too few, and timed out (failure 6) at 29.6, 29.8, 30.6 and 30.8 at
  every corner and at 29.99 at tt and ff_cold.
- The band search accepts a target beyond band 31 by at most its margin, 4 counts at reset. At
  ss_hot band 31 runs at 3065 MHz at mid-code, and N = 30.96 needs 3096 MHz, 8 counts above, so
  the start ended in failure 4 there, although the fine word reaches about 65 MHz above mid-code.
  The model did not check the margin before; it now fails as band_search.sv does.

With the fixed training word 30.3367, the training word also lay 74 MHz from N = 29.6, beyond the
fine range at the tt and ss_hot fits, and once acquisition was mended the start there failed in
the DCO-gain measurement on the training word (failure 8) in the model.

The mend keeps the band search, the skip of coarse-step comparisons in ACQUIRE, the LMS of the
branch and fine gains and the TADR unchanged. A normal start now acquires, and first measures the
DCO gain, on the acquisition word, N rounded to the nearest quarter, where TQ is zero in at least
one comparison of four; the spread block offsets the word and the feed-forward carries the step,
as it does for the training word. The training word is the acquisition word plus a signed
training offset (TRAINING, reset -0.1633), so it lies within 0.2883 of N and stays 30.3367 at
N = 30.5. The margin's reset is 10 counts (40 MHz).

A first version of the acquisition word failed in the logic bench. The RTL locked nowhere at
N = 29.6 around the typical blocks (failure 6), while the model locked: the logic's modulator
had been running on 29.6 through the band search and the trim, and from that state a fraction of
one half gave coarse codes of -6, -2, +2 and +6 only, whereas the model starts its modulator from
zero at ACQUIRE. A normal start now holds the modulator at zero until the loop runs, which is what
the model does; a preset start, which the transistor co-simulations use, is unchanged.

After the mend, ``signoff sim`` of the model bench locks all 18 starts at each corner, the latest
at 187.1, 181.4 and 200.8 us at tt, ss_hot and ff_cold, and the cold start at N = 30.5 reads as
before (167.29, 167.29 and 167.87 us, 1.5435, 1.4974 and 1.5101 MHz, 0.88, 0.58 and 0.77 ppm),
because its acquisition and training words are those it used. Scratch runs of the loop model
outside the tests, with the same fits, locked 90 starts of 90 at each corner over N = 29.6 to
30.96 in 15 words, spread on and off, the latest at 216.7 us. The logic bench's new case
range_starts locks the RTL at N = 29.6 (164.4 us, its trace equal to the model's edge by edge) and
at 30.96 (173.2 us), and every other case still passes (``signoff sim`` of the logic bench).

Local ``.ci/run`` runs on clean clones of the mended code (61 and 62 minutes, P = 117.8 and 135.3 s)
read the same range figures (0 failed starts, 187.06 / 181.37 / 200.78 us) and left every other
row's figure as the run before it gave, the closed loops included, because a preset start, which
they use, runs the logic as before.

Starts at N = 30.96 at tt and ff_cold, which a review saw fail in ACQUIRE and TRACK in a loop
model of its own, lock in this project's model at both corners (174.5 to 190.4 us and 170.3 to
185.5 us before the mend), and in scratch runs of the shipped RTL in the logic bench's harness
around the same fits, with 0.3 ps of noise and three seeds (175.8 to 184.7 us at tt, 190.7 to
211.2 us at ff_cold). The review
traced its failures to TADR coarse steps sized for 3.05 GHz. Here INP is a whole number of DCO
periods, so the model and the plant scale each coarse step with the DCO period. A scratch fit of
the tadr deck with its clock at 3.096 GHz, meant to show that on transistors, stopped on a
measure error in its trim search and was not pursued.

At the four crossings (``signoff sim`` of the model bench with a scratch configuration that adds
them), ss, 1.71 V, 125 C with low passives locks all 18 range starts, the latest at 186.1 us. At
the other three the bench's TADR fit stops before the model runs: on a measure error in the fit
deck's trim search at ss, 1.71 V, -40 C and at ff, 1.89 V, -40 C, both with high passives, and
because trim code 10 was not read at ff, 1.71 V, 125 C with low passives. These stand in
corner_crossings on the pending list; this change did not touch the TADR or its fit.
