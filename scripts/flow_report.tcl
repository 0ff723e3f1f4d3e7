# ----------------------------------------------------------------------------
# flow_report.tcl : violations and slacks from the stock flow's reports
# ----------------------------------------------------------------------------
# Usage: tclsh flow_report.tcl REPORTS RESULTS
# REPORTS and RESULTS are the flow's report and result folders of one design.
# Prints "violations", "setup_slack" and "hold_slack", or nothing on an error.

namespace eval flow_report {
    variable corners {slow fast}
    variable early   0.95
    variable late    1.05
}

proc flow_report::read_lines {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------
proc flow_report::drc_count {path} {
    set count 0
    foreach line [read_lines $path] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
            continue
        }
        if {$count > 0 && [regexp {^\s+(srcs:|bbox = |comment:)} $line]} continue
        error "unparsed DRC line: $line"
    }
    return $count
}

# Clean nets are listed too when the check ran verbose, so a net counts only
# where one of its ratios is marked violated.
proc flow_report::antenna_count {path} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?|inf}
    set ratio [string map [list NUMBER $number] \
                   {^\s+(?:Partial|Cumulative) area ratio:\s+(?:NUMBER)\s*$}]
    set required [string map [list NUMBER $number] \
                      {^\s+Required ratio:\s+(?:NUMBER) \([^)]+\)\s*(\(VIOLATED\))?\s*$}]

    set nets {}
    set net ""
    foreach line [read_lines $path] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^Net: (\S+)$} $line -> net]} continue
        if {$net eq ""} { error "unparsed antenna line: $line" }
        if {[regexp {^\s+(Pin|Layer):\s+\S} $line]} continue
        if {[regexp $ratio $line]} continue
        if {[regexp $required $line -> marked]} {
            if {$marked ne "" && $net ni $nets} { lappend nets $net }
            continue
        }
        error "unparsed antenna line: $line"
    }
    return [llength $nets]
}

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
proc flow_report::section {lines title} {
    set found {}
    set index [lsearch -exact $lines $title]
    if {$index < 1 || ![string match =====* [lindex $lines $index-1]]
        || ![string match -----* [lindex $lines $index+1]]} {
        error "no section \"$title\""
    }
    foreach line [lrange $lines $index+2 end] {
        if {[string match =====* $line]} break
        lappend found $line
    }
    return $found
}

# Slacks of the reported paths as {corner slack} pairs. The report rounds to
# 10 ps, so a violation under 5 ps reads -0.00. It is refused rather than
# taken as met.
proc flow_report::path_slacks {lines} {
    set slacks {}
    set corner ""
    foreach line $lines {
        if {[regexp {^Startpoint: } $line]} { set corner ""; continue }
        if {[regexp {^Corner: (\S+)\s*$} $line -> corner]} continue
        if {[regexp {^No paths found} $line]} { error "no paths found" }
        if {![regexp {\mslack\M} $line]} continue
        if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value state]
            || ![string is double -strict $value]} {
            error "unparsed slack line: $line"
        }
        if {($state eq "MET") != ($value >= 0)} {
            error "slack $value marked $state"
        }
        if {$corner eq ""} { error "slack $value of a path without a corner" }
        lappend slacks [list $corner $value]
    }
    if {[llength $slacks] == 0} { error "no path slack in the section" }
    return $slacks
}

proc flow_report::worst {slacks corners} {
    set worst ""
    foreach pair $slacks {
        lassign $pair corner value
        if {$corner ni $corners} { error "path of corner $corner, not one of $corners" }
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    return $worst
}

proc flow_report::check_derates {lines early late} {
    set found {}
    foreach line $lines {
        if {![regexp {^\s*set_timing_derate\s} $line]} continue
        set value [lindex $line end]
        if {"-early" in $line} {
            set side early
            set wanted $early
        } elseif {"-late" in $line} {
            set side late
            set wanted $late
        } else {
            error "derate without -early or -late: $line"
        }
        if {![string is double -strict $value] || abs($value - $wanted) > 1e-6} {
            error "$side derate $value, not $wanted"
        }
        lappend found $side
    }
    foreach side {early late} {
        if {$side ni $found} { error "no $side derate" }
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc flow_report::figures {reports results} {
    variable corners
    variable early
    variable late

    set violations [expr {[drc_count [file join $reports 5_route_drc.rpt]]
                          + [antenna_count [file join $reports drt_antennas.log]]}]

    check_derates [read_lines [file join $results 6_final.sdc]] $early $late

    set lines [read_lines [file join $reports 6_finish.rpt]]
    set setup [worst [path_slacks [section $lines "finish report_checks -path_delay max"]] $corners]
    set hold [worst [path_slacks [section $lines "finish report_checks -path_delay min"]] $corners]

    return [list violations $violations setup_slack $setup hold_slack $hold]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
proc flow_report::main {arguments} {
    if {[llength $arguments] != 2} { error "usage: flow_report.tcl REPORTS RESULTS" }
    dict for {name value} [figures {*}$arguments] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow_report::main $::argv} message]} {
        puts stderr "flow_report: $message"
        exit 1
    }
}
