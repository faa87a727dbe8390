#!/usr/bin/env tclsh
# Tests of the bench measurements

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests measure]
file delete -force $work
file mkdir $work

set failures 0
set checks 0

proc check {name condition} {
    global failures checks
    incr checks
    if {$condition} {
        puts "  pass  $name"
    } else {
        puts "  FAIL  $name"
        incr failures
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a bench folder with the log of a run whose operating point converged
proc bench_folder {path} {
    file mkdir $path
    write_file [file join $path run.log] "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
}

# Writes a wrdata-style table from a list of column names and rows
proc write_table {path names rows} {
    set lines [list [join $names "  "]]
    foreach row $rows { lappend lines [join [lmap value $row {format %.9e $value}] "  "] }
    write_file $path "[join $lines \n]\n"
}

# CR-RC pulse of amplitude 1 peaking at tau after t0, on a baseline
proc crrc {t t0 tau amplitude baseline} {
    if {$t <= $t0} { return $baseline }
    set x [expr {($t - $t0) / $tau}]
    return [expr {$baseline + $amplitude * $x * exp(1.0 - $x)}]
}

puts "reading tables"
check "a missing file fails" [fails {measure::read_table [file join $cases no_such_file.dat]}]
check "a garbled number fails" [fails {measure::read_table [file join $cases garbled.dat]}]
check "a short row fails" [fails {measure::read_table [file join $cases short_row.dat]}]
check "a file without data fails" [fails {measure::read_table [file join $cases empty.dat]}]
check "a garbled scalar fails" [fails {measure::read_scalars [file join $cases garbled.par]}]
set table [measure::read_table [file join $cases ramp.dat]]
check "columns are read by name" [expr {[measure::column $table v(out)] eq {0.0 1.0 2.0 3.0}}]
check "an unknown column fails" [fails {measure::column $table v(nothing)}]

puts "SPICE numbers"
check "1.5m is 1.5e-3" [near [measure::spice_number 1.5m] 1.5e-3 1e-18]
check "2meg is 2e6, not 2e-3" [near [measure::spice_number 2meg] 2e6 1e-6]
check "100n is 1e-7" [near [measure::spice_number 100n] 1e-7 1e-20]
check "a bare 0.25 stays 0.25" [near [measure::spice_number 0.25] 0.25 1e-15]
check "a number with a stray word fails" [fails {measure::spice_number 1.5ms}]
check "a word fails" [fails {measure::spice_number ramp}]

puts "interpolation and means"
set xs {0 1 2 3}
set ys {0 10 20 30}
check "value between samples" [near [measure::value_at $xs $ys 1.5] 15.0 1e-12]
check "value outside the range fails" [fails {measure::value_at $xs $ys 3.5}]
check "mean of a ramp over a window" [near [measure::mean $xs $ys 1.0 3.0] 20.0 1e-12]
check "an empty window fails" [fails {measure::mean $xs $ys 2.0 2.0}]

puts "extremes in both orders"
check "max of a rising list" [expr {[lindex [measure::extreme {0 1 2} {1 2 3} 0 2 max] 1] == 3}]
check "max of a falling list" [expr {[lindex [measure::extreme {0 1 2} {3 2 1} 0 2 max] 1] == 3}]
check "min of a rising list" [expr {[lindex [measure::extreme {0 1 2} {1 2 3} 0 2 min] 1] == 1}]
check "min of a falling list" [expr {[lindex [measure::extreme {0 1 2} {3 2 1} 0 2 min] 1] == 1}]

puts "peak of a sampled CR-RC pulse"
set times {}
set values {}
for {set step 0} {$step <= 600} {incr step} {
    set t [expr {$step * 50e-9}]
    lappend times $t
    lappend values [crrc $t 10e-6 0.8e-6 0.25 0.4]
}
lassign [measure::peak $times $values 10e-6 15e-6] peak_time peak
check "peak height within 0.1%" [near $peak 0.65 0.00025]
check "peak time within 10 ns" [near $peak_time 10.8e-6 10e-9]

# the same pulse 0.2 s into a run, where squared absolute times lose the parabola
set times {}
set values {}
for {set step 0} {$step <= 600} {incr step} {
    set t [expr {0.2 + $step * 100e-9}]
    lappend times $t
    lappend values [crrc $t 0.20001 0.8e-6 0.25 0.4]
}
lassign [measure::peak $times $values 0.20001 0.200015] peak_time peak
check "late peak height within 0.1%" [near $peak 0.65 0.00025]
check "late peak time within 20 ns" [near $peak_time 0.2000108 20e-9]

puts "rising edges"
set times {}
set values {}
for {set step 0} {$step < 400} {incr step} {
    lappend times $step
    set level [expr {($step / 50) % 2 ? 1.2 : 0.0}]
    # chatter near the threshold on each edge must count once
    if {$step % 50 == 1} { set level 0.62 }
    lappend values $level
}
check "four rising edges of a square wave" [expr {[measure::rising_edges $times $values 0.6 0.12] == 4}]
set inverted [lmap value $values {expr {1.2 - $value}}]
check "the inverted wave counts its three rises, not its falls" [expr {[measure::rising_edges $times $inverted 0.6 0.12] == 3}]
check "a wave that starts high counts only later rises" [expr {[measure::rising_edges {0 1 2} {1.2 0 1.2} 0.6 0.12] == 1}]

puts "line fit"
lassign [measure::line_residual {0 1 2} {0 1 0}] worst slope offset
check "residual of a three-point bump is 2/3" [near $worst [expr {2.0 / 3.0}] 1e-12]
lassign [measure::line_residual {0 1 2 3} {0 2 4 6}] worst slope offset
check "an exact line leaves no residual" [near $worst 0.0 1e-12]
check "slope of an exact line" [near $slope 2.0 1e-12]
lassign [measure::line_residual {0 1 2 3 4} {0.5 1 2 3 4}] first
lassign [measure::line_residual {0 1 2 3 4} {0 1 2 3 3.5}] last
check "a deviation at the start is found" [near $first 0.2 1e-9]
check "a deviation at the end is found" [near $last 0.2 1e-9]
check "a fit of two points fails" [fails {measure::line_residual {0 1} {0 1}}]

puts "phase margin"
# two poles at 1 kHz and 1 MHz, gain 1000: crossing and margin by bisection here
proc two_pole {f} {
    set w1 [expr {$f / 1e3}]
    set w2 [expr {$f / 1e6}]
    set real [expr {1.0 - $w1 * $w2}]
    set imaginary [expr {-($w1 + $w2)}]
    set scale [expr {1000.0 / ($real * $real + $imaginary * $imaginary)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}
set low 1e3
set high 1e8
for {set iteration 0} {$iteration < 200} {incr iteration} {
    set middle [expr {sqrt($low * $high)}]
    lassign [two_pole $middle] re im
    if {hypot($re, $im) > 1.0} { set low $middle } else { set high $middle }
}
set pi [expr {acos(-1.0)}]
set expected [expr {180.0 - (atan($middle / 1e3) + atan($middle / 1e6)) * 180.0 / $pi}]
set frequencies {}
set reals {}
set imaginaries {}
for {set step 0} {$step <= 240} {incr step} {
    set f [expr {10.0 ** (1.0 + $step / 40.0)}]
    lassign [two_pole $f] re im
    lappend frequencies $f
    lappend reals $re
    lappend imaginaries $im
}
lassign [measure::phase_margin $frequencies $reals $imaginaries] margin crossing
set expected_margin $expected
check "two-pole margin within 0.5 degree" [near $margin $expected 0.5]
check "two-pole crossing within 2%" [near [expr {$crossing / $middle}] 1.0 0.02]
# poles at 1 kHz, 10 kHz and 10 kHz with gain 1e5 cross near 215 kHz at about -264 degrees
set reals3 {}
set imaginaries3 {}
foreach f $frequencies {
    set real 1e5
    set imaginary 0.0
    foreach pole {1e3 1e4 1e4} {
        set w [expr {$f / $pole}]
        set denominator [expr {1.0 + $w * $w}]
        set next_real [expr {($real + $imaginary * $w) / $denominator}]
        set imaginary [expr {($imaginary - $real * $w) / $denominator}]
        set real $next_real
    }
    lappend reals3 $real
    lappend imaginaries3 $imaginary
}
lassign [measure::phase_margin $frequencies $reals3 $imaginaries3] margin3 crossing3
check "an unstable three-pole loop gives a margin near -84 degrees" [near $margin3 -84.0 2.0]
check "a loop gain below 1 at the start fails" [fails {measure::phase_margin {1 2} {0.5 0.4} {0 0}}]

puts "settling of a train of amplitudes"
lassign [measure::settled_from {0.1 0.5 0.98 0.995 1.0 1.0 1.0} 0.01] first settled
check "a train settles from its fourth amplitude" [expr {$first == 3}]
check "the settled amplitude is the mean of the last three" [near $settled 1.0 1e-12]
lassign [measure::settled_from {0.1 0.5 1.02 1.005 1.0 1.0 1.0} 0.01] first
check "an overshoot counts like a shortfall" [expr {$first == 3}]
lassign [measure::settled_from {1.0 0.5 1.0 1.0 1.0 1.0} 0.01] first
check "a dip after an early good amplitude counts from after the dip" [expr {$first == 2}]
check "a train still rising at its end fails" [fails {measure::settled_from {0.1 0.5 0.9 0.95 1.0} 0.01}]
check "a train of three fails" [fails {measure::settled_from {1.0 1.0 1.0} 0.01}]
check "a train of zeros fails" [fails {measure::settled_from {0.0 0.0 0.0 0.0} 0.01}]

puts "pulse figures end to end"
set dir [file join $work pulse]
bench_folder $dir
set rows {}
for {set step 0} {$step <= 1200} {incr step} {
    set t [expr {$step * 50e-9}]
    set shaped [crrc $t 20e-6 0.9e-6 0.3 0.45]
    # a small negative tail after 15 us stands for undershoot, 1% of the peak
    if {$t > 35e-6} { set shaped [expr {$shaped - 0.003}] }
    set hit [expr {$shaped > 0.5167 ? 1.2 : 0.0}]
    lappend rows [list $t $shaped $hit]
}
write_table [file join $dir pulse.dat] {time v(shaped) v(hit)} $rows
write_file [file join $dir pulse.par] "baseline = 4.5e-01\nthreshold = 5.167e-01\nvddd_level = 1.2\nt_event = 20e-6\ncharge_e = 90000\n"
set output [exec tclsh [file join $root scripts figures.tcl] pulse $dir]
puts [string trim $output]
regexp {peak_mv = (\S+)} $output -> peak_mv
regexp {peaking_us = (\S+)} $output -> peaking_us
regexp {undershoot_pct = (\S+)} $output -> undershoot_pct
regexp {hits = (\S+)} $output -> hits
regexp {gain_mv_per_fc = (\S+)} $output -> gain
check "pulse peak 300 mV" [near $peak_mv 300.0 0.5]
check "pulse peaking 0.9 us" [near $peaking_us 0.9 0.01]
check "pulse undershoot 1%" [near $undershoot_pct 1.0 0.05]
check "pulse counts one hit" [expr {$hits == 1}]
check "pulse gain 20.8 mV/fC" [near $gain 20.805 0.05]
write_file [file join $dir run.log] "Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n"
check "a run whose operating point failed gives no figures" [catch {exec tclsh [file join $root scripts figures.tcl] pulse $dir}]
check "the bare log check fails on it too" [catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]
set fallback "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
write_file [file join $dir run.log] $fallback
write_file [file join $dir run.sp] "pulse\n.control\ntran 1n 1u\n.endc\n"
check "ngspice's own 10 us transient is no operating point" [catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]
write_file [file join $dir run.sp] "pulse\n.control\noptran 1 1 1 100n 100u 0\n.endc\n"
check "a 100 us power-up is no operating point" [catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]
write_file [file join $dir run.sp] "pulse\n.control\noptran 1 1 1 100n 1.5m 0\n.endc\n"
check "a 1.5 ms power-up is" [expr {![catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]}]
file delete [file join $dir run.sp]
check "a fallback without its deck fails" [catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]
file delete [file join $dir run.log]
check "a missing log fails" [catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]
bench_folder $dir
check "the bare log check passes a clean log" [expr {![catch {exec tclsh [file join $root scripts figures.tcl] converged $dir}]}]
write_file [file join $dir pulse.par] "baseline = 4.5e-01\nt_event = twenty\n"
check "a garbled parameter file fails" [catch {exec tclsh [file join $root scripts figures.tcl] pulse $dir}]
file delete [file join $dir pulse.dat]
check "a missing waveform fails" [catch {exec tclsh [file join $root scripts figures.tcl] pulse $dir}]

puts "linearity figures end to end"
set dir [file join $work linearity]
bench_folder $dir
set charges {3000 6000 10000 20000 35000 50000 70000 90000}
set par "t_event = 10e-6\nruns = 8\n"
set run 0
foreach charge $charges {
    incr run
    # 3.3 uV per electron, with the 50,000-electron point 3 mV high
    set amplitude [expr {3.3e-6 * $charge + ($charge == 50000 ? 3e-3 : 0.0)}]
    set rows {}
    for {set step 0} {$step <= 500} {incr step} {
        set t [expr {$step * 50e-9}]
        lappend rows [list $t [crrc $t 10e-6 0.7e-6 $amplitude 0.4]]
    }
    write_table [file join $dir linearity_$run.dat] {time v(shaped)} $rows
    append par "charge_$run = $charge\n"
}
write_file [file join $dir linearity.par] $par
set output [exec tclsh [file join $root scripts figures.tcl] linearity $dir]
puts [string trim $output]
regexp {nonlinearity_pct = (\S+)} $output -> nonlinearity
regexp {slope_uv_per_e = (\S+)} $output -> slope
# the fit spreads the 3 mV over the line: the largest residual is 2.6 mV of 297 mV
set expected [lindex [measure::line_residual $charges [lmap q $charges {expr {3.3e-6 * $q + ($q == 50000 ? 3e-3 : 0.0)}}]] 0]
check "nonlinearity of a 3 mV bump" [near $nonlinearity [expr {$expected / 0.297 * 100.0}] 0.02]
check "a bump of 3 mV reads near 0.9% of full scale" [expr {$nonlinearity > 0.7 && $nonlinearity < 1.0}]
check "slope 3.3 uV per electron" [near $slope 3.3 0.05]
file delete [file join $dir linearity_4.dat]
check "a missing run fails" [catch {exec tclsh [file join $root scripts figures.tcl] linearity $dir}]

puts "supply-step figures end to end"
set dir [file join $work supply_step]
bench_folder $dir
set rows {}
for {set step 0} {$step <= 2000} {incr step} {
    set t [expr {$step * 50e-9}]
    # baseline steps down 10 mV at 20 us with a 2 us settling, up again at 60 us
    set level 0.42
    if {$t > 20e-6} { set level [expr {$level - 0.01 * (1.0 - exp(-($t - 20e-6) / 2e-6))}] }
    if {$t > 60e-6} { set level [expr {$level + 0.01 * (1.0 - exp(-($t - 60e-6) / 1e-6))}] }
    set hit [expr {$t > 40e-6 && $t < 41e-6 ? 1.2 : 0.0}]
    lappend rows [list $t $level $hit]
}
write_table [file join $dir supply_step.dat] {time v(shaped) v(hit)} $rows
write_file [file join $dir supply_step.par] "baseline = 0.42\nthreshold = 0.4867\nvddd_level = 1.2\nt_fall = 20e-6\nt_rise = 60e-6\n"
set output [exec tclsh [file join $root scripts figures.tcl] supply_step $dir]
puts [string trim $output]
regexp {false_hits = (\S+)} $output -> false_hits
regexp {recovery_us = (\S+)} $output -> recovery
# the slower edge settles within 3 mV of 10 mV after 2 us x ln(10/3)
check "one false hit is counted" [expr {$false_hits == 1}]
check "recovery of the slower edge" [near $recovery [expr {2.0 * log(10.0 / 3.0)}] 0.1]
# the same with the slower edge second
set rows {}
for {set step 0} {$step <= 2000} {incr step} {
    set t [expr {$step * 50e-9}]
    set level 0.42
    if {$t > 20e-6} { set level [expr {$level - 0.01 * (1.0 - exp(-($t - 20e-6) / 1e-6))}] }
    if {$t > 60e-6} { set level [expr {$level + 0.01 * (1.0 - exp(-($t - 60e-6) / 3e-6))}] }
    lappend rows [list $t $level 0.0]
}
write_table [file join $dir supply_step.dat] {time v(shaped) v(hit)} $rows
set output [exec tclsh [file join $root scripts figures.tcl] supply_step $dir]
regexp {false_hits = (\S+)} $output -> false_hits
regexp {recovery_us = (\S+)} $output -> recovery
check "no false hit is counted" [expr {$false_hits == 0}]
check "recovery of a slower second edge" [near $recovery [expr {3.0 * log(10.0 / 3.0)}] 0.1]

puts "power figures end to end"
set dir [file join $work power]
bench_folder $dir
set rows {}
for {set step 0} {$step <= 200} {incr step} {
    set t [expr {$step * 100e-9}]
    # 50 uA from VDD and 2 uA from VDDD, with a start-up transient before 10 us
    set analog [expr {$t < 5e-6 ? -1e-3 : -50e-6}]
    lappend rows [list $t $analog -2e-6]
}
write_table [file join $dir power.dat] {time i(vdd) i(vddd)} $rows
write_file [file join $dir power.par] "vdd_level = 1.2\nvddd_level = 1.1\nfrom = 10e-6\n"
set output [exec tclsh [file join $root scripts figures.tcl] power $dir]
puts [string trim $output]
regexp {power_uw = (\S+)} $output -> power
check "power 50 uA x 1.2 V + 2 uA x 1.1 V" [near $power 62.2 0.01]

puts "loop figures end to end"
set dir [file join $work loop]
bench_folder $dir
set rows {}
foreach f $frequencies re $reals im $imaginaries { lappend rows [list $f $re $im] }
write_table [file join $dir loop_detector.dat] {frequency t_re t_im} $rows
write_table [file join $dir loop_no_detector.dat] {frequency t_re t_im} [lmap f $frequencies re $reals3 im $imaginaries3 {list $f $re $im}]
set output [exec tclsh [file join $root scripts figures.tcl] loop $dir]
puts [string trim $output]
regexp {pm_detector_deg = (\S+)} $output -> with_detector
regexp {pm_no_detector_deg = (\S+)} $output -> without_detector
check "detector file gives the two-pole margin" [near $with_detector $expected_margin 0.5]
check "no-detector file gives the three-pole margin" [near $without_detector -84.0 2.0]

puts "power-up figures end to end"
set dir [file join $work powerup]
bench_folder $dir
set rows {}
for {set step 0} {$step <= 21000} {incr step} {
    set t [expr {$step * 0.1e-6}]
    # events every 200 us from 50 us; 30%, 90%, 99.5% and then the full 300 mV
    set shaped 0.4
    foreach event {0 1 2 3 4 5 6 7 8 9} share {0.3 0.9 0.995 1 1 1 1 1 1 1} {
        set shaped [expr {$shaped + [crrc $t [expr {50e-6 + $event * 200e-6}] 0.8e-6 [expr {0.3 * $share}] 0.0]}]
    }
    lappend rows [list $t $shaped]
}
write_table [file join $dir powerup.dat] {time v(shaped)} $rows
write_file [file join $dir powerup.par] "t_ramp = 10e-6\nt_first = 50e-6\nperiod = 200e-6\nevents = 10\n"
set output [exec tclsh [file join $root scripts figures.tcl] powerup $dir]
puts [string trim $output]
regexp {powerup_us = (\S+)} $output -> powerup
regexp {settled_peak_mv = (\S+)} $output -> settled_peak
check "the third event is the first within 1%, 440 us after the ramp" [near $powerup 440.0 0.01]
check "settled peak 300 mV" [near $settled_peak 300.0 0.5]
write_file [file join $dir powerup.par] "t_ramp = 10e-6\nt_first = 50e-6\nperiod = 200e-6\nevents = 3\n"
check "too short a train fails" [catch {exec tclsh [file join $root scripts figures.tcl] powerup $dir}]

puts "noise figures end to end"
set dir [file join $work noise]
bench_folder $dir
set rows {}
for {set step 0} {$step <= 500} {incr step} {
    set t [expr {$step * 50e-9}]
    lappend rows [list $t [crrc $t 10e-6 0.7e-6 0.3 0.4]]
}
write_table [file join $dir noise.dat] {time v(shaped)} $rows
write_file [file join $dir noise.par] "onoise_total = 6.0e-03\nt_event = 10e-6\ncharge_e = 90000\n"
set output [exec tclsh [file join $root scripts figures.tcl] noise $dir]
puts [string trim $output]
regexp {enc_e = (\S+)} $output -> enc
check "ENC of 6 mV rms against 300 mV for 90,000 e-" [near $enc 1800.0 2.0]

# stage law through two points of a known law, A0 = 120 and s = 40 mV
proc law_vg {ga} { return [expr {-0.040 * log(1.0 + $ga / (120.0 * 0.040))}] }
lassign [measure::stage_law 0.01 [law_vg 0.01] 0.3 [law_vg 0.3]] a0 slope
check "stage law: A0 of 120 and s of 40 mV" [expr {[near $a0 120.0 0.01] && [near $slope 0.040 1e-5]}]
lassign [measure::stage_law 0.01 -0.0001 0.3 -0.003] a0 slope
check "stage law: a linear stage gives A0 of 100 and s of 10 V" [expr {[near $a0 100.0 0.1] && $slope == 10.0}]
check "stage law: points in the wrong order fail" [fails {measure::stage_law 0.3 [law_vg 0.3] 0.01 [law_vg 0.01]}]
check "stage law: a non-inverting stage fails" [fails {measure::stage_law 0.01 0.0001 0.3 0.003}]

puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
