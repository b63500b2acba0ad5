proc xco_pair_draw {} {
    # coordinates in um, rounded to the 5 nm grid
    set box {{x1 y1 x2 y2} {
        set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        box values {*}[lmap v $corners {format %.3fum [expr {round($v * 200) / 200.0}]}]
    }}
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 box box
        apply $box $x1 $y1 $x2 $y2
        paint $layer
    }}
    set via {{cut x1 y1 x2 y2} {
        upvar 1 box box
        apply $box $x1 $y1 $x2 $y2
        sky130::${cut}_draw
    }}
    set place {{name x y} {
        select cell $name
        move to [format %.3fum $x] [format %.3fum $y]
        select clear
    }}

    # the wiring relies on the generators' geometry, so stop if the kit draws a cell differently
    set expect {{name width height} {
        select cell $name
        lassign [box values] x1 y1 x2 y2
        select clear
        set drawn [format "%.3f x %.3f" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
        if {$drawn ne [format "%.3f x %.3f" $width $height]} {
            error "$name is drawn $drawn um, the layout expects $width x $height um"
        }
    }}

    if {[cellname list exists xco_pair] ne "0"} {
        cellname delete xco_pair
    }
    cellname create xco_pair
    load xco_pair
    box values 0 0 0 0

    # floorplan, symmetric about the middle of the row
    set strap_width 6.0
    set cap_width 70.98
    set cap_height 67.8
    set cap_bottom 2.0
    set cap_left 8.0
    set gap 4.0
    set pitch 1.88
    set units 31
    set ring 0.41
    set tap_space 0.4
    set row_y 8.5

    set first [expr {$cap_left + $cap_width + $gap + $ring + $tap_space + 1.085}]
    set centre [expr {$first + ($units - 1) / 2 * $pitch}]
    set width [expr {2 * $centre}]
    set height [expr {$cap_bottom + $cap_height + 2.0}]
    set ring_left [expr {$first - 1.085 - $tap_space - $ring}]
    set ring_right [expr {$width - $ring_left}]
    set slots {}
    for {set k 0} {$k < $units} {incr k} {
        lappend slots [expr {$first + $k * $pitch}]
    }

    # two-finger units, xm1 (A) and xm2 (B) alternating about the replica (C), dummies (D) at the ends
    # the BB and AA in each half put both centroids exactly on the middle slot
    set plan [split "DABABABABBABABCCCABABAABABABABD" ""]
    set middle [expr {($units - 1) / 2}]

    # transistor units
    for {set k 0} {$k < $units} {incr k} {
        set name [dict get {A xm1 B xm2 C xm3 D dummy} [lindex $plan $k]]_$k
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt $name \
            w 10 l 0.65 nf 2 guard 0 topc 1 botc 0 full_metal 1
        apply $place $name [expr {[lindex $slots $k] - 1.085}] [expr {$row_y - 5.285}]
    }
    apply $expect dummy_0 2.17 10.57

    # heights about a unit's origin, as the generator draws w = 10, l = 0.65 with the gate contacts on top
    set diff_bottom [expr {$row_y - 5.155}]
    set diff_top [expr {$row_y + 4.845}]
    set lower [list [expr {$row_y - 4.9}] [expr {$row_y - 1.9}]]
    set upper [list [expr {$row_y + 1.59}] [expr {$row_y + 4.59}]]
    set lower_mid [expr {$row_y - 3.4}]
    set upper_mid [expr {$row_y + 3.09}]
    set ring_bottom [expr {$diff_bottom - $tap_space - $ring}]
    set ring_top [expr {$row_y + 6.0}]
    set bus(gn) [list [expr {$row_y + 7.0}] [expr {$row_y + 7.6}]]
    set bus(gp) [list [expr {$row_y + 8.2}] [expr {$row_y + 8.8}]]
    set bus(vg) [list [expr {$row_y + 9.4}] [expr {$row_y + 10.0}]]

    # guard ring
    foreach side [list \
            [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring}]] \
            [list $ring_left $ring_top $ring_right [expr {$ring_top + $ring}]] \
            [list $ring_left $ring_bottom [expr {$ring_left + $ring}] [expr {$ring_top + $ring}]] \
            [list [expr {$ring_right - $ring}] $ring_bottom $ring_right [expr {$ring_top + $ring}]]] {
        lassign $side x1 y1 x2 y2
        apply $rect mvpsd $x1 $y1 $x2 $y2
        apply $rect mvpsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        apply $rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
        apply $rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        apply $rect m1 $x1 $y1 $x2 $y2
    }

    # vss bar along the bottom edge
    apply $rect m1 $ring_left 0 $ring_right [expr {$ring_bottom + $ring}]

    # sources down to the ring
    for {set k 0} {$k <= $units} {incr k} {
        set x [expr {$first + $k * $pitch - 0.94}]
        apply $rect m1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] $diff_bottom
    }

    # dummies tied to vss
    set x [lindex $slots 0]
    apply $rect m1 [expr {$x - 1.055}] $diff_bottom [expr {$x + 1.055}] $diff_top
    apply $rect m1 [expr {$x - 1.055}] $diff_top [expr {$x + 0.775}] [expr {$row_y + 5.6}]
    set x [lindex $slots end]
    apply $rect m1 [expr {$x - 1.055}] $diff_bottom [expr {$x + 1.055}] $diff_top
    apply $rect m1 [expr {$x - 0.775}] $diff_top [expr {$x + 1.055}] [expr {$row_y + 5.6}]

    # gate strips and stubs to the buses
    for {set k 1} {$k < $units - 1} {incr k} {
        set x [lindex $slots $k]
        lassign $bus([dict get {A gp B gn C vg} [lindex $plan $k]]) y1 y2
        apply $rect m1 [expr {$x - 0.775}] [expr {$row_y + 5.005}] [expr {$x + 0.775}] [expr {$row_y + 5.6}]
        apply $via via1 [expr {$x - 0.13}] [expr {$row_y + 5.2}] [expr {$x + 0.13}] [expr {$row_y + 5.46}]
        apply $rect m2 [expr {$x - 0.15}] [expr {$row_y + 5.15}] [expr {$x + 0.15}] [expr {$y1 + 0.49}]
        apply $via via2 [expr {$x - 0.14}] [expr {$y1 + 0.16}] [expr {$x + 0.14}] [expr {$y1 + 0.44}]
    }

    # drain vias, xm1 and xm3 on the upper track, xm2 on the lower
    for {set k 1} {$k < $units - 1} {incr k} {
        set x [lindex $slots $k]
        lassign [expr {[lindex $plan $k] eq "B" ? $lower : $upper}] y1 y2
        apply $via via1 [expr {$x - 0.13}] [expr {$y1 + 0.15}] [expr {$x + 0.13}] [expr {$y2 - 0.15}]
    }

    # drain finger groups, one per half row and device
    set inner [expr {$middle - 2}]
    set outer [expr {$middle + 2}]
    set last [expr {$units - 2}]
    foreach {track left right} [list $upper 1 $inner $upper $outer $last $lower 1 $inner $lower $outer $last \
            $upper [expr {$middle - 1}] [expr {$middle + 1}]] {
        lassign $track y1 y2
        apply $rect m2 [expr {[lindex $slots $left] - 0.3}] $y1 [expr {[lindex $slots $right] + 0.3}] $y2
    }

    # a group's via stack up to its drain trunk
    set stack {{x y} {
        upvar 1 box box rect rect via via
        apply $rect m3 [expr {$x - 0.8}] [expr {$y - 0.9}] [expr {$x + 0.8}] [expr {$y + 0.9}]
        apply $via via2 [expr {$x - 0.7}] [expr {$y - 0.8}] [expr {$x - 0.1}] [expr {$y + 0.8}]
        apply $via via3 [expr {$x + 0.1}] [expr {$y - 0.8}] [expr {$x + 0.7}] [expr {$y + 0.8}]
    }}

    # xm1 left group
    apply $stack [expr {$centre - 4.7}] $upper_mid

    # xm1 right group
    apply $stack [expr {$centre + 6.58}] $upper_mid

    # xm2 left group
    apply $stack [expr {$centre - 6.58}] $lower_mid

    # xm2 right group
    apply $stack [expr {$centre + 4.7}] $lower_mid

    # drain trunks to the inner bottom-plate strips of the cross-coupling caps
    set strip [expr {$cap_left + $cap_width - 0.52}]
    apply $rect m4 $strip [expr {$upper_mid - 1.0}] [expr {$centre + 7.38}] [expr {$upper_mid + 1.0}]
    apply $rect m4 [expr {$centre - 7.38}] [expr {$lower_mid - 1.0}] [expr {$width - $strip}] [expr {$lower_mid + 1.0}]

    # vrep from the replica drains to the bottom edge
    set vrep_x [expr {$centre + 0.94}]
    apply $rect m2 [expr {$vrep_x - 0.25}] 0 [expr {$vrep_x + 0.25}] [lindex $upper 1]

    # gate buses
    set drop [expr {$cap_left + $cap_width + 0.62}]
    apply $rect m3 [expr {$drop - 0.1}] [lindex $bus(gn) 0] [expr {[lindex $slots end-1] + 0.3}] [lindex $bus(gn) 1]
    apply $rect m3 [expr {[lindex $slots [lsearch $plan A]] - 0.3}] [lindex $bus(gp) 0] [expr {$width - $drop + 0.1}] [lindex $bus(gp) 1]
    apply $rect m3 [expr {$centre - 2.18}] [lindex $bus(vg) 0] [expr {$centre + 2.18}] [lindex $bus(vg) 1]

    # cross-coupling caps, xcc2 (gn to outp) on the left and xcc1 (gp to outn) mirrored on the right
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc2 w 21 l 21 nx 3 ny 3
    apply $place xcc2 $cap_left $cap_bottom
    apply $expect xcc2 $cap_width $cap_height
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc1 w 21 l 21 nx 3 ny 3
    select cell xcc1
    sideways
    select clear
    apply $place xcc1 [expr {$width - $cap_left - $cap_width}] $cap_bottom

    # the generator leaves the three columns of plates apart
    set cap_mid [expr {$cap_bottom + $cap_height / 2.0}]
    set columns [lmap offset {-24.06 0 24.06} {expr {$cap_left + $cap_width / 2.0 - 0.73 + $offset}}]
    foreach {net side} {gn 1 gp -1} {
        set mirror [list {x} [list expr "\$x * $side + ($side < 0 ? $width : 0)"]]
        lassign $bus($net) y1 y2
        set y [expr {($y1 + $y2) / 2.0}]

        # one bottom plate under all nine
        set x [apply $mirror $cap_left]
        apply $rect m3 $x [expr {$cap_mid - 33.3}] [apply $mirror [expr {$cap_left + $cap_width}]] [expr {$cap_mid + 33.3}]

        # top plates joined on met5 over the lower row of plates
        foreach column $columns {
            set x [apply $mirror $column]
            apply $via via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        }
        apply $rect m5 [apply $mirror [expr {[lindex $columns 0] - 0.9}]] [expr {$y - 0.9}] \
            [apply $mirror [expr {$drop + 2.29}]] [expr {$y + 0.9}]

        # down to the gate bus
        set x [apply $mirror [expr {$drop + 0.3}]]
        apply $via via3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        apply $rect m4 [apply $mirror [expr {$drop - 0.1}]] [expr {$y - 0.79}] [apply $mirror [expr {$drop + 2.18}]] [expr {$y + 0.79}]
        set x [apply $mirror [expr {$drop + 1.39}]]
        apply $via via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    }

    # drain straps on the cell edges, met4 and met5 over a met3 tab of the bottom plates
    foreach x [list 0 [expr {$width - $strap_width}]] {
        apply $rect m4 $x 0 [expr {$x + $strap_width}] $height
        apply $rect m5 $x 0 [expr {$x + $strap_width}] $height
        apply $via via4 [expr {$x + 0.5}] 0.5 [expr {$x + $strap_width - 0.5}] [expr {$height - 0.5}]
        apply $via via3 [expr {$x + 1.0}] [expr {$cap_mid - 32.8}] [expr {$x + $strap_width - 1.0}] [expr {$cap_mid + 32.8}]
    }
    apply $rect m3 0.5 [expr {$cap_mid - 33.3}] $cap_left [expr {$cap_mid + 33.3}]
    apply $rect m3 [expr {$width - $cap_left}] [expr {$cap_mid - 33.3}] [expr {$width - 0.5}] [expr {$cap_mid + 33.3}]
    foreach strap {outp outn} {
        puts [format "%s strap: length %.2f um, width %.2f um, %.2f squares on each of met4 and met5" \
            $strap $height $strap_width [expr {$height / $strap_width}]]
    }

    # gate and divider resistors, their tops on the vg bar
    set top [expr {$row_y + 27.5}]
    foreach {name length x net} [list \
            xrd2 3.5 [expr {$centre - 6.58}] vss \
            xrg2 10 [expr {$centre - 2.82}] gn \
            xrd1 7 [expr {$centre + 0.94}] vrep \
            xrg1 10 [expr {$centre + 4.70}] gp] {
        set bottom [expr {$top - $length - 4.16}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length guard 0
        apply $place $name [expr {$x - 0.175}] $bottom
        apply $via via1 [expr {$x - 0.13}] [expr {$bottom + 0.5}] [expr {$x + 0.13}] [expr {$bottom + 1.6}]
        switch $net {
            vss {
                apply $rect m2 [expr {$x - 0.15}] [expr {$ring_top + 0.025}] [expr {$x + 0.15}] [expr {$bottom + 1.65}]
                apply $via via1 [expr {$x - 0.13}] [expr {$ring_top + 0.075}] [expr {$x + 0.13}] [expr {$ring_top + 0.335}]
            }
            vrep {
                apply $rect m2 [expr {$x - 0.25}] [lindex $upper 1] [expr {$x + 0.25}] [expr {$bottom + 1.65}]
            }
            default {
                lassign $bus($net) y1 y2
                apply $rect m2 [expr {$x - 0.15}] [expr {$y1 + 0.11}] [expr {$x + 0.15}] [expr {$bottom + 1.65}]
                apply $via via2 [expr {$x - 0.14}] [expr {$y1 + 0.16}] [expr {$x + 0.14}] [expr {$y1 + 0.44}]
            }
        }
    }
    apply $expect xrg1 0.35 14.16

    # vg bar, down to its bus
    set bar_low [expr {$top - 1.6}]
    set bar_high [expr {$top - 0.6}]
    set decap_left [expr {$centre + 10.165}]
    apply $rect m1 [expr {$centre - 6.88}] $bar_low [expr {$decap_left - 1.2}] $bar_high
    set x [expr {$centre - 0.94}]
    lassign $bus(vg) y1 y2
    apply $via via1 [expr {$x - 0.13}] [expr {$bar_low + 0.2}] [expr {$x + 0.13}] [expr {$bar_high - 0.2}]
    apply $rect m2 [expr {$x - 0.15}] [expr {$y1 + 0.11}] [expr {$x + 0.15}] [expr {$bar_high - 0.15}]
    apply $via via2 [expr {$x - 0.14}] [expr {$y1 + 0.16}] [expr {$x + 0.14}] [expr {$y1 + 0.44}]

    # vg decoupling cap, top plate reached from the bar
    set decap_bottom [expr {$row_y + 12.0}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcg w 15 l 15
    apply $place xcg $decap_left $decap_bottom
    apply $expect xcg 16.86 15.4

    # other met3 must keep 1.34 um from the MIM, so the climb to met4 starts well left of it
    set x [expr {$decap_left - 3.6}]
    apply $via via1 $x [expr {$bar_low + 0.2}] [expr {$x + 0.26}] [expr {$bar_high - 0.2}]
    apply $rect m2 [expr {$x - 0.1}] [expr {$bar_low + 0.1}] [expr {$x + 1.2}] [expr {$bar_high - 0.1}]
    apply $via via2 [expr {$x + 0.7}] [expr {$bar_low + 0.2}] [expr {$x + 1.0}] [expr {$bar_high - 0.2}]
    apply $rect m3 [expr {$x + 0.6}] [expr {$bar_low + 0.1}] [expr {$x + 2.0}] [expr {$bar_high - 0.1}]
    apply $via via3 [expr {$x + 1.5}] [expr {$bar_low + 0.15}] [expr {$x + 1.85}] [expr {$bar_high - 0.15}]
    apply $rect m4 [expr {$x + 1.4}] [expr {$bar_low + 0.1}] [expr {$decap_left + 1.0}] [expr {$bar_high - 0.1}]

    # its bottom plate to the ring above the right dummy
    set x [lindex $slots end]
    apply $rect m2 [expr {$x - 0.15}] [expr {$ring_top + 0.025}] [expr {$x + 0.15}] [expr {$decap_bottom + 0.8}]
    apply $via via1 [expr {$x - 0.13}] [expr {$ring_top + 0.075}] [expr {$x + 0.13}] [expr {$ring_top + 0.335}]
    apply $via via2 [expr {$x - 0.14}] [expr {$decap_bottom + 0.3}] [expr {$x + 0.14}] [expr {$decap_bottom + 0.7}]
    apply $rect m3 [expr {$decap_left + 15.0}] [expr {$decap_bottom + 0.2}] [expr {$x + 0.3}] [expr {$decap_bottom + 0.8}]

    # ports, then labels for probing inner nets after extraction
    set index 0
    foreach {net layer x1 y1 x2 y2} [list \
            outp m5 0.5 [expr {$height / 2.0 - 0.5}] [expr {$strap_width - 0.5}] [expr {$height / 2.0 + 0.5}] \
            outn m5 [expr {$width - $strap_width + 0.5}] [expr {$height / 2.0 - 0.5}] [expr {$width - 0.5}] [expr {$height / 2.0 + 0.5}] \
            vrep m2 [expr {$vrep_x - 0.25}] 0 [expr {$vrep_x + 0.25}] 0.5 \
            vss m1 [expr {$centre - 10.0}] 0 [expr {$centre - 5.0}] 0.5] {
        apply $box $x1 $y1 $x2 $y2
        label $net c $layer
        port make [incr index]
    }
    foreach net {gn gp vg} {
        lassign $bus($net) y1 y2
        apply $box [expr {$centre - 1.5}] $y1 [expr {$centre - 1.0}] $y2
        label $net c m3
    }

    lassign $bus(vg) y1 y2
    set ::xco_pair_geometry [dict create vss_bar [list $ring_left $ring_right] \
        vrep_x $vrep_x strap_width $strap_width \
        vg [list [expr {$centre - 1.5}] $y1 [expr {$centre - 1.0}] $y2]]

    select top cell
    box values 0 0 0 0
}
