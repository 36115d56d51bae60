# Charge budget by block group

The supply current row allows 0.35 mA at tt, which at 125 MHz is 5.6 pC for each pair of cycles of
the macro bench's power window (one write and one read). The charge is spread over every net that
moves in a cycle, so it is budgeted by block group and measured by the supply split: `make
supply-split` runs the macro bench, then a copy of it in which each group of blocks takes a supply of
its own (scripts/supply_split.tcl, benches/supply_split.toml), and integrates each supply's charge
over every read and every write of phase 2. In the copy every column is column_load (the column's
level with the drawn wiring lumped), since the extracted column is flat and can't be split; the sum of
the groups must match the macro bench's own current within 2%.

| group | holds |
|---|---|
| array | bitcells, precharge and equaliser, write drivers |
| sense | sense amplifiers and output latches |
| decoder | predecode, row gates and wordline drivers |
| delay | delay line, its 16 taps and the mux |
| timing | head and timing cell (PCLK, PRE_B, WDEN, LEN and LENB, WLENB, SAE and ISO drivers and the gates they drive) |
| latch | the 26 input latches and their enable cell |
| interface | clock gate, port muxes, read-data gates and kit buffers |

## Baseline

Second cut as signed off, `signoff sim -j 2 benches/supply_split.toml supply_split --corner tt` at
commit d868367 (the circuit of bc7869e), both mismatch samples of the supply current row. Charge is
the mean over phase 2's reads and writes; the mean current is over the whole window.

| group | read (pC), sample 1 / 2 | write (pC), sample 1 / 2 | mean current (uA), sample 1 / 2 |
|---|---|---|---|
| array | 0.823 / 0.822 | 1.217 / 1.224 | 127.5 / 127.8 |
| sense | 0.804 / 0.802 | 0.179 / 0.182 | 61.5 / 61.5 |
| decoder | 0.445 / 0.446 | 0.468 / 0.469 | 57.1 / 57.2 |
| delay | 0.514 / 0.514 | 0.001 / 0.001 | 32.2 / 32.2 |
| timing | 1.200 / 1.200 | 0.952 / 0.952 | 134.5 / 134.5 |
| latch | 0.223 / 0.222 | 0.048 / 0.049 | 16.9 / 16.9 |
| interface | 0.124 / 0.124 | 0.019 / 0.019 | 8.9 / 8.9 |
| total | 4.133 / 4.129 | 2.884 / 2.895 | 438.6 / 439.0 |

The macro bench on one supply gave 438.9 and 439.2 uA in the same runs, and both copies calibrated
to code 5 and read without error. A pair of cycles takes 7.02 pC against the 5.6 pC that the locked
row allows, 1.42 pC too many.

## Third cut, first steps

The delay line held past the selected tap, the clock buffer, CK and LEN drivers shrunk to their
loads, the data latches opened only for writes and the code latches only for a new code (the latch
enable cell), on the same split at commit 75dac14, both samples of the supply current row
(`signoff sim -j 2 benches/supply_split.toml supply_split --corner tt`):

| group | read (pC), sample 1 / 2 | write (pC), sample 1 / 2 | mean current (uA), sample 1 / 2 | against the baseline (uA) |
|---|---|---|---|---|
| array | 0.823 / 0.820 | 1.222 / 1.225 | 127.8 / 127.8 | +0.2 |
| sense | 0.808 / 0.810 | 0.184 / 0.179 | 62.0 / 61.8 | +0.4 |
| decoder | 0.444 / 0.443 | 0.461 / 0.462 | 56.6 / 56.6 | -0.5 |
| delay | 0.242 / 0.242 | 0.001 / 0.001 | 15.2 / 15.2 | -17.0 |
| timing | 1.114 / 1.115 | 0.866 / 0.866 | 123.8 / 123.8 | -10.7 |
| latch | 0.243 / 0.243 | 0.089 / 0.089 | 20.8 / 20.8 | +3.9 |
| interface | 0.164 / 0.166 | 0.025 / 0.025 | 11.8 / 11.9 | +2.9 |
| total | 3.839 / 3.840 | 2.847 / 2.847 | 417.9 / 417.9 | -20.9 |

The macro bench on one supply drew 418.2 and 418.0 uA, and both copies calibrated to code 5 and read
without error. The held delay line saves 0.27 pC a read at code 5, as counted. The latch gating
moves charge between groups more than it saves: the lighter LEN and LENB take about 9 uA off the
timing group, while the enable cell's compare and the data latches' own enable add 3.9 uA in the
latch group, and the kit muxes that drive WE and the code into the core now also drive the enable
cell (2.9 uA in the interface group). A pair now takes 6.69 pC against the 5.6 pC that the locked
row allows.

## What the column's steps need

The sense amplifier's latch, the output latch's input gates, the write driver and the drawn
bitlines are all part of the bitline's capacitance in a read, because SO and SOB follow the
bitlines through the isolation devices until SAE. Taking capacitance off them makes the bitline
slew faster at the same delay step, so the split a code spans rises: 108 mV nominal at sf_cold with
all four (84.2 mV before), and 102.2 mV in one of two samples with the sense latch alone, against the
100 mV of resolution_code_split (doc/attempts/supply_current.md). The code split's window ties the
cell's current to the bitline's capacitance and the delay step, so these savings hold only with the
cell sized again by the rule: a pass gate of about 1.89 um for all four, which makes the wordline
257 fF in place of 216 fF and gives back about 0.15 pC a pair. On a leaf deck the four steps save
0.68 pC a pair before that resize, and the whole macro drew 0.38875 mA at tt nominal with them
(0.4389 mA before).
