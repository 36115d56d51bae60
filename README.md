# jasper-sram

jasper-sram is a 256-bit synchronous 6T SRAM hard macro, 16 words of 16 bits, on SKY130
(sky130_fd_pr 1.8 V devices) for 1.62 to 1.98 V and -40 to 85 C at 125 MHz. At reset it tunes its
own sense-enable delay: a controller searches the 16 taps of a delay line for the shortest one
that reads both polarities of the word farthest from the sense amplifiers, adds two codes of
guard and holds that code. Sense enable also turns the wordline off, about 265 ps later at tt
(core bench, schematic).

```
 CLK RST_N CEN WE A[3:0] D[15:0] TM TC[3:0]                 DONE FAIL CODE[3:0] FIRST[4:0]
  |    |    |   |    |      |     |    |                        ^    ^     ^         ^
 +v----v----v---v----v------v-----v----v------------------------+----+-----+---------+--+
 | sram_ctrl (SystemVerilog, in ngspice through d_cosim)                                 |
 |  reset synchroniser, calibration search, word 15 save and restore, port mux           |
 +--cen we a[3:0] d[15:0] code[3:0]------ (kit buffers) ----------------q[15:0]----------+
    |                                                                    ^
 +--v--------------------------------------------------------------------+---------------+
 | sram_core (transistors)                                                               |
 |  timing: PCLK, WLEN, WDEN, SAE, ISO, ACC_OFF, PRE_B       in_latch x26                |
 |  wl_decoder --WL[15:0]--> 16 x 16 bitcells (row 15 farthest from the sense amps)      |
 |  delay_line (head, 16 taps, 4-bit mux, reads only) --SAE-->                           |
 |  16 columns: precharge and equaliser, sense_amp (latch, PMOS isolation),              |
 |  write_driver, out_latch --> Q                                                        |
 +---------------------------------------------------------------------------------------+
```

## Results

Every figure below is from the schematic (leaf cells from xschem, levels above hand-written
SPICE, estimated wire loads) unless it names the extracted column; the read-path model is not
built. The critical column is drawn (`make column`), but the core does not simulate the
extracted column yet. "CI" is the run of `.ci/run` on a clean clone, whose `signoff run signoff/sram.toml`
leaves its table in build/signoff/sram/spec/; the bench named beside it made the figure.

| figure | limit | result | run | source |
|---|---|---|---|---|
| read access, clock to valid Q | at most 4.0 ns, every corner | 2.57 ns worst (ss_cold); 1.40 to 1.42 ns at tt | CI, macro, 2 samples a corner | schematic |
| read access at tt (stretch) | at most 2.5 ns | 1.42 ns | CI, macro | schematic |
| bitline split at SAE, critical column | at least 100 mV, every corner | 634 mV worst (tt) | CI, macro | schematic |
| bit errors, both patterns at 125 MHz | 0, every corner | 0 in all 10 runs | CI, macro | schematic |
| bit errors, drawn column alone at 125 MHz, every cell written and read both ways, each read decided on SO - SOB at SAE + 600 ps | 0, every corner | 0 in all 10 runs; SO - SOB at the strobe at least 1241 mV (ss_cold), 1776 mV at tt; split at SAE 69 mV (fs_hot) to 198 mV (ff_hot) with SAE 209 to 220 ps after the wordline | signoff run on signoff/column.toml, column bench, 2 samples a corner | extracted column |
| SO - SOB at SAE + 300 ps, the architecture's budget for SAE to SO/SOB resolved at ss | half the supply (budget, no row) | 337 mV (fs_hot) and 480 mV (ss_cold), **not met**; 915 mV (sf_cold), 1413 mV (tt), 1802 mV (ff_hot) | signoff run on signoff/column.toml, column bench (sep_budget_min_mv), 2 samples a corner | extracted column |
| calibration, reset release to DONE | at most 40 cycles | 25 cycles, every run | CI, macro | schematic with the controller |
| first passing code, final code | first in 1 to 13 | 6 to 8, final 8 to 10 | CI, macro | schematic with the controller |
| calibration from a locked-up power-up state | FAIL low | FAIL low, 25 cycles | CI, lockup (tt) | schematic with the controller |
| supply current at 125 MHz, tt | at most 0.35 mA | 0.3512 and 0.3515 mA, **not met** | CI, macro | schematic |
| read SNM, worst of 256 cells | at least 120 mV | 277.6 mV (sf_cold) | CI, cell_snm, 16 samples a corner | schematic |
| write margin, worst of 256 cells | at least 300 mV | 511.5 mV (fs_hot) | CI, cell_write, 16 samples a corner | schematic |
| sense amplifier offset, worst of 256 | at most 30 mV | 20.8 mV (ff_hot) | CI, sense_amp | schematic |
| read swing of the bitline | none | 1.65 to 2.01 V, full swing | CI, macro | schematic |
| CPU time of one macro run | at most 12 min of one core at tt | 518 and 568 s at tt, 419 to 628 s at all corners | CI, macro | |
| CI wall time on 8 cores | at most 60 min | 1003 s | `.ci/run` on a clean clone | |

The read-path model, the controller's own benches and its flow are not built yet, so the rows
that name them (model agreement, logic bench, reset test, routing and slack) are not measured.
The macro's rows are still judged on the schematic column.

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
```

`make test` is the test command that CI (`.ci/run`) calls. It needs `signoff`, the project's
sign-off command on this machine (see `signoff help`), with ngspice 45, xschem, Verilator and the
SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, and the macro is not signed off.

## Design files

| path | content |
|---|---|
| cells/ | leaf cells (xschem): bitcell, precharge, sense_amp, write_driver, out_latch, wl_decoder, delay_line, timing, in_latch |
| spice/ | column, sram_core and jasper_sram, hand-written SPICE |
| layout/ | column.tcl, the Magic script that draws the critical column into build/column |
| rtl/ | sram_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks and the macro bench; `benches/cell_decks.tcl` writes cell_snm.sp and cell_write.sp, `benches/column_deck.tcl` writes column.sp |
| scripts/ | sizing rule and waveform measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
