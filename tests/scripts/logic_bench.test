# ----------------------------------------------------------------------------
# logic_bench.test : tests of the search logic bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts logic_bench.tcl]
set cases [file join $root tests cases logic_bench]

proc case {name} {
    file join $::cases $name
}

# The waveform files hold a search of one clock cycle for each trial and two
# for the settling, so that they stay short.
proc short_search {} {
    set logic_bench::trial_cycles 1
    set logic_bench::settle_cycles 2
}

proc full_search {} {
    set logic_bench::trial_cycles 3
    set logic_bench::settle_cycles 64
}

proc check {name {rsensor 20e3} {voff 0.0} {shock 0.0}} {
    set waves [logic_bench::read_waves [case $name] $logic_bench::vectors]
    logic_bench::check_run $waves $rsensor $voff $shock
}

# ----------------------------------------------------------------------------
# Expected search
# ----------------------------------------------------------------------------
# 20 kOhm: 12.25 uA gives 245 mV and 13 uA gives 260 mV
test code_known {the code below the target for 20 kOhm} -body {
    logic_bench::expected_code 20e3 0.0
} -result 11

test code_offset {an offset of 20 mV lets the next code pass} -body {
    list [logic_bench::expected_code 20e3 0.0] [logic_bench::expected_code 20e3 0.02]
} -result {11 12}

test code_ends {a sensor beyond either end of the range} -body {
    list [logic_bench::expected_code 100e3 0.0] [logic_bench::expected_code 5e3 0.0]
} -result {0 31}

test trials_known {trial codes and decisions for 20 kOhm} -body {
    set found {}
    foreach trial [logic_bench::trials 20e3 0.0] {
        lappend found [dict get $trial trial] [dict get $trial decision]
    }
    set found
} -result {16 1 8 0 12 1 10 0 11 0}

test trials_agree {the search ends on the expected code for every case} -body {
    set wrong {}
    foreach case [logic_bench::cases] {
        lassign $case rsensor voff
        set code [dict get [lindex [logic_bench::trials $rsensor $voff] end] code]
        if {$code != [logic_bench::expected_code $rsensor $voff]} {
            lappend wrong $rsensor $voff
        }
    }
    set wrong
} -result {}

test cases_reach_every_code {forty-four runs reach the 32 codes} -body {
    set codes {}
    foreach case [logic_bench::cases] {
        lassign $case rsensor voff
        lappend codes [logic_bench::expected_code $rsensor $voff]
    }
    list [llength $codes] [llength [lsort -unique $codes]]
} -result {44 32}

test cases_offset_decides {each offset run ends one code above its pair} -body {
    set found {}
    foreach {high low} [lrange [logic_bench::cases] 32 39] {
        lassign $high rsensor_high voff_high
        lassign $low rsensor_low voff_low
        lappend found [expr {[logic_bench::expected_code $rsensor_high $voff_high]
            - [logic_bench::expected_code $rsensor_low $voff_low]}]
    }
    set found
} -result {1 1 1 1}

test cases_shocks {shocks both ways at codes 11 and 3, the others none} -body {
    set found {}
    foreach case [logic_bench::cases] {
        lassign $case rsensor voff shock
        if {$shock != 0} {
            lappend found [logic_bench::expected_code $rsensor $voff] [expr {$shock * 1e3}]
        }
    }
    set found
} -result {11 50.0 11 -50.0 3 50.0 3 -50.0}

test schedule_full {edges of the sequence in rtl/search.sv} -body {
    set plan [logic_bench::schedule]
    list [dict get $plan code_edges] [dict get $plan fast] [dict get $plan done_edge]
} -result {{1 4 7 10 13 16} {1 fall 16 rise 80 fall} 80}

test schedule_hold {hold rises with the end of the trials and stays} -body {
    dict get [logic_bench::schedule] hold
} -result {16 rise}

