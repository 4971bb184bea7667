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
| DCO lowest frequency | at most 2.96 GHz | 2.759 / 2.618 / 2.907 GHz | schematic, `dco` deck |
| DCO highest frequency | at least 3.096 GHz | 3.287 / 3.133 / 3.458 GHz | schematic, `dco` deck |
| DCO band overlap | at least 30% | 89.7 / 87.3 / 92.0% | schematic, `dco` deck |
| DCO largest band step | at most 18 MHz at tt, 20 MHz elsewhere | 16.1 / 16.5 / 16.0 MHz | schematic, `dco` deck |
| DCO fine range | at least 50 MHz | 109.8 / 90.3 / 134.3 MHz | schematic, `dco` deck |
| DCO drift, band and code held | counted twice in the headroom | 18.0 / 9.0 / 28.9 MHz | schematic, `dco` deck |
| DCO fine headroom | at least 0 | 34.5 / 32.6 / 37.3 MHz | schematic, `dco` deck |
| DCO device stress | at most 1.98 V | 1.756 / 1.748 / 1.887 V | schematic, `dco` deck |
| DCO settling after a fine-code step | at most 10 ns | 3.20 / 4.18 / 2.56 ns | schematic, `dco` deck |
| Forwarded-clock duty at 0.4 pF | 45 to 55% | 52.4 / 50.0 / 53.1% | schematic, `driver` deck |
| Bias current after a supply ramp | -40% to +60% | -30.8% to +52.6% over the three corners | schematic, `bias` deck |
| TDC LSB, zero input | zero within 2 LSB | 11.4 ps, -0.48 / 21.4 ps, +0.75 / 7.0 ps, -1.35 LSB | schematic, `tdc` deck |
| Fine-DTC range, LSB | at least 55 ps, at most 0.5 ps | met at the three corners (LSB 0.293 ps at tt) | schematic, `fine_dtc` deck |
| Divider count errors | 0 | 0 / 0 / 0 | schematic, `mmd` deck |
| TADR span, supply, gain at m = 0 | 700.8 to 774.6 ps, 40 ps/V, -6 to -10 | 752.5 / 742.6 / 761.8 ps, 1.09 / 11.1 / 6.70 ps/V (nominal runs; mismatch samples 4.87 and 6.88 at tt, 7.83 and 9.75 at ss_hot, 13.2 and 16.5 at ff_cold in a local CI run), -8.58 / -8.83 / -8.18 | schematic, `tadr` deck |
| TADR overlap, ramp window, INL, trim step | 100 ps, 0, 0.15 ps, 0.25 ns | 73.5 / 101.0 / 53.3 ps, 332 / 33 / 128 ps, 3.12 / 2.90 / 2.56 ps, 0.17 / 0.23 / 0.13 ns | schematic, `tadr` deck |
| Logic bench failures | 0 | 0 (18 cases) | RTL around the model, `logic` bench |
| Monitor mean, rms error | 1 LSB, 15% | 0.057 LSB, 5.0% | RTL around the model, `logic` bench |
| Stopped reference to lol | at most 1 us | 0.079 us | RTL around the model, `logic` bench |
| Unknown outputs after reset | 0 | 0 | RTL, `reset` bench |
| Bandwidth, peaking, frequency accuracy, cold start | 1 to 2.5 MHz, 1.5 dB, 25 ppm, 250 us | 1.530 / 1.556 / 1.500 MHz, 0.575 / 0.570 / 0.580 dB, 1.040 / 0.465 / 0.383 ppm, 177.7 / 166.8 / 166.6 us on the TADR before its driver change (CI run); on the present TADR 1.506 MHz, 0.580 dB, 0.697 ppm and 167.4 us at ss_hot (`signoff sim ... model --corner ss_hot`) | model, `model` bench |
| Whole loop on transistors, lock held | at least 10 cycles | 16 at tt (outside CI, TADR before its driver change) | schematic, `loop` bench |
| Settling run, lock held | at least 10 cycles | 17 / no figure (a TDC output left at 0.62 V; 24 read as the logic read it) / not finished (outside CI, TADR before its driver change) | Verilog-A DCO and divider, the rest schematic, `settle` bench |
| Model against the loop runs | at most 20% | 14.7% (whole loop, tt); 14.3% / no figure (12.3% read as the logic read it) / not finished (settle), judged offline with the committed step response | model and schematic, `loop` and `settle` benches |
| Ten cycles in lock: cycles, count errors, wrong corrections, power | 10, 0, 0, 90 mW | 10, 0, 1, 26.1 mW at tt and 10, 0, 0, 24.0 mW at ss_hot, ff_cold not run (outside CI, TADR before its driver change) | schematic, `cycles` bench |

The model bench fits the DCO, TADR, TDC and fine DTC at its corner and runs the cold start with
band search, trim, gain measurements and LMS. With the TADR fitted near its balance at the coarse
codes in use it gives 1.50 to 1.56 MHz of bandwidth, at most 0.580 dB of peaking, at most 1.04 ppm
of frequency error and 166.6 to 177.7 us to lock over tt, ss_hot and ff_cold (`model` bench in a
local run of `.ci/run` on a clean clone, model with blocks fitted on the schematic). With every pair of coarse branch shifts
from 0.8 to 1.2 at the tt fit made before the mid-rail change, all 75 cold starts of the model
lock, the slowest in 229.3 us.

The transistor loop holds 1,443 MOSFET instances, over the 1,100 that the plan allows for its CPU
time. The closed-loop benches (`loop`, `settle` and `cycles`) each take over an hour of CPU at a
corner, more than CI can afford, so they live in `benches/closed_loop.toml` and are run outside
CI; their rows stay on the pending list with the figures of those runs. With the TDC word bridged
into the co-simulated logic at the latency that the clocking rules set, the whole loop at tt
locked from 11.0 ps off its settled phase and held 16 cycles, and the settling run held 17 cycles
at tt. The model's step response, which now carries the drift of the preset fraction of a DCO
code, agrees with those runs within 14.7% and 14.3%. At ss_hot the settling run left a TDC output
at 0.62 V for a whole cycle, so it gives no figure. Those runs were made on the TADR before its
branch-driver change, which brought its INL from 13.7 to 3.1 ps and its coarse steps to within
0.3% of T_DCO/8. `signoff/pending` lists every row that is not met, and every part not built, with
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
| `ARKSPREAD_FITS=build/fits signoff sim benches/closed_loop.toml settle --corner tt` | Runs a closed-loop bench (`loop`, `settle` or `cycles`) outside CI; benches at one corner share their block fits through the named folder. |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `arkspread.sp`, the top level with the bridges to the logic |
| `benches/` | ngspice decks of the blocks, the Verilog-A DCO of the settle bench, and `closed_loop.toml`, the configuration of the closed-loop benches that CI does not run |
| `rtl/` | The logic in SystemVerilog, top module `arkspread_logic` |
| `tb/` | Icarus unit benches, the reset test, the cocotb logic bench (`tb/logic_bench/`) and the co-simulation wrappers |
| `arkspread/` | Measurements, the block decks' post scripts, the loop model (`model.py`), the loop, settle and model benches (`python -m arkspread.characterise loop`, `settle` or `model`) and the cycles bench (`python -m arkspread.cycles`) |
| `flow/` | Timing constraints of the logic |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, register guide, design review and design notes |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
