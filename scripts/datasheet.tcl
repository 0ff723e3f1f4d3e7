# ----------------------------------------------------------------------------
# datasheet.tcl : product datasheet with its tables and plots
# ----------------------------------------------------------------------------

package require csv
package require json

source [file join [file dirname [file normalize [info script]]] results_table.tcl]
source [file join [file dirname [file normalize [info script]]] channel_report.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt_1v80_27 ss_1v62_m20 ff_1v98_85}
    variable size "640,400"
    variable commit ""
    variable configured_sources {
        logic "behavioural model with the search RTL"
        flow  "search RTL through the stock flow"
    }
    variable key_rows {
        gain        "Gain at 10 kHz, sensor to differential output"
        high_pass   "High-pass corner (-3 dB)"
        low_pass    "Low-pass corner (-3 dB)"
        input_noise "Input voltage noise at 20 kHz (.noise)"
        dac_noise   "DAC current noise at 20 kHz (.noise)"
        calibration "Sensor voltage after calibration"
        power       "Supply power after calibration"
    }
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
proc datasheet::slurp {path {hint ""}} {
    if {![file isfile $path]} {
        if {$hint ne ""} { error "$path is missing ($hint)" }
        error "$path is missing"
    }
    return [results_table::slurp $path]
}

proc datasheet::stamp {path} {
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# Tcl reads nan and inf as doubles, which no figure may be.
proc datasheet::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc datasheet::number {value} {
    return [format %.3g $value]
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Configurations and open items
# ----------------------------------------------------------------------------
proc datasheet::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} { return $string }
    if {[finite $text]} { return $text }
    if {$text eq "true"} { return 1 }
    if {$text eq "false"} { return 0 }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        return [lmap item [regexp -all -inline {"[^"]*"|[^,\s]+} $items] { toml_value $item }]
    }
    if {[regexp {^\{.*\}$} $text]} { return $text }
    error "unparsed value: $text"
}

# Entries of every [[KIND]] table, in file order, each a dict of its keys.
proc datasheet::toml_tables {text kind} {
    set tables {}
    set section ""
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {^((?:[^"#]|"[^"]*")*)#.*$} $line {\1}]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> name]} {
            if {$section eq $kind} { lappend tables $entry }
            set section $name
            set entry {}
            continue
        }
        if {$section ne $kind} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "unparsed line $number in a \[\[$kind\]\] table: $line"
        }
        if {[catch {toml_value $value} parsed]} { error "line $number: $parsed" }
        dict set entry $key $parsed
    }
    if {$section eq $kind} { lappend tables $entry }
    return $tables
}

# Rows of [[spec]] tables by name, each with the bench of its figure.
proc datasheet::spec_rows {text} {
    set rows {}
    foreach entry [toml_tables $text spec] {
        if {![dict exists $entry name]} { error "a \[\[spec\]\] row has no name" }
        set name [dict get $entry name]
        if {![dict exists $entry figure] || ![regexp {^([^.]+)\.(.+)$} [dict get $entry figure] -> bench figure]} {
            error "row $name has no figure BENCH.NAME"
        }
        if {[dict exists $rows $name]} { error "row $name is given twice" }
        dict set entry bench $bench
        dict set entry quantity $figure
        if {[dict exists $entry stretch] && ![dict get $entry stretch]} { dict unset entry stretch }
        dict set rows $name $entry
    }
    return $rows
}

proc datasheet::pending_items {text} {
    set items {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} { error "unparsed pending line: $line" }
        dict set items $key [string trim $reason]
    }
    return $items
}

proc datasheet::pending_reason {items config row} {
    dict for {key reason} $items {
        if {[string match $key $config:spec:$row]} { return $reason }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc datasheet::place {where} {
    if {![regexp {^([^ ,]+)((?: [^ ,=]+=[^ ,]+)*)(?: sample (\d+))?(?:, (.+))?$} $where -> corner conditions sample statistic]} {
        error "unparsed place: $where"
    }
    set at {}
    foreach pair $conditions {
        lassign [split $pair =] name value
        dict set at $name $value
    }
    return [dict create corner $corner at $at sample $sample statistic $statistic]
}

# Sampled values of one row by corner and conditions.
proc datasheet::samples {text row} {
    results_table::read_values $text
    set found {}
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        lassign [csv::split $line] name where value
        if {$name ne $row} continue
        set point [place $where]
        if {[dict get $point sample] eq ""} continue
        dict lappend found [dict get $point corner] [dict get $point at] $value
    }
    if {[dict size $found] == 0} { error "row $row has no sampled values" }
    set result {}
    dict for {corner pairs} $found {
        set byplace {}
        foreach {at value} $pairs { dict lappend byplace $at $value }
        dict set result $corner $byplace
    }
    return $result
}

proc datasheet::spread {values} {
    if {[llength $values] < 2} { error "a spread needs two values or more, not [llength $values]" }
    set sorted [lsort -real $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set sigma [expr {sqrt($sum / ([llength $values] - 1))}]
    return [list [lindex $sorted 0] [lindex $sorted end] $mean $sigma]
}

proc datasheet::run_label {root} {
    variable commit
    set at [expr {$commit eq "" ? "" : " at commit $commit"}]
    set report [file join $root report.json]
    set values [file join $root spec values.csv]
    if {[file isfile $report]} {
        set data [json::json2dict [slurp $report]]
        if {![dict exists $data name] || ![dict exists $data verdict]} { error "$report has no name or verdict" }
        set kind [expr {[dict get $data verdict] eq "PARTIAL" ? "partial signoff run" : "signoff run"}]
        return "$kind of [dict get $data name]$at, [stamp $report]"
    }
    if {[file isfile $values]} {
        set benches [lsort [glob -nocomplain -type d -tails -directory [file join $root spec] *]]
        return "signoff sim of [join $benches {, }]$at, [stamp $values]"
    }
    error "$root holds no signoff run or sim"
}

proc datasheet::run_verdict {root} {
    set report [file join $root report.json]
    if {![file isfile $report]} { return "none (signoff sim)" }
    set verdict [dict get [json::json2dict [slurp $report]] verdict]
    if {$verdict ni {PASS OPEN PARTIAL FAIL ERROR}} { error "$report has an unknown verdict: $verdict" }
    return "SIGNOFF $verdict"
}

proc datasheet::source_text {netlists cells} {
    foreach netlist $netlists {
        if {$netlist ni {schematic configured layout}} { error "unknown netlist: $netlist" }
    }
    if {"layout" in $netlists} {
        if {[llength $cells] == 0} { return "extracted layout" }
        return "extracted layout of [join $cells { and }]"
    }
    if {[llength $cells] == 0} { return schematic }
    return "schematic, [join $cells { and }] extracted"
}

# Figures printed as "name = number" in a run log, with those required.
proc datasheet::log_figures {text required} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} { dict set found $name $value }
    }
    foreach name $required {
        if {![dict exists $found $name]} { error "figure $name missing from the run log" }
        if {![finite [dict get $found $name]]} {
            error "figure $name is not a number: [dict get $found $name]"
        }
    }
    return $found
}

# Run folders of a bench under the run roots, by corner and sensor.
proc datasheet::run_folders {roots bench} {
    set folders {}
    foreach root $roots {
        foreach folder [glob -nocomplain -type d -directory [file join $root spec $bench] *] {
            set name [file tail $folder]
            if {![regexp {^([a-z0-9_]+?)(?:_rsensor_([0-9.e+]+))?$} $name -> corner rsensor]} continue
            dict set folders $corner [expr {$rsensor eq "" ? "-" : $rsensor}] $folder
        }
    }
    if {[dict size $folders] == 0} { error "no run folder of bench $bench in [join $roots {, }]" }
    return $folders
}

