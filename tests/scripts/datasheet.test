# ----------------------------------------------------------------------------
# datasheet.test : tests of the datasheet generator
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases datasheet]

proc case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Configurations and open items
# ----------------------------------------------------------------------------
test spec_rows {rows keep file order, bench, limits, corners and stretch} -body {
    set rows [datasheet::spec_rows [case limits.toml]]
    list [dict keys $rows] [dict get $rows gain bench] [dict get $rows gain min] \
        [dict get $rows power corners] [dict exists $rows input_noise_stretch stretch] \
        [dict get $rows comparator_offset statistic]
} -result {{gain input_noise_stretch power comparator_offset calibration_mismatch model_gain} ac 36 tt_1v80_27 1 sigma}

test spec_rows_other_tables {corners and benches are no rows} -body {
    dict exists [datasheet::spec_rows [case limits.toml]] tt_1v80_27
} -result 0

test spec_rows_garbled {a line of a row that is no key and value fails} -body {
    datasheet::spec_rows [string map {{max    = 0.5} {max 0.5}} [case limits.toml]]
} -returnCodes error -match glob -result {unparsed line * in a \[\[spec\]\] table: max 0.5}

test spec_rows_bad_value {a value of no known form fails} -body {
    datasheet::spec_rows [string map {{max    = 0.5} {max    = half}} [case limits.toml]]
} -returnCodes error -match glob -result {line *: unparsed value: half}

test spec_rows_no_figure {a row without a figure fails} -body {
    datasheet::spec_rows [string map {{figure = "model.gain_error"} {}} [case limits.toml]]
} -returnCodes error -result {row model_gain has no figure BENCH.NAME}

test pending_reason {a row's reason is found, also through a pattern} -body {
    set items [datasheet::pending_items [case pending]]
    list [datasheet::pending_reason $items cases model_gain] \
        [datasheet::pending_reason $items cases logic_reset] \
        [datasheet::pending_reason $items cases gain]
} -result {{the model is not written yet} {the logic bench is not written yet} {}}

test pending_garbled {a pending line without a reason fails} -body {
    datasheet::pending_items "cases:spec:gain\n"
} -returnCodes error -result {unparsed pending line: cases:spec:gain}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
test place {corner, conditions, sample and statistic are split} -body {
    list [datasheet::place "tt_1v80_27 rsensor=10000.0 sample 3"] \
        [datasheet::place "ss_1v62_m20, sigma of 10 samples"]
} -result {{corner tt_1v80_27 at {rsensor 10000.0} sample 3 statistic {}} {corner ss_1v62_m20 at {} sample {} statistic {sigma of 10 samples}}}

test place_garbled {a place with a stray word fails} -body {
    datasheet::place "tt_1v80_27 hot"
} -returnCodes error -result {unparsed place: tt_1v80_27 hot}

test samples {sampled values are grouped by corner and sensor} -body {
    dict get [datasheet::samples [case values.csv] calibration_mismatch] tt_1v80_27
} -result {{rsensor 10000.0} {246.0 250.0 248.0} {rsensor 40000.0} {252.0 244.0}}

test samples_none {a row without samples fails} -body {
    datasheet::samples [case values.csv] gain
} -returnCodes error -result {row gain has no sampled values}

test spread_known {least, greatest, mean and sample sigma} -body {
    lmap value [datasheet::spread {246.0 250.0 248.0}] { format %.3f $value }
} -result {246.000 250.000 248.000 2.000}

test spread_orders {the spread is the same whichever value comes first} -body {
    list [datasheet::spread {1.0 5.0 3.0}] [datasheet::spread {5.0 3.0 1.0}]
} -result {{1.0 5.0 3.0 2.0} {1.0 5.0 3.0 2.0}}

test spread_single {one value gives no spread} -body {
    datasheet::spread {1.0}
} -returnCodes error -result {a spread needs two values or more, not 1}

