#!/usr/bin/env tclsh
# =============================================================================
# readyref_sequencer.tcl  OpenROAD flow of the wake-up sequencer
# =============================================================================
#
# Usage: tclsh flow/readyref_sequencer.tcl (from the project root)
# Works in $SIGNOFF_DIR when it is set, else in build/flow.

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
source $flow_dir/flow_report.tcl

proc fail {message} {
    puts stderr "readyref_sequencer: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

set design   readyref_sequencer
set platform sky130hd
set seed     42

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {fail "$name is not set"}
}
set libraries $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work $root/build/flow
}

set cores [exec nproc]
if {$cores > 4} {set cores 4}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
# ABC takes the period in ps. It is set here, because the flow would
# otherwise scrape it from the SDC's text, where it is a variable in ns.

set settings [list \
    DESIGN_NAME                      $design \
    PLATFORM                         $platform \
    VERILOG_FILES                    $root/rtl/$design.sv \
    SDC_FILE                         $flow_dir/$design.sdc \
    WORK_HOME                        $work \
    NUM_CORES                        $cores \
    OR_SEED                          $seed \
    ABC_CLOCK_PERIOD_IN_PS           1000000 \
    CORNERS                          "slow fast" \
    SLOW_LIB_FILES                   $libraries/sky130_fd_sc_hd__ss_100C_1v60.lib \
    FAST_LIB_FILES                   $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    DIE_AREA                         "0 0 50 50" \
    CORE_AREA                        "5.52 5.44 44.62 43.52" \
    PLACE_DENSITY                    0.50 \
    HOLD_SLACK_MARGIN                0.1 \
    SKIP_CTS_REPAIR_TIMING           1 \
    POST_CTS_TCL                     $flow_dir/${design}_post_cts.tcl \
    READYREF_SDC                     $flow_dir/$design.sdc \
    READYREF_PADDING                 $flow_dir/${design}_padding.tcl \
    PRE_DETAIL_PLACE_TCL             $flow_dir/${design}_padding.tcl \
    PRE_REPAIR_TIMING_POST_PLACE_TCL $flow_dir/${design}_padding.tcl \
    PRE_CTS_TCL                      $flow_dir/${design}_padding.tcl \
    PRE_GLOBAL_ROUTE_TCL             $flow_dir/${design}_padding.tcl \
    POST_FINAL_REPORT_TCL            $flow_dir/${design}_corners.tcl \
]

file mkdir $work
set config $work/config.mk
set file [open $config w]
foreach {name value} $settings {
    puts $file [format "export %-32s = %s" $name $value]
}
close $file

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
# Every run starts clean, because make would keep the products of a run with
# other settings. Yosys's abc hangs on a long TMPDIR, so it is set to /tmp.

foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}

set env(TMPDIR) /tmp
set log $work/flow.log
set start [clock seconds]
set status [catch {
    exec make -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config >& $log
} message]
set elapsed [expr {[clock seconds] - $start}]
if {$status} {
    catch {puts stderr [exec tail -n 30 $log]}
    fail "the flow failed after $elapsed s (see $log)"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

set place   $platform/$design/base
set reports $work/reports/$place
set logs    $work/logs/$place
set results $work/results/$place

foreach product {6_final.odb 6_final.gds} {
    if {![file exists $results/$product]} {fail "the flow left no $product in $results"}
}

if {[catch {
    set violations [flow_report::route_violations $logs/5_2_route.json]
    set setup [flow_report::slack $reports/6_finish_corners.rpt $logs/6_report.json setup]
    set hold  [flow_report::slack $reports/6_finish_corners.rpt $logs/6_report.json hold]
    set cells [flow_report::cell_count $reports/synth_stat.txt]
} message]} {
    fail $message
}

puts "flow: $cells cells after synthesis, $elapsed s on $cores cores, in $work"
puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
