# ----------------------------------------------------------------------------
# netlist_reduce.test : tests of the extracted netlist reduction
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts netlist_reduce.tcl]
set cases [file join $root tests cases netlist_reduce]

proc reduced {file {threshold 1e-15}} {
    set handle [open [file join $::cases $file] r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    netlist_reduce::reduce $lines $threshold
}

proc device_lines {result} {
    lsearch -all -inline -regexp [lindex $result 0] {^X}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test fingers_merge {three fingers, one mirrored, become one device of m=3} -body {
    lindex [device_lines [reduced fingers.spice]] 0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 ad=1 as=2 pd=4 ps=6 m=3}

test wider_kept {a device of another width is not merged} -body {
    lindex [device_lines [reduced fingers.spice]] 1
} -result {X3 a g b vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 ad=1 as=2 pd=4 ps=6}

test resistors_merge {two resistors across the same nets become m=2} -body {
    lindex [device_lines [reduced fingers.spice]] 2
} -result {X4 a b vss sky130_fd_pr__res_high_po l=501.2 w=0.7 m=2}

test diodes_keep_polarity {diodes merge but keep anode and cathode in place} -body {
    device_lines [reduced diodes.spice]
} -result {{X0 vss code4 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 m=2} {X2 vss line sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8}}

test capacitors_threshold {0.5 fF is dropped, 2 and 1.5 fF are kept} -body {
    set result [reduced fingers.spice]
    list [lsearch -all -inline -regexp [lindex $result 0] {^C}] \
        [format %.3g [lindex $result 1]] [format %.3g [lindex $result 2]]
} -result {{{C1 a vss 2e-15} {C2 g vss 1.5f}} 3.5e-15 5e-16}

test threshold_moves {a threshold of 1.8 fF drops the 1.5 fF capacitor too} -body {
    llength [lsearch -all -regexp [lindex [reduced fingers.spice 1.8e-15] 0] {^C}]
} -result 1

test values {suffixes and plain numbers read alike} -body {
    lmap text {2.5f 3e-15 1meg 4p} { format %.3g [netlist_reduce::value $text] }
} -result {2.5e-15 3e-15 1e+06 4e-12}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
test garbled_value {a value with an unknown suffix fails} -body {
    reduced bad_value.spice
} -returnCodes error -match glob -result {unparsed value*}

test continuation {a continued device line fails rather than being half read} -body {
    reduced continued.spice
} -returnCodes error -match glob -result {continuation lines are not read*}

test open_subcircuit {a subcircuit without .ends fails} -body {
    reduced open_subckt.spice
} -returnCodes error -result {subcircuit without .ends}

test missing_file {a missing input fails} -body {
    netlist_reduce::main [list [file join $cases no_such.spice] [file join [temporaryDirectory] out.spice]]
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
