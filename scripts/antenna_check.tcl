# ----------------------------------------------------------------------------
# antenna_check.tcl : Magic antenna check of one drawn cell
# ----------------------------------------------------------------------------
# Usage: tclsh antenna_check.tcl CELL.gds CELL FOLDER
# The script runs itself in Magic on the GDS, with FOLDER as Magic's working
# folder, then reads Magic's log. It exits 1 on any violation and 2 when the
# check could not run or its log could not be read.

namespace eval antenna_check {
    variable script [file normalize [info script]]

    # Magic checks one gate of each node, over the wire that reaches it
    # through the plane being checked and those below. A line joined to the
    # rest of its net only through a higher metal would go unchecked, so each
    # pass takes away the metals above one plane and extracts again, which
    # makes every piece below it a node of its own. Passes are named by the
    # highest metal they keep.
    variable passes {
        full    {}
        metal2  {metal3 metal4 metal5}
        metal1  {metal2}
        locali  {metal1}
    }
}

# ----------------------------------------------------------------------------
# Magic side
# ----------------------------------------------------------------------------
proc antenna_check::count_devices {ext} {
    set handle [open $ext r]
    set count [llength [regexp -all -inline -line {^device } [read $handle]]]
    close $handle
    return $count
}

proc antenna_check::magic_check {gds cell} {
    variable passes
    if {![file isfile $gds]} { error "no GDS $gds" }
    gds read $gds
    if {$cell ni [cellname list allcells]} { error "$gds holds no cell $cell" }
    load $cell
    select top cell
    flatten antenna_flat
    load antenna_flat
    extract do local

    foreach {name layers} $passes {
        select top cell
        foreach layer $layers { erase $layer }
        extract all
        if {$name eq "full"} { file copy -force antenna_flat.ext nets.ext }
        puts "antenna_check: pass $name devices [count_devices antenna_flat.ext]"
        antennacheck debug
        antennacheck
        puts "antenna_check: pass $name end"
    }
    puts "antenna_check: done"
}

# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
# Returns the violations as dictionaries (pass, plane, ratio, limit, gate,
# antenna). Every pass must appear in order with its devices, and every line
# between Magic's start and end of a check must be read.
proc antenna_check::parse {text} {
    variable passes
    set expected [dict keys $passes]
    set seen {}
    set violations {}
    set state outside
    set done 0
    set number 0
    set rect {\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)}
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        set where "line $number"
        switch -- $state {
            outside {
                if {[regexp {^antenna_check: error: (.*)$} $line -> message]} {
                    error "magic: $message"
                } elseif {[regexp {^antenna_check: pass (\S+) devices (\d+)$} $line -> pass devices]} {
                    set next [lindex $expected [llength $seen]]
                    if {$pass ne $next} { error "$where: pass $pass where $next was due" }
                    if {$devices == 0} { error "$where: pass $pass extracted no devices" }
                    set state waiting
                } elseif {$line eq "antenna_check: done"} {
                    set done 1
                } elseif {[string match antenna_check:* $line]} {
                    error "$where: unread line: $line"
                }
            }
            waiting {
                if {$line eq "Running antenna checks."} {
                    set state inside
                } elseif {[string match antenna_check:* $line]} {
                    error "$where: pass $pass has no antenna check output"
                }
            }
            inside {
                if {$line eq "antennacheck finished."} {
                    set state finished
                } elseif {[regexp {^Antenna violation detected at plane (\S+)$} $line -> plane]} {
                    set record [dict create pass $pass plane $plane]
                    set state ratio
                } elseif {!($line eq "" || [regexp {^Cell: \S+$} $line]
                            || [regexp {^\s*\d+ gates analyzed\.$} $line])} {
                    error "$where: unread line in pass $pass: $line"
                }
            }
            ratio {
                if {![regexp {^Effective antenna ratio (\S+) > limit (\S+)$} $line -> ratio limit]
                    || ![string is double -strict $ratio] || ![string is double -strict $limit]} {
                    error "$where: unread ratio in pass $pass: $line"
                }
                dict set record ratio $ratio
                dict set record limit $limit
                set state gate
            }
            gate {
                if {![regexp "^Gate rect $rect\$" $line -> x0 y0 x1 y1]} {
                    error "$where: unread gate in pass $pass: $line"
                }
                dict set record gate [list $x0 $y0 $x1 $y1]
                set state antenna
            }
            antenna {
                if {![regexp "^Antenna rect $rect\$" $line -> x0 y0 x1 y1]} {
                    error "$where: unread antenna in pass $pass: $line"
                }
                dict set record antenna [list $x0 $y0 $x1 $y1]
                lappend violations $record
                set state inside
            }
            finished {
                if {$line ne "antenna_check: pass $pass end"} {
                    error "$where: pass $pass does not end after its check: $line"
                }
                lappend seen $pass
                set state outside
            }
        }
    }
    if {$state ne "outside"} { error "log ends inside pass $pass" }
    if {$seen ne $expected} { error "passes found: [join $seen {, }]; expected: [join $expected {, }]" }
    if {!$done} { error "log has no end marker" }
    return $violations
}

