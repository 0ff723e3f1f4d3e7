# ----------------------------------------------------------------------------
# flow_report.test : tests of the stock flow's report reading
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts flow_report.tcl]
set cases [file join $root tests cases flow_report]

proc case {name} {
    file join $::cases $name
}

proc slacks {file delay} {
    set lines [flow_report::read_lines [case $file]]
    flow_report::path_slacks [flow_report::section $lines "finish report_checks -path_delay $delay"]
}

proc worst {file delay} {
    flow_report::worst [slacks $file $delay] {slow fast}
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
test known_figures {a clean run of the search gives its three figures} -body {
    flow_report::figures [case known] [case known]
} -result {violations 0 setup_slack 797.49 hold_slack 0.28}

test known_paths {each path group gives its slack with its corner} -body {
    list [slacks known/6_finish.rpt min] [slacks known/6_finish.rpt max]
} -result {{{fast 0.67} {fast 0.28}} {{slow 798.73} {slow 797.49}}}

test drc_count {each violation type line counts once} -body {
    flow_report::drc_count [case drc_three.rpt]
} -result 3

test antenna_count {a net counts once, and only where a ratio is violated} -body {
    flow_report::antenna_count [case antenna_two.log]
} -result 2

test derates_met {the final constraints carry the 5% derates} -body {
    flow_report::check_derates [flow_report::read_lines [case known/6_final.sdc]] 0.95 1.05
} -result {}

# ----------------------------------------------------------------------------
# Worst of the corners
# ----------------------------------------------------------------------------
test hold_worst_first {the worst hold slack is found listed first} -body {
    worst slacks_ascending.rpt min
} -result 0.30

test hold_worst_last {the worst hold slack is found listed last} -body {
    worst slacks_descending.rpt min
} -result 0.30

test setup_worst_first {the worst setup slack is found listed first} -body {
    worst slacks_ascending.rpt max
} -result 397.49

test setup_worst_last {the worst setup slack is found listed last} -body {
    worst slacks_descending.rpt max
} -result 397.49

test hold_negative_last {a violated hold slack keeps its sign} -body {
    worst slacks_signs.rpt min
} -result -0.25

test setup_negative_first {a violated setup slack keeps its sign} -body {
    worst slacks_signs.rpt max
} -result -1.50

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
test missing_report {a missing report fails} -body {
    flow_report::figures [case no_antenna_report] [case no_antenna_report]
} -returnCodes error -match glob -result {couldn't open*drt_antennas.log*}

test drc_garbled {an unknown line in the DRC report fails} -body {
    flow_report::drc_count [case drc_garbled.rpt]
} -returnCodes error -result {unparsed DRC line: Metal Spacing at (12.49, 34.31) on met1}

test drc_orphan {a detail line before any violation fails} -body {
    flow_report::drc_count [case drc_orphan.rpt]
} -returnCodes error -match glob -result {unparsed DRC line:*bbox*}

test antenna_garbled {a ratio that is not a number fails} -body {
    flow_report::antenna_count [case antenna_garbled.log]
} -returnCodes error -match glob -result {unparsed antenna line:*n/a}

test slack_garbled {a slack that is not a number fails} -body {
    worst slack_garbled.rpt min
} -returnCodes error -match glob -result {unparsed slack line:*0.3O*}

test slack_rounded {a violation rounded to zero fails} -body {
    worst slack_rounded.rpt min
} -returnCodes error -result {slack -0.00 marked VIOLATED}

test slack_no_corner {a path without its corner fails} -body {
    worst slack_no_corner.rpt min
} -returnCodes error -result {slack 0.30 of a path without a corner}

test slack_other_corner {a path of another corner fails} -body {
    worst slack_typical_corner.rpt min
} -returnCodes error -result {path of corner typical, not one of slow fast}

test section_missing {a report without its hold section fails} -body {
    worst slack_no_min.rpt min
} -returnCodes error -result {no section "finish report_checks -path_delay min"}

test no_paths {a section without paths fails} -body {
    worst slack_no_paths.rpt min
} -returnCodes error -result {no paths found}

test derate_one_side {constraints without the late derate fail} -body {
    flow_report::check_derates [flow_report::read_lines [case derate_early_only.sdc]] 0.95 1.05
} -returnCodes error -result {no late derate}

test derate_wrong {a derate other than 5% fails} -body {
    flow_report::check_derates [flow_report::read_lines [case derate_ten_percent.sdc]] 0.95 1.05
} -returnCodes error -result {early derate 0.9000, not 0.95}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test command_line {the command prints the figures one to a line} -body {
    exec tclsh [file join $root scripts flow_report.tcl] [case known] [case known]
} -result "violations = 0\nsetup_slack = 797.49\nhold_slack = 0.28"

test command_line_failure {a failed read exits non-zero and prints no figure} -body {
    set failed [catch {
        exec tclsh [file join $root scripts flow_report.tcl] \
            [case no_antenna_report] [case no_antenna_report]
    } output]
    list $failed [regexp {violations =|setup_slack =|hold_slack =} $output]
} -result {1 0}

cleanupTests
