# ==============================================================================
# report.tcl  timing or antennas of the routed fscv_ctrl
# ==============================================================================
read_db $env(FLOW_ODB)

switch $env(FLOW_CHECK) {
  timing {
    read_liberty $env(FLOW_LIB)
    read_sdc $env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    # The SPEF is read after the SDC, because a load set later is timed
    # wrongly until the parasitics are read again.
    read_spef $env(FLOW_SPEF)
    report_parasitic_annotation -report_unannotated

    # paths and worst slacks
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
  }
  antennas {
    check_antennas
  }
  default {
    error "unknown check $env(FLOW_CHECK)"
  }
}
