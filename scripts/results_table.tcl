# ----------------------------------------------------------------------------
# results_table.tcl : datasheet result table from signoff figures
# ----------------------------------------------------------------------------
# Usage: tclsh results_table.tcl ?-runs DIR? VALUES_CSV "LIMITS_TOML ..." RUN_NAME ?DOCUMENT?
# Each row gives the range of its figure at each corner, over sensors and
# mismatch samples, and the netlist the figures came from. With DOCUMENT the
# table replaces the lines between its two result markers, else it is printed.
# With -runs, the cells that the bench of each row simulated as extracted are
# read from its run folders, because a run of kind models calls every figure
# schematic.

package require csv

namespace eval results_table {
    variable corners {tt_1v80_27 ss_1v62_m20 ff_1v98_85}
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc results_table::read_values {text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values file has an unknown header: [lindex $lines 0]"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "unparsed values line: $line" }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { error "figure of $row is not a number: $value" }
        # a statistic of samples is given as "tt_1v80_27, sigma of 10 samples"
        set statistic ""
        if {![regexp {^([^ ,]+)(?:, (.+))?} $where -> corner statistic]} {
            error "unparsed place of $row: $where"
        }
        dict lappend figures $row [list $corner $value $unit $netlist $statistic]
    }
    return $figures
}

# Least and greatest value at one corner, in either order of arrival.
proc results_table::span {entries corner} {
    set low {}
    set high {}
    set statistic ""
    foreach entry $entries {
        lassign $entry where value unit netlist note
        if {$where ne $corner} continue
        if {$low eq "" || $value < $low} { set low $value }
        if {$high eq "" || $value > $high} { set high $value }
        if {$note ne ""} { set statistic " ($note)" }
    }
    if {$low eq ""} { return "not run" }
    if {[format %.3g $low] eq [format %.3g $high]} { return "[format %.3g $low]$statistic" }
    return "[format %.3g $low] to [format %.3g $high]$statistic"
}

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
proc results_table::read_limits {text} {
    set limits {}
    set row ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} { set row ""; continue }
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} { set row $name; continue }
        if {$row ne "" && [regexp {^figure\s*=\s*"([^".]+)\.[^"]+"} $line -> bench]} {
            dict set limits $row bench $bench
        }
        if {$row ne "" && [regexp {^(min|max)\s*=\s*([-0-9.e]+)} $line -> bound value]} {
            dict set limits $row $bound $value
        }
        if {$row ne "" && [regexp {^stretch\s*=\s*true} $line]} {
            dict set limits $row stretch 1
        }
    }
    return $limits
}

proc results_table::limit_text {limits row} {
    if {![dict exists $limits $row]} { return "" }
    set bounds [dict get $limits $row]
    set parts {}
    if {[dict exists $bounds min]} { lappend parts "at least [dict get $bounds min]" }
    if {[dict exists $bounds max]} { lappend parts "at most [dict get $bounds max]" }
    set text [join $parts ", "]
    if {[dict exists $bounds stretch]} { append text " (stretch)" }
    return $text
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
# Cells that signoff marked "extracted by" in the cells of any run folder of a
# bench, or an error where the bench left no run folder.
proc results_table::extracted_cells {runs bench} {
    set files [glob -nocomplain -directory [file join $runs $bench] */cells.spice]
    if {[llength $files] == 0} { error "no run folder of bench $bench in $runs" }
    set cells {}
    foreach file $files {
        foreach line [split [slurp $file] \n] {
            if {[regexp {^\* (\S+), extracted by } $line -> cell]} { lappend cells $cell }
        }
    }
    return [lsort -unique $cells]
}

proc results_table::source {limits row netlists runs} {
    if {$runs eq "" || ![dict exists $limits $row bench]} { return [join $netlists {, }] }
    set cells [extracted_cells $runs [dict get $limits $row bench]]
    if {[llength $cells] == 0} { return [join $netlists {, }] }
    return "[join $netlists {, }], [join $cells { and }] extracted"
}

proc results_table::table {figures limits run {runs ""}} {
    variable corners
    set out {}
    lappend out "| Row | Limit | Unit | [join $corners { | }] | Source |"
    lappend out "|---|---|---|---|---|---|---|"
    dict for {row entries} $figures {
        set unit [lindex $entries 0 2]
        set cells {}
        foreach corner $corners { lappend cells [span $entries $corner] }
        set netlists [lsort -unique [lmap entry $entries { lindex $entry 3 }]]
        lappend out "| $row | [limit_text $limits $row] | $unit | [join $cells { | }] | [source $limits $row $netlists $runs], $run |"
    }
    return [join $out \n]
}

# The table sits between two comment lines, which are kept.
proc results_table::splice {document table} {
    set begin "<!-- results: generated by scripts/results_table.tcl -->"
    set end "<!-- end of results -->"
    set first [string first $begin $document]
    set last [string first $end $document]
    if {$first < 0 || $last < $first} { error "the document has no result markers" }
    set head [string range $document 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n$table\n[string range $document $last end]"
}

proc results_table::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc results_table::main {arguments} {
    set runs ""
    if {[lindex $arguments 0] eq "-runs"} {
        set runs [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] ni {3 4}} {
        error "usage: results_table.tcl ?-runs DIR? VALUES_CSV \"LIMITS_TOML ...\" RUN_NAME ?DOCUMENT?"
    }
    lassign $arguments values_path limits_paths run document
    set figures [read_values [slurp $values_path]]
    set text ""
    foreach path $limits_paths { append text [slurp $path] \n }
    set table [table $figures [read_limits $text] $run $runs]
    if {$document eq ""} {
        puts $table
        return
    }
    set text [splice [slurp $document] $table]
    set handle [open $document w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {results_table::main $::argv} message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
