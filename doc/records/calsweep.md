# Forced-code sweep records

`make calsweep` runs the `sweep` bench (benches/sweep.tcl, every code 0 to 15) once at each point of
the sweep and gathers the results here. Every file is generated, and its first line names the
command, the points it covers, the date and the commit that was simulated. The `sweep` bench has no
rows in `signoff/sram.toml`: at 18 to 25 CPU minutes a run it is too long for CI, where the short
`resolution` bench (below) stands for it.

| file | content |
|---|---|
| calsweep.csv | every read of every point: a line a code and word |
| calsweep_points.csv | the calibration and its guard at each point, or the reason that its run failed |
| calsweep_drift.csv | the supply and temperature drift pairs, the worst one marked |
| calsweep.png | shmoo: code against point, pass or fail, the least split, the calibrated code framed |

## State of the record

All 12 points ran on the present circuit (SAE and ISO two inverters after the tap that closes the
wordline, commit 99dca17), nominal devices, word 15 read through the critical column 15 as drawn and
extracted (capacitance only), columns 0 to 14 as column_load, the periphery as schematic. The two ss
points ran at commit 546a256 and the other ten at 546a256 with the two ss points' records written
into the work tree (no circuit file changed). Eight core-level runs shared the machine; the points
took 901 to 2196 s of CPU each, 2887 s of wall time for the ten.

## Running it

    make calsweep                          every point, 2 runs at a time
    make calsweep JOBS=4                   4 runs at a time
    make calsweep SWEEP_CORNERS=tt         the points of some corners only
    tclsh scripts/calsweep.tcl -gather     gather the runs left in build/calsweep again

Each point is one ngspice run on one core: `signoff sim signoff/sram.toml sweep --corner C
--at vdd=V --at temp=T --samples 0`, so the devices are nominal (no mismatch) and the blocks are the
schematics, or the extracted layout where `signoff/sram.toml` gives one. A run that fails is recorded
as failed in calsweep_points.csv and grey in the shmoo, and makes the command exit non-zero after
the records are written.

## Points

Every corner of `signoff/sram.limits.toml` as it stands, and each process at the low extreme (least
supply and temperature of the corners: 1.62 V, -40 C) and the high one (largest: 1.98 V, 85 C). A
point that equals a corner is run once, which gives 12 points:

| process | corner run | as it stands | low extreme | high extreme |
|---|---|---|---|---|
| tt | tt | 1.8 V, 25 C | 1.62 V, -40 C | 1.98 V, 85 C |
| ss | ss_cold | 1.62 V, -40 C (low) | = corner | 1.98 V, 85 C |
| ff | ff_hot | 1.98 V, 85 C (high) | 1.62 V, -40 C | = corner |
| sf | sf_cold | 1.62 V, -40 C (low) | = corner | 1.98 V, 85 C |
| fs | fs_hot | 1.62 V, 85 C | 1.62 V, -40 C | 1.98 V, 85 C |

## The sweep and its figures

The core alone runs at 125 MHz with every pin driven through a kit buffer and each Q loaded by a kit
buffer input and 10 fF. At each code 0 to 15 the bench writes word 15 with AAAA, reads it, writes
5555 and reads it, the code forced at the core's code pins. Each read follows a write of the other
word, so a right read moves every Q bit.

| column | meaning |
|---|---|
| clk_wl_ps | CLK 50% to WL15 50% rise; empty when the wordline does not rise |
| clk_sae_ps | CLK 50% to SAE 50% rise |
| sae_minus_wl_ps | SAE 50% rise less WL15 50% rise, negative when SAE comes first |
| dv_bl_mv, dv_so_mv | BL - BLB and SO - SOB of column 15 at SAE 50%, signed so that the data's direction is positive |
| swing_mv | supply less the lowest bitline of column 15 while CLK is high |
| access_ns | CLK 50% to the last Q bit that moves crossing 50% |
| wl_close_ps | SAE 50% rise to WL15 50% fall |
| errors, pass | Q bits wrong 0.1 ns before the next edge; pass when none is |

