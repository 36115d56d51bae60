* 16 x 16 core: input latches, timing, wordline decoder, delay line and 16 columns
* wire loads are estimates until drawn: 0.15 fF/um, a 4 um column pitch, a 3 um row pitch
.include column.spice
.subckt sram_core CLK CEN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 C0 C1 C2 C3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* control
xtim CLK CEN_L WE_L TAP TAPB WLANY LEN LENB PRE_B WLENB DLIN SAE ISO WDEN VDD VSS timing
xdl DLIN CL0 CL1 CL2 CL3 TAP TAPB VDD VSS delay_line
xdec AL0 AL1 AL2 AL3 WLENB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLANY VDD VSS wl_decoder

* input latches
xlcen CEN LEN LENB CEN_L VDD VSS in_latch
xlwe WE LEN LENB WE_L VDD VSS in_latch
xla0 A0 LEN LENB AL0 VDD VSS in_latch
xla1 A1 LEN LENB AL1 VDD VSS in_latch
xla2 A2 LEN LENB AL2 VDD VSS in_latch
xla3 A3 LEN LENB AL3 VDD VSS in_latch
xlc0 C0 LEN LENB CL0 VDD VSS in_latch
xlc1 C1 LEN LENB CL1 VDD VSS in_latch
xlc2 C2 LEN LENB CL2 VDD VSS in_latch
xlc3 C3 LEN LENB CL3 VDD VSS in_latch
xld0 D0 LEN LENB DL0 VDD VSS in_latch
xld1 D1 LEN LENB DL1 VDD VSS in_latch
xld2 D2 LEN LENB DL2 VDD VSS in_latch
xld3 D3 LEN LENB DL3 VDD VSS in_latch
xld4 D4 LEN LENB DL4 VDD VSS in_latch
xld5 D5 LEN LENB DL5 VDD VSS in_latch
xld6 D6 LEN LENB DL6 VDD VSS in_latch
xld7 D7 LEN LENB DL7 VDD VSS in_latch
xld8 D8 LEN LENB DL8 VDD VSS in_latch
xld9 D9 LEN LENB DL9 VDD VSS in_latch
xld10 D10 LEN LENB DL10 VDD VSS in_latch
xld11 D11 LEN LENB DL11 VDD VSS in_latch
xld12 D12 LEN LENB DL12 VDD VSS in_latch
xld13 D13 LEN LENB DL13 VDD VSS in_latch
xld14 D14 LEN LENB DL14 VDD VSS in_latch
xld15 D15 LEN LENB DL15 VDD VSS in_latch

* columns; column 15 is farthest from the wordline drivers
xcol0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL0 Q0 VDD VSS column
xcol1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL1 Q1 VDD VSS column
xcol2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL2 Q2 VDD VSS column
xcol3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL3 Q3 VDD VSS column
xcol4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL4 Q4 VDD VSS column
xcol5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL5 Q5 VDD VSS column
xcol6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL6 Q6 VDD VSS column
xcol7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL7 Q7 VDD VSS column
xcol8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL8 Q8 VDD VSS column
xcol9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL9 Q9 VDD VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL10 Q10 VDD VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL11 Q11 VDD VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL12 Q12 VDD VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL13 Q13 VDD VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL14 Q14 VDD VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SAE ISO WDEN DL15 Q15 VDD VSS column

* wordlines: 16 columns at 4 um plus 10 um from the drivers
cwl0 WL0 VSS 11f
cwl1 WL1 VSS 11f
cwl2 WL2 VSS 11f
cwl3 WL3 VSS 11f
cwl4 WL4 VSS 11f
cwl5 WL5 VSS 11f
cwl6 WL6 VSS 11f
cwl7 WL7 VSS 11f
cwl8 WL8 VSS 11f
cwl9 WL9 VSS 11f
cwl10 WL10 VSS 11f
cwl11 WL11 VSS 11f
cwl12 WL12 VSS 11f
cwl13 WL13 VSS 11f
cwl14 WL14 VSS 11f
cwl15 WL15 VSS 11f

* column controls across 16 columns plus 20 um from the timing block; latch enables along 26 latches
csae SAE VSS 13f
ciso ISO VSS 13f
cpre PRE_B VSS 13f
cwden WDEN VSS 13f
clen LEN VSS 15f
clenb LENB VSS 15f
.ends sram_core
