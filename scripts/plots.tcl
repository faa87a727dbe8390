#!/usr/bin/env tclsh
# Datasheet curves

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts measure.tcl]
source [file join $root scripts pipes.tcl]

set config_file signoff/maaqfe.toml
set replot 0
set out build/plots
set curves $out/curves
set electron 1.602177e-19
set netlist "CSA core extracted, other blocks schematic"

proc say {text} {
    puts "plots: $text"
    flush stdout
}

proc stop {text} {
    puts stderr "plots: $text"
    exit 1
}

# read the options
for {set index 0} {$index < [llength $argv]} {incr index} {
    set key [lindex $argv $index]
    switch -- $key {
        -config {
            incr index
            if {$index >= [llength $argv]} { stop "-config needs a file" }
            set config_file [lindex $argv $index]
        }
        -replot { set replot 1 }
        default {
            puts stderr "usage: tclsh scripts/plots.tcl ?-config FILE? ?-replot?"
            exit 2
        }
    }
}
if {![file readable $config_file]} { stop "no configuration $config_file" }
foreach tool {signoff gnuplot} {
    if {[auto_execok $tool] eq ""} { stop "$tool is not on the PATH" }
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A run's own folder, and the one where signoff leaves its deck, log and data
proc run_out {bench corner} {
    global out
    return $out/$bench/$corner
}

proc run_dir {bench corner} {
    return [run_out $bench $corner]/spec/$bench/$corner
}

# Run the benches

# One signoff sim for each bench and corner, two at a time, each on one core. The
# longest runs go first so that the two lanes end close together.
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set queue {{overload tt} {enc_cdet tt} {enc_cdet ff_hot} {linearity tt} {loop tt}}
foreach corner $corners {
    lappend queue [list pulse $corner]
}
set runs $queue
set total [llength $queue]
set parallel 2
set finished 0
set failed {}
array set seconds {}

proc started_run {run waiting} {
    lassign $run bench corner
    say "start $bench at $corner ($waiting waiting)"
}

# Judge a run that has ended
proc finished_run {run status text elapsed} {
    global finished total failed seconds
    lassign $run bench corner
    write_text [run_out $bench $corner]/signoff.log $text
    set seconds($bench,$corner) $elapsed
    incr finished

    set problem [run_problem $bench $corner $status $text]
    if {$problem ne ""} {
        lappend failed "$bench at $corner: $problem"
        say "$bench at $corner FAILED after $elapsed s: $problem ($finished of $total)"
    } else {
        say "$bench at $corner ran in $elapsed s ($finished of $total)"
    }
}

# Returns why a run can't be used, or nothing. signoff sim exits 1 when it prints a row
# as missed, and a row judged at a corner it was not written for is no failure here.
proc run_problem {bench corner status text} {
    set prefix "$bench $corner: "
    set figures 0
    set missed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string first $prefix $line] == 0} {
            set items [split [string range $line [string length $prefix] end] ,]
            foreach item $items {
                if {![regexp {^\s*[A-Za-z0-9_]+=\S+\s*$} $item]} {
                    return "signoff: [string range $line [string length $prefix] end]"
                }
            }
            incr figures [llength $items]
        } elseif {[string match "row *, missed*" $line]} {
            incr missed
        }
    }
    if {$status ne "0" && !($status eq "1" && $missed > 0)} {
        return "signoff sim exited with $status"
    }
    if {$figures == 0} { return "no figures printed" }
    if {![file readable [run_dir $bench $corner]/run.log]} { return "no ngspice log" }
    return ""
}

if {$replot} {
    say "drawing from the runs already in $out"
} else {
    set run_start [clock seconds]
    set jobs {}
    foreach run $queue {
        lassign $run bench corner
        file mkdir [run_out $bench $corner]
        lappend jobs [list $run [list signoff sim $config_file $bench --corner $corner \
            --samples 0 -j 1 --out [run_out $bench $corner]]]
    }
    foreach error [pipes::run_all $jobs $parallel finished_run started_run] {
        lappend failed $error
    }
    say "$total runs in [expr {[clock seconds] - $run_start}] s, [llength $failed] failed"
}

