# ----------------------------------------------------------------------------
# model_bench.test : tests of the model parameter bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases model_bench]

proc case {name} {
    fileutil::cat [file join $::cases $name]
}

proc case_path {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
test figures_last_wins {the echo after a meas line gives the figure} -body {
    set figures [model_bench::figures [case block.log]]
    list [dict get $figures a1_10k] [dict get $figures cin]
} -result {14.9259 8.95465E-12}

test figures_garbled {a value that is not a number fails} -body {
    model_bench::figures [case garbled.log]
} -returnCodes error -result {figure rout1 is not a number: 29922.9x}

test figures_empty {an empty value is no figure, and require finds it missing} -body {
    model_bench::require [model_bench::figures [case empty_value.log]] \
        {inota_1k inota_100k} "the OTA bench"
} -returnCodes error -result {the OTA bench printed no inota_1k}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
# 10 nV white with a 2 kHz corner: 24.49 nV at 1 kHz, 10.10 nV at 100 kHz
test noise_fit_known {white level and corner come back} -body {
    set enw 10e-9
    set fcorner 2e3
    set low [expr {$enw * sqrt(1 + $fcorner / 1e3)}]
    set high [expr {$enw * sqrt(1 + $fcorner / 1e5)}]
    lassign [model_bench::noise_fit $low 1e3 $high 1e5] white corner
    list [format %.4g $white] [format %.4g $corner]
} -result {1e-08 2000}

test noise_fit_flat {a flat spectrum has no corner} -body {
    model_bench::noise_fit 5e-9 1e3 5e-9 1e5
} -result {5e-9 0.0}

test noise_fit_swapped {frequencies given high first fail} -body {
    model_bench::noise_fit 5e-9 1e5 9e-9 1e3
} -returnCodes error -result {noise fit needs positive spots at rising frequencies}

test noise_fit_steep {a fall faster than 1/f fails} -body {
    model_bench::noise_fit 100e-9 1e3 1e-9 1e5
} -returnCodes error -match glob -result {*fall faster than 1/f}

# 0.5 V saturation, gain 7, over +-300 mV
test saturation_known {the saturation voltage comes back from a curve} -body {
    format %.4f [model_bench::saturation_fit 7 [model_bench::read_curve [case_path curve_known.data]]]
} -result 0.5000

test saturation_wide {a curve that saturates at 1 V gives 1 V} -body {
    format %.4f [model_bench::saturation_fit 7 [model_bench::read_curve [case_path curve_wide.data]]]
} -result 1.0000

test saturation_none {a curve that does not compress fails} -body {
    model_bench::saturation_fit 7 [model_bench::read_curve [case_path curve_linear.data]]
} -returnCodes error -result {the transfer does not compress within the fit's range}

test curve_missing {a missing curve fails} -body {
    model_bench::read_curve [case_path nothing.data]
} -returnCodes error -match glob -result {no transfer curve *nothing.data}

test curve_garbled {a value that is not a number fails} -body {
    model_bench::read_curve [case_path curve_garbled.data]
} -returnCodes error -match glob -result {line 22 of *curve_garbled.data cannot be parsed}

test curve_falling {an input that does not rise fails} -body {
    model_bench::read_curve [case_path curve_falling.data]
} -returnCodes error -match glob -result {the input does not rise at line 3 of *}

test window_known {the half width of a window of +38 and -36 mV} -body {
    format %.4f [model_bench::window 38.0 -36.0]
} -result 0.0370

test window_swapped {trip points given the wrong way round fail} -body {
    model_bench::window -36.0 38.0
} -returnCodes error -result {trip points -36.0 and 38.0 mV do not bracket zero}

test unfiltered_known {one pole at its corner takes 3 dB} -body {
    format %.4f [model_bench::unfiltered 1.0 300 300]
} -result 1.4142

test gate_share_known {a 3-4-5 triangle} -body {
    format %.4f [model_bench::gate_share 5.0 {3.0}]
} -result 4.0000

test gate_share_two {two parts come off} -body {
    format %.4f [model_bench::gate_share 13.0 {3.0 4.0}]
} -result 12.0000

test gate_share_excess {parts above the total fail} -body {
    model_bench::gate_share 5.0 {4.0 4.0}
} -returnCodes error -match glob -result {noise parts*exceed the total 5.0}

# 10 fA on 100 pF at 1 kHz: 15.9 nV
test on_capacitance_known {current noise on a capacitance} -body {
    format %.4g [model_bench::on_capacitance 10e-15 1e3 100e-12]
} -result 1.592e-08

test weaker_both_orders {the smaller limit either way round} -body {
    list [model_bench::weaker 2e-6 3e-6] [model_bench::weaker 3e-6 2e-6]
} -result {2e-6 2e-6}

test weaker_negative {a limit of the wrong sign fails} -body {
    model_bench::weaker 2e-6 -1e-6
} -returnCodes error -match glob -result {current limits*}

test gain_error_both_orders {absolute difference either way round} -body {
    list [format %.3f [model_bench::gain_error 39.45 39.37]] \
        [format %.3f [model_bench::gain_error 39.37 39.45]]
} -result {0.080 0.080}

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
test deck_order {title first, then header and cells, parameters after defaults} -body {
    set text [model_bench::deck "title line\n.param vg0 = 0.6\n.include \$ROOT/spice/x.sp\n.control\nop\n.endc\n.end" \
        /h.spice /c.spice /project [dict create vg0 0.42]]
    split $text \n
} -result {{title line} {.include "/h.spice"} {.include "/c.spice"} {.param vg0 = 0.6} {.include /project/spice/x.sp} {.param vg0 = 0.42} .control op .endc .end}

test deck_no_end {a deck without control block or end line fails} -body {
    model_bench::deck "title line\nr1 a 0 1k" /h.spice /c.spice /project
} -returnCodes error -result {deck has neither a control block nor an end line}

test simulate_error {an ngspice error voids the deck} -setup {
    set folder [makeDirectory simulate_error]
} -body {
    model_bench::simulate broken "broken deck\nv1 a 0 1\n.control\nop\nsetplot nosuchplot\n.endc\n.end\n" $folder
} -cleanup {
    removeDirectory simulate_error
} -returnCodes error -match glob -result {ngspice on broken: Error*}

test simulate_known {a deck's echo comes back as a figure} -setup {
    set folder [makeDirectory simulate_known]
} -body {
    set figures [model_bench::simulate divider \
        "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\necho \"out = \$&out\"\n.endc\n.end\n" $folder]
    dict get $figures out
} -cleanup {
    removeDirectory simulate_known
} -result 0.75

test missing_figure {a block figure that is missing stops the parameters} -body {
    model_bench::parameters {ibase 4e-6 istep 0.75e-6 vref_drop 1.2} {} {} {} {} {}
} -returnCodes error -result {the DAC bench printed no cdac}

cleanupTests
