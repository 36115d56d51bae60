* the macro: the core, the calibration controller in d_cosim with its bridges, the controller's
* clock gate, kit muxes that hand the core's port from the controller to the pins at DONE, and kit
* buffers for the code and the status pins
* the bench defines the d_cosim model sram_ctrl, with its delay set to the flow's clock-to-Q
.include sram_core.spice
.subckt jasper_sram CLK RST_N CEN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TM TC0 TC1 TC2 TC3
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ DONE FAIL CODE0 CODE1 CODE2 CODE3 FIRST0 FIRST1 FIRST2 FIRST3 FIRST4 VDD VSS

* controller clock, stopped after DONE outside TM; a reset reopens it
xbclken r_clk_en VSS VSS VDD VDD clk_en sky130_fd_sc_hd__buf_2
xgate CLK clk_en VSS VSS VDD VDD gclk sky130_fd_sc_hd__dlclkp_4
* 67 dfxtp_1 clock pins at 1.8 fF and about 150 um of wire
cgclk gclk VSS 145f

* read data into the controller, held low while its clock is stopped so that its compare logic
* stays still during user reads
xgq0 Q0 clk_en VSS VSS VDD VDD g_q0 sky130_fd_sc_hd__and2_0
xgq1 Q1 clk_en VSS VSS VDD VDD g_q1 sky130_fd_sc_hd__and2_0
xgq2 Q2 clk_en VSS VSS VDD VDD g_q2 sky130_fd_sc_hd__and2_0
xgq3 Q3 clk_en VSS VSS VDD VDD g_q3 sky130_fd_sc_hd__and2_0
xgq4 Q4 clk_en VSS VSS VDD VDD g_q4 sky130_fd_sc_hd__and2_0
xgq5 Q5 clk_en VSS VSS VDD VDD g_q5 sky130_fd_sc_hd__and2_0
xgq6 Q6 clk_en VSS VSS VDD VDD g_q6 sky130_fd_sc_hd__and2_0
xgq7 Q7 clk_en VSS VSS VDD VDD g_q7 sky130_fd_sc_hd__and2_0
xgq8 Q8 clk_en VSS VSS VDD VDD g_q8 sky130_fd_sc_hd__and2_0
xgq9 Q9 clk_en VSS VSS VDD VDD g_q9 sky130_fd_sc_hd__and2_0
xgq10 Q10 clk_en VSS VSS VDD VDD g_q10 sky130_fd_sc_hd__and2_0
xgq11 Q11 clk_en VSS VSS VDD VDD g_q11 sky130_fd_sc_hd__and2_0
xgq12 Q12 clk_en VSS VSS VDD VDD g_q12 sky130_fd_sc_hd__and2_0
xgq13 Q13 clk_en VSS VSS VDD VDD g_q13 sky130_fd_sc_hd__and2_0
xgq14 Q14 clk_en VSS VSS VDD VDD g_q14 sky130_fd_sc_hd__and2_0
xgq15 Q15 clk_en VSS VSS VDD VDD g_q15 sky130_fd_sc_hd__and2_0

* pins into the controller; its vectors take their nodes most significant bit first
ain [gclk RST_N TM TC3 TC2 TC1 TC0 g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8
+ g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0]
+ [i_clk i_rst_n i_tm i_tc3 i_tc2 i_tc1 i_tc0 i_q15 i_q14 i_q13 i_q12 i_q11 i_q10 i_q9 i_q8
+ i_q7 i_q6 i_q5 i_q4 i_q3 i_q2 i_q1 i_q0] sram_pin_in
.model sram_pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

actrl [i_clk i_rst_n i_tm i_tc3 i_tc2 i_tc1 i_tc0 i_q15 i_q14 i_q13 i_q12 i_q11 i_q10 i_q9 i_q8
+ i_q7 i_q6 i_q5 i_q4 i_q3 i_q2 i_q1 i_q0]
+ [o_cen o_we o_a3 o_a2 o_a1 o_a0 o_d15 o_d14 o_d13 o_d12 o_d11 o_d10 o_d9 o_d8 o_d7 o_d6
+ o_d5 o_d4 o_d3 o_d2 o_d1 o_d0 o_c3 o_c2 o_c1 o_c0 o_done o_fail o_f4 o_f3 o_f2 o_f1 o_f0
+ o_clk_en] sram_ctrl

* the controller's register outputs: an 80 ps ramp, as dfxtp_1 gives into a buffer input
aout [o_cen o_we o_a3 o_a2 o_a1 o_a0 o_d15 o_d14 o_d13 o_d12 o_d11 o_d10 o_d9 o_d8 o_d7 o_d6
+ o_d5 o_d4 o_d3 o_d2 o_d1 o_d0 o_c3 o_c2 o_c1 o_c0 o_done o_fail o_f4 o_f3 o_f2 o_f1 o_f0
+ o_clk_en]
+ [r_cen r_we r_a3 r_a2 r_a1 r_a0 r_d15 r_d14 r_d13 r_d12 r_d11 r_d10 r_d9 r_d8 r_d7 r_d6
+ r_d5 r_d4 r_d3 r_d2 r_d1 r_d0 r_c3 r_c2 r_c1 r_c0 r_done r_fail r_f4 r_f3 r_f2 r_f1 r_f0
+ r_clk_en] sram_reg_out
.model sram_reg_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p