proc datasheet::folder_at {folders bench corner {rsensor -}} {
    if {![dict exists $folders $corner $rsensor]} {
        set at [expr {$rsensor eq "-" ? "" : " with rsensor=$rsensor"}]
        error "no run of bench $bench at $corner$at"
    }
    return [dict get $folders $corner $rsensor]
}

# Roots that hold run folders of a bench.
proc datasheet::bench_roots {roots bench} {
    set found [lmap root $roots {
        if {![file isdirectory [file join $root spec $bench]]} continue
        set root
    }]
    if {[llength $found] == 0} { error "no run folder of bench $bench in [join $roots {, }]" }
    return $found
}

# A bench that simulates no cells on configured netlists is named by what it runs.
proc datasheet::bench_source {roots bench netlists} {
    variable configured_sources
    set cells {}
    foreach root [bench_roots $roots $bench] {
        lappend cells {*}[results_table::extracted_cells [file join $root spec] $bench]
    }
    if {$netlists eq "configured" && [llength $cells] == 0} {
        if {![dict exists $configured_sources $bench]} { error "bench $bench simulates no cells and has no known source" }
        return [dict get $configured_sources $bench]
    }
    return [source_text $netlists [lsort -unique $cells]]
}

proc datasheet::labels {roots} {
    return [join [lsort -unique [lmap root $roots { run_label $root }]] {; }]
}

proc datasheet::bench_labels {roots bench} {
    return [labels [bench_roots $roots $bench]]
}

# Figures of several runs of one configuration, each row at a corner from one
# run alone, and the runs that gave each row.
proc datasheet::merge_values {texts} {
    set values {}
    set providers {}
    set origin {}
    foreach {root text} $texts {
        dict for {name entries} [results_table::read_values $text] {
            foreach entry $entries {
                set corner [lindex $entry 0]
                if {[dict exists $origin $name $corner] && [dict get $origin $name $corner] ne $root} {
                    error "row $name at $corner has figures in two runs, [dict get $origin $name $corner] and $root"
                }
                dict set origin $name $corner $root
                dict lappend values $name $entry
            }
            if {![dict exists $providers $name] || $root ni [dict get $providers $name]} {
                dict lappend providers $name $root
            }
        }
    }
    return [list $values $providers]
}

# ----------------------------------------------------------------------------
# Result rows
# ----------------------------------------------------------------------------
proc datasheet::row_status {spec entries} {
    set failed 0
    foreach entry $entries {
        set value [lindex $entry 1]
        if {[dict exists $spec min] && $value < [dict get $spec min]} { set failed 1 }
        if {[dict exists $spec max] && $value > [dict get $spec max]} { set failed 1 }
    }
    return [expr {$failed ? "not met" : "met"}]
}

proc datasheet::limit_of {name spec} {
    return [results_table::limit_text [dict create $name $spec] $name]
}

proc datasheet::limit_prose {name spec} {
    return [string map {", at most" " and at most"} [limit_of $name $spec]]
}

proc datasheet::unit_of {spec} {
    return [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
}

# One line of the result table, or a pending line where the row has no figure.
proc datasheet::result_line {name spec entries reason source run} {
    variable corners
    set covered [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
    set limit [limit_of $name $spec]
    set unit [unit_of $spec]
    if {[llength $entries] == 0} {
        if {$reason eq ""} { error "row $name has no figure in the runs and is not pending" }
        set cells [lmap corner $corners { expr {$corner in $covered ? "none" : "not run"} }]
        return [list $name $limit $unit {*}$cells "not met, pending: $reason" none none]
    }
    set status [row_status $spec $entries]
    set cells {}
    foreach corner $corners {
        set text [results_table::span $entries $corner]
        if {$corner ni $covered} {
            set text "not run"
        } elseif {$text eq "not run"} {
            set text none
            set status "not met"
        }
        lappend cells $text
    }
    if {$status eq "not met"} {
        foreach corner $corners cell $cells {
            if {$cell eq "none"} { append status ", no figure at $corner" }
        }
        if {$reason ne ""} { append status ", pending: $reason" }
    }
    if {[dict exists $spec stretch]} { append status " (stretch, gates nothing)" }
    return [list $name $limit $unit {*}$cells $status $source $run]
}

proc datasheet::result_lines {specs figures providers pending config} {
    set lines {}
    dict for {name spec} $specs {
        set entries [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
        set reason [pending_reason $pending $config $name]
        set source none
        set run none
        if {[llength $entries] > 0} {
            set roots [dict get $providers $name]
            set netlists [lsort -unique [lmap entry $entries { lindex $entry 3 }]]
            set source [bench_source $roots [dict get $spec bench] $netlists]
            set run [labels $roots]
        }
        lappend lines [result_line $name $spec $entries $reason $source $run]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
proc datasheet::crossed_log {text} {
    set rows {}
    set figures {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match "Not a sign-off.*" $line]} continue
        if {[string match "row *" $line]} {
            if {![regexp {^row (\S+), ([^:]+): (\S+)(?: (\S+))? \((.*)\) at (\S+)(.*)$} $line -> row status value unit limit corner rest]} {
                error "unparsed row line: $line"
            }
            if {![finite $value]} { error "figure of row $row is not a number: $value" }
            set range ""
            regexp {; \d+ values from (\S+) to (\S+)} $rest -> low high
            if {[info exists low]} { set range [list $low $high]; unset low high }
            lappend rows [dict create row $row met [string match met* $status] value $value unit $unit \
                limit $limit corner $corner range $range]
            continue
        }
        if {![regexp {^(\S+) (\S+)((?: \S+=\S+)*): (.+)$} $line -> bench corner conditions pairs]} {
            error "unparsed line: $line"
        }
        set at {}
        foreach pair [string trim $conditions] {
            lassign [split $pair =] name value
            dict set at $name $value
        }
        foreach pair [split $pairs ,] {
            if {![regexp {^\s*([a-z_0-9]+)=(\S+)$} $pair -> name value]} { error "unparsed figure in: $line" }
            lappend figures [dict create bench $bench corner $corner at $at name $name value $value]
        }
    }
    if {[llength $rows] == 0 && [llength $figures] == 0} { error "the log holds no figures" }
    return [dict create rows $rows figures $figures]
}

proc datasheet::crossed_cell {found} {
    set format %.4g
    set low {}
    set high {}
    set met 1
    foreach item $found {
        lassign [expr {[dict get $item range] eq "" ? [list [dict get $item value] [dict get $item value]] : [dict get $item range]}] least greatest
        if {$low eq "" || $least < $low} { set low $least }
        if {$high eq "" || $greatest > $high} { set high $greatest }
        if {![dict get $item met]} { set met 0 }
    }
    set text [format $format $low]
    if {[format $format $low] ne [format $format $high]} { set text "[format $format $low] to [format $format $high]" }
    if {!$met} { append text " (not met)" }
    return $text
}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
# wrdata writes a complex vector as its real and imaginary columns.
proc datasheet::ac_curve {text} {
    set lines [split [string trim $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency v(outp)-v(outn) v(outp)-v(outn)}} {
        error "ac data has an unknown header: [lindex $lines 0]"
    }
    set rows {}
    set last ""
    set turns 0.0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 3} { error "unparsed ac data line: $line" }
        lassign $line frequency real imaginary
        foreach value $line {
            if {![finite $value]} { error "unparsed ac value: $value" }
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0} { error "ac data has a zero output at $frequency Hz" }
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1) + $turns}]
        if {$last ne ""} {
            while {$phase - $last > 180} { set phase [expr {$phase - 360}]; set turns [expr {$turns - 360}] }
            while {$last - $phase > 180} { set phase [expr {$phase + 360}]; set turns [expr {$turns + 360}] }
        }
        set last $phase
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    if {[llength $rows] < 2} { error "ac data holds no curve" }
    return $rows
}

