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

All figures come from `signoff run signoff/metsync.toml` on schematics with estimated wire loads
(no block is drawn yet), except the ss_hot loop figures, which come from `signoff sim` of the loop
bench at ss_hot after the bench stopped taking a start-up edge as the first divided edge. Each
figure names the bench that made it. The loop figures come from the closed transistor loop at
N = 16 (800 MHz), which takes about 45 CPU minutes a corner.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Lowest DCO frequency, `dco_range_low` | 400 MHz or less | 354.5 MHz | ff, -40 C, 1.89 V | dco bench, 12 points |
| Highest DCO frequency, `dco_range_high` | 800 MHz or more | 873.6 MHz | ss, 125 C, 1.71 V | dco bench, 12 points |
| Band overlap, `dco_band_overlap` | 10% or more | 18.4% | ss, -40 C, 1.71 V | dco bench, 12 points |
| Smallest DTC step, `dtc_step` | 94 ps or more | 109.0 ps | ff_cold | retime bench |
| Lock at tt, `lock_typical` | locked | locked, worst phase error 1.02 steps | tt | loop bench |
| Lock at every corner, `lock_corners` | locked | locked at all three, worst phase error 1.02 steps | tt, ss_hot, ff_cold | loop bench |
| Power, `power` | 22 mW or less | 7.45 mW | tt | loop bench |
| Reference spur, `ref_spur` | -35 dBc or less | -55.9 dBc (-59.3 at tt, -59.9 at ss_hot) | ff_cold | loop bench |

The retiming margin, relock time, bandwidth, peaking, jitter, model agreement, logic bench and
flow rows wait for the calibration logic, the model and the flow, and stand on the pending list.

![Lock transient at tt](doc/lock_transient.png)

The lock transient above comes from the tt loop run of the same sign-off run (`make loop` makes it
again). The DCO tuning curves below come from `benches/dco_bench.py --plot` at tt.

![DCO tuning curves at tt](doc/dco_tuning.png)

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending` with
their reasons. CI prints that list on every run.

## Use

Two commands do all the set-up on a fresh machine. Each one makes a Python environment under
`build/` and installs the packages in `requirements.txt` first.

| Command | What it does |
|---|---|
| `make loop` | Runs the closed transistor loop at the typical corner and copies its lock transient to `doc/lock_transient.png` |
| `make test` | Runs pytest, the divider run with slips at tt, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` (this is what CI runs) |

The machine needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog, GNU make, Python 3.11 and
the SKY130 PDK under `$PDK_ROOT`. The project's sign-off command, `signoff`, must be on the
path. Only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One block a file, hand-written subcircuits with the reasons for their sizes |
| `rtl/` | Loop filter, lock detector and the loop-run top in SystemVerilog |
| `benches/` | Bench scripts, the loop deck writer and the measurement code |
| `model/` | Python reference of the filter and the calibration rule |
| `tests/` | pytest, cocotb benches, `cases/`, `fixtures/` and `faults/` |
| `signoff/` | Locked limits copy, configuration and pending list |
| `doc/` | Datasheet, design review, logic description, design notes and plots |
