# Read swing: design attempts 2 to 4

The project bounds the read swing (the largest bitline drop in a read) at 500 mV at every corner,
on the macro (row `read_swing`) and on the core's short forced-code sweep (row
`resolution_read_swing`), both in signoff/sram.toml. Attempt 1 is the circuit at commit b6f7ba6,
which missed both rows at sf_cold only. Attempts 2 and 3 are kept as patches of cells/timing.sch
against b6f7ba6 and were not adopted; attempt 4 is adopted (commit 99dca17).

| attempt | patch | contents |
|---|---|---|
| 2 | read_swing_2.patch | ISO ahead of SAE: two inverters between SAEB and the SAE driver, ISO still from SAEB |
| 3 | read_swing_3.patch | ISO's pull-up (gate SAEB) 16 um in place of 6 um, timing otherwise as attempt 1 |
| 4 | adopted, 99dca17 | SAE and ISO both two inverters behind SAEB, so behind the tap that closes the wordline |

To rebuild attempt 2 or 3: check out b6f7ba6, `git apply doc/attempts/read_swing_N.patch`, then
`make`. No patch touches the drawn column.

## Level and conditions of every figure

Every figure is from `signoff sim signoff/sram.toml resolution` (benches/sweep.tcl short: word 15
read as AAAA and 5555 at the codes from two below to three above the first pass in
doc/records/calsweep_points.csv), on the core with column 15 extracted and columns 0 to 14 as
column_load, periphery as schematic. `--samples 0` is nominal; `--samples 2` gives the two
mismatch samples of signoff's fixed seed. The read swing is the supply less the lowest bitline in
the first half of the read cycle; the split is BL - BLB at SAE's 50% rise.

## Attempt 1: where the swing came from

Waveform of the CI run of 3e28170 (resolution, sf_cold sample 2, the read of 5555 at the
calibrated code 6), read from its table at 50 ps steps:

- the bitline split at SAE was 306 to 337 mV, while SO - SOB was 140 to 153 mV: SO and SOB follow
  the bitlines through the 1 um isolation devices about 100 ps late, so the first pass (code 4)
  needed 165 mV on the bitlines for 46 mV at the latch;
- after SAE the latch pulled SO to ground while ISO was still rising, and pulled the low bitline
  with it through the isolation device: BL fell from 1.37 V at SAE to 1.08 V, about 90 mV of that
  after the wordline's 50% fall (80 ps after SAE);
- the swing, 1.62 V less 1.075 V, was 545 mV: 337 mV of split at SAE and 208 mV after it.

## Attempt 2: isolation ahead of sense enable

What: two inverters (2/1 and 6/3 um) between SAEB and the SAE driver; ISO stays on SAEB, so the
isolation devices turn off before the latch's tail conducts and the latch cannot pull a bitline.

| run | first pass | cal code | split at first pass (mV) | split at cal (mV) | swing (mV) |
|---|---|---|---|---|---|
| tt, --samples 0 | 5 | 7 | 292.0 | 418.3 | 422.7 |
| sf_cold sample 1 | 4 | 6 | 390.7 to 412.0 | 556.4 to 585.5 | 548.6 to 582.1 |
| sf_cold sample 2 | 5 | 7 | not measured | not measured | not measured: code 7 lies outside the window 1..6, so the bench failed |

Result: worse at both corners. With the isolation off before the latch fires, the split at the
latch is frozen at its lagging value (146 mV at tt against 418 mV on the bitlines), so the first
pass needs far more bitline split. Not adopted.

## Attempt 3: isolation that rises with sense enable

What: ISO's pull-up (MPIA, gate SAEB) 16 um in place of 6 um, as SAE's, so ISO closes the
isolation devices sooner after SAE and the latch pulls the bitline for less time.

| run | first pass | cal code | split at first pass (mV) | split at cal (mV) | swing (mV) | SAE to WL fall (ps) |
|---|---|---|---|---|---|---|
| tt, --samples 0 | 5 | 7 | 153.8 | 276.8 | 419.9 | 54.2 |
| sf_cold, 2 samples | 4 | 6 | 201.1 to 235.7 | 367.1 to 374.4 | 554.1 to 557.9 | 68.1 to 70.6 |

Result: the latch loses the bitlines' help as it starts to move, the first pass rises one code at
tt and the calibrated split passes 350 mV at sf_cold; the swing is no smaller. Not adopted.

A scratch deck of the column's level (not kept) with 2 and 3 um isolation devices showed SO
reaching 50 mV only 10 to 14 ps sooner at sf_cold, as SO's capacitance then joins the bitline's;
so the isolation devices were not widened (the drawn column keeps 1 um).

## Attempt 4 (adopted): sense enable after the wordline has closed

What: the two inverters of attempt 2 drive both the SAE driver and the ISO gate (net SAEBD), so
SAE and ISO rise together about 70 ps (tt) after TAPB has started to close the wordline. The
bitline split stops growing as the wordline falls while SO and SOB keep following it through the
isolation devices, and the latch, firing as the wordline is already off, pulls the low bitline
only a little. SO and SOB still do not reach the bitline split: in the CI run of 45da6e8
(resolution, sf_cold sample 2, calibrated code 5) SO - SOB at SAE was 125 to 134 mV of a 308 to
313 mV bitline split, and the low bitline fell from 1.35 V at SAE to 1.31 V, about 40 mV (about
290 mV in attempt 1).

| run | first pass | cal code | split at first pass (mV) | split at cal (mV) | code split (mV) | swing (mV) | SAE to WL fall (ps) | access (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, --samples 0 | 3 | 5 | 79.9 | 213.5 | 59.9 | 199.4 | -7.0 | 1.352 |
| ss_cold, --samples 0 | 1 | 3 | 40.5 | 206.8 | 66.5 | 197.2 | -15.7 | 1.880 |
| ff_hot, --samples 0 | 4 | 6 | 100.6 | 229.5 | 57.8 | 205.6 | -12.0 | 1.094 |
| fs_hot, --samples 0 | 3 | 5 | 41.2 | 141.8 | 44.6 | 120.3 | -4.5 | 1.737 |
| sf_cold, 2 samples | 2 to 3 | 4 to 5 | 99.5 to 116.0 | 286.1 to 308.1 | 66.1 to 89.8 | 290.0 to 310.2 | -27.9 to -15.5 | 1.684 to 1.694 |

All reads were without error. The wordline now falls just before SAE (a negative SAE to WL fall),
within the 120 ps row. These runs were made in a work tree whose cells/timing.sch differs from
99dca17 only in its comments. Cost: two small inverters switching once a read (about 26 fF, some
3 uA at 125 MHz by C V f, not measured), and the calibrated code is one lower at tt. At ss_cold code 0's tap closes the
wordline before it rises, so code 0 cannot pass, and the first pass of 1 stays in the row's 1..13.