# Input noise spectrum as wrdata writes it, in nV/rtHz.
proc datasheet::noise_spectrum {text} {
    set lines [split [string trim $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency inoise_spectrum}} {
        error "noise data has an unknown header: [lindex $lines 0]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2} { error "unparsed noise data line: $line" }
        foreach value $line {
            if {![finite $value] || $value <= 0} { error "unparsed noise value: $value" }
        }
        lappend rows [list [lindex $line 0] [expr {[lindex $line 1] * 1e9}]]
    }
    if {[llength $rows] < 2} { error "noise data holds no spectrum" }
    return $rows
}

proc datasheet::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} { error "gnuplot: $message" }
}

proc datasheet::data_file {rows} {
    set handle [file tempfile path datasheet.dat]
    foreach row $rows { puts $handle [join $row " "] }
    close $handle
    return $path
}

proc datasheet::plot {png lines files} {
    variable size
    file mkdir [file dirname $png]
    set script [join [list "set terminal pngcairo noenhanced size $size font ',9'" "set output '$png'" {*}$lines] \n]
    set status [catch {gnuplot $script} message]
    foreach file $files { file delete $file }
    if {$status} { error $message }
}

# Clustered bars, one cluster a corner, one bar a title.
proc datasheet::bar_plot {png ylabel titles rows} {
    set path [data_file $rows]
    set parts [list "'$path' using 2:xtic(1) title '[lindex $titles 0]'"]
    set column 3
    foreach title [lrange $titles 1 end] {
        lappend parts "'' using $column title '$title'"
        incr column
    }
    plot $png [list "set style data histograms" "set style histogram clustered gap 1" \
        "set style fill solid 0.8 border -1" "set ylabel '$ylabel'" \
        "set grid ytics" "set key below horizontal" "set yrange \[0:*\]" \
        "plot [join $parts {, }]"] [list $path]
}

