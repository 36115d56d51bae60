precharge: restore after a write drove one bitline to 0 V, and the residual split
vdd vdd 0 {vdd}

* 6T cell standing in for the array: PG 0.5/0.25, PD 1.0/0.15, PU 0.42/0.4
.subckt bench_cell bl blb wl vdd vss
xpgl bl wl q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.105 pd=1.58 ps=1.42
xpgr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.105 pd=1.58 ps=1.42
xpdl q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58
xpdr qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.21 as=0.29 pd=2.42 ps=2.58
xpul q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* write 0 at 1 ns (BL to 0 V), precharge from 5.2 ns; write 1 at 9 ns (BLB), precharge from 13.2 ns
vpre preb_src 0 pwl(0 0 1.1n 0 1.2n {vdd} 5.2n {vdd} 5.3n 0 9.1n 0 9.2n {vdd} 13.2n {vdd} 13.3n 0)
vwden wden_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 5.1n {vdd} 5.2n 0 9.2n 0 9.3n {vdd} 13.1n {vdd} 13.2n 0)
vwl wl_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 5.0n {vdd} 5.1n 0 9.4n 0 9.5n {vdd} 13.0n {vdd} 13.1n 0)
vd d_src 0 pwl(0 0 7n 0 7.1n {vdd})
xbpre preb_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_8
xbwden wden_src 0 0 vdd vdd wden sky130_fd_sc_hd__buf_8
xbwl wl_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xoriso 0 wden 0 0 vdd vdd iso sky130_fd_sc_hd__or2_2

* PRE_B and WDEN are shared by 16 columns: an x8 driver and the other 15 columns' gates
cwpre pre_b 0 60f
cwden wden 0 90f

* column: precharge under test, write driver, sense amplifier (isolated while WDEN is high)
* with its output latch, 16 cells and the bitline wire
xdut bl blb pre_b vdd precharge
xwd d wden bl blb vdd 0 write_driver
xsa bl blb 0 iso so sob vdd 0 sense_amp
xol so sob 0 q vdd 0 out_latch
cq q 0 12f
xc0 bl blb 0 vdd 0 bench_cell
xc1 bl blb 0 vdd 0 bench_cell
xc2 bl blb 0 vdd 0 bench_cell
xc3 bl blb 0 vdd 0 bench_cell
xc4 bl blb 0 vdd 0 bench_cell
xc5 bl blb 0 vdd 0 bench_cell
xc6 bl blb 0 vdd 0 bench_cell
xc7 bl blb 0 vdd 0 bench_cell
xc8 bl blb 0 vdd 0 bench_cell
xc9 bl blb 0 vdd 0 bench_cell
xc10 bl blb 0 vdd 0 bench_cell
xc11 bl blb 0 vdd 0 bench_cell
xc12 bl blb 0 vdd 0 bench_cell
xc13 bl blb 0 vdd 0 bench_cell
xc14 bl blb 0 vdd 0 bench_cell
xc15 bl blb wl15 vdd 0 bench_cell
cbl bl 0 30f
cblb blb 0 30f
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0
+ v(xc7.q)={vdd} v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0
+ v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}
+ v(xc0.qb)={vdd} v(xc1.qb)=0 v(xc2.qb)={vdd} v(xc3.qb)=0 v(xc4.qb)={vdd} v(xc5.qb)=0
+ v(xc6.qb)={vdd} v(xc7.qb)=0 v(xc8.qb)={vdd} v(xc9.qb)=0 v(xc10.qb)={vdd} v(xc11.qb)=0
+ v(xc12.qb)={vdd} v(xc13.qb)=0 v(xc14.qb)={vdd} v(xc15.qb)=0
+ v(q)=0 v(xol.qk)={vdd}

* probe, loads nothing: positive until both lines are within 50 mV of VDD and within 10 mV
* of each other
brestore unrestored 0 v=max(vdd-0.05-min(v(bl),v(blb)), abs(v(bl)-v(blb))-0.01)

.save v(bl) v(blb) v(pre_b) v(unrestored) v(xc15.q)
.tran 20p 17.2n

* restore: PRE_B 50% to the last time the lines enter the window, each precharge. Lines that
* have left the window again by the end of the precharge add 1 ms, so the limit fails.
.meas tran pre_fall0 when v(pre_b)={vdd/2} fall=1 td=5n
.meas tran pre_fall1 when v(pre_b)={vdd/2} fall=1 td=13n
.meas tran restored0 when v(unrestored)=0 fall=last from=5n to=9n
.meas tran restored1 when v(unrestored)=0 fall=last from=13n to=17.1n
.meas tran left0 find v(unrestored) at=9n
.meas tran left1 find v(unrestored) at=17.1n
.meas tran t_restore_ps param='max(restored0-pre_fall0,restored1-pre_fall1)*1e12
+ + (max(left0,left1) > 0 ? 1e9 : 0)'

* split and level 1.5 ns after PRE_B's source starts to fall, which is no later than 1.5 ns
* after PRE_B's own 50% point
.meas tran bl_at0 find v(bl) at=6.7n
.meas tran blb_at0 find v(blb) at=6.7n
.meas tran bl_at1 find v(bl) at=14.7n
.meas tran blb_at1 find v(blb) at=14.7n
.meas tran split_mv param='max(abs(bl_at0-blb_at0),abs(bl_at1-blb_at1))*1e3'
.meas tran restore_low_mv param='(vdd-min(min(bl_at0,blb_at0),min(bl_at1,blb_at1)))*1e3'

* the writes left a full swing to restore: the low line just before each precharge
.meas tran bl_written find v(bl) at=5.2n
.meas tran blb_written find v(blb) at=13.2n
.meas tran write_swing_mv param='(vdd-max(bl_written,blb_written))*1e3'
.end
