sizing rule check: read current of one cell at two pass-gate lengths
* run by scripts/fit.tcl check, which puts the corner's model header, vdd and the cell's sizes
* (pass_width, pass_short, pass_long, down_width, down_length, up_width, up_length) after this line
* dc operating point: wordline and bitlines held at vdd, each cell storing 0 on q
.param diffusion=0.29

.subckt rule_cell bl blb wl vdd vss q qb pass_length=1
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
vwl wl 0 {vdd}
vshort bl_short 0 {vdd}
vlong bl_long 0 {vdd}
xshort bl_short vdd wl vdd 0 q_short qb_short rule_cell pass_length={pass_short}
xlong bl_long vdd wl vdd 0 q_long qb_long rule_cell pass_length={pass_long}
.nodeset v(q_short)=0 v(qb_short)={vdd} v(q_long)=0 v(qb_long)={vdd}

.control
set num_threads=1
op
print i(vshort) i(vlong) v(q_short) v(qb_short) v(q_long) v(qb_long)
.endc
.end
