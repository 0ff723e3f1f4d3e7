# ----------------------------------------------------------------------------
# logic_bench.tcl : search logic around the channel model, self-checking
# ----------------------------------------------------------------------------

package require fileutil

namespace eval logic_bench {
    # channel model defaults and bench sources
    variable vdd      1.8
    variable ibase    4.0e-6
    variable istep    0.75e-6
    variable vtarget  0.25

    # sequence of rtl/search.sv
    variable bits          5
    variable trial_cycles  3
    variable settle_cycles 64

    # Outputs cross mid-supply about 2 ns after their clock edge, so a
    # transition later than lag_limit is taken as off the clock.
    variable lag_limit  20e-9
    variable lead       10e-9
    variable margin_min 1e-3
    variable minutes    5

    # shocks of the element after calibration, and the run lengths
    variable shock_level 50e-3
    variable tstop       90e-6
    variable tstop_shock 240e-6

    variable vectors {clk rst_n code4 code3 code2 code1 code0 fast cmp_enable done
        hold decision overload sense}
    variable code_bits {code4 code3 code2 code1 code0}
}

# ----------------------------------------------------------------------------
# Expected search
# ----------------------------------------------------------------------------
proc logic_bench::dac_level {code rsensor} {
    variable ibase
    variable istep
    return [expr {($ibase + $istep * $code) * $rsensor}]
}

# The largest code whose sensor voltage stays below the comparator's trip
# point, or 0 where none does.
proc logic_bench::expected_code {rsensor voff} {
    variable vtarget
    variable bits
    for {set code [expr {(1 << $bits) - 1}]} {$code > 0} {incr code -1} {
        if {[dac_level $code $rsensor] < $vtarget + $voff} {
            return $code
        }
    }
    return 0
}

# Trials from the most significant bit down. Each gives the decision taken
# on its trial code and the code that the next edge sets.
proc logic_bench::trials {rsensor voff} {
    variable vtarget
    variable bits
    set trials {}
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set level [dac_level $trial $rsensor]
        set decision [expr {$level - $vtarget > $voff}]
        set code [expr {$decision ? $code : $trial}]
        lappend trials [dict create trial $trial decision $decision code $code \
            margin [expr {abs($level - $vtarget - $voff)}]]
    }
    return $trials
}

# Rising clock edges after the release of rst_n, counted from 1.
proc logic_bench::schedule {} {
    variable bits
    variable trial_cycles
    variable settle_cycles
    set last [expr {1 + $bits * $trial_cycles}]
    set done [expr {$last + $settle_cycles}]
    set code_edges {}
    for {set edge 1} {$edge <= $last} {incr edge $trial_cycles} {
        lappend code_edges $edge
    }
    return [dict create \
        code_edges $code_edges \
        decision_edges [lrange $code_edges 1 end] \
        cmp_enable [list 1 rise $last fall] \
        fast [list 1 fall $last rise $done fall] \
        hold [list $last rise] \
        done_edge $done]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# A sensor in the middle of each code's band, then sensors with a DAC level
# on vtarget, where the offset alone decides between two codes, then shocks
# both ways after calibration at codes 11 and 3. Each case is a sensor, an
# offset and a shock.
proc logic_bench::cases {} {
    variable bits
    variable ibase
    variable istep
    variable vtarget
    variable margin_min
    variable shock_level
    set cases {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend cases [list [expr {$vtarget / ($ibase + $istep * ($code + 0.5))}] 0.0 0.0]
    }
    foreach code {1 10 21 31} {
        set rsensor [expr {$vtarget / ($ibase + $istep * $code)}]
        lappend cases [list $rsensor 2e-3 0.0] [list $rsensor -2e-3 0.0]
    }
    foreach code {11 3} {
        set rsensor [expr {$vtarget / ($ibase + $istep * ($code + 0.5))}]
        lappend cases [list $rsensor 0.0 $shock_level] [list $rsensor 0.0 [expr {-$shock_level}]]
    }
    foreach case $cases {
        lassign $case rsensor voff
        if {[smallest_margin [trials $rsensor $voff]] < $margin_min} {
            error [format "sensor of %.1f Ohm at %g V offset is too close to a trip point" \
                $rsensor $voff]
        }
    }
    return $cases
}

proc logic_bench::smallest_margin {trials} {
    set smallest Inf
    foreach trial $trials {
        set smallest [expr {min($smallest, [dict get $trial margin])}]
    }
    return $smallest
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# A wrdata file with one time column and vector names, as a dict of lists.
proc logic_bench::read_waves {path names} {
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    if {[lindex $header 0] ne "time"} {
        error "$path has no header of vector names"
    }
    set columns [llength $header]
    set waves [dict create time {}]
    foreach name $names {
        set index [lsearch -exact $header "v($name)"]
        if {$index < 0} {
            error "$path has no vector $name"
        }
        set place($name) $index
        dict set waves $name {}
    }

    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $columns} {
            error "line $number of $path cannot be parsed"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "line $number of $path cannot be parsed"
            }
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            error "time runs backwards at line $number of $path"
        }
        set previous $time
        dict lappend waves time $time
        foreach name $names {
            dict lappend waves $name [lindex $line $place($name)]
        }
    }
    if {[llength [dict get $waves time]] < 2} {
        error "$path holds fewer than two points"
    }
    return $waves
}

