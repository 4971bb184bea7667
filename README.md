# arkspread

arkspread is a spread-spectrum fractional-N digital PLL in SKY130 at 1.8 V that makes the
3.05 GHz forwarded clock of a die-to-die link from a 100 MHz reference, with a phase-error
monitor. Its phase detector is a time-amplifying dual-ramp DTC (TADR): two MIM ramps, discharged
through res_high_po branches, share their output discharge, so the ramp time constant and the
comparator delay cancel, and the residual phase error reaches the TDC amplified eight times.

```
ref_clk ─► fine_dtc ─► ref_d ──────────────┐
                                           ▼
dco ─► clk ─┬─► mmd ─► div ─► tadr (retimer, PFD, INP, main and aux ramps) ─► out_main, out_aux ─► tdc ─► q[15:0]
   ▲        ├─► driver ─► clk_out (0.4 pF)                                                      │
   │        └─► tadr retimer                                                                    ▼
   └── band[4:0], fine[8:0] ◄── logic: sequencer, band search, LMS, PI filter, MASH 1-1, spread, lock, monitor
                                 └─► modulus[5:0] to mmd, coarse, sign, trim and trim_mode to tadr, code[8:0] to fine_dtc
```

## Results

Every figure below is from `signoff sim` of one bench (schematic) or from the loop model, and
names its run. No block is drawn yet.

| Row | Limit | tt / ss_hot / ff_cold | Source, run |
|---|---|---|---|
| DCO lowest frequency | at most 2.96 GHz | 2.759 / 2.618 / 2.907 GHz | schematic, `dco` deck in a local CI run |
| DCO highest frequency | at least 3.096 GHz | 3.287 / 3.133 / 3.458 GHz | schematic, `dco` deck in a local CI run |
| DCO band overlap | at least 30% | 89.7 / 87.3 / 92.0% | schematic, `dco` deck in a local CI run |
| DCO largest band step | at most 18 MHz at tt, 20 MHz elsewhere | 16.1 / 16.5 / 16.0 MHz | schematic, `dco` deck in a local CI run |
| DCO fine range | at least 50 MHz | 109.8 / 90.3 / 134.3 MHz | schematic, `dco` deck in a local CI run |
| DCO drift, band and code held | counted twice in the headroom | 18.0 / 9.0 / 28.9 MHz | schematic, `dco` deck in a local CI run |
| DCO fine headroom | at least 0 | 34.5 / 32.6 / 37.3 MHz | schematic, `dco` deck in a local CI run |
| DCO device stress | at most 1.98 V | 1.756 / 1.748 / 1.887 V | schematic, `dco` deck in a local CI run |
| DCO settling after a fine-code step | at most 10 ns | 3.20 / 4.18 / 2.56 ns | schematic, `dco` deck in a local CI run |
| Forwarded-clock duty at 0.4 pF | 45 to 55% | 52.4 / 50.0 / 53.1% | schematic, `driver` deck in a local CI run |
| Bias current after a supply ramp | -40% to +60% | -30.8% to +52.6% over the three corners | schematic, `bias` deck in a local CI run |
| TDC LSB, zero input | zero within 2 LSB | 11.4 ps, -0.48 / 21.4 ps, +0.75 / 7.0 ps, -1.35 LSB | schematic, `tdc` deck in a local CI run |
| Fine-DTC range, LSB | at least 55 ps, at most 0.5 ps | met at the three corners (LSB 0.293 ps at tt) | schematic, `fine_dtc` deck in a local CI run |
| Divider count errors | 0 | 0 / 0 / 0 | schematic, `mmd` deck in a local CI run |
| TADR span, supply, gain at m = 0 | 700.8 to 774.6 ps, 40 ps/V, -6 to -10 | 752.6 / 741.8 / 762.3 ps, 2.13 / 5.53 / 9.61 ps/V (nominal runs; mismatch samples 4.00 to 40.78 ps/V, 40.78 at ss_hot sample 2 unmet), -8.40 / -8.47 / -8.53 | schematic, `tadr` deck in a local CI run |
| TADR overlap, ramp window, INL, trim step | 100 ps, 0, 0.15 ps, 0.25 ns | 73.3 / 101.0 / 54.5 ps, 360 / 44 / 122 ps, 2.56 / 2.37 / 2.27 ps, 0.17 / 0.23 / 0.13 ns | schematic, `tadr` deck in a local CI run |
| Logic bench failures | 0 | 0 (19 cases) | RTL around the model, `logic` bench |
| Monitor mean, rms error | 1 LSB, 15% | 0.057 LSB, 5.0% | RTL around the model, `logic` bench |
| Stopped reference to lol | at most 1 us | 0.079 us | RTL around the model, `logic` bench |
| Unknown outputs after reset | 0 | 0 | RTL, `reset` bench |
| Bandwidth, peaking, frequency accuracy, cold start | 1 to 2.5 MHz, 1.5 dB, 25 ppm, 250 us | 1.543 / 1.497 / 1.510 MHz, 0.573 / 0.582 / 0.579 dB, 0.88 / 0.58 / 0.77 ppm, 167.3 / 167.3 / 167.9 us | model, `model` bench in a local CI run |
| Normal starts over the range of N: failed, latest lock | 0, 250 us | 0 of 18 at every corner, 187.1 / 181.4 / 200.8 us | model, `model` bench in a local CI run |
| Whole loop on transistors, lock held | at least 10 cycles | 11 at tt, flag up at cycle 28 | schematic, `loop` bench in a local CI run (tt) |
| Settling run, lock held | at least 10 cycles | 15 / 16 / 11 | event-driven DCO and divider, the rest schematic, `settle` bench in a local CI run |
| Model against the loop runs | at most 20% | 16.0% (whole loop, tt); 12.8% / 15.4% / 14.0% (settle) | model and schematic, `loop` and `settle` benches in a local CI run |
| Ten cycles in lock: cycles, count errors, wrong corrections, power | 10, 0, 0, 90 mW | 10, 0, 0 at every corner, 26.2 / 24.1 / 28.5 mW, N = 30.639 | schematic, `cycles` bench in a local CI run |

