read_db $::env(FLOW_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# set again here so that the figure never rests on the sdc keeping it
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# extracted wiring, scaled to the corner's extreme
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set scale $::env(RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks] } {
    error "timing constraints incomplete"
}

report_checks -path_delay $::env(PATH_DELAY) -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4 > $::env(CORNER_REPORT)
