# ----------------------------------------------------------------------------
# model_records.tcl : long model runs recorded for the datasheet
# ----------------------------------------------------------------------------
# Usage: tclsh model_records.tcl noise|linearity|sensors MODEL_DIR "RUN NAME"
# MODEL_DIR holds CORNER/cacmar_model.sp from the model bench at each corner.

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]
source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

namespace eval model_records {
    variable corners    {tt_1v80_27 ss_1v62_m20 ff_1v98_85}
    variable amplitudes {0.5e-3 1e-3 2e-3 5e-3 10e-3 15e-3 20e-3 25e-3 30e-3}
    variable frequency  10e3
    variable sensors    25
    variable rmin       9.2e3
    variable rmax       62.5e3
}

# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------
proc model_records::corner_vdd {corner} {
    if {![regexp {^[a-z]+_(\d)v(\d\d)_m?\d+$} $corner -> volts hundredths]} {
        error "corner $corner names no supply"
    }
    return "$volts.$hundredths"
}

# THD and fundamental of ngspice's fourier listing for one vector.
proc model_records::fourier {text} {
    if {![regexp {No\. Harmonics:\s*\d+,\s*THD:\s*(\S+)\s*%} $text -> thd]} {
        error "no fourier listing"
    }
    if {![regexp -line {^\s*1\s+(\S+)\s+(\S+)\s+\S+\s+1\s} $text -> frequency magnitude]} {
        error "fourier listing has no fundamental"
    }
    foreach value [list $thd $frequency $magnitude] {
        if {![string is double -strict $value]} { error "unparsed fourier value: $value" }
    }
    return [dict create thd_pct $thd frequency $frequency magnitude $magnitude]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# The record's folder for one corner, with the model card of that corner.
proc model_records::prepare {root model_dir corner} {
    set folder [file join $model_dir records $corner]
    set card [file join $model_dir $corner cacmar_model.sp]
    set osdi [file join $root build model cacmar.osdi]
    file mkdir $folder
    fileutil::writeFile [file join $folder .spiceinit] \
        "set num_threads=1\nosdi '$osdi'\n"
    fileutil::writeFile [file join $folder header.spice] \
        ".param vdd = [corner_vdd $corner]\n"
    file copy -force $card [file join $folder cacmar_model.sp]
    return $folder
}

proc model_records::run_deck {root folder name template parameters} {
    set text [model_bench::deck $template [file join $folder header.spice] \
        [file join $folder cacmar_model.sp] $root $parameters]
    return [model_bench::run_ngspice $name $text $folder]
}

proc model_records::noise {root model_dir} {
    variable corners
    set template [fileutil::cat [file join $root benches model band_noise.sp]]
    set rows [list "corner,band_noise_uvrms,spot_20k_nv"]
    foreach corner $corners {
        set folder [prepare $root $model_dir $corner]
        set figures [model_bench::figures [run_deck $root $folder band_noise $template {}]]
        model_bench::require $figures {band_noise spot_20k} "the band noise deck"
        lappend rows [format "%s,%.4g,%.4g" $corner \
            [expr {[dict get $figures band_noise] * 1e6}] \
            [expr {[dict get $figures spot_20k] * 1e9}]]
    }
    return $rows
}

proc model_records::linearity {root model_dir} {
    variable corners
    variable amplitudes
    variable frequency
    set template [fileutil::cat [file join $root benches model linearity.sp]]
    set rows [list "corner,amplitude_mv,thd_pct,gain_db"]
    foreach corner $corners {
        set folder [prepare $root $model_dir $corner]
        foreach amplitude $amplitudes {
            set text [run_deck $root $folder linearity $template \
                [dict create amplitude $amplitude]]
            set result [fourier $text]
            if {abs([dict get $result frequency] - $frequency) > 1} {
                error "fourier fundamental at [dict get $result frequency] Hz"
            }
            lappend rows [format "%s,%.4g,%.4g,%.4g" $corner [expr {$amplitude * 1e3}] \
                [dict get $result thd_pct] \
                [expr {20 * log10([dict get $result magnitude] / $amplitude)}]]
        }
    }
    return $rows
}

# Sensors spaced evenly in log between the ends of the range.
proc model_records::sensor_values {count low high} {
    if {$count < 2 || $low <= 0 || $high <= $low} {
        error "sensor range $low to $high in $count steps is not a range"
    }
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$low * ($high / $low) ** (double($k) / ($count - 1))}]
    }
    return $values
}

# The logic bench's deck with the corner's supply and model card in place of
# its defaults.
proc model_records::search_deck {template root rsensor vdd card} {
    set text [logic_bench::deck $template $root $rsensor 0]
    if {![regsub -line {^\.param vdd\s*=.*$} $text ".param vdd = $vdd" text]} {
        error "the search deck sets no default vdd"
    }
    if {![regsub -line {^\.model cacmar_model cacmar_model .*$} $text \
            [string map {\\ \\\\ & \\&} ".include \"$card\""] text]} {
        error "the search deck has no model line"
    }
    return $text
}

# Code and sense voltage once done has risen, at the end of the run.
proc model_records::calibrated {waves} {
    set time [lindex [dict get $waves time] end]
    if {![logic_bench::bit_at $waves done $time]} {
        error "done has not risen by the end of the run"
    }
    return [list [logic_bench::code_at $waves $time] \
        [logic_bench::value_at $waves sense $time]]
}

proc model_records::sensors {root model_dir} {
    variable corners
    variable sensors
    variable rmin
    variable rmax
    set template [fileutil::cat [file join $root benches logic.sp]]
    set rows [list "corner,rsensor_kohm,code,sense_mv"]
    foreach corner $corners {
        set folder [prepare $root $model_dir $corner]
        foreach rsensor [sensor_values $sensors $rmin $rmax] {
            set text [search_deck $template $root $rsensor [corner_vdd $corner] \
                [file join $folder cacmar_model.sp]]
            lassign [calibrated [logic_bench::run_search $text $root \
                [file join $folder search]]] code sense
            lappend rows [format "%s,%.4g,%d,%.4g" $corner [expr {$rsensor / 1e3}] $code \
                [expr {$sense * 1e3}]]
        }
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh model_records.tcl noise|linearity|sensors MODEL_DIR \"RUN NAME\""
        exit 2
    }
    lassign $argv record model_dir run
    set root [file dirname [file dirname [file normalize [info script]]]]
    set names {noise band_noise linearity linearity sensors sensors}
    if {![dict exists $names $record]} {
        puts stderr "model_records: unknown record $record"
        exit 2
    }
    if {[catch {model_records::$record $root $model_dir} rows]} {
        puts stderr "model_records: $rows"
        exit 1
    }
    set name [dict get $names $record]
    fileutil::writeFile [file join $model_dir $name.csv] "[join $rows \n]\n"
    fileutil::writeFile [file join $model_dir $name.run] "$run\n"
    puts [join $rows \n]
}
