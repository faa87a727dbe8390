#!/usr/bin/env tclsh
# Model records: linearity, count rate, a burst against the transistors, and the
# self-test's false-fail rate under seeded noise

# usage: tclsh scripts/model_records.tcl -params FILE ?-burst DIR? ?-out DIR? ?-seed N?
#            ?-events N? ?-vdd V? ?-temp C? ?-runs N? ?-jobs N?
#            linearity|rate|burst|selftest|all
# FILE is model.params from a model bench run; DIR holds burst.dat from the burst bench.
# -runs is the number of seeded self-tests in each noise case, -jobs how many ngspice
# runs go at once (each on one thread).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

set electron 1.602177e-19
set options [dict create -params {} -burst {} -out [file join $root build records] \
    -seed 1 -events 200 -vdd 1.2 -temp 27 -runs 30 -jobs 6]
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
if {[llength $records] == 0} { error "model records: name linearity, rate, burst, selftest or all" }
if {$records eq "all"} { set records {linearity rate burst selftest} }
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
        "rate_per_s clean mean_shift_mv max_shift_mv mean_peak_pct min_peak_pct piled_pct"]

    # the isolated peak of one event at rest
    set table [run_train rate_single [list 20e-6] [list $charge] 80e-6]
    set single [lindex [event_peaks [measure::column $table time] [measure::column $table v(shaped)] {20e-6} 5e-6] 0 0]

    foreach rate {1000 3000 10000 20000 30000 50000 100000} {
        set times {}
        set time 20e-6
        for {set n 0} {$n < $count} {incr n} {
            set time [expr {$time - log(1.0 - rand()) / $rate}]
            # keep the 5 ns pulses apart; an event within 10 ns of the last one moves to 10 ns
            if {[llength $times] > 0 && $time - [lindex $times end] < 10e-9} {
                set time [expr {[lindex $times end] + 10e-9}]
            }
            lappend times $time
        }
        set table [run_train rate_$rate $times [lrepeat $count $charge] [expr {$time + 20e-6}] 100n]
        set results [event_peaks [measure::column $table time] [measure::column $table v(shaped)] $times 2.5e-6]

        # skip the first tenth while the train settles; an event with another within
        # 5 us before it or 2.5 us after it is piled up, and one with none in the 10 us
        # before it and 2.5 us after it is clean, read for the baseline shift and its
        # height above the level just before it
        set skip [expr {$count / 10}]
        set shifts {}
        set heights {}
        set piled 0
        for {set n $skip} {$n < $count} {incr n} {
            set previous [expr {$n > 0 ? [lindex $times $n] - [lindex $times [expr {$n - 1}]] : 1}]
            set next [expr {$n < $count - 1 ? [lindex $times [expr {$n + 1}]] - [lindex $times $n] : 1}]
            if {$previous < 5e-6 || $next < 2.5e-6} { incr piled }
            if {$previous < 10e-6 || $next < 2.5e-6} continue
            lassign [lindex $results $n] height shift
            lappend shifts [expr {$shift * 1e3}]
            lappend heights [expr {($height - $shift) / $single * 100.0}]
        }
        set kept [expr {$count - $skip}]
        set clean [llength $heights]
        if {$clean == 0} {
            lappend lines [format "%10d %6d %12s %12s %13s %12s %9.1f" $rate 0 - - - - 100.0]
            continue
        }
        set mean_shift [expr {[tcl::mathop::+ {*}$shifts] / $clean}]
        set max_shift [tcl::mathfunc::max {*}[lmap shift $shifts { expr {abs($shift)} }]]
        set mean_height [expr {[tcl::mathop::+ {*}$heights] / $clean}]
        set min_height [tcl::mathfunc::min {*}$heights]
        lappend lines [format "%10d %6d %12.2f %12.2f %13.1f %12.1f %9.1f" $rate $clean $mean_shift $max_shift \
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

# Self-test under noise: the sequencer in d_cosim around the model, as the logic bench
# runs it, with Gaussian samples (trrandom, seeded) through a CR-RC of the shaper's time
# constants added at the discriminator's input. Each case sizes the noise from the
# transistors' .noise figure in the parameter file: the tester's case with no detector,
# a channel tested with its 50 pF pixel attached, and that noise tripled, where failures
# are frequent enough to check the tail estimate against the count.
# erfc(x) for x >= 0 to a relative error under 1.2e-7, by the Chebyshev fit of
# Numerical Recipes' erfcc; tcllib's erfc loses the far tail that the estimate needs
proc tcl::mathfunc::erfc {x} {
    if {$x < 0} { error "erfc: negative argument $x" }
    set t [expr {1.0 / (1.0 + 0.5 * $x)}]
    set sum 0.17087277
    foreach c {-0.82215223 1.48851587 -1.13520398 0.27886807 -0.18628806 0.09678418 \
            0.37409196 1.00002368 -1.26551223} {
        set sum [expr {$c + $t * $sum}]
    }
    return [expr {$t * exp(-$x * $x + $sum)}]
}

proc record_selftest {} {
    global root out osdi card parameters options
    set vvp [file join $out selftest_cosim.vvp]
    exec iverilog -g2012 -Wall -s selftest_cosim -o $vvp \
        [file join $root benches selftest_cosim.sv] [file join $root rtl selftest_seq.sv] 2>@ stderr
    set handle [open [file join $root benches model selftest_model.sp]]
    set template [read $handle]
    close $handle

    # writes a deck; returns its name
    proc selftest_deck {name detector leakage gain seed} {
        upvar 1 template template vvp vvp
        global out osdi card
        set text [string map [list @DETECTOR@ $detector @LEAKAGE@ $leakage @NOISE_GAIN@ $gain \
            @SEED@ $seed @PARAMETERS@ $card @OSDI@ $osdi @VVP@ $vvp] $template]
        if {[regexp {@[A-Z_]+@} $text missing]} { error "model records: selftest_model.sp keeps $missing" }
        set handle [open [file join $out $name.sp] w]
        puts -nonewline $handle $text
        close $handle
        return $name
    }

    # runs decks, -jobs at once; returns a dict of name to the log's figures
    proc selftest_runs {names} {
        global out options
        set results {}
        set queue $names
        set running {}
        while {[llength $queue] > 0 || [llength $running] > 0} {
            while {[llength $running] < [dict get $options -jobs] && [llength $queue] > 0} {
                set name [lindex $queue 0]
                set queue [lrange $queue 1 end]
                dict set running $name [open |[list sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} \
                    sh $out $name] r]
            }
            # wait for the oldest run
            set name [lindex [dict keys $running] 0]
            if {[catch {close [dict get $running $name]} message]} {
                error "model records: ngspice failed on $name.sp: $message"
            }
            dict unset running $name
            set handle [open [file join $out $name.log]]
            set log [read $handle]
            close $handle
            foreach pattern {Error error: {Timestep too small} aborted failed!} {
                if {[string first $pattern $log] >= 0} { error "model records: '$pattern' in $name.log" }
            }
            set values {}
            foreach line [split $log \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
                    dict set values $key $value
                }
            }
            foreach key {baseline_v vth_v noise_rms big_peak_v small_peak_v done pass big_hits small_hits} {
                if {![dict exists $values $key]} { error "model records: $name.log has no $key" }
            }
            dict set results $name $values
        }
        return $results
    }

    # calibration: the noise network's rms at a gain of one
    set calibration [selftest_runs [list [selftest_deck selftest_unit 0 0 1 1]]]
    set unit_rms [dict get $calibration selftest_unit noise_rms]
    if {$unit_rms <= 0} { error "model records: the noise network gave no noise" }

    set tester [dict get $parameters noise_rms_tester]
    set detector [dict get $parameters noise_rms_detector]
    set cases [list tester 0 0 $tester detector 50p 10p $detector \
        detector_x3 50p 10p [expr {3 * $detector}]]
    set runs [dict get $options -runs]
    set lines [list "# self-test of a good channel at a threshold of the baseline plus 20,000 e-," \
        "# $runs seeded runs (seeds 1 to $runs) for each noise case; the estimate is the Gaussian tail" \
        "# at each pulse's peak, 10 big and 10 small, plus noise crossings in the 640 us count" \
        [format "# noise network rms at unit gain: %.4f V" $unit_rms] \
        "case target_mv rms_mv big_margin_mv small_margin_mv failed runs estimate"]
    set pi [expr {acos(-1.0)}]
    foreach {case cdet leakage target} $cases {
        set gain [expr {$target / $unit_rms}]
        set names {}
        for {set seed 1} {$seed <= $runs} {incr seed} {
            lappend names [selftest_deck selftest_${case}_$seed $cdet $leakage $gain $seed]
        }
        puts "running the self-test $runs times, $case noise [format %.2f [expr {$target * 1e3}]] mV rms"
        set results [selftest_runs $names]
        set failed 0
        set rms {}
        set big {}
        set small {}
        set idle {}
        dict for {name values} $results {
            if {[dict get $values done] < 0.5 || [dict get $values pass] < 0.5} { incr failed }
            lappend rms [dict get $values noise_rms]
            set vth [dict get $values vth_v]
            lappend big [expr {[dict get $values big_peak_v] - $vth}]
            lappend small [expr {$vth - [dict get $values small_peak_v]}]
            lappend idle [expr {$vth - [dict get $values baseline_v]}]
        }
        set sigma [expr {[tcl::mathop::+ {*}$rms] / [llength $rms]}]
        set big_margin [tcl::mathfunc::min {*}$big]
        set small_margin [tcl::mathfunc::min {*}$small]
        set idle_margin [tcl::mathfunc::min {*}$idle]
        # Gaussian tail at each peak, and Rice's rate of upcrossings of the threshold by
        # the noise alone, whose zero-crossing frequency for a CR-RC of 0.6 and 0.8 us is
        # 1 / (2 pi sqrt(0.6 us 0.8 us))
        set tail_big [expr {0.5 * erfc($big_margin / $sigma / sqrt(2.0))}]
        set tail_small [expr {0.5 * erfc($small_margin / $sigma / sqrt(2.0))}]
        set crossings [expr {640e-6 / (2 * $pi * sqrt(0.6e-6 * 0.8e-6)) * exp(-0.5 * pow($idle_margin / $sigma, 2))}]
        set pass [expr {pow(1 - $tail_big, 10) * pow(1 - $tail_small, 10) * exp(-$crossings)}]
        # below 1e-15 the product's rounding hides the tail, so the sum of the terms stands
        set estimate [expr {1 - $pass}]
        if {$estimate < 1e-12} {
            set estimate [expr {10 * $tail_big + 10 * $tail_small + $crossings}]
        }
        lappend lines [format "%-12s %9.2f %6.2f %13.1f %15.1f %6d %4d %9.2e" $case [expr {$target * 1e3}] \
            [expr {$sigma * 1e3}] [expr {$big_margin * 1e3}] [expr {$small_margin * 1e3}] $failed $runs \
            $estimate]
    }
    record selftest $lines
}

foreach name $records {
    if {[info procs record_$name] eq ""} { error "model records: no record named $name" }
    record_$name
}