# Crossings of a level, each as its time and direction.
proc logic_bench::crossings {waves name level} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set found {}
    set high [expr {[lindex $values 0] > $level}]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set value [lindex $values $index]
        if {($value > $level) == $high} {
            continue
        }
        set before [lindex $values $index-1]
        set start [lindex $times $index-1]
        set end [lindex $times $index]
        set time [expr {$start + ($end - $start) * ($level - $before) / ($value - $before)}]
        set high [expr {!$high}]
        lappend found [list $time [expr {$high ? "rise" : "fall"}]]
    }
    return $found
}

proc logic_bench::value_at {waves name time} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times end]} {
        return [lindex $values end]
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set end [lindex $times $high]
    if {$end == $start} {
        return [lindex $values $high]
    }
    set before [lindex $values $low]
    return [expr {$before + ([lindex $values $high] - $before) * ($time - $start) / ($end - $start)}]
}

proc logic_bench::bit_at {waves name time} {
    variable vdd
    return [expr {[value_at $waves $name $time] > $vdd / 2}]
}

proc logic_bench::code_at {waves time} {
    variable code_bits
    set code 0
    foreach name $code_bits {
        set code [expr {2 * $code + [bit_at $waves $name $time]}]
    }
    return $code
}

# Rising clock edges after the first rise of rst_n.
proc logic_bench::clock_edges {waves} {
    variable vdd
    set release ""
    foreach crossing [crossings $waves rst_n [expr {$vdd / 2}]] {
        lassign $crossing time direction
        if {$direction eq "rise"} {
            set release $time
            break
        }
    }
    if {$release eq ""} {
        error "rst_n is never released"
    }
    set edges {}
    foreach crossing [crossings $waves clk [expr {$vdd / 2}]] {
        lassign $crossing time direction
        if {$direction eq "rise" && $time > $release} {
            lappend edges $time
        }
    }
    return [list $release $edges]
}

# The number of the clock edge that a transition follows within the lag
# limit, or 0 for a transition away from every edge.
proc logic_bench::edge_of {time edges} {
    variable lag_limit
    set number 0
    foreach edge $edges {
        if {$edge > $time} {
            break
        }
        incr number
    }
    if {$number == 0 || $time - [lindex $edges $number-1] > $lag_limit} {
        return 0
    }
    return $number
}

