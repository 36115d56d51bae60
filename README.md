# jasper-sram

jasper-sram is a 256-bit synchronous 6T SRAM hard macro, 16 words of 16 bits, on SKY130
(sky130_fd_pr 1.8 V devices) for 1.62 to 1.98 V and -40 to 85 C at 125 MHz. At reset it tunes its
own sense-enable delay: a controller searches the 16 taps of a delay line for the shortest one
that reads both polarities of the word farthest from the sense amplifiers, adds two codes of
guard and holds that code. The selected tap closes the wordline, and sense enable and the
isolation of the sense amplifier follow it two inverters later, so the bitlines stop moving as
the latch fires and the read swing stays near the split at SAE: at tt the
wordline falls 7 ps before SAE, with a split of 213 mV and a swing of 199 mV at the calibrated
code (`signoff sim signoff/sram.toml resolution --corner tt --samples 0`, column 15 extracted).

```
 CLK RST_N CEN WE A[3:0] D[15:0] TM TC[3:0]                 DONE FAIL CODE[3:0] FIRST[4:0]
  |    |    |   |    |      |     |    |                        ^    ^     ^         ^
  |  +-v----v---v----v------v-----v----v------------------------+----+-----+---------+--+
  |  | sram_ctrl (SystemVerilog, in ngspice through d_cosim): reset synchroniser,         |
  |  | calibration search, word 15 save and restore; clocked through a kit clock gate    |
  |  +--cal_cen cal_we cal_a cal_d (code)-----------------------------------^-------------+
  |        |                                                      kit and2 gates (held low
  v        v                                                      after DONE)  ^
 kit dlclkp_4 (clock gate)   kit mux2_1 x22: controller until DONE, pins after  |
  |        |                                                                    |
 +v--------v--------------------------------------------------------------------+--------+
 | sram_core (transistors)                                                                |
 |  timing: PCLK, WLENB, WDEN, SAE, ISO, ACC_OFF, PRE_B      in_latch x26, latch_enable   |
 |  wl_decoder (predecode gated by WLENB) --WL[15:0]--> 16 x 16 bitcells                  |
 |  delay_line (reads only; 16 taps, held past the code's) --TAP--> SAE, --TAPB--> WLENB  |
 |  16 columns (the drawn column's level): bitcells, precharge and equaliser, write driver,|
 |  sense_amp (latch, PMOS isolation); out_latch at the core level --> Q                  |
 +----------------------------------------------------------------------------------------+
```

What stays in d_cosim during the power window is static: after DONE (outside TM) the controller's
clock is stopped by the kit clock gate `sky130_fd_sc_hd__dlclkp_4` at transistor level, its read-data
inputs are held low by kit AND gates, RST_N, TM and TC do not move, and the user's CEN, WE, A and D
reach the core's input latches through kit mux cells selected by DONE. So no register of the
controller would toggle in the window, and its outputs hold still; the clock gate, muxes, gates and
buffers are transistors and are counted.

