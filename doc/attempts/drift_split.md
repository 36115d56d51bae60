# Drift after calibration: design attempts 2 and 3

The project's row `drift_split` (signoff/sram.toml, at least 100 mV) reads word 15 at ss, 1.98 V,
85 C with the code that calibration found at 1.62 V, -40 C forced in test mode (benches/drift.tcl,
the worst pair of doc/records/calsweep_drift.csv). Attempt 1 is the circuit as built at commit
b6f7ba6, listed in signoff/pending: calibration there takes the first pass plus two codes, the first
pass is code 2 cold and code 4 hot, so the cold code 4 is the first pass hot and leaves 52.5 mV
(53.4 mV in the calsweep record). This record holds attempts 2 and 3, each kept as a patch of the
schematics against b6f7ba6:

| attempt | patch | contents |
|---|---|---|
| 2 | drift_split_2.patch | the delay step's timed pull-up standard-vt instead of lvt (cells/dl_tap.sch) |
| 3 | drift_split_3.patch | the six-step head replaced by a copy of the delay line's mux path (cells/timing.sch) |

To rebuild an attempt: `git apply doc/attempts/drift_split_N.patch` on b6f7ba6, then `make`. Neither
patch touches the drawn column (layout/column.tcl draws no delay line or timing cell), so the
extracted column and column_load are those of b6f7ba6 in both.

