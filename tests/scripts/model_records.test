# ----------------------------------------------------------------------------
# model_records.test : tests of the model record readings
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model_records.tcl]
set cases [file join $root tests cases model_records]

proc case {name} {
    fileutil::cat [file join $::cases $name]
}

proc waves {name} {
    logic_bench::read_waves [file join $::cases $name] $logic_bench::vectors
}

# ----------------------------------------------------------------------------
# Corner supply
# ----------------------------------------------------------------------------
test corner_vdd_known {supply from the corner's name} -body {
    list [model_records::corner_vdd tt_1v80_27] [model_records::corner_vdd ss_1v62_m20]
} -result {1.80 1.62}

test corner_vdd_unknown {a name without a supply fails} -body {
    model_records::corner_vdd nokit_typical
} -returnCodes error -result {corner nokit_typical names no supply}

# ----------------------------------------------------------------------------
# Fourier listing
# ----------------------------------------------------------------------------
test fourier_known {THD and fundamental of a listing} -body {
    set result [model_records::fourier [case fourier.log]]
    list [dict get $result thd_pct] [dict get $result frequency] [dict get $result magnitude]
} -result {11.8868 10000 2.06747}

test fourier_garbled {an unparsed THD fails} -body {
    model_records::fourier [case fourier_garbled.log]
} -returnCodes error -result {unparsed fourier value: 11.88x68}

test fourier_no_fundamental {a listing without its first harmonic fails} -body {
    model_records::fourier [case fourier_no_fundamental.log]
} -returnCodes error -result {fourier listing has no fundamental}

test fourier_missing {a log without a listing fails} -body {
    model_records::fourier "No. of Data Rows : 10008"
} -returnCodes error -result {no fourier listing}

# ----------------------------------------------------------------------------
# Sensors and calibration
# ----------------------------------------------------------------------------
test sensor_values_ends {the range ends are kept and spaced in log} -body {
    set values [model_records::sensor_values 3 10e3 40e3]
    lmap value $values { format %.1f $value }
} -result {10000.0 20000.0 40000.0}

test sensor_values_swapped {a range given high first fails} -body {
    model_records::sensor_values 5 62.5e3 9.2e3
} -returnCodes error -match glob -result {sensor range*is not a range}

test calibrated_known {code 11 and the sense voltage at the end} -body {
    model_records::calibrated [waves waves_done.data]
} -result {11 0.2461}

test calibrated_not_done {a run that ends before done fails} -body {
    model_records::calibrated [waves waves_not_done.data]
} -returnCodes error -result {done has not risen by the end of the run}

test search_deck_card {the model line becomes the corner's card} -body {
    set text [model_records::search_deck \
        "title\n.param vdd = 1.8\n.param rsensor = 20k\n.param voff = 0\n.param shock = 0\n.param tstop = 90u\n.model cacmar_model cacmar_model voff = {voff}\n.end" \
        /project 33e3 1.62 /cards/tt.sp]
    lrange [split $text \n] 1 end-1
} -result {{.param vdd = 1.62} {.param rsensor = 33e3} {.param voff = 0} {.param shock = 0.0} {.param tstop = 9e-5} {.include "/cards/tt.sp"}}

test search_deck_no_model {a deck without the model line fails} -body {
    model_records::search_deck \
        "title\n.param vdd = 1.8\n.param rsensor = 20k\n.param voff = 0\n.param shock = 0\n.param tstop = 90u\n.end" \
        /project 33e3 1.62 /cards/tt.sp
} -returnCodes error -result {the search deck has no model line}

cleanupTests