The core's address, CEN and WE latches open on every precharge. The data latches open only when WE
asks for a write, and the code latches only when a code input differs from the code they hold (the
latch_enable cell), so a code that the controller sets at the edge that raises DONE (a failed
verify's 15) still reaches the core after the controller's clock stops. The delay line runs only
as far as the selected tap: the steps past it are held by enables decoded from the code, which
changes only while the line's input is low.

## Results

"CI" is the run of `.ci/run` on a clean clone of c7fc951, whose `signoff run signoff/sram.toml`
leaves its table in build/signoff/sram/spec/; the bench named beside each figure made it. Its
macro, resolution, drift and cell figures equal those of the run before it (45da6e8), as the core
did not change between them. The core's benches
simulate the critical column 15 as drawn and extracted (capacitance only) and columns 0 to 14 as
`column_load`, the column's level with each net's drawn wiring lumped to VSS
(scripts/column_load.tcl), with the periphery as schematic. A macro run on 16 extracted columns
costs about 1.4 times the CPU, too much for CI's ten macro runs (signoff/pending). The figures
measured on the critical column (access, split, swing) therefore come from its extraction. The
forced-code sweeps of `make calsweep` read word 15 through the same extracted column.

| figure | limit | result | run | source |
|---|---|---|---|---|
| first passing code and calibrated code (first + 2) | first in 1 to 13 | tt 3 and 5, ss_cold 1 and 3, ff_hot 4 and 6, sf_cold 2 and 4, fs_hot 3 and 5 | `make calsweep`, nominal devices (doc/records) | extracted column |
| bitline split at SAE at the calibrated code | 100 to 350 mV | tt 213, ss_cold 207, ff_hot 230, sf_cold 281, fs_hot 142 mV | `make calsweep` | extracted column |
| split added by one code at the calibrated code | at most 100 mV | tt 57.7, ss_cold 66.5, ff_hot 58.8, sf_cold 84.2, fs_hot 42.7 mV | `make calsweep` | extracted column |
| split at the first passing code | at most one code's split plus 30 mV | tt 79.9 (87.7), ss_cold 40.5 (96.5), ff_hot **100.6 (88.8), not met**, sf_cold 93.1 (114.2), fs_hot 41.2 (72.7) mV, bound in brackets | `make calsweep` | extracted column |
| read swing at the calibrated code | at most 500 mV | tt 199, ss_cold 197, ff_hot 206, sf_cold 282, fs_hot 120 mV | `make calsweep` | extracted column |
| SAE 50% to wordline 50% fall | at most 120 ps at tt | -7.9 ps at tt: the wordline falls first (-19.0 to -4.5 ps over the corners) | `make calsweep` | extracted column |
| read access, clock to Q, word 15 at the calibrated code | at most 4.0 ns | tt 1.35, ss_cold 1.88, ff_hot 1.09, sf_cold 1.66, fs_hot 1.74 ns | `make calsweep` | extracted column |
| whole macro at tt, 2 samples: errors, access, split, swing, calibration | as above; 40 cycles | 0 errors, 1.364 and 1.369 ns, 218 and 213 mV, 227 and 222 mV, first 3, final 5, DONE in 25 cycles | CI, macro bench | column 15 extracted, 0 to 14 column_load |
| whole macro, every corner, 2 samples each: errors, access, split at SAE, read swing, calibration | 0; 4.0 ns; 100 to 350 mV; 500 mV; 40 cycles | 0 errors; 1.10 (ff_hot) to 1.97 ns (ss_cold); 175 (fs_hot) to 288 mV (sf_cold); 182 (fs_hot) to 322 mV (sf_cold); first pass 1 to 4, DONE in 24 to 28 cycles | CI, macro bench | column 15 extracted, 0 to 14 column_load |
| short forced-code sweep, every corner, 2 samples each: split a code, split at the calibrated code, read swing, SAE to wordline fall | 100 mV; 100 to 350 mV; 500 mV; 120 ps at tt | 35.9 to 93.1 mV; 169.8 to 308.3 mV; 157 to 314 mV; -11.0 and -5.2 ps at tt (the wordline falls first); first pass 2 to 4 | CI, resolution bench | column 15 extracted, 0 to 14 column_load |
| drift: ss calibrated at 1.62 V, -40 C (code 3), read at 1.98 V, 85 C | 0 errors, 100 mV | 0 errors, **78.0 mV** (SO - SOB 11.4 mV at SAE) | CI, drift bench | column 15 extracted, 0 to 14 column_load |
| supply current at 125 MHz, tt | at most 0.35 mA (project target 0.30) | 0.4389 and 0.4392 mA, **not met**; 0.4180 and 0.4182 mA after the third cut's first steps | CI, macro bench, 2 samples; the supply split of 75dac14 for the second figure | column 15 extracted, 0 to 14 column_load |
| write completion: latest crossing of half supply by a written storage node after the wordline's 50% rise, word 15 written both ways on the core | at most 1500 ps (project row) | 1108.8 to 1165.8 ps at ss_cold, 1313.7 to 1373.5 ps at fs_hot (16 samples each), write wordline 3.61 to 3.90 ns | `signoff sim signoff/sram.toml write_time --corner C` at 9009eae (ss_cold) and 75dac14 (fs_hot) | column 15 extracted, 0 to 14 column_load |
| core's code after a failed verify | 15 with FAIL high | 15 (tt) | `signoff sim signoff/sram.toml verify_fail --corner tt --samples 0`, controller built from a copy with tests/faults/ctrl_verify_fail.patch | periphery schematic |
| read SNM, worst of 16 mismatched cells | at least 120 mV | 397.0 mV (sf_cold), 455.9 mV (fs_hot) | `signoff sim ... cell_snm --corner C`, 16 samples | schematic |
| write margin, worst of 16 mismatched cells | at least 300 mV | 458.3 mV (fs_hot), 616.3 mV (sf_cold) | `signoff sim ... cell_write --corner C`, 16 samples | schematic |
| sense amplifier offset, worst of 256 | at most 30 mV | 20.5 mV (ff_hot) | CI, sense_amp bench, 16 samples a corner | schematic |
| bitcell sizes from the rule | `make size` equal to cells/bitcell.sch | pass gate 0.42/1.52, pull-down 0.82/0.15, pull-up 0.42/1.49; 52.7 to 85.0 mV a code by the rule | `make size` | rule |
| CPU time of one macro run | at most 12 min of one core at tt | 1020 and 1014 s for the tt samples, 873 to 1217 s over the corners, **not met**; 1526 s at tt in the run of 45da6e8, and 2399 s at tt with all 16 columns extracted (before the SAE lag) | CI (six core-level runs on the machine); the 16-column run had eight | as run |
| controller and its clock gate through the stock OpenROAD flow at 125 MHz (sky130_fd_sc_hd): routing violations, worst setup and hold slack with a 5% derate | 0; at least 0 ns at the slow and fast corners | 0 violations; setup 0.273 ns (ss_n40C_1v60; 2.643 ns at ff_100C_1v95); hold 0.223 ns (ff_100C_1v95; 0.284 ns at ss_n40C_1v60); 453 cells, 5157 um2 of cells, 813 uW at tt with OpenSTA's default activity and the clock running | CI, flow bench (flow/flow.tcl); the split by corner from `signoff sim signoff/sram.toml flow` at 4b00bec, 99 s wall and 138 s CPU on 2 cores | routed layout, OpenRCX parasitics |
| read-path model against the transistors at the calibrated code: access error, split error, first passing code | 10%; 20%; one code | access 0.32 (ff_hot) to 2.32% (ss_cold); split 9.6 (ss_cold) to 15.7% (fs_hot), the model always low; first pass equal at tt, ff_hot and fs_hot, one code above the record's at ss_cold and sf_cold | CI, model bench at each corner | model against column 15 extracted |
| the same at the 12 points of the calsweep record | as above | access 0.3 to 2.3%, split 1.9 to 16.9%, first pass within one code (one above at 3 points) | `make model` at ea398e8 (doc/records/model.md) | model against column 15 extracted |
| controller bench around the read-path model, and the reset test | 0 failures; 0 unknown outputs | 0 failures in 51 cases (8116 checks); 0 unknown output bits in 446 samples | CI, logic bench | RTL in Icarus, model |
| input setup and hold against CLK at the core's input latches, worst class; at the macro's pins CEN, WE, A and D first pass a kit mux2_1, so setup there is later and hold earlier by that cell's delay, and the negative setups hold only at the core (no figure at the pins) | none (datasheet) | at the core's pins: setup -104.7 ps (A, D, code) at tt and -121.0 ps at ss_cold; hold 390.0 ps (WE) at tt, 567.8 ps at ss_cold | `make setup-hold` (doc/records/setup_hold.md), nominal devices | schematic |
| bit errors, drawn column alone at 125 MHz, every cell written and read both ways, each read decided on SO - SOB at SAE + 600 ps | 0, every corner | 0 in all 10 runs; SO - SOB at the strobe at least 1505 mV (ss_cold), 1784 mV at tt; split at SAE 115 mV (fs_hot) to 275 mV (ff_hot) with SAE 250 to 259 ps after the wordline, which the bench closes 35 ps earlier at the sources | CI, signoff run on signoff/column.toml, column bench, 2 samples a corner | extracted column |
| SO - SOB at SAE + 300 ps, the architecture's budget for SAE to SO/SOB resolved at ss | half the supply (budget, no row) | 847 mV (fs_hot), 959 mV (ss_cold), 1162 mV (sf_cold), 1518 mV (tt), 1839 mV (ff_hot), least of 2 samples | CI, signoff run on signoff/column.toml, column bench (sep_budget_min_mv) | extracted column |

Charge a cycle and mean current by block group, in phase 2 of the macro bench (a write then a read
each two cycles), tt sample 1, from `make supply-split CORNER=tt` (a copy of the macro bench with one
supply a group; every column as column_load, the column's level with the drawn wiring lumped) at
75dac14, the circuit as it stands. doc/charge_budget.md holds both samples, the second cut's table
and each step of the third cut.

| group | holds | read (pC) | write (pC) | mean current (uA) |
|---|---|---|---|---|
| array | array, precharge and write drivers | 0.823 | 1.222 | 127.8 |
| sense | sense amplifiers and output latches | 0.808 | 0.184 | 62.0 |
| decoder | decoder and wordline drivers | 0.444 | 0.461 | 56.6 |
| delay | delay line, held past the selected tap | 0.242 | 0.001 | 15.2 |
| timing | head and timing (clock, PCLK, SAE, ISO, PRE_B, WDEN, latch enables) | 1.114 | 0.866 | 123.8 |
| latch | input latches and their enable cell | 0.243 | 0.089 | 20.8 |
| interface | clock gate, muxes and kit buffers | 0.164 | 0.025 | 11.8 |
| total | | 3.839 | 2.847 | 417.9 |

The macro bench on one supply drew 418.2 uA in the same run (438.9 uA on the second cut). The supply
current is over the locked 0.35 mA and the project's 0.30 mA target: the long pass gate gives a
wordline of about 216 fF, the sense and timing groups drive wide gates, and writes swing one bitline
fully and let the other fall. The column's smaller devices and wiring wait for the cell to be sized
again (doc/charge_budget.md). Both rows are on the pending list, and doc/attempts/supply_current.md
records the attempts at them.

The drawn critical column (`make column`, layout/column.tcl; 5.26 x 61.60 um, bitcell 5.26 x 2.29
um, drawn under the kit's logic rules; DRC and LVS clean through signoff):

![critical column](doc/column.png)

The calibration record of the forced-code sweep at every corner and at both supply and
temperature extremes of each process is in doc/records (`make calsweep`; see
doc/records/calsweep.md), the crossings of the ranges in doc/records/crossings.md (`make crossings`, made at db488c0: its
core-bench sections predate the SAE lag of 99dca17 and are listed in signoff/pending).
All 12 points calibrate, with the first pass between codes 1 and 4.

A code calibrated at one extreme of supply and temperature reads without error at the other in
every process (calsweep record, nominal devices), but where calibration was done at ss cold at the
low supply and the macro then runs hot at the high supply the split at SAE falls below 100 mV:
78.9 mV (code 3, found at 1.62 V and -40 C, read at 1.98 V and 85 C). The other nine directions
keep 115 to 434 mV. Recalibrate (pulse RST_N) after the supply or the temperature
has risen since the last calibration. CI runs this worst pair on the whole macro in test mode
(`drift` bench).

## Read-path model

model/ holds a real-number SystemVerilog model of a read of word 15, one block a file:

```
t_access = t_sae(code) + t_resolve(dv_so) + t_latch
dv_bl(t) = I_cell / C_bit * (t - t_on)            from t_on = t_wl + t_bl_start to the wordline's fall
dv_so    = first-order lag of k_iso * dv_bl with time constant t_iso
t_resolve = t_sa + tau_sa * ln(v_sa_ref / dv_so)
```

The wordline rises t_clk_wl after CLK and falls t_wl_close after SAE; a pulse narrower than its
10-90% edge opens no cell, so low codes give no split. A read passes when dv_so exceeds the sense
amplifier's offset v_os; a failed read returns 0 on every bit. The model bench (`model`, through
signoff at each corner) fits every parameter to short transistor runs of its own: the delay
line's 16 taps (`delay_line` cells, each from its own kit buffer), the sense amplifier and output
latch from held splits (resolve time against SO - SOB, and the offset by splits of both signs from
0.5 to 192 mV), the cell's read current, and one core read of word 15 at code 15, whose long
wordline gives CLK to wordline and SAE, the bitline's slew and the isolation's lag (C_bit is the
cell current over that slew). It then runs the model in Icarus, and reads word 15 both ways on
the transistors (column 15 extracted) at the calibrated code that the calsweep record gives for
the run's point. Its rows: access within 10% (locked), split at SAE within 20%, and the model's
first passing code, found by the controller's search on the model, within one code of the
record's.

`make model` runs the bench at the 12 points of the calsweep record (doc/records/model.md,
model_points.csv and model_sweep.csv, commit ea398e8 with the record script's figure reader
then uncommitted; model, bench and circuit as committed in ceaa283). The model's access is within
0.3 to 2.3% of the transistors' at every point and its split within 1.9 to 16.9%; its first pass
equals the record's at 9 points and is one code higher at ss_cold, sf_cold and tt at 1.98 V and
85 C. The model's split is low at every point, because it leaves out how the bitlines keep parting
in the last 40 ps before SAE's 50% point, while SAE and ISO rise and the wordline falls (at tt the
split grows from 158 to 212 mV between 1.10 and 1.13 ns after CLK in the bench's code-5 read).
The corners' fitted parameters are in tests/cases/model_CORNER.params, which the logic bench
loads.

## Controller benches

The logic bench (`logic`, `make logic`) runs sram_ctrl in Icarus with the read-path model as its
core, behind a model of the kit's clock gate and the port muxes. A second model instance, on a
clock of its own, reads which codes pass at the loaded parameters, and the bench checks every
calibration against the controller's search on those passes: the calibrated code, the first pass,
FAIL, the cycle of DONE, every operation at the core's pins and word 15 afterwards. It calibrates
once at each corner's parameters, and at the tt parameters also with no code passing (the cell
current a ten-thousandth), with a failed verify (the guard code's tap at tap 0's time), with the
first pass at 14 (taps 1 to 13 at tap 0's time), with word 15 holding each pattern, 0 and FFFF,
then user traffic, CEN high, the clock gate, a reset at each of edges 0 to 32 and test mode. The
variant parameter files are written into the run's folder. The reset test starts sram_ctrl with
every register unknown, then counts each unknown output bit 0.5 ns after every clock edge from
the assertion of RST_N to four edges past DONE: from power-up with and without test mode, with no
code passing, with a reset pulse inside one clock-high phase, and with a reset that ends before
the shut clock gate opens again.

| model parameters | passing codes | first pass | calibrated code |
|---|---|---|---|
| tt | 3 to 15 | 3 | 5 |
| ss_cold | 2 to 15 | 2 | 4 |
| ff_hot | 4 to 15 | 4 | 6 |
| sf_cold | 3 to 15 | 3 | 5 |
| fs_hot | 3 to 15 | 3 | 5 |

From `signoff sim signoff/sram.toml logic --corner tt` on b33293d, on the model with the
committed parameters: 51 cases, 8116 checks, 0 failures; no unknown output bit in 446 samples of
the reset test. DONE comes at edge 25 at every corner.

The controller behind its clock gate (rtl/sram_ctrl_gated.sv) goes through the stock OpenROAD
flow on sky130_fd_sc_hd at 125 MHz by one script, flow/flow.tcl (`make flow`, bench `flow`), with
CORNERS = slow fast, a hold margin, the constraints again after clock tree synthesis and a 5%
derate; the script reads routing violations and the worst slack of each corner back from the
routed database (results table). While the search runs the code register holds the midpoint, and
both outcomes of a step are registered from lo, hi and the code ahead of the compare, so the read
data drives only the 16-bit compare and the final select (doc/design_failures.rst).

The d_cosim and bridge delays of the macro bench are the kit's dfxtp_1 clock-to-Q at the run's
corner, which scripts/clk2q.tcl reads with OpenSTA (`report_dcalc` at a 0.1 ns clock edge into
5 fF) from the corner's Liberty. It replaced a hand-written Liberty reader and gives the same
values at every corner (0.335 ns at tt, 0.724 ns at ss_cold and sf_cold, 0.220 ns at ff_hot,
0.663 ns at fs_hot). The routed controller's own clock-to-output is not used, because every macro
run would then need the flow's result, and benches share no results.

Rows not met and parts not built yet are listed in `signoff/pending`, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; the access runs while CLK is high, precharge while it is low |
| RST_N | in | reset, active low; its release starts calibration |
| CEN | in | chip enable, active low |
| WE | in | write enable, active high |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| TM, TC[3:0] | in | test mode, sampled at reset release: the core runs at code TC and no calibration is done |
| Q[15:0] | out | read data, valid before the second rising edge after the read is presented |
| DONE | out | calibration finished; user accesses are ignored until it rises |
| FAIL | out | no code passed, or the verify failed; the code is then 15 |
| CODE[3:0] | out | the code in use |
| FIRST[4:0] | out | the first passing code of the search (16 for none) |
| VDD, VSS | supply | 1.62 to 1.98 V |

An operation presented before rising edge n+1 is executed at n+1, and its read data is valid on Q
before edge n+2. Calibration takes 25 cycles from the release of RST_N at tt (limit 40).

## Using it

```
make macro            # the whole macro at 125 MHz at CORNER (default tt): calibrate, both patterns
make test             # unit tests, then signoff run on every configuration in signoff/
make cells CORNER=ss_cold
make size             # the bitcell sizing rule
make column           # draw the critical column in Magic, then DRC, LVS, extraction and its bench
make column-png       # doc/column.png from the drawn column (KLayout)
make calsweep JOBS=4  # forced-code sweep at 12 points into doc/records, 15 to 37 CPU minutes a point
make crossings JOBS=2 # each block's shortest bench at the crossings of the ranges
make supply-split CORNER=tt   # the macro bench with one supply a block group
make flow             # the controller through the stock OpenROAD flow, timed at slow and fast
make model JOBS=4     # the read-path model bench at the calsweep record's 12 points, about 3 CPU minutes a point
make logic            # the controller's Icarus bench around the read-path model, and its reset test
make setup-hold       # input latch setup and hold at tt and ss_cold into doc/records/setup_hold.md
make datasheet        # doc/datasheet.md from the last signoff runs, the records and two cell runs at tt
```

`make test` is the test command that CI (`.ci/run`) calls: it builds everything, runs the unit
tests (tests/run.tcl, 386 tests) and then `signoff run` on each configuration in signoff/, and
prints the pending list last. On a clean clone `.ci/run` took 3592 s of wall time on 8 cores
(commit c7fc951), most of it the ten macro runs of 15 to 20 CPU minutes each and the reruns of the
three planted faults of signoff/sram.toml (570 s). `make macro` runs the whole macro once at
CORNER with the mismatch samples of its rows (about 17 CPU minutes a run at tt) and prints bit
errors, access, split at SAE, read swing, the first and final codes, the cycles to DONE, the supply
current and the run's CPU time. It needs `signoff`, the project's
sign-off command on this machine (see `signoff help`), with ngspice 45, xschem, Verilator, Magic,
netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`,
and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, and the macro is not signed off.

## Design files

| path | content |
|---|---|
| cells/ | leaf cells (xschem): bitcell, precharge, sense_amp, write_driver, out_latch, wl_decoder, delay_line, dl_tap, timing, in_latch, latch_enable |
| spice/ | column (the drawn column's own level), sram_core and jasper_sram, hand-written SPICE |
| layout/ | column.tcl, the Magic script that draws the critical column into build/column |
| model/ | the read-path model, real-number SystemVerilog, one block a file |
| rtl/ | sram_ctrl, its d_cosim wrapper, and sram_ctrl_gated (the controller behind its clock gate, for the flow) |
| flow/ | the stock flow's configuration, constraints and post-CTS step, and flow.tcl, which runs it and reads the routed result back |
| benches/ | ngspice decks and the macro bench; `benches/cell_decks.tcl` writes cell_snm.sp and cell_write.sp, `benches/column_deck.tcl` writes column.sp |
| scripts/ | sizing rule, waveform measurements, and clk2q.tcl (the kit flip-flop's clock-to-Q by OpenSTA for the d_cosim delay) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet (doc/datasheet.md and its plots, generated by `make datasheet`), design review, design failures, records (doc/records) and attempts (doc/attempts) |