The calibrated code is found as sram_ctrl finds it: its binary search over the codes (lo = 0,
hi = 16, the middle code tried until they meet) gives the first passing code, and the calibrated
code is min(first + 2, 15), verified. The search, not the lowest passing code, sets the first pass:
with nominal devices the sense amplifier can resolve to the right data on a residue well under
1 mV at codes where SAE fires before the wordline rises, and the search does not visit those codes.
calsweep_points.csv gives, at each point, the first passing code, the calibrated code, the split at
each (dv_first_mv, dv_cal_mv), the guard that the two codes add (guard_mv = dv_cal_mv - dv_first_mv),
the split that one code adds at the calibrated code (code_split_mv, least of the two words, and
code_split_max_mv), SAE at the code below the first pass less the wordline's rise
(sae_minus_wl_below_ps), the read swing, the wordline's closing and the access at the calibrated
code, and its errors. The sweep bench prints the same figures, and also lowest_pass_code,
passes_below_first and fails_above_first.

## The short sweep (resolution bench)

The `resolution` bench, which the resolution rows of `signoff/sram.toml` judge at every corner with
mismatch samples, runs `tclsh benches/sweep.tcl short [RECORD]` (RECORD: calsweep_points.csv here
unless given). It looks up the row of RECORD whose process, vdd and temp are the run's, with status
ok, and reads only the codes from two below to three above that row's first_pass_code F (F-2 to
F+3, clipped to 0 to 15), both words, in the same write-then-read order as the full sweep. Within
those codes it finds the first pass by the controller's search (lo = F-2, hi = F+4) and the
calibrated code as the first pass plus two. It prints first_pass_code, cal_code, cal_fail,
dv_first_mv, dv_cal_mv, code_split_mv, code_split_max_mv, dv_so_cal_mv, sae_minus_wl_below_ps,
read_swing_mv, wl_close_ps, access_ns, errors and cpu_s as the full sweep gives them, and
window_low and window_high; it leaves out the figures that count codes, which would count the
window only. It assumes nothing about the codes it does not read, so it fails, saying why, when:

- RECORD is missing or garbled, or has no ok row (or more than one) for the run's point, or that
  row gives no first pass;
- the lowest code of the window already passes (the first pass lies at or below it);
- no code of the window passes;
- the calibrated code or the code below it lies outside the window, or above 15.

A failure of the window means that the first pass has moved by more than the window allows since
the record was made: rerun `make calsweep` on the present circuit and commit its records.

One run of the short bench at tt, nominal devices, schematic, at commit 7eb6f61 (`signoff sim
signoff/sram.toml resolution --corner tt --samples 0`, its command given a temporary record outside
the repository whose tt row had first_pass_code 3, so codes 1 to 6) against the full sweep at tt on
the same circuit (`signoff sim signoff/sram.toml resolution --corner tt --samples 0` at commit
2357d6a, when that name was the full sweep):

| figure | short (codes 1 to 6) | full (codes 0 to 15) |
|---|---|---|
| first_pass_code | 4 | 4 |
| cal_code | 6 | 6 |
| dv_first_mv | 74.06 | 72.77 |
| dv_cal_mv | 225.79 | 225.79 |
| code_split_mv | 73.82 | 76.09 |
| sae_minus_wl_below_ps | 64.49 | 64.49 |
| read_swing_mv | 388.0 | 389.9 |
| wl_close_ps | 68.04 | 68.74 |
| access_ns | 1.300 | 1.303 |
| errors | 0 | 0 |
| cpu_s | 440.8 | 934.7 |

The same read after the same operations differs between the two runs by up to 3 ps in SAE's rise
and 2.3 mV in the split (code 5, AAAA), about as much as the two words of one code differ within the
full sweep (2.3 ps at code 6). That points to the simulator's time step at reltol 3e-4; it has not
been checked at a tighter reltol.

## Drift after calibration

At each process, the code calibrated at one extreme is looked up at the other extreme in the record,
both ways: its pass or fail there, its errors, and its least split over both words. The worst pair is
chosen among the measured pairs (a passing code where it was calibrated, and a pass or fail at the
other extreme): a failing pair first, then a pair with no split, then the pair with the least split.
No pair is marked when none was measured.

The `drift` bench (benches/drift.tcl) reads the worst pair from calsweep_drift.csv and runs the whole
macro in test mode (TM = 1, TC = that code, no calibration) at that process and extreme: word 15
written and read as AAAA and as 5555, printing errors and the least split at SAE (dv_mv). Its rows
in `signoff/sram.toml` (drift_errors, drift_split) name the corner and the extreme through `at`;
the bench fails when the record's worst pair stands elsewhere, so a new record that moves the worst
pair also moves these rows.

## Present record

`make calsweep` as described above (calsweep_points.csv), every point ok:

