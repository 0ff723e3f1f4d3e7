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

# Resistor segment pairs, each pair mirrored about the middle of the bank, are
# shared out from the centre in proportion to each owner's count.
set dac(pairs) {4 32 3 16 2 8 1 4 0 2 base 6}

# Segments: four for each of the 31 units, three for each of the 4 base strings
set dac(segments) 136

# Geometry in um. The segment is 0.70 um wide, just off the kit's 0.69 um bin,
# so that Magic extracts the generic res_high_po that the schematic simulates.
array set dac {
    seg_w          0.70
    seg_l          501.2
    bank_dummies   2
    bank_pitch     1.18
    bank_x         81.0
    bank_y         406.5
    cell_pitch_x   18.0
    cell_pitch_y   16.8
    cell_y0        15.5
    switch_dx      8.8
    switch_dy      -1.0
    line_y0        6.0
    line_pitch     0.6
    near_top       151.7
    far_bottom     661.5
    track_pitch    0.6
    strap_x0       -9.0
    strap_pitch    0.8
    base_x         81.0
    base_switch_x  117.6
    cascode_x      127.3
    cascode_y      -6.0
}

# Source drop offsets inside a unit cell, by row of the pattern from the bottom
set dac(drop_offsets) {-5.2 -4.4 -3.6 -2.8}

set dac(lines) {vss vdd tail gate code0 code1 code2 code3 code4}
set dac(straps) {vss vdd tail gate code0 code1 code2 code3 code4 bs}

proc dac_strap_x {net} {
    global dac
    expr {$dac(strap_x0) - $dac(strap_pitch) * [lsearch -exact $dac(straps) $net]}
}