test merge_values {rows of several runs are merged with the runs that gave them} -body {
    set one "row,where,value,unit,netlist\ngain,tt_1v80_27,39.4,dB,schematic\n"
    set two "row,where,value,unit,netlist\ngain,ss_1v62_m20,39.1,dB,schematic\nlogic_codes,tt_1v80_27,32,,configured\n"
    lassign [datasheet::merge_values [list first $one second $two]] values providers
    list [lmap entry [dict get $values gain] { lindex $entry 0 }] [dict get $providers gain] [dict get $providers logic_codes]
} -result {{tt_1v80_27 ss_1v62_m20} {first second} second}

test merge_values_twice {a row at one corner from two runs fails} -body {
    set one "row,where,value,unit,netlist\ngain,tt_1v80_27,39.4,dB,schematic\n"
    datasheet::merge_values [list first $one second $one]
} -returnCodes error -result {row gain at tt_1v80_27 has figures in two runs, first and second}

test run_label {a run names its configuration and a partial run says so} -body {
    list [datasheet::run_label [file join $cases runs cacmar]] \
        [datasheet::run_label [file join $cases runs cell]] \
        [datasheet::run_label [file join $cases runs sim]]
} -match regexp -result {^\{signoff run of cacmar, \d{4}-\d\d-\d\d \d\d:\d\d UTC\} \{partial signoff run of dac_array, [^\}]+\} \{signoff sim of noise, [^\}]+\}$}

test run_label_missing {a folder without a run fails} -body {
    datasheet::run_label [file join $cases model]
} -returnCodes error -match glob -result {*holds no signoff run or sim}

test run_verdict {the verdict of the report, none for a sim} -body {
    list [datasheet::run_verdict [file join $cases runs cacmar]] [datasheet::run_verdict [file join $cases runs sim]]
} -result {{SIGNOFF OPEN} {none (signoff sim)}}

test bench_source {extracted cells of every run folder, none for a plain schematic} -body {
    list [datasheet::bench_source [list [file join $cases runs cacmar]] ac schematic] \
        [datasheet::bench_source [list [file join $cases runs sim]] noise schematic] \
        [datasheet::bench_source [list [file join $cases runs cell]] dac_array_noise layout]
} -result {{schematic, dac_array and input_stage extracted} schematic {extracted layout of dac_array}}

test bench_source_missing {a bench without run folders fails} -body {
    datasheet::bench_source [list [file join $cases runs cacmar]] noise schematic
} -returnCodes error -match glob -result {no run folder of bench noise in *}

test bench_source_configured {a bench without cells on configured netlists is named by what it runs} -body {
    close [file tempfile run datasheet_runs]
    file delete $run
    file mkdir [file join $run spec logic tt_1v80_27] [file join $run spec other tt_1v80_27]
    close [open [file join $run spec logic tt_1v80_27 cells.spice] w]
    close [open [file join $run spec other tt_1v80_27 cells.spice] w]
    set known [datasheet::bench_source [list $run] logic configured]
    set unknown [catch {datasheet::bench_source [list $run] other configured} message]
    file delete -force $run
    list $known $unknown $message
} -result {{behavioural model with the search RTL} 1 {bench other simulates no cells and has no known source}}

test source_unknown {an unknown netlist fails} -body {
    datasheet::source_text {schematic drawn} {}
} -returnCodes error -result {unknown netlist: drawn}

test log_figures {figures are read and the required ones checked} -body {
    dict get [datasheet::log_figures "noise1\nvn_20k = 10.66\nvn_ota_20k = 1.78\n" vn_20k] vn_20k
} -result 10.66

test log_figures_missing {a required figure that is missing fails} -body {
    datasheet::log_figures "vn_ota_20k = 1.78\n" vn_20k
} -returnCodes error -result {figure vn_20k missing from the run log}

test log_figures_garbled {a required figure that is no number fails} -body {
    datasheet::log_figures "vn_20k = nan\n" vn_20k
} -returnCodes error -result {figure vn_20k is not a number: nan}

test run_folders {folders are found by corner and sensor} -body {
    set folders [datasheet::run_folders [list [file join $cases runs cacmar]] ac]
    list [lsort [dict keys $folders]] [dict keys [dict get $folders ss_1v62_m20]] \
        [file tail [datasheet::folder_at $folders ac tt_1v80_27 20000.0]]
} -result {{ss_1v62_m20 tt_1v80_27} 40000.0 tt_1v80_27_rsensor_20000.0}

