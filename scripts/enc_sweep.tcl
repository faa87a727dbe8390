#!/usr/bin/env tclsh
# CSA input device sizing

# Sizes M1 by the weak-inversion ENC equations of "Low-power Charge Sensitive
# Amplifier for Semiconductor Scintillator" (section II.A.2, delta-N flicker
# model): the gate capacitance is swept from zero to the detector capacitance
# under I < 0.1 I_S, for each candidate channel length. The device parameters
# come from one-device ngspice runs of the kit at tt, 27 C.
#
# usage: tclsh scripts/enc_sweep.tcl ?-out DIR? ?-plot FILE.png?

set out build/enc
set plot ""
foreach {key value} $argv {
    switch -- $key {
        -out { set out $value }
        -plot { set plot $value }
        default { puts stderr "enc_sweep: unknown option $key"; exit 2 }
    }
}

# constants and design inputs
set q 1.602177e-19
set k 1.380649e-23
set temp 300.15
set ut [expr {$k * $temp / $q}]
set e_const [expr {exp(1.0)}]
set current 25e-6
set c_det 50e-12
# Cf, the two injection capacitors and the input wiring, seen beside the detector
set c_fixed 0.45e-12
set tau 0.64e-6
set i_det 10e-12
set lengths {0.13 0.2 0.3 0.5 1.0}
set w_char 10.0

file mkdir $out
set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $spiceinit]} {
    puts stderr "enc_sweep: the kit's .spiceinit is missing ($spiceinit)"
    exit 1
}
set source [open $spiceinit]
set text [read $source]
close $source
set sink [open [file join $out .spiceinit] w]
puts $sink $text
puts $sink "set num_threads=1"
close $sink
set ::env(PDK) ihp-sg13g2

proc ngspice {dir deck} {
    set log [file rootname $deck].log
    if {[catch {exec sh -c "cd $dir && ngspice -b $deck > [file tail $log] 2>&1"} message]} {
        puts stderr "enc_sweep: ngspice failed on $deck: $message"
        exit 1
    }
    set handle [open [file join $dir [file tail $log]]]
    set text [read $handle]
    close $handle
    return $text
}

proc value {text name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)" $text -> number]} {
        puts stderr "enc_sweep: '$name' missing from the ngspice output"
        exit 1
    }
    return $number
}

# Reads the DC sweep and returns n, I_S per square and the gate voltage at IC = 0.05
proc weak_inversion {file length} {
    global ut w_char
    set handle [open $file]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] >= 4 && [string is double -strict [lindex $line 0]]} {
            lappend rows [list [lindex $line 1] [lindex $line 3]]
        }
    }
    close $handle
    if {[llength $rows] < 20} {
        puts stderr "enc_sweep: too few rows in $file"
        exit 1
    }

    # take gm/Id by finite differences over the V_SG sweep
    set best 0.0
    set curve {}
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] v0 i0
        lassign [lindex $rows [expr {$index + 1}]] v2 i2
        lassign [lindex $rows $index] v1 i1
        if {$i0 <= 0 || $i2 <= 0} continue
        set ratio [expr {log($i2 / $i0) / ($v2 - $v0)}]
        lappend curve [list $v1 $i1 $ratio]
        if {$ratio > $best} { set best $ratio }
    }
    set slope [expr {1.0 / ($best * $ut)}]
    set squares [expr {$w_char / $length}]

    # EKV: gm n UT / Id = 2 / (1 + sqrt(1 + 4 IC)) is 0.5 at IC = 2
    set i_spec ""
    foreach point $curve {
        lassign $point vsg id ratio
        if {$ratio * $slope * $ut <= 0.5 && $vsg > 0.25} {
            set i_spec [expr {$id / $squares / 2.0}]
            break
        }
    }
    if {$i_spec eq ""} {
        puts stderr "enc_sweep: no moderate-inversion point in $file"
        exit 1
    }

    # bias the noise run at IC = 0.05
    set target [expr {0.05 * $i_spec * $squares}]
    set bias ""
    foreach point $curve {
        lassign $point vsg id ratio
        if {$id >= $target} { set bias $vsg; break }
    }
    return [list $slope $i_spec $bias]
}

