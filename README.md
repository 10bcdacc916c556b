# metsync

metsync is an all-digital integer-N PLL for the compute tiles of a SKY130 1.8 V accelerator. It
multiplies a 50 MHz reference by N = 8 to 16 to give 400 to 800 MHz. A ring DCO with 16 bands and a
9-bit fine word is locked by a 16-stage flash TDC and a PI filter in SystemVerilog.

The divided edge is retimed by the DCO before it reaches the TDC, and that retiming is regulated.
A 32-tap DTC delays the divider output, and a calibration places the delayed edge half a DCO
period from the retiming flop's sampling edge. The divider's delay moves with N, corner and
temperature, and the calibration keeps the divided edge clear of the flop's metastability window
in every case.

```
 ref_clk ──────────────────────────────┬───────────► TDC start
 (50 MHz)                              │
        ┌──────────── logic (ref_clk) ─────────────┐      therm[15:0]
        │ sequencer  band search  retime cal       │◄─────── TDC
        │ PI filter  lock detect  registers        │◄─ din, cnt[11:0]
        └──┬──────────┬─────────┬──────────┬───────┘
      band,ftw     dtc_code   div_n,slip  cnt_win
           ▼          │         │          │
   bias ─► DCO ──► clock buffers ─┬──────► output buffer ──► clk_out
                                  ├──────► counter
                                  └──────► divider ─► DTC ─► retime cell ─► fb ─► TDC stop
                                   (falling edge to the retime cell)
```

## Results

The retime cell is drawn and extracted, and every figure below simulates its extracted netlist with
every other block as a schematic with estimated wire loads. The rows come from the whole `signoff
run` of the loop's configuration in the clean-clone CI run at commit 039e035 on 22 December 2026,
except the loop rows at ss_hot, which come from `signoff sim` of the loop bench at b250e84 after a
check of its own was mended (datasheet, Results). The datasheet gives each row with its run and
margin. The loop rows come from the specification's two-run form at N = 16 (800 MHz): a
settling run with a behavioural DCO and divider and every other block on transistors, started from
preset codes with a phase error, then ten reference cycles on transistors alone. The model figures
are estimates from block simulations at the same corner.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Lowest DCO frequency, `dco_range_low` | 400 MHz or less | 354.1 MHz | ff, -40 C, 1.89 V | dco bench, 12 points |
| Highest DCO frequency, `dco_range_high` | 800 MHz or more | 878.1 MHz | ss, 125 C, 1.71 V | dco bench, 12 points |
| Band overlap, `dco_band_overlap` | 10% or more | 21.6% | ss, -40 C, 1.71 V | dco bench, 12 points |
| Retiming margin, `retime_margin` | 0.25 DCO period or more | 0.425 | tt, N = 13, and ss_hot, N = 16 | retime bench, calibration on transistors, extracted cell |
| Retiming margin under mismatch, `retime_margin_mismatch` | 0.25 DCO period or more | 0.349 | tt, six samples | retime bench, extracted cell |
| Smallest DTC step, `dtc_step` | 94 ps or more | 113.0 ps | ff_cold | retime bench |
| H1 against the retiming flop, `h1_offset` | 20 ps or less | 0.07 ps | ss_hot | retime cell alone, extracted |
| Retime cell area | reported | 593.6 um² | | layout, 46.5 um by 12.8 um |
| Relock after any N step, `relock` | 5 us or less | 4.50 us | ff_cold | model |
| Bandwidth, `bandwidth_low`, `bandwidth_high` | 1.2 to 3.5 MHz | 2.144 to 2.577 MHz | ff_cold | model, worst over cold-start N, target N, count errors and band ends |
| Peaking, `peaking` | 2 dB or less | 1.593 dB | ss_hot | model |
| Integrated jitter, `jitter` | 15 ps rms or less (10 stretch) | 7.535 ps | ss_hot | model, estimated from device noise |
| Lock at tt, `lock_typical` | locked | locked | tt | loop bench: settling run, and two ten-cycle runs with the whole logic in manual mode at +4 and -4 steps |
| Lock at every corner, `lock_corners` | locked | locked at all three | tt, ss_hot, ff_cold | the same |
| Power, `power` | 22 mW or less | 7.67 mW | tt | ten transistor cycles, the logic not counted |
| Reference spur, `ref_spur` | -35 dBc or less | -60.62 dBc | ff_cold (-63.62 at tt, -61.82 at ss_hot) | last six periods of both ten-cycle runs, on `clk_out` |
| Model agreement, `step_agreement` | 20% or less | 7.68% | tt (6.48% at ss_hot, 5.74% at ff_cold) | half difference of the +4 and -4 runs over readings 1 to 10, against the model from the same settled states |
| Logic bench, `logic_bench`, `logic_cases`, `logic_reset` | no failure, 6 cases, no unknown output | 0 failures in 23 cases, 0 unknown | tt | cocotb on Icarus |
| Setup slack of the routed logic, `flow_setup` | 0 ns or more | -0.285 ns, pending | slow corner | flow bench on ef67c9f, stock OpenROAD flow, third attempt |
| Hold slack of the routed logic, `flow_hold` | 0 ns or more | +0.168 ns | fast corner | flow bench on ef67c9f |
| Violations after routing, `flow_route` | none | 0 | | flow bench |
| Routed logic | reported | 1,478 flops, 195,709 um², 6.71 mW with inputs held | tt | flow bench on ef67c9f |

