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
   └── band[4:0], fine[8:0] ◄── logic on div: TDC decode, PI filter, MASH 1-1, DTC codes, lock detect
                                 └─► modulus[5:0] to mmd, coarse, sign and trim to tadr, code[8:0] to fine_dtc
```

## Results

| Row | Limit | Result | Corners | Source, run |
|---|---|---|---|---|
| DCO lowest frequency | at most 2.96 GHz | 2.778 / 2.620 / 2.948 GHz | tt / ss_hot / ff_cold | schematic, `dco` deck |
| DCO highest frequency | at least 3.096 GHz | 3.276 / 3.111 / 3.452 GHz | tt / ss_hot / ff_cold | schematic, `dco` deck |
| DCO band overlap | at least 30% | 85.5 / 81.9 / 88.3% | tt / ss_hot / ff_cold | schematic, `dco` deck |
| DCO fine range, largest band step | at least 50 MHz, at most 18 MHz at tt | 76.6 MHz, 16.2 MHz | tt | schematic, `dco` deck |
| Forwarded-clock duty cycle at 0.4 pF | 45 to 55% | 53.0 / 47.6 / 53.8% | tt / ss_hot / ff_cold | schematic, `driver` deck |
| TADR gain through zero error at m = 0 | about -8 | -8.3 to -9.2 at tt, not met at ss_hot and ff_cold | tt / ss_hot / ff_cold | schematic, `tadr` deck |
| TADR supply sensitivity | at most 40 ps/V | not met (4097 ps/V at tt, up to 4530 over mismatch samples) | tt | schematic, `tadr` deck |
| Whole loop on transistors, lock held | at least 10 cycles | 21 cycles (initial error 7.9 ps from the locked phase, 38.3 CPU minutes) | tt | schematic, `loop` bench |
| Bandwidth, peaking, jitter, spurs, frequency accuracy, cold start | specification | not built yet | | model |


Every figure comes from the schematic, because no block is drawn yet: the block rows from the
block decks and the lock row from the `loop` bench at tt, all from one `signoff run` of the
project on a clean clone. The loop bench starts from preset band, fine and gain codes that it
measures at its own corner, and programs the lock-detect count to 16 (the logic's default is 64).
It places the reference 14 ps from the balance that the TADR's own deck finds, which came to
7.9 ps from the phase that the loop settled to, so the initial error falls 0.1 ps short of the
8 ps that the first loop was meant to start from. The model rows are not built yet, and `signoff/pending` lists
every row that is not met, and every part not built, with its reason.

The transistor loop holds 1,155 MOSFET instances (3,345 devices with multipliers), over the
1,100 that the plan allows for its CPU time.

## Using it

The project needs these tools on the machine: `signoff`, the sign-off command (see
`signoff help`), ngspice 45 with XSPICE and its Icarus bridge, Icarus Verilog, OpenVAF, Yosys
with `read_slang`, and the SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, pytest,
matplotlib) are installed on first use from `requirements.txt`. cocotb, which the plan names for
the logic bench, is not installed yet, because that bench is not built.

| Command | What it does |
|---|---|
| `make` | Runs every block deck and the transistor loop at the typical corner and prints the results table. |
| `make check` | Runs everything that CI runs: builds the logic and the behavioural DCO model from source, runs pytest, then `signoff run` on each configuration in `signoff/`. |
| `signoff sim signoff/arkspread.toml BENCH --corner tt` | Runs one bench at one corner while you design. |

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, and `arkspread.sp`, the top level with the bridges to the logic |
| `benches/` | ngspice decks of the blocks, and the behavioural DCO used while closing the loop |
| `rtl/` | The loop logic in SystemVerilog |
| `tb/` | Icarus benches of the logic, and the co-simulation wrappers |
| `arkspread/` | Measurements, the block decks' post scripts and the loop bench (`python -m arkspread.characterise loop`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Datasheet, design review and design notes |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