test folder_at_missing {a corner without a run fails} -body {
    set folders [datasheet::run_folders [list [file join $cases runs cacmar]] ac]
    datasheet::folder_at $folders ac ff_1v98_85 20000.0
} -returnCodes error -result {no run of bench ac at ff_1v98_85 with rsensor=20000.0}

# ----------------------------------------------------------------------------
# Result rows
# ----------------------------------------------------------------------------
proc result {name} {
    set specs [datasheet::spec_rows [case limits.toml]]
    set figures [results_table::read_values [case values.csv]]
    set entries [expr {[dict exists $figures $name] ? [dict get $figures $name] : {}}]
    set items [datasheet::pending_items [case pending]]
    datasheet::result_line $name [dict get $specs $name] $entries \
        [datasheet::pending_reason $items cases $name] schematic "run 1"
}

test result_failing {a row outside its limit at one corner is not met} -body {
    result gain
} -result {gain {at least 36, at most 44} dB {39.2 to 39.4} {35.8 to 37.1} 39.6 {not met} schematic {run 1}}

test result_stretch {a stretch row says that it gates nothing} -body {
    lindex [result input_noise_stretch] 6
} -result {not met (stretch, gates nothing)}

test result_corners {corners outside the row's own are not run} -body {
    lrange [result power] 3 6
} -result {88.9 {not run} {not run} met}

test result_statistic {a sigma is marked as such} -body {
    lrange [result comparator_offset] 3 6
} -result {{1.34 (sigma of 10 samples)} {1.1 (sigma of 10 samples)} {1.8 (sigma of 10 samples)} met}

test result_missing_corner {a corner of the row without figures is not met} -body {
    lrange [result calibration_mismatch] 3 6
} -result {{244 to 252} {241 to 243} none {not met, no figure at ff_1v98_85}}

test result_pending {a row without figures shows its pending reason} -body {
    result model_gain
} -result {model_gain {at most 0.5} dB none none none {not met, pending: the model is not written yet} none none}

test result_unexplained {a row without figures that is not pending fails} -body {
    datasheet::result_line gain [dict get [datasheet::spec_rows [case limits.toml]] gain] {} "" schematic "run 1"
} -returnCodes error -result {row gain has no figure in the runs and is not pending}

# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------
test crossed_rows {row lines give value, unit, limit, corner and status} -body {
    set rows [dict get [datasheet::crossed_log [case crossed/stability.ff_1v62_85.log]] rows]
    lmap row $rows { list [dict get $row row] [dict get $row value] [dict get $row unit] [dict get $row met] }
} -result {{loop_phase_margin 89.4316 deg 1} {loop_phase_margin_fast 89.2517 deg 1} {loop_phase_margin_fast_40k 67.7782 deg 1}}

test crossed_figures {bench lines give figures with their sensor} -body {
    set figures [dict get [datasheet::crossed_log [case crossed/calibration.ss_1v98_m20.log]] figures]
    lmap item $figures { if {[dict get $item name] ne "code"} continue; list [dict get $item at] [dict get $item value] }
} -result {{{rsensor 10000.0} 28} {{rsensor 20000.0} 11} {{rsensor 40000.0} 3}}

test crossed_range {a row with several values keeps their range} -body {
    set log "row gain, met on the schematic: 39.3586 dB (at least 36, at most 44) at tt_1v80_27 rsensor=40000.0; 5 values from 39.359 to 39.371"
    dict get [lindex [dict get [datasheet::crossed_log $log] rows] 0] range
} -result {39.359 39.371}

test crossed_failed {a failed row is marked not met} -body {
    set log "row dac_noise, not met on the schematic: 1.2 pA/rtHz (at most 1) at ff_1v62_85"
    datasheet::crossed_cell [dict get [datasheet::crossed_log $log] rows]
} -result {1.2 (not met)}

test crossed_cell_orders {least and greatest in either order of arrival} -body {
    set low [dict create value 1.0 range "" met 1]
    set high [dict create value 3.0 range "" met 1]
    list [datasheet::crossed_cell [list $low $high]] [datasheet::crossed_cell [list $high $low]]
} -result {{1 to 3} {1 to 3}}

