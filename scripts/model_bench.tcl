# ----------------------------------------------------------------------------
# model_bench.tcl : model parameters from block benches, gain check
# ----------------------------------------------------------------------------

package require fileutil

namespace eval model_bench {
    variable decks  {dac input_stage feedback_ota second_stage}
    variable sensor 20e3
}

# ----------------------------------------------------------------------------
# Figures printed by a deck
# ----------------------------------------------------------------------------
# Every "name = value" line whose value is a number. A later line of the same
# name wins, as in signoff.
proc model_bench::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_bench::require {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where printed no $name"
        }
    }
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
# Input noise of the form en^2 = enw^2 (1 + fcorner / f), through two spot
# values. A spectrum that does not fall with frequency has no flicker part.
proc model_bench::noise_fit {en_low f_low en_high f_high} {
    if {$en_low <= 0 || $en_high <= 0 || $f_low <= 0 || $f_high <= $f_low} {
        error "noise fit needs positive spots at rising frequencies"
    }
    set ratio [expr {($en_low / $en_high) ** 2}]
    if {$ratio <= 1} {
        return [list $en_high 0.0]
    }
    set fcorner [expr {($ratio - 1) / (1.0 / $f_low - $ratio / $f_high)}]
    if {$fcorner <= 0} {
        error "noise spots of $en_low and $en_high fall faster than 1/f"
    }
    set enw [expr {$en_high / sqrt(1 + $fcorner / $f_high)}]
    return [list $enw $fcorner]
}

# A DC transfer written by wrdata: a header and two columns, input rising.
proc model_bench::read_curve {path} {
    if {![file isfile $path]} {
        error "no transfer curve $path"
    }
    set lines [split [string trim [fileutil::cat $path]] \n]
    if {[llength [lindex $lines 0]] != 2 || [string is double -strict [lindex $lines 0 0]]} {
        error "$path has no header of two vector names"
    }
    set curve {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != 2
                || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "line $number of $path cannot be parsed"
        }
        if {[llength $curve] > 0 && [lindex $line 0] <= [lindex $curve end-1]} {
            error "the input does not rise at line $number of $path"
        }
        lappend curve {*}$line
    }
    if {[llength $curve] < 10} {
        error "$path holds fewer than five points"
    }
    return $curve
}