set table {}
set summary {}
foreach length $lengths {
    set tag [string map {. p} $length]

    # sweep V_SG of one device
    set deck [file join $out dc_$tag.sp]
    set handle [open $deck w]
    puts $handle "pmos $length um, gm/Id"
    puts $handle ".lib cornerMOSlv.lib mos_tt"
    puts $handle "V1 s 0 1.2"
    puts $handle "Vg g 0 0.9"
    puts $handle "Vd d 0 0.6"
    puts $handle "XM1 d g s s sg13_lv_pmos w=${w_char}u l=${length}u ng=1"
    puts $handle ".control"
    puts $handle "dc Vg 1.15 0.2 -0.005"
    puts $handle "let vsg = 1.2 - v(g)"
    puts $handle "let id = i(Vd)"
    puts $handle "wrdata dc_$tag.dat vsg id"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    ngspice $out [file tail $deck]
    lassign [weak_inversion [file join $out dc_$tag.dat] $length] slope i_spec bias
    if {$bias eq ""} {
        puts stderr "enc_sweep: no bias point at IC = 0.05 for L = $length um"
        exit 1
    }

    # gate capacitance, noise and gate current at that bias, and Cox in strong inversion
    set deck [file join $out noise_$tag.sp]
    set handle [open $deck w]
    puts $handle "pmos $length um, noise"
    puts $handle ".lib cornerMOSlv.lib mos_tt"
    puts $handle "V1 s 0 1.2"
    puts $handle "Vg g 0 dc [expr {1.2 - $bias}] ac 1"
    puts $handle "Vd dd 0 dc 0.6"
    puts $handle "* a noiseless DC path keeps the drain free for the noise run"
    puts $handle "Ld d dd 1e6"
    puts $handle "XM1 d g s s sg13_lv_pmos w=${w_char}u l=${length}u ng=1"
    puts $handle "* a twin with its drain held measures the gate capacitance without Miller gain"
    puts $handle "Vc gc 0 dc [expr {1.2 - $bias}] ac 1"
    puts $handle "Vc2 dc 0 dc 0.6"
    puts $handle "XM2 dc gc s s sg13_lv_pmos w=${w_char}u l=${length}u ng=1"
    puts $handle ".control"
    puts $handle "op"
    puts $handle "let id = i(Vd)"
    puts $handle "let ig = i(Vg)"
    puts $handle "let gm = @n.xm1.nsg13_lv_pmos\[gm\]"
    puts $handle "print id ig gm"
    puts $handle "ac lin 3 10k 30k"
    puts $handle "let cg = imag(i(Vc))/(2*pi*frequency)"
    puts $handle "let cg_weak = abs(cg\[0\])"
    puts $handle "print cg_weak"
    puts $handle "noise v(d) Vg dec 20 1 1e8"
    puts $handle "setplot noise1"
    puts $handle "let s10 = inoise_spectrum\[20\]^2"
    puts $handle "let s100 = inoise_spectrum\[40\]^2"
    puts $handle "let swhite = inoise_spectrum\[120\]^2"
    puts $handle "print s10 s100 swhite"
    puts $handle "alter Vc dc = 0"
    puts $handle "ac lin 3 10k 30k"
    puts $handle "let cg_strong = abs(imag(i(Vc)\[0\])/(2*pi*frequency\[0\]))"
    puts $handle "print cg_strong"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    set text [ngspice $out [file tail $deck]]
    set id [value $text id]
    set ig [value $text ig]
    set cg_weak [value $text cg_weak]
    set s10 [value $text s10]
    set s100 [value $text s100]
    set swhite [value $text swhite]
    set cg_strong [value $text cg_strong]

    # derive the parameters of the ENC equations
    set area [expr {$w_char * $length * 1e-12}]
    set cox [expr {$cg_strong / $area}]
    set kflicker [expr {0.5 * (10.0 * $s10 + 100.0 * $s100) * $area}]
    set gm [value $text gm]
    set gamma [expr {$swhite * $gm / (4.0 * $k * $temp)}]
    set gate_density [expr {abs($ig) / $area}]
    set weak_fraction [expr {$cg_weak / $cg_strong}]
    puts [format "L = %.2f um: n = %.3f, I_S = %.1f nA/sq, Cox = %.2f fF/um2, K = %.3g V2m2, gamma = %.2f, Ig = %.3g A/m2, Cg(weak)/Cg(strong) = %.2f" \
        $length $slope [expr {$i_spec * 1e9}] [expr {$cox * 1e3}] $kflicker $gamma $gate_density $weak_fraction]

    # sweep Cg from zero to the detector capacitance
    set best ""
    for {set step 1} {$step <= 500} {incr step} {
        set cg [expr {$c_det * $step / 500.0}]
        set width [expr {$cg / ($cox * $length * 1e-6)}]
        set i_s [expr {$i_spec * $width / ($length * 1e-6)}]
        set gate_area [expr {$width * $length * 1e-6}]
        set weak [expr {$current < 0.1 * $i_s}]
        set c_total [expr {$c_det + $c_fixed + $cg}]

        # CR-RC, equal time constants: ENC^2 = e^2 [Sv Ct^2/(8 tau) + Kf Ct^2/2 + Si tau/8]
        set s_v [expr {4.0 * $k * $temp * $gamma * $slope * $ut / $current}]
        set k_f [expr {$kflicker / $gate_area}]
        set s_i [expr {2.0 * $q * ($i_det + $gate_density * $gate_area)}]
        set thermal [expr {$e_const * sqrt($s_v * $c_total * $c_total / (8.0 * $tau)) / $q}]
        set flicker [expr {$e_const * sqrt($k_f * $c_total * $c_total / 2.0) / $q}]
        set parallel [expr {$e_const * sqrt($s_i * $tau / 8.0) / $q}]
        set total [expr {sqrt($thermal ** 2 + $flicker ** 2 + $parallel ** 2)}]
        lappend table [list $length $cg [expr {$width * 1e6}] $weak $thermal $flicker $parallel $total]
        if {$weak && ($best eq "" || $total < [lindex $best 7])} {
            set best [list $length $cg [expr {$width * 1e6}] $weak $thermal $flicker $parallel $total]
        }
    }
    if {$best eq ""} {
        puts "L = $length um: no gate capacitance below $c_det F keeps I < 0.1 I_S"
        continue
    }
    lappend summary $best
    lassign $best length cg width weak thermal flicker parallel total
    puts [format "  best: Cg = %.2f pF, W = %.0f um, ENC %.0f e- (thermal %.0f, flicker %.0f, parallel %.0f)" \
        [expr {$cg * 1e12}] $width $total $thermal $flicker $parallel]
}

