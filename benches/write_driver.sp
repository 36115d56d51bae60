write driver: pull time into the bitline and 16 cells, far-cell flip, hi-Z leakage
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

* controls: write 1 at 1 ns, write 0 at 9 ns, idle access (hi-Z) at 17 ns with D toggling
vpre preb_src 0 pwl(0 0 1.1n 0 1.2n {vdd} 5.2n {vdd} 5.3n 0 9.1n 0 9.2n {vdd} 13.2n {vdd} 13.3n 0
+ 17.1n 0 17.2n {vdd} 21.2n {vdd} 21.3n 0)
vwden wden_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 5.1n {vdd} 5.2n 0 9.2n 0 9.3n {vdd} 13.1n {vdd} 13.2n 0)
vwl wl_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 5.0n {vdd} 5.1n 0 9.4n 0 9.5n {vdd} 13.0n {vdd} 13.1n 0)
vd d_src 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 17.5n 0 17.6n {vdd} 18.5n {vdd} 18.6n 0 19.5n 0 19.6n {vdd})
xbpre preb_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_8
xbwden wden_src 0 0 vdd vdd wden sky130_fd_sc_hd__buf_8
xbwl wl_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* PRE_B and WDEN are shared by 16 columns: an x8 driver and the other 15 columns' gates
cwpre pre_b 0 60f
cwden wden 0 90f

* column: precharge, driver (pins through 0 V sources for its current), 16 cells, wire
xpre bl blb pre_b vdd precharge
vibl bl bl_wd 0
viblb blb blb_wd 0
xdut d wden bl_wd blb_wd vdd 0 write_driver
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

* unselected cells hold alternate data; the far cell starts at 0 so the first write flips it
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0
+ v(xc7.q)={vdd} v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0
+ v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)=0
+ v(xc0.qb)={vdd} v(xc1.qb)=0 v(xc2.qb)={vdd} v(xc3.qb)=0 v(xc4.qb)={vdd} v(xc5.qb)=0
+ v(xc6.qb)={vdd} v(xc7.qb)=0 v(xc8.qb)={vdd} v(xc9.qb)=0 v(xc10.qb)={vdd} v(xc11.qb)=0
+ v(xc12.qb)={vdd} v(xc13.qb)=0 v(xc14.qb)={vdd} v(xc15.qb)={vdd}

.save v(bl) v(blb) v(wden) v(pre_b) v(d) v(wl15) v(xc15.q) v(xc15.qb) i(vibl) i(viblb)
.tran 20p 22n

* pull: WDEN 50% to the driven bitline below 10% of VDD
.meas tran t_pull1 trig v(wden) val={vdd/2} rise=1 targ v(blb) val={0.1*vdd} fall=1
.meas tran t_pull0 trig v(wden) val={vdd/2} rise=2 targ v(bl) val={0.1*vdd} fall=1
.meas tran t_pull_ps param='max(t_pull1,t_pull0)*1e12'

* far cell: WDEN 50% to its Q crossing half supply, each way
.meas tran t_flip1 trig v(wden) val={vdd/2} rise=1 targ v(xc15.q) val={vdd/2} rise=1
.meas tran t_flip0 trig v(wden) val={vdd/2} rise=2 targ v(xc15.q) val={vdd/2} fall=1
.meas tran t_flip_ps param='max(t_flip1,t_flip0)*1e12'

* hi-Z: driver pin current with each stack's lower device on, and bitline shift over the idle
* access phase (after the PRE_B kick, with D toggling)
.meas tran ileak_bl avg i(vibl) from=18.8n to=19.5n
.meas tran ileak_blb avg i(viblb) from=19.8n to=21.1n
.meas tran wd_leak_na param='max(abs(ileak_bl),abs(ileak_blb))*1e9'
.meas tran bl_start find v(bl) at=17.8n
.meas tran bl_end find v(bl) at=21.1n
.meas tran blb_start find v(blb) at=17.8n
.meas tran blb_end find v(blb) at=21.1n
.meas tran hiz_shift_mv param='max(abs(bl_start-bl_end),abs(blb_start-blb_end))*1e3'
.control
set num_threads=1
run
quit
.endc
.end
