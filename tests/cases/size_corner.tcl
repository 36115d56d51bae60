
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
set gate_overlap 0.3
set oxide_thickness 4.0
set bitline_pitch 2.0
set wordline_pitch 3.0
set wire_capacitance 0.1
set bitline_periphery 1.0
set wordline_periphery 0.5
set pass_width 1.0
set pass_allowance_max 1.0
set pull_down_length 0.1
set pull_up_width 0.5
set read_rise_fraction 0.1
set write_level 0.1
set read_split 0.2
set read_time 0.5
set surface_potential 0.8
corner tt {vdd 1.0 pass_vt 0.2 pass_klin 100 pass_ksat 100 body 0 pull_down_vt 0.2 pull_down_klin 100 pull_up_vt 0.4}
