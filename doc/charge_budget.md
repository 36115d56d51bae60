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
