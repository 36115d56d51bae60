# Process constants for the bitcell sizing rule (make size). The corner lines at the end are
# typed out by scripts/fit.tcl; the rest is typed by hand. Lengths in um, capacitances in fF,
# currents in uA, times in ps.

# array and layout
set rows 16
set columns 16
set width_min 0.42
set length_min 0.15
set length_max 6.0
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

# junctions, overlaps and oxides from the nfet_01v8 and pfet_01v8 model cards of the same models
# at tt (cjs, cjsws, cjswgs, mjs, mjsws, mjswgs, pbs, pbsws, pbswgs; overlap is cgdo + cgdl + cf;
# toxe in nm); fit.tcl scales the junctions and overlaps to each corner
set nfet_junction {
    area 1.35 sidewall 0.0367 gate_edge 0.238
    area_grading 0.44 sidewall_grading 0.0009 gate_edge_grading 0.8
    area_potential 0.729 sidewall_potential 0.2 gate_edge_potential 0.956
}
set pfet_junction {
    area 0.7408 sidewall 0.0989 gate_edge 0.239
    area_grading 0.346 sidewall_grading 0.298 gate_edge_grading 0.927
    area_potential 0.659 sidewall_potential 0.742 gate_edge_potential 1.434
}
set nfet_overlap 0.246
set pfet_overlap 0.074
set nfet_oxide_thickness 4.148
set pfet_oxide_thickness 4.23
set surface_potential 0.8

# wiring, estimated until the column is drawn: 0.15 fF/um on metal (area, fringe and the
# neighbour), 3 um a row plus 10 um down to the sense amplifier, 4 um a column plus 10 um from
# the drivers, as in the column and core levels; one contact stack a pass-gate drain
set bitline_pitch 3.0
set bitline_run 10.0
set wordline_pitch 4.0
set wordline_run 10.0
set wire_capacitance 0.15
set contact_capacitance 0.05

# column periphery on the bitline and the wordline driver (W and L of the present cells)
set precharge_width 1.0
set precharge_length 0.15
set equaliser_width 0.5
set equaliser_length 0.15
set write_driver_width 2.0
set write_driver_length 0.15
set isolation_width 1.0
set isolation_length 0.15
set sense_nfet_width 4.0
set sense_nfet_length 0.3
set sense_pfet_width 2.0
set sense_pfet_length 0.3
set latch_nfet_width 0.5
set latch_pfet_width 1.0
set latch_length 0.15
# the sense pair's nfet sits below threshold in a read, its tail floating near VDD - 0.4 V: its
# depleted channel is counted at half the oxide capacitance (the ac check of fit.tcl finds about
# 0.4 at tt)
set sense_gate_fraction 0.5
set wordline_driver_nfet_width 10.0
set wordline_driver_pfet_width 12.0
set wordline_driver_length 0.15

# design choices of the rule
set pass_width 0.42
set pull_down_length 0.15
set pull_down_allowance_max 0.075
set pull_up_width 0.42
set read_rise_fraction 0.1
set write_level 0.30
set bitline_drop 0.1
set code_split_aim 0.065
set code_split_min 0.045
set code_split_max 0.100

# delay-line tap step, ps: tap_step_ps of `signoff sim signoff/sram.toml delay_line --corner C`
# at each corner, on the schematic (dl_tap: N1 0.74, P1 1.0, N2 0.64, lvt P2 1.5/0.35, 4.0 um footer)
tap_step tt 64.563
tap_step ss_cold 81.194
tap_step ff_hot 53.548
tap_step sf_cold 70.513
tap_step fs_hot 85.794

# corner constants typed out by tclsh scripts/fit.tcl (make size-fit) from the dc sweeps of
# benches/fit_fet.sp at each corner of signoff/sram.limits.toml: vt and body in V, the
# vt_length and threshold_length terms in V um (divided by L), vsat in km/s, ecrit in V/um,
# mobility in cm2/Vs, length offset in um
corner tt {
    vdd 1.8000
    nfet_vt 0.4788 nfet_vt_length 0.0082 nfet_body 0.4426 nfet_vsat 85.4 nfet_ecrit 8.3721
    nfet_vt_linear 0.4928 nfet_vt_linear_length -0.0177 nfet_mobility 233.0 nfet_length_offset 0.0988
    nfet_threshold 0.5681 nfet_threshold_length 0.0269
    pfet_vt 0.9468 pfet_vt_length -0.0433 pfet_vsat 34.1 pfet_ecrit 7.3775
    nfet_junction_scale 1.0000 pfet_junction_scale 1.0000 overlap_scale 1.0000
}
corner ss_cold {
    vdd 1.6200
    nfet_vt 0.6033 nfet_vt_length 0.0239 nfet_body 0.4204 nfet_vsat 89.3 nfet_ecrit 6.0212
    nfet_vt_linear 0.6355 nfet_vt_linear_length 0.0185 nfet_mobility 337.8 nfet_length_offset 0.0883
    nfet_threshold 0.6423 nfet_threshold_length 0.0333
    pfet_vt 1.0287 pfet_vt_length -0.0152 pfet_vsat 36.3 pfet_ecrit 7.0218
    nfet_junction_scale 1.1481 pfet_junction_scale 1.0625 overlap_scale 0.9647
}
corner ff_hot {
    vdd 1.9800
    nfet_vt 0.3562 nfet_vt_length -0.0152 nfet_body 0.4758 nfet_vsat 81.5 nfet_ecrit 10.2591
    nfet_vt_linear 0.3416 nfet_vt_linear_length -0.0901 nfet_mobility 180.8 nfet_length_offset 0.1325
    nfet_threshold 0.5041 nfet_threshold_length 0.0237
    pfet_vt 0.8866 pfet_vt_length -0.1013 pfet_vsat 28.4 pfet_ecrit 6.5697
    nfet_junction_scale 0.8370 pfet_junction_scale 0.9299 overlap_scale 1.0370
}
corner sf_cold {
    vdd 1.6200
    nfet_vt 0.5501 nfet_vt_length -0.0012 nfet_body 0.4166 nfet_vsat 89.0 nfet_ecrit 5.2392
    nfet_vt_linear 0.5807 nfet_vt_linear_length -0.0253 nfet_mobility 381.0 nfet_length_offset 0.1159
    nfet_threshold 0.5835 nfet_threshold_length 0.0163
    pfet_vt 1.0800 pfet_vt_length -0.0120 pfet_vsat 32.5 pfet_ecrit 5.5522
    nfet_junction_scale 0.7704 pfet_junction_scale 1.0908 overlap_scale 1.0000
}
corner fs_hot {
    vdd 1.6200
    nfet_vt 0.4903 nfet_vt_length 0.0268 nfet_body 0.4297 nfet_vsat 121.7 nfet_ecrit 15.1790
    nfet_vt_linear 0.5137 nfet_vt_linear_length 0.0279 nfet_mobility 178.4 nfet_length_offset 0.0392
    nfet_threshold 0.5652 nfet_threshold_length 0.0372
    pfet_vt 0.8812 pfet_vt_length -0.1009 pfet_vsat 19.8 pfet_ecrit 4.3528
    nfet_junction_scale 1.2148 pfet_junction_scale 0.9016 overlap_scale 1.0000
}
