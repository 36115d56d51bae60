bitcell read current, 16 cells storing 0, bitlines at vdd, wordline on
* typed out by benches/cell_decks.tcl
vdd vdd 0 {vdd}

* wordline through the row driver's kit buffer
vwl wlsrc 0 {vdd}
xwl wlsrc 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

* bl of each cell from its own source through 100 ohm; the source senses the cell current
vbl0 blsrc0 0 {vdd}
rbl0 blsrc0 bl0 100
rblb0 vdd blb0 100
x0 bl0 blb0 wl vdd 0 bitcell
vbl1 blsrc1 0 {vdd}
rbl1 blsrc1 bl1 100
rblb1 vdd blb1 100
x1 bl1 blb1 wl vdd 0 bitcell
vbl2 blsrc2 0 {vdd}
rbl2 blsrc2 bl2 100
rblb2 vdd blb2 100
x2 bl2 blb2 wl vdd 0 bitcell
vbl3 blsrc3 0 {vdd}
rbl3 blsrc3 bl3 100
rblb3 vdd blb3 100
x3 bl3 blb3 wl vdd 0 bitcell
vbl4 blsrc4 0 {vdd}
rbl4 blsrc4 bl4 100
rblb4 vdd blb4 100
x4 bl4 blb4 wl vdd 0 bitcell
vbl5 blsrc5 0 {vdd}
rbl5 blsrc5 bl5 100
rblb5 vdd blb5 100
x5 bl5 blb5 wl vdd 0 bitcell
vbl6 blsrc6 0 {vdd}
rbl6 blsrc6 bl6 100
rblb6 vdd blb6 100
x6 bl6 blb6 wl vdd 0 bitcell
vbl7 blsrc7 0 {vdd}
rbl7 blsrc7 bl7 100
rblb7 vdd blb7 100
x7 bl7 blb7 wl vdd 0 bitcell
vbl8 blsrc8 0 {vdd}
rbl8 blsrc8 bl8 100
rblb8 vdd blb8 100
x8 bl8 blb8 wl vdd 0 bitcell
vbl9 blsrc9 0 {vdd}
rbl9 blsrc9 bl9 100
rblb9 vdd blb9 100
x9 bl9 blb9 wl vdd 0 bitcell
vbl10 blsrc10 0 {vdd}
rbl10 blsrc10 bl10 100
rblb10 vdd blb10 100
x10 bl10 blb10 wl vdd 0 bitcell
vbl11 blsrc11 0 {vdd}
rbl11 blsrc11 bl11 100
rblb11 vdd blb11 100
x11 bl11 blb11 wl vdd 0 bitcell
vbl12 blsrc12 0 {vdd}
rbl12 blsrc12 bl12 100
rblb12 vdd blb12 100
x12 bl12 blb12 wl vdd 0 bitcell
vbl13 blsrc13 0 {vdd}
rbl13 blsrc13 bl13 100
rblb13 vdd blb13 100
x13 bl13 blb13 wl vdd 0 bitcell
vbl14 blsrc14 0 {vdd}
rbl14 blsrc14 bl14 100
rblb14 vdd blb14 100
x14 bl14 blb14 wl vdd 0 bitcell
vbl15 blsrc15 0 {vdd}
rbl15 blsrc15 bl15 100
rblb15 vdd blb15 100
x15 bl15 blb15 wl vdd 0 bitcell

.ic v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)=0 v(x12.qb)={vdd} v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)=0 v(x15.qb)={vdd}
.tran 10p 2n

.meas tran cell0 avg i(vbl0) from=1n to=2n
.meas tran cell1 avg i(vbl1) from=1n to=2n
.meas tran cell2 avg i(vbl2) from=1n to=2n
.meas tran cell3 avg i(vbl3) from=1n to=2n
.meas tran cell4 avg i(vbl4) from=1n to=2n
.meas tran cell5 avg i(vbl5) from=1n to=2n
.meas tran cell6 avg i(vbl6) from=1n to=2n
.meas tran cell7 avg i(vbl7) from=1n to=2n
.meas tran cell8 avg i(vbl8) from=1n to=2n
.meas tran cell9 avg i(vbl9) from=1n to=2n
.meas tran cell10 avg i(vbl10) from=1n to=2n
.meas tran cell11 avg i(vbl11) from=1n to=2n
.meas tran cell12 avg i(vbl12) from=1n to=2n
.meas tran cell13 avg i(vbl13) from=1n to=2n
.meas tran cell14 avg i(vbl14) from=1n to=2n
.meas tran cell15 avg i(vbl15) from=1n to=2n
* source currents are negative: the least cell current is the largest value
.meas tran iread_min_ua param='-1e6*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(cell0,cell1),cell2),cell3),cell4),cell5),cell6),cell7),cell8),cell9),cell10),cell11),cell12),cell13),cell14),cell15)'
.meas tran iread_ua param='-1e6*(cell0+cell1+cell2+cell3+cell4+cell5+cell6+cell7+cell8+cell9+cell10+cell11+cell12+cell13+cell14+cell15)/16'
.end
