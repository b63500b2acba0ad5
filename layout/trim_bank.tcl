proc trim_bank_draw {} {
    # fixed plates, retuned after the whole core is extracted
    set fixed_side 4.10
    set fixed_count 1

    set unit_side 1.66
    set switch_width 1.5
    set switch_length 0.15
    set strap_width 2.0

    # unit array from the switches up (-1 is an empty site); the small bits
    # sit next to the switches, and bits 3 to 5 share the centroid of row 4
    set floorplan {
        {0 1 1 2 2 2 2 -1}
        {4 4 4 4 4 4 4 4}
        {5 5 5 5 5 5 5 5}
        {5 5 5 5 5 5 5 5}
        {3 3 3 3 3 3 3 3}
        {5 5 5 5 5 5 5 5}
        {5 5 5 5 5 5 5 5}
        {4 4 4 4 4 4 4 4}
    }

    # binary weights
    for {set bit 0} {$bit < 6} {incr bit} {
        set count 0
        foreach row $floorplan {
            foreach site $row {
                if {$site == $bit} {incr count}
            }
        }
        if {$count != (1 << $bit)} {
            error "trim_bank: bit $bit has $count units in the floorplan"
        }
    }

    # drawing helpers, in microns on the 5 nm grid
    set rect {{layer x0 y0 x1 y1} {
        set corners {}
        foreach value [list $x0 $y0 $x1 $y1] {
            lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
        }
        box values {*}$corners
        if {$layer ne ""} {paint $layer}
    }}
    set via [list [list type x y [list rect $rect]] {
        switch $type {
            via1 {set cut 0.26; set pad 0.32; set metals {m1 m2}}
            via2 {set cut 0.28; set pad 0.38; set metals {m2 m3}}
        }
        foreach layer $metals {
            apply $rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] \
                [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
        }
        apply $rect $type [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
            [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
    }]
    box values 0 0 1um 1um
    set internal [expr {1.0 / [lindex [box values] 2]}]
    set extent [list [list cell layer [list internal $internal]] {
        load $cell
        select clear
        box values -1000um -1000um 1000um 1000um
        select area $layer
        set found {}
        foreach value [select bbox] {lappend found [expr {$value * $internal}]}
        select clear
        return $found
    }]
    set place {{cell name orient x y} {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
        identify $name
    }}
    # the generator places an instance, and only its cell is kept
    set generate {{device args} {
        box values 0 0 0 0
        magic::gencell sky130::$device scratch {*}$args
        set cell [instance list celldef scratch]
        select cell scratch
        delete
        return $cell
    }}

    # created in memory, so a stale trim_bank.mag on the search path is never read
    cellname create trim_bank
    load trim_bank

    # device cells; a narrow top contact (ccov) keeps met4 off the bottom
    # plate, which extraction would count as coupling from out
    set unit_cell [apply $generate sky130_fd_pr__cap_mim_m3_1 \
        w $unit_side l $unit_side wmin 1.0 lmin 1.0 ccov 50]
    set fixed_cell [apply $generate sky130_fd_pr__cap_mim_m3_1 \
        w $fixed_side l $fixed_side wmin 1.0 lmin 1.0 ccov 20]
    set switch_cells {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend switch_cells [apply $generate sky130_fd_pr__nfet_01v8 \
            w $switch_width l $switch_length nf [expr {1 << $bit}] guard 0]
    }

    # generator geometry, relative to each cell's origin
    lassign [apply $extent $unit_cell mimcap] unit_capm_x0 unit_capm_y0 unit_capm_x1 unit_capm_y1
    lassign [apply $extent $unit_cell m3] unit_m3_x0 unit_m3_y0 unit_m3_x1 unit_m3_y1
    lassign [apply $extent $unit_cell mimcc] unit_top_x0 unit_top_y0 unit_top_x1 unit_top_y1
    lassign [apply $extent $fixed_cell m3] fixed_m3_x0 fixed_m3_y0 fixed_m3_x1 fixed_m3_y1
    lassign [apply $extent $fixed_cell mimcc] fixed_top_x0 fixed_top_y0 fixed_top_x1 fixed_top_y1
    set diff_contacts {}
    set gate_contacts {}
    foreach cell $switch_cells {
        lappend diff_contacts [apply $extent $cell ndc]
        lappend gate_contacts [apply $extent $cell pc]
    }
    load trim_bank

    set unit_width [expr {$unit_m3_x1 - $unit_m3_x0}]
    set unit_height [expr {$unit_m3_y1 - $unit_m3_y0}]
    set column_pitch [expr {$unit_width + 1.2}]
    set row_gap 3.0
    set row_pitch [expr {$unit_height + $row_gap}]
    set columns [llength [lindex $floorplan 0]]
    set rows [llength $floorplan]

    # placement
    set rail_top 1.4
    set switch_y 2.8
    set array_y [expr {$switch_y + 2.2}]
    set array_x [expr {0.5 - $unit_m3_x0}]
    set array_right [expr {$array_x + ($columns - 1) * $column_pitch + $unit_m3_x1}]
    set array_top [expr {$array_y + $rows * $row_pitch - $row_gap}]
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y [expr {$array_y - $unit_m3_y0 + $row * $row_pitch}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend column_x [expr {$array_x + $column * $column_pitch}]
    }

    # unit via stack and top plate strip
    set stack_via2 [expr {$unit_capm_x1 + 0.59}]
    set stack_via1 [expr {$stack_via2 + 0.45}]
    set stack_pad_x0 [expr {$stack_via2 - 0.19}]
    set stack_pad_x1 [expr {$stack_via1 + 0.16}]
    set strip_center [expr {($unit_top_x0 + $unit_top_x1) / 2}]
    set strip_x0 [expr {$strip_center - 0.2}]
    set strip_x1 [expr {$strip_center + 0.2}]

    # bit line windows in the gaps between columns, clear of the plates of
    # other bits, of the via stacks and of the top plate strips
    set line_windows {}
    foreach x [lrange $column_x 0 end-1] {
        set low [expr {$x + max($unit_m3_x1 + 0.15, $stack_pad_x1 + 0.29)}]
        set high [expr {$x + $column_pitch + $unit_m3_x0 - 0.15}]
        if {$high > $low} {lappend line_windows [list $low $high]}
    }

    # unit capacitors
    set tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set bits [lsort -integer -unique [lsearch -all -inline -not [lindex $floorplan $row] -1]]
        set count [llength $bits]
        set index 0
        foreach bit $bits {
            dict set tracks $row $bit [expr {[lindex $row_y $row] + ($index - ($count - 1) / 2.0) * 0.6}]
            incr index
        }
        for {set column 0} {$column < $columns} {incr column} {
            set bit [lindex $floorplan $row $column]
            if {$bit < 0} continue
            set x [lindex $column_x $column]
            set y [dict get $tracks $row $bit]
            apply $place $unit_cell xc${bit}_${row}_${column} 0 $x [lindex $row_y $row]
            apply $rect m2 [expr {$x + $stack_pad_x0}] [expr {$y - 0.2}] \
                [expr {$x + $stack_pad_x1}] [expr {$y + 0.2}]
            apply $via via2 [expr {$x + $stack_via2}] $y
            apply $via via1 [expr {$x + $stack_via1}] $y
            dict lappend track_ends $row,$bit [expr {$x + $stack_via1}]
        }
    }

    # vss shields between the rows, joined by a spine beside the array;
    # neighbouring plates of different bits coupled a few fF, which changed
    # with the other bit's state and broke the steps at the carries
    set spine_x0 [expr {$array_right + 0.4}]
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$array_y + $row * $row_pitch - $row_gap / 2}]
        apply $rect m3 [expr {$array_x + $unit_m3_x0}] [expr {$y - 0.2}] \
            [expr {$spine_x0 + 0.4}] [expr {$y + 0.2}]
        apply $rect m1 [expr {$array_x + $unit_m3_x0}] [expr {$y - 0.15}] \
            [expr {$spine_x0 + 0.4}] [expr {$y + 0.15}]
        apply $via via1 [expr {$spine_x0 + 0.2}] $y
        apply $via via2 [expr {$spine_x0 + 0.2}] $y
    }
    apply $rect m3 $spine_x0 0 [expr {$spine_x0 + 0.4}] [expr {$array_top + $row_gap / 2 + 0.2}]
    set top_shield [list [expr {$array_x + $unit_m3_x0}] [expr {$spine_x0 + 0.4}] \
        [expr {$array_y + $rows * $row_pitch - $row_gap / 2}]]

    # switches, each shifted until its drain bar meets a bit line window
    set cursor 1.0
    set switch_left {}
    set switch_right {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set fingers [expr {1 << $bit}]
        lassign [lindex $diff_contacts $bit] contact_x0 contact_y0 contact_x1 contact_y1
        set pitch [expr {($contact_x1 - $contact_x0 - 0.17) / $fingers}]
        set line_x {}
        for {set shift 0.0} {$shift < 5.0} {set shift [expr {$shift + 0.05}]} {
            set low [expr {$cursor + $shift + 0.02}]
            set high [expr {$cursor + $shift + $fingers * $pitch - 0.02}]
            foreach window $line_windows {
                lassign $window window_low window_high
                set both_low [expr {max($low, $window_low)}]
                set both_high [expr {min($high, $window_high)}]
                if {$both_high >= $both_low} {
                    set line_x [expr {($both_low + $both_high) / 2}]
                    break
                }
            }
            if {$line_x ne ""} break
        }
        if {$line_x eq ""} {error "trim_bank: no bit line window for switch $bit"}
        set first [expr {$cursor + $shift}]
        set last [expr {$first + $fingers * $pitch}]
        apply $place [lindex $switch_cells $bit] xs${bit} 0 \
            [expr {$first - $contact_x0 - 0.085}] $switch_y

        # drain and source bars
        apply $rect m2 [expr {$first - 0.13}] [expr {$switch_y + 0.15}] \
            [expr {$last + 0.13}] [expr {$switch_y + 0.55}]
        apply $rect m2 [expr {$first - 0.13}] [expr {$switch_y - 0.55}] \
            [expr {$last + 0.13}] [expr {$switch_y - 0.15}]
        for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
            set x [expr {$first + $stripe * $pitch}]
            set y [expr {$switch_y + (($stripe % 2) ? 0.35 : -0.35)}]
            apply $rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] \
                [expr {$x + 0.13}] [expr {$y + 0.16}]
            apply $rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] \
                [expr {$x + 0.13}] [expr {$y + 0.13}]
        }

        # gate bars and code line
        lassign [lindex $gate_contacts $bit] gate_x0 gate_y0 gate_x1 gate_y1
        set joint_x0 [expr {$last + 0.29}]
        set joint_x1 [expr {$last + 0.55}]
        set code_x [expr {($joint_x0 + $joint_x1) / 2}]
        apply $rect m1 [expr {$first - 0.1}] [expr {$switch_y + $gate_y1 - 0.2}] \
            $joint_x1 [expr {$switch_y + $gate_y1 + 0.03}]
        apply $rect m1 [expr {$first - 0.1}] [expr {$switch_y + $gate_y0 - 0.03}] \
            $joint_x1 [expr {$switch_y + $gate_y0 + 0.2}]
        apply $rect m1 $joint_x0 [expr {$switch_y - 1.56}] \
            $joint_x1 [expr {$switch_y + $gate_y1 + 0.03}]
        apply $rect m2 [expr {$code_x - 0.16}] 0 [expr {$code_x + 0.16}] [expr {$switch_y - 1.24}]
        apply $rect via1 $joint_x0 [expr {$switch_y - 1.53}] $joint_x1 [expr {$switch_y - 1.27}]
        lappend code_pins $code_x

        # source drop to tap and rail
        apply $rect m2 [expr {$first - 0.16}] 0.40 [expr {$first + 0.16}] [expr {$switch_y - 0.15}]
        apply $via via1 $first 0.60
        apply $via via2 $first 1.09

        # bit line
        set line_top [expr {$switch_y + 0.55}]
        dict for {row bits} $tracks {
            if {[dict exists $bits $bit]} {
                set y [dict get $bits $bit]
                apply $via via1 $line_x $y
                dict lappend track_ends $row,$bit $line_x
                set line_top [expr {max($line_top, $y + 0.16)}]
            }
        }
        apply $rect m2 [expr {$line_x - 0.15}] [expr {$switch_y + 0.15}] \
            [expr {$line_x + 0.15}] $line_top

        lappend switch_left $first
        lappend switch_right $joint_x1
        set cursor [expr {$last + 1.3}]
    }

    # bottom plate tracks on met1
    dict for {row bits} $tracks {
        dict for {bit y} $bits {
            set ends [dict get $track_ends $row,$bit]
            apply $rect m1 [expr {[tcl::mathfunc::min {*}$ends] - 0.16}] [expr {$y - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$ends] + 0.16}] [expr {$y + 0.16}]
        }
    }

    # substrate tap
    set tap_x0 [expr {[lindex $switch_left 0] - 0.5}]
    set tap_x1 [expr {[lindex $switch_right end] + 0.5}]
    apply $rect psd $tap_x0 0.35 $tap_x1 0.85
    apply $rect li [expr {$tap_x0 + 0.1}] 0.43 [expr {$tap_x1 - 0.1}] 0.77
    apply $rect m1 [expr {$tap_x0 + 0.1}] 0.45 [expr {$tap_x1 - 0.1}] 0.75
    apply $rect psc [expr {$tap_x0 + 0.2}] 0.515 [expr {$tap_x1 - 0.2}] 0.685
    apply $rect mcon [expr {$tap_x0 + 0.2}] 0.515 [expr {$tap_x1 - 0.2}] 0.685

    # fixed plates, mirrored so that their bottom contacts face the array
    set fixed_x [expr {$array_right + 1.2 + $fixed_m3_x1}]
    set fixed_left [expr {$fixed_x - $fixed_m3_x1}]
    set fixed_right [expr {$fixed_x - $fixed_m3_x0}]
    set fixed_height [expr {$fixed_m3_y1 - $fixed_m3_y0}]
    set strap_x0 [expr {max($fixed_right, $tap_x1) + 0.5}]
    set strap_x1 [expr {$strap_x0 + $strap_width}]
    for {set plate 0} {$plate < $fixed_count} {incr plate} {
        set y [expr {$array_y - $fixed_m3_y0 + $plate * ($fixed_height + 1.2)}]
        apply $place $fixed_cell xcf1_$plate h $fixed_x $y
        set middle [expr {$y + ($fixed_top_y0 + $fixed_top_y1) / 2}]
        apply $rect m4 [expr {$fixed_x - $fixed_top_x0}] [expr {$middle - 0.4}] \
            $strap_x0 [expr {$middle + 0.4}]
    }
    set fixed_top [expr {$array_y + $fixed_count * ($fixed_height + 1.2) - 1.2}]

    # vss rail and plate sheet
    apply $rect m3 0 0 $fixed_right $rail_top
    apply $rect m3 $fixed_left 0 $fixed_right $fixed_top

    # out strips, bar and strap
    set bar_y [expr {max($array_top, $fixed_top) + 0.6}]
    set height [expr {$bar_y + 0.8}]
    foreach x $column_x {
        apply $rect m4 [expr {$x + $strip_x0}] [expr {[lindex $row_y 0] + $unit_top_y0}] \
            [expr {$x + $strip_x1}] $height
    }
    apply $rect m4 [expr {[lindex $column_x 0] + $strip_x0}] $bar_y $strap_x0 $height
    apply $rect m4 $strap_x0 0 $strap_x1 $height
    apply $rect m5 $strap_x0 0 $strap_x1 $height
    apply $rect via4 [expr {$strap_x0 + 0.25}] 0.25 [expr {$strap_x1 - 0.25}] [expr {$height - 0.25}]

    # ports
    set index 1
    apply $rect "" $strap_x0 0 $strap_x1 $height
    label out c metal4
    port make $index
    for {set bit 0} {$bit < 6} {incr bit} {
        set x [lindex $code_pins $bit]
        apply $rect "" [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.3
        label code$bit c metal2
        port make [incr index]
    }
    apply $rect "" 0 0 $fixed_right $rail_top
    label vss c metal3
    port make [incr index]

    select clear
    box values 0 0 0 0
    puts [format "trim_bank: %.2f x %.2f um" $strap_x1 $height]
    set ::trim_bank_geometry [dict create code_x $code_pins \
        tap [list [expr {$tap_x0 + 0.1}] [expr {$tap_x1 - 0.1}]] top_shield $top_shield]
    return trim_bank
}
