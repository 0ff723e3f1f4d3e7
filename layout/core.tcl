# ----------------------------------------------------------------------------
# core.tcl : Magic drawing of the Cacmar core cells
# ----------------------------------------------------------------------------
# Usage, from the project root:
#   CORE_CELLS="dac_array" magic -dnull -noconsole -rcfile MAGICRC layout/core.tcl
# CORE_CELLS defaults to both core cells; each is written to build/layout.

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
# Every coordinate is in um and is rounded to the 5 nm grid.
proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc area {x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Cuts of the smallest size that the kit's own via procedures accept
proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# met1 from a device contact up or down to a met2 line
proc stub {x y0 y1} {
    vwire metal1 $x $y0 $y1 0.26
    cut via1 $x $y1
}

# met3 from one met2 piece to another
proc drop {x y0 y1} {
    cut via2 $x $y0
    vwire metal3 $x $y0 $y1
    cut via2 $x $y1
}

proc pin {name layer x y number} {
    area $x $y $x $y
    label $name c $layer
    port make $number
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------
# The generators draw at the origin of the cell being edited, so each device
# shape gets a cell of its own and is placed by its origin.
proc device {cell generator parameters} {
    set parent [cellname list self]
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
    load $parent
}

proc place {cell x y} {
    area $x $y $x $y
    getcell $cell child 0 0
}

# Source and drain columns of a generated MOS, left to right, source first
proc columns {l nf} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# Gate bars over both rows of gate contacts, source and drain straps on met2,
# and the guard ring tied in li to the first source column (body on source).
proc mos_wiring {x y w l nf {strap 1.7} {body 1}} {
    set cols [columns $l $nf]
    foreach sign {1 -1} {
        rect metal1 [expr {$x + [lindex $cols 0] + 0.165}] [expr {$y + $sign * ($w / 2.0 + 0.205)}] \
            [expr {$x + [lindex $cols end] - 0.165}] [expr {$y + $sign * ($w / 2.0 + 0.435)}]
    }
    foreach side {source drain} offset [list $strap [expr {-$strap}]] first {0 1} {
        set picked [lmap {a b} [concat $cols {{}}] {expr {$first ? $b : $a}}]
        set picked [lsearch -all -inline -not $picked {}]
        hwire metal2 [expr {$y + $offset}] [expr {$x + [lindex $picked 0] - 0.2}] \
            [expr {$x + [lindex $picked end] + 0.2}] 0.4
        foreach col $picked {
            cut via1 [expr {$x + $col}] [expr {$y + $offset}]
        }
    }
    if {$body} {
        set col0 [expr {$x + [lindex $cols 0]}]
        rect locali [expr {$col0 - 0.655}] [expr {$y - $w / 2.0}] \
            [expr {$col0 + 0.085}] [expr {$y + $w / 2.0}]
    }
}

# The bottom gate contact of a lone switch finger is below the met1 minimum
# area, so it is lengthened downwards.
proc switch_bottom_contact {x bottom} {
    rect metal1 [expr {$x - 0.145}] [expr {$bottom - 0.46}] [expr {$x + 0.145}] [expr {$bottom - 0.16}]
}

# ----------------------------------------------------------------------------
# DAC unit array: floorplan
# ----------------------------------------------------------------------------
# Units by bit, top row first, inside a ring of dummy cells. The lower half is
# the upper half turned through 180 degrees, so every bit has its centroid in
# the middle; bit 0 and the spare dummy (D) share the centre pair.
set dac(pattern) {
    {4 3 4 2 4 3 4 2}
    {3 4 1 4 0 4 3 4}
    {4 3 4 D 4 1 4 3}
    {2 4 3 4 2 4 3 4}
}

# Counts. Each unit is a string of unit_segments, and the base is base_strings
# strings of base_segments in parallel, drawn as two halves of base_fingers.
# Geometry in um. The segment is 0.70 um wide, just off the kit's 0.69 um bin,
# so that Magic extracts the generic res_high_po that the schematic simulates.
# The bank stands in an n-well on vdd, so the poly's capacitance to its body
# follows the string nodes; ring_gap is the generator's segment-to-ring
# spacing with its n-tap ring.
array set dac {
    bits             5
    unit_segments    4
    base_strings     4
    base_segments    3
    base_fingers     8
    seg_w            0.70
    seg_l            501.2
    ring_gap         0.615
    bank_dummies     2
    bank_pitch       1.18
    cell_pitch_x     18.0
    cell_pitch_y     19.8
    cell_y0          15.5
    switch_dx        8.8
    switch_dy        -1.0
    diode_dy         -2.755
    line_y0          6.0
    line_pitch       0.6
    track_pitch      0.6
    track_clearance  1.2
    near_gap         2.28
    far_gap          2.48
    strap_x0         -9.0
    strap_pitch      0.8
    drop_x0          -5.2
    drop_pitch       0.8
    base_y           0.0
    base_switch_x    117.6
    cascode_x        127.3
    cascode_y        -6.0
}

# Lines of each row channel and of the two base halves, from the devices
# upwards, and the straps at the left edge. The gate line, tail and every code
# line have a supply line on each side, so a code line that switches does not
# kick its neighbours. The lowest line faces the gate bars of the row below
# the channel and the highest those of the row above, so both are supplies.
set dac(lines)          {vss gate vdd tail vss code0 vdd code1 vss code2 vdd code3 vss code4 vdd}
set dac(base_lines)     {vss gate vdd tail casc bs}
set dac(top_base_lines) {vss gate vdd bs}
set dac(straps)         {vss gate vdd tail code0 code1 code2 code3 code4 bs bd}

# Tolerance of the centroid check, below the 5 nm grid
set dac(centroid_tolerance) 0.001

proc dac_strap_x {net} {
    global dac
    set index [lsearch -exact $dac(straps) $net]
    if {$index < 0} { error "no strap for $net" }
    expr {$dac(strap_x0) - $dac(strap_pitch) * $index}
}

# Supply lines start under the gate strap, so the gate line is shielded up to
# its via.
proc dac_line_west {net} {
    set x [dac_strap_x $net]
    if {$net in {vss vdd}} { set x [expr {min($x, [dac_strap_x gate] - 0.2)}] }
    return $x
}

# A net listed twice in a channel is reached at its lower line.
proc dac_line_y {row net {index ""}} {
    global dac
    if {$index eq ""} { set index [lsearch -exact $dac(lines) $net] }
    set y [expr {$dac(cell_y0) + $row * $dac(cell_pitch_y) + $dac(line_y0)}]
    expr {$y + $dac(line_pitch) * $index}
}

proc dac_base_line_y {half net} {
    global dac
    if {$half eq "top"} {
        set y $dac(base_top_y)
        set nets $dac(top_base_lines)
    } else {
        set y $dac(base_y)
        set nets $dac(base_lines)
    }
    expr {$y + $dac(line_y0) + $dac(line_pitch) * [lsearch -exact $nets $net]}
}

proc dac_cell_x {col} {
    global dac
    expr {$col * $dac(cell_pitch_x)}
}

proc dac_cell_y {row} {
    global dac
    expr {$dac(cell_y0) + $row * $dac(cell_pitch_y)}
}

proc dac_column_x {index} {
    global dac
    set count [expr {$dac(segments) + 2 * $dac(bank_dummies)}]
    expr {$dac(bank_x) + ($index - ($count - 1) / 2.0) * $dac(bank_pitch)}
}

# Bank column of pair k (0 in the middle), left or right member
proc dac_pair_column {k side} {
    global dac
    set middle [expr {$dac(segments) / 2}]
    set active [expr {$side eq "left" ? $middle - 1 - $k : $middle + $k}]
    expr {$active + $dac(bank_dummies)}
}

proc dac_near_y {track} {
    global dac
    expr {$dac(near_top) - $track * $dac(track_pitch)}
}

proc dac_far_y {track} {
    global dac
    expr {$dac(far_bottom) + $track * $dac(track_pitch)}
}

# ----------------------------------------------------------------------------
# DAC unit array: placement from the counts and the pattern
# ----------------------------------------------------------------------------
proc dac_floorplan {} {
    global dac

    # units by bit, most significant first
    set dac(units) {}
    for {set bit [expr {$dac(bits) - 1}]} {$bit >= 0} {incr bit -1} {
        lappend dac(units) {*}[lrepeat [expr {1 << $bit}] $bit]
    }
    set dac(unit_count) [llength $dac(units)]

    # pattern against the counts
    set rows [llength $dac(pattern)]
    set cols [llength [lindex $dac(pattern) 0]]
    foreach entries $dac(pattern) {
        if {[llength $entries] != $cols} { error "pattern rows differ in length" }
        foreach entry $entries {
            if {$entry ne "D" && !([string is digit -strict $entry] && $entry < $dac(bits))} {
                error "pattern entry $entry is neither a bit nor D"
            }
        }
    }
    set entries [concat {*}$dac(pattern)]
    for {set bit 0} {$bit < $dac(bits)} {incr bit} {
        set found [llength [lsearch -all -exact $entries $bit]]
        if {$found != (1 << $bit)} {
            error "pattern holds $found units of bit $bit, not [expr {1 << $bit}]"
        }
    }
    if {$dac(unit_segments) % 4 || $dac(base_segments) % 2 == 0 || $dac(base_strings) % 2} {
        error "unit strings need a multiple of 4 segments, base strings an odd count and an even number"
    }

    set dac(grid_rows) [expr {$rows + 2}]
    set dac(grid_cols) [expr {$cols + 2}]
    set dac(centre_x) [expr {($dac(grid_cols) - 1) * $dac(cell_pitch_x) / 2.0}]
    set dac(centre_y) [expr {$dac(cell_y0) + ($dac(grid_rows) - 1) * $dac(cell_pitch_y) / 2.0}]
    set dac(bank_x) $dac(centre_x)
    set dac(base_x) $dac(centre_x)
    set dac(base_top_y) [expr {2 * $dac(centre_y) - $dac(base_y)}]

    # unit cells: grid row, grid column and pattern row from the bottom
    set next [dict create]
    set dac(cell_of) [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set entries [lindex $dac(pattern) [expr {$rows - 1 - $r}]]
        for {set c 0} {$c < $cols} {incr c} {
            set bit [lindex $entries $c]
            if {$bit eq "D"} continue
            set u [expr {[lsearch -exact $dac(units) $bit] + [dict get [dict incr next $bit] $bit] - 1}]
            dict set dac(cell_of) $u [list [expr {$r + 1}] [expr {$c + 1}] $r]
        }
    }

    # resistor pairs
    set dac(pairs) {}
    for {set bit [expr {$dac(bits) - 1}]} {$bit >= 0} {incr bit -1} {
        lappend dac(pairs) $bit [expr {(1 << $bit) * $dac(unit_segments) / 2}]
    }
    lappend dac(pairs) base [expr {$dac(base_strings) * $dac(base_segments) / 2}]
    set dac(segments) [expr {2 * [tcl::mathop::+ {*}[dict values $dac(pairs)]]}]

    # Pairs, each mirrored about the middle of the bank, are shared out from
    # the centre in proportion to each owner's count.
    set slots {}
    foreach {owner count} $dac(pairs) {
        for {set i 0} {$i < $count} {incr i} {
            lappend slots [list [expr {($i + 0.5) / $count}] $owner]
        }
    }
    set owners [dict create]
    set k 0
    foreach slot [lsort -real -index 0 $slots] {
        dict lappend owners [lindex $slot 1] $k
        incr k
    }

    # Each unit takes pairs from both ends of its bit's share, inner with
    # outer, so a symmetric gradient reaches every unit of a bit alike.
    set dac(strings) {}
    foreach bit [lsort -unique -decreasing -integer $dac(units)] {
        set mine [dict get $owners $bit]
        set count [llength $mine]
        set units [expr {1 << $bit}]
        for {set j 0} {$j < $units} {incr j} {
            set columns {}
            for {set i $j} {$i < $count / 2} {incr i $units} {
                foreach k [list [lindex $mine $i] [lindex $mine [expr {$count - 1 - $i}]]] {
                    lappend columns [dac_pair_column $k left] [dac_pair_column $k right]
                }
            }
            lappend dac(strings) $columns
        }
    }

    # base strings: the pairs in groups of base_segments, one string on each side
    set base [dict get $owners base]
    set dac(base_strings_columns) {}
    for {set first 0} {$first < [llength $base]} {incr first $dac(base_segments)} {
        set group [lrange $base $first [expr {$first + $dac(base_segments) - 1}]]
        foreach side {left right} {
            lappend dac(base_strings_columns) [lmap k $group {dac_pair_column $k $side}]
        }
    }

    # Tracks are counted from the bank, and track 0 on each side is vdd, the
    # body of every segment, which the dummies have at both ends. A string
    # starts on vdd at the near end of its first column, and its links
    # alternate far and near. A unit string ends at the near end on its source
    # track; the base strings end at the far end on bs.
    set dac(near_ends) [dict create]
    set dac(far_ends) [dict create]
    set last [expr {$dac(segments) - 1 + 2 * $dac(bank_dummies)}]
    for {set i 0} {$i < $dac(bank_dummies)} {incr i} {
        foreach column [list $i [expr {$last - $i}]] {
            dict set dac(near_ends) $column 0
            dict set dac(far_ends) $column 0
        }
    }
    set near 1
    set far 1
    set dac(source_tracks) {}
    foreach kind {unit base} strings [list $dac(strings) $dac(base_strings_columns)] {
        foreach columns $strings {
            dict set dac(near_ends) [lindex $columns 0] 0
            for {set i 0} {$i < [llength $columns] - 1} {incr i} {
                foreach column [lrange $columns $i [expr {$i + 1}]] {
                    if {$i % 2 == 0} {
                        dict set dac(far_ends) $column $far
                    } else {
                        dict set dac(near_ends) $column $near
                    }
                }
                if {$i % 2 == 0} { incr far } else { incr near }
            }
            if {$kind eq "unit"} {
                dict set dac(near_ends) [lindex $columns end] $near
                lappend dac(source_tracks) $near
                incr near
            }
        }
    }
    set dac(bs_track) $far
    foreach columns $dac(base_strings_columns) {
        dict set dac(far_ends) [lindex $columns end] $dac(bs_track)
    }
    set dac(near_count) $near

    # bank and its tracks above the upper base half
    set top_line [dac_base_line_y top [lindex $dac(top_base_lines) end]]
    set near_bottom [expr {$top_line + $dac(track_clearance)}]
    set dac(near_top) [expr {$near_bottom + ($dac(near_count) - 1) * $dac(track_pitch)}]
    set half [expr {($dac(seg_l) - 0.16) / 2.0}]
    set dac(bank_y) [expr {$dac(near_top) + $dac(near_gap) + 2.0 + $half}]
    set dac(far_bottom) [expr {$dac(bank_y) + $half + 2.0 + $dac(far_gap)}]
}

# Stops the drawing when a bit, or the base, has its unit cells or its
# resistor segments off the centre of the array. The centre lies between cells
# on an even grid, so a bit of an odd count (bit 0) can only come within half a
# pitch, divided by its count, of it.
proc dac_check_centroids {} {
    global dac
    set tolerance $dac(centroid_tolerance)
    set cells [dict create]
    set columns [dict create]
    for {set u 0} {$u < $dac(unit_count)} {incr u} {
        set bit [lindex $dac(units) $u]
        lassign [dict get $dac(cell_of) $u] row col
        dict lappend cells $bit [list [dac_cell_x $col] [dac_cell_y $row]]
        dict lappend columns $bit {*}[lindex $dac(strings) $u]
    }
    dict set cells base [list [list $dac(base_x) $dac(base_y)] [list $dac(base_x) $dac(base_top_y)]]
    dict set columns base [concat {*}$dac(base_strings_columns)]

    dict for {owner points} $cells {
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / double([llength $points])}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / double([llength $points])}]
        set count [llength $points]
        set slack_x 0.0
        set slack_y 0.0
        if {$count % 2} {
            if {$dac(grid_cols) % 2 == 0} { set slack_x [expr {$dac(cell_pitch_x) / (2.0 * $count)}] }
            if {$dac(grid_rows) % 2 == 0} { set slack_y [expr {$dac(cell_pitch_y) / (2.0 * $count)}] }
        }
        if {abs($x - $dac(centre_x)) > $slack_x + $tolerance || abs($y - $dac(centre_y)) > $slack_y + $tolerance} {
            error [format "centroid of %s cells at (%.3f, %.3f), array centre at (%.3f, %.3f)" \
                $owner $x $y $dac(centre_x) $dac(centre_y)]
        }
        set xs [lmap column [dict get $columns $owner] {dac_column_x $column}]
        set x [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        if {abs($x - $dac(bank_x)) > $tolerance} {
            error [format "centroid of %s segments at x %.3f, bank centre at x %.3f" \
                $owner $x $dac(bank_x)]
        }
    }
}

