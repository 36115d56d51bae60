core timing: the read path at the lowest and highest codes, the wordline closing at sense enable
* the core alone, every pin through a kit buffer; edges at 2 + 8n ns, each operation presented 0.5 ns
* after the edge before it: W 15 AAAA code 0, R 15 code 0, R 15 code 15, W 15 5555, R 15 code 15, R 0 code 15
.include ../spice/sram_core.spice
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 3.9n 8n)
xdclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
vcen cen_src 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
vwe we_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 10.5n {vdd} 10.6n 0 26.5n 0 26.6n {vdd} 34.5n {vdd} 34.6n 0)
va a_src 0 pwl(0 {vdd} 42.5n {vdd} 42.6n 0)
vc c_src 0 pwl(0 0 18.5n 0 18.6n {vdd})
vdo do_src 0 pwl(0 0 2.5n 0 2.6n {vdd} 26.5n {vdd} 26.6n 0)
vde de_src 0 pwl(0 0 26.5n 0 26.6n {vdd})
xdcen cen_src 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xdwe we_src 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xda0 a_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xda1 a_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xda2 a_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xda3 a_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xdc0 c_src 0 0 vbench vbench c0 sky130_fd_sc_hd__buf_2
xdc1 c_src 0 0 vbench vbench c1 sky130_fd_sc_hd__buf_2
xdc2 c_src 0 0 vbench vbench c2 sky130_fd_sc_hd__buf_2
xdc3 c_src 0 0 vbench vbench c3 sky130_fd_sc_hd__buf_2
xdd0 de_src 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xdd1 do_src 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xdd2 de_src 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xdd3 do_src 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xdd4 de_src 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xdd5 do_src 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xdd6 de_src 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xdd7 do_src 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xdd8 de_src 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xdd9 do_src 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xdd10 de_src 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xdd11 do_src 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xdd12 de_src 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xdd13 do_src 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xdd14 de_src 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xdd15 do_src 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2
xc clk cen we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c0 c1 c2 c3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram_core
xl0 q0 0 0 vbench vbench l0 sky130_fd_sc_hd__buf_2
xl15 q15 0 0 vbench vbench l15 sky130_fd_sc_hd__buf_2
cq0 q0 0 10f
cq15 q15 0 10f
* storage nodes: column 0 is column_load, the column's level (x15.q), column 15 the flat extraction
* (x15_q); only the 0 V side is given, the other settles high
.ic v(xc.xcol0.x15.q)=0 v(xc.xcol15.x15_q)=0 v(xc.xcol0.x0.q)=0 v(xc.xcol15.x0_q)=0
.ic v(xc.xlcen.x)={vdd} v(xc.xlwe.x)=0
.option klu bypass=1 reltol=3e-4
* reltol 3e-4: at the default 1e-3 sense enable at code 15 comes 145 ps late at tt (core bench);
* 3e-4 is within 11 ps of 1e-4 at 0.6 of its CPU time
.tran 0.5n 59n
* code 0 (cycle 2): the selected tap ends the wordline (TAPB) before the head has let it rise, so
* code 0 reads no split: the wordline's highest point and the split at SAE in that cycle
.meas tran wl_peak_c0 max v(xc.wl15) from=18n to=22n
.meas tran bl_sae_c0 find v(xc.xcol15.bl) when v(xc.sae)={vdd/2} rise=1 td=17n
.meas tran blb_sae_c0 find v(xc.xcol15.blb) when v(xc.sae)={vdd/2} rise=1 td=17n
.meas tran dv_sae_c0_mv param='abs(bl_sae_c0-blb_sae_c0)*1e3'
* code 15 (edge 5 at 42 ns)
.meas tran t_clk_c15 when v(clk)={vdd/2} rise=1 td=41n
.meas tran t_sae_c15 when v(xc.sae)={vdd/2} rise=1 td=41n
.meas tran t_wl_on when v(xc.wl15)={vdd/2} rise=1 td=41n
.meas tran t_wl_off when v(xc.wl15)={vdd/2} fall=1 td=41n
.meas tran t_q15 when v(q0)={vdd/2} rise=1 td=41n
.meas tran clk_to_sae15_ps param='(t_sae_c15-t_clk_c15)*1e12'
.meas tran clk_to_wl_ps param='(t_wl_on-t_clk_c15)*1e12'
.meas tran wl_close_ps param='(t_wl_off-t_sae_c15)*1e12'
.meas tran access15_ps param='(t_q15-t_clk_c15)*1e12'
.meas tran bl_sae find v(xc.xcol15.bl) when v(xc.sae)={vdd/2} rise=1 td=41n
.meas tran blb_sae find v(xc.xcol15.blb) when v(xc.sae)={vdd/2} rise=1 td=41n
.meas tran dv_sae15_mv param='abs(bl_sae-blb_sae)*1e3'
* data: word 15 read as 5555 after the code-15 read, word 0 as 0000 after the last read
.meas tran q0_word15 find v(q0) at=49.9n
.meas tran q15_word15 find v(q15) at=49.9n
.meas tran q0_word0 find v(q0) at=57.9n
.end
