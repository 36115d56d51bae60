
set rows 4
set columns 2
set width_min 0.5
set length_min 0.1
set grid 0.05
set contacted_diffusion 0.3
set nfet_avt 1e-6
set nfet_geometry {0 1 0 1 0 1}
set pfet_avt 1e-6
set allowance_sigmas 3
set junction_area 1.0
set junction_sidewall 0.1
set junction_gate_edge 0.2
set junction_area_grading 0
set junction_area_potential 1.0
set junction_gate_edge_grading 0
set junction_gate_edge_potential 1.0

corner tt {vdd 1.0 pass_vt