wordline decoder: driver delay into a full row, and WLANY after the wordline falls
* row 15 selected and loaded by its 16 bitcells and the wire estimate; the other rows by wire only
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
va a_src 0 {vdd}
* the wordline enable is active low (WLENB from the timing block)
ven en_src 0 pulse({vdd} 0 1n 100p 100p 3.9n 8n)
xda0 a_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xda1 a_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xda2 a_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xda3 a_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xden en_src 0 0 vbench vbench wlenb sky130_fd_sc_hd__buf_4
cwlenb wlenb 0 10f
xdut a0 a1 a2 a3 wlenb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlany vdd 0 wl_decoder
xn wlany 0 0 vbench vbench n sky130_fd_sc_hd__inv_1
xc0 bl bl wl15 vdd 0 bitcell
xc1 bl bl wl15 vdd 0 bitcell
xc2 bl bl wl15 vdd 0 bitcell
xc3 bl bl wl15 vdd 0 bitcell
xc4 bl bl wl15 vdd 0 bitcell
xc5 bl bl wl15 vdd 0 bitcell
xc6 bl bl wl15 vdd 0 bitcell
xc7 bl bl wl15 vdd 0 bitcell
xc8 bl bl wl15 vdd 0 bitcell
xc9 bl bl wl15 vdd 0 bitcell
xc10 bl bl wl15 vdd 0 bitcell
xc11 bl bl wl15 vdd 0 bitcell
xc12 bl bl wl15 vdd 0 bitcell
xc13 bl bl wl15 vdd 0 bitcell
xc14 bl bl wl15 vdd 0 bitcell
xc15 bl bl wl15 vdd 0 bitcell
vbl bl 0 {vdd}
cw15 wl15 0 11f
cw0 wl0 0 11f
cw1 wl1 0 11f
cw2 wl2 0 11f
cw3 wl3 0 11f
cw4 wl4 0 11f
cw5 wl5 0 11f
cw6 wl6 0 11f
cw7 wl7 0 11f
cw8 wl8 0 11f
cw9 wl9 0 11f
cw10 wl10 0 11f
cw11 wl11 0 11f
cw12 wl12 0 11f
cw13 wl13 0 11f
cw14 wl14 0 11f
.tran 50p 8n
.meas tran t_rise trig v(wlenb) val={vdd/2} fall=1 targ v(wl15) val={vdd/2} rise=1
.meas tran t_fall trig v(wlenb) val={vdd/2} rise=1 targ v(wl15) val={vdd/2} fall=1
.meas tran t_any trig v(wl15) val={vdd/2} fall=1 targ v(wlany) val={vdd/2} fall=1
.meas tran t_slew trig v(wl15) val={0.1*vdd} rise=1 targ v(wl15) val={0.9*vdd} rise=1
.meas tran wl_rise_ps param='t_rise*1e12'
.meas tran wl_fall_ps param='t_fall*1e12'
.meas tran wlany_fall_ps param='t_any*1e12'
.meas tran wl_slew_ps param='t_slew*1e12'
.meas tran wl0_max max v(wl0)
.end