test smallest_margin_both_orders {the smallest margin either way round} -body {
    set first [list [dict create margin 0.003] [dict create margin 0.008]]
    list [logic_bench::smallest_margin $first] \
        [logic_bench::smallest_margin [lreverse $first]]
} -result {0.003 0.003}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
test crossings_known {clock edges with their directions} -body {
    set waves [logic_bench::read_waves [case known.data] {clk}]
    set found {}
    foreach crossing [lrange [logic_bench::crossings $waves clk 0.9] 0 2] {
        lassign $crossing time direction
        lappend found [format %.3g $time] $direction
    }
    set found
} -result {2.5e-07 rise 7.5e-07 fall 1.25e-06 rise}

test edges_after_release {edges are counted from the release of rst_n} -body {
    set waves [logic_bench::read_waves [case known.data] $logic_bench::vectors]
    lassign [logic_bench::clock_edges $waves] release edges
    list [format %.3g $release] [llength $edges] [format %.3g [lindex $edges 0]]
} -result {7.5e-07 10 1.25e-06}

test edge_of_lag {a transition belongs to an edge only within the lag limit} -body {
    set edges {1e-6 2e-6 3e-6}
    list [logic_bench::edge_of 2.001e-6 $edges] [logic_bench::edge_of 2.5e-6 $edges] \
        [logic_bench::edge_of 0.5e-6 $edges]
} -result {2 0 0}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
test run_known {a correct search passes every check} -setup short_search -body {
    set result [check known.data]
    list [dict get $result failures] [dict get $result code] \
        [format %.1f [expr {[dict get $result margin] * 1e3}]]
} -cleanup full_search -result {{} 11 5.0}

test margin_first {the smallest margin is found at the first decision} -setup short_search -body {
    format %.1f [expr {[dict get [check margin_first.data] margin] * 1e3}]
} -cleanup full_search -result 3.0

test margin_last {the smallest margin is found at the last decision} -setup short_search -body {
    format %.1f [expr {[dict get [check margin_last.data] margin] * 1e3}]
} -cleanup full_search -result 3.0

test run_fast_early {fast falling a cycle early is found} -setup short_search -body {
    dict get [check fast_early.data] failures
} -cleanup full_search -result {{fast changes at edges {1 fall 6 rise 7 fall}, expected {1 fall 6 rise 8 fall}}}

test run_done_late {done rising a cycle late is found} -setup short_search -body {
    dict get [check done_late.data] failures
} -cleanup full_search -result {{done rises at edge {9}, expected 8}}

test run_wrong_code {a bit dropped after the last trial is found} -setup short_search -body {
    dict get [check wrong_code.data] failures
} -cleanup full_search -result {{code after edge 6 is 01010, expected 01011} {final code 10, expected 11}}

test run_other_sensor {the same search for another sensor fails its steps} -setup short_search -body {
    llength [dict get [check known.data 30e3] failures]
} -cleanup full_search -result 8

test run_hold_late {hold rising a cycle late is found} -setup short_search -body {
    dict get [check hold_late.data] failures
} -cleanup full_search -result {{hold changes at edges {7 rise}, expected {6 rise}}}

# ----------------------------------------------------------------------------
# Overload sequences
# ----------------------------------------------------------------------------
# The detector is high from 9.75 to 11.75 us. Edge 12 sees the level of
# edge 10 and raises fast, which falls two edges later in the short search.
test recoveries_known {the sequence expected from the detector's level} -setup short_search -body {
    set waves [logic_bench::read_waves [case overload_sequence.data] $logic_bench::vectors]
    lassign [logic_bench::clock_edges $waves] release edges
    logic_bench::recoveries $waves $edges 8
} -cleanup full_search -result {12 rise 14 fall}

test run_overload_sequence {a shock answered by an overload sequence passes} -setup short_search -body {
    set result [check overload_sequence.data 20e3 0.0 0.05]
    list [dict get $result failures] [dict get $result sequences]
} -cleanup full_search -result {{} 1}

test run_overload_ignored {a search that ignores the detector is found} -setup short_search -body {
    dict get [check overload_ignored.data 20e3 0.0 0.05] failures
} -cleanup full_search -result {{fast changes at edges {1 fall 6 rise 8 fall}, expected {1 fall 6 rise 8 fall 12 rise 14 fall}}}

