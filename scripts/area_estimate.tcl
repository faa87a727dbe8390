#!/usr/bin/env tclsh
# Channel area estimate

# usage: tclsh scripts/area_estimate.tcl CORE_AREA_UM2 SEQUENCER_AREA_UM2
# Each undrawn block's device footprint is scaled by the drawn core's ratio of
# layout area to its own device footprint.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 2 || ![string is double -strict [lindex $argv 0]] \
        || ![string is double -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh scripts/area_estimate.tcl CORE_AREA_UM2 SEQUENCER_AREA_UM2"
    exit 2
}
lassign $argv core_area sequencer_area

# Sum a netlist's device footprints in um2
# A MOS finger takes its width plus 1 um by its length plus 0.8 um of contacted
# diffusion; a resistor its length by its width plus 0.8 um of spacing, and 20 um2
# of heads; a MIM capacitor its plate plus 1.2 um of margin each way.
proc footprint {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set total 0.0
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set sizes {}
        foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $line] {
            dict set sizes $key $value
        }
        set w [expr {[dict exists $sizes w] ? double([dict get $sizes w]) : 0.0}]
        set l [expr {[dict exists $sizes l] ? double([dict get $sizes l]) : 0.0}]
        if {[regexp {\msg13_lv_(n|p)mos\M} $line]} {
            set fingers [expr {[dict exists $sizes ng] ? [dict get $sizes ng] : 1}]
            set total [expr {$total + ($w / $fingers + 1.0) * $fingers * ($l + 0.8)}]
        } elseif {[regexp {\m(rhigh|rppd|rsil)\M} $line]} {
            set total [expr {$total + $l * ($w + 0.8) + 20.0}]
        } elseif {[regexp {\mcap_cmim\M} $line]} {
            set total [expr {$total + ($w + 1.2) * ($l + 1.2)}]
        }
    }
    return $total
}

set core [footprint [file join $root circuits csa_core.spice]]
if {$core <= 0} { puts stderr "area estimate: no devices in csa_core.spice"; exit 1 }
set ratio [expr {$core_area / $core}]
puts [format "csa_core: device footprint %.0f um2, drawn %.0f um2, ratio %.2f" $core $core_area $ratio]

set others 0.0
foreach block {bias_filter bias_ref disc inject reset_bias shaper} {
    set area [footprint [file join $root circuits $block.spice]]
    puts [format "%s: device footprint %.0f um2, estimated %.0f um2" $block $area [expr {$area * $ratio}]]
    set others [expr {$others + $area}]
}
set estimate [expr {$others * $ratio}]
puts [format "undrawn blocks: device footprint %.0f um2, estimated %.0f um2" $others $estimate]
puts [format "sequencer core: %.0f um2" $sequencer_area]
puts [format "channel_area_um2 = %.0f" [expr {$core_area + $estimate + $sequencer_area}]]
