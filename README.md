# jasper-sram

jasper-sram is a 256-bit synchronous 6T SRAM hard macro, 16 words of 16 bits, on SKY130
(sky130_fd_pr 1.8 V devices) for 1.62 to 1.98 V and -40 to 85 C at 125 MHz. At reset it tunes its
own sense-enable delay: a controller searches the 16 taps of a delay line for the shortest one
that reads both polarities of the word farthest from the sense amplifiers, adds two codes of
guard and holds that code. The wordline closes at sense enable.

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
SPICE, estimated wire loads); nothing is drawn or extracted yet, and the read-path model is not
built. Runs: "CI" is `signoff run signoff/sram.toml` (the README's test command), whose table is
left in build/signoff/sram/; "nominal" is `signoff sim signoff/sram.toml BENCH --corner tt
--samples 0`.

RESULTS_TABLE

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
| rtl/ | sram_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks and the macro bench; `benches/cell_decks.tcl` writes cell_snm.sp and cell_write.sp |
| scripts/ | sizing rule and waveform measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
