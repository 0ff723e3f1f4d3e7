# ----------------------------------------------------------------------------
# antenna_check.test : tests of the antenna check's log reading
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts antenna_check.tcl]
set cases [file join $root tests cases antenna_check]

proc case {name} {
    antenna_check::read_file [file join $::cases $name]
}

proc parsed {name} {
    antenna_check::parse [case $name]
}

proc field {violations key} {
    lmap record $violations { dict get $record $key }
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# violations.log is Magic's log of the DAC array as first drawn, without code
# diodes: five violations in the full pass, and nine in the pass without
# metal3, where every row's piece of a code line is checked.

test violation_count {the array without diodes has 14 violations} -body {
    llength [parsed violations.log]
} -result 14

test violations_by_pass {5 in the full pass, 9 once metal3 is taken away} -body {
    set passes [field [parsed violations.log] pass]
    list [llength [lsearch -all $passes full]] [llength [lsearch -all $passes metal2]] \
        [llength [lsearch -all $passes metal1]] [llength [lsearch -all $passes locali]]
} -result {5 9 0 0}

test first_violation {plane, ratio, limit and both rects of the first record} -body {
    set record [lindex [parsed violations.log] 0]
    list [dict get $record plane] [dict get $record ratio] [dict get $record limit] \
        [dict get $record gate] [dict get $record antenna]
} -result {metal2 892.929 400 {12545 12880 12575 13080} {12534 14944 12586 14950}}

test metal3_violation {the one metal3 record is on the code0 strap} -body {
    set records [parsed violations.log]
    set index [lsearch -exact [field $records plane] metal3]
    set record [lindex $records $index]
    list $index [dict get $record ratio] [dict get $record antenna]
} -result {4 580.399 {-2470 8100 -2410 8107}}

test clean_log {the array with its diodes has no violations} -body {
    parsed clean.log
} -result {}

test gate_nets {gates by corner, resistors left out, 5 nm units} -body {
    lassign [antenna_check::gate_nets [case nets.ext]] gates unit
    list [dict size $gates] [dict get $gates {19745 12880}] [dict get $gates {12545 12880}] $unit
} -result {4 code0 code1 0.005}

test net_of {a reported gate rect is named by the gate inside it} -body {
    lassign [antenna_check::gate_nets [case nets.ext]] gates
    list [antenna_check::net_of $gates {19745 12880 19775 13080}] \
        [antenna_check::net_of $gates {19745 6160 19775 6360}] \
        [antenna_check::net_of $gates {0 0 10 10}]
} -result {code0 code2 unknown}

test report {one line for each violation and a count} -body {
    lassign [antenna_check::gate_nets [case nets.ext]] gates unit
    set lines [antenna_check::report dac_array [parsed violations.log] $gates $unit]
    list [llength $lines] [lindex $lines 3] [lindex $lines end]
} -result {15 {antenna_check: dac_array pass full plane metal2 ratio 889.1 limit 400 net code0 gate (98.725, 64.400)} {antenna_check: dac_array 14 violations}}

test clean_report {a clean cell reports only its count} -body {
    lassign [antenna_check::gate_nets [case nets.ext]] gates unit
    antenna_check::report input_stage {} $gates $unit
} -result {{antenna_check: input_stage 0 violations}}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
test truncated {a log cut off inside a check fails} -body {
    parsed truncated.log
} -returnCodes error -result {log ends inside pass metal2}

test garbled_ratio {a ratio line without its limit fails} -body {
    parsed garbled_ratio.log
} -returnCodes error -match glob -result {line * unread ratio in pass full: Effective antenna ratio 448.6}

test unread_line {an unknown line inside a check fails} -body {
    parsed unread_line.log
} -returnCodes error -match glob -result {line * unread line in pass metal1: Error: node*}

test no_check {a pass whose check printed nothing fails} -body {
    parsed no_check.log
} -returnCodes error -match glob -result {line * pass full has no antenna check output}

test missing_pass {a log without its last pass fails} -body {
    parsed missing_pass.log
} -returnCodes error -result {passes found: full, metal2, metal1; expected: full, metal2, metal1, locali}

test no_devices {a pass that extracted nothing fails} -body {
    parsed no_devices.log
} -returnCodes error -match glob -result {line * pass full extracted no devices}

test no_cell {Magic's own error is passed on} -body {
    parsed no_cell.log
} -returnCodes error -result {magic: build/layout/dac_array.gds holds no cell no_such_cell}

test empty_log {an empty log fails} -body {
    antenna_check::parse ""
} -returnCodes error -result {passes found: ; expected: full, metal2, metal1, locali}

test no_scale {an extract file without its scale line fails} -body {
    antenna_check::gate_nets [join [lrange [split [case nets.ext] \n] 5 end] \n]
} -returnCodes error -result {extract file has no scale line}

test no_transistors {an extract file without transistors fails} -body {
    antenna_check::gate_nets [join [lrange [split [case nets.ext] \n] 0 4] \n]
} -returnCodes error -result {extract file has no transistors}

test missing_gds {a missing GDS fails before Magic runs} -body {
    antenna_check::run [file join $cases no_such.gds] dac_array [file join [temporaryDirectory] antenna]
} -returnCodes error -match glob -result {no GDS *no_such.gds}

test usage {a wrong argument count fails} -body {
    antenna_check::main {only.gds}
} -returnCodes error -result {usage: antenna_check.tcl CELL.gds CELL FOLDER}

cleanupTests