# Draw the curves

file mkdir $curves doc

proc gnuplot {name lines} {
    global curves
    set script $curves/$name.gp
    write_text $script "[join $lines \n]\n"
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
}

proc write_columns {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join [lmap value $row { format %.6g $value }] " "]
    }
    write_text $path "[join $lines \n]\n"
}

# common terminal and style
proc png_head {png} {
    return [list "set terminal pngcairo size 640,400 font ',9' noenhanced" \
        "set output '$png'" "set grid lc rgb '#d8d8d8'" "set key box opaque"]
}

proc check_png {png} {
    if {![file exists $png] || [file size $png] == 0} { error "gnuplot wrote no $png" }
    if {[file size $png] > 60000} { error "$png is [file size $png] bytes, over 60 kB" }
    say "wrote $png ([file size $png] bytes)"
}

proc plot_pulse {} {
    global corners curves netlist
    set plots {}
    set style 1
    foreach corner $corners {
        set dir [run_dir pulse $corner]
        set scalars [measure::read_scalars $dir/pulse.par]
        set t_event [measure::scalar $scalars t_event]
        set table [measure::read_table $dir/pulse.dat]
        set rows {}
        foreach t [measure::column $table time] v [measure::column $table v(shaped)] {
            if {$t >= $t_event - 2e-6 && $t <= $t_event + 15e-6} {
                lappend rows [list [expr {($t - $t_event) * 1e6}] $v]
            }
        }
        if {[llength $rows] < 100} { error "pulse at $corner: only [llength $rows] samples near the event" }
        write_columns $curves/pulse_$corner.txt $rows
        lappend plots "'$curves/pulse_$corner.txt' using 1:2 with lines lw 1.5 lt $style title '$corner'"
        incr style
    }
    set png doc/pulse_corners.png
    gnuplot pulse_corners [concat [png_head $png] [list \
        "set title \"Shaped output, 90,000 e- with 50 pF, five corners\\n($netlist)\"" \
        "set xlabel 'time from the event (us)'" \
        "set ylabel 'shaped (V)'" \
        "set xrange \[-2:15\]" \
        "set yrange \[0.1:1.15\]" \
        "set key top right horizontal" \
        "plot [join $plots {, }]"]]
    check_png $png
}

proc plot_linearity {} {
    global curves netlist
    set dir [run_dir linearity tt]
    set scalars [measure::read_scalars $dir/linearity.par]
    set t_event [measure::scalar $scalars t_event]
    set count [expr {int([measure::scalar $scalars runs])}]
    if {$count < 3} { error "linearity: only $count runs" }

    # baseline over 5 us before each event, peak within 5 us after, as the sign-off reads them
    set charges {}
    set peaks {}
    for {set run 1} {$run <= $count} {incr run} {
        set table [measure::read_table $dir/linearity_$run.dat]
        set times [measure::column $table time]
        set shaped [measure::column $table v(shaped)]
        set baseline [measure::mean $times $shaped [expr {$t_event - 5e-6}] $t_event]
        lassign [measure::peak $times $shaped $t_event [expr {$t_event + 5e-6}]] -> peak
        lappend charges [measure::scalar $scalars charge_$run]
        lappend peaks [expr {$peak - $baseline}]
    }
    lassign [measure::line_residual $charges $peaks] worst slope offset
    set full_scale [lindex [lsort -real $peaks] end]
    set rows {}
    foreach charge $charges peak $peaks {
        set residual [expr {($peak - ($offset + $slope * $charge)) / $full_scale * 100.0}]
        lappend rows [list [expr {$charge / 1e3}] [expr {$peak * 1e3}] $residual]
    }
    write_columns $curves/linearity.txt $rows
    say [format "linearity at tt: %.4f uV/e-, largest residual %.3f%% of full scale" \
        [expr {$slope * 1e6}] [expr {$worst / $full_scale * 100.0}]]

    set line [format "%.6g + %.6g * x" [expr {$offset * 1e3}] [expr {$slope * 1e6}]]
    set png doc/linearity.png
    gnuplot linearity [concat [png_head $png] [list \
        "set multiplot" \
        "set lmargin 10" \
        "set rmargin 3" \
        "set size 1,0.64" \
        "set origin 0,0.36" \
        "set title \"Shaped peak against charge, tt, 50 pF\\n($netlist)\"" \
        "set format x ''" \
        "set ylabel 'peak (mV)'" \
        "set xrange \[0:95\]" \
        "set key top left" \
        "plot $line with lines lw 1.5 lc rgb '#999999' title 'best-fit line', '$curves/linearity.txt' using 1:2 with points pt 7 ps 0.8 lc 1 title 'tt'" \
        "set size 1,0.36" \
        "set origin 0,0" \
        "unset title" \
        "set format x '%g'" \
        "set xlabel 'charge (thousands of electrons)'" \
        "set ylabel 'residual (% FS)'" \
        "set ytics 0.05" \
        "unset key" \
        "plot 0 with lines lc rgb '#999999' notitle, '$curves/linearity.txt' using 1:3 with linespoints pt 7 ps 0.8 lc 1 notitle" \
        "unset multiplot"]]
    check_png $png
}

