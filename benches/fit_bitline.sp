sizing rule check: bitline capacitance in a read, 16 cells of the rule and the column periphery
* run by scripts/fit.tcl check, which puts the corner's model header, vdd, the cell's sizes and the
* periphery netlists after this line; no wire capacitance, so it compares with C_bit less the wire
* bl held at vdd less the drop through 10 Mohm, the precharge off, isolation on, sense enable and
* write enable low, every wordline low
.param diffusion=0.29

.subckt rule_cell bl blb wl vdd vss
xpg1 bl wl q vss sky130_fd_pr__nfet_01v8 W={pass_width} L={pass_length} nf=1
+ ad={pass_width*diffusion} as={pass_width*diffusion} pd={2*(pass_width+diffusion)} ps={2*(pass_width+diffusion)}
xpg2 blb wl qb vss sky130_fd_pr__nfet_01v8 W={pass_width} L={pass_length} nf=1
+ ad={pass_width*diffusion} as={pass_width*diffusion} pd={2*(pass_width+diffusion)} ps={2*(pass_width+diffusion)}
xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 W={down_width} L={down_length} nf=1
+ ad={down_width*diffusion} as={down_width*diffusion} pd={2*(down_width+diffusion)} ps={2*(down_width+diffusion)}
xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 W={down_width} L={down_length} nf=1
+ ad={down_width*diffusion} as={down_width*diffusion} pd={2*(down_width+diffusion)} ps={2*(down_width+diffusion)}
xpu1 q qb vdd vdd sky130_fd_pr__pfet_01v8 W={up_width} L={up_length} nf=1
+ ad={up_width*diffusion} as={up_width*diffusion} pd={2*(up_width+diffusion)} ps={2*(up_width+diffusion)}
xpu2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W={up_width} L={up_length} nf=1
+ ad={up_width*diffusion} as={up_width*diffusion} pd={2*(up_width+diffusion)} ps={2*(up_width+diffusion)}
.ends

vdd vdd 0 {vdd}
vpre pre_b 0 {vdd}
vsae sae 0 0
viso iso 0 0
vwden wden 0 0
vdata data 0 0
vwl wl 0 0
vhold hold 0 {vdd-bitline_drop}
rhold hold bl 1e7
vblb blb 0 {vdd}
x0 bl blb wl vdd 0 rule_cell
x1 bl blb wl vdd 0 rule_cell
x2 bl blb wl vdd 0 rule_cell
x3 bl blb wl vdd 0 rule_cell
x4 bl blb wl vdd 0 rule_cell
x5 bl blb wl vdd 0 rule_cell
x6 bl blb wl vdd 0 rule_cell
x7 bl blb wl vdd 0 rule_cell
x8 bl blb wl vdd 0 rule_cell
x9 bl blb wl vdd 0 rule_cell
x10 bl blb wl vdd 0 rule_cell
x11 bl blb wl vdd 0 rule_cell
x12 bl blb wl vdd 0 rule_cell
x13 bl blb wl vdd 0 rule_cell
x14 bl blb wl vdd 0 rule_cell
x15 bl blb wl vdd 0 rule_cell
xpre bl blb pre_b vdd precharge
xwd data wden bl blb vdd 0 write_driver
xsa bl blb sae iso so sob vdd 0 sense_amp
xol so sob sae q vdd 0 out_latch
itest 0 bl dc 0 ac 1
.nodeset v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)=0 v(x12.qb)={vdd} v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)=0 v(x15.qb)={vdd}

.control
set num_threads=1
op
print v(bl)
ac lin 1 100meg 100meg
let bitline_ff = imag(1/v(bl))/(2*pi*100e6)*1e15
print bitline_ff
.endc
.end
