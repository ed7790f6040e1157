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
       │ HDRA ‖ CLAMP  │ HDRP                         │ VDDC (sequencer)
       │   (VDDA)      │   (VDDP)                     │
 A[3:0] ─► registers, predecode, 16 NAND2 + WL driver ──WL[15:0]── WL clamps (ISO)
 CLK, CS, WE ─► timing: PRE_N, WLEN, WDE, SAE                  │
 D[15:0] ─► 16 columns: precharge, write driver ─BL/BLB─ 16 x 16 6T array (VDDA)
            sense amplifier, output latch ─► Q_CORE ─► isolation (VDD) ─► Q[15:0]
 SLEEP, RST_N ─► sequencer (VDDC) ─► SLP_A, SLP_P, ISO, READY
```

## Status

The whole macro is built at transistor level from xschem leaf cells and
hand-written SPICE above them. The 16 x 16 array is drawn in Magic Tcl with a
ring of dummy cells, is clean in the kit's DRC and in LVS, and every macro
bench simulates its extraction. The sleep and wake sequencer is written in
SystemVerilog (`rtl/tyrsleep_seq.sv`), checked by a self-checking Icarus
testbench and a reset test, and taken through the kit's stock OpenROAD flow
by `flow/seq_flow.py`. Its Yosys gate netlist runs inside every macro bench,
so the whole macro, logic included, is simulated in ngspice at every corner.
A real-number model (`rtl/tyrsleepram_model.sv`) takes every parameter from a
block simulation at its corner and is compared with a transistor wake on the
whole wake time, on the part that is not counted in clock edges and on each
rail's recovery. Seven planted faults are caught in CI. Everything not met or not built yet is
listed in `signoff/pending`, among it CI's CPU time and the step limit that
the clocked macro decks keep as a workaround for ngspice.

## Results

All figures below come from one CI run, CI-8, `.ci/run` on a clean clone of
commit 0193d03 with an empty HOME, which took 67 minutes 24 seconds and 463 CPU-minutes
on 8 cores. `signoff/array.toml` ended SIGNOFF PASS and
`signoff/tyrsleepram.toml` SIGNOFF OPEN, whose two failed rows, the critical
current with the rail left on its clamp at ss for the nominal cell and for
the binding run's worst sample, stand in `signoff/pending`. The
macro benches (rw, retention, sleep, sleep_clock, wake, power and the macro
runs of model) simulate the extracted array inside the schematic periphery,
with the sequencer's gates on VDDC. rw and the retention bench clock the
macro at 100 MHz, and the wake and power benches at 50 MHz. tcrit takes one cell cut out of the extracted
array, and icrit, column and sense simulate schematics. The model rows come
from the real-number model. The last column gives the bench and options that
repeat a figure alone with `signoff sim signoff/tyrsleepram.toml`. The worst
corner is given where a row runs at several.

| Row | Limit | Result | Worst at | Run (BENCH and options) |
|---|---|---|---|---|
| function_tt | 0 bits | 0 | tt | `retention --corner tt` |
| function | 0 bits | 0 at every corner | all five | `retention --corner C` |
| checkerboard | 0 bits | 0 at every corner | all five | `rw --corner C --at vdd=1.08` |
| read_access | 6 ns | 3.725 ns | ss, -40 C | `rw --corner ss --at vdd=1.08` |
| read_access_hot (end words read in both polarities) | 6 ns | 4.265 ns | ss, 105 C | `rw --corner ss --at vdd=1.08 --at temp=105` |
| critical_current | 50 nA | 478 nA | fs, sample 68 | `icrit --corner C --samples 100 --at vdd=1.08` |
| sleep_current (isolation and its driver included) | 1.5 uA | 0.7136 uA | ff, 1.32 V, 105 C | `sleep --corner ff` |
| wake_time (SLEEP from a rising edge) | 100 ns | 83.46 ns | ss, -40 C | `wake --corner ss` |
| active_current (VDD and VDDC) | 150 uA | 100.33 uA | tt, 1.2 V | `power --corner tt` |
| model_wake_agreement | 20 % | 0.126% | ss | `model --corner C` |
| sequencer_bench | 0 checks | 0 failed | | `seq_bench` |
| sequencer_reset | 0 outputs | 0 unknown | | `seq_reset` |
| sequencer_route | 0 violations | 0 | | `seq_flow` |
| sequencer_slack_slow | 0 ns | 0.8968 ns | slow Liberty | `seq_flow` |
| sequencer_slack_fast | 0 ns | 0.3172 ns | fast Liberty | `seq_flow` |
| sleep_rail (no limit) | | 0.5827 to 0.7958 V | | `sleep --corner C` |
| critical_time_stretch (rail on its clamp) | 1 ns (goal) | 0.899 ns, missed | tt | `tcrit --corner tt` |
| critical_time_clamp (no limit) | | 0.883 to 16.55 ns | | `tcrit --corner C` |
| sleep_current_stretch | 0.5 uA (goal) | 0.7136 uA, missed | ff | `sleep --corner ff` |
| retention_drop | 0.3 V | 0.4016 V | ss | `icrit --corner C --samples 0` |
| critical_current_on_clamp (VDDA on its clamp, nominal cell) | 50 nA | 10.7 nA, missed | ss |
| critical_current_on_clamp_worst (the same, binding run's worst sample) | 50 nA | 7.75 nA, missed | ss, sample 68 | `icrit_clamp --corner C --at vdd=1.08` | `icrit_clamp --corner C --at vdd=1.08` |
| rail_drop_retention | 0.3 V | 0.3978 V | ss | `retention --corner C` |
| rail_drop_wake | 0.3 V | 0.3978 V | ss | `wake --corner ss` |
| model_rail_drop | 0.3 V | 0.405 V | tt | `model --corner tt` |
| wake_uncounted_agreement | 20 % | 2.74% | ss | `model --corner C` |
| ready_rail_agreement | 2 % | 0.132% | sf |
| vdda_recovery_agreement (SLP_A falling to VDDA at 95%) | 20 % | 10.9% | tt | `model --corner C` |
| vddp_recovery_agreement (SLP_P falling to VDDP at 95%) | 20 % | 9.61% | ss | `model --corner C` | `model --corner C` |
| sleep_current_clocked (CLK running) | 1.5 uA | 0.7139 uA, VDDC 9.76 uA | ff | `sleep_clock --corner ff` |
| wake_rail_ready | 95 % | 100.13% | ss | `wake --corner ss` |
| wake_rail_recovery | 95 % | 100.13% | ss | `wake --corner ss` |
| unselected_wordline | 10 % | 4.66% | ff | `rw --corner C --at vdd=1.08` |
| sense_split | 90 mV | 999.8 mV | ss | `rw --corner C --at vdd=1.08` |
| sense_offset | 10 mV sigma | 5.56 mV | ss | `sense --corner C --samples 30` |
| column_errors | 0 bits | 0 on every sample | all five | `column --corner C --samples 4 --at vdd=1.08` |
| column_split | 30 mV | 1011.8 mV | fs | `column --corner C --samples 4 --at vdd=1.08` |
| output_cleared | 10 % | 0.051% | fs | `retention --corner C` |
| wake_rail_held | 10 mV | 0.0169 mV | tt | `retention --corner C` |
| active_reads | 0 bits | 0 | tt | `power --corner tt` |

The drawn array passes the kit's DRC and LVS in `signoff run
signoff/array.toml`, with an area of 2120.4 um2 (dummy ring included) and an
extracted bitline of 7.50 fF at ss against a 25 fF budget. The seven planted
faults are caught: a shorted clamp diode by `retention_drop` and by
`model_rail_drop`, a model read three times slower by
`wake_uncounted_agreement_tt`, a model VDDA recovery twice as slow by
`vdda_recovery_agreement_tt`, a narrow HDRA by `wake_rail_recovery`, a
missing bitline contact by the array's LVS and an early ISO release by
`sequencer_bench`. CI is over its CPU and time aims, which stand in
`signoff/pending`. The datasheet (`doc/datasheet.rst`) gives the per-corner
figures, the model's parameters, the timing table, the crossings run outside
CI, the layout and each bench's CPU time.

## Set-up

The kit (`$PDK_ROOT/ihp-sg13g2`), ngspice, xschem, Magic, Yosys, Icarus
Verilog, OpenROAD with the OpenROAD flow scripts (`$FLOW_HOME`) and the
`signoff` command must be installed. The Python packages include `klayout`, which the
rule script reads the array's GDS with. Then:

```
python3 -m pip install -r requirements.txt
make
```

## Running

The main job, the retention bench at the typical corner, prints its figures:

```
signoff sim signoff/tyrsleepram.toml retention --corner tt
```

The tests (pytest, then `signoff run` on every configuration in `signoff/`,
side by side):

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
| `layout/` | Magic Tcl for the bitcell and the array, and the rule script |
| `rtl/` | sequencer, real-number model, their testbenches, the gate netlist writer |
| `flow/` | OpenROAD flow settings and script for the sequencer |
| `benches/` | ngspice decks, the generator of the macro decks, command benches |
| `dsm/` | critical current and critical time measurement |
| `tests/` | pytest tests, their inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | configuration of the crossings run outside CI (`make crossings`) |
| `doc/` | datasheet, design review, design failures and plot scripts |

`make` builds the leaf netlists, the sequencer's gate netlist, the array's
GDS and the macro decks (into `build/`). `make flow` runs the sequencer's
flow alone and `make logic` its Icarus benches. `make timing` bisects the
timing table of the datasheet at the slow corner (outside CI, about two hours
on two cores). `python3 rtl/gen_corners.py FOLDER` writes the model's corner
parameter sets (`rtl/tyrsleepram_corners.svh`) from the model bench's run
folders, for example `build/signoff/tyrsleepram/spec/model` after a CI run. The decks name the cell nodes of the extracted array; for a run
with `--schematic`, remove `build/benches` and build them with
`make netlists ARRAY=schematic`.