Attempt 3 meets drift_split at ss (196.5 mV at the code it calibrates to cold, 142.7 mV at the
record's code) and, at tt, every row that the resolution and macro benches print with nominal
devices, all on b6f7ba6. It is not in the product yet: the read path has since changed (SAE and ISO
two inverters after the tap that closes the wordline, commit 99dca17, doc/attempts/read_swing.md),
and attempt 3 has not been measured with that change at every corner and with a calsweep record of
its own. Attempt 2 is not applied. At ff_hot the first pass of attempt 3 (code 3) lay below the
window of the b6f7ba6 record (codes 3 to 8), so the `resolution` bench fails there until
`make calsweep` has run on the circuit that carries it.

## Level and conditions of every figure

Signoff figures come from `signoff sim signoff/sram.toml BENCH ... --samples 0 -j 1`: nominal devices,
column 15 as drawn and extracted (capacitance only), columns 0 to 14 as column_load, the periphery as
schematic. The resolution rows carry two mismatch samples, so with `--samples 0` signoff prints their
figures and judges none of them ("Not a sign-off"); the drift rows carry none and are judged. The
short `resolution` bench reads the codes of the window that doc/records/calsweep_points.csv gives
for the point (ss 1.62 V, -40 C: codes 0 to 5; ss 1.98 V, 85 C and tt: codes 2 to 7); both attempts
found their first pass inside the windows at those points. At ff_hot attempt 3's first pass lies
below its window (codes 3 to 8), so that point ran as the full sweep (`sweep` bench, codes 0 to 15).

The drift figure of an attempt is the least split over both words at 1.98 V, 85 C at the code the
attempt calibrates to at 1.62 V, -40 C (first pass plus two), read off the hot run's sweep.csv
(dv_bl_mv), and confirmed with the `drift` bench with that code forced. The drift bench takes its
code from the worst row of doc/records/calsweep_drift.csv, so for each confirming run that row's
code was set by hand to the attempt's cold code and put back afterwards; the committed record is
unchanged.

The breakdown of the read path below comes from a one-off ngspice deck outside the repository (not
committed): the core (spice/sram_core.spice with the netlists of build/cells, the extracted column 15
and column_load), ideal pin drive, one read of word 15, nominal ss devices with the signoff corner's
model files and high resistance and capacitance, `.option klu bypass=1 reltol=3e-4` as the sweep
bench. One run at code 15 gives the head, the decoder, the wordline and the 16 taps; one at code 0
gives sense enable and the stages of the mux. Times are 50 % crossings of the rising or falling
edge that carries the read.

## Where the drift comes from

Attempt 1 (b6f7ba6), ps; "steps" divides by that point's tap step:

| segment | ss 1.62 V, -40 C | ss 1.98 V, 85 C | hot / cold | steps, cold | steps, hot |
|---|---|---|---|---|---|
| CLK to PCLK | 155.5 | 104.6 | 0.67 | | |
| PCLK to PD: head, six dl_tap | 468.5 | 409.3 | 0.87 | 5.79 | 5.54 |
| PD to WLENB fall (NAND3) | 125.8 | 129.4 | 1.03 | 1.56 | 1.75 |
| WLENB to PE3 rise (predecode NOR) | 265.4 | 158.5 | 0.60 | 3.28 | 2.14 |
| PE3 to WLB fall (row NAND) | 94.2 | 73.2 | 0.78 | 1.16 | 0.99 |
| WLB to WL15 rise (driver into the wordline) | 100.7 | 73.1 | 0.73 | 1.24 | 0.99 |
| PD to WL15 | 586.1 | 434.1 | 0.74 | 7.24 | 5.87 |
| PCLK to DLIN (PCLKB, DLIN NOR) | 208.1 | 130.9 | 0.63 | 2.57 | 1.77 |
| DLIN to T0 (first step) | 125.9 | 90.5 | 0.72 | 1.56 | 1.22 |
| tap step, T0 to T13 over 13 | 80.9 | 73.9 | 0.91 | 1 | 1 |
| T0 to TAP: mux (buffer, two pass-gate levels, OUTB, OUT) | 550.8 | 357.7 | 0.65 | 6.81 | 4.84 |
| TAP to SAE (NAND, 16/8 driver) | 152.0 | 112.7 | 0.74 | 1.88 | 1.53 |
| WL15 rise less SAE at code 0 | 17.8 | 151.5 | | 0.22 | 2.05 |
| WL15 rise to BL - BLB = 50 mV | 144.8 | 145.7 | | | |
| BL - BLB from 50 to 150 mV | 127.8 | 131.2 | | | |

The deck's WL15 less SAE at code 0, 0.22 and 2.05 steps, agrees with the calsweep record's 0.31 and
2.05 (the record's clock comes through a kit buffer). The wordline carries no resistance in these
netlists (the extraction is capacitance only and column_load lumps its wiring), so the driver's
output and the far end of WL15 are one node; its 10 to 90 % rise is 129.5 ps cold and 113.3 ps hot.

Of the 1.84 steps that the wordline loses against code 0 between the extremes, the wordline path
itself gives none: from PCLK it gains 1.62 steps (the head 0.25, PD to WL15 1.37). The sense-enable
side gains 3.45 steps: the DLIN gate 0.80, the first step's input 0.33, and the mux and SAE driver
2.32, of which the mux's pass-gate levels and output inverters alone give 1.97. The delay step changes
by 0.91 between the extremes, the logic on both paths by 0.53 to 0.78 (least in the mux's pass-gate
stages), and only the wordline-enable NAND3 (1.03) moves as the step does; the sense-enable side
simply holds more of that logic (about 956 ps cold: DLIN 208, the first step's excess over a step 45,
the mux 551, the SAE driver 152, against 586 ps on the wordline side after the head). The bitline
side does not move: the split reaches 50 mV 145 ps after the wordline at both extremes and grows at
the same rate.

What that says about the candidate changes:
- A tap whose timed device moves like logic (standard vt) brings the step's ratio from 0.91 towards
  the logic's, so the large fixed logic on the sense-enable side costs fewer steps hot: attempt 2.
- A replica of the wordline path in front of the delay line would add more logic (PD to WL15 moves
  by 0.74) to the side that already has the most, and would start the taps after the wordline: from
  these figures sense enable at code 0 would fire about 570 ps after the wordline cold with the head
  kept (about 1040 ps with it removed), so code 0 would pass. It does not address this drift and
  was not built.
- A shorter or longer head moves both extremes alike in steps (the six head steps are 5.79 and 5.54
  steps), so it is a shift, not a fix.
- Putting the mux's own stages on the wordline side, in place of the head's taps, cancels the largest
  term: attempt 3.

## Attempt 2: a standard-vt timed pull-up in the delay step

### What was changed and why

In cells/dl_tap.sch (every delay-line step and the six head steps) the second stage's pull-up MP2,
lvt 1.5/0.35 um, becomes a standard-vt 1.0/0.15 um pfet. A ten-step chain, each step loaded by a
tap buffer (own one-off deck, nominal devices, the step in ps averaged over six steps), gives:

| MP2 (W/L um) | tt | ss 1.62 V, -40 C | ss 1.98 V, 85 C | ss hot / cold | sf_cold | fs_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| lvt 1.5/0.35 (b6f7ba6) | 68.4 | 85.9 | 78.0 | 0.91 | 73.8 | 91.1 | 56.6 |
| standard 1.5/0.15 | 55.7 | 81.0 | 58.4 | 0.72 | 69.8 | 69.6 | 43.8 |
| standard 1.0/0.15 (attempt 2) | 64.8 | 97.2 | 66.8 | 0.69 | 86.0 | 78.5 | 50.6 |
| standard 0.9/0.15 | 67.5 | 103.1 | 69.8 | 0.68 | 91.0 | 81.2 | 51.2 |
| standard 0.84/0.15 | 69.5 | 107.5 | 72.1 | 0.67 | 94.7 | 83.2 | 51.8 |
| standard 1.5/0.25 | 86.1 | 128.2 | 85.1 | 0.66 | 119.8 | 107.4 | 64.4 |

1.0/0.15 keeps the tt step within 4 ps of the lvt step's. The price is the step's spread over the
process corners: the lvt pull-up was chosen because its spread follows the cell's long n-type pass
gate, and the standard-vt step is 17 % longer at sf_cold and 14 % shorter at fs_hot and ss hot.

### Figures

| figure | attempt 1, ss cold (record) | attempt 2, ss cold | attempt 1, ss hot (record) | attempt 2, ss hot |
|---|---|---|---|---|
| first_pass_code | 2 | 3 | 4 | 4 |
| cal_code | 4 | 5 | 6 | 6 |
| dv_first_mv | 39.8 | 130.4 | 53.4 | 64.6 |
| dv_cal_mv | 179.1 | 273.2 | 167.4 | 161.4 |
| code_split_mv | 68.3 | 73.6 | 54.9 | 46.5 |
| read_swing_mv | 338.2 | 451.2 | 309.5 | 305.2 |
| wl_close_ps | 87.7 | 89.0 | 65.6 | 66.2 |
| access_ns | 1.867 | 1.993 | 1.461 | 1.378 |
| errors | 0 | 0 | 0 | 0 |

Attempt 1's columns are the calsweep record (full sweep, doc/records/calsweep_points.csv). Attempt 2:
- `signoff sim signoff/sram.toml resolution --corner ss_cold --samples 0 -j 1 --out build/signoff/a2_r_cold`
- `signoff sim signoff/sram.toml resolution --corner ss_cold --at vdd=1.98 --at temp=85 --samples 0 -j 1 --out build/signoff/a2_r_hot`

Drift: the cold code 5 at 1.98 V, 85 C splits 114.9 mV (AAAA) and 115.2 mV (5555) in the hot run's
sweep.csv. Confirmed with code 5 set in the record's worst row:
`signoff sim signoff/sram.toml drift --corner ss_cold --at vdd=1.98 --at temp=85 --samples 0 -j 1 --out build/signoff/a2_d_hot`:
code 5, 0 errors, dv_mv 110.57 (drift_split met, drift_errors met), SO - SOB 44.7 mV, access 1.333 ns.

The code lost between the extremes falls from two to one: the first pass is 3 cold and 4 hot.
Cold, code 2 splits 43.5 to 46.7 mV and still reads wrong (SO - SOB at SAE -0.2 and -1.5 mV, the
isolation lag), so the first pass comes at code 3 with 130 mV, 56.8 mV more than one code's split
plus 30 mV, and the calibrated split and swing grow to 273 mV and 451 mV (limits 350 and 500). Hot,
one code adds 46.5 mV, at the 45 mV that two codes of guard need.

Not run for attempt 2: tt and the other corners. From the chain's steps, one code's split would grow
by about 17 % at sf_cold (80 to 82 mV in the record, so about 93 to 96 mV against 100) and shrink by
about 14 % at fs_hot (43 mV in the record, so about 37 mV, below the 45 mV that the guard needs);
these are estimates, not runs.

## Attempt 3: the head made of the mux's own stages

### What was changed and why

In cells/timing.sch the head's six dl_tap steps (PCLK to PD) are replaced by a copy of the path a
read takes through the delay line's mux after the selected tap: a tap buffer (0.64/0.42 um), a pass
gate switched on (the mux's tgate cell), a group inverter (0.64/0.42), a second pass gate switched on,
OUTB's inverter (2/1) and OUT's inverter (2/1) into PD. Each of the two inner nodes carries three
further tgate cells switched off, as each level of the mux does. The copy's last two stages drive
less than the mux's (OUTB drives PD's 3 um instead of TAPB's 14 um; PD drives the wordline-enable
NAND and a 0.84 um gate instead of the sense-enable NAND's 10 um), which sets the wordline about 0.7
steps after code 0 at ss; an equal load on OUTB (7 um, tried in the deck) put it 1.0 to 1.15 steps
after, where the cold first pass would have sat on the boundary between codes 3 and 4.

The wordline now waits for the same kinds of stage as sense enable waits for after the taps, so the
largest term of the drift cancels. The delay line, its step and the mux are unchanged, so one code's
split over the corners is as on b6f7ba6.

Deck figures (same one-off deck, code 15, SAE at code 0 taken as T0 plus SAE less T15):

| figure | ss 1.62 V, -40 C | ss 1.98 V, 85 C | tt (7 um on OUTB) |
|---|---|---|---|
| PCLK to PD (head), ps | 511.2 | 308.0 | |
| PD to WL15, ps | 584.8 | 428.7 | |
| tap step, ps | 80.9 | 73.9 | |
| WL15 less SAE at code 0, steps (7 um on OUTB) | 1.15 | 0.99 | 0.98 |
| WL15 less SAE at code 0, steps (as built) | 0.74 | 0.63 | |

The head now changes by 0.60 between the extremes, against 0.87 for the six steps, and the wordline
moves 0.11 steps the other way against code 0, against 1.84.

The head's own charge, from a one-off deck of the head alone on its own supply at tt (PCLK pulse of
3.9 ns every 8 ns, PD loaded by the wordline-enable NAND's input): 0.115 pC a cycle for the six
steps, 0.050 pC for the copy, so about 8 uA less at 125 MHz (the head runs on every cycle).

### Figures

| figure | ss cold, attempt 1 (record) | ss cold, attempt 3 | ss hot, attempt 1 (record) | ss hot, attempt 3 | tt, attempt 1 (record) | tt, attempt 3 |
|---|---|---|---|---|---|---|
| first_pass_code | 2 | 3 | 4 | 3 | 4 | 3 |
| cal_code | 4 | 5 | 6 | 5 | 6 | 5 |
| dv_first_mv | 39.8 | 83.0 | 53.4 | 87.1 | 62.0 | 83.8 |
| dv_cal_mv | 179.1 | 214.0 | 167.4 | 196.7 | 184.6 | 205.0 |
| code_split_mv | 68.3 | 59.1 | 54.9 | 53.9 | 58.7 | 58.7 |
| code_split_max_mv | 73.5 | 65.7 | 55.3 | 54.3 | 59.6 | 59.3 |
| read_swing_mv | 338.2 | 379.1 | 309.5 | 343.4 | 337.4 | 358.7 |
| wl_close_ps | 87.7 | 87.5 | 65.6 | 65.7 | 63.4 | 63.3 |
| access_ns | 1.867 | 1.926 | 1.461 | 1.377 | 1.349 | 1.275 |
| errors | 0 | 0 | 0 | 0 | 0 | 0 |

Attempt 3:
- `signoff sim signoff/sram.toml resolution --corner ss_cold --samples 0 -j 1 --out build/signoff/a3_r_cold`
- `signoff sim signoff/sram.toml resolution --corner ss_cold --at vdd=1.98 --at temp=85 --samples 0 -j 1 --out build/signoff/a3_r_hot`
- `signoff sim signoff/sram.toml resolution --corner tt --samples 0 -j 1 --out build/signoff/a3_r_tt`

Both extremes of ss now calibrate to the same code, 5: the first pass is code 3 cold and hot. The
drift figure is therefore the hot run's own calibrated split, 196.7 mV (AAAA; 196.8 mV for 5555),
and the other direction, the hot code 5 read cold, is the cold run's 214.0 mV. Confirmed with code 5
set in the record's worst row:
`signoff sim signoff/sram.toml drift --corner ss_cold --at vdd=1.98 --at temp=85 --samples 0 -j 1 --out build/signoff/a3_d_hot`:
code 5, 0 errors, dv_mv 196.51 (drift_split met, drift_errors met), SO - SOB 120.1 mV, access 1.367 ns.
The same bench with the record as committed (its worst row's code 4, which the drift rows read until
`make calsweep` runs on this circuit), `... --out build/signoff/a3_d_hot_rec`: code 4, 0 errors,
dv_mv 142.72, SO - SOB 71.5 mV (both drift rows met).

At the two ss points and tt, code 0 and the code below the first pass fail and the first pass lies
inside the window. Cold, at code 1 sense enable closes the wordline before it rises; code 2 splits 10.8 to 11.1 mV and
reads wrong. The split at the first pass is above one code's split plus 30 mV by 1.3 mV hot (87.1
against 83.9) and within it cold; the calsweep record has that at three points on b6f7ba6 too, and it
is judged nowhere in signoff. The wordline rises 25 ps later than on b6f7ba6 cold (clk_wl_ps 1247
against 1222 in the sweeps), 43 ps earlier hot (829 against 872) and 92 ps earlier at tt (785 against 877); access at the
calibrated code moves by +59 ps cold, -84 ps hot and -74 ps at tt.

At tt (nominal, 1.8 V, 25 C) the rows that the resolution bench prints stand within their limits:
one code adds 58.7 to 59.3 mV (at most 100; at least about 45 for the guard), the calibrated split is
205.0 mV (at least 100, at most 350), the read swing 358.7 mV (at most 500), the wordline falls
63.3 ps after SAE (at most 120) and the first pass is code 3 (1 to 13). The first pass moves from
code 4 to 3 at tt and the calibrated code from 6 to 5.

At ff_hot (1.98 V, 85 C) the short window (codes 3 to 8 from the record's first pass 5) failed:
`signoff sim signoff/sram.toml resolution --corner ff_hot --samples 0 -j 1 --out build/signoff/a3_r_ff`
stopped with "code 3, the lowest of the window 3..8, already passes". The full sweep,
`signoff sim signoff/sram.toml sweep --corner ff_hot --samples 0 -j 1 --out build/signoff/a3_sweep_ff`:
first pass 3 (record 5), calibrated code 5 (record 7), dv_first 93.2 mV (record 85.1), dv_cal 208.8 mV
(202.4), one code 56.7 to 58.6 mV (55.9 to 56.4), read swing 349.4 mV (342.4), wordline closing 42.3 ps
after SAE (42.1), access 0.984 ns (1.095), 0 errors, 13 passing codes, no pass below the first and no
fail above it. The split at the first pass is 6.5 mV above one code's split plus 30 mV.

The macro at tt, nominal devices, with calibration by the controller:
`signoff sim signoff/sram.toml macro --corner tt --samples 0 -j 1 --out build/signoff/a3_macro_tt`:

| figure | attempt 1 | attempt 3 | row and limit |
|---|---|---|---|
| idd_ma | 0.4389 | 0.42851 | supply_current at most 0.35; supply_current_target at most 0.30 |
| first_pass_code | 4 | 3 | first_pass_in_range 1 to 13 |
| final_code | 6 | 5 | |
| cal_fail | not recorded here | 0 | calibration_acts at most 0 |
| cal_cycles | not recorded here | 25 | calibration_cycles at most 40 |
| dv_sae_mv | not recorded here | 202.17 | bitline_split at least 100; split_bound at most 350 |
| read_swing_mv | not recorded here | 360.45 | read_swing at most 500 |
| access_ns | not recorded here | 1.2835 | read_access at most 4.0; read_access_typical at most 2.5 |
| errors | not recorded here | 0 | pattern at most 0 |
| unsensed_reads | not recorded here | 0 | |
| cpu_s | 1723 | 1257.9 | |

Attempt 1's idd_ma is the nominal figure that signoff/pending gives for the same command on the core
as signed off (column 15 extracted, columns 0 to 14 column_load), its first pass and final code are
the calsweep record's at tt, and its CPU time is signoff/pending's macro_cpu row; its other figures
were not kept. The supply current falls by 10.4 uA, of which about 8 uA is the head's own charge (from
the head-alone deck above); it stays over 0.35 mA, as listed in signoff/pending.

## Attempt 3 with the SAE lag of 99dca17 (measured at ss only)

Attempt 3's head (the timing.sch of 24ec511) merged into commit 546a256, which carries the SAE and
ISO lag, and run with the full forced-code sweep at the two ss extremes, nominal devices, column 15
extracted (`signoff sim signoff/sram.toml sweep --corner ss_cold --samples 0 -j 1` and the same with
`--at vdd=1.98 --at temp=85`):

| ss point | first pass / calibrated code | split at first pass | split at calibrated code | one code adds | read swing | SAE to WL fall | access |
|---|---|---|---|---|---|---|---|
| 1.62 V, -40 C | 2 / 4 | 97.0 mV | 247.6 mV | 64.9 mV | 246.2 mV | -13.1 ps | 1.950 ns |
| 1.98 V, 85 C | 2 / 4 | 116.6 mV | 226.2 mV | 52.3 mV | 220.6 mV | -4.3 ps | 1.373 ns |

Both extremes calibrate to code 4, so the code found cold reads hot with 226.2 mV (and the code
found hot reads cold with 247.6 mV), both words without error; codes 0 and 1 fail cold, as the
wordline has not risen when their tap closes it. The present circuit (99dca17, without attempt 3)
gives 78.9 mV for the same pair in the calsweep record. Not run yet with this combination: the other
corners, mismatch samples, the macro bench and `make calsweep`; until they have, attempt 3 stays
out of the product and drift_split stays listed.

## Not run

- Attempt 2 at tt and at the other corners; attempt 3 at sf_cold, fs_hot and the calsweep points
  other than ss at both extremes, tt and ff_hot.
- Mismatch samples: every run here is nominal, so no resolution row is judged.
- `make calsweep` on either attempt, so the records (calsweep_points.csv, calsweep_drift.csv) still
  describe b6f7ba6: the short windows, the drift bench's worst pair and its code come from them.
- The macro bench at any corner other than tt, with mismatch samples (supply_current and the macro's
  own rows are judged on two), and for attempt 2 at all.
- The core bench and the leaf benches (delay_line, wl_decoder): neither attempt changes a cell those
  benches judge rows on, except the delay_line bench's step for attempt 2, which has no row.

## Summary

| | drift figure at ss, 1.98 V, 85 C (cold code) | code lost between the extremes | rows seen missed |
|---|---|---|---|
| attempt 1 (b6f7ba6) | 52.5 mV at code 4 (drift bench); 53.4 mV in the record | 2 | drift_split |
| attempt 2 | 110.6 mV at code 5 (drift bench); 114.9 mV in the sweep | 1 | none at the two ss points; its split at sense enable cold is 273 mV and its swing 451 mV; fs_hot's code split estimated below 45 mV |
| attempt 3 (on b6f7ba6, not yet in the product) | 196.5 mV at code 5 (drift bench); 196.7 mV in the sweep; 142.7 mV at the record's code 4 | 0 | none at ss (both extremes), tt or ff_hot, nominal; the resolution bench's ff_hot window fails until `make calsweep` runs |


## Attempt 3 on the present timing cell, with the delay line held past its tap

This port is kept as drift_split_3_ported.patch (cells/timing.sch against the commit that adds the
patch, on which the delay line is already held past its tap) and is not yet in the product: it
moves the first passing code, so it waits for `make calsweep` on the circuit that carries it.
Attempt 3's head (the copy of the mux path, sizes as in drift_split_3.patch) replaces the six-step
head in the present cells/timing.sch, in which TAPB closes the wordline and SAE and ISO follow two
inverters later. The copy's last stage drives the wordline-enable NAND (0.84 and 2 um) and the
0.84 um gate of the patch; TAPB now carries 8 um of that NAND, against 14 um in the patch's note.
The delay line carries the hold past the selected tap (supply_current.md, third cut). Figures are
nominal devices, column 15 extracted, columns 0 to 14 column_load, periphery schematic:

| figure | ss 1.62 V, -40 C | ss 1.98 V, 85 C | tt | tt, record (546a256) | row and limit |
|---|---|---|---|---|---|
| first_pass_code | 2 | 2 | 2 | 3 | resolution_first_pass, 1 to 13 |
| cal_code | 4 | 4 | 4 | 5 | |
| dv_first_mv | 91.7 | 112.7 | 104.3 | 79.9 | first_pass_split (calsweep), one code plus 30 mV |
| dv_cal_mv | 241.6 | 225.4 | 233.5 | 213.4 | resolution_guard at least 100, resolution_split_bound at most 350 |
| code_split_mv (least, most) | 68.2, 75.2 | 52.0, 53.6 | 60.3, 61.2 | 57.7, 60.7 | resolution_code_split at most 100 |
| dv_so_cal_mv | 115.2 | 120.3 | 118.8 | | |
| read_swing_mv | 244.2 | 217.1 | 225.2 | 198.8 | resolution_read_swing at most 500 |
| wl_close_ps | -15.0 | -5.0 | -6.9 | -7.9 | resolution_wl_close at most 120 (tt) |
| sae_minus_wl_below_ps | 121.3 | 100.2 | 88.2 | 70.9 | |
| access_ns | 1.950 | 1.371 | 1.280 | 1.352 | |
| errors | 0 | 0 | 0 | 0 | |

Commands, each with `--samples 0 -j 1`: `signoff sim signoff/sram.toml resolution --corner ss_cold
--out build/h2-res-ss_cold`, the same with `--at vdd=1.98 --at temp=85 --out build/h2-res-ss_hot`,
and `--corner tt --out build/h2-res-tt`. Each ran the short window of the record, which held the
first pass at all three points. The resolution rows carry two samples, so signoff judged none of
them here.

Both ss extremes calibrate to code 4, so the cold code read hot is the hot run's own calibrated
split. Confirmed with code 4 set by hand in the worst row of the drift record (put back after the
run): `signoff sim signoff/sram.toml drift --corner ss_cold --at vdd=1.98 --at temp=85 --samples 0
-j 1 --out build/h2-drift-code4` gives code 4, 0 errors, dv_mv 225.83, SO - SOB 121.2 mV, access
1.376 ns (drift_split and drift_errors met). With the record as committed (its worst row's code 3,
`--out build/h2-drift-rec`): 0 errors, dv_mv 171.41 (both rows met).

The first pass moves from code 3 to 2 at tt and from 1 to 2 at ss 1.62 V, -40 C, so the calsweep
records describe the circuit no longer, and the short windows of the resolution bench stand on
them: `make calsweep` must run again. At tt and at ss 1.98 V, 85 C the split at the first pass
exceeds one code's split plus 30 mV (104.3 against 90.3 mV, and 112.7 against 82.0 mV), which the
first_pass_split row of the calsweep record would list; at ss 1.62 V, -40 C it is within (91.7
against 98.2 mV).

The head's own charge, from a one-off deck of the two heads on supplies of their own (tt and
ss_cold nominal, PCLK an ideal 3.9 ns pulse every 8 ns, PD loaded by the wordline-enable NAND's
0.84 and 2 um gates, not committed): six delay steps 115.4 fC a cycle at tt (93.3 fC at ss_cold),
the copy 48.1 fC (42.3 fC), so 67.3 fC less a cycle, about 8.4 uA at 125 MHz as the head runs on
every cycle. PCLK to PD: 361.5 ps for six steps, 267.9 ps for the copy at tt; 444.4 and 471.4 ps
at ss_cold.

Not run: ff_hot, sf_cold and fs_hot, mismatch samples, the macro bench and `make calsweep`.