# ENC figures of one enc_cdet run as a list of {pF electrons}
proc enc_points {corner} {
    set scalars [measure::read_scalars [run_dir enc_cdet $corner]/enc_cdet.par]
    set count [expr {int([measure::scalar $scalars runs])}]
    if {$count < 2} { error "enc_cdet at $corner: only $count capacitances" }
    set points {}
    for {set run 1} {$run <= $count} {incr run} {
        set enc [measure::scalar $scalars enc_$run]
        if {$enc <= 0} { error "enc_cdet at $corner: ENC $enc at run $run is not positive" }
        lappend points [list [measure::scalar $scalars cdet_pf_$run] $enc]
    }
    return $points
}

proc plot_enc {} {
    global curves netlist
    set plots {}
    set style 1
    foreach corner {tt ff_hot} {
        write_columns $curves/enc_$corner.txt [enc_points $corner]
        lappend plots "'$curves/enc_$corner.txt' using 1:2 with linespoints lw 1.5 pt 7 ps 0.8 lt $style title '$corner'"
        incr style
    }
    set png doc/enc_cdet.png
    gnuplot enc_cdet [concat [png_head $png] [list \
        "set title \"ENC against detector capacitance, estimated from .noise\\n($netlist)\"" \
        "set xlabel 'detector capacitance (pF)'" \
        "set ylabel 'ENC (electrons rms)'" \
        "set xrange \[0:105\]" \
        "set yrange \[0:*\]" \
        "set key top left" \
        "plot [join $plots {, }]"]]
    check_png $png
}

