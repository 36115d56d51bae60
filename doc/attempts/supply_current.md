# Supply current: design attempts 2 to 4

The specification bounds the average supply current at 125 MHz, alternating read and write, at
0.35 mA at the typical corner (row `supply_current`, signoff/sram.limits.toml); the project's own
target is 0.30 mA (row `supply_current_target`, signoff/sram.toml). Attempt 1 is the circuit as
built at commit 7299bce, listed in signoff/pending. This record holds attempts 2 and 3: transistor
resizing experiments, recorded and not adopted. The schematics in cells/ stay as at 7299bce; each
attempt is kept as a patch of cells/*.sch against 7299bce:

| attempt | patch | contents |
|---|---|---|
| 2 | supply_current_2.patch | trims of the periphery, same topology |
| 3 | supply_current_3.patch | attempt 2 plus a smaller sense amplifier (cumulative, against 7299bce) |
| 4 | (in the product), supply_current_4_column.patch, supply_current_4_sense_latch.patch | the third cut: the delay line held past its tap, smaller clock drivers and gated input latches are in the product; the column's smaller devices and wiring, and the sense latch alone, are patches (sections "Third cut" below) |

Attempts 2 and 3 stand against 7299bce, attempt 4's patches against the commits that their
sections name. To rebuild an attempt: `git apply doc/attempts/supply_current_N.patch`, then `make
netlists column-lvs ctrl`. The patches change the schematics only. The drawn column (layout/column.tcl) and
the parameter file (params/sky130.tcl) keep the 7299bce sizes, so `make column` would not match
either attempt, and no extracted figure exists for them.

## Level and conditions of every figure

All figures below are from the schematic: leaf netlists from xschem (`make netlists`), and in the
core the critical column at its own level (spice/column.spice with the schematic leaf cells, no wire
loads inside the columns), as signoff/sram.toml sets for the core's benches. All runs are at tt
(1.8 V, 25 C). Runs with `--samples 0` are nominal, without mismatch; signoff judges no row that
carries samples in such a run, so the macro's figures below are printed figures, not judged rows.
The `supply_current` row itself is judged on two mismatch samples, which neither attempt has run.

A current of 1 uA at 125 MHz is 8 fC a cycle; the 7299bce figure of 0.37602 mA is 3.01 pC a cycle.
Meeting 0.35 mA takes 0.21 pC a cycle off that, and 0.30 mA takes 0.61 pC.

## Attempt 2: trims, same topology

### What was changed and why

The nets that move every read or every write carry wide gates sized for margins that the leaf
benches show with room at tt. Attempt 2 narrows the devices on those nets and the drivers of the
nets with them. Gate width taken off each control net in the 16 bits' leaf cells:

| net | moves on | gate removed (um) | of (um) |
|---|---|---|---|
| SAE | reads | 21.1 (out_latch MNQE, MNNE) | 86.7 |
| WDEN | writes | 25.6 (write_driver MNBW, MNLW) | 64.0 |
| PRE_B | every cycle | 10.9 (precharge MPL, MPR, MEQ) | 40.0 |
| ISO | reads and writes | 9.6 (sense_amp MPIL, MPIR) | 32.0 |

| cell | devices | 7299bce (W/L um) | attempt 2 | reason |
|---|---|---|---|---|
| out_latch | MNQE, MNNE (SAE-gated) | 1.5/0.15 | 0.84/0.15 | SAE load |
| out_latch | MNQD, MNND (data) | 1.5/0.15 | 0.84/0.15 | stacks kept matched; SON, SOBN load |
| out_latch | MPQ (Q pull-up) | 3/0.15 | 2/0.15 | NS load and Q's own diffusion |
| timing | SAE inverter MPSE/MNSE | 16/8 | 12/6 | lighter SAE; its own gate and drain charge |
| timing | SAEB NAND MPSA, MPSB, MNSA, MNSB | 5 | 4 | drives the smaller inverter |
| timing | ISO NAND MPIA, MPIB / MNIA, MNIB | 6/4 | 4/3 | lighter ISO |
| timing | WDEN inverter MPWE/MNWE | 3/1.5 | 2/1 | lighter WDEN |
| timing | PRE_B inverter MPPR/MNPR | 4/2 | 3/1.5 | lighter PRE_B |
| write_driver | MNBW, MNBD, MNLW, MNLD | 2.0/0.15 | 1.2/0.15 | WDEN, D and DB gates; bitline junctions |
| precharge | MPL, MPR (pull-ups) | 1.0/0.15 | 0.7/0.15 | PRE_B gates; bitline junctions |
| precharge | MEQ (equaliser) | 0.5/0.15 | 0.42/0.15 | minimum width |
| sense_amp | MPIL, MPIR (isolation) | 1.0/0.15 | 0.7/0.15 | ISO gates; bitline and SO/SOB junctions |

The drain and source areas and perimeters follow each width as drawn elsewhere in the cells (0.29 um
of diffusion at an outer terminal, 0.21 um between stacked devices). The size comments beside the
changed devices were brought up to the new widths; the write driver's and the precharge's
comments quote the ss_cold figures of the runs below.

### Leaf cells

Each leaf bench ran as `signoff sim signoff/sram.toml BENCH --corner tt --samples 0 -j 1`, on 7299bce
and on attempt 2. The sense_amp rows carry 16 samples, so they ran as
`signoff sim signoff/sram.toml sense_amp --corner tt --samples 16 -j 1` (worst of 256 amplifiers).

| row | figure | limit | 7299bce | attempt 2 |
|---|---|---|---|---|
| write_pull | write_driver.t_pull_ps | at most 400 ps | 193.9 | 290.4 |
| write_flip | write_driver.t_flip_ps | at most 2000 ps | 246.1 | 310.4 |
| write_leakage | write_driver.wd_leak_na | at most 25 nA | 0.0108 | 0.0585 |
| write_hiz | write_driver.hiz_shift_mv | at most 5 mV | 0.038 | 0.151 |
| precharge_restore | precharge.t_restore_ps | at most 1500 ps | 650.8 | 848.4 |
| precharge_split | precharge.split_mv | at most 10 mV | 0.017 | 0.277 |
| precharge_start_swing | precharge.write_swing_mv | at least 1550 mV | 1802.9 | 1806.8 |
| out_latch_delay_typical | out_latch.ol_delay_ps | at most 150 ps | 128.1 | 146.8 |
| out_latch_delay | out_latch.ol_delay_ps | at most 400 ps | 128.1 | 146.8 |
| out_latch_hold | out_latch.q_excursion_mv | at most 50 mV | 2.66 | 0.99, not judged (below) |
| out_latch_same_read | out_latch.q_same_read_mv | at most 150 mV | 95.2 | 67.8 |
| sa_offset | sense_amp.sa_offset_mv, 16 samples | at most 30 mV | 19.84 | 20.78 |
| sa_resolve | sense_amp.sa_resolve_ps, 16 samples | at most 250 ps | 118.5 | 119.1 |
| sa_to_q | sense_amp.sa_q_ps, 16 samples | at most 700 ps | 189.0 | 206.8 |

Every row judged at tt is met. The out_latch_hold row is not judged in the attempt-2 run: signoff
reports it as not measured, because 0.99 mV is so far under 50 mV that it takes the figure for one
printed in another unit, and the bench's run ends with exit status 1. The bench prints the figure in
mV, as on 7299bce (2.66 mV, judged and met). Declaring `as_printed = ["q_excursion_mv"]` on the
out_latch bench in signoff/sram.toml would let signoff judge it; that file is unchanged here, so the
row stands unjudged for attempt 2. The output latch's typical delay is within 3.2 ps of its 150 ps
bound.

Beyond the tt rows, the write driver and precharge benches ran once at ss_cold
(`signoff sim signoff/sram.toml BENCH --corner ss_cold --samples 0 -j 1`) on 7299bce and on attempt 2,
since the trims act most at the slow corner:

| row | limit | 7299bce ss_cold | attempt 2 ss_cold |
|---|---|---|---|
| write_pull | at most 400 ps | 266.9 | 386.4 |
| write_flip | at most 2000 ps | 367.3 | 469.6 |
| precharge_restore | at most 1500 ps | 1033.2 | 1399.5 |
| precharge_split | at most 10 mV | 2.37 | **18.9, missed** |
| precharge_start_swing | at least 1550 mV | 1621.3 | 1621.3 |

Attempt 2 misses precharge_split at ss_cold: 1.5 ns after PRE_B falls the bitlines are still 18.9 mV
apart, with the 0.7 um pull-ups and the 0.42 um equaliser. The write driver's pull is within 14 ps
of its bound there. The other corners were not run.

### Macro

`signoff sim signoff/sram.toml macro --corner tt --samples 0` (attempt 2 ran with `-j 1 --out
build/a2-macro`), schematic column level, tt nominal:

| figure | 7299bce | attempt 2 | row and limit |
|---|---|---|---|
| idd_ma | 0.37602 | **0.34973** | supply_current at most 0.35; supply_current_target at most 0.30 |
| access_ns | 1.2983 | 1.3012 | read_access at most 4.0; read_access_typical at most 2.5 |
| dv_sae_mv | 344.65 | 361.77 | bitline_split at least 100; split_bound at most 350 |
| read_swing_mv | 766.92 | 897.20 | read_swing at most 500 |
| errors | 0 | 0 | pattern at most 0 |
| final_code | 6 | 6 | |
| first_pass_code | 4 | 4 | first_pass_in_range 1 to 13 |
| cal_fail | not recorded | 0 | calibration_acts at most 0 |
| cal_cycles | not recorded | 25 | calibration_cycles at most 40 |
| unsensed_reads | not recorded | 0 | |
| cpu_s | 1547 | 1745.6 | |

The 7299bce column is the run of that commit made with the same command; "not recorded" marks
figures not kept from it. The CPU times come from a shared, loaded machine and are not a measure of
the circuit.

The supply current falls by 26.3 uA (7.0 %, 0.21 pC a cycle) to 0.34973 mA: 0.27 uA under the
specification's 0.35 mA, which is no margin for the two mismatch samples of the row, and 49.7 uA
over the 0.30 mA target. The calibration settles on the same codes and the access time moves by
3 ps. The split at sense enable grows by 17 mV to 361.8 mV, over the project's split_bound of
350 mV, and the read swing grows by 130 mV (already over 500 mV on 7299bce at this level). The
bitlines carry less capacitance in attempt 2 (narrower precharge, write-driver and isolation
devices on them), so the same cell current at the same calibrated code splits them further, and
the SAE and ISO edges come from weaker drivers; these runs do not separate the two causes.

### Split by block group

`signoff sim benches/supply_split.toml supply_split --corner tt --samples 0 -j 1 --out
build/supply-split-tt` accepted `--samples 0` but did not run: the bench's first step, the macro
bench, stopped with `macro: netnames: no .subckt column in .../cells.spice`. benches/macro.tcl reads
the column's level from the netlist that signoff assembles from the bench's cell list, and the
supply_split bench in benches/supply_split.toml does not list `column`. This does not depend on
either attempt. No charge-by-group figures exist for attempt 2; the breakdown in the README is of an
older variant.

## Attempt 3: attempt 2 and a smaller sense amplifier

### What was changed and why

The sense amplifier's SO and SOB (about 25 fF each) follow the bitlines through the isolation
devices while ISO is low and swing fully when the latch fires, so each read restores them. Attempt 3
narrows the latch; the channel length stays 0.3 um for matching.

| cell | devices | attempt 2 (W/L um) | attempt 3 |
|---|---|---|---|
| sense_amp | MNL, MNR (cross pair) | 4/0.3 | 3/0.3 |
| sense_amp | MPL, MPR (cross pair) | 2/0.3 | 1.5/0.3 |
| sense_amp | MNT (tail, on SAE) | 2.0/0.15 | 1.5/0.15 |

The gate area on each of SO and SOB falls from 1.8 to 1.35 um2, and SAE loses another 8 um of gate
over the 16 bits. By the area law the offset should grow by the square root of 4/3, about 1.15. The
patch also brings the size comments to the new widths, among them the tail's, which on 7299bce
reads 4.0 um beside a 2.0 um device, and the SAE load in the timing cell's comment.

### Leaf cells

`signoff sim signoff/sram.toml sense_amp --corner tt --samples 16 -j 1` (worst of 256 amplifiers):

| row | limit | 7299bce | attempt 2 | attempt 3 |
|---|---|---|---|---|
| sa_offset | at most 30 mV | 19.84 | 20.78 | 23.91 |
| sa_resolve | at most 250 ps | 118.5 | 119.1 | 120.8 |
| sa_to_q | at most 700 ps | 189.0 | 206.8 | 208.9 |

All three are met; the offset grows by a factor of 1.20 against 7299bce. The precharge bench loads
its bitlines with a sense amplifier, so it ran again (`signoff sim signoff/sram.toml precharge
--corner tt --samples 0 -j 1`, and at ss_cold): at tt restore 831.0 ps, split 0.136 mV, start swing
1806.8 mV, all met; at ss_cold restore 1375.9 ps (met) and split 16.8 mV, **missed** against 10 mV,
as in attempt 2. The write driver and output latch benches hold no sense amplifier and were not
run again.

### Macro

`signoff sim signoff/sram.toml macro --corner tt --samples 0 -j 1 --out build/a3-macro`, schematic
column level, tt nominal:

| figure | 7299bce | attempt 2 | attempt 3 |
|---|---|---|---|
| idd_ma | 0.37602 | 0.34973 | **0.33837** |
| access_ns | 1.2983 | 1.3012 | 1.2978 |
| dv_sae_mv | 344.65 | 361.77 | 378.33 |
| read_swing_mv | 766.92 | 897.20 | 921.49 |
| errors | 0 | 0 | 0 |
| final_code | 6 | 6 | 6 |
| first_pass_code | 4 | 4 | 4 |
| cal_fail | not recorded | 0 | 0 |
| cal_cycles | not recorded | 25 | 25 |
| unsensed_reads | not recorded | 0 | 0 |
| cpu_s | 1547 | 1745.6 | 1803.5 |

The supply current falls by 37.7 uA from 7299bce (10.0 %, 0.30 pC a cycle), 11.4 uA of it from the
smaller sense amplifier, to 0.33837 mA: 11.6 uA (3.3 %) under the specification's 0.35 mA and
38.4 uA over the 0.30 mA target. The codes, the errors and the access time are as on 7299bce. The
split at sense enable grows to 378.3 mV, 28 mV over split_bound, and the read swing to 921.5 mV.
The likely cause is the same as in attempt 2: SO and SOB load the bitlines until ISO rises, and
they are smaller; these runs do not show it directly.

The supply split was not run for attempt 3, for the reason given under attempt 2.

## Not run

- The supply split by block group, for both attempts (bench defect above).
- The macro with mismatch (`--samples 2`), on which the supply_current row is judged, and the macro
  at any corner other than tt.
- The core bench (head margin, wordline close after SAE) and the resolution bench, whose
  resolution_wl_close row (SAE to wordline fall, at most 120 ps at tt) depends on the SAE driver that
  both attempts narrow.
- The leaf benches at corners other than tt, except write_driver and precharge at ss_cold.
- The drawn column: the layout keeps the 7299bce sizes.
- A check of the timing cell's claim that the 32 isolation gates close before the latch has moved,
  with the 4/3 um ISO NAND: the comment is kept as it stands and was not checked again.

## Summary

| | idd_ma at tt | against 0.35 mA | against 0.30 mA | rows missed |
|---|---|---|---|---|
| 7299bce | 0.37602 | over by 26.0 uA | over by 76.0 uA | (signoff/pending) |
| attempt 2 | 0.34973 | under by 0.27 uA | over by 49.7 uA | split_bound (361.8 mV); precharge_split at ss_cold (18.9 mV); out_latch_hold not judged |
| attempt 3 | 0.33837 | under by 11.6 uA | over by 38.4 uA | split_bound (378.3 mV); precharge_split at ss_cold (16.8 mV); out_latch_hold not judged |

All figures are nominal at tt on the schematic column level. The read_swing row is over 500 mV at
this level on 7299bce as well. Neither attempt reaches the 0.30 mA target by resizing alone.

## On the core as signed off now

After these runs the core's benches moved to the critical column extracted, with columns 0 to 14 as
`column_load` (the column's level with the drawn wiring lumped). On that core the circuit of
attempt 1 draws 0.4389 mA at tt, nominal devices (`signoff sim signoff/sram.toml macro --corner tt
--samples 0`), 63 uA more than on the level without wire loads. Attempt 3's saving of 37.7 uA,
if it carried over, would leave about 0.40 mA, so neither attempt meets 0.35 mA on the core as
signed off, and neither has been adopted: attempt 2 also misses the precharge split at ss_cold and
both push the split at SAE over 350 mV at tt.

## Third cut: the delay line held past the selected tap

Each delay step gains an enable (cells/dl_tap.sch): a 4.0 um footer under its first stage's
pull-down and a minimum keeper on its inner node. The delay line decodes the enables from the
code (step j runs while the code is at least j; step 0 always, the dummy never), so the steps past
the selected tap stay still. The code changes only while the line's input is low, so no enable
changes during a read and nothing pulses. The first stage's N1 grows from 0.64 to 0.74 um so that
the step keeps its delay through the footer. Figures from the delay_line bench (schematic, nominal
devices), before (the circuit at d868367 with this bench) and after:

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| charge a read, code 0 (fC) | 490.3 | 85.1 | 411.0 | 72.5 |
| charge a read, code 7 (fC) | 490.4 | 269.2 | 411.0 | 227.2 |
| charge a read, code 15 (fC) | 490.4 | 489.2 | 411.0 | 412.5 |
| code 0, IN to OUT (ps) | 363.5 | 361.1 | 612.2 | 609.0 |
| code 7 (ps) | 814.8 | 814.3 | 1181.0 | 1177.5 |
| code 15 (ps) | 1329.7 | 1330.7 | 1830.5 | 1827.8 |
| step (ps) | 64.41 | 64.56 | 81.25 | 81.19 |
| code 15, falling edge (ps) | 1616.8 | 1665.6 | 2371.5 | 2479.4 |

Commands: `signoff sim signoff/sram.toml delay_line --corner tt --out build/h1-before-tt` and
`--corner ss_cold`, then the same after the change with `build/h1-after-tt` and
`build/h1-after-ss_cold`. Every code's delay moves by at most 2.4 ps at tt and 4.5 ps at ss_cold.
Each step that runs adds 26.3 fC at tt (codes 0 and 7). At the calibrated code of the calsweep
record at tt (5), a read would save about 0.27 pC by that slope (not run at code 5), about 17 uA at
125 MHz with a read every other cycle. The falling edge at code 15 is 49 ps (tt) and
108 ps (ss_cold) slower, from the footer's and keeper's junctions on the inner node; it has no row.
At the other three corners a one-off deck (not committed) ran the line as before (the delay_line
netlist of d868367) and as held, side by side with the bench's drivers and loads, nominal devices:

| corner | code 0 (ps) before, after | code 7 | code 15 | step (ps) before, after |
|---|---|---|---|---|
| ff_hot | 255.5, 254.2 | 628.7, 630.1 | 1055.4, 1058.5 | 53.27, 53.59 |
| sf_cold | 479.1, 477.1 | 966.2, 972.0 | 1520.2, 1534.7 | 69.53, 70.51 |
| fs_hot | 473.3, 470.3 | 1080.1, 1071.8 | 1771.4, 1759.0 | 86.59, 85.82 |

The step moves by +0.6 % at ff_hot, +1.4 % at sf_cold and -0.9 % at fs_hot, so one code's split at
those corners moves by about as much. Not run: the core, macro and supply split benches.

## Third cut: control drivers of low fan-out shrunk

In cells/timing.sch the drivers whose gate load is well under four times their own input are made
smaller, with the nets that move every cycle in view; none is grown:

| driver | before (p/n um) | after | load it drives | fan-out before, after |
|---|---|---|---|---|
| CLKB inverter (MPCB, MNCB) | 2.0/1.0 | 1.28/0.64 | CK inverter and the PCLK NAND, about 4.4 um | 1.5, 2.3 |
| CK inverter (MPCK) | 0.64/0.42 | 0.42/0.42 | the LEN NAND, 1.42 um (now 1.06 um) | 1.4, 1.3 |
| LEN NAND pull-ups (MPXA, MPXB) | 1.0 | 0.64 | the LENB driver, 1.92 um | 1.4, 1.8 |

About 2 um of gate and 1.5 um of drain come off the clock, CK and PRE_B nets, which move every
cycle: by hand about 9 fC a cycle, near 1 uA (not measured). The core bench at tt (`signoff sim
signoff/sram.toml core --corner tt -j 1`, schematic, `build/h3-core-before` and `build/h3b-core`)
reads the same data, with the clock to wordline 785.0 ps before and 793.3 ps after, clock to SAE
at code 15 1791.5 and 1798.7 ps, SAE to the wordline's fall -7.1 and -6.6 ps, access at code 15
1949 and 1958 ps. The resolution bench at tt (`--samples 0 -j 1 --out build/h3b-res-tt`) gives
first pass 2, calibrated code 4, 233.6 mV at the calibrated code, one code 60.7 mV, SO - SOB
119.9 mV, read swing 224.6 mV, access 1.2875 ns, against 233.5 mV, 60.3 mV, 118.8 mV, 225.2 mV and
1.2801 ns before. The SAE NAND (5/5 um into a 2/1 um inverter) stays: 3/3 um took about 30 ps off
SAE's lag behind the wordline's closing tap at tt (`build/h3-res-tt`: SO - SOB at the calibrated
code 91.5 mV, the split 199.5 mV). Not run: the other corners.

With the held delay line, the smaller clock drivers and the head of drift attempt 3 (drift_split.md,
not yet adopted), the macro at tt, nominal devices, column 15 extracted (`signoff sim
signoff/sram.toml macro --corner tt --samples 0 -j 1`): idd_ma 0.40983, 0 errors, first pass 2,
final code 4, 25 cycles of calibration without failure, access 1.2933 ns, split at SAE 230.99 mV,
read swing 224.49 mV, 942.6 s of CPU. Against the 0.4389 mA of the circuit before (signoff/pending,
nominal) that is 29 uA less.

## Third cut: array and sense groups

This section records the third cut's changes to the sense amplifier, the output latch, the write
driver and the drawn column, made on the charge budget of the architecture's section "Supply
current, third cut" and the design review's third round (T2, T8), with the other groups as in the
second cut. None is adopted yet. Every step takes capacitance off the bitline in a read (SO and SOB
follow it through the isolation devices, so the sense node and the output latch's input gates are
part of C_bit), which breaks the code split's window at sf_cold (below, "Split a code at sf_cold")
unless the cell is sized again by the rule. Step 2 alone already moves the rule's pass gate from
1.52 to 1.53 um and its pull-up from 1.49 to 1.50 um (`make size` with the output latch's input
gates at 0.42 and 0.64 um in params/sky130.tcl). The four steps wait for that resize and are kept as
supply_current_4_column.patch (cells/sense_amp.sch, cells/out_latch.sch, cells/write_driver.sch and
layout/column.tcl against the commit that adds the patch). The out_latch bench would then need
`as_printed = ["q_excursion_mv"]`: its hold excursion falls to about 1 mV, which signoff takes for a
figure without its prefix.

### Changes

| step | cell | devices | second cut (W/L um) | third cut | reason |
|---|---|---|---|---|---|
| 1 | sense_amp | MPL, MPR (pfet pair) | 2.0/0.3 | 1.68/0.15 | least area in four drawn fingers; moves the offset by 0.3 mV at tt |
| 1 | sense_amp | MNL, MNR (nfet pair) | 4.0/0.3 | 2.4/0.3 | the least that keeps sa_offset within 30 mV at every corner |
| 1 | sense_amp | MNT (tail, on SAE) | 2.0/0.15 | 1.68/0.15 | four fingers of the least width |
| 1 | sense_amp | MPIL, MPIR (isolation) | 1.0/0.15 | 0.75/0.15 | with the smaller latch, SO and SOB follow the bitlines as closely as through 1.0 um before |
| 2 | out_latch | MPA, MPB / MNA, MNB (input inverters) | 1.0 / 0.5 | 0.64 / 0.42 | lighter SO and SOB loads |
| 2 | out_latch | MNQE, MNQD (pull-down stack) | 1.5 | 0.7 | SAE and SON load |
| 2 | out_latch | MNNE, MNND (NAND stack) | 1.5 | 0.84 | SAE and SOBN load |
| 2 | out_latch | MPQ (Q pull-up) | 3.0 | 2.5 | within the 150 ps typical delay |
| 3 | write_driver | MNBW, MNBD, MNLW, MNLD | 2.0/0.15 | 1.35/0.15 | the least width that meets write_pull at fs_hot, the slowest corner for it |
| 4 | column layout | order and wiring | write driver, sense amplifier, precharge from the foot | sense amplifier, write driver, precharge | SO and SOB end at the amplifier, which sits at the foot; the bitlines come down only to the isolation devices |

In the drawn column the signal lines (bitlines, SO, SOB) are at the least metal 2 width of
0.14 um between their via pads, the VSS lines stand at the column's edges, and VDD comes down
between SO and SOB only as far as the amplifier's n tap. The p rows of the amplifier keep the n
rows' pitch with 0.44 um diffusions for the shorter fingers.

### Leaf rows at the five corners

Each bench ran alone at one corner (`signoff sim signoff/sram.toml BENCH --corner C -j 1`),
schematic, on the committed sizes. The sense_amp rows carry 16 samples (worst of 256 amplifiers);
the others are nominal.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| sa_offset (mV) | at most 30 | 27.03 | 26.09 | 26.72 | 26.09 | 25.16 |
| sa_resolve (ps) | at most 250 | 109.8 | 133.2 | 100.5 | 107.5 | 160.4 |
| sa_to_q (ps) | at most 700 | 200.3 | 310.9 | 161.1 | 310.7 | 301.1 |
| out_latch_delay_typical (ps) | at most 150, tt only | 144.7 | | | | |
| out_latch_delay (ps) | at most 400 | 144.7 | 232.4 | 110.8 | 243.9 | 195.3 |
| out_latch_hold (mV) | at most 50 | 1.12 | 0.99 | 1.56 | 0.95 | 1.36 |
| out_latch_same_read (mV) | at most 150 | 69.0 | 57.8 | 77.2 | 55.1 | 67.7 |
| write_pull (ps) | at most 400 | 265.4 | 354.0 | 224.3 | 284.1 | 386.9 |
| write_flip (ps) | at most 2000 | 292.8 | 441.6 | 234.8 | 339.9 | 432.9 |
| write_leakage (nA) | at most 25 | 0.069 | 0.016 | 0.156 | 0.0035 | 0.068 |
| write_hiz (mV) | at most 5 | 0.371 | 0.0024 | 3.12 | 0.032 | 0.171 |
| precharge_restore (ps) | at most 1500 | 603.3 | 965.5 | 468.2 | 969.4 | 613.6 |
| precharge_split (mV) | at most 10 | 0.0037 | 1.12 | 0.0001 | 1.03 | 0.0067 |
| precharge_start_swing (mV) | at least 1550 | 1805.8 | 1621.3 | 1982.7 | 1626.2 | 1627.9 |

Every row is met. The out_latch_hold figures are printed in mV but signoff reports the row as not
measured, since they lie so far under 50 mV that it takes them for another unit (as in attempt 2);
the sign-off configuration's out_latch bench needs `as_printed = ["q_excursion_mv"]`, which is not
part of this change. On the second cut the same runs gave sa_offset 19.84 mV, sa_resolve 118.5 ps
and sa_to_q 189.0 ps at tt (16 samples), and out_latch_delay 128.1 ps at tt. The write driver at
1.2 um met write_pull at ss_cold (388.1 ps) but missed it at fs_hot (432.0 ps); 1.3 um gave
400.7 ps there.

### Charge

The charge each change saves was measured on small decks of one column at tt, nominal devices,
with the schematic leaf netlists, the kit's models and ideal control edges, outside signoff:

- read: a sense amplifier and its output latch with a kit buffer and 10 fF on Q, bitlines held
  100 mV apart through 5 kohm onto 25 fF, SAE for 2 ns and ISO 50 ps after it, two reads of
  opposite data so that Q moves each time. The figure is the charge from the cells' supply, from
  the bitline sources (which restore SO or SOB through isolation after SAE falls), and into the
  SAE and ISO gates, for one read. The drawn SO and SOB wiring is lumped on them.
- write: a precharge, write driver, isolated sense amplifier, 16 schematic bitcells and the drawn
  bitline wiring lumped, one write each way with its precharge. The figure is the column's supply
  charge and the charge into the WDEN gates, for one write.

| state | read (fC a column) | write (fC a column) |
|---|---|---|
| second cut, second-cut wiring (SO 7.06 fF, bitline 12.57 fF) | 116.8 | 81.2 |
| step 1, sense amplifier | 99.1 | 79.8 |
| step 2, output latch | 89.9 | 79.8 |
| step 3, write driver | 89.9 | 74.6 |
| step 4, drawn wiring (SO 5.20 fF, bitline 9.69 fF) | 86.1 | 69.2 |

Over 16 columns the four steps save 0.49 pC a read and 0.19 pC a write, 0.68 pC a pair or about
43 uA at 125 MHz by this count. The output latch on its own bench (same deck with separate supplies
for the latch and the SAE buffer, tt) draws 32.2 fC a read against 37.4 fC, and its SAE buffer
15.4 fC against 18.5 fC.

### Wiring of the drawn column

Capacitance-only extraction (`make column-layout column-lvs column-load`, scripts/column_load.tcl),
each net's own capacitance and its coupling capacitors summed:

| net | second cut (fF) | third cut (fF) |
|---|---|---|
| BL / BLB | 12.57 / 12.67 | 9.69 / 9.83 |
| SO / SOB | 7.06 / 6.60 | 5.20 / 4.77 |
| SAE | 2.28 | 2.02 |
| ISO | 1.34 | 1.19 |
| WDEN | 1.41 | 1.33 |
| D | 1.69 | 1.57 |
| PRE_B | 1.28 | 1.26 |
| WL0 to WL15 | 1.58 to 1.59 | 1.56 to 1.57 |

`signoff run signoff/column.toml -j 1` gives SIGNOFF PASS (DRC, LVS, extraction, the layout fault,
column_pattern 0 in every sample at the five corners). SO and SOB stay above the 3 fF aim: of SO's
5.20 fF, 1.94 fF is coupling to SOB, 1.38 fF to VDD, 0.94 fF to VSS and 0.58 fF to the tail, mostly
from the cross quad's crossing tracks, gate bars and the drain and source strips between them,
which a shorter line does not remove.

### Macro at tt

`signoff sim signoff/sram.toml macro --corner tt --samples 0 -j 1`, nominal devices, column 15
extracted from the drawn column and columns 0 to 14 as column_load with its wiring, the other
blocks as in the second cut:

| figure | second cut | third cut, these steps | row and limit |
|---|---|---|---|
| idd_ma | 0.4389 | **0.38875** | supply_current at most 0.35 |
| errors | 0 | 0 | pattern at most 0 |
| access_ns | 1.364 and 1.369 (2 samples) | 1.3514 | read_access at most 4.0 |
| dv_sae_mv | 218 and 213 (2 samples) | 250.7 | bitline_split 100 to 350 |
| read_swing_mv | 227 and 222 (2 samples) | 225.6 | read_swing at most 500 |
| first_pass_code, final_code | 3, 5 | 3, 5 | first pass 1 to 13 |
| cal_cycles | 25 | 25 | at most 40 |

The second cut's idd_ma is the nominal run recorded above; its other figures come from the two tt
samples of its CI run (README), which this nominal run does not repeat. The supply current falls by
50.2 uA (11.4%), more than the 43 uA that the small decks count, and stays 38.9 uA over the locked
0.35 mA. The split at SAE rises by about 35 mV: the bitlines now carry less capacitance (wiring,
drains and the smaller SO and SOB behind the isolation devices) at the same delay step.

### Split a code at sf_cold

`signoff sim signoff/sram.toml resolution --corner sf_cold --samples 0 -j 1` (the short forced-code
sweep, codes 0 to 5, column 15 extracted, nominal devices) gives a split of 108 mV a code near the
calibrated code (110.5 mV the largest), against 100 mV for resolution_code_split, and 346.0 mV at
the calibrated code 4 against 350 mV for the split bound; the read swing is 326.2 mV, the access
1.664 ns, and no read fails. The second cut gives 84.2 mV a code (92.95 mV the largest) and
281.0 mV at this point (the same bench, nominal, at 529a1d5; the calsweep record's 93.1 mV there is
the split at the first passing code). The bitline now slews faster for the same cell current: on the small read deck above with
a 40 uA cell current onto 30 fF, the bitline falls at 0.969 mV/ps on the second cut, 1.064 mV/ps
with the step-1 amplifier (its SO or SOB follows the bitline through isolation) and 1.155 mV/ps
with the drawn wiring as well, 19% faster; the split a code rises by 28% (84.2 to 108 mV), the
rest from the smaller output latch's gates on SO and SOB, which the read deck does not hold. The code
split's window ties the cell current to the bitline capacitance and the delay step, so taking
capacitance off the bitline asks for a weaker cell or a shorter step (the sizing rule run again on
the new extraction), which this change does not make.

The sizing rule (scripts/size.tcl on the new extraction) with a copy of the parameter file that
carries the third-cut periphery (write driver 1.35, isolation 0.75, sense pair 2.4/0.3 and
1.68/0.15, latch input gates 0.42 and 0.64 um) finds C_bit 25.6 fF by hand at tt (30.8 fF with
the second-cut periphery) and puts the code split's corner spread at the window's centre with a
pass gate 1.89 um long in place of 1.52 um, 52.8 to 85.2 mV over the corners. That cell would make
the wordline 257.3 fF extracted in place of 215.9 fF, about 0.15 pC a pair (9 uA) more. The
project's parameter file still holds the second-cut periphery.

### Measured and not adopted

A two-sided write (the undriven bitline held at VDD through a pfet while WDEN is high, from a local
WDEN inverter; also a pfet gated by the other bitline, with and without the data in series) kept the
undriven bitline within 238 to 358 mV of VDD instead of 788 mV, but the write deck above drew
75.9, 70.8 and 70.4 fC a write against 69.2 fC, and the far cell flipped in 785 to 788 ps against
795 ps. The cell draws its current from the high bitline until it flips whether or not the line
is held, and the flip is set on the driven side. The write driver stays one-sided.

An output latch in which SAE gates one nfet shared by the set and reset paths, with a separate
inverter driving Q (review T8), lost its data in the out_latch bench's hold case (Q moved by
1.80 V, tt), because SO and SOB both low with SAE low join the two latch nodes through the shared
device; its fastest variant took 166 ps against the 150 ps typical row. Its latch drew 25.8 to
27.8 fC a read on the bench above.

### Not run

- The macro at any corner but tt and with mismatch samples, the core bench, and the supply split
  by block group.
- The resolution bench at the other corners and with mismatch samples.
- The out_latch_hold row is printed but not judged (above).

## Third cut: the sense latch alone, isolation kept

Kept as supply_current_4_sense_latch.patch (cells/sense_amp.sch and layout/column.tcl against commit
529a1d5, on which every figure of this section was taken); not adopted.

The third cut's smaller sense amplifier also narrowed the isolation devices, and with the write
driver and the shorter bitlines it took capacitance off BL and BLB. Here only the latch shrinks:
the pfet pair is 1.68/0.15 um in four fingers of the least width, the nfet pair 2.4/0.3 um and the
tail 1.68/0.15 um, while the isolation devices stay at 1.0/0.15 um, in the schematic and in the
drawn column.

### Leaf cells

`signoff sim signoff/sram.toml sense_amp --corner C --out build/sa-C`, schematic, worst of 16
samples at each corner:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| sa_offset (mV) | at most 30 | 26.09 | 25.47 | 26.09 | 25.47 | 24.53 |
| sa_resolve (ps) | at most 250 | 117.66 | 144.24 | 104.65 | 116.67 | 172.92 |
| sa_to_q (ps) | at most 700 | 189.72 | 284.14 | 150.19 | 269.43 | 237.17 |

The output latch reads SO and SOB, so its bench ran at tt (`signoff sim signoff/sram.toml
out_latch --corner tt --out build/sa-ol-tt`, schematic, the output latch of the second cut): delay
128.09 ps (at most 150 typical), hold 2.66 mV, same read 95.20 mV, all met.

### Drawn column

`make column-layout column-lvs column-load`, then `signoff run -j 2 signoff/column.toml` gives
SIGNOFF PASS (DRC, LVS, extraction, the layout fault, column_pattern 0 in every sample). The column
is 60.78 um tall against 61.60 um. Wiring per net, extracted (capacitance to VSS as lumped in
column_load), against the same flow run on the second cut:

| net | second cut (fF) | latch alone (fF) | change (fF) |
|---|---|---|---|
| BL / BLB | 12.565 / 12.670 | 12.441 / 12.546 | -0.124 / -0.124 |
| SO / SOB | 7.064 / 6.597 | 6.669 / 6.220 | -0.395 / -0.377 |
| SAE | 2.276 | 2.155 | -0.121 |
| ISO | 1.337 | 1.332 | -0.005 |
| WDEN | 1.409 | 1.410 | +0.001 |
| D, PRE_B, WL0 to WL15 | | | unchanged |

The bitlines lose 0.124 fF of wiring each (0.085 fF to VSS and 0.034 fF to SO), where they cross
the shorter amplifier. The isolation devices' junctions on BL and BLB are as before, but SO and
SOB, which follow the bitlines through them while ISO is low, carry less gate and drain.

### Split a code at sf_cold

`signoff sim signoff/sram.toml resolution --corner sf_cold --samples 0 --out build/sa-res-sf`
(short forced-code sweep, column 15 extracted, columns 0 to 14 as column_load, nominal devices),
against the same command on the second cut (`build/base-res-sf`), which repeats the calsweep
record's point to the last digit:

| figure | second cut | latch alone | row and limit |
|---|---|---|---|
| code_split_mv | 84.21 | 90.555 | resolution_code_split, at most 100 |
| code_split_max_mv | 92.953 | 93.549 | |
| dv_first_mv | 93.106 | 94.364 | |
| dv_cal_mv | 280.98 | 292.98 | resolution_split_bound, at most 350 |
| dv_so_cal_mv | 111.4 | 132.69 | |
| read_swing_mv | 282.26 | 282.92 | at most 500 |
| first pass, calibrated code | 2, 4 | 2, 4 | |
| access_ns | 1.6642 | 1.6505 | |
| errors | 0 | 0 | |

The split a code rises by 7.5% (6.3 mV) and the split at the calibrated code by 4.3%, within both
limits at this point. The calsweep record's 93.1 mV for the second cut at this point is its split
at the first passing code (dv_first_mv); its split a code there is 84.21 mV. The split
between SO and SOB at the calibrated code grows by 19%, since the smaller latch follows its
bitline more closely.

### Macro at tt

`signoff sim signoff/sram.toml macro --corner tt --samples 0 --out build/sa-macro`, nominal devices,
column 15 extracted and columns 0 to 14 as column_load (no redefinition warning on `column` in the
log):

| figure | second cut | latch alone | row and limit |
|---|---|---|---|
| idd_ma | 0.43899 | **0.42189** | supply_current, at most 0.35 |
| errors | 0 | 0 | pattern, at most 0 |
| access_ns | 1.364 and 1.369 (2 samples) | 1.3514 | read_access, at most 4.0 |
| dv_sae_mv | 218 and 213 (2 samples) | 220.26 | bitline_split, 100 to 350 |
| read_swing_mv | 227 and 222 (2 samples) | 207.93 | read_swing, at most 500 |
| first pass, final code | 3, 5 | 3, 5 | |
| cal_cycles, cal_fail, unsensed_reads | 25 | 25, 0, 0 | at most 40 |

The second cut's idd_ma is its nominal run at tt; its other figures come from the two tt samples
of its CI run, which this nominal run does not repeat. The supply current falls by 17.1 uA (3.9%)
and stays 71.9 uA over the specification's 0.35 mA.

### Split a code at sf_cold with mismatch

`signoff sim signoff/sram.toml resolution --corner sf_cold --samples 2 -j 1 --out
build/sa-res-sf-s2`, the two samples on which the row is judged: split a code 102.22 and 77.76 mV,
so resolution_code_split is **missed** (at most 100 mV) in sample 1. The split at the calibrated
code is 318.4 and 329.3 mV (at most 350), the read swing 304.2 and 336.2 mV, first pass 2 and 3,
no errors. The README gives 93.1 mV as the highest split a code over the five corners of the
second cut's CI run (two samples each); the second cut was not run with samples here. The latch
shrink alone is therefore not adopted as it stands: like the rest of the third cut's column, it
asks for the cell sized again by the rule on the new extraction, or a shorter delay step.

### Not run

- The sampled resolution bench on the second cut, and at corners other than sf_cold on either.
- The macro at corners other than tt and with mismatch samples; the supply split by block group.
- The precharge bench, which loads its bitlines with a sense amplifier.
- The sizing rule (`make size`) on this extraction.
