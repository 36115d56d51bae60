controller smoke: d_cosim loads sram_ctrl, calibrates against a stuck read bus, closes its clock gate, and a reset opens it
* plain ngspice deck, run from the project root after make ctrl: ngspice -b benches/ctrl_smoke.sp
* no core: q is held at 0xc003, so no code passes (fail, first = 16, code 15) and the restore writes 0xc003
* tm 0, tcode 6; the clock is not gated here, so clk_en is read, not applied
.param vdd=1.8 tcq=335p tq=80p
* tcq: dfxtp_1 clock-to-q at tt (tclsh scripts/clk2q.tcl tt 1.8 25); tq: its output ramp
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
* rst_n falls at 0.2 ns, so the model resets before the first clock edge, and rises at 30 ns;
* the first edge that sees it high is the one near 36 ns. it falls again at 401 ns, after done
vrst rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 30n 0 30.1n {vdd} 401n {vdd} 401.1n 0)
ain [clk rst_n vdd 0] [x_clk x_rst_n x_hi x_lo] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [ x_clk x_rst_n x_lo x_lo x_hi x_hi x_lo
+ x_hi x_hi x_lo x_lo x_lo x_lo x_lo x_lo x_lo x_lo x_lo x_lo x_lo x_lo x_hi x_hi
+ ] [
+ x_cen_n x_we x_a3 x_a2 x_a1 x_a0 x_d15 x_d14 x_d13 x_d12 x_d11 x_d10
+ x_d9 x_d8 x_d7 x_d6 x_d5 x_d4 x_d3 x_d2 x_d1 x_d0 x_code3 x_code2
+ x_code1 x_code0 x_done x_fail x_first4 x_first3 x_first2 x_first1 x_first0 x_clk_en ] ctrl
.model ctrl d_cosim simulation="build/ctrl/sram_ctrl.so" delay={tcq}
aout [ x_cen_n x_we x_a3 x_a2 x_a1 x_a0 x_d15 x_d14 x_d13 x_d12 x_d11 x_d10
+ x_d9 x_d8 x_d7 x_d6 x_d5 x_d4 x_d3 x_d2 x_d1 x_d0 x_code3 x_code2
+ x_code1 x_code0 x_done x_fail x_first4 x_first3 x_first2 x_first1 x_first0 x_clk_en
+ ] [
+ c_cen_n c_we c_a3 c_a2 c_a1 c_a0 c_d15 c_d14 c_d13 c_d12 c_d11 c_d10
+ c_d9 c_d8 c_d7 c_d6 c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_code3 c_code2
+ c_code1 c_code0 c_done c_fail c_first4 c_first3 c_first2 c_first1 c_first0 c_clk_en ] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise={tq} t_fall={tq}
* output words as numbers
bd w_d 0 v = 32768*u(v(c_d15)-{vdd/2}) + 16384*u(v(c_d14)-{vdd/2}) + 8192*u(v(c_d13)-{vdd/2}) + 4096*u(v(c_d12)-{vdd/2}) +
+ 2048*u(v(c_d11)-{vdd/2}) + 1024*u(v(c_d10)-{vdd/2}) + 512*u(v(c_d9)-{vdd/2}) + 256*u(v(c_d8)-{vdd/2}) +
+ 128*u(v(c_d7)-{vdd/2}) + 64*u(v(c_d6)-{vdd/2}) + 32*u(v(c_d5)-{vdd/2}) + 16*u(v(c_d4)-{vdd/2}) +
+ 8*u(v(c_d3)-{vdd/2}) + 4*u(v(c_d2)-{vdd/2}) + 2*u(v(c_d1)-{vdd/2}) + 1*u(v(c_d0)-{vdd/2})
ba w_a 0 v = 8*u(v(c_a3)-{vdd/2}) + 4*u(v(c_a2)-{vdd/2}) + 2*u(v(c_a1)-{vdd/2}) + 1*u(v(c_a0)-{vdd/2})
bcode w_code 0 v = 8*u(v(c_code3)-{vdd/2}) + 4*u(v(c_code2)-{vdd/2}) + 2*u(v(c_code1)-{vdd/2}) + 1*u(v(c_code0)-{vdd/2})
bfirst w_first 0 v = 16*u(v(c_first4)-{vdd/2}) + 8*u(v(c_first3)-{vdd/2}) + 4*u(v(c_first2)-{vdd/2}) + 2*u(v(c_first1)-{vdd/2}) +
+ 1*u(v(c_first0)-{vdd/2})
.tran 40p 410n
.meas tran reset_code find v(w_code) at=2n
.meas tran reset_cen_n find v(c_cen_n) at=2n
.meas tran reset_clk_en find v(c_clk_en) at=2n
.meas tran cal_clk_en min v(c_clk_en) from=2n to=190n
* edges from the first that sees rst_n high (36.05 ns) to done
.meas tran t_done when v(c_done)={vdd/2} rise=1
.meas tran done_edges param='floor((t_done-36.05n)/8n)+1'
.meas tran cen_lo min v(c_cen_n) from=40n to=190n
.meas tran cen_hi max v(c_cen_n) from=40n to=190n
.meas tran we_lo min v(c_we) from=40n to=190n
.meas tran we_hi max v(c_we) from=40n to=190n
* restore write, issued at the edge before done (edge 21 here, 196.05 ns)
.meas tran restore_d find v(w_d) at=202n
.meas tran restore_we find v(c_we) at=202n
.meas tran fail find v(c_fail) at=390n
.meas tran first find v(w_first) at=390n
.meas tran code find v(w_code) at=390n
* after done: the port idles on word 15 with the restored data, and the clock gate is closed
.meas tran idle_a find v(w_a) at=390n
.meas tran idle_d find v(w_d) at=390n
.meas tran idle_we find v(c_we) at=390n
.meas tran idle_cen_n find v(c_cen_n) at=390n
.meas tran done_clk_en find v(c_clk_en) at=390n
* a reset after done opens the gate at once, through the asynchronous reset
.meas tran again_clk_en find v(c_clk_en) at=402n
.meas tran again_done find v(c_done) at=402n
.end
