# ------------------------------------------------------------------------------
# sta_corner.tcl    routed decimator timed at one Liberty corner
# ------------------------------------------------------------------------------

foreach name {STA_LIB STA_ODB STA_SPEF STA_SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "sta_corner: $name is unset or missing"
        exit 1
    }
}

# ---- Design -------------------------------------------------------------------
read_liberty $::env(STA_LIB)
read_db      $::env(STA_ODB)
read_spef    $::env(STA_SPEF)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ---- Checks -------------------------------------------------------------------
# Half-adder outputs that drive nothing have no parasitics, and are counted
# here as unannotated drivers.
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