| point | first pass | calibrated | dv_first_mv | dv_cal_mv | code_split_mv | read_swing_mv | wl_close_ps | access_ns | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 3 | 5 | 79.9 | 213.4 | 57.7 | 198.8 | -7.9 | 1.352 | 924 |
| ss, 1.62 V, -40 C | 1 | 3 | 40.5 | 206.8 | 66.5 | 197.2 | -15.7 | 1.880 | 1117 |
| ff, 1.98 V, 85 C | 4 | 6 | 100.6 | 229.6 | 58.8 | 205.9 | -11.8 | 1.094 | 901 |
| sf, 1.62 V, -40 C | 2 | 4 | 93.1 | 281.0 | 84.2 | 282.3 | -19.0 | 1.664 | 1306 |
| fs, 1.62 V, 85 C | 3 | 5 | 41.2 | 141.8 | 42.7 | 120.3 | -4.5 | 1.737 | 1016 |
| tt, 1.62 V, -40 C | 2 | 4 | 60.2 | 216.1 | 69.5 | 209.9 | -13.3 | 1.567 | 2196 |
| tt, 1.98 V, 85 C | 3 | 5 | 35.1 | 185.9 | 59.5 | 165.6 | -7.2 | 1.225 | 947 |
| ss, 1.98 V, 85 C | 3 | 5 | 78.9 | 196.8 | 53.4 | 184.2 | -5.0 | 1.457 | 1033 |
| ff, 1.62 V, -40 C | 3 | 5 | 89.3 | 234.4 | 66.2 | 215.4 | -21.4 | 1.335 | 1970 |
| sf, 1.98 V, 85 C | 4 | 6 | 130.6 | 267.6 | 64.0 | 263.2 | -9.7 | 1.279 | 909 |
| fs, 1.62 V, -40 C | 2 | 4 | 42.2 | 180.8 | 56.8 | 167.5 | -6.8 | 1.550 | 1035 |
| fs, 1.98 V, 85 C | 3 | 5 | 33.9 | 168.5 | 52.5 | 144.7 | -3.9 | 1.244 | 909 |

Every point finds its first pass between codes 1 and 4, and the two codes of guard add 101 to 188 mV.
The wordline now falls 4 to 21 ps before SAE. The split at the first pass is within one code's
split plus 30 mV at four corners and six extremes, and not at ff_hot (100.6 mV against 88.8) and at
sf at 1.98 V and 85 C (130.6 against 94.0): there the code below the first pass closes the wordline
before it has risen (no split at all), and SAE at the next code comes 130 to 163 ps after the
wordline's rise. Where the wordline's rise falls between two taps decides that figure, which
signoff/pending lists. The read swing is at most 282 mV (sf, 1.62 V, -40 C).

Drift (calsweep_drift.csv):

| process | calibrated at | code | read at | result | least split (mV) |
|---|---|---|---|---|---|
| ss | 1.98 V, 85 C | 5 | 1.62 V, -40 C | pass, 0 errors | 340.2 |
| ss | 1.62 V, -40 C | 3 | 1.98 V, 85 C | pass, 0 errors | 78.9 (worst) |
| ff | 1.98 V, 85 C | 6 | 1.62 V, -40 C | pass, 0 errors | 298.6 |
| ff | 1.62 V, -40 C | 5 | 1.98 V, 85 C | pass, 0 errors | 170.8 |
| sf | 1.98 V, 85 C | 6 | 1.62 V, -40 C | pass, 0 errors | 434.4 |
| sf | 1.62 V, -40 C | 4 | 1.98 V, 85 C | pass, 0 errors | 130.6 |
| tt | 1.98 V, 85 C | 5 | 1.62 V, -40 C | pass, 0 errors | 279.4 |
| tt | 1.62 V, -40 C | 4 | 1.98 V, 85 C | pass, 0 errors | 126.3 |
| fs | 1.98 V, 85 C | 5 | 1.62 V, -40 C | pass, 0 errors | 238.1 |
| fs | 1.62 V, -40 C | 4 | 1.98 V, 85 C | pass, 0 errors | 115.3 |

Every pair reads without error. One pair keeps less than 100 mV: the code found at ss cold at the
low supply (3) and used hot at the high supply leaves 78.9 mV, as 3 is the first pass there, so the
macro must be calibrated again (RST_N) after such a rise; the README states the condition. The
drift rows stand at that pair, ss at 1.98 V and 85 C. The previous record (before the SAE lag)
gave 53.4 mV there and 89.4 mV at fs.