# ----------------------------------------------------------------------------
# DAC unit array: cells
# ----------------------------------------------------------------------------
proc dac_devices {} {
    global dac
    device dac_array_bank sky130_fd_pr__res_high_po_0p69 \
        [list w $dac(seg_w) l $dac(seg_l) nx [expr {$dac(segments) + 2 * $dac(bank_dummies)}] n_guard 1]
    device dac_array_unit_pfet sky130_fd_pr__pfet_01v8_lvt {w 8 l 4 nf 3}
    device dac_array_unit_switch sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1}
    device dac_array_code_diode sky130_fd_pr__diode_pw2nd_05v5 {w 0.45 l 0.45}
    device dac_array_base_pfet sky130_fd_pr__pfet_01v8_lvt [list w 8 l 4 nf $dac(base_fingers)]
    device dac_array_base_switch sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 1}
    device dac_array_cascode sky130_fd_pr__pfet_01v8_lvt {w 20 l 0.35 nf 20}
}

# One unit: lvt PMOS in its own well with the series switch to its right.
# A dummy has every PMOS terminal on vdd and every switch terminal on vss.
proc dac_unit_cell {name dummy} {
    global dac
    set parent [cellname list self]
    load $name
    place dac_array_unit_pfet 0 0
    place dac_array_unit_switch $dac(switch_dx) $dac(switch_dy)
    mos_wiring 0 0 8 4 3

    set drain_x [expr {$dac(switch_dx) - 0.22}]
    set source_x [expr {$dac(switch_dx) + 0.22}]
    set bottom [expr {$dac(switch_dy) - 0.5}]
    switch_bottom_contact $dac(switch_dx) $bottom
    rect metal1 [expr {$source_x - 0.115}] $bottom [expr {$source_x + 0.78}] [expr {$bottom + 0.23}]
    cut mcon [expr {$dac(switch_dx) - 0.79}] [expr {$dac(switch_dy) + 0.8}]
    if {$dummy} {
        stub -1.0 4.3 1.7
        vwire metal2 0 -1.9 1.9
        rect metal1 [expr {$drain_x - 0.115}] $bottom [expr {$source_x + 0.115}] [expr {$bottom + 1.0}]
    } else {
        set pfet_drain [lindex [columns 4 3] end]
        rect metal1 [expr {$pfet_drain - 0.115}] [expr {$dac(switch_dy) - 0.2}] \
            [expr {$drain_x + 0.115}] [expr {$dac(switch_dy) + 0.2}]
    }
    load $parent
}

