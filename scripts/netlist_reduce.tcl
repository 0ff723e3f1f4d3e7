# ----------------------------------------------------------------------------
# netlist_reduce.tcl : extracted core netlist for the channel transients
# ----------------------------------------------------------------------------
# Usage: tclsh netlist_reduce.tcl ?-cthresh FARAD? IN OUT
# IN is a flat netlist written by signoff extract. Parallel devices of equal
# model and size become one instance with m, and capacitors below the
# threshold are dropped. Magic's ext2spice offers the same two steps (merge,
# cthresh); they are done here on signoff's own extraction so that port order
# and net names stay as signoff wrote them.

namespace eval netlist_reduce {}

proc netlist_reduce::get {dictionary key} {
    if {[dict exists $dictionary $key]} { return [dict get $dictionary $key] }
    return 0.0
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
proc netlist_reduce::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {[string is double -strict $lower]} { return [expr {double($lower)}] }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])$} $lower -> number suffix]} {
        error "unparsed value: $text"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# ----------------------------------------------------------------------------
# Device key
# ----------------------------------------------------------------------------
# A transistor's drain and source, and a resistor's two ends, are put in
# order, so a finger drawn mirrored merges with its neighbour. The areas and
# perimeters of drain and source swap with them. A diode keeps its
# polarity.
proc netlist_reduce::device {fields} {
    set params [dict create]
    set nodes {}
    foreach field [lrange $fields 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.+)$} $field -> key text]} {
            dict set params [string tolower $key] [value $text]
        } elseif {[dict size $params] > 0} {
            error "node after a parameter: [join $fields]"
        } else {
            lappend nodes $field
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {$model eq "" || [llength $nodes] < 2} { error "unparsed device: [join $fields]" }

    set count 1.0
    foreach key {m mult} {
        if {[dict exists $params $key]} {
            set count [expr {$count * [dict get $params $key]}]
            dict unset params $key
        }
    }

    set first [lindex $nodes 0]
    set other [expr {[llength $nodes] == 4 ? 2 : 1}]
    set second [lindex $nodes $other]
    set symmetric [expr {[llength $nodes] == 4 || [string match -nocase *res_* $model]}]
    if {$symmetric && [string compare $first $second] > 0} {
        lset nodes 0 $second
        lset nodes $other $first
        foreach {one two} {ad as pd ps} {
            if {[dict exists $params $one] || [dict exists $params $two]} {
                set swap [get $params $one]
                dict set params $one [get $params $two]
                dict set params $two $swap
            }
        }
    }

    set size {}
    foreach key [lsort [dict keys $params]] {
        if {$key in {ad as pd ps}} continue
        lappend size $key [dict get $params $key]
    }
    return [list [list $nodes $model $size] $count $params]
}

# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------
proc netlist_reduce::reduce {lines threshold} {
    set output {}
    set groups [dict create]
    set order {}
    set dropped 0.0
    set kept 0.0
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [string index [lindex $fields 0] 0]]
        if {[llength $fields] == 0 || $head eq "*"} {
            lappend output $line
            continue
        }
        switch -- $head {
            . {
                set word [string tolower [lindex $fields 0]]
                if {$word eq ".subckt"} {
                    set inside 1
                } elseif {$word eq ".ends"} {
                    foreach key $order {
                        lassign [dict get $groups $key] name count areas
                        lassign $key nodes model size
                        set text [concat $name $nodes $model]
                        foreach {param value} $size { lappend text $param=[format %.6g $value] }
                        foreach param {ad as pd ps} {
                            if {[dict exists $areas $param]} {
                                lappend text $param=[format %.6g [expr {[dict get $areas $param] / $count}]]
                            }
                        }
                        if {$count != 1} { lappend text m=[format %.6g $count] }
                        lappend output [join $text]
                    }
                    set groups [dict create]
                    set order {}
                    set inside 0
                } else {
                    error "unexpected control line: $line"
                }
                lappend output $line
            }
            c {
                if {[llength $fields] != 4} { error "unparsed capacitor: $line" }
                set farad [value [lindex $fields 3]]
                if {$farad < $threshold} {
                    set dropped [expr {$dropped + $farad}]
                } else {
                    set kept [expr {$kept + $farad}]
                    lappend output $line
                }
            }
            x {
                if {!$inside} { error "device outside a subcircuit: $line" }
                lassign [device $fields] key count params
                set areas [dict create]
                foreach param {ad as pd ps} {
                    if {[dict exists $params $param]} {
                        dict set areas $param [expr {$count * [dict get $params $param]}]
                    }
                }
                if {[dict exists $groups $key]} {
                    lassign [dict get $groups $key] name total sums
                    dict for {param value} $areas {
                        dict set sums $param [expr {[get $sums $param] + $value}]
                    }
                    dict set groups $key [list $name [expr {$total + $count}] $sums]
                } else {
                    dict set groups $key [list [lindex $fields 0] $count $areas]
                    lappend order $key
                }
            }
            + {
                error "continuation lines are not read: $line"
            }
            default {
                error "unparsed line: $line"
            }
        }
    }
    if {$inside} { error "subcircuit without .ends" }
    return [list $output $kept $dropped]
}

proc netlist_reduce::main {arguments} {
    set threshold 1e-15
    if {[lindex $arguments 0] eq "-cthresh"} {
        set threshold [value [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        error "usage: netlist_reduce.tcl ?-cthresh FARAD? IN OUT"
    }
    lassign $arguments input target
    set handle [open $input r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    lassign [reduce $lines $threshold] output kept dropped
    if {$kept + $dropped <= 0} { error "no capacitance in $input" }

    set handle [open $target w]
    puts $handle "* generated by scripts/netlist_reduce.tcl from $input"
    puts $handle [format "* capacitors below %.3g F dropped: %.4g of %.4g F kept" \
        $threshold $kept [expr {$kept + $dropped}]]
    puts $handle [join $output \n]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {netlist_reduce::main $argv} message]} {
        puts stderr "netlist_reduce: $message"
        exit 1
    }
}
