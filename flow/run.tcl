# Sequencer place and route

set design  selftest_seq
set work    build/flow
set results $work/results/ihp-sg13g2/$design/base
set logs    $work/logs/ihp-sg13g2/$design/base
set reports $work/reports/ihp-sg13g2/$design/base
set libs    [list slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib]

proc fail {message} {
    puts stderr "flow: FAIL: $message"
    exit 1
}

proc progress {message} {
    puts "flow: $message"
    flush stdout
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Check the tools and the project root
if {![info exists ::env(FLOW_HOME)] || ![file isfile $::env(FLOW_HOME)/Makefile]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}
foreach tool {make yosys openroad sta klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
if {![file isfile rtl/$design.sv] || ![file isfile flow/config.mk]} {
    fail "run this script from the project root"
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set flow_log $work/flow.log
set started [clock seconds]

# Run the stock flow one stage at a time
set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk \
              WORK_HOME=$work NUM_CORES=2]
foreach stage {synth floorplan place cts route finish} {
    progress "$stage ([expr {[clock seconds] - $started}] s)"
    if {[catch {exec {*}$make $stage >>& $flow_log}]} {
        puts stderr [join [lrange [split [string trim [read_text $flow_log]] \n] end-9 end] \n]
        fail "$stage failed (see $flow_log)"
    }
}
foreach name {6_final.v 6_final.spef 6_final.odb 6_final.gds} {
    if {![file isfile $results/$name]} { fail "the flow wrote no $name" }
}

# Count the detailed router's violations
# The report lists each violation, and is empty on a clean route. The log's
# last count must agree, so that an empty report from a router that stopped
# early is not taken as clean.
set drc [read_text $reports/5_route_drc.rpt]
set route_violations [regexp -all -line {^\s*violation type:} $drc]
set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)} \
                [read_text $logs/5_2_route.log]]
if {![llength $counts]} { fail "no violation count in $logs/5_2_route.log" }
if {[lindex $counts end] != $route_violations} {
    fail "$reports/5_route_drc.rpt lists $route_violations violations, the router's log [lindex $counts end]"
}

# Time the routed netlist at each corner
# The SPEF is read before the SDC so that port delays count from the extracted
# tree, and again after it because a later set_load is otherwise timed wrongly.
foreach {corner lib} $libs {
    progress "timing at the $corner corner ([expr {[clock seconds] - $started}] s)"
    set script $work/timing_$corner.tcl
    set log $work/timing_$corner.log
    write_text $script [string map [list @LIB@ $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$lib \
                                         @RESULTS@ $results @DESIGN@ $design] {
read_liberty @LIB@
read_verilog @RESULTS@/6_final.v
link_design @DESIGN@
set ::clock_tree_built 1
read_spef @RESULTS@/6_final.spef
read_sdc flow/constraint.sdc
read_spef @RESULTS@/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "check_setup:"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4

set area 0.0
foreach cell [get_cells *] {
    set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
}
puts "result setup_slack_ns [format %.4f [worst_slack -max]]"
puts "result hold_slack_ns [format %.4f [worst_slack -min]]"
puts "result cell_count [llength [get_cells *]]"
puts "result area_um2 [format %.2f $area]"
}]
    if {[catch {exec sta -no_init -no_splash -exit $script >& $log} message]} {
        fail "sta stopped at the $corner corner (see $log)"
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|Warning): .*} $text line]} {
        fail "sta at the $corner corner: $line"
    }
    foreach name {setup_slack_ns hold_slack_ns cell_count area_um2} {
        if {![regexp -line "^result $name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $name in $log"
        }
        set figure($corner,$name) $value
    }

    # Refuse the infinite slack of an unconstrained design
    foreach name {setup_slack_ns hold_slack_ns} {
        if {abs($figure($corner,$name)) > 1e6} { fail "$name at the $corner corner is $figure($corner,$name)" }
    }
}
if {$figure(slow,cell_count) != $figure(fast,cell_count)} {
    fail "the corners count different cells"
}

# Keep the logs for sign-off
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    foreach path [list $flow_log $work/timing_slow.log $work/timing_fast.log \
                      $reports/5_route_drc.rpt $logs/5_2_route.log] {
        file copy -force $path $::env(SIGNOFF_DIR)
    }
}

# Report the figures
progress "done ([expr {[clock seconds] - $started}] s)"
puts "route_violations = $route_violations"
puts "setup_slack_slow_ns = $figure(slow,setup_slack_ns)"
puts "hold_slack_slow_ns = $figure(slow,hold_slack_ns)"
puts "setup_slack_fast_ns = $figure(fast,setup_slack_ns)"
puts "hold_slack_fast_ns = $figure(fast,hold_slack_ns)"
puts "cell_count = $figure(slow,cell_count)"
puts "area_um2 = $figure(slow,area_um2)"