# Gate nets by the lower-left corner of each transistor's gate, and the length
# of a unit in um, from an .ext file of the flattened cell
proc antenna_check::gate_nets {text} {
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text -> scale] || ![string is double -strict $scale]} {
        error "extract file has no scale line"
    }
    set gates [dict create]
    foreach line [split $text \n] {
        if {![regexp {^device (\S+) \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} $line -> class x y rest]} continue
        if {$class ni {mosfet fet msubckt asymmetric}} continue
        set nets [regexp -all -inline {"[^"]*"} $rest]
        if {[llength $nets] < 2} { error "unread device: $line" }
        dict set gates [list $x $y] [string trim [lindex $nets 1] \"]
    }
    if {[dict size $gates] == 0} { error "extract file has no transistors" }
    return [list $gates [expr {$scale * 1e-8}]]
}

# Net of a violation: the gate whose corner lies in the reported gate rect
proc antenna_check::net_of {gates rect} {
    lassign $rect x0 y0 x1 y1
    dict for {corner net} $gates {
        lassign $corner x y
        if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} { return $net }
    }
    return unknown
}

proc antenna_check::report {cell violations gates unit} {
    set lines {}
    foreach record $violations {
        lassign [dict get $record gate] x0 y0
        lappend lines [format "antenna_check: %s pass %s plane %s ratio %.1f limit %g net %s gate (%.3f, %.3f)" \
            $cell [dict get $record pass] [dict get $record plane] [dict get $record ratio] \
            [dict get $record limit] [net_of $gates [dict get $record gate]] \
            [expr {$x0 * $unit}] [expr {$y0 * $unit}]]
    }
    lappend lines "antenna_check: $cell [llength $violations] violations"
    return $lines
}

# ----------------------------------------------------------------------------
# Tcl side
# ----------------------------------------------------------------------------
proc antenna_check::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc antenna_check::run {gds cell folder} {
    variable script
    set gds [file normalize $gds]
    set folder [file normalize $folder]
    if {![file isfile $gds]} { error "no GDS $gds" }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} { error "no Magic set-up $rcfile" }

    file mkdir $folder
    foreach stale {magic.log nets.ext antenna_flat.ext} { file delete -force [file join $folder $stale] }
    set log [file join $folder magic.log]
    set ::env(ANTENNA_GDS) $gds
    set ::env(ANTENNA_CELL) $cell
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& $log} message]
    cd $here
    if {[catch {parse [read_file $log]} violations]} {
        error "$violations (see $log)"
    }
    if {$failed} { error "magic failed after a complete log: $message (see $log)" }
    lassign [gate_nets [read_file [file join $folder nets.ext]]] gates unit
    return [report $cell $violations $gates $unit]
}

proc antenna_check::main {arguments} {
    if {[llength $arguments] != 3} { error "usage: antenna_check.tcl CELL.gds CELL FOLDER" }
    set lines [run {*}$arguments]
    puts [join $lines \n]
    return [expr {[llength $lines] > 1}]
}

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
if {[namespace exists ::magic] && [info exists ::env(ANTENNA_GDS)]} {
    fconfigure stdout -buffering line
    if {[catch {antenna_check::magic_check $::env(ANTENNA_GDS) $::env(ANTENNA_CELL)} message]} {
        puts "antenna_check: error: $message"
        exit 2
    }
    quit -noprompt
} elseif {[info exists argv0] && [file normalize $argv0] eq $antenna_check::script} {
    if {[catch {antenna_check::main $argv} status]} {
        puts stderr "antenna_check: $status"
        exit 2
    }
    exit $status
}
