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

At m = +9 and -9 the first cut reads a full-scale span of -4 ps instead of about 738 ps, and its
gain through zero residual is about -1 instead of -8. The kit-flop PFD overlaps UP and DN for
about 287 ps at tt, which discharges both ramps through R_o/8 as well as R_o for about 2.3 ns of
ramp time, and INP has already used up to 2.95 ns. Both comparators then fire inside the overlap.
This is the second review's case S4, and it is not fixed in this cut. A shorter PFD reset or a
longer ramp within the precharge window is needed, and both are recorded in the pending list.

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