# Bode rows {hz dB degrees} of a loop gain, the phase unwrapped from the lowest frequency
proc bode {file} {
    set table [measure::read_table $file]
    set pi [expr {acos(-1.0)}]
    set rows {}
    set previous ""
    foreach f [measure::column $table frequency] re [measure::column $table t_re] \
            im [measure::column $table t_im] {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} { error "$file: zero loop gain at $f Hz" }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set previous $phase
        lappend rows [list $f [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

proc plot_loop {} {
    global curves netlist
    set dir [run_dir loop tt]
    set keys {}
    foreach {name label} {loop_detector "50 pF detector" loop_no_detector "no detector"} {
        set file $dir/$name.dat
        write_columns $curves/$name.txt [bode $file]
        set table [measure::read_table $file]
        lassign [measure::phase_margin [measure::column $table frequency] \
            [measure::column $table t_re] [measure::column $table t_im]] margin crossing
        lappend keys [format "%s (phase margin %.1f deg at %.2f MHz)" $label $margin [expr {$crossing * 1e-6}]]
    }
    lassign $keys with without
    set decades {10 10 100 100 1k 1e3 10k 1e4 100k 1e5 1M 1e6 10M 1e7 100M 1e8 1G 1e9}
    set labelled [join [lmap {label hz} $decades { string cat "'$label' $hz" }] {, }]
    set bare [join [lmap {label hz} $decades { string cat "'' $hz" }] {, }]
    set png doc/csa_loop.png
    gnuplot csa_loop [concat [png_head $png] [list \
        "set multiplot" \
        "set lmargin 10" \
        "set rmargin 3" \
        "set logscale x" \
        "set xrange \[10:1e9\]" \
        "set size 1,0.56" \
        "set origin 0,0.44" \
        "set title \"CSA loop gain, tt\\n($netlist)\"" \
        "set xtics ($bare)" \
        "set ylabel '|T| (dB)'" \
        "set key top right" \
        "plot '$curves/loop_detector.txt' using 1:2 with lines lw 1.5 lt 1 title '$with', '$curves/loop_no_detector.txt' using 1:2 with lines lw 1.5 lt 2 title '$without', 0 with lines lc rgb '#999999' notitle" \
        "set size 1,0.44" \
        "set origin 0,0" \
        "unset title" \
        "set xtics ($labelled)" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'phase (deg)'" \
        "set yrange \[-200:20\]" \
        "set ytics 45" \
        "unset key" \
        "plot '$curves/loop_detector.txt' using 1:3 with lines lw 1.5 lt 1, '$curves/loop_no_detector.txt' using 1:3 with lines lw 1.5 lt 2, -180 with lines lc rgb '#999999'" \
        "unset multiplot"]]
    check_png $png
}

# run each plot whose runs all succeeded
set needs {
    plot_pulse {pulse}
    plot_linearity {linearity}
    plot_enc {enc_cdet}
    plot_loop {loop}
}
set plot_failures {}
foreach {plot benches} $needs {
    set broken [lsearch -all -inline -regexp $failed "^([join $benches |]) at "]
    if {[llength $broken] > 0} {
        lappend plot_failures "$plot: left out, its run failed"
        continue
    }
    if {[catch {$plot} message]} {
        lappend plot_failures "$plot: $message"
        say "$plot FAILED: $message"
    }
}

# Print the datasheet figures

proc print_enc {} {
    set tt [enc_points tt]
    set hot [enc_points ff_hot]
    if {[llength $tt] != [llength $hot]} { error "enc_cdet: tt and ff_hot have different capacitances" }
    puts "ENC with the detector capacitance, estimated from .noise (electrons rms):"
    puts [format "  %-10s %8s %8s" "C_det" tt ff_hot]
    foreach point $tt other $hot {
        if {[lindex $point 0] != [lindex $other 0]} { error "enc_cdet: capacitances differ between corners" }
        puts [format "  %-10s %8.0f %8.0f" "[lindex $point 0] pF" [lindex $point 1] [lindex $other 1]]
    }
}

proc print_overload {} {
    set scalars [measure::read_scalars [run_dir overload tt]/overload.par]
    puts "Overload, 900,000 e- on the 50 pF detector at tt:"
    foreach {name text} {
        csa_recovery_us "CSA output back within 1% of its full-scale swing (us)"
        baseline_recovery_us "shaped baseline back within 3 mV (us)"
        probe_recovery_us "first 90,000 e- probe within 1% of a normal peak (us)"
        probe_step_us "probe spacing (us)"
        shaped_offset_mv "largest shaped offset while the CSA recovers (mV)"
    } {
        puts [format "  %-58s %8.2f" $text [measure::scalar $scalars $name]]
    }
}

foreach {report bench} {print_enc enc_cdet print_overload overload} {
    if {[llength [lsearch -all -inline -glob $failed "$bench at *"]] > 0} {
        lappend plot_failures "$report: left out, its run failed"
        continue
    }
    if {[catch {$report} message]} {
        lappend plot_failures "$report: $message"
        say "$report FAILED: $message"
    }
}

# Report the outcome

if {!$replot} {
    puts "Run times (s):"
    foreach run $runs {
        lassign $run bench corner
        puts [format "  %-10s %-8s %5d" $bench $corner $seconds($bench,$corner)]
    }
}
set problems [concat $failed $plot_failures]
if {[llength $problems] > 0} {
    foreach problem $problems { puts stderr "plots: $problem" }
    stop "[llength $problems] problems; the curves are incomplete"
}
say "done"
