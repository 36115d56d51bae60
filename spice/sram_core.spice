* 16 x 16 core: input latches, timing, wordline decoder, delay line and 16 columns
* column 15, the critical column, is the drawn column (layout/column.tcl, 5.26 um pitch), simulated
* extracted; columns 0 to 14 are column_load, the column's level with the drawn wiring lumped to VSS
* (scripts/column_load.tcl), because a macro run on 16 extracted columns takes too long for CI
* (signoff/pending). signoff's netlist carries both, so neither is included here. Wire outside the columns is estimated
* at 0.15 fF/um.
.subckt sram_core CLK CEN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 C0 C1 C2 C3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* control
xtim CLK CEN_L WE_L TAP TAPB WLANY LEN LENB PRE_B WLENB DLIN SAE ISO WDEN VDD VSS timing
xdl DLIN CL0 CL1 CL2 CL3 TAP TAPB VDD VSS delay_line
xdec AL0 AL1 AL2 AL3 WLENB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLANY VDD VSS wl_decoder

* input latches: data latches open only for writes, code latches only for a new code
xlen LENB WE C0 C1 C2 C3 CL0 CL1 CL2 CL3 DLEN DLENB CLEN CLENB VDD VSS latch_enable
xlcen CEN LEN LENB CEN_L VDD VSS in_latch
xlwe WE LEN LENB WE_L VDD VSS in_latch
xla0 A0 LEN LENB AL0 VDD VSS in_latch
xla1 A1 LEN LENB AL1 VDD VSS in_latch
xla2 A2 LEN LENB AL2 VDD VSS in_latch
xla3 A3 LEN LENB AL3 VDD VSS in_latch
xlc0 C0 CLEN CLENB CL0 VDD VSS in_latch
xlc1 C1 CLEN CLENB CL1 VDD VSS in_latch
xlc2 C2 CLEN CLENB CL2 VDD VSS in_latch
xlc3 C3 CLEN CLENB CL3 VDD VSS in_latch
xld0 D0 DLEN DLENB DL0 VDD VSS in_latch
xld1 D1 DLEN DLENB DL1 VDD VSS in_latch
xld2 D2 DLEN DLENB DL2 VDD VSS in_latch
xld3 D3 DLEN DLENB DL3 VDD VSS in_latch
xld4 D4 DLEN DLENB DL4 VDD VSS in_latch
xld5 D5 DLEN DLENB DL5 VDD VSS in_latch
xld6 D6 DLEN DLENB DL6 VDD VSS in_latch
xld7 D7 DLEN DLENB DL7 VDD VSS in_latch
xld8 D8 DLEN DLENB DL8 VDD VSS in_latch
xld9 D9 DLEN DLENB DL9 VDD VSS in_latch
xld10 D10 DLEN DLENB DL10 VDD VSS in_latch
xld11 D11 DLEN DLENB DL11 VDD VSS in_latch
xld12 D12 DLEN DLENB DL12 VDD VSS in_latch
xld13 D13 DLEN DLENB DL13 VDD VSS in_latch
xld14 D14 DLEN DLENB DL14 VDD VSS in_latch
xld15 D15 DLEN DLENB DL15 VDD VSS in_latch

* columns and their output latches; column 15 is farthest from the wordline drivers
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL0 SO0 SOB0 VDD VSS column_load
xol0 SO0 SOB0 SAE Q0 VDD VSS out_latch
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL1 SO1 SOB1 VDD VSS column_load
xol1 SO1 SOB1 SAE Q1 VDD VSS out_latch
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL2 SO2 SOB2 VDD VSS column_load
xol2 SO2 SOB2 SAE Q2 VDD VSS out_latch
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL3 SO3 SOB3 VDD VSS column_load
xol3 SO3 SOB3 SAE Q3 VDD VSS out_latch
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL4 SO4 SOB4 VDD VSS column_load
xol4 SO4 SOB4 SAE Q4 VDD VSS out_latch
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL5 SO5 SOB5 VDD VSS column_load
xol5 SO5 SOB5 SAE Q5 VDD VSS out_latch
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL6 SO6 SOB6 VDD VSS column_load
xol6 SO6 SOB6 SAE Q6 VDD VSS out_latch
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL7 SO7 SOB7 VDD VSS column_load
xol7 SO7 SOB7 SAE Q7 VDD VSS out_latch
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL8 SO8 SOB8 VDD VSS column_load
xol8 SO8 SOB8 SAE Q8 VDD VSS out_latch
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL9 SO9 SOB9 VDD VSS column_load
xol9 SO9 SOB9 SAE Q9 VDD VSS out_latch
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL10 SO10 SOB10 VDD VSS column_load
xol10 SO10 SOB10 SAE Q10 VDD VSS out_latch
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL11 SO11 SOB11 VDD VSS column_load
xol11 SO11 SOB11 SAE Q11 VDD VSS out_latch
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL12 SO12 SOB12 VDD VSS column_load
xol12 SO12 SOB12 SAE Q12 VDD VSS out_latch
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL13 SO13 SOB13 VDD VSS column_load
xol13 SO13 SOB13 SAE Q13 VDD VSS out_latch
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL14 SO14 SOB14 VDD VSS column_load
xol14 SO14 SOB14 SAE Q14 VDD VSS out_latch
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL15 SO15 SOB15 VDD VSS column
xol15 SO15 SOB15 SAE Q15 VDD VSS out_latch

* wordlines: only the 10 um from the drivers to column 0; the columns carry their own
cwl0 WL0 VSS 1.5f
cwl1 WL1 VSS 1.5f
cwl2 WL2 VSS 1.5f
cwl3 WL3 VSS 1.5f
cwl4 WL4 VSS 1.5f
cwl5 WL5 VSS 1.5f
cwl6 WL6 VSS 1.5f
cwl7 WL7 VSS 1.5f
cwl8 WL8 VSS 1.5f
cwl9 WL9 VSS 1.5f
cwl10 WL10 VSS 1.5f
cwl11 WL11 VSS 1.5f
cwl12 WL12 VSS 1.5f
cwl13 WL13 VSS 1.5f
cwl14 WL14 VSS 1.5f
cwl15 WL15 VSS 1.5f

* column controls: the 20 um from the timing block to column 0 (the columns carry their own);
* latch enables at 0.6 fF a latch passed: LEN and LENB along 6 latches and the enable cell, DLEN
* and DLENB along 16, CLEN and CLENB along 4
csae SAE VSS 3f
ciso ISO VSS 3f
cpre PRE_B VSS 3f
cwden WDEN VSS 3f
clen LEN VSS 4f
clenb LENB VSS 4f
cdlen DLEN VSS 9.5f
cdlenb DLENB VSS 9.5f
cclen CLEN VSS 2.5f
cclenb CLENB VSS 2.5f
.ends sram_core