* port select: DONE into 22 mux selects
xbsel r_done VSS VSS VDD VDD sel sky130_fd_sc_hd__buf_4

* port into the core: the controller's calibration accesses until DONE, then the pins
xmcen r_cen CEN sel VSS VSS VDD VDD k_cen sky130_fd_sc_hd__mux2_1
xmwe r_we WE sel VSS VSS VDD VDD k_we sky130_fd_sc_hd__mux2_1
xma0 r_a0 A0 sel VSS VSS VDD VDD k_a0 sky130_fd_sc_hd__mux2_1
xma1 r_a1 A1 sel VSS VSS VDD VDD k_a1 sky130_fd_sc_hd__mux2_1
xma2 r_a2 A2 sel VSS VSS VDD VDD k_a2 sky130_fd_sc_hd__mux2_1
xma3 r_a3 A3 sel VSS VSS VDD VDD k_a3 sky130_fd_sc_hd__mux2_1
xmd0 r_d0 D0 sel VSS VSS VDD VDD k_d0 sky130_fd_sc_hd__mux2_1
xmd1 r_d1 D1 sel VSS VSS VDD VDD k_d1 sky130_fd_sc_hd__mux2_1
xmd2 r_d2 D2 sel VSS VSS VDD VDD k_d2 sky130_fd_sc_hd__mux2_1
xmd3 r_d3 D3 sel VSS VSS VDD VDD k_d3 sky130_fd_sc_hd__mux2_1
xmd4 r_d4 D4 sel VSS VSS VDD VDD k_d4 sky130_fd_sc_hd__mux2_1
xmd5 r_d5 D5 sel VSS VSS VDD VDD k_d5 sky130_fd_sc_hd__mux2_1
xmd6 r_d6 D6 sel VSS VSS VDD VDD k_d6 sky130_fd_sc_hd__mux2_1
xmd7 r_d7 D7 sel VSS VSS VDD VDD k_d7 sky130_fd_sc_hd__mux2_1
xmd8 r_d8 D8 sel VSS VSS VDD VDD k_d8 sky130_fd_sc_hd__mux2_1
xmd9 r_d9 D9 sel VSS VSS VDD VDD k_d9 sky130_fd_sc_hd__mux2_1
xmd10 r_d10 D10 sel VSS VSS VDD VDD k_d10 sky130_fd_sc_hd__mux2_1
xmd11 r_d11 D11 sel VSS VSS VDD VDD k_d11 sky130_fd_sc_hd__mux2_1
xmd12 r_d12 D12 sel VSS VSS VDD VDD k_d12 sky130_fd_sc_hd__mux2_1
xmd13 r_d13 D13 sel VSS VSS VDD VDD k_d13 sky130_fd_sc_hd__mux2_1
xmd14 r_d14 D14 sel VSS VSS VDD VDD k_d14 sky130_fd_sc_hd__mux2_1
xmd15 r_d15 D15 sel VSS VSS VDD VDD k_d15 sky130_fd_sc_hd__mux2_1

* code into the core
xbc0 r_c0 VSS VSS VDD VDD k_c0 sky130_fd_sc_hd__buf_2
xbc1 r_c1 VSS VSS VDD VDD k_c1 sky130_fd_sc_hd__buf_2
xbc2 r_c2 VSS VSS VDD VDD k_c2 sky130_fd_sc_hd__buf_2
xbc3 r_c3 VSS VSS VDD VDD k_c3 sky130_fd_sc_hd__buf_2

* status pins
xbdone r_done VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xbfail r_fail VSS VSS VDD VDD FAIL sky130_fd_sc_hd__buf_2
xbcode0 r_c0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xbcode1 r_c1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xbcode2 r_c2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xbcode3 r_c3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xbf0 r_f0 VSS VSS VDD VDD FIRST0 sky130_fd_sc_hd__buf_2
xbf1 r_f1 VSS VSS VDD VDD FIRST1 sky130_fd_sc_hd__buf_2
xbf2 r_f2 VSS VSS VDD VDD FIRST2 sky130_fd_sc_hd__buf_2
xbf3 r_f3 VSS VSS VDD VDD FIRST3 sky130_fd_sc_hd__buf_2
xbf4 r_f4 VSS VSS VDD VDD FIRST4 sky130_fd_sc_hd__buf_2

xcore CLK k_cen k_we k_a0 k_a1 k_a2 k_a3
+ k_d0 k_d1 k_d2 k_d3 k_d4 k_d5 k_d6 k_d7 k_d8 k_d9 k_d10 k_d11 k_d12 k_d13 k_d14 k_d15
+ k_c0 k_c1 k_c2 k_c3 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS sram_core
.ends jasper_sram
