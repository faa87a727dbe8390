#!/usr/bin/env tclsh
# Tests of the finger merge of extracted leaves

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]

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

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-6 * abs($expected)}]
}

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc param {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return [merge::number $value]
}

# merge a known netlist
set handle [open [file join $cases fingers.spice]]
set merged [merge::netlist [read $handle]]
close $handle
set three [device $merged X0]
check "three fingers become one device" [expr {[merge::count $merged] == 3}]
check "drain is the net that most fingers give" [string match "X0 a g VSS VSS *" $three]
check "widths add up (6 um)" [near [param $three w] 6e-6]
check "finger count is three" [expr {[param $three ng] == 3}]
check "areas add up by net, a turned finger's too (6 um2 on VSS, 3 um2 on a)" \
    [expr {[near [param $three as] 6e-12] && [near [param $three ad] 3e-12]}]
check "perimeters add up by net (18 um on VSS)" [near [param $three ps] 18e-6]
check "another length stays its own device" [string match "X4 b g VSS VSS *" [device $merged X4]]
check "the PMOS stays as it is" [near [param [device $merged X3] w] 1e-6]
check "capacitors are kept" [string match "C0 a b 1.5f" [device $merged C0]]
check "scale suffixes read (2.5meg, 3m)" [expr {[near [merge::number 2.5meg] 2.5e6] && [near [merge::number 3m] 3e-3]}]

# garbled input must fail
check "an unreadable parameter fails" [catch {merge::netlist ".subckt a x\nX0 a g s b sg13_lv_nmos w=two l=1u\n.ends\n"}]
check "a MOS without w fails" [catch {merge::netlist ".subckt a x\nX0 a g s b sg13_lv_nmos l=1u\n.ends\n"}]
check "a missing .ends fails" [catch {merge::netlist ".subckt a x\nX0 a g s b sg13_lv_nmos w=1u l=1u\n"}]

puts "$checks checks, $failures failed"
exit [expr {$failures > 0}]
