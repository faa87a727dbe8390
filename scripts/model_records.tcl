#!/usr/bin/env tclsh
# Model records: linearity, count rate and a burst against the transistors

# usage: tclsh scripts/model_records.tcl -params FILE ?-burst DIR? ?-out DIR? ?-seed N?
#            ?-events N? ?-vdd V? ?-temp C? linearity|rate|burst|all
# FILE is model.params from a model bench run; DIR holds burst.dat from the burst bench.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set electron 1.602177e-19
set options [dict create -params {} -burst {} -out [file join $root build records] \
    -seed 1 -events 200 -vdd 1.2 -temp 27]
set records {}
foreach {name value} $argv {
    if {[string index $name 0] ne "-"} {
        lappend records $name
        if {$value ne ""} { lappend records $value }
        continue
    }
    if {![dict exists $options $name]} { error "model records: unknown option $name" }
    dict set options $name $value
}
if {[llength $records] == 0} { error "model records: name linearity, rate, burst or all" }
if {$records eq "all"} { set records {linearity rate burst} }
set out [file normalize [dict get $options -out]]
file mkdir $out

# Read the fitted parameters; noise figures are not model parameters
set params_file [dict get $options -params]
if {$params_file eq "" || ![file readable $params_file]} {
    error "model records: no readable -params file '$params_file'"
}
set parameters [measure::read_scalars $params_file]
set card {}
dict for {name value} $parameters {
    if {[string match noise_* $name]} continue
    append card " $name=$value"
}
set i0 [dict get $parameters i0]

# Compile the model and keep each ngspice run on one thread
set osdi [file join $out maaqfe_channel.osdi]
puts "compiling model/maaqfe_channel.va"
exec openvaf [file join $root model maaqfe_channel.va] -o $osdi >@ stdout 2>@ stderr
set handle [open [file join $out .spiceinit] w]
puts $handle "set num_threads=1"
close $handle

