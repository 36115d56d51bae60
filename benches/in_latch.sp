input latch: d to q while open, hold while closed; the enables of the data and code latches
vdd vdd 0 {vdd}
vd dsrc 0 pulse(0 {vdd} 1n 100p 100p 2n 4n)
ven ensrc 0 pulse({vdd} 0 5.5n 100p 100p 4n 20n)
xbd dsrc 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbe ensrc 0 0 vdd vdd len sky130_fd_sc_hd__buf_2
xbeb ensrc 0 0 vdd vdd lenb sky130_fd_sc_hd__inv_2
xdut d len lenb q vdd 0 in_latch
xload q 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
cw q 0 5f

* enables: LENB low (latches open) 1 to 5 ns of every 8; WE low in the first two windows and high
* in the third; the data pin moves in the first window and must not pass until the third. In the
* fourth window WE rises late, 1 ns after the latches would open, over data already moved. The code
* latches hold 0 with C = 0 and must stay shut until C0 rises in the fourth window
vlenb lenbsrc 0 pulse({vdd} 0 1n 100p 100p 3.9n 8n)
vwe wesrc 0 pwl(0 0 14n 0 14.1n {vdd} 22n {vdd} 22.1n 0 26n 0 26.1n {vdd})
vdw dwsrc 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
vc0 c0src 0 pwl(0 0 26n 0 26.1n {vdd})
xblenb lenbsrc 0 0 vdd vdd elenb sky130_fd_sc_hd__buf_4
xbwe wesrc 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xbdw dwsrc 0 0 vdd vdd dw sky130_fd_sc_hd__buf_2
xbc0 c0src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xen elenb we c0 0 0 0 cl0 cl1 cl2 cl3 dlen dlenb clen clenb vdd 0 latch_enable
* 16 data latches and 4 code latches, as in the core
xdl0 dw dlen dlenb dl0 vdd 0 in_latch
xdl1 0 dlen dlenb dl1 vdd 0 in_latch
xdl2 0 dlen dlenb dl2 vdd 0 in_latch
xdl3 0 dlen dlenb dl3 vdd 0 in_latch
xdl4 0 dlen dlenb dl4 vdd 0 in_latch
xdl5 0 dlen dlenb dl5 vdd 0 in_latch
xdl6 0 dlen dlenb dl6 vdd 0 in_latch
xdl7 0 dlen dlenb dl7 vdd 0 in_latch
xdl8 0 dlen dlenb dl8 vdd 0 in_latch
xdl9 0 dlen dlenb dl9 vdd 0 in_latch
xdl10 0 dlen dlenb dl10 vdd 0 in_latch
xdl11 0 dlen dlenb dl11 vdd 0 in_latch
xdl12 0 dlen dlenb dl12 vdd 0 in_latch
xdl13 0 dlen dlenb dl13 vdd 0 in_latch
xdl14 0 dlen dlenb dl14 vdd 0 in_latch
xdl15 0 dlen dlenb dl15 vdd 0 in_latch
xcl0 c0 clen clenb cl0 vdd 0 in_latch
xcl1 0 clen clenb cl1 vdd 0 in_latch
xcl2 0 clen clenb cl2 vdd 0 in_latch
xcl3 0 clen clenb cl3 vdd 0 in_latch
cdlen dlen 0 9.5f
cdlenb dlenb 0 9.5f
cclen clen 0 2.5f
cclenb clenb 0 2.5f
.ic v(xdl0.x)=0 v(xcl0.x)=0 v(xcl1.x)=0 v(xcl2.x)=0 v(xcl3.x)=0

.tran 20p 32n
.meas tran tdq trig v(d) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran tdq_ps param='tdq*1e12'
.meas tran qhold min v(q) from=8n to=12n
.meas tran dl_read_max max v(dl0) from=0 to=16n
.meas tran dlen_read_max max v(dlen) from=0 to=16n
.meas tran t_open when v(elenb)={vdd/2} fall=3
.meas tran t_dl when v(dl0)={vdd/2} rise=1
.meas tran dl_open_ps param='(t_dl-t_open)*1e12'
.meas tran t_we_late when v(we)={vdd/2} rise=2
.meas tran t_dl_late when v(dl0)={vdd/2} fall=1
.meas tran we_open_ps param='(t_dl_late-t_we_late)*1e12'
.meas tran clen_idle_max max v(clen) from=0 to=26n
.meas tran t_c0 when v(c0)={vdd/2} rise=1
.meas tran t_cl0 when v(cl0)={vdd/2} rise=1
.meas tran code_open_ps param='(t_cl0-t_c0)*1e12'
.meas tran clen_after find v(clen) at=28.5n
.meas tran cl0_end find v(cl0) at=31n
.end