if {[llength $summary] == 0} {
    puts stderr "enc_sweep: no length gives a weak-inversion optimum"
    exit 1
}

# pick the length with the lowest ENC
set choice [lindex [lsort -real -index 7 $summary] 0]
lassign $choice length cg width weak thermal flicker parallel total
puts [format "chosen: L = %.2f um, W = %.0f um, Cg = %.2f pF, ENC = %.0f e- at %.2f us" \
    $length $width [expr {$cg * 1e12}] $total [expr {$tau * 1e6}]]
puts [format "nearest whole fingers: %d of %.0f um" [expr {round($width / $w_char)}] $w_char]

# write the sweep for the plot
set data [file join $out enc_sweep.dat]
set handle [open $data w]
puts $handle "# L_um Cg_pF W_um weak thermal flicker parallel total"
set previous ""
foreach row $table {
    if {$previous ne "" && [lindex $row 0] != $previous} { puts $handle "\n" }
    set previous [lindex $row 0]
    puts $handle [format "%.2f %.4f %.1f %d %.1f %.1f %.1f %.1f" [lindex $row 0] [expr {[lindex $row 1] * 1e12}] \
        [lindex $row 2] [lindex $row 3] {*}[lrange $row 4 7]]
}
close $handle

if {$plot ne ""} {
    set script [file join $out enc_sweep.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 720,440 font ',10'"
    puts $handle "set output '$plot'"
    puts $handle "set logscale x"
    puts $handle "set xlabel 'M1 gate capacitance Cg (pF)'"
    puts $handle "set ylabel 'ENC (electrons rms)'"
    puts $handle "set yrange \[0:4000\]"
    puts $handle "set key top left"
    puts $handle [format "set title 'M1 sizing, %.0f uA, %.0f pF, CR-RC %.2f us, tt (weak-inversion equations; dashed where I > 0.1 I_S)'" \
        [expr {$current * 1e6}] [expr {$c_det * 1e12}] [expr {$tau * 1e6}]]
    set plots {}
    set block 0
    foreach length $lengths {
        lappend plots "'$data' index $block using 2:(\$4 > 0.5 ? \$8 : 1/0) with lines lw 2 lc $block title 'L = $length um'"
        lappend plots "'$data' index $block using 2:(\$4 > 0.5 ? 1/0 : \$8) with lines dt 2 lc $block notitle"
        incr block
    }
    puts $handle "plot [join $plots {, }]"
    close $handle
    if {[catch {exec gnuplot $script} message]} {
        puts stderr "enc_sweep: gnuplot failed: $message"
        exit 1
    }
    puts "plot: $plot"
}
