bitcell write margin, 16 cells storing 1, bitline ramped down with the wordline on
* typed out by benches/cell_decks.tcl
vdd vdd 0 {vdd}

* wordline through the row driver's kit buffer
vwl wlsrc 0 {vdd}
xwl wlsrc 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

* bl falls from vdd to 0 in 1 us, slow against the cell, so the flip is quasi-static
vbl blsrc 0 pwl(0 {vdd} 2n {vdd} 1002n 0)

* each cell on its own bitline pair, driven through 100 ohm
rbl0 blsrc bl0 100
rblb0 vdd blb0 100
x0 bl0 blb0 wl vdd 0 bitcell
rbl1 blsrc bl1 100
rblb1 vdd blb1 100
x1 bl1 blb1 wl vdd 0 bitcell
rbl2 blsrc bl2 100
rblb2 vdd blb2 100
x2 bl2 blb2 wl vdd 0 bitcell
rbl3 blsrc bl3 100
rblb3 vdd blb3 100
x3 bl3 blb3 wl vdd 0 bitcell
rbl4 blsrc bl4 100
rblb4 vdd blb4 100
x4 bl4 blb4 wl vdd 0 bitcell
rbl5 blsrc bl5 100
rblb5 vdd blb5 100
x5 bl5 blb5 wl vdd 0 bitcell
rbl6 blsrc bl6 100
rblb6 vdd blb6 100
x6 bl6 blb6 wl vdd 0 bitcell
rbl7 blsrc bl7 100
rblb7 vdd blb7 100
x7 bl7 blb7 wl vdd 0 bitcell
rbl8 blsrc bl8 100
rblb8 vdd blb8 100
x8 bl8 blb8 wl vdd 0 bitcell
rbl9 blsrc bl9 100
rblb9 vdd blb9 100
x9 bl9 blb9 wl vdd 0 bitcell
rbl10 blsrc bl10 100
rblb10 vdd blb10 100
x10 bl10 blb10 wl vdd 0 bitcell
rbl11 blsrc bl11 100
rblb11 vdd blb11 100
x11 bl11 blb11 wl vdd 0 bitcell
rbl12 blsrc bl12 100
rblb12 vdd blb12 100
x12 bl12 blb12 wl vdd 0 bitcell
rbl13 blsrc bl13 100
rblb13 vdd blb13 100
x13 bl13 blb13 wl vdd 0 bitcell
rbl14 blsrc bl14 100
rblb14 vdd blb14 100
x14 bl14 blb14 wl vdd 0 bitcell
rbl15 blsrc bl15 100
rblb15 vdd blb15 100
x15 bl15 blb15 wl vdd 0 bitcell

.ic v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)={vdd} v(x1.qb)=0 v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)={vdd} v(x3.qb)=0 v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)={vdd} v(x5.qb)=0 v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)={vdd} v(x7.qb)=0 v(x8.q)={vdd} v(x8.qb)=0 v(x9.q)={vdd} v(x9.qb)=0 v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)={vdd} v(x11.qb)=0 v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)={vdd} v(x13.qb)=0 v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)={vdd} v(x15.qb)=0
.tran 5n 1004n

* flip: bl where q crosses qb
.meas tran flip0 find v(bl0) when v(x0.q)=v(x0.qb)
.meas tran flip1 find v(bl1) when v(x1.q)=v(x1.qb)
.meas tran flip2 find v(bl2) when v(x2.q)=v(x2.qb)
.meas tran flip3 find v(bl3) when v(x3.q)=v(x3.qb)
.meas tran flip4 find v(bl4) when v(x4.q)=v(x4.qb)
.meas tran flip5 find v(bl5) when v(x5.q)=v(x5.qb)
.meas tran flip6 find v(bl6) when v(x6.q)=v(x6.qb)
.meas tran flip7 find v(bl7) when v(x7.q)=v(x7.qb)
.meas tran flip8 find v(bl8) when v(x8.q)=v(x8.qb)
.meas tran flip9 find v(bl9) when v(x9.q)=v(x9.qb)
.meas tran flip10 find v(bl10) when v(x10.q)=v(x10.qb)
.meas tran flip11 find v(bl11) when v(x11.q)=v(x11.qb)
.meas tran flip12 find v(bl12) when v(x12.q)=v(x12.qb)
.meas tran flip13 find v(bl13) when v(x13.q)=v(x13.qb)
.meas tran flip14 find v(bl14) when v(x14.q)=v(x14.qb)
.meas tran flip15 find v(bl15) when v(x15.q)=v(x15.qb)
.meas tran write_margin_mv param='1000*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(flip0,flip1),flip2),flip3),flip4),flip5),flip6),flip7),flip8),flip9),flip10),flip11),flip12),flip13),flip14),flip15)'
.meas tran write_margin_mean_mv param='1000*(flip0+flip1+flip2+flip3+flip4+flip5+flip6+flip7+flip8+flip9+flip10+flip11+flip12+flip13+flip14+flip15)/16'

* the sweep itself, for the datasheet's plot
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata write_sweep.dat v(bl0) v(x0.q) v(x0.qb) v(bl1) v(x1.q) v(x1.qb) v(bl2) v(x2.q) v(x2.qb) v(bl3) v(x3.q) v(x3.qb) v(bl4) v(x4.q) v(x4.qb) v(bl5) v(x5.q) v(x5.qb) v(bl6) v(x6.q) v(x6.qb) v(bl7) v(x7.q) v(x7.qb) v(bl8) v(x8.q) v(x8.qb) v(bl9) v(x9.q) v(x9.qb) v(bl10) v(x10.q) v(x10.qb) v(bl11) v(x11.q) v(x11.qb) v(bl12) v(x12.q) v(x12.qb) v(bl13) v(x13.q) v(x13.qb) v(bl14) v(x14.q) v(x14.qb) v(bl15) v(x15.q) v(x15.qb)
quit
.endc
.end
