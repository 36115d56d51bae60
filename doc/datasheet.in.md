<!-- the datasheet's text: make datasheet (scripts/datasheet.tcl) fills each @name@ from the runs and records and writes doc/datasheet.md -->
@generated@

# jasper-sram

jasper-sram is a 256-bit synchronous static RAM macro for SKY130, organised as 16 words of 16 bits
and built from 6T cells and the kit's 1.8 V devices (sky130_fd_pr). It runs at 125 MHz from a
supply of 1.62 to 1.98 V over -40 to 85 C. At reset it tunes its own sense-enable delay: a
controller searches the taps of a delay line for the shortest one that reads the word farthest
from the sense amplifiers, adds two taps of guard and holds that code. The selected tap also
closes the wordline, so the bitlines stop moving as the sense amplifier fires and the read swing
stays near the split that the amplifier needs.

@summary@

Each figure names the run that made it and whether it comes from the schematic, the extracted
layout or the read-path model. @runs@

## Design

### Organisation

The array holds 16 rows of 16 bitcells. The wordline decoder and drivers sit to the left of
column 0 and the sense amplifiers below row 0, so the cell of row 15 in column 15 is the farthest
from both. Column 15 is the critical column: it is drawn and extracted, and its bitline split is the
one that the figures below report. Each column holds its 16 bitcells, a PMOS precharge and
equaliser, a write driver, a latch-type sense amplifier with PMOS isolation and an output latch
that drives Q.

```
 CLK RST_N CEN WE A[3:0] D[15:0] TM TC[3:0]                 DONE FAIL CODE[3:0] FIRST[4:0]
  |    |    |   |    |      |     |    |                        ^    ^     ^         ^
  |  +-v----v---v----v------v-----v----v------------------------+----+-----+---------+--+
  |  | sram_ctrl: reset synchroniser, calibration search, word 15 save and restore       |
  |  +--calibration accesses and the code---------------------------------^--------------+
  v        v                                                              |
 clock gate and port multiplexers (kit cells): the controller until DONE, the pins after
  |        |                                                              |
 +v--------v--------------------------------------------------------------+--------------+
 | sram_core: timing, 26 input latches, wordline decoder, delay line (16 taps, 4-bit mux), |
 | 16 columns of 16 bitcells with precharge, write driver, sense amplifier, output latch  |
 +----------------------------------------------------------------------------------------+
```

### Access cycle

An operation presented before rising edge n+1 of CLK is executed at edge n+1, and its read data
is valid on Q before edge n+2. The access runs while CLK is high and the bitlines are precharged
while it is low. CEN, WE, A, D and the code are held in transparent input latches, which are open
while CLK is low and the previous access is over, and close as CLK rises.

On a read, the selected wordline rises and one bitline of each column falls with the cell's
current. The delay line, started by the read, reaches the tap of the calibrated code, which closes
the wordline and, two inverters later, fires the sense amplifiers and isolates them from the
bitlines. The output latches take the result while sense enable is high, and Q holds it until the
next read. On a write, the write drivers pull one bitline of each column low for the whole high
phase of CLK and the delay line does not run. When CLK falls the wordline and the write drivers
turn off, precharge starts and the input latches open again.

### Calibration

Releasing RST_N starts calibration. The controller owns the port until DONE rises, and user
accesses are ignored meanwhile. It saves word 15, then searches the 16 codes by halving: at each
step it writes and reads both AAAA and 5555 in word 15 at the code under test. The first passing
code plus two (at most 15) becomes the calibrated code, which is verified in both polarities before
word 15 is restored and DONE rises. If no code passes or the verification fails, the code is 15 and
FAIL rises with DONE. CODE and FIRST show the code in use and the first passing code. With TM high
at the release of RST_N the core runs at code TC, no calibration is done and DONE rises at once.

## Pins

@pins@
CLK | in | clock: the access runs while CLK is high, precharge while it is low
RST_N | in | reset, active low, whose release starts calibration
CEN | in | chip enable, active low
WE | in | write enable, active high
A | in | word address
D | in | write data
TM | in | test mode, sampled at the release of RST_N: the core runs at code TC without calibration
TC | in | test code, used in test mode
Q | out | read data, valid before the second rising edge of CLK after the read is presented
DONE | out | calibration finished, user accesses are ignored until it rises
FAIL | out | no code passed or the verification failed, and the code is 15
CODE | out | the code in use
FIRST | out | the first passing code of the search (16 for none)
VDD | supply | 1.62 to 1.98 V
VSS | supply | ground
@end@

## Operating conditions

The supply is 1.62 to 1.98 V and the temperature -40 to 85 C. CLK runs at 125 MHz with a 50% duty
cycle. The macro is verified at the five corners below, which pair each process with the end of
the ranges that stresses it. At 1.62 V this kit is slower cold than hot.

@corners@

## Timing

### Read access

Read access is the time from the rise of CLK to the last Q bit that changes crossing half the
supply, after calibration, on the whole macro with mismatch (two samples a corner). The limit is
the specification's 4.0 ns at every corner, and 2.5 ns at the typical corner is a stretch goal.

@access@

![read access against corner](datasheet/access.png)

@access_sweep@

### Input setup and hold

@setup_hold@

## Supply current

@supply@

@charge@

## Calibration

@calibration@

![forced-code sweep](records/calsweep.png)

@drift@

## Cell stability

The read static noise margin is the side of the largest square inside the smaller lobe of the
read butterfly, with both bitlines held at the supply and the wordline on. The write margin is the
highest low-bitline voltage that still flips a cell storing 1, the bitline falling slowly with the
wordline on. Both are taken as the worst of 256 mismatched cells (16 runs of 16 cells) at each
corner.

@stability@

![read butterfly](datasheet/butterfly.png)

![write margin sweep](datasheet/write_margin.png)

## Read-path model

@model@

## Layout

@layout@

![critical column](column.png)

## Sign-off state

@signoff@