test crossed_garbled {a line of a crashed run fails} -body {
    datasheet::crossed_log "Error: no such vector vn\n"
} -returnCodes error -result {unparsed line: Error: no such vector vn}

test crossed_empty {a log without figures fails} -body {
    datasheet::crossed_log "Not a sign-off. Schematic of comparator\n"
} -returnCodes error -result {the log holds no figures}

# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
test ac_curve {gain in dB and phase in degrees} -body {
    lmap row [lrange [datasheet::ac_curve [case ac.dat]] 0 1] { lmap value $row { format %.2f $value } }
} -result {{1.00 0.00 0.00} {10.00 20.00 90.00}}

test ac_unwrap {the phase runs on through 180 degrees} -body {
    lmap row [lrange [datasheet::ac_curve [case ac.dat]] 2 3] { format %.1f [lindex $row 2] }
} -result {179.4 180.6}

test ac_header {data with another vector fails} -body {
    datasheet::ac_curve [string map {v(outp)-v(outn) v(outp)} [case ac.dat]]
} -returnCodes error -match glob -result {ac data has an unknown header*}

test ac_short_line {a line with a missing column fails} -body {
    datasheet::ac_curve [string map {{ 0.0000000000e+00 } { }} [case ac.dat]]
} -returnCodes error -match glob -result {unparsed ac data line*}

test noise_spectrum_known {spectrum in nV/rtHz} -body {
    lmap row [datasheet::noise_spectrum [case noise_spectrum.dat]] { lmap value $row { format %.4g $value } }
} -result {{100 735.5} {1000 10} {1e+04 20}}

test noise_spectrum_header {data of another vector fails} -body {
    datasheet::noise_spectrum [string map {inoise_spectrum onoise_spectrum} [case noise_spectrum.dat]]
} -returnCodes error -match glob -result {noise data has an unknown header*}

test noise_spectrum_garbled {a garbled value fails} -body {
    datasheet::noise_spectrum [string map {2.0000000000e-08 2.0x-08} [case noise_spectrum.dat]]
} -returnCodes error -result {unparsed noise value: 2.0x-08}

test noise_spectrum_empty {a header alone holds no spectrum} -body {
    datasheet::noise_spectrum " frequency inoise_spectrum"
} -returnCodes error -result {noise data holds no spectrum}

test plot_written {a plot is written as a PNG} -body {
    close [file tempfile png datasheet.png]
    lassign [datasheet::corner_curves [dict create tt_1v80_27 {{1 2} {2 3}}] 1:2 lines] files command
    datasheet::plot $png [list $command] $files
    set handle [open $png rb]
    set head [read $handle 4]
    close $handle
    file delete $png
    list [string range $head 1 3] [file exists [lindex $files 0]]
} -result {PNG 0}

# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------
test model_record {lines are read with their fields} -body {
    set rows [datasheet::model_record [case model/band_noise.csv] corner,band_noise_uvrms,spot_20k_nv]
    datasheet::band_noise $rows ss_1v62_m20
} -result {4.02 10.0}

test model_header {a record with another header fails} -body {
    datasheet::model_record [case model/band_noise.csv] corner,amplitude_mv,thd_pct,gain_db
} -returnCodes error -match glob -result {the header is 'corner,band_noise_uvrms,spot_20k_nv', not*}

test model_garbled {a field that is no number fails} -body {
    datasheet::model_record [string map {4.31 high} [case model/band_noise.csv]] corner,band_noise_uvrms,spot_20k_nv
} -returnCodes error -result {band_noise_uvrms is not a number in line: tt_1v80_27,high,10.7}

test model_corner {a record without a corner fails} -body {
    set text [join [lrange [split [case model/band_noise.csv] \n] 0 2] \n]
    datasheet::model_record $text corner,band_noise_uvrms,spot_20k_nv
} -returnCodes error -result {no line at ff_1v98_85}

