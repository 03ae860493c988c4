# ============================================================================
# sta.tcl   Slack and antennas of a routed logic block
# ============================================================================
# Run through the flow's own run target, which sets RESULTS_DIR and the
# variables of the design's config file.

set results $::env(RESULTS_DIR)

read_db $results/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

# The SDC sets port loads, which OpenSTA times wrongly until the SPEF is
# read again, so it is read on both sides of the SDC.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------
foreach corner {slow fast} {
    foreach {check side} {setup max hold min} {
        # one path comes back for each group (clk and asynchronous)
        set paths [find_timing_paths -path_delay $side -corner $corner -group_path_count 1]
        if {![llength $paths]} { error "no $check path at the $corner corner" }
        set slacks {}
        foreach path $paths { lappend slacks [get_property $path slack] }
        puts [format "slack %s %s = %.4f" $check $corner [tcl::mathfunc::min {*}$slacks]]
    }
}

# ----------------------------------------------------------------------------
# Antennas
# ----------------------------------------------------------------------------
puts [format "antenna_nets = %d" [check_antennas]]