# Transitions after the release, as edge numbers and directions. A
# transition away from the clock is listed at edge 0.
proc logic_bench::transitions {waves name release edges} {
    variable vdd
    set found {}
    foreach crossing [crossings $waves $name [expr {$vdd / 2}]] {
        lassign $crossing time direction
        if {$time > $release} {
            lappend found [edge_of $time $edges] $direction
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Overload sequences
# ----------------------------------------------------------------------------
# After done, the search reads the detector through two flops, so the edge
# that raises fast sees the level sampled two edges earlier. fast then stays
# high for the settle count. Returns the expected transitions of fast.
proc logic_bench::recoveries {waves edges done_edge} {
    variable lead
    variable settle_cycles
    set expected {}
    set edge [expr {$done_edge + 1}]
    while {$edge <= [llength $edges]} {
        set sampled [lindex $edges [expr {$edge - 3}]]
        if {![bit_at $waves overload [expr {$sampled - $lead}]]} {
            incr edge
            continue
        }
        lappend expected $edge rise
        set edge [expr {$edge + $settle_cycles}]
        if {$edge > [llength $edges]} {
            break
        }
        lappend expected $edge fall
        incr edge
    }
    return $expected
}

# ----------------------------------------------------------------------------
# Checks of one run
# ----------------------------------------------------------------------------
# Every failed check gives one message. The decision margin is the smallest
# distance of sense from the trip point at a decision. A run with a shock
# must hold an overload sequence, a run without one none.
proc logic_bench::check_run {waves rsensor voff {shock 0.0}} {
    variable vtarget
    variable lead
    variable code_bits
    set plan [schedule]
    set failures {}

    lassign [clock_edges $waves] release edges
    set needed [expr {[dict get $plan done_edge] + 2}]
    if {[llength $edges] < $needed} {
        error "the run ends [llength $edges] clock edges after reset, short of $needed"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]

    # reset levels
    set levels [list [code_at $waves $release] [bit_at $waves fast $release] \
        [bit_at $waves cmp_enable $release] [bit_at $waves done $release] \
        [bit_at $waves hold $release]]
    if {$levels ne {0 1 0 0 0}} {
        lappend failures "in reset, code fast cmp_enable done hold are $levels,\
            expected 0 1 0 0 0"
    }

    # control sequence, with any overload sequence after done
    set recoveries [recoveries $waves $edges [dict get $plan done_edge]]
    set expected [dict create cmp_enable [dict get $plan cmp_enable] \
        fast [concat [dict get $plan fast] $recoveries] hold [dict get $plan hold]]
    dict for {name transitions} $expected {
        set found [transitions $waves $name $release $edges]
        if {$found ne $transitions} {
            lappend failures "$name changes at edges {$found}, expected {$transitions}"
        }
    }
    set sequences [expr {[llength $recoveries] / 4 + [llength $recoveries] % 4 / 2}]
    if {$shock != 0 && $sequences == 0} {
        lappend failures [format "no overload sequence after a shock of %g mV" [expr {$shock * 1e3}]]
    }
    if {$shock == 0 && $sequences > 0} {
        lappend failures "an overload sequence from edge [lindex $recoveries 0] without a shock"
    }
    set found [transitions $waves done $release $edges]
    if {[llength $found] != 2 || [lindex $found 1] ne "rise"} {
        lappend failures "done changes at edges {$found}, expected one rise"
    }
    set done_edge ""
    foreach {edge direction} $found {
        if {$direction eq "rise"} {
            set done_edge $edge
            break
        }
    }
    if {$done_edge ne [dict get $plan done_edge]} {
        lappend failures "done rises at edge {$done_edge}, expected [dict get $plan done_edge]"
    }

    # code steps
    set code_edges [dict get $plan code_edges]
    set changes {}
    foreach name $code_bits {
        foreach {edge direction} [transitions $waves $name $release $edges] {
            if {$edge ni $code_edges && $edge ni $changes} {
                lappend changes $edge
            }
        }
    }
    if {[llength $changes] > 0} {
        lappend failures "code changes at edges {[lsort -integer $changes]}, off its trial edges"
    }
    set trials [trials $rsensor $voff]
    set steps {}
    foreach trial $trials {
        lappend steps [dict get $trial trial]
    }
    lappend steps [dict get [lindex $trials end] code]
    foreach edge $code_edges expected $steps {
        set time [expr {[lindex $edges $edge-1] + $period / 2}]
        set code [code_at $waves $time]
        if {$code != $expected} {
            lappend failures [format "code after edge %d is %05b, expected %05b" \
                $edge $code $expected]
        }
    }

    # decisions, just ahead of the edges that take them
    set margin Inf
    foreach edge [dict get $plan decision_edges] trial $trials {
        set time [expr {[lindex $edges $edge-1] - $lead}]
        set decision [bit_at $waves decision $time]
        if {$decision != [dict get $trial decision]} {
            lappend failures "decision at edge $edge is $decision,\
                expected [dict get $trial decision]"
        }
        set sense [value_at $waves sense $time]
        set margin [expr {min($margin, abs($sense - $vtarget - $voff))}]
    }

    # final code
    set final [code_at $waves [lindex [dict get $waves time] end]]
    set expected [expected_code $rsensor $voff]
    if {$final != $expected} {
        lappend failures [format "final code %d, expected %d" $final $expected]
    }
    return [dict create failures $failures code $final margin $margin sequences $sequences]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The deck with the run's sensor, offset and shock in place of its defaults.
# A run with a shock lasts until its overload sequence has ended.
proc logic_bench::deck {template root rsensor voff {shock 0.0}} {
    variable tstop
    variable tstop_shock
    set text [string map [list {$ROOT} $root] $template]
    set length [expr {$shock == 0 ? $tstop : $tstop_shock}]
    foreach {name value} [list rsensor $rsensor voff $voff shock $shock tstop $length] {
        if {![regsub -line "^\\.param $name\\s*=.*$" $text ".param $name = $value" text]} {
            error "the deck sets no default $name"
        }
    }
    return $text
}

proc logic_bench::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|aborted|interrupted due to error|timestep too small|no such command|unable to open|couldn't be loaded|cannot open|failed!} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# One ngspice run in a folder of its own, because a reset in ngspice does
# not restart Icarus.
proc logic_bench::simulate {template root folder rsensor voff {shock 0.0}} {
    return [run_search [deck $template $root $rsensor $voff $shock] $root $folder]
}

# A search deck in the given folder, with search.vvp linked beside it.
proc logic_bench::run_search {text root folder} {
    variable minutes
    variable vectors
    file mkdir $folder
    file delete [file join $folder search.vvp] [file join $folder logic.data]
    file link -symbolic [file join $folder search.vvp] \
        [file join $root build rtl search.vvp]
    fileutil::writeFile [file join $folder logic.sp] $text

    set previous [pwd]
    cd $folder
    set status [catch {exec timeout [expr {$minutes * 60}] ngspice -b logic.sp >& logic.log} message]
    cd $previous
    set errors [log_errors [fileutil::cat [file join $folder logic.log]]]
    if {$status != 0} {
        error "ngspice failed in $folder: $message [lindex $errors 0]"
    }
    if {[llength $errors] > 0} {
        error "ngspice in $folder: [lindex $errors 0]"
    }
    return [read_waves [file join $folder logic.data] $vectors]
}

# The Icarus reset test. Its count stands only if the test says that it
# completed.
proc logic_bench::reset_test {root folder} {
    set source [file join $root benches search_reset.sv]
    if {![file isfile $source]} {
        error "no reset test $source"
    }
    set program [file join $folder search_reset.vvp]
    set log [file join $folder search_reset.log]
    if {[catch {exec iverilog -g2012 -Wall -o $program $source \
            [file join $root rtl search.sv] >& $log}]} {
        error "iverilog failed on the reset test; see $log"
    }
    set previous [pwd]
    cd $folder
    set status [catch {exec timeout 60 vvp -n $program >>& $log}]
    cd $previous
    return [reset_figure [fileutil::cat $log] $status]
}

proc logic_bench::reset_figure {text status} {
    set lines [split [string trim $text] \n]
    set counts [lsearch -all -inline -regexp $lines {^unknown_outputs\s*=}]
    if {$status != 0 || [lsearch -exact $lines "reset test complete"] < 0} {
        error "the reset test did not complete"
    }
    if {[llength $counts] != 1
            || ![regexp {^unknown_outputs\s*=\s*(\d+)\s*$} [lindex $counts 0] -> count]} {
        error "the reset test printed no single count of unknown outputs"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
proc logic_bench::run {root folder} {
    set unknown [reset_test $root $folder]

    foreach path [list [file join $root build rtl search.vvp] \
            [file join $root build model cacmar.osdi]] {
        if {![file isfile $path]} {
            error "no $path; run make cosim and compile the model"
        }
    }
    set template [fileutil::cat [file join $root benches logic.sp]]

    set failures 0
    set passed {}
    set margin Inf
    set sequences 0
    set table {}
    set number 0
    foreach case [cases] {
        lassign $case rsensor voff shock
        incr number
        set name [format "case%02d" $number]
        set waves [simulate $template $root [file join $folder $name] $rsensor $voff $shock]
        set result [check_run $waves $rsensor $voff $shock]
        incr sequences [dict get $result sequences]

        set expected [expected_code $rsensor $voff]
        set missed [dict get $result failures]
        incr failures [llength $missed]
        if {[llength $missed] == 0 && $expected ni $passed} {
            lappend passed $expected
        }
        set margin [expr {min($margin, [dict get $result margin])}]
        foreach message $missed {
            puts stderr [format "logic_bench: %s, %.1f Ohm, %g mV: %s" \
                $name $rsensor [expr {$voff * 1e3}] $message]
        }
        lappend table [format "%-7s %10.1f %9.1f %8.0f %8d %5d %8d %9.2f" $name $rsensor \
            [expr {$voff * 1e3}] [expr {$shock * 1e3}] $expected [dict get $result code] \
            [llength $missed] [expr {[dict get $result margin] * 1e3}]]
    }
    fileutil::writeFile [file join $folder cases.txt] \
        "[format "%-7s %10s %9s %8s %8s %5s %8s %9s" case ohms offset_mv shock_mv expected found failures margin_mv]\n[join $table \n]\n"

    return [dict create failures $failures codes_checked [llength $passed] \
        unknown_outputs $unknown decision_margin_mv [expr {$margin * 1e3}] \
        overload_sequences $sequences]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "logic_bench: SIGNOFF_DIR is not set; run it as the signoff bench logic"
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [file normalize $env(SIGNOFF_DIR)]
    # The deck loads the model itself, so ngspice reads this start-up file in
    # place of the one that signoff writes.
    fileutil::writeFile [file join $folder .spiceinit] "set num_threads=1\n"
    set env(SPICE_USERINIT_DIR) $folder
    if {[catch {logic_bench::run $root $folder} result]} {
        puts stderr "logic_bench: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-18s = %.6g" $name $value]
    }
}