proc dac_line_y {row net} {
    global dac
    set y [expr {$dac(cell_y0) + $row * $dac(cell_pitch_y) + $dac(line_y0)}]
    expr {$y + $dac(line_pitch) * [lsearch -exact $dac(lines) $net]}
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
    set active [expr {$side eq "left" ? 67 - $k : 68 + $k}]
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
# DAC unit array: cells
# ----------------------------------------------------------------------------
proc dac_devices {} {
    global dac
    device dac_array_bank sky130_fd_pr__res_high_po_0p69 \
        [list w $dac(seg_w) l $dac(seg_l) nx [expr {$dac(segments) + 2 * $dac(bank_dummies)}]]
    device dac_array_unit_pfet sky130_fd_pr__pfet_01v8_lvt {w 8 l 4 nf 3}
    device dac_array_unit_switch sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.15 nf 1}
    device dac_array_base_pfet sky130_fd_pr__pfet_01v8_lvt {w 8 l 4 nf 16}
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

# ----------------------------------------------------------------------------
# DAC unit array: top cell
# ----------------------------------------------------------------------------
proc draw_dac_array {} {
    global dac
    dac_devices
    dac_unit_cell dac_array_unit 0
    dac_unit_cell dac_array_unit_dummy 1

    # units by bit and their cells
    set units {}
    foreach bit {4 3 2 1 0} {
        for {set j 0} {$j < (1 << $bit)} {incr j} { lappend units $bit }
    }
    set next [dict create 4 0 3 0 2 0 1 0 0 0]
    set rows [llength $dac(pattern)]
    set cell_of {}
    for {set r 0} {$r < $rows} {incr r} {
        set entries [lindex $dac(pattern) [expr {$rows - 1 - $r}]]
        for {set c 0} {$c < [llength $entries]} {incr c} {
            set bit [lindex $entries $c]
            if {$bit eq "D"} continue
            set j [dict get $next $bit]
            dict incr next $bit
            set u [expr {[lsearch -exact $units $bit] + $j}]
            dict set cell_of $u [list [expr {$r + 1}] [expr {$c + 1}] $r]
        }
    }

    # resistor pairs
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
    # Each unit takes an inner and an outer pair of its bit, so a symmetric
    # gradient reaches every unit of a bit alike.
    set strings {}
    foreach bit {4 3 2 1 0} {
        set mine [dict get $owners $bit]
        set n [llength $mine]
        for {set j 0} {$j < $n / 2} {incr j} {
            set inner [lindex $mine $j]
            set outer [lindex $mine [expr {$n - 1 - $j}]]
            lappend strings [list \
                [dac_pair_column $inner left] [dac_pair_column $inner right] \
                [dac_pair_column $outer left] [dac_pair_column $outer right]]
        }
    }
    set base [dict get $owners base]
    set base_strings {}
    foreach group [list [lrange $base 0 2] [lrange $base 3 5]] {
        foreach side {left right} {
            lappend base_strings [lmap k $group {dac_pair_column $k $side}]
        }
    }

    # device placement
    place dac_array_bank $dac(bank_x) $dac(bank_y)
    set grid_rows [expr {$rows + 2}]
    set grid_cols [expr {[llength [lindex $dac(pattern) 0]] + 2}]
    set active {}
    dict for {u where} $cell_of { dict set active [lrange $where 0 1] $u }
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set col 0} {$col < $grid_cols} {incr col} {
            set cell dac_array_unit_dummy
            if {[dict exists $active [list $row $col]]} { set cell dac_array_unit }
            place $cell [dac_cell_x $col] [dac_cell_y $row]
        }
    }
    place dac_array_base_pfet $dac(base_x) 0
    place dac_array_base_switch $dac(base_switch_x) 0
    place dac_array_cascode $dac(cascode_x) $dac(cascode_y)

    # channel lines above each row
    set right [expr {[dac_cell_x [expr {$grid_cols - 1}]] + 10.5}]
    for {set row 0} {$row < $grid_rows} {incr row} {
        set nets $dac(lines)
        if {$row == 0 || $row == $grid_rows - 1} { set nets {vss vdd} }
        foreach net $nets {
            set y [dac_line_y $row $net]
            hwire metal2 $y [dac_strap_x $net] $right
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
                set targets [list gate gate code code[lindex $units $u] tail tail ring vss]
            } else {
                set targets {gate vdd code vss tail vss ring vss}
            }
            dict for {pin point} [dac_cell_pins $x $y] {
                lassign $point px py
                stub $px $py [dac_line_y $row [dict get $targets $pin]]
            }
        }
    }

    # bank column ends, dummies on vss
    set half [expr {($dac(seg_l) - 0.16) / 2.0}]
    set south [expr {$dac(bank_y) - $half - 2.0}]
    set north [expr {$dac(bank_y) + $half + 2.0}]
    set last [expr {$dac(segments) - 1 + 2 * $dac(bank_dummies)}]
    set near_ends {}
    set far_ends {}
    for {set i 0} {$i < $dac(bank_dummies)} {incr i} {
        foreach column [list $i [expr {$last - $i}]] {
            dict set near_ends $column 0
            dict set far_ends $column 0
        }
    }

    # Tracks are counted from the bank. Near side: 0 vss, 1 vdd, then for unit
    # u the B-C link (2 + 2u) and the source (3 + 2u), then the base links.
    # Far side: 0 vss, the A-B and C-D links of each unit, the base links, bs.

    # unit string: vdd, A, B, C, D, source
    set u 0
    foreach columns $strings {
        lassign $columns a b c d
        dict set near_ends $a 1
        dict set far_ends $a [expr {1 + 2 * $u}]
        dict set far_ends $b [expr {1 + 2 * $u}]
        dict set near_ends $b [expr {2 + 2 * $u}]
        dict set near_ends $c [expr {2 + 2 * $u}]
        dict set far_ends $c [expr {2 + 2 * $u}]
        dict set far_ends $d [expr {2 + 2 * $u}]
        dict set near_ends $d [expr {3 + 2 * $u}]
        incr u
    }

    # base string: vdd, A, B, C, base source
    set s 0
    foreach columns $base_strings {
        lassign $columns a b c
        dict set near_ends $a 1
        dict set far_ends $a [expr {63 + $s}]
        dict set far_ends $b [expr {63 + $s}]
        dict set near_ends $b [expr {64 + $s}]
        dict set near_ends $c [expr {64 + $s}]
        dict set far_ends $c 67
        incr s
    }

    set near_span {}
    dict for {column track} $near_ends {
        set x [dac_column_x $column]
        stub $x $south [dac_near_y $track]
        dict lappend near_span $track $x
    }
    set far_span {}
    dict for {column track} $far_ends {
        set x [dac_column_x $column]
        stub $x $north [dac_far_y $track]
        dict lappend far_span $track $x
    }

    # unit sources, from the near tracks down into the cells
    for {set u 0} {$u < 31} {incr u} {
        lassign [dict get $cell_of $u] row col pattern_row
        set x [expr {[dac_cell_x $col] + [lindex $dac(drop_offsets) $pattern_row]}]
        set track [expr {3 + 2 * $u}]
        dict lappend near_span $track $x
        drop $x [dac_near_y $track] [expr {[dac_cell_y $row] + 1.7}]
    }

    # supply ends of the tracks
    dict lappend near_span 0 [dac_strap_x vss]
    dict lappend near_span 1 [dac_strap_x vdd]
    dict lappend far_span 0 [dac_strap_x vss]
    dict lappend far_span 67 [dac_strap_x bs]
    cut via2 [dac_strap_x vss] [dac_near_y 0]
    cut via2 [dac_strap_x vdd] [dac_near_y 1]
    cut via2 [dac_strap_x vss] [dac_far_y 0]
    cut via2 [dac_strap_x bs] [dac_far_y 67]

    dict for {track xs} $near_span {
        hwire metal2 [dac_near_y $track] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    dict for {track xs} $far_span {
        hwire metal2 [dac_far_y $track] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # bank guard ring to vss near both ends
    set ring_x [expr {[dac_column_x 0] - 0.915}]
    foreach y [list [expr {$dac(bank_y) - $half}] [expr {$dac(bank_y) + $half}]] {
        cut mcon $ring_x $y
        hwire metal1 $y $ring_x [expr {$ring_x - 1.0}] 0.26
        cut via1 [expr {$ring_x - 1.0}] $y
        hwire metal2 $y [expr {$ring_x - 1.0}] [dac_strap_x vss]
        cut via2 [dac_strap_x vss] $y
    }

    # base source, its switch and the cascode
    set base_lines {vss 6.0 vdd 6.6 tail 7.2 gate 7.8 casc 8.4 bs 9.0}
    foreach net {vss vdd tail gate bs} {
        set y [dict get $base_lines $net]
        hwire metal2 $y [dac_strap_x $net] [expr {$dac(cascode_x) + 1.0}]
        cut via2 [dac_strap_x $net] $y
    }
    hwire metal2 [dict get $base_lines casc] [expr {$dac(cascode_x) - 1.0}] [expr {$dac(cascode_x) + 1.0}]

    mos_wiring $dac(base_x) 0 8 4 16
    stub $dac(base_x) 4.3 [dict get $base_lines gate]
    drop [expr {$dac(base_x) + 2.145}] 1.7 [dict get $base_lines bs]

    # base drain strap over to the switch drain; the switch gate is on vdd
    set switch_drain [expr {$dac(base_switch_x) - 0.22}]
    set switch_source [expr {$dac(base_switch_x) + 0.22}]
    hwire metal2 -1.7 [expr {$dac(base_x) + [lindex [columns 4 16] end-1]}] $switch_drain 0.4
    cut via1 $switch_drain -1.7
    stub $dac(base_switch_x) 2.775 [dict get $base_lines vdd]
    switch_bottom_contact $dac(base_switch_x) -2.5
    rect metal1 [expr {$switch_source - 0.115}] -2.5 [expr {$switch_source + 0.78}] -2.27
    stub [expr {$switch_source + 0.665}] -2.385 [dict get $base_lines tail]
    cut mcon [expr {$dac(base_switch_x) - 0.79}] 1.0
    stub [expr {$dac(base_switch_x) - 0.79}] 1.0 [dict get $base_lines vss]

    mos_wiring $dac(cascode_x) $dac(cascode_y) 20 0.35 20 3.0
    stub $dac(cascode_x) [expr {$dac(cascode_y) + 10.3}] [dict get $base_lines casc]
    drop [expr {$dac(cascode_x) + 0.32}] [expr {$dac(cascode_y) + 3.0}] [dict get $base_lines tail]

    # straps at the left edge
    set top_row [expr {$grid_rows - 1}]
    set spans [dict create \
        vss   [list [dict get $base_lines vss] [dac_far_y 0]] \
        vdd   [list [dict get $base_lines vdd] [dac_near_y 1]] \
        tail  [list [dict get $base_lines tail] [dac_line_y [expr {$top_row - 1}] tail]] \
        gate  [list [dict get $base_lines gate] [dac_line_y [expr {$top_row - 1}] gate]] \
        bs    [list [dict get $base_lines bs] [dac_far_y 67]]]
    foreach bit {0 1 2 3 4} {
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
    pin casc metal2 $dac(cascode_x) [dict get $base_lines casc] $number
    incr number
    foreach bit {4 3 2 1 0} {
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
    segments    6
    bank_pitch  1.9
    bank_y      319.6
    gate_x      -25.0
    source_y    -45.0
    drain_y     35.0
    vop_y       53.0
    vss_y       54.0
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
        [list w $input(seg_w) l $input(seg_l) nx $input(segments)]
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
    hwire metal2 $vdd_y [expr {$first - 0.2}] [expr {$last + 0.2}]
    hwire metal2 $input(vop_y) [expr {$first - 0.2}] [expr {$last + 0.2}]

    # dummy segments on the bank ring
    set ring_dx [expr {($input(segments) / 2.0) * $input(bank_pitch) + 0.325}]
    foreach side {-1 1} index [list 0 [expr {$input(segments) - 1}]] {
        set x [input_column_x $index]
        foreach y [list $top $bottom] {
            cut mcon [expr {$side * $ring_dx}] $y
            hwire metal1 $y [expr {$side * $ring_dx}] $x
        }
    }

    # bank ring down to the vss strap. The drop lands between two M1 columns,
    # clear of their vias.
    set vss_x [expr {0.395 - $input(m1_x)}]
    stub [input_column_x 0] $bottom $input(vss_y)
    hwire metal2 $input(vss_y) [expr {$vss_x - 0.2}] [expr {[input_column_x 0] + 0.2}]
    drop $vss_x $input(source_y) $input(vss_y)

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