test run_overload_masked {the detector is ignored during the trials} -setup short_search -body {
    set result [check overload_masked.data]
    list [dict get $result failures] [dict get $result sequences]
} -cleanup full_search -result {{} 0}

test run_shock_unanswered {a shock that never trips the detector is found} -setup short_search -body {
    dict get [check known.data 20e3 0.0 -0.05] failures
} -cleanup full_search -result {{no overload sequence after a shock of -50 mV}}

test run_sequence_without_shock {a sequence in a run without a shock is found} -setup short_search -body {
    dict get [check overload_sequence.data] failures
} -cleanup full_search -result {{an overload sequence from edge 12 without a shock}}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
test missing_file {a missing waveform file fails} -body {
    logic_bench::read_waves [case nothing.data] $logic_bench::vectors
} -returnCodes error -match glob -result {no waveform file *nothing.data}

test garbled_line {a value that is not a number fails} -body {
    logic_bench::read_waves [case garbled.data] $logic_bench::vectors
} -returnCodes error -match glob -result {line 10 of *garbled.data cannot be parsed}

test missing_vector {a vector left out of the file fails} -body {
    logic_bench::read_waves [case no_sense.data] $logic_bench::vectors
} -returnCodes error -match glob -result {*no_sense.data has no vector sense}

test short_run {a run that stops before the sequence ends fails} -setup short_search -body {
    check short.data
} -cleanup full_search -returnCodes error \
    -result {the run ends 7 clock edges after reset, short of 10}

test full_schedule_on_short_file {the full sequence needs more edges than a short file holds} -body {
    check known.data
} -returnCodes error -result {the run ends 10 clock edges after reset, short of 82}

# ----------------------------------------------------------------------------
# Reset test and deck
# ----------------------------------------------------------------------------
test reset_complete {the count of a finished reset test} -body {
    logic_bench::reset_figure [fileutil::cat [case reset_complete.log]] 0
} -result 0

test reset_fatal {a reset test that stops before its end fails} -body {
    logic_bench::reset_figure [fileutil::cat [case reset_fatal.log]] 1
} -returnCodes error -result {the reset test did not complete}

test reset_status {a finished reset test with a failing exit status fails} -body {
    logic_bench::reset_figure [fileutil::cat [case reset_complete.log]] 1
} -returnCodes error -result {the reset test did not complete}

test reset_missing {a project without the reset test fails} -setup {
    set folder [makeDirectory reset_missing]
} -body {
    logic_bench::reset_test $folder $folder
} -cleanup {
    removeDirectory reset_missing
} -returnCodes error -match glob -result {no reset test *search_reset.sv}

set template "title\n.param rsensor = 20k\n.param voff    = 0\n.param shock   = 0\n.param tstop   = 90u\npre_osdi \$ROOT/m.osdi\n"

test deck_parameters {the run's sensor and offset replace the defaults} -body {
    split [string trim [logic_bench::deck $template /project 9049.8 -0.002]] \n
} -result {title {.param rsensor = 9049.8} {.param voff = -0.002} {.param shock = 0.0} {.param tstop = 9e-5} {pre_osdi /project/m.osdi}}

test deck_shock {a run with a shock lasts longer} -body {
    lrange [split [string trim [logic_bench::deck $template /project 9049.8 0.0 -0.05]] \n] 3 4
} -result {{.param shock = -0.05} {.param tstop = 0.00024}}

test deck_no_default {a deck without a default offset fails} -body {
    logic_bench::deck "title\n.param rsensor = 20k\n" /project 9049.8 0.0
} -returnCodes error -result {the deck sets no default voff}

test log_errors_found {ngspice errors are found, its start-up warning is not} -body {
    logic_bench::log_errors "Instance: asearch   Message: WARNING: output scheduled with impossible delay\nError: Library /x/cacmar.osdi couldn't be loaded!\ndoAnalyses: TRAN:  Timestep too small"
} -result {{Error: Library /x/cacmar.osdi couldn't be loaded!} {doAnalyses: TRAN:  Timestep too small}}

cleanupTests