# Runs the model on events at the given times (s) and charges (e-); returns its table
proc run_train {name times charges stop {max_step 20n}} {
    global root out osdi card options electron
    set points [list "0 0"]
    foreach time $times charge $charges {
        set current [expr {$charge * $electron / 5e-9}]
        foreach {offset value} [list 0 0 1e-9 $current 5e-9 $current 6e-9 0] {
            lappend points "[format %.12g [expr {$time + $offset}]] [format %.6g $value]"
        }
    }
    set handle [open [file join $root benches model model_train.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list @VDD@ [dict get $options -vdd] @VDDD@ [dict get $options -vdd] \
        @TEMP@ [dict get $options -temp] @PARAMETERS@ $card @OSDI@ $osdi \
        @EVENTS@ "\n+ [join $points "\n+ "]\n+" @STOP@ $stop @MAXSTEP@ $max_step @NAME@ $name] $text]
    set handle [open [file join $out $name.sp] w]
    puts -nonewline $handle $text
    close $handle

    puts "running $name: [llength $times] events over [format %.3g $stop] s"
    if {[catch {exec sh -c "cd '$out' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]} {
        error "model records: ngspice failed on $name.sp: $message"
    }
    set handle [open [file join $out $name.log]]
    set log [read $handle]
    close $handle
    foreach pattern {Error {timestep too small} {simulation(s) aborted}} {
        if {[string first $pattern $log] >= 0} { error "model records: '$pattern' in $name.log" }
    }
    return [measure::read_table [file join $out $name.dat]]
}

# Height of each event's peak above the idle baseline, and the level just before it;
# the idle baseline is the model's own, in the 10 us before the first event
proc event_peaks {times values events window} {
    set first [lindex $events 0]
    set baseline [measure::mean $times $values [expr {$first - 10e-6}] $first]
    set results {}
    foreach event $events {
        set before [measure::value_at $times $values [expr {$event - 20e-9}]]
        lassign [measure::peak $times $values $event [expr {$event + $window}]] peak_time peak
        lappend results [list [expr {$peak - $baseline}] [expr {$before - $baseline}]]
    }
    return $results
}

# Writes a record file and echoes it
proc record {name lines} {
    global out
    set handle [open [file join $out $name.txt] w]
    foreach line $lines {
        puts $handle $line
        puts $line
    }
    close $handle
}

# Linearity: 25 charges from 3,000 to 90,000 e-, 200 us apart so each starts at rest
proc record_linearity {} {
    set charges {}
    set times {}
    for {set k 0} {$k < 25} {incr k} {
        lappend charges [expr {round(3000 * pow(30.0, $k / 24.0))}]
        lappend times [expr {20e-6 + $k * 200e-6}]
    }
    set table [run_train linearity $times $charges [expr {[lindex $times end] + 50e-6}]]
    set peaks {}
    foreach result [event_peaks [measure::column $table time] [measure::column $table v(shaped)] $times 5e-6] {
        lappend peaks [lindex $result 0]
    }
    lassign [measure::line_residual $charges $peaks] worst slope offset
    set full_scale [lindex $peaks end]
    set lines [list "# model linearity, [llength $charges] charges" "charge_e peak_mv residual_pct_fs"]
    foreach charge $charges peak $peaks {
        set residual [expr {($peak - ($slope * $charge + $offset)) / $full_scale * 100.0}]
        lappend lines [format "%8d %8.2f %+7.3f" $charge [expr {$peak * 1e3}] $residual]
    }
    lappend lines [format "nonlinearity_pct = %.3f" [expr {$worst / $full_scale * 100.0}]]
    lappend lines [format "gain_uv_per_e = %.4f" [expr {$slope * 1e6}]]
    lappend lines [format "full_scale_mv = %.2f" [expr {$full_scale * 1e3}]]
    record linearity $lines
}

# Count rate: Poisson trains of 90,000 e- events
proc record_rate {} {
    global options i0 electron
    set charge 90000
    set ceiling [expr {$i0 / ($charge * $electron)}]
    set count [dict get $options -events]
    expr {srand([dict get $options -seed])}
    set lines [list "# model count rate: $count events of $charge e- a train, seed [dict get $options -seed]" \
        [format "reset ceiling I0 / Q = %.0f events/s (I0 = %.0f pA)" $ceiling [expr {$i0 * 1e12}]] \
        "rate_per_s mean_shift_mv max_shift_mv mean_peak_pct min_peak_pct piled_pct"]

    # the isolated peak of one event at rest
    set table [run_train rate_single [list 20e-6] [list $charge] 80e-6]
    set single [lindex [event_peaks [measure::column $table time] [measure::column $table v(shaped)] {20e-6} 5e-6] 0 0]

    foreach rate {1000 3000 10000 20000 30000 50000 100000} {
        set times {}
        set time 20e-6
        for {set n 0} {$n < $count} {incr n} {
            set time [expr {$time - log(1.0 - rand()) / $rate}]
            lappend times $time
        }
        set table [run_train rate_$rate $times [lrepeat $count $charge] [expr {$time + 20e-6}] 100n]
        set results [event_peaks [measure::column $table time] [measure::column $table v(shaped)] $times 2.5e-6]

        # skip the first tenth while the train settles
        set skip [expr {$count / 10}]
        set shifts {}
        set heights {}
        foreach result [lrange $results $skip end] {
            lassign $result height shift
            lappend heights [expr {$height / $single * 100.0}]
            lappend shifts [expr {$shift * 1e3}]
        }
        set piled 0
        for {set n $skip} {$n < $count} {incr n} {
            set previous [expr {$n > 0 ? [lindex $times $n] - [lindex $times [expr {$n - 1}]] : 1}]
            set next [expr {$n < $count - 1 ? [lindex $times [expr {$n + 1}]] - [lindex $times $n] : 1}]
            if {$previous < 5e-6 || $next < 2.5e-6} { incr piled }
        }
        set kept [llength $heights]
        set mean_shift [expr {[tcl::mathop::+ {*}$shifts] / $kept}]
        set max_shift [tcl::mathfunc::max {*}$shifts]
        set mean_height [expr {[tcl::mathop::+ {*}$heights] / $kept}]
        set min_height [tcl::mathfunc::min {*}$heights]
        lappend lines [format "%10d %12.2f %12.2f %13.1f %12.1f %9.1f" $rate $mean_shift $max_shift \
            $mean_height $min_height [expr {100.0 * $piled / $kept}]]
    }
    lappend lines [format "isolated_peak_mv = %.2f" [expr {$single * 1e3}]]
    record rate $lines
}

# Burst: the transistors' burst bench against the model on the same events
proc record_burst {} {
    global options
    set dir [dict get $options -burst]
    if {$dir eq ""} { error "model records: the burst record needs -burst DIR" }
    set scalars [measure::read_scalars [file join $dir burst.par]]
    set first [measure::scalar $scalars t_first]
    set period [measure::scalar $scalars period]
    set count [expr {int([measure::scalar $scalars events])}]
    set events {}
    for {set n 0} {$n < $count} {incr n} { lappend events [expr {$first + $n * $period}] }

    set transistors [measure::read_table [file join $dir burst.dat]]
    set times [measure::column $transistors time]
    set shaped [measure::column $transistors v(shaped)]
    # the transistors' own idle baseline
    set idle [measure::mean $times $shaped [expr {$first - 10e-6}] $first]
    set table [run_train burst $events [lrepeat $count 90000] [expr {[lindex $events end] + $period}]]
    set model [event_peaks [measure::column $table time] [measure::column $table v(shaped)] $events 5e-6]

    set lines [list "# burst of $count events of 90,000 e- every [format %g [expr {$period * 1e6}]] us" \
        "event transistors_mv model_mv difference_pct"]
    set worst 0.0
    foreach event $events result $model {
        lassign [measure::peak $times $shaped $event [expr {$event + 5e-6}]] peak_time peak
        set height [expr {$peak - $idle}]
        set model_height [lindex $result 0]
        set difference [expr {($model_height - $height) / $height * 100.0}]
        if {abs($difference) > abs($worst)} { set worst $difference }
        lappend lines [format "%5d %14.2f %8.2f %+14.2f" [expr {[lsearch $events $event] + 1}] \
            [expr {$height * 1e3}] [expr {$model_height * 1e3}] $difference]
    }
    lappend lines [format "worst_difference_pct = %+.2f" $worst]
    record burst $lines
}

foreach name $records {
    if {[info procs record_$name] eq ""} { error "model records: no record named $name" }
    record_$name
}
