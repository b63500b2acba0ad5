set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir xco_pair.tcl]
source [file join $layout_dir trim_bank.tcl]
source [file join $layout_dir varactor.tcl]

proc xco_core_rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {round($value * 200.0) / 200.0}]]
    }
    box values {*}$corners
    if {$layer ne ""} {paint $layer}
}

# a rectangle and its mirror image about the core's axis
proc xco_core_mirrored {layer width x1 y1 x2 y2} {
    xco_core_rect $layer $x1 $y1 $x2 $y2
    xco_core_rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc xco_core_via {cut x y} {
    set sizes {via1 {0.26 0.32 m1 m2} via2 {0.28 0.38 m2 m3}}
    lassign [dict get $sizes $cut] side pad lower upper
    foreach layer [list $lower $upper] {
        xco_core_rect $layer [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] \
            [expr {$x + $pad / 2}] [expr {$y + $pad / 2}]
    }
    xco_core_rect $cut [expr {$x - $side / 2}] [expr {$y - $side / 2}] \
        [expr {$x + $side / 2}] [expr {$y + $side / 2}]
}

proc xco_core_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    box values 0 0 1um 1um
    set scale [expr {1.0 / [lindex [box values] 2]}]
    return [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
}

proc xco_core_place {cell name x y {flip 0}} {
    xco_core_rect "" $x $y $x $y
    getcell $cell
    identify $name
    if {$flip} {sideways}
    select clear
}

proc xco_core_draw {} {
    xco_pair_draw
    trim_bank_draw
    varactor_draw
    lassign [xco_core_size xco_pair] pair_x1 pair_y1 pair_x2 pair_y2
    lassign [xco_core_size trim_bank] bank_x1 bank_y1 bank_x2 bank_y2
    foreach value [list $pair_x1 $pair_y1 $bank_x1 $bank_y1] {
        if {abs($value) > 0.001} {error "xco_core: a block does not start at the origin"}
    }

    if {[cellname list exists xco_core] ne "0"} {
        cellname delete xco_core
    }
    cellname create xco_core
    load xco_core

    # banks against the drain straps, the right one mirrored
    set pair_left $bank_x2
    set width [expr {$bank_x2 + $pair_x2 + $bank_x2}]
    xco_core_place trim_bank xbankp 0 0
    xco_core_place xco_pair xpair $pair_left 0
    xco_core_place trim_bank xbankn [expr {$pair_left + $pair_x2}] 0 1

    # varactors above the banks, each with its gate stub half a micron into its drain strap
    set var_x [expr {$pair_left + 0.5 - [dict get $::varactor_geometry stub_right]}]
    set var_y [expr {$bank_y2 + 0.5 - [dict get $::varactor_geometry bottom]}]
    getcell varactor child 0 0 parent ${var_x}um ${var_y}um
    identify xvarp
    getcell varactor h child 0 0 parent [expr {$width - $var_x}]um ${var_y}um
    identify xvarn
    select clear

    # their ring taps down to the banks' top vss shields
    lassign [dict get $::trim_bank_geometry top_shield] shield_left shield_right shield_y
    lassign [dict get $::varactor_geometry vss_bar] bar_x1 bar_y1 bar_x2 bar_y2
    xco_core_mirrored m1 $width [expr {$shield_right - 0.4}] [expr {$shield_y - 0.15}] \
        $shield_right [expr {$var_y + $bar_y2}]
    xco_core_mirrored m1 $width [expr {$shield_right - 0.4}] [expr {$var_y + $bar_y1}] \
        [expr {$var_x + $bar_x1 + 0.3}] [expr {$var_y + $bar_y2}]

    # vx up from each varactor and across the top edge, met2 under the straps
    set vx_y [expr {$pair_y2 - 1.0}]
    set vx_bottom [expr {$var_y + [dict get $::varactor_geometry vx_top] - 0.2}]
    xco_core_mirrored m2 $width [expr {$var_x - 0.15}] $vx_bottom [expr {$var_x + 0.15}] [expr {$vx_y + 0.25}]
    xco_core_rect m2 [expr {$var_x - 0.15}] [expr {$vx_y - 0.25}] [expr {$width - $var_x + 0.15}] [expr {$vx_y + 0.25}]
    xco_core_rect "" [expr {$width / 2 - 0.25}] [expr {$vx_y - 0.25}] [expr {$width / 2 + 0.25}] [expr {$vx_y + 0.25}]
    label vx c metal2

    # code bus under the core, one met3 track a bit
    set pins [dict get $::trim_bank_geometry code_x]
    set track_pitch 1.0
    set track_width 0.5
    foreach bit {0 1 2 3 4 5} {
        set y [expr {-1.2 - $bit * $track_pitch}]
        set left [lindex $pins $bit]
        set right [expr {$width - $left}]
        foreach x [list $left $right] {
            xco_core_rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] 0.1
            xco_core_via via2 $x $y
        }
        xco_core_rect m3 [expr {$left - 0.19}] [expr {$y - $track_width / 2}] \
            [expr {$right + 0.19}] [expr {$y + $track_width / 2}]
        xco_core_rect "" [expr {$left - 0.19}] [expr {$y - $track_width / 2}] \
            [expr {$left + 0.19}] [expr {$y + $track_width / 2}]
        label code$bit c metal3
    }
    set bus_bottom [expr {-1.2 - 5 * $track_pitch - $track_width / 2}]

    # vss strap under the code bus, met1, with drops from the banks' taps and the pair's bar
    set vss_top [expr {$bus_bottom - 0.6}]
    set vss_bottom [expr {$vss_top - 3.0}]
    xco_core_rect m1 0 $vss_bottom $width $vss_top
    lassign [dict get $::trim_bank_geometry tap] tap_x1 tap_x2
    foreach x [list [expr {$tap_x1 + 0.4}] [expr {($tap_x1 + $tap_x2) / 2}] [expr {$tap_x2 - 0.4}]] {
        xco_core_rect m1 [expr {$x - 0.3}] $vss_top [expr {$x + 0.3}] 0.7
        xco_core_rect m1 [expr {$width - $x - 0.3}] $vss_top [expr {$width - $x + 0.3}] 0.7
    }
    lassign [dict get $::xco_pair_geometry vss_bar] bar_x1 bar_x2
    xco_core_rect m1 [expr {$pair_left + $bar_x1}] $vss_top [expr {$pair_left + $bar_x2}] 0.5
    xco_core_rect "" 0 $vss_bottom 2.0 $vss_top
    label vss c metal1

    # vrep down to the bottom edge
    set vrep_x [expr {$pair_left + [dict get $::xco_pair_geometry vrep_x]}]
    xco_core_rect m2 [expr {$vrep_x - 0.25}] $vss_bottom [expr {$vrep_x + 0.25}] 0.5
    xco_core_rect "" [expr {$vrep_x - 0.25}] $vss_bottom [expr {$vrep_x + 0.25}] [expr {$vss_bottom + 0.5}]
    label vrep c metal2

    # tank ports on the drain straps
    set strap [dict get $::xco_pair_geometry strap_width]
    set middle [expr {$pair_y2 / 2.0}]
    xco_core_rect "" [expr {$pair_left + 0.5}] [expr {$middle - 0.5}] \
        [expr {$pair_left + $strap - 0.5}] [expr {$middle + 0.5}]
    label outp c metal5
    xco_core_rect "" [expr {$pair_left + $pair_x2 - $strap + 0.5}] [expr {$middle - 0.5}] \
        [expr {$pair_left + $pair_x2 - 0.5}] [expr {$middle + 0.5}]
    label outn c metal5

    # vg, the pair's gate bias, is a port for the fine control
    lassign [dict get $::xco_pair_geometry vg] x1 y1 x2 y2
    xco_core_rect m3 [expr {$pair_left + $x1}] $y1 [expr {$pair_left + $x2}] $y2
    label vg c metal3

    set index 0
    foreach net {outp outn vrep vg vx code0 code1 code2 code3 code4 code5 vss} {
        port $net make [incr index]
    }

    select top cell
    box values 0 0 0 0
    puts [format "xco_core: %.2f x %.2f um" $width [expr {$pair_y2 - $vss_bottom}]]
}

# batch entry: draw, write the GDS into the current folder, stop
xco_core_draw
catch {cellname delete (UNNAMED)}
load xco_core
select top cell
gds write xco_core.gds
quit -noprompt