test model_duplicate {two band noise lines at one corner fail} -body {
    set rows [datasheet::model_record "[case model/band_noise.csv]tt_1v80_27,4.4,10.8\n" corner,band_noise_uvrms,spot_20k_nv]
    datasheet::band_noise $rows tt_1v80_27
} -returnCodes error -result {band noise has 2 lines at tt_1v80_27, not one}

test run_line {the run record is its one line} -body {
    datasheet::run_line [case model/linearity.run]
} -result {test record of tests/cases/datasheet, not a model run}

test run_line_empty {an empty run record fails} -body {
    datasheet::run_line "\n"
} -returnCodes error -result {a run record must hold one line, not 0}

test clean_amplitude {the largest amplitude before the THD reaches 1%} -body {
    set rows [datasheet::model_record [case model/linearity.csv] corner,amplitude_mv,thd_pct,gain_db]
    lmap corner {tt_1v80_27 ss_1v62_m20 ff_1v98_85} { datasheet::clean_amplitude $rows $corner 1.0 }
} -result {{3 0} {3 0} {10 0}}

test clean_amplitude_orders {the answer is the same whichever line comes first} -body {
    set header corner,amplitude_mv,thd_pct,gain_db
    set rising "$header\ntt_1v80_27,1,0.1,39\ntt_1v80_27,3,0.5,39\ntt_1v80_27,10,2,39"
    set falling "$header\ntt_1v80_27,10,2,39\ntt_1v80_27,3,0.5,39\ntt_1v80_27,1,0.1,39"
    set others "\nss_1v62_m20,1,0.1,39\nff_1v98_85,1,0.1,39"
    list [datasheet::clean_amplitude [datasheet::model_record $rising$others $header] tt_1v80_27 1.0] \
        [datasheet::clean_amplitude [datasheet::model_record $falling$others $header] tt_1v80_27 1.0]
} -result {{3 0} {3 0}}

test clean_amplitude_ends {an amplitude range that never reaches 1% says so, one that starts over it gives none} -body {
    set header corner,amplitude_mv,thd_pct,gain_db
    set text "$header\ntt_1v80_27,1,0.1,39\ntt_1v80_27,3,0.5,39\nss_1v62_m20,1,1.5,39\nff_1v98_85,1,0.1,39"
    set rows [datasheet::model_record $text $header]
    list [datasheet::clean_amplitude $rows tt_1v80_27 1.0] [datasheet::clean_amplitude $rows ss_1v62_m20 1.0]
} -result {{3 1} {{} 0}}

test limit_crossing {the 1% amplitude is interpolated in log-log} -body {
    set header corner,amplitude_mv,thd_pct,gain_db
    set text "$header\ntt_1v80_27,2,1.073,39\ntt_1v80_27,1,0.5,39\nss_1v62_m20,1,0.2,39\nff_1v98_85,1,1.5,39\nff_1v98_85,2,3,39"
    set rows [datasheet::model_record $text $header]
    list [format %.3f [datasheet::limit_crossing $rows tt_1v80_27 1.0]] \
        [datasheet::limit_crossing $rows ss_1v62_m20 1.0] [datasheet::limit_crossing $rows ff_1v98_85 1.0]
} -result {1.876 {} {}}

test sense_span {least and greatest sensor voltage in either order} -body {
    set header corner,rsensor_kohm,code,sense_mv
    set others "\nss_1v62_m20,10,28,250\nff_1v98_85,10,28,250"
    list [datasheet::sense_span [datasheet::model_record "$header\ntt_1v80_27,10,28,251.5\ntt_1v80_27,20,11,243.0$others" $header] tt_1v80_27] \
        [datasheet::sense_span [datasheet::model_record "$header\ntt_1v80_27,20,11,243.0\ntt_1v80_27,10,28,251.5$others" $header] tt_1v80_27]
} -result {{243.0 251.5} {243.0 251.5}}

# ----------------------------------------------------------------------------
# Sample counts
# ----------------------------------------------------------------------------
test outside {samples beyond either bound are counted} -body {
    list [datasheet::outside {27.1 -47.7 4.3 4.3} -25 25] [datasheet::outside {8.9 -3.4} -25 25]
} -result {2 0}

cleanupTests