# Where a cell meets its channel stubs: PMOS gate, switch gate, switch source
# and the switch guard ring
proc dac_cell_pins {x y} {
    global dac
    set sx [expr {$x + $dac(switch_dx)}]
    set sy [expr {$y + $dac(switch_dy)}]
    list gate [list $x [expr {$y + 4.3}]] \
        code [list $sx [expr {$sy + 0.775}]] \
        tail [list [expr {$sx + 0.885}] [expr {$sy - 0.385}]] \
        ring [list [expr {$sx - 0.79}] [expr {$sy + 0.8}]]
}

# One base half at y: source strap dropped to its bs line, gate onto its gate
# line and the drain strap run west to the bd strap
proc dac_base_half {half y} {
    global dac
    set x $dac(base_x)
    set cols [columns 4 $dac(base_fingers)]
    mos_wiring $x $y 8 4 $dac(base_fingers)
    stub $x [expr {$y + 4.3}] [dac_base_line_y $half gate]
    drop [expr {$x + 2.145}] [expr {$y + 1.7}] [dac_base_line_y $half bs]
    hwire metal2 [expr {$y - 1.7}] [dac_strap_x bd] [expr {$x + [lindex $cols 1]}] 0.4
    cut via2 [dac_strap_x bd] [expr {$y - 1.7}]
}

