#!/usr/bin/env tclsh
# Self-test logic bench

set root [file dirname [file dirname [file normalize [info script]]]]

# Stop the bench, which sign-off takes as a check that could not run
proc fail {message} {
    puts "logic bench: $message"
    puts FAIL
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $env(SIGNOFF_DIR)]
file mkdir $dir

foreach tool {iverilog vvp openvaf ngspice} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the path" }
}

source [file join $root scripts pipes.tcl]

# The testbench's own "failures = N" lines must not reach sign-off, which would
# judge them beside the bench's total.
proc run_streamed {command} {
    return [pipes::streamed $command "  " {{^FATAL: } {testbench stopped: } {^(\w+) = } {testbench \1: }}]
}

# Compile and run the Icarus testbench
puts "logic bench: compiling the sequencer testbench into $dir"
set image [file join $dir selftest_seq_tb.vvp]
set sources [list [file join $root tests logic selftest_seq_tb.sv] [file join $root rtl selftest_seq.sv]]
lassign [run_streamed [list iverilog -g2012 -Wall -s selftest_seq_tb -o $image {*}$sources]] status
if {$status != 0} { fail "the testbench did not compile (status $status)" }

puts "logic bench: running the sequencer testbench"
lassign [run_streamed [list vvp -n $image]] status output
set testbench {}
foreach line $output {
    if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
        dict set testbench $name $value
    }
}
if {[dict size $testbench] != 2} {
    fail "the testbench did not print its figures (status $status)"
}

# Compile the channel model and the sequencer for d_cosim
puts "logic bench: compiling model/maaqfe_channel.va"
set osdi [file join $dir maaqfe_channel.osdi]
file delete $osdi
if {[catch {exec openvaf [file join $root model maaqfe_channel.va] -o $osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
if {![file exists $osdi]} { fail "openvaf wrote no $osdi" }

puts "logic bench: compiling the sequencer for d_cosim"
set vvp [file join $dir selftest_cosim.vvp]
lassign [run_streamed [list iverilog -g2012 -Wall -s selftest_cosim -o $vvp \
    [file join $root benches selftest_cosim.sv] [file join $root rtl selftest_seq.sv]]] status
if {$status != 0} { fail "the d_cosim wrapper did not compile (status $status)" }

# Keep every ngspice run of this folder on one thread
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# Write a run's deck from the template
set handle [open [file join $root benches model selftest_model.sp]]
set template [read $handle]
close $handle

proc write_deck {name gain_scale} {
    global dir template osdi vvp
    set text [string map [list @DETECTOR@ 0 @LEAKAGE@ 0 @NOISE_GAIN@ 0 @SEED@ 1 \
        @PARAMETERS@ "gain_scale=$gain_scale" @OSDI@ $osdi @VVP@ $vvp] $template]
    if {[regexp {@[A-Z_]+@} $text missing]} { fail "selftest_model.sp keeps $missing" }
    set handle [open [file join $dir $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# Start a run in the background; its output goes to NAME.log
proc start_run {name} {
    global dir
    return [open |[list sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $dir $name] r]
}

# Wait for a run and read its figures from the log
proc finish_run {name pipe} {
    global dir
    if {[catch {close $pipe} message]} {
        fail "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set handle [open [file join $dir $name.log]]
    set text [read $handle]
    close $handle
    foreach pattern {{Error} {error:} {Timestep too small} {aborted} {failed!}} {
        if {[string first $pattern $text] >= 0} { fail "'$pattern' in $name.log" }
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    foreach key {baseline_v vth_v done pass big_hits small_hits} {
        if {![dict exists $values $key]} { fail "$name.log has no $key" }
    }
    set expected [expr {[dict get $values baseline_v] + 20000 * 3.333e-6}]
    if {abs([dict get $values vth_v] - $expected) > 1e-3} {
        fail "$name: vth is [dict get $values vth_v] V, not the baseline plus 20,000 electrons"
    }
    return $values
}

# Run the model as fitted and with the shaper gain raised, two at once
# A gain scale of 2.5 lifts the half-threshold steps over vth, so the self-test
# must fail in that run.
set runs {model 1.0 high_gain 2.5}
foreach {name gain_scale} $runs {
    write_deck $name $gain_scale
    puts "logic bench: running $name.sp in d_cosim, gain_scale $gain_scale"
    set pipes($name) [start_run $name]
}
foreach {name gain_scale} $runs {
    set readings($name) [finish_run $name $pipes($name)]
    puts "logic bench: $name done, [dict get $readings($name) big_hits] big and\
        [dict get $readings($name) small_hits] small hits, st_pass [dict get $readings($name) pass]"
}

# Compare the readings with what each run must read
set missed 0
proc check_reading {name key condition wanted} {
    global readings missed
    set value [dict get $readings($name) $key]
    if {![expr [list $value] $condition]} {
        incr missed
        puts "  FAIL $name: $key is [format %g $value], expected $wanted"
    }
}
check_reading model done {== 1} 1
check_reading model pass {== 1} 1
check_reading model big_hits {== 10} 10
check_reading model small_hits {== 0} 0
check_reading high_gain done {== 1} 1
check_reading high_gain pass {== 0} 0
check_reading high_gain small_hits {> 0} "above 0"

# Print the figures
puts "failures = [expr {[dict get $testbench failures] + $missed}]"
puts "unknown_outputs = [dict get $testbench unknown_outputs]"
puts "testbench_failures = [dict get $testbench failures]"
puts "cosim_failures = $missed"
foreach {name gain_scale} $runs {
    puts [format "%s_baseline_v = %.5f" $name [dict get $readings($name) baseline_v]]
    foreach {figure key} {done done pass pass big_hits big_hits small_hits small_hits} {
        puts [format "%s_%s = %d" $name $figure [expr {round([dict get $readings($name) $key])}]]
    }
}
if {[dict get $testbench failures] + $missed == 0 && [dict get $testbench unknown_outputs] == 0} {
    puts PASS
} else {
    puts FAIL
}