The model bench fits the DCO, TADR, TDC and fine DTC at its corner and runs the cold start with
band search, trim, gain measurements and LMS. Every bench makes its own block fits, and no bench
reads another's results.

The closed-loop benches (`loop`, `settle` and `cycles`) run in CI at every corner that their rows
name. The whole loop holds 1,535 MOSFET instances and locks at tt from 9.1 ps off its settled
phase, with its flag up at cycle 28 of 40, so it holds 11 cycles (local CI run). The settling run
drives an XSPICE oscillator from the DCO's fitted tuning law, with the divider in the logic's
image and the TADR, fine DTC, TDC, bias and driver on transistors. The cycles bench checks ten
comparisons on N = 30.639 with every block on transistors, from the DCO code that its own
tuning runs find and a reference of N periods of that code (-41 to +99 ppm from 100 MHz). The CPU of every run is counted in P,
the whole loop's 20 ns probe at tt (135.3 s on the host of the last local CI run), and the design
notes give the budget table. The specification aims CI at 30 minutes. The closed-loop runs on
transistors at every corner cannot meet that on 8 cores, so the plan holds CI to 90 minutes. A
local `.ci/run` on a clean clone of the code of this change took 62 minutes (P = 135.3 s on that host).
`signoff/pending` lists every row that is not met, and every part not built, with
its reason.

Three planted faults, each a patch in `tests/faults/` that `signoff run` applies to a copy, must
each fail the row it is aimed at: the TDC word decoded one clk_fb edge early (`fault_logic`, logic bench), the
bias start-up kick drawn from the wrong node (`fault_circuit`, bias deck) and bit 8 of the DCO fine
array drawn at half its size (`fault_circuit_model`, frequency accuracy in the model bench).

## Using it

The project needs these tools on the machine: `signoff`, the sign-off command (see
`signoff help`), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, OpenVAF, Yosys
with `read_slang`, and the SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, pytest,
matplotlib, cocotb) are installed on first use from `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | Runs every block deck and the loop model at the typical corner and prints the results table. |
| `make check` | Runs everything that CI runs: builds the logic and the behavioural DCO model from source, runs pytest, then `signoff run` on each configuration in `signoff/`. |
| `signoff sim signoff/arkspread.toml BENCH --corner tt` | Runs one bench at one corner while you design. |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `arkspread.sp`, the top level with the bridges to the logic |
| `benches/` | ngspice decks of the blocks, and the event-driven DCO and divider of the settle bench (`behavioural/`) |
| `rtl/` | The logic in SystemVerilog, top module `arkspread_logic` |
| `tb/` | Icarus unit benches, the reset test, the cocotb logic bench (`tb/logic_bench/`) and the co-simulation wrappers |
| `arkspread/` | Measurements, the block decks' post scripts (`benches/`), the loop model (`model.py`), bench plumbing (`bench.py`), deck writers (`decks.py`), block fits (`fits.py`), the closed-loop run (`closed_loop.py`) and one module a command bench (`loop.py`, `settle.py`, `cycles.py`, `model_bench.py`) |
| `flow/` | Timing constraints of the logic |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, register guide, design review and design notes |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