# ----------------------------------------------------------------------------
# DAC unit array: top cell
# ----------------------------------------------------------------------------
proc draw_dac_array {} {
    global dac
    dac_floorplan
    dac_check_centroids
    dac_devices
    dac_unit_cell dac_array_unit 0
    dac_unit_cell dac_array_unit_dummy 1

    # device placement
    place dac_array_bank $dac(bank_x) $dac(bank_y)
    set grid_rows $dac(grid_rows)
    set grid_cols $dac(grid_cols)
    set active {}
    dict for {u where} $dac(cell_of) { dict set active [lrange $where 0 1] $u }
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set col 0} {$col < $grid_cols} {incr col} {
            set cell dac_array_unit_dummy
            if {[dict exists $active [list $row $col]]} { set cell dac_array_unit }
            place $cell [dac_cell_x $col] [dac_cell_y $row]
        }
    }
    place dac_array_base_pfet $dac(base_x) $dac(base_y)
    place dac_array_base_pfet $dac(base_x) $dac(base_top_y)
    place dac_array_base_switch $dac(base_switch_x) $dac(base_y)
    place dac_array_cascode $dac(cascode_x) $dac(cascode_y)

    # channel lines above each row
    set right [expr {[dac_cell_x [expr {$grid_cols - 1}]] + 10.5}]
    for {set row 0} {$row < $grid_rows} {incr row} {
        set nets $dac(lines)
        if {$row == 0 || $row == $grid_rows - 1} { set nets {vss vdd} }
        for {set index 0} {$index < [llength $dac(lines)]} {incr index} {
            set net [lindex $dac(lines) $index]
            if {$net ni $nets} continue
            set y [dac_line_y $row $net $index]
            hwire metal2 $y [dac_line_west $net] $right
            cut via2 [dac_strap_x $net] $y
        }
    }

    # cell stubs to their lines
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set col 0} {$col < $grid_cols} {incr col} {
            set x [dac_cell_x $col]
            set y [dac_cell_y $row]
            if {[dict exists $active [list $row $col]]} {
                set u [dict get $active [list $row $col]]
                set targets [list gate gate code code[lindex $dac(units) $u] tail tail ring vss]
            } else {
                set targets {gate vdd code vss tail vss ring vss}
            }
            dict for {pin point} [dac_cell_pins $x $y] {
                lassign $point px py
                stub $px $py [dac_line_y $row [dict get $targets $pin]]
            }
        }
    }

    # Code-line diodes, one below each unit switch and joined to its lower
    # gate contact. A code line runs across the array in metal2 to as few as
    # one 0.15 um2 gate in a row, twice the kit's antenna ratio.
    for {set u 0} {$u < $dac(unit_count)} {incr u} {
        lassign [dict get $dac(cell_of) $u] row col
        set x [expr {[dac_cell_x $col] + $dac(switch_dx)}]
        set y [expr {[dac_cell_y $row] + $dac(switch_dy)}]
        place dac_array_code_diode $x [expr {$y + $dac(diode_dy)}]
        vwire metal1 $x [expr {$y + $dac(diode_dy)}] [expr {$y - 0.96}] 0.29
    }

    # bank column ends
    set half [expr {($dac(seg_l) - 0.16) / 2.0}]
    set south [expr {$dac(bank_y) - $half - 2.0}]
    set north [expr {$dac(bank_y) + $half + 2.0}]
    set near_span {}
    dict for {column track} $dac(near_ends) {
        set x [dac_column_x $column]
        stub $x $south [dac_near_y $track]
        dict lappend near_span $track $x
    }
    set far_span {}
    dict for {column track} $dac(far_ends) {
        set x [dac_column_x $column]
        stub $x $north [dac_far_y $track]
        dict lappend far_span $track $x
    }

    # unit sources, from the near tracks down into the cells
    for {set u 0} {$u < $dac(unit_count)} {incr u} {
        lassign [dict get $dac(cell_of) $u] row col pattern_row
        set x [expr {[dac_cell_x $col] + $dac(drop_x0) + $dac(drop_pitch) * $pattern_row}]
        set track [lindex $dac(source_tracks) $u]
        dict lappend near_span $track $x
        drop $x [dac_near_y $track] [expr {[dac_cell_y $row] + 1.7}]
    }

    # supply ends of the tracks
    dict lappend near_span 0 [dac_strap_x vdd]
    dict lappend far_span 0 [dac_strap_x vdd]
    dict lappend far_span $dac(bs_track) [dac_strap_x bs]
    cut via2 [dac_strap_x vdd] [dac_near_y 0]
    cut via2 [dac_strap_x vdd] [dac_far_y 0]
    cut via2 [dac_strap_x bs] [dac_far_y $dac(bs_track)]

    dict for {track xs} $near_span {
        hwire metal2 [dac_near_y $track] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    dict for {track xs} $far_span {
        hwire metal2 [dac_far_y $track] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # bank well ring to vdd near both ends
    set ring_x [expr {[dac_column_x 0] - $dac(seg_w) / 2.0 - $dac(ring_gap) - 0.085}]
    foreach y [list [expr {$dac(bank_y) - $half}] [expr {$dac(bank_y) + $half}]] {
        cut mcon $ring_x $y
        hwire metal1 $y $ring_x [expr {$ring_x - 1.0}] 0.26
        cut via1 [expr {$ring_x - 1.0}] $y
        hwire metal2 $y [expr {$ring_x - 1.0}] [dac_strap_x vdd]
        cut via2 [dac_strap_x vdd] $y
    }

    # Base halves below and above the array, mirrored about its centre row.
    # The gate lines end at their stubs; the others run on to the switch and
    # the cascode below, or to the bs drop above.
    set lower_east [expr {$dac(cascode_x) + 1.0}]
    set upper_east [expr {$dac(base_x) + 2.5}]
    set gate_east [expr {$dac(base_x) + 0.5}]
    foreach half {bottom top} nets [list $dac(base_lines) $dac(top_base_lines)] \
        east [list $lower_east $upper_east] y [list $dac(base_y) $dac(base_top_y)] {
        foreach net $nets {
            if {$net eq "casc"} continue
            set line_y [dac_base_line_y $half $net]
            set line_east [expr {$net eq "gate" ? $gate_east : $east}]
            hwire metal2 $line_y [dac_line_west $net] $line_east
            cut via2 [dac_strap_x $net] $line_y
        }
        dac_base_half $half $y
    }
    set casc_y [dac_base_line_y bottom casc]
    hwire metal2 $casc_y [expr {$dac(cascode_x) - 1.0}] [expr {$dac(cascode_x) + 1.0}]

    # lower base drain over to the switch drain; the switch gate is on vdd
    set base_cols [columns 4 $dac(base_fingers)]
    set switch_drain [expr {$dac(base_switch_x) - 0.22}]
    set switch_source [expr {$dac(base_switch_x) + 0.22}]
    set drain_y [expr {$dac(base_y) - 1.7}]
    hwire metal2 $drain_y [expr {$dac(base_x) + [lindex $base_cols end-1]}] $switch_drain 0.4
    cut via1 $switch_drain $drain_y
    stub $dac(base_switch_x) [expr {$dac(base_y) + 2.775}] [dac_base_line_y bottom vdd]
    switch_bottom_contact $dac(base_switch_x) [expr {$dac(base_y) - 2.5}]
    rect metal1 [expr {$switch_source - 0.115}] [expr {$dac(base_y) - 2.5}] \
        [expr {$switch_source + 0.78}] [expr {$dac(base_y) - 2.27}]
    stub [expr {$switch_source + 0.665}] [expr {$dac(base_y) - 2.385}] [dac_base_line_y bottom tail]
    cut mcon [expr {$dac(base_switch_x) - 0.79}] [expr {$dac(base_y) + 1.0}]
    stub [expr {$dac(base_switch_x) - 0.79}] [expr {$dac(base_y) + 1.0}] [dac_base_line_y bottom vss]

    mos_wiring $dac(cascode_x) $dac(cascode_y) 20 0.35 20 3.0
    stub $dac(cascode_x) [expr {$dac(cascode_y) + 10.3}] $casc_y
    drop [expr {$dac(cascode_x) + 0.32}] [expr {$dac(cascode_y) + 3.0}] [dac_base_line_y bottom tail]

    # Straps at the left edge. The supply straps reach below every base line,
    # so the gate strap has one on each side over its whole length.
    set top_row [expr {$grid_rows - 1}]
    set lowest [tcl::mathfunc::min {*}[lmap net $dac(base_lines) {dac_base_line_y bottom $net}]]
    set spans [dict create \
        vss   [list $lowest [dac_base_line_y top gate]] \
        vdd   [list $lowest [dac_far_y 0]] \
        gate  [list [dac_base_line_y bottom gate] [dac_base_line_y top gate]] \
        tail  [list [dac_base_line_y bottom tail] [dac_line_y [expr {$top_row - 1}] tail]] \
        bs    [list [dac_base_line_y bottom bs] [dac_far_y $dac(bs_track)]] \
        bd    [list [expr {$dac(base_y) - 1.7}] [expr {$dac(base_top_y) - 1.7}]]]
    for {set bit 0} {$bit < $dac(bits)} {incr bit} {
        dict set spans code$bit [list [dac_line_y 1 code$bit] [dac_line_y [expr {$top_row - 1}] code$bit]]
    }
    dict for {net span} $spans {
        lassign $span y0 y1
        vwire metal3 [dac_strap_x $net] [expr {$y0 - 0.2}] [expr {$y1 + 0.2}]
    }

    # ports
    set number 1
    foreach net {vdd vss gate} {
        pin $net metal3 [dac_strap_x $net] [lindex [dict get $spans $net] 0] $number
        incr number
    }
    pin casc metal2 $dac(cascode_x) $casc_y $number
    incr number
    for {set bit [expr {$dac(bits) - 1}]} {$bit >= 0} {incr bit -1} {
        pin code$bit metal3 [dac_strap_x code$bit] [lindex [dict get $spans code$bit] 0] $number
        incr number
    }
    pin out metal2 $dac(cascode_x) [expr {$dac(cascode_y) - 3.0}] $number
}

# ----------------------------------------------------------------------------
# Input stage: floorplan
# ----------------------------------------------------------------------------
# M1 is two generated rows of 22 fingers, one each side of the cascode M2,
# with 20 active fingers in each row and a dummy at both ends that has every
# terminal on vss. Each row is narrow enough to keep its middle fingers within
# the latch-up distance of its own guard ring. The load bank of six segments,
# the outer two dummies, stands above the three, with its vop ends at the bottom.
# Like the DAC bank it stands in an n-well on vdd, and its dummies are tied to
# the well ring at both ends.

# Geometry in um. The segment is 1.42 um wide, just off the kit's 1.41 um bin,
# so that Magic extracts the generic res_high_po that the schematic simulates.
array set input {
    m1_w        100
    m1_l        0.5
    m1_nf       22
    m1_x        14.4
    m2_w        20
    m2_l        1
    m2_nf       4
    m2_y        40.0
    seg_w       1.42
    seg_l       522.7
    ring_gap    0.525
    segments    6
    bank_pitch  1.9
    bank_y      319.6
    gate_x      -25.0
    source_y    -45.0
    drain_y     35.0
    vop_y       53.0
    vdd_above   4.2
}

proc input_column_x {index} {
    global input
    expr {($index - ($input(segments) - 1) / 2.0) * $input(bank_pitch)}
}

# ----------------------------------------------------------------------------
# Input stage: cells
# ----------------------------------------------------------------------------
proc input_devices {} {
    global input
    device input_stage_m1 sky130_fd_pr__nfet_01v8 \
        [list w $input(m1_w) l $input(m1_l) nf $input(m1_nf)]
    device input_stage_m2 sky130_fd_pr__nfet_01v8 \
        [list w $input(m2_w) l $input(m2_l) nf $input(m2_nf)]
    device input_stage_load sky130_fd_pr__res_high_po_1p41 \
        [list w $input(seg_w) l $input(seg_l) nx $input(segments) n_guard 1]
}

# One M1 row at x: gate bars onto the two gate lines, dummies and guard ring
# on vss, drain and source columns onto their straps
proc input_m1_wiring {x} {
    global input
    set cols [lmap col [columns $input(m1_l) $input(m1_nf)] {expr {$x + $col}}]
    set edge [expr {$input(m1_w) / 2.0}]

    # gate bars over the active fingers, each end onto a gate line
    set bar_x0 [expr {[lindex $cols 1] + 0.165}]
    set bar_x1 [expr {[lindex $cols end-1] - 0.165}]
    foreach sign {1 -1} {
        set bar_y [expr {$sign * ($edge + 0.32)}]
        rect metal1 $bar_x0 [expr {$bar_y - 0.115}] $bar_x1 [expr {$bar_y + 0.115}]
        cut via1 [expr {$bar_x0 + 0.13}] $bar_y
        cut via1 [expr {$bar_x1 - 0.13}] $bar_y
    }

    # dummy gate contacts joined to their outer columns
    foreach sign {1 -1} {
        set y0 [expr {$sign * ($edge - 0.2)}]
        set y1 [expr {$sign * ($edge + 0.39)}]
        set first [lindex $cols 0]
        set last [lindex $cols end]
        rect metal1 [expr {$first - 0.115}] $y0 [expr {$first + 0.2}] $y1
        rect metal1 [expr {$last - 0.2}] $y0 [expr {$last + 0.115}] $y1
    }

    # guard ring tied to the first column
    set first [lindex $cols 0]
    rect locali [expr {$first - 0.655}] [expr {-$edge}] [expr {$first + 0.085}] $edge

    # outer columns and sources to the vss strap, drains to the drain strap
    set count [llength $cols]
    for {set k 0} {$k < $count} {incr k} {
        set y $input(source_y)
        if {$k % 2 == 0 && $k > 0 && $k < $count - 1} { set y $input(drain_y) }
        cut via1 [lindex $cols $k] $y
    }
}

# ----------------------------------------------------------------------------
# Input stage: top cell
# ----------------------------------------------------------------------------
proc draw_input_stage {} {
    global input
    input_devices

    # device placement
    place input_stage_m1 [expr {-$input(m1_x)}] 0
    place input_stage_m2 0 $input(m2_y)
    place input_stage_m1 $input(m1_x) 0
    place input_stage_load 0 $input(bank_y)

    # M1 rows, gate lines joined at the left, straps across all three devices
    set edge [expr {$input(m1_w) / 2.0}]
    set m1_cols [columns $input(m1_l) $input(m1_nf)]
    set m1_span [expr {$input(m1_x) + [lindex $m1_cols end]}]
    set drain_span [expr {$input(m1_x) + [lindex $m1_cols end-2]}]
    foreach x [list [expr {-$input(m1_x)}] $input(m1_x)] {
        input_m1_wiring $x
    }
    foreach sign {1 -1} {
        set y [expr {$sign * ($edge + 0.32)}]
        hwire metal2 $y $input(gate_x) [expr {$m1_span - 0.955}]
        cut via1 $input(gate_x) $y
    }
    vwire metal2 $input(gate_x) [expr {-$edge - 0.47}] [expr {$edge + 0.47}]
    hwire metal2 $input(source_y) [expr {-$m1_span - 0.2}] [expr {$m1_span + 0.2}] 0.4
    hwire metal2 $input(drain_y) [expr {-$drain_span - 0.2}] [expr {$drain_span + 0.2}] 0.4

    # cascode: source strap on the M1 drain line, drain strap dropped to vop
    set m2_cols [columns $input(m2_l) $input(m2_nf)]
    set m2_strap [expr {$input(drain_y) - $input(m2_y)}]
    mos_wiring 0 $input(m2_y) $input(m2_w) $input(m2_l) $input(m2_nf) $m2_strap 0
    drop 0 [expr {$input(m2_y) - $m2_strap}] $input(vop_y)

    # cascode gate bars joined at the left of its ring
    set vcasn_x [expr {[lindex $m2_cols 0] - 1.32}]
    foreach sign {1 -1} {
        set bar_y [expr {$input(m2_y) + $sign * ($input(m2_w) / 2.0 + 0.32)}]
        rect metal1 [expr {$vcasn_x - 0.15}] [expr {$bar_y - 0.115}] \
            [expr {[lindex $m2_cols 0] + 0.165}] [expr {$bar_y + 0.115}]
    }
    vwire metal1 $vcasn_x [expr {$input(m2_y) - $input(m2_w) / 2.0 - 0.435}] \
        [expr {$input(m2_y) + $input(m2_w) / 2.0 + 0.435}]

    # cascode guard ring down to the vss strap
    set ring_y [expr {$input(m2_y) - $input(m2_w) / 2.0 - 0.785}]
    cut mcon 0 $ring_y
    stub 0 $ring_y $input(source_y)

    # load ends: vdd at the top, vop at the bottom
    set end_offset [expr {$input(seg_l) / 2.0 + 1.0}]
    set top [expr {$input(bank_y) + $end_offset}]
    set bottom [expr {$input(bank_y) - $end_offset}]
    set vdd_y [expr {$input(bank_y) + $input(seg_l) / 2.0 + $input(vdd_above)}]
    set first [input_column_x 1]
    set last [input_column_x [expr {$input(segments) - 2}]]
    for {set i 1} {$i < $input(segments) - 1} {incr i} {
        set x [input_column_x $i]
        stub $x $top $vdd_y
        stub $x $bottom $input(vop_y)
    }
    hwire metal2 $input(vop_y) [expr {$first - 0.2}] [expr {$last + 0.2}]

    # dummy segments on the well ring, and the ring up to the vdd line
    set ring_dx [expr {[input_column_x [expr {$input(segments) - 1}]] + $input(seg_w) / 2.0 \
        + $input(ring_gap) + 0.085}]
    foreach side {-1 1} index [list 0 [expr {$input(segments) - 1}]] {
        set x [input_column_x $index]
        foreach y [list $top $bottom] {
            cut mcon [expr {$side * $ring_dx}] $y
            hwire metal1 $y [expr {$side * $ring_dx}] $x
        }
        stub $x $top $vdd_y
    }
    hwire metal2 $vdd_y [expr {[input_column_x 0] - 0.2}] \
        [expr {[input_column_x [expr {$input(segments) - 1}]] + 0.2}]

    # ports
    set number 1
    foreach {net layer x y} [list \
        vdd   metal2 0              $vdd_y \
        vss   metal2 0              $input(source_y) \
        gate  metal2 $input(gate_x) 0 \
        vcasn metal1 $vcasn_x       $input(m2_y) \
        vop   metal2 $first         $input(vop_y)] {
        pin $net $layer $x $y $number
        incr number
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
set cells {dac_array input_stage}
if {[info exists env(CORE_CELLS)]} { set cells $env(CORE_CELLS) }
file mkdir build/layout

foreach cell $cells {
    if {[info procs draw_$cell] eq ""} {
        puts stderr "core.tcl: no procedure draws $cell"
        exit 1
    }
}

foreach cell $cells {
    load $cell
    if {[catch {draw_$cell} message]} {
        puts stderr "core.tcl: $cell: $message"
        exit 1
    }
    select top cell
    gds write build/layout/$cell.gds
    puts "core.tcl: wrote build/layout/$cell.gds"
}
quit -noprompt