The retime sweeps now take 50 time steps a DCO cycle instead of 30, which read the DTC delay long.
A retime bench run at tt with the extracted cell gave a margin of 0.426 at N = 13 with 50 steps,
against 0.399 with 30 (design notes, Sweep time step).

The retime cell passes DRC in the kit's KLayout deck and in Magic's full rules and matches its
schematic in LVS. The setup row of the routed logic is missed by 1.09 ns on the sequencer's
one-cycle multiply and add, and stands on the pending list with the supply-step rows of the next
step. `vdda` must hold steps below 1.37 mV and 50 MHz ripple below 1.6 mV,
because the ring is unregulated (datasheet, Supply).

![Lock transient at tt](doc/lock_transient.png)

The lock transient above comes from the whole transistor loop at tt with the schematic blocks and
the extracted retime cell, run by `make loop` on a fresh clone of 0b0c8c0. It locked with a worst
phase of -0.55 TDC steps over its last 20 cycles, 7.651 mW and a spur of -66 dBc, in 3771 CPU
seconds for the closed run. `make -j3 loop-corners` on bbc3f4d, before the DTC's PMOS devices,
locked at tt, ss_hot and ff_cold (datasheet, Whole transistor loop). The DCO tuning curves come from `benches/dco_bench.py --plot`
at tt with an earlier version of the DCO bench, and the phase noise by source from the model bench
at ss_hot.

![DCO tuning curves at tt](doc/dco_tuning.png)

![Phase noise by source at ss_hot](doc/phase_noise.png)

![Retime cell layout](doc/retime_layout.png)

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with
their reasons. CI prints that list on every run.

## Use

Two commands do all the set-up on a fresh machine. Each one makes a Python environment under
`build/` and installs the packages in `requirements.txt` first.

| Command | What it does |
|---|---|
| `make loop` | Draws the retime cell, runs the whole closed transistor loop at the typical corner (about 45 CPU minutes) and copies its lock transient to `doc/lock_transient.png` |
| `make test` | Draws the retime cell and runs `signoff run` on each configuration in `signoff/`, with pytest and the divider run with slips at tt beside it, then prints `signoff/pending` (this is what CI runs; 97 minutes on 8 cores at commit 039e035, with other work on the machine) |

`make -j3 loop-corners` runs the whole transistor loop at tt, ss_hot and ff_cold side by side and
leaves each corner's record in `build/loop/` (110 minutes of wall time on a fresh clone of bbc3f4d). `make loop-relock` runs the relock through the transistor helpers
at tt (about two CPU hours, 7488 CPU seconds on a fresh clone of 97c6226): the logic locks at N = 16 from its written table, a DIVIDE write
of 16 starts a relock, and the calibration reads `din` from the transistor retime cell. Its record
goes to `build/loop/relock.txt`. Sign-off itself runs the loop in the specification's two-run form
(below), because the whole loop takes 40 to 50 CPU minutes a corner.

`make layout` draws the retime cell into `build/layout/retime_cell.gds` with KLayout's Python
module. The GDS is never committed.

The machine needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog, GNU make, Python 3.11, the
SKY130 PDK under `$PDK_ROOT`, and a Python with the `klayout` module named by `$PYTHON_EXE`.
Sign-off also runs Magic, netgen and KLayout on the retime cell, and the flow bench takes the logic
through the OpenROAD flow scripts in `$FLOW_HOME` with Yosys and its slang frontend. The project's sign-off command, `signoff`, must be on the
path. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, hand-written subcircuits with the reasons for their sizes |
| `layout/` | The script that draws the retime cell, and the one that plots it |
| `flow/` | The logic's configuration and constraints for the stock OpenROAD flow |
| `rtl/` | The logic in SystemVerilog: registers, sequencer, band search, retiming calibration, loop filter, lock detector |
| `benches/` | Bench scripts and decks, the loop deck writer, the settling-run top and the measurement code |
| `model/` | Edge-by-edge and linear loop model, bit-exact copy of the logic, jitter and supply estimates |
| `tests/` | pytest, cocotb benches, `cases/`, `fixtures/` and `faults/` |
| `signoff/` | Locked limits copies, the loop's configuration of kind models, the retime cell's of kind analog, and the pending list |
| `doc/` | Datasheet, design review, logic description, design notes and plots |
