sizing rule fit: nfet_01v8 and pfet_01v8 dc sweeps at three lengths
* run by scripts/fit.tcl, which puts the corner's model header and vdd after this title line
.param nfet_width=0.42 pfet_width=0.42 diffusion=0.29
.param pfet_drain=0.6

* nfet: gate, source and drain common, each drain through its own 0 V source
vgn gn 0 {vdd}
vsn sn 0 0
vdn dn 0 {vdd}
vn1 dn dn1 0
vn2 dn dn2 0
vn3 dn dn3 0
xn1 dn1 gn sn 0 sky130_fd_pr__nfet_01v8 W={nfet_width} L=0.15 nf=1 ad={nfet_width*diffusion} as={nfet_width*diffusion}
+ pd={2*(nfet_width+diffusion)} ps={2*(nfet_width+diffusion)}
xn2 dn2 gn sn 0 sky130_fd_pr__nfet_01v8 W={nfet_width} L=0.5 nf=1 ad={nfet_width*diffusion} as={nfet_width*diffusion}
+ pd={2*(nfet_width+diffusion)} ps={2*(nfet_width+diffusion)}
xn3 dn3 gn sn 0 sky130_fd_pr__nfet_01v8 W={nfet_width} L=2.0 nf=1 ad={nfet_width*diffusion} as={nfet_width*diffusion}
+ pd={2*(nfet_width+diffusion)} ps={2*(nfet_width+diffusion)}

* pfet: source and body at vdd, drain held where the storage node trips in a write
vgp gp 0 0
vdp dp 0 {pfet_drain}
vp1 dp1 dp 0
vp2 dp2 dp 0
vp3 dp3 dp 0
xp1 dp1 gp vdd vdd sky130_fd_pr__pfet_01v8 W={pfet_width} L=0.15 nf=1 ad={pfet_width*diffusion} as={pfet_width*diffusion}
+ pd={2*(pfet_width+diffusion)} ps={2*(pfet_width+diffusion)}
xp2 dp2 gp vdd vdd sky130_fd_pr__pfet_01v8 W={pfet_width} L=0.5 nf=1 ad={pfet_width*diffusion} as={pfet_width*diffusion}
+ pd={2*(pfet_width+diffusion)} ps={2*(pfet_width+diffusion)}
xp3 dp3 gp vdd vdd sky130_fd_pr__pfet_01v8 W={pfet_width} L=2.0 nf=1 ad={pfet_width*diffusion} as={pfet_width*diffusion}
+ pd={2*(pfet_width+diffusion)} ps={2*(pfet_width+diffusion)}
vdd vdd 0 {vdd}

.csparam vdd_cs={vdd}
.csparam gate_low={vdd-0.3}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturated nfet as the pass gate in a read: drain at vdd, gate from vdd-0.3 V up, source lifted 0 to 0.3 V
dc vgn $&gate_low $&vdd_cs 0.05 vsn 0 0.3 0.1
wrdata fit_nfet_saturated.dat v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)

* linear nfet: the pull-down in a read (source at 0) and the pass gate in a write (source at 0.3 V)
alter vgn $&vdd_cs
dc vdn 0.025 0.3 0.025
wrdata fit_nfet_linear_ground.dat v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)
alter vsn 0.3
dc vdn 0.325 0.7 0.025
wrdata fit_nfet_linear_lifted.dat v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)

* nfet threshold by peak transconductance with 50 mV on the drain: the far pull-down in a write
alter vsn 0
alter vdn 0.05
dc vgn 0 $&vdd_cs 0.01
wrdata fit_nfet_threshold.dat v(gn) v(sn) v(dn) i(vn1) i(vn2) i(vn3)

* saturated pfet as the pull-up in a write: gate from 0 to 0.2 V
dc vgp 0 0.2 0.025
wrdata fit_pfet_saturated.dat v(gp) v(dp) v(vdd) i(vp1) i(vp2) i(vp3)
.endc
.end
