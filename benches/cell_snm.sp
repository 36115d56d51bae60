bitcell read butterflies, 16 cells, bitlines held at vdd, wordline on
* typed out by benches/cell_decks.tcl
vdd vdd 0 {vdd}

* wordline through the row driver's kit buffer
vwl wlsrc 0 {vdd}
xwl wlsrc 0 0 vdd vdd wl sky130_fd_sc_hd__buf_2

* each cell on its own bitline pair, held at vdd through 100 ohm
rbl0 vdd bl0 100
rblb0 vdd blb0 100
x0 bl0 blb0 wl vdd 0 bitcell
rbl1 vdd bl1 100
rblb1 vdd blb1 100
x1 bl1 blb1 wl vdd 0 bitcell
rbl2 vdd bl2 100
rblb2 vdd blb2 100
x2 bl2 blb2 wl vdd 0 bitcell
rbl3 vdd bl3 100
rblb3 vdd blb3 100
x3 bl3 blb3 wl vdd 0 bitcell
rbl4 vdd bl4 100
rblb4 vdd blb4 100
x4 bl4 blb4 wl vdd 0 bitcell
rbl5 vdd bl5 100
rblb5 vdd blb5 100
x5 bl5 blb5 wl vdd 0 bitcell
rbl6 vdd bl6 100
rblb6 vdd blb6 100
x6 bl6 blb6 wl vdd 0 bitcell
rbl7 vdd bl7 100
rblb7 vdd blb7 100
x7 bl7 blb7 wl vdd 0 bitcell
rbl8 vdd bl8 100
rblb8 vdd blb8 100
x8 bl8 blb8 wl vdd 0 bitcell
rbl9 vdd bl9 100
rblb9 vdd blb9 100
x9 bl9 blb9 wl vdd 0 bitcell
rbl10 vdd bl10 100
rblb10 vdd blb10 100
x10 bl10 blb10 wl vdd 0 bitcell
rbl11 vdd bl11 100
rblb11 vdd blb11 100
x11 bl11 blb11 wl vdd 0 bitcell
rbl12 vdd bl12 100
rblb12 vdd blb12 100
x12 bl12 blb12 wl vdd 0 bitcell
rbl13 vdd bl13 100
rblb13 vdd blb13 100
x13 bl13 blb13 wl vdd 0 bitcell
rbl14 vdd bl14 100
rblb14 vdd blb14 100
x14 bl14 blb14 wl vdd 0 bitcell
rbl15 vdd bl15 100
rblb15 vdd blb15 100
x15 bl15 blb15 wl vdd 0 bitcell

* one storage node is held by the sweep through 1 milliohm while the other is free; the
* 1e12 ohm side is open. This opens the loop at the forced node only, so each half-cell
* keeps its own devices and its own mismatch draw.
vfq fq 0 0
vfqb fqb 0 0
rfq0 fq x0.q 1m
rfqb0 fqb x0.qb 1e12
rfq1 fq x1.q 1m
rfqb1 fqb x1.qb 1e12
rfq2 fq x2.q 1m
rfqb2 fqb x2.qb 1e12
rfq3 fq x3.q 1m
rfqb3 fqb x3.qb 1e12
rfq4 fq x4.q 1m
rfqb4 fqb x4.qb 1e12
rfq5 fq x5.q 1m
rfqb5 fqb x5.qb 1e12
rfq6 fq x6.q 1m
rfqb6 fqb x6.qb 1e12
rfq7 fq x7.q 1m
rfqb7 fqb x7.qb 1e12
rfq8 fq x8.q 1m
rfqb8 fqb x8.qb 1e12
rfq9 fq x9.q 1m
rfqb9 fqb x9.qb 1e12
rfq10 fq x10.q 1m
rfqb10 fqb x10.qb 1e12
rfq11 fq x11.q 1m
rfqb11 fqb x11.qb 1e12
rfq12 fq x12.q 1m
rfqb12 fqb x12.qb 1e12
rfq13 fq x13.q 1m
rfqb13 fqb x13.qb 1e12
rfq14 fq x14.q 1m
rfqb14 fqb x14.qb 1e12
rfq15 fq x15.q 1m
rfqb15 fqb x15.qb 1e12

.csparam vdd_cs={vdd}
.control
set wr_singlescale
set wr_vecnames
dc vfq 0 $&vdd_cs 5m
wrdata butterfly_q.dat v(x0.qb) v(x1.qb) v(x2.qb) v(x3.qb) v(x4.qb) v(x5.qb) v(x6.qb) v(x7.qb) v(x8.qb) v(x9.qb) v(x10.qb) v(x11.qb) v(x12.qb) v(x13.qb) v(x14.qb) v(x15.qb)
alter rfq0 1e12
alter rfqb0 1m
alter rfq1 1e12
alter rfqb1 1m
alter rfq2 1e12
alter rfqb2 1m
alter rfq3 1e12
alter rfqb3 1m
alter rfq4 1e12
alter rfqb4 1m
alter rfq5 1e12
alter rfqb5 1m
alter rfq6 1e12
alter rfqb6 1m
alter rfq7 1e12
alter rfqb7 1m
alter rfq8 1e12
alter rfqb8 1m
alter rfq9 1e12
alter rfqb9 1m
alter rfq10 1e12
alter rfqb10 1m
alter rfq11 1e12
alter rfqb11 1m
alter rfq12 1e12
alter rfqb12 1m
alter rfq13 1e12
alter rfqb13 1m
alter rfq14 1e12
alter rfqb14 1m
alter rfq15 1e12
alter rfqb15 1m
dc vfqb 0 $&vdd_cs 5m
wrdata butterfly_qb.dat v(x0.q) v(x1.q) v(x2.q) v(x3.q) v(x4.q) v(x5.q) v(x6.q) v(x7.q) v(x8.q) v(x9.q) v(x10.q) v(x11.q) v(x12.q) v(x13.q) v(x14.q) v(x15.q)
.endc
.end
