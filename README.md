# TyrSleepRam

TyrSleepRam is a 16-word by 16-bit single-port retention SRAM hard macro on
IHP SG13G2, built from sg13_lv MOS only. It keeps a power-management chip's
configuration and fault log through sleep. In sleep the array header turns off
and a stack of two diode-connected NMOS holds the array rail where its current
equals the array leakage. The clamp uses the same lv NMOS as the cell
pull-downs, so the retention rail follows the array leakage over process and
temperature. The cell and the clamp are sized together from the critical
current of the cell's N-curve under mismatch, on the rail that the clamp sets.
The periphery sits on its own gated rail and collapses in sleep.

```
 VDD ──┬───────────────┬──────────────────────────────┬──────── always on
       │ HDRA ‖ CLAMP  │ HDRP                         │ VDDC
       │   (VDDA)      │   (VDDP)                     │
 A[3:0] ─► registers, predecode, 16 NAND2 + WL driver ──WL[15:0]── WL clamps (ISO)
 CLK, CS, WE ─► timing: PRE_N, WLEN, WDE, SAE                  │
 D[15:0] ─► 16 columns: precharge, write driver ─BL/BLB─ 16 x 16 6T array (VDDA)
            sense amplifier, output latch ─► Q_CORE ─► isolation (VDDC) ─► Q[15:0]
 SLP_A, SLP_P, ISO, READY ─► from the bench until the sequencer is added
```

## Status

The whole macro is built at transistor level from xschem leaf cells and
hand-written SPICE above them. The sleep and wake sequencer, the real-number
model, the drawn array and the planted faults are not built yet. Until the
sequencer exists, every bench drives SLP_A, SLP_P, ISO and READY itself, with
the timing of the sequencer's state table. Everything not met or not built is
listed in `signoff/pending`.

## Results

Every figure below was simulated on the schematic netlists, with estimated
wire loads in place of extraction, since no layout is drawn and no model is
built yet. All come from one CI run, `.ci/run` on a clean clone, which ran
`signoff run signoff/tyrsleepram.toml` in 40 to 43 minutes on 8 cores (two
runs, with equal figures). The last
column gives the bench and options that repeat a figure alone with
`signoff sim signoff/tyrsleepram.toml`. The worst corner is given where a row
runs at several.

| Row | Limit | Result | Worst at | Run (BENCH and options) |
|---|---|---|---|---|
| function_tt | 0 bits | 0 bits | tt | `retention --corner tt` |
| function | 0 bits | 0 bits at every corner | all five | `retention --corner C` |
| checkerboard | 0 bits | 0 bits at every corner | all five | `rw --corner C --at vdd=1.08` |
| read_access | 6 ns | 4.04 ns (3.60 ns at -40 C) | ss, 105 C | `rw --corner ss --at temp=-40`, `--at temp=105` |
| critical_current | 50 nA | 656 nA | ss, -40 C | `icrit --corner C --samples 100` |
| sleep_current | 1.5 uA | 0.576 uA | ff, 1.32 V, 105 C | `sleep --corner ff` |
| wake_time | 100 ns | 72.6 ns | ss, -40 C | `wake --corner ss --at temp=-40` |
| active_current | 150 uA | 102.0 uA | tt, 1.2 V | `power --corner tt` |
| sleep_rail (no limit) | | 0.648 to 0.810 V | | `sleep --corner C` |
| critical_time_stretch | 1 ns (goal) | 0.531 ns, missed | tt | `tcrit --corner tt` |
| sleep_current_stretch | 0.5 uA (goal) | 0.576 uA, missed | ff | `sleep --corner ff` |
| unselected_wordline | 10 % | 1.57% | ff | `rw --corner C --at vdd=1.08` |
| sense_split | 90 mV | 981 mV | ss, -40 C | `rw --corner C --at vdd=1.08` |
| sense_offset | 10 mV sigma | 5.56 mV | ss | `sense --corner C --samples 30` |
| output_cleared | 10 % | 0.003% | ff | `wake --corner C` |
| wake_rail_held | 10 mV | under 0.01 mV | all five | `wake --corner C` |
| model_wake_agreement | 20 % | not built | | |
| sequencer rows | | not built | | |


## Set-up

The kit (`$PDK_ROOT/ihp-sg13g2`), ngspice, xschem and the `signoff` command
must be installed. Then:

```
python3 -m pip install -r requirements.txt
make
```

## Running

The main job, the retention bench at the typical corner, prints its figures:

```
signoff sim signoff/tyrsleepram.toml retention --corner tt
```

The tests (pytest, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`signoff` is the sign-off tool that the project needs. Only a run whose last
line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed
items that all stand in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `spice/` | hand-written SPICE above the leaves, and the generated array |
| `benches/` | ngspice decks and command benches |
| `dsm/` | critical current and critical time measurement |
| `tests/` | pytest tests and their inputs |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