proc datasheet::corner_curves {curves columns style} {
    set files {}
    set parts {}
    dict for {corner rows} $curves {
        set path [data_file $rows]
        lappend files $path
        lappend parts "'$path' using $columns with $style title '$corner'"
    }
    return [list $files "plot [join $parts {, }]"]
}

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
proc datasheet::model_record {text header} {
    variable corners
    set lines [split [string trim [string map {\r ""} $text]] \n]
    if {[lindex $lines 0] ne $header} {
        error "the header is '[lindex $lines 0]', not '$header'"
    }
    set names [split $header ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != [llength $names]} { error "unparsed line: $line" }
        set row {}
        foreach name $names value $fields {
            if {$name eq "corner"} {
                if {$value ni $corners} { error "unknown corner in line: $line" }
            } elseif {![finite $value]} {
                error "$name is not a number in line: $line"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    foreach corner $corners {
        if {[llength [model_at $rows $corner]] == 0} { error "no line at $corner" }
    }
    return $rows
}

proc datasheet::model_at {rows corner} {
    return [lmap row $rows { if {[dict get $row corner] ne $corner} continue; set row }]
}

proc datasheet::run_line {text} {
    set lines [lmap line [split $text \n] { if {[string trim $line] eq ""} continue; string trim $line }]
    if {[llength $lines] != 1} { error "a run record must hold one line, not [llength $lines]" }
    return [lindex $lines 0]
}

proc datasheet::band_noise {rows corner} {
    set found [model_at $rows $corner]
    if {[llength $found] != 1} { error "band noise has [llength $found] lines at $corner, not one" }
    return [list [dict get [lindex $found 0] band_noise_uvrms] [dict get [lindex $found 0] spot_20k_nv]]
}

# Largest amplitude up to which the THD stays under the limit, and whether it
# stays under at every amplitude given. An empty amplitude means none did.
proc datasheet::clean_amplitude {rows corner limit} {
    set found [lsort -real -index 1 [lmap row [model_at $rows $corner] {
        list [dict get $row thd_pct] [dict get $row amplitude_mv]
    }]]
    set amplitude ""
    foreach pair $found {
        lassign $pair thd level
        if {$thd >= $limit} { return [list $amplitude 0] }
        set amplitude $level
    }
    return [list $amplitude 1]
}

# Amplitude at which the THD reaches the limit, interpolated in log-log
# between the amplitudes given, or empty where it is not reached between them.
proc datasheet::limit_crossing {rows corner limit} {
    set found [lsort -real -index 0 [lmap row [model_at $rows $corner] {
        list [dict get $row amplitude_mv] [dict get $row thd_pct]
    }]]
    foreach below [lrange $found 0 end-1] above [lrange $found 1 end] {
        lassign $below a1 t1
        lassign $above a2 t2
        if {$t1 < $limit && $t2 >= $limit} {
            if {$t1 <= 0} { return $a2 }
            set share [expr {log($limit / $t1) / log($t2 / $t1)}]
            return [expr {$a1 * exp($share * log($a2 / $a1))}]
        }
    }
    return ""
}

proc datasheet::sense_span {rows corner} {
    set values [lmap row [model_at $rows $corner] { dict get $row sense_mv }]
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc datasheet::outside {values min max} {
    set count 0
    foreach value $values {
        if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} { incr count }
    }
    return $count
}

# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
proc datasheet::section_design {context} {
    variable key_rows
    set rows {}
    foreach {name text} $key_rows {
        set found 0
        foreach line [dict get $context results] {
            if {[lindex $line 0] ne $name} continue
            set found 1
            set entries [dict get $context figures $name]
            if {[llength $entries] == 0} { error "key figure $name has no figure" }
            set values [lsort -real [lmap entry $entries { lindex $entry 1 }]]
            set least [lindex $values 0]
            set greatest [lindex $values end]
            set range [number $least]
            if {[number $least] ne [number $greatest]} { append range " to [number $greatest]" }
            lappend rows [list $text $range [lindex $line 2] [lindex $line 1] "[lindex $line end-1], [lindex $line end]"]
        }
        if {!$found} { error "key figure $name is no row of the specification" }
    }
    return [string cat \
{## 1 Design

Cacmar is a self-calibrating readout channel on SKY130 for a grounded tunnel-magnetoresistive (TMR) element in a battery-powered vibration pickup. Its band runs from 500 Hz to 150 kHz. A 5-bit bias DAC of degenerated PMOS current sources biases the element near 250 mV, and its code is found at start-up by a successive-approximation search for any element between 9.2 and 62.5 kOhm. An AC-coupled common-source stage, a low-gm servo OTA and a degenerated second stage then amplify the element's signal by about 39 dB into a differential output. The channel runs from 1.62 to 1.98 V between -20 and 85 C, and takes a 1 uA reference current and a 1 MHz clock. The input stage and the DAC unit array, which form the core, are drawn in Magic.

The blocks and their connections are shown below.

```
             vdd
              |
   iref --> [bias DAC: reference, filtered gate line, 31 units + base, cascode]
              |  code[4:0], done
   sense -----+-------------------+----------------------+
     |                            |                      |
  sensor (grounded)          C1 60 pF MIM          [comparator] <- vtarget, clk, cmp_enable
                                  |                      | decision
                                gate <-------+      [search logic] -> code, fast, cmp_enable, done, hold
                                  |          |               ^ overload
                          [input stage] -> vop ----> [second stage] -> outp, outn
                                             |            ^
                                      [feedback OTA] -> von (filtered replica)
                                      [overload detector on vop - von]
                                      [bias core, constant gm]
```

The key figures are listed below over the three corners (tt_1v80_27, ss_1v62_m20, ff_1v98_85) and the sensors of each row, with the limits of the specification. Section 4 gives them corner by corner.

} [table {Figure Value Unit Limit {Source and run}} $rows] \n\n]
}

proc datasheet::section_ports {} {
    return \
{## 2 Ports

The channel `cacmar` has the ports below. The system view `cacmar_system` adds `rst_n` and drives `code`, `fast`, `cmp_enable`, `done` and `hold` from its search logic, which reads `decision` and `overload`.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `sense` | inout | Sensor terminal, the other end of the element is grounded |
| `outp`, `outn` | output | Differential output, 1 pF each at the testbench |
| `iref` | input | 1.0 uA reference current, sunk to ground |
| `vtarget` | input | 250 mV calibration target, through 10 kOhm |
| `clk` | input | 1 MHz clock, 5 ns edges, through 1 kOhm |
| `code[4:0]` | input | DAC code |
| `fast` | input | OTA fast-settle mode |
| `cmp_enable` | input | Comparator enable |
| `done` | input | Calibration finished, opens the filter bypasses |
| `hold` | input | Trials ended, lifts the DAC's kick plates to `vdd` |
| `decision` | output | High when `sense` is above `vtarget` |
| `overload` | output | High while `vop - von` is outside the detector's window |
| `rst_n` | input | Search reset, low for at least 1 ms after `vdd` and `iref` are valid and at least 100 us before a later search (`cacmar_system` only) |

}
}

proc datasheet::section_operation {} {
    return \
{## 3 Operation

### 3.1 Calibration

The search sets the DAC code that brings the sensor voltage near 250 mV. After `rst_n` rises, it sets one trial bit every three clock cycles, from bit 4 down. The comparator fires on the falling clock edge of the third cycle, and the bit is kept when `sense` is below `vtarget`. During the trials the servo is in normal mode and the gate side of C1 floats, so `sense` settles against the sensor alone. After the last decision the comparator is disabled and `fast` is asserted for 64 cycles, in which the fast path of the servo brings the gate of the input device back to its operating point. `hold` rises with `fast` and lifts the bottom plates of the DAC's kick capacitors to `vdd` while the follower still drives the gate line. `done` then rises near cycle 80 and opens the bypasses of the DAC gate-line filter and of the replica filter.

The DAC sources 4 to 27.25 uA into the sensor in steps of 0.75 uA. Each of its 31 unit sources and its base source is a pfet_01v8_lvt degenerated by res_high_po, so the current ratios are resistor ratios and the range follows the 1 uA reference. The degeneration brings the current noise of each source close to 4kT I/V_R, well below that of a bare MOS source of the same gate area and headroom (row technique_noise_ratio and section 8.3). An always-on follower of the reference drives the unit gate line through a 3 MOhm, 200 pF filter, which is bypassed until `done`. Each code line puts back, through a small MIM capacitor, the charge that its units kick onto the gate line when they switch.

### 3.2 Amplification

The input device M1 runs at 20 uA at the typical corner, in weak inversion with a 30 kOhm load, and takes the sensor's signal through C1. The servo forces `vop` onto `von`, a filtered replica of the load drop made by a current from the constant-gm core. The drop is therefore proportional to absolute temperature, and the first-stage gain rests on resistor ratios. In normal mode the OTA reaches the gate through about 0.35 nA, so its noise stays small at the input. The second stage is a degenerated NMOS pair with a gain of about 7. The OTA has two transconductors. The normal one is a folded stage of unit devices, sized so that its null at `vop - von` has a sigma under 1.1 mV, which the second stage takes to the output as a random offset of about 6 mV sigma. A follower drives the gate line of its P units from a loop around a reference of the same W/L, and after `done` the line is held through 8 MOhm, which keeps the loop's noise off it (row bias_loop_phase_margin gives the loop's margin). While the search runs (`fast` or `cmp_enable` high, `done` low) the pair of the normal stage sees `von` on both inputs, so the calibration trials do not unbalance it. The fast one has its own pair and is switched on only with `fast`.

A signal present when `fast` falls is held on the gate. The fast loop crosses near 0.7 MHz, so C1 keeps the signal's value at that instant, and a 1 mV tone at its peak leaves about 100 mV at the output, which decays with the servo's high-pass time constant of about 0.7 ms (the `channel` testbench prints the mean over 200 to 300 us after the release as `held_residue_mv`). With no signal at the release, the output starts at the fast-mode null and settles to the normal-mode null, both within 25 mV over the mismatch samples of section 6.

Rows supply_rejection_10k and supply_rejection_100k give the supply's coupling to the input at 10 and 100 kHz with the 10 and 40 kOhm sensors, corner by corner in section 4. The replica filter returns to `vdd` through MIM, the DAC, reference, load and replica resistors stand in n-wells tied to `vdd`, and the kick plates sit at `vdd` after the trials.

### 3.3 Overload

A window detector watches `vop - von` and trips near 38 mV at the typical corner, in proportion to absolute temperature, beyond the second stage's linear range and beyond a 1 mV tone at its peak over its own held residue. After calibration the search reads it through two flops and answers with the settle count, `fast` high for 64 cycles, with `done` and `hold` left high. The detector is ignored during the trials and while a count runs. A 50 mV step at the sensor is recovered within the time of row recovery. A signal large enough to trip the detector on its own runs a settle count whenever it does.

### 3.4 Reset and start-up

While `rst_n` is low the servo runs in fast-settle mode, so the gate of the input device is at its operating point when the search starts. `rst_n` must be held low for at least 1 ms after `vdd` and `iref` are valid, so that the DAC gate line, the cascode bias, the replica filter and the bias of the servo's normal path have settled before the first trial (row servo_bias_reset), and for at least 100 us before any later search, because reset drops the kick plates of the 0 bits and the follower needs that time to restore the gate line. The constant-gm core starts from a 10 us and from a 1 ms supply ramp (rows startup and startup_slow), and the DAC settles after a 10 us ramp within the time of row dac_settling. From a 10 us ramp and a 1 ms reset, with no signal, the output stays within the limit of row powerup_excursion for 3 ms after `done`, the glitch at the release included.

}
}

proc datasheet::section_results {context} {
    set verdicts {}
    foreach config {cacmar input_stage dac_array} {
        foreach root [dict get $context roots $config] {
            lappend verdicts [list $config [run_label $root] [run_verdict $root]]
        }
    }
    set header {Row Limit Unit tt_1v80_27 ss_1v62_m20 ff_1v98_85 Status Source Run}
    set restricted {}
    dict for {name spec} [dict get $context specs] {
        if {[dict exists $spec corners] && [llength [dict get $spec corners]] < 3} {
            set reason [expr {[dict exists $spec reason] ? [dict get $spec reason] : "none given"}]
            lappend restricted [list $name [join [dict get $spec corners] {, }] $reason]
        }
    }
    return [string cat \
{## 4 Results

The tables below give every row of the specification and of the project's own budgets, with its figure at each corner over the sensors and mismatch samples of the row. Where a row covers several sensors or samples, the range is given, and a statistic of samples is marked as such. The Source column names the netlist that the testbench simulated. It is the schematic with estimated wire loads, except for the drawn cells named there, which were simulated from their extraction. In the channel's runs the extraction is reduced, with parallel devices merged and capacitors under 1 fF dropped (`scripts/netlist_reduce.tcl`). The drawn cells' own rows are judged on signoff's full extraction in their own configurations. A row without figures is not met, and its reason is taken from `signoff/pending`.

The runs that made the figures are listed below with their verdicts.

} [table {Configuration Run Verdict} $verdicts] \
{

### 4.1 Rows of the specification

The limits in this table are the specification's.

} [table $header [dict get $context specification]] \
{

### 4.2 Budgets of the project

The rows below are the project's own budgets of the architecture and the cases of the design review, held at every corner like the rows of the specification.

} [table $header [dict get $context budgets]] \
{

The rows below are run at fewer corners than the three, for the reasons that their limits give.

} [table {Row Corners Reason} $restricted] \n\n]
}

proc datasheet::section_crossed {context} {
    set data [dict get $context crossed]
    set corners [dict get $data corners]
    set header [list Row Limit Unit {*}$corners Source]
    set rows {}
    dict for {row cells} [dict get $data rows] {
        lappend rows [list $row [dict get $data limits $row] [dict get $data units $row] \
            {*}[lmap corner $corners { dict get $cells $corner }] [dict get $data sources $row]]
    }
    set described [lmap corner [dict get $data descriptions] {
        lassign $corner name process vdd temp passives
        list `$name` $process "$vdd V" "$temp C" $passives
    }]
    return [string cat \
{## 5 Crossed corners

The locked corners move supply, temperature and passives with the transistors. `make crossed` runs each block's shortest testbench and the calibration testbench, outside CI and without mismatch samples, at the four corners below, which cross them.

} [table {Corner Transistors Supply Temperature {Resistors and capacitors}} $described] \
"

The figures are listed below with the limits of the locked rows. Each is the least and greatest over the sensors of its row, and \"not met\" marks a corner where the row failed. They come from [dict get $data run].

" [table $header $rows] \n\n [dict get $data notes] \
"

The codes and sensor voltages that the calibration testbench found on the nominal die are listed below. They come from the same logs, with the [dict get $data calibration_source].

" [table [list Corner {*}[dict get $data sensors]] [dict get $data calibration]] \n\n]
}

proc datasheet::section_mismatch {context} {
    set data [dict get $context mismatch]
    return [string cat \
"## 6 Mismatch

The sensor voltage after calibration was simulated with ten fixed-seed mismatch samples of the DAC, the sensor, the comparator and the logic at each corner and sensor (row calibration_mismatch). The specification's limit is [dict get $data calibration_limit] mV. The spread is listed below in mV. It comes from the [dict get $data calibration_source], [dict get $data calibration_run].

" [table {Corner Sensor Least Greatest Mean Sigma} [dict get $data calibration]] \
"

The comparator offset sigma over ten fixed-seed samples is listed below in mV (row comparator_offset, a budget of the project of [dict get $data comparator_limit] mV). It comes from the [dict get $data comparator_source], [dict get $data comparator_run].

" [table {Corner Sigma} [dict get $data comparator]] \
"

The output offset after the servo hand-over, with no signal at the release of `fast`, was simulated with ten fixed-seed samples of the channel with the 20 kOhm sensor at each corner. Row output_offset_mismatch reads the output 120 to 220 us after `done`, which is mostly the fast-mode null; row settled_offset_mismatch reads it at the normal-mode operating point, the servo's own null, which no time constant removes. The spread is listed below in mV. It comes from the [dict get $data offset_source], [dict get $data offset_run].

" [table {Row Corner Least Greatest Sigma {Samples outside the limit}} [dict get $data offsets]] \
"

[dict get $data offset_verdict]

"]
}

proc datasheet::section_model {context} {
    set data [dict get $context model]
    return [string cat \
"## 7 Model records

The figures of this section come from the model of the channel, not from transistor-level runs. Each table and plot names the model run that wrote it.

### 7.1 Band noise

The input-referred noise integrated over 500 Hz to 150 kHz and the spot noise at 20 kHz are listed below. They come from the model ([dict get $data noise_run]).

" [table {Corner {Band noise (uV rms)} {Spot noise at 20 kHz (nV/rtHz)}} [dict get $data noise]] \
"

### 7.2 Linearity

The THD of the differential output for a 10 kHz tone at the sensor is plotted below against the tone amplitude at the three corners, with 1% dashed. It comes from the model ([dict get $data linearity_run]).

!\[THD against amplitude, model\]([dict get $data linearity_png])

The largest amplitude given at which the THD stays under 1% is listed below, with the amplitude at which the THD reaches 1%, interpolated in log-log between the amplitudes given. Both come from the model ([dict get $data linearity_run]).

" [table {Corner {Largest amplitude under 1% THD (mV)} {1% THD reached near (mV)}} [dict get $data linearity]] \
"

### 7.3 Calibrated sensor voltage

The sensor voltage after calibration is plotted below against the sensor resistance over 9.2 to 62.5 kOhm, with the limits of row calibration ([dict get $data limit_text] mV). It comes from the model ([dict get $data sensors_run]).

!\[Sensor voltage against sensor resistance, model\]([dict get $data sensors_png])

The least and greatest sensor voltage at each corner are listed below. They come from the model ([dict get $data sensors_run]).

" [table {Corner {Least (mV)} {Greatest (mV)} Status} [dict get $data sensors]] \n\n]
}

proc datasheet::section_curves {context} {
    set data [dict get $context curves]
    return [string cat \
"## 8 Curves

### 8.1 Gain and phase

The gain and phase from the sensor to the differential output are plotted below against frequency at the three corners with the 20 kOhm sensor (testbench `ac`, AC analysis), with the band edges of 500 Hz and 150 kHz dashed. They come from the [dict get $data ac_source], [dict get $data ac_run].

!\[Gain and phase\]([dict get $data ac_png])

### 8.2 Input noise

The input-referred noise with the sensor shorted is plotted below against frequency at the three corners (testbench `noise`, .noise), with the band edges of 500 Hz and 150 kHz dashed. It comes from the [dict get $data noise_source], [dict get $data noise_run].

!\[Input noise spectrum\]([dict get $data spectrum_png])

The input-referred noise at 20 kHz is plotted below by block, summed from the .noise contributions by device path (`scripts/noise_groups.tcl`). It comes from the same runs.

!\[Input noise at 20 kHz by block\]([dict get $data noise_png])

The same figures are listed below in nV/rtHz.

" [table {Corner Total {Input stage} {Second stage} {Feedback OTA} {Bias core}} [dict get $data noise]] \
"

### 8.3 DAC technique

The current noise at 20 kHz of the degenerated DAC at code 28 is plotted below against that of a bare-MOS array of equal current, gate area and typical headroom (testbench `dac_technique`, .noise). The bare array's thermal and flicker parts are shown beside its total. It comes from the [dict get $data technique_source], [dict get $data technique_run].

!\[DAC noise, degenerated against bare MOS\]([dict get $data technique_png])

The same figures are listed below in pA/rtHz.

" [table {Corner Degenerated {Bare MOS} {Bare, thermal} {Bare, flicker} Ratio} [dict get $data technique]] \
"

### 8.4 Calibration

The sensor voltage and the DAC code through the search are plotted below at tt_1v80_27 for the three sensors (testbench `channel`, transient). It comes from the [dict get $data channel_source], [dict get $data channel_run].

!\[Calibration transient\]([dict get $data channel_png])

### 8.5 Drawn cells

The drawn input stage and DAC unit array are shown below, plotted by `make core` from their layouts (`build/layout/input_stage.gds` and `build/layout/dac_array.gds`).

!\[Input stage layout\]([dict get $data input_stage_png])

!\[DAC unit array layout\]([dict get $data dac_array_png])
"]
}

# ----------------------------------------------------------------------------
# Gathering
# ----------------------------------------------------------------------------
proc datasheet::gather_results {context} {
    variable root
    set pending [pending_items [slurp [file join $root signoff pending]]]
    set specification {}
    set budgets {}
    set all {}
    set figures {}
    foreach {config files} {
        cacmar      {signoff/cacmar.limits.toml signoff/cacmar.toml}
        input_stage {signoff/input_stage.limits.toml}
        dac_array   {signoff/dac_array.limits.toml}
    } {
        set texts {}
        foreach run [dict get $context roots $config] {
            set path [file join $run spec values.csv]
            lappend texts $run [slurp $path "signoff run signoff/$config.toml writes it"]
        }
        lassign [merge_values $texts] values providers
        foreach file $files {
            set specs [spec_rows [slurp [file join $root $file]]]
            set lines [result_lines $specs $values $providers $pending $config]
            if {[string match *.limits.toml $file]} {
                lappend specification {*}$lines
            } else {
                lappend budgets {*}$lines
            }
            lappend all {*}$lines
            dict for {name spec} $specs {
                dict set context specs $name $spec
                dict set figures $name [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
            }
        }
        dict for {name roots} $providers { dict set context providers $name $roots }
    }
    dict set context specification $specification
    dict set context budgets $budgets
    dict set context results $all
    dict set context figures $figures
    return $context
}

proc datasheet::gather_crossed {context} {
    variable root
    set folder [dict get $context crossed_dir]
    set benches [dict get $context crossed_benches]
    if {[llength $benches] == 0} { error "no crossed benches are given (-crossed-benches)" }
    set tables [toml_tables [slurp [file join $root benches crossed.toml]] corner]
    set corners [dict get $context crossed_corners]
    if {[llength $corners] == 0} { set corners [lmap corner $tables { dict get $corner name }] }
    set descriptions {}
    foreach corner $corners {
        set chosen [lmap table $tables { if {[dict get $table name] ne $corner} continue; set table }]
        if {[llength $chosen] != 1} { error "crossed corner $corner is not in benches/crossed.toml" }
        set table [lindex $chosen 0]
        set passives [expr {[dict exists $table res] ? [dict get $table res] : "typical"}]
        lappend descriptions [list $corner [dict get $table process] [dict get $table vdd] [dict get $table temp] $passives]
    }

    set found {}
    set figures {}
    set stamps {}
    set cells {}
    foreach bench $benches {
        foreach corner $corners {
            set log [file join $folder $bench.$corner.log]
            set text [slurp $log "make crossed writes it"]
            lappend stamps [file mtime $log]
            if {[catch {crossed_log $text} parsed]} { error "$log: $parsed" }
            foreach item [dict get $parsed rows] {
                dict lappend found [dict get $item row] $item
                dict lappend cells [dict get $item row] {*}[results_table::extracted_cells \
                    [file join $folder $bench.$corner spec] $bench]
            }
            lappend figures {*}[dict get $parsed figures]
        }
    }
    set stamps [lsort -integer $stamps]
    set first [clock format [lindex $stamps 0] -format "%Y-%m-%d %H:%M" -gmt 1]
    set last [clock format [lindex $stamps end] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set run "the logs of `make crossed` written $first to $last"

    set rows {}
    set limits {}
    set units {}
    set sources {}
    set notes {}
    set specs [dict get $context specs]
    dict for {name spec} $specs {
        if {[dict get $spec bench] ni $benches} continue
        if {[dict exists $found $name]} {
            set items [dict get $found $name]
            foreach corner $corners {
                set here [lmap item $items { if {[dict get $item corner] ne $corner} continue; set item }]
                if {[llength $here] == 0} { error "the crossed logs hold no figure of row $name at $corner" }
                dict set rows $name $corner [crossed_cell $here]
            }
            dict set limits $name [limit_of $name $spec]
            dict set units $name [unit_of $spec]
            dict set sources $name [source_text schematic [lsort -unique [dict get $cells $name]]]
        } elseif {[dict exists $spec statistic]} {
            lappend notes "Row $name is a [dict get $spec statistic] over mismatch samples, which the crossed corners do not run, so it has no figure there."
        } elseif {[dict exists $spec samples]} {
            set label "$name (nominal die)"
            foreach corner $corners {
                set values [lmap item $figures {
                    if {[dict get $item bench] ne [dict get $spec bench] || [dict get $item corner] ne $corner
                        || [dict get $item name] ne [dict get $spec quantity]} continue
                    dict get $item value
                }]
                if {[llength $values] == 0} { error "the crossed logs hold no [dict get $spec figure] at $corner" }
                set items [lmap value $values {
                    set met [expr {(![dict exists $spec min] || $value >= [dict get $spec min])
                                   && (![dict exists $spec max] || $value <= [dict get $spec max])}]
                    dict create value $value range "" met $met
                }]
                dict set rows $label $corner [crossed_cell $items]
            }
            dict set limits $label [limit_of $name $spec]
            dict set units $label [unit_of $spec]
            set bench [dict get $spec bench]
            set bench_cells {}
            foreach corner $corners {
                lappend bench_cells {*}[results_table::extracted_cells [file join $folder $bench.$corner spec] $bench]
            }
            dict set sources $label [source_text schematic [lsort -unique $bench_cells]]
            lappend notes "Row $name is judged over mismatch samples, so its nominal figure is given at the crossed corners."
        } else {
            error "the crossed logs hold no figure of row $name"
        }
    }

    # codes of the calibration bench by sensor
    set sensors {}
    set calibration {}
    set codes {}
    foreach item $figures {
        if {[dict get $item bench] ne "calibration" || [dict get $item name] ni {code vsensor}} continue
        if {![dict exists $item at rsensor]} { error "a calibration figure of the crossed logs has no sensor" }
        set rsensor [dict get $item at rsensor]
        if {![finite [dict get $item value]]} { error "calibration [dict get $item name] is not a number" }
        lappend sensors $rsensor
        dict set codes [dict get $item corner] $rsensor [dict get $item name] [dict get $item value]
    }
    set sensors [lsort -real -unique $sensors]
    if {[llength $sensors] == 0} { error "the crossed logs hold no calibration figures" }
    foreach corner $corners {
        set line [list $corner]
        foreach rsensor $sensors {
            if {![dict exists $codes $corner $rsensor code] || ![dict exists $codes $corner $rsensor vsensor]} {
                error "the crossed calibration log at $corner has no code or vsensor for rsensor=$rsensor"
            }
            set code [format %.0f [dict get $codes $corner $rsensor code]]
            lappend line "code $code, [format %.1f [dict get $codes $corner $rsensor vsensor]] mV"
        }
        lappend calibration $line
    }
    set calibration_cells {}
    foreach corner $corners {
        lappend calibration_cells {*}[results_table::extracted_cells [file join $folder calibration.$corner spec] calibration]
    }

    dict set context crossed [dict create corners $corners descriptions $descriptions rows $rows \
        limits $limits units $units sources $sources notes [join $notes " "] run $run \
        sensors [lmap rsensor $sensors { format "%g kOhm" [expr {$rsensor / 1e3}] }] \
        calibration $calibration calibration_source [source_text schematic [lsort -unique $calibration_cells]]]
    return $context
}

proc datasheet::gather_mismatch {context} {
    variable root
    variable corners
    set specs [dict get $context specs]
    set sampled {}
    foreach run [dict get $context providers calibration_mismatch] {
        set sampled [dict merge $sampled [samples [slurp [file join $run spec values.csv]] calibration_mismatch]]
    }
    set calibration {}
    foreach corner $corners {
        if {![dict exists $sampled $corner]} { error "row calibration_mismatch has no samples at $corner" }
        dict for {at values} [dict get $sampled $corner] {
            lassign [spread $values] least greatest mean sigma
            set sensor [expr {[dict exists $at rsensor] ? [format "%g kOhm" [expr {[dict get $at rsensor] / 1e3}]] : "-"}]
            lappend calibration [list $corner $sensor [format %.1f $least] [format %.1f $greatest] \
                [format %.1f $mean] [format %.2f $sigma]]
        }
    }
    set comparator {}
    set entries [dict get $context figures comparator_offset]
    foreach corner $corners {
        lappend comparator [list $corner [results_table::span $entries $corner]]
    }
    set offsets {}
    set outside_total 0
    foreach row {output_offset_mismatch settled_offset_mismatch} {
        set spec [dict get $specs $row]
        set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
        set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
        set sampled {}
        foreach run [dict get $context providers $row] {
            set sampled [dict merge $sampled [samples [slurp [file join $run spec values.csv]] $row]]
        }
        foreach corner $corners {
            if {![dict exists $sampled $corner]} { error "row $row has no samples at $corner" }
            dict for {at values} [dict get $sampled $corner] {
                lassign [spread $values] least greatest mean sigma
                set count [outside $values $min $max]
                incr outside_total $count
                lappend offsets [list $row $corner [format %.1f $least] [format %.1f $greatest] \
                    [format %.1f $sigma] "$count of [llength $values]"]
            }
        }
    }
    set limit [limit_prose output_offset_mismatch [dict get $specs output_offset_mismatch]]
    if {$outside_total > 0} {
        set verdict "Some samples lie outside the limit of $limit mV."
    } else {
        set verdict "Every sample lies inside the limit of $limit mV."
    }
    set offset_roots [dict get $context providers output_offset_mismatch]
    set calibration_roots [dict get $context providers calibration_mismatch]
    set comparator_roots [dict get $context providers comparator_offset]
    set calibration_spec [dict get $specs calibration_mismatch]
    set comparator_spec [dict get $specs comparator_offset]
    dict set context mismatch [dict create calibration $calibration comparator $comparator offsets $offsets \
        offset_verdict $verdict offset_run [labels $offset_roots] \
        offset_source [bench_source $offset_roots offset schematic] \
        calibration_run [labels $calibration_roots] comparator_run [labels $comparator_roots] \
        calibration_limit [limit_prose calibration_mismatch $calibration_spec] \
        comparator_limit [limit_prose comparator_offset $comparator_spec] \
        calibration_source [bench_source $calibration_roots calibration schematic] \
        comparator_source [bench_source $comparator_roots comparator schematic]]
    return $context
}

proc datasheet::gather_model {context} {
    variable corners
    set folder [dict get $context model_dir]
    set plots [dict get $context plots]
    set records {}
    foreach {name header target} {
        band_noise corner,band_noise_uvrms,spot_20k_nv       model-noise
        linearity  corner,amplitude_mv,thd_pct,gain_db       model-linearity
        sensors    corner,rsensor_kohm,code,sense_mv         model-sensors
    } {
        set path [file join $folder $name.csv]
        set text [slurp $path "make $target writes it"]
        if {[catch {model_record $text $header} rows]} { error "$path: $rows" }
        set run_path [file join $folder $name.run]
        set text [slurp $run_path "make $target writes it"]
        if {[catch {run_line $text} line]} { error "$run_path: $line" }
        dict set records $name [dict create rows $rows run $line]
    }

    set noise [lmap corner $corners {
        lassign [band_noise [dict get $records band_noise rows] $corner] band spot
        list $corner [number $band] [number $spot]
    }]

    set linearity {}
    set curves {}
    foreach corner $corners {
        set rows [model_at [dict get $records linearity rows] $corner]
        dict set curves $corner [lsort -real -index 0 [lmap row $rows { list [dict get $row amplitude_mv] [dict get $row thd_pct] }]]
        lassign [clean_amplitude [dict get $records linearity rows] $corner 1.0] amplitude whole
        if {$amplitude eq ""} {
            set text "none, 1% at the smallest amplitude given"
        } elseif {$whole} {
            set text "[number $amplitude], the largest given"
        } else {
            set text [number $amplitude]
        }
        set crossing [limit_crossing [dict get $records linearity rows] $corner 1.0]
        lappend linearity [list $corner $text [expr {$crossing eq "" ? "not reached between the amplitudes given" : [number $crossing]}]]
    }
    set linearity_png [file join $plots model_linearity.png]
    lassign [corner_curves $curves 1:2 linespoints] files command
    plot $linearity_png [list "set logscale x" "set xlabel 'tone amplitude at the sensor (mV)'" \
        "set ylabel 'THD (%)'" "set grid" "set key top left" \
        "set arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 2" $command] $files

    set spec [dict get $context specs calibration]
    set sensors {}
    set curves {}
    foreach corner $corners {
        set rows [model_at [dict get $records sensors rows] $corner]
        dict set curves $corner [lsort -real -index 0 [lmap row $rows { list [dict get $row rsensor_kohm] [dict get $row sense_mv] }]]
        lassign [sense_span [dict get $records sensors rows] $corner] least greatest
        set met [expr {$least >= [dict get $spec min] && $greatest <= [dict get $spec max]}]
        lappend sensors [list $corner [format %.1f $least] [format %.1f $greatest] [expr {$met ? "met" : "not met"}]]
    }
    set sensors_png [file join $plots model_sensors.png]
    lassign [corner_curves $curves 1:2 linespoints] files command
    plot $sensors_png [list "set xlabel 'sensor resistance (kOhm)'" "set ylabel 'sensor voltage (mV)'" \
        "set grid" "set key top center horizontal" "set yrange \[190:285\]" \
        "set arrow from graph 0, first [dict get $spec min] to graph 1, first [dict get $spec min] nohead dashtype 2" \
        "set arrow from graph 0, first [dict get $spec max] to graph 1, first [dict get $spec max] nohead dashtype 2" \
        $command] $files

    dict set context model [dict create noise $noise noise_run [dict get $records band_noise run] \
        linearity $linearity linearity_run [dict get $records linearity run] \
        linearity_png [link $context $linearity_png] \
        sensors $sensors sensors_run [dict get $records sensors run] sensors_png [link $context $sensors_png] \
        limit_text "[dict get $spec min] and [dict get $spec max]"]
    return $context
}

proc datasheet::link {context path} {
    set base [file split [file normalize [file dirname [dict get $context output]]]]
    set target [file split [file normalize $path]]
    if {[lrange $target 0 [llength $base]-1] ne $base} { return [file normalize $path] }
    return [join [lrange $target [llength $base] end] /]
}

# Plot, run and source of one curve.
proc datasheet::credit {context key png roots bench} {
    dict set context curves ${key}_png [link $context $png]
    dict set context curves ${key}_run [bench_labels $roots $bench]
    dict set context curves ${key}_source [bench_source $roots $bench schematic]
    return $context
}

# One data file of a bench at each corner, read by the given procedure.
proc datasheet::corner_data {folders bench name reader {rsensor -}} {
    variable corners
    set curves {}
    foreach corner $corners {
        set path [file join [folder_at $folders $bench $corner $rsensor] $name]
        if {![file isfile $path]} {
            error "$path is missing; the run predates the data lines of benches/$bench.sp and must be repeated"
        }
        if {[catch {$reader [slurp $path]} rows]} { error "$path: $rows" }
        dict set curves $corner $rows
    }
    return $curves
}

proc datasheet::gather_curves {context} {
    variable corners
    set plots [dict get $context plots]

    # gain and phase, 20 kOhm sensor
    set roots [dict get $context roots ac]
    set folders [run_folders $roots ac]
    set curves [corner_data $folders ac ac.dat ac_curve 20000.0]
    set ac_png [file join $plots gain_phase.png]
    lassign [corner_curves $curves 1:2 lines] gain_files gain_command
    lassign [corner_curves $curves 1:3 lines] phase_files phase_command
    plot $ac_png [list "set multiplot layout 2,1" "set logscale x" "set format x '%.0s%c'" "set grid" \
        "set xrange \[1:1e8\]" "set key bottom center" \
        "set arrow 1 from 500, graph 0 to 500, graph 1 nohead dashtype 2" \
        "set arrow 2 from 150e3, graph 0 to 150e3, graph 1 nohead dashtype 2" \
        "set ylabel 'gain (dB)'" "set yrange \[0:45\]" $gain_command \
        "set xlabel 'frequency (Hz)'" "set ylabel 'phase (deg)'" "set autoscale y" "unset key" $phase_command \
        "unset multiplot"] [concat $gain_files $phase_files]
    set context [credit $context ac $ac_png $roots ac]

    # input noise spectrum
    set roots [dict get $context roots noise]
    set folders [run_folders $roots noise]
    set curves [corner_data $folders noise noise_spectrum.dat noise_spectrum]
    set spectrum_png [file join $plots input_noise_spectrum.png]
    lassign [corner_curves $curves 1:2 lines] files command
    plot $spectrum_png [list "set logscale xy" "set format x '%.0s%c'" "set grid" \
        "set xrange \[100:1e6\]" "set key top right" \
        "set arrow 1 from 500, graph 0 to 500, graph 1 nohead dashtype 2" \
        "set arrow 2 from 150e3, graph 0 to 150e3, graph 1 nohead dashtype 2" \
        "set xlabel 'frequency (Hz)'" "set ylabel 'input noise (nV/rtHz)'" $command] $files
    dict set context curves spectrum_png [link $context $spectrum_png]

    # input noise by block
    set groups {vn_input_stage_20k vn_second_stage_20k vn_ota_20k vn_bias_20k}
    set noise {}
    set bars {}
    foreach corner $corners {
        set folder [folder_at $folders noise $corner]
        set total [dict get [log_figures [slurp [file join $folder run.log]] vn_20k] vn_20k]
        set parts [log_figures [slurp [file join $folder post.log]] $groups]
        set values [list $total {*}[lmap group $groups { dict get $parts $group }]]
        lappend noise [list $corner {*}[lmap value $values { number $value }]]
        lappend bars [list $corner {*}$values]
    }
    set noise_png [file join $plots input_noise.png]
    bar_plot $noise_png "input noise at 20 kHz (nV/rtHz)" \
        {total {input stage} {second stage} {feedback OTA} {bias core}} $bars
    dict set context curves noise $noise
    set context [credit $context noise $noise_png $roots noise]

    # degenerated against bare DAC
    set roots [dict get $context roots dac_technique]
    set folders [run_folders $roots dac_technique]
    set names {in_degenerated in_bare in_bare_thermal in_bare_flicker noise_ratio}
    set technique {}
    set bars {}
    foreach corner $corners {
        set folder [folder_at $folders dac_technique $corner]
        set found [log_figures [slurp [file join $folder run.log]] $names]
        set values [lmap name $names { dict get $found $name }]
        lappend technique [list $corner {*}[lmap value $values { number $value }]]
        lappend bars [list $corner {*}[lrange $values 0 3]]
    }
    set technique_png [file join $plots dac_technique.png]
    bar_plot $technique_png "DAC noise at 20 kHz, code 28 (pA/rtHz)" \
        {degenerated {bare MOS} {bare MOS, thermal} {bare MOS, flicker}} $bars
    dict set context curves technique $technique
    set context [credit $context technique $technique_png $roots dac_technique]

    # calibration transient at the typical corner
    set roots [dict get $context roots channel]
    set folders [run_folders $roots channel]
    set files {}
    set sense_parts {}
    set code_parts {}
    foreach rsensor {10000.0 20000.0 40000.0} {
        set folder [folder_at $folders channel tt_1v80_27 $rsensor]
        set path [file join $folder channel.dat]
        if {[catch {channel_report::waveforms [slurp $path]} rows]} { error "$path: $rows" }
        set rows [lmap row $rows { if {[lindex $row 0] > 100e-6} break; set row }]
        set file [data_file $rows]
        lappend files $file
        set title "[format %g [expr {$rsensor / 1e3}]] kOhm"
        lappend sense_parts "'$file' using (\$1*1e6):(\$2*1e3) with lines title '$title'"
        lappend code_parts "'$file' using (\$1*1e6):5 with steps title '$title'"
    }
    set channel_png [file join $plots calibration.png]
    plot $channel_png [list "set multiplot layout 2,1" "set grid" "set xrange \[0:100\]" \
        "set ylabel 'sense (mV)'" "set key top right" "plot [join $sense_parts {, }]" \
        "set xlabel 'time (us)'" "set ylabel 'code'" "set yrange \[0:32\]" "unset key" \
        "plot [join $code_parts {, }]" "unset multiplot"] $files
    set context [credit $context channel $channel_png $roots channel]

    # drawn cells, plotted by make core
    foreach cell {input_stage dac_array} {
        set png [file join $plots $cell.png]
        if {![file isfile $png]} { error "$png is missing (make core plots it)" }
        dict set context curves ${cell}_png [link $context $png]
    }
    return $context
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
proc datasheet::main {arguments} {
    variable root
    set build [file join $root build]
    variable commit
    set options [dict create -build "" -model "" -crossed "" -plots "" -crossed-benches "" -crossed-corners "" -commit ""]
    set overrides {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$option eq "-runs"} {
            if {![regexp {^([a-z_]+)=(.+)$} $value -> name pattern]} { error "-runs takes NAME=FOLDERS, not $value" }
            set folders [lsort [glob -nocomplain -type d $pattern]]
            if {[llength $folders] == 0} { error "-runs $name: no folder matches $pattern" }
            dict lappend overrides $name {*}$folders
        } elseif {[dict exists $options $option]} {
            dict set options $option $value
        } else {
            error "unknown option $option"
        }
    }
    if {[llength $arguments] != 1} {
        error "usage: datasheet.tcl ?-build DIR? ?-model DIR? ?-crossed DIR? ?-plots DIR? ?-commit HASH? -crossed-benches LIST ?-crossed-corners LIST? ?-runs NAME=FOLDERS ...? DATASHEET"
    }
    set output [lindex $arguments 0]
    if {[dict get $options -build] ne ""} { set build [dict get $options -build] }
    set commit [dict get $options -commit]
    set defaults [dict create model [file join $build model] crossed [file join $build crossed] \
        plots [file join [file dirname $output] plots]]
    foreach name {model crossed plots} {
        if {[dict get $options -$name] eq ""} { dict set options -$name [dict get $defaults $name] }
    }

    set roots {}
    foreach config {cacmar input_stage dac_array} {
        dict set roots $config [list [file join $build signoff $config]]
    }
    foreach bench {ac noise dac_technique channel} {
        dict set roots $bench [dict get $roots cacmar]
    }
    dict for {name folders} $overrides {
        if {![dict exists $roots $name]} { error "-runs names an unknown run: $name" }
        dict set roots $name $folders
    }

    set context [dict create output $output roots $roots plots [dict get $options -plots] \
        model_dir [dict get $options -model] crossed_dir [dict get $options -crossed] \
        crossed_benches [dict get $options -crossed-benches] crossed_corners [dict get $options -crossed-corners]]
    set context [gather_results $context]
    set context [gather_crossed $context]
    set context [gather_mismatch $context]
    set context [gather_model $context]
    set context [gather_curves $context]

    set text [string cat \
        "# Cacmar datasheet\n\n" \
        "<!-- generated by scripts/datasheet.tcl through make datasheet; edit the generator, not this file -->\n\n" \
        "This datasheet is generated by `make datasheet` (`scripts/datasheet.tcl`) from the runs named in it, and is committed with its generator.\n\n" \
        [section_design $context] [section_ports] [section_operation] [section_results $context] \
        [section_crossed $context] [section_mismatch $context] [section_model $context] [section_curves $context]]

    # The datasheet is written whole or not at all.
    file mkdir [file dirname $output]
    set partial $output.partial
    set handle [open $partial w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $partial $output
    puts "datasheet written to $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
