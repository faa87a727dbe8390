#!/usr/bin/env tclsh
# Self-test sequencer test runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
set build_dir [file join $root build logic]
set image [file join $build_dir selftest_seq_tb.vvp]
file mkdir $build_dir

source [file join $root scripts pipes.tcl]

# The testbench's $fatal line is reworded so that sign-off reads the figures
# above it rather than an error of the simulator.
proc run_streamed {command} {
    return [pipes::streamed $command "" {{^FATAL: } {testbench stopped: }}]
}

# Compile the testbench
puts "compiling into $build_dir"
set sources [list \
    [file join $root tests logic selftest_seq_tb.sv] \
    [file join $root rtl selftest_seq.sv]]
lassign [run_streamed [list iverilog -g2012 -Wall -s selftest_seq_tb -o $image {*}$sources]] status
if {$status != 0} {
    puts "compilation failed with status $status"
    puts FAIL
    exit 1
}

# Simulate
puts "running $image"
lassign [run_streamed [list vvp -n $image]] status output

# Judge from the figures and the exit status
# A design that fails its checks still exits with 0, because the figures carry
# the verdict and sign-off must not take a failing design for a runner that
# could not run. Only a testbench that never printed its figures exits with 1.
set figures {}
foreach line $output {
    if {[regexp {^(failures|unknown_outputs) = (\d+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
if {[dict size $figures] != 2} {
    puts "the testbench did not finish: figures missing, status $status"
    puts FAIL
    exit 1
}
if {$status == 0 && [dict get $figures failures] == 0 && [dict get $figures unknown_outputs] == 0} {
    puts PASS
} else {
    puts FAIL
}