# Saturation voltage of vout = vsat tanh(gain vin / vsat), least squares over
# a large-signal transfer, by golden section on a log scale. The curve must
# compress, or the fit has no minimum inside its range.
proc model_bench::saturation_fit {gain curve} {
    set error_of {{gain curve vsat} {
        set sum 0.0
        foreach {vin vout} $curve {
            set sum [expr {$sum + ($vsat * tanh($gain * $vin / $vsat) - $vout) ** 2}]
        }
        return $sum
    }}
    set low [expr {log(1e-3)}]
    set high [expr {log(1e2)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < 100} {incr step} {
        set first [expr {$high - $ratio * ($high - $low)}]
        set second [expr {$low + $ratio * ($high - $low)}]
        if {[apply $error_of $gain $curve [expr {exp($first)}]]
                < [apply $error_of $gain $curve [expr {exp($second)}]]} {
            set high $second
        } else {
            set low $first
        }
    }
    set vsat [expr {exp(($low + $high) / 2)}]
    if {$vsat > 0.99 * 1e2 || $vsat < 1.01 * 1e-3} {
        error "the transfer does not compress within the fit's range"
    }
    return $vsat
}

# Spot noise ahead of a one-pole filter at fpole.
proc model_bench::unfiltered {spot f fpole} {
    return [expr {$spot * sqrt(1 + ($f / $fpole) ** 2)}]
}

# Gate noise without the parts that the model gives sources of their own:
# the replica's, which reaches the output as von against vop, and the
# servo's current on the gate capacitance.
proc model_bench::gate_share {total parts} {
    set rest [expr {$total ** 2}]
    foreach part $parts {
        set rest [expr {$rest - $part ** 2}]
    }
    if {$rest <= 0} {
        error "noise parts [join $parts {, }] exceed the total $total"
    }
    return [expr {sqrt($rest)}]
}

# Spot noise voltage of a current on a capacitance.
proc model_bench::on_capacitance {current f capacitance} {
    return [expr {$current / (2 * acos(-1) * $f * $capacitance)}]
}

# The smaller of the two current limits, which sets the slew.
proc model_bench::weaker {high low} {
    if {$high <= 0 || $low <= 0} {
        error "current limits $high and $low are not both positive"
    }
    return [expr {min($high, $low)}]
}

# Half width of the overload window in volts, from its trip points in mV.
proc model_bench::window {high_mv low_mv} {
    if {$high_mv <= 0 || $low_mv >= 0} {
        error "trip points $high_mv and $low_mv mV do not bracket zero"
    }
    return [expr {($high_mv - $low_mv) / 2e3}]
}

proc model_bench::gain_error {model_db transistor_db} {
    return [expr {abs($model_db - $transistor_db)}]
}

# ----------------------------------------------------------------------------
# Model parameters from the block figures
# ----------------------------------------------------------------------------
proc model_bench::parameters {dac input ota second curve detector} {
    require $dac {ibase istep vref_drop cdac} "the DAC bench"
    require $input {vg0 vop0 vos_ota a1_10k a1_1k a1_100k cin c1 f1 en_1k en_10k en_100k
        von_1k von_10k von_100k rout1 gm1_2} "the input stage bench"
    require $ota {gm_normal gm_fast fota imax_high_normal imax_low_normal imax_high_fast
        imax_low_fast von0 fvon inota_1k inota_10k inota_100k} "the OTA bench"
    require $second {a2 f2 vcm2} "the second stage bench"
    require $detector {trip_high_mv trip_low_mv} "the overload detector bench"

    set rout1 [dict get $input rout1]
    set a1 [dict get $input a1_10k]
    if {$rout1 <= 0 || $a1 <= 0} {
        error "input stage load $rout1 or gain $a1 is not positive"
    }
    # replica noise at its source, then the rest referred to the gate
    set fvon [dict get $ota fvon]
    lassign [noise_fit [unfiltered [dict get $input von_1k] 1e3 $fvon] 1e3 \
        [unfiltered [dict get $input von_10k] 1e4 $fvon] 1e4] envon fcorner_von
    lassign [noise_fit [dict get $ota inota_1k] 1e3 [dict get $ota inota_100k] 1e5] \
        inota fcorner_ota
    set cgate [expr {[dict get $input c1] + [dict get $input cin]}]
    set en_10k [gate_share [dict get $input en_10k] [list \
        [expr {[dict get $input von_10k] / $a1}] \
        [on_capacitance [dict get $ota inota_10k] 1e4 $cgate]]]
    set en_100k [gate_share [dict get $input en_100k] [list \
        [expr {[dict get $input von_100k] / [dict get $input a1_100k]}] \
        [on_capacitance [dict get $ota inota_100k] 1e5 $cgate]]]
    lassign [noise_fit $en_10k 1e4 $en_100k 1e5] enw fcorner
    set a2 [dict get $second a2]
    set vsat2 [saturation_fit $a2 $curve]

    return [dict create \
        ibase      [dict get $dac ibase] \
        istep      [dict get $dac istep] \
        vref_drop  [dict get $dac vref_drop] \
        cdac       [dict get $dac cdac] \
        c1         [dict get $input c1] \
        cin        [dict get $input cin] \
        gm1        [expr {$a1 / $rout1}] \
        gm1_2      [dict get $input gm1_2] \
        rout1      $rout1 \
        cout1      [expr {1 / (2 * acos(-1) * [dict get $input f1] * $rout1)}] \
        vg0        [dict get $input vg0] \
        vop0       [dict get $input vop0] \
        enw        $enw \
        fcorner    $fcorner \
        gm_normal  [dict get $ota gm_normal] \
        gm_fast    [dict get $ota gm_fast] \
        fota       [dict get $ota fota] \
        imax_norm  [weaker [dict get $ota imax_high_normal] [dict get $ota imax_low_normal]] \
        imax_fast  [weaker [dict get $ota imax_high_fast] [dict get $ota imax_low_fast]] \
        vos_ota    [dict get $input vos_ota] \
        inota      $inota \
        fcorner_ota $fcorner_ota \
        von0       [dict get $ota von0] \
        fvon       $fvon \
        envon      $envon \
        fcorner_von $fcorner_von \
        a2         $a2 \
        vsat2      $vsat2 \
        f2         [dict get $second f2] \
        vcm2       [dict get $second vcm2] \
        vtrip      [window [dict get $detector trip_high_mv] [dict get $detector trip_low_mv]]]
}

proc model_bench::model_card {parameters} {
    set lines [list ".model cacmar_model cacmar_model"]
    dict for {name value} $parameters {
        lappend lines [format "+ %-10s = %.6g" $name $value]
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# The deck's title line stays first, then the corner's header and the cells.
# Parameters that an earlier deck found go in ahead of the control block,
# because the last .param of a name wins over the deck's own default.
proc model_bench::deck {template header netlist root {parameters {}}} {
    set lines [split [string map [list {$ROOT} $root] $template] \n]
    set settings {}
    dict for {name value} $parameters {
        lappend settings ".param $name = $value"
    }
    set at [lsearch -regexp $lines {(?i)^\s*\.(control|end)\y}]
    if {$at < 0} {
        error "deck has neither a control block nor an end line"
    }
    set body [linsert [lrange $lines 1 end] [expr {$at - 1}] {*}$settings]
    return [join [concat [list [lindex $lines 0] ".include \"$header\"" \
        ".include \"$netlist\""] $body] \n]
}

# A deck runs in the run folder, and any ngspice error voids the bench.
proc model_bench::run_ngspice {name text folder} {
    fileutil::writeFile [file join $folder $name.sp] $text
    set previous [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $previous
    set output [fileutil::cat [file join $folder $name.log]]
    if {$status != 0} {
        error "ngspice failed on $name: $message"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|aborted|failed!} $line]} {
            error "ngspice on $name: [string trim $line]"
        }
    }
    return $output
}

proc model_bench::simulate {name text folder} {
    return [figures [run_ngspice $name $text $folder]]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
proc model_bench::run {root header netlist folder} {
    variable decks
    variable sensor

    # the channel's own includes name the project as $ROOT
    set ::env(ROOT) $root
    foreach name $decks {
        set template($name) [fileutil::cat [file join $root benches model $name.sp]]
    }

    # blocks, each at the operating point the one before it found
    set dac [simulate dac [deck $template(dac) $header $netlist $root] $folder]
    set input [simulate input_stage \
        [deck $template(input_stage) $header $netlist $root] $folder]
    set ota [simulate feedback_ota [deck $template(feedback_ota) $header $netlist $root \
        [dict create vg0 [dict get $input vg0] von0 [dict get $input von0]]] $folder]
    set second [simulate second_stage [deck $template(second_stage) $header $netlist $root \
        [dict create von0 [dict get $input von0]]] $folder]
    set detector [simulate overload_detector [deck [fileutil::cat \
        [file join $root benches overload_detector.sp]] $header $netlist $root] $folder]

    set curve [read_curve [file join $folder second_stage_curve.data]]
    set parameters [parameters $dac $input $ota $second $curve $detector]
    fileutil::writeFile [file join $folder cacmar_model.sp] [model_card $parameters]

    # the same bench around the transistors and around the model
    set channel [fileutil::cat [file join $root benches model channel.sp]]
    set ports "vdd 0 sense outp outn iref vtarget clk code4 code3 code2 code1 code0\n+ fast cmp_enable done hold decision overload"
    fileutil::writeFile [file join $folder channel_instance.sp] \
        ".include \"$root/spice/cacmar.sp\"\nxchan $ports cacmar\n"
    set transistors [simulate channel_transistors \
        [deck $channel $header $netlist $root [dict create rsensor $sensor]] $folder]
    fileutil::writeFile [file join $folder channel_instance.sp] \
        ".include cacmar_model.sp\nnchan $ports cacmar_model\n"
    set model [simulate channel_model \
        [deck $channel $header $netlist $root [dict create rsensor $sensor]] $folder]
    set gains {gain_1k gain_10k gain_150k}
    require $transistors $gains "the transistor channel"
    require $model $gains "the model channel"

    set result $parameters
    dict set result gain_transistors [dict get $transistors gain_10k]
    dict set result gain_model [dict get $model gain_10k]
    foreach gain $gains error {gain_error_1k gain_error gain_error_150k} {
        dict set result $error [gain_error [dict get $model $gain] [dict get $transistors $gain]]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "model_bench: $name is not set; run it as the signoff bench model"
            exit 2
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {model_bench::run $root $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_DIR)} result]} {
        puts stderr "model_bench: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-16s = %.6g" $name $value]
    }
}
