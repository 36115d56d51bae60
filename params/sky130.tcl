# Process constants for the bitcell sizing rule (make size). Lengths in um, capacitances in fF,
# currents in uA, times in ns, square-law constants in uA/V^2.

# array and layout
set rows 16
set columns 16
set width_min 0.42
set length_min 0.15
set grid 0.01
set contacted_diffusion 0.29

# Vth mismatch, from the SKY130 primitive device models (sky130_fd_pr, combined continuous
# models): global parameters sw_mm_vth0 for nfet_01v8 and pfet_01v8, and the delvto expressions
# of the nfet_01v8 and pfet_01v8 subcircuits. nfet: sigma = A/sqrt(WL) (a/L + b)(c/W + d)(e/(WL) + f);
# pfet: sigma = A/sqrt(WL), no geometry factor.
set nfet_avt 3.356
set nfet_geometry {0.064 0.992 0.245 0.965 0.056 0.999}
set pfet_avt 5.856
set allowance_sigmas 3

# junction and overlap capacitance, nfet_01v8 model cards of the same models at the typical
# corner (cjs, cjsws, cjswgs, mjs, mjswgs, pbs, pbswgs, cgdo, toxe)
set junction_area 1.35
set junction_sidewall 0.0367
set junction_gate_edge 0.238
set junction_area_grading 0.44
set junction_area_potential 0.729
set junction_gate_edge_grading 0.8
set junction_gate_edge_potential 0.956
set gate_overlap 0.245
set oxide_thickness 4.148

# wiring and periphery, estimated until the column is drawn: a logic-rule cell of 2.5 um along
# the bitline and 4.0 um along the wordline, lines on metal 1 and 2 between grounded neighbours
set bitline_pitch 2.5
set wordline_pitch 4.0
set wire_capacitance 0.2
set bitline_periphery 4.0
set wordline_periphery 2.0

# design choices of the rule
# pass gate a little over the minimum width, which cuts the narrow-width term of its mismatch
set pass_width 0.5
set pass_allowance_max 0.075
set pull_down_length 0.15
set pull_up_width 0.42
set read_rise_fraction 0.1
set write_level 0.30
set read_split 0.16
set read_time 0.25

# Square-law constants fitted to the same models at the first-cut geometries (pass gate 0.5/0.25,
# pull-down 1.0/0.15, pull-up 0.42/0.4): vt by extrapolation at peak transconductance with
# 50 mV on the drain, klin from the current at Vgs = VDD and 50 mV, ksat from the current at
# Vgs = Vds = VDD, body factor from vt at 0.3 V source-body bias with 2phiF = 0.8 V.
set surface_potential 0.8
corner tt      {vdd 1.80 pass_vt 0.645 pass_klin 166 pass_ksat 140 body 0.387 pull_down_vt 0.746 pull_down_klin 174 pull_up_vt 0.867 pull_up_ksat 61.9}
corner ss_cold {vdd 1.62 pass_vt 0.733 pass_klin 216 pass_ksat 180 body 0.387 pull_down_vt 0.822 pull_down_klin 221 pull_up_vt 1.004 pull_up_ksat 71.8}
corner ff_hot  {vdd 1.98 pass_vt 0.570 pass_klin 138 pass_ksat 119 body 0.381 pull_down_vt 0.698 pull_down_klin 150 pull_up_vt 0.737 pull_up_ksat 56.4}
corner sf_cold {vdd 1.62 pass_vt 0.629 pass_klin 238 pass_ksat 189 body 0.386 pull_down_vt 0.731 pull_down_klin 243 pull_up_vt 1.071 pull_up_ksat 79.8}
corner fs_hot  {vdd 1.62 pass_vt 0.673 pass_klin 140 pass_ksat 132 body 0.382 pull_down_vt 0.770 pull_down_klin 150 pull_up_vt 0.676 pull_up_ksat 55.9}
