proc varactor_draw {} {
    # coordinates in um about the device's centre, rounded to the 5 nm grid
    set box {{x1 y1 x2 y2} {
        set corners [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        box values {*}[lmap v $corners {format %.3fum [expr {round($v * 200) / 200.0}]}]
    }}
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 box box
        apply $box $x1 $y1 $x2 $y2
        paint $layer
    }}
    set via {{cut x y side} {
        upvar 1 box box
        apply $box [expr {$x - $side / 2}] [expr {$y - $side / 2}] [expr {$x + $side / 2}] [expr {$y + $side / 2}]
        sky130::${cut}_draw
    }}

    if {[cellname list exists varactor] ne "0"} {
        cellname delete varactor
    }
    cellname create varactor
    load varactor

    # one native device of two 4.5 um fingers, gate contacts below, ring tap with metal on
    # its lower side only, so that the gate can leave the ring on met1 across its right side
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xvar \
        w 4.5 l 0.5 nf 2 guard 1 topc 0 botc 1 full_metal 1 viagb 100 viagl 0 viagr 0 viagt 0
    set cell [instance list celldef xvar]
    select cell xvar
    delete
    getcell $cell child 0 0 parent 0 0
    identify xvar
    select clear

    # the wiring relies on the generator's geometry, so stop if the kit draws the device differently
    load $cell
    select top cell
    set drawn [lmap value [box values] {format %.3f [expr {$value * 0.005}]}]
    load varactor
    if {$drawn ne "-1.785 -3.385 1.785 3.385"} {
        error "varactor: the device is drawn over $drawn um, the layout expects -1.785 -3.385 1.785 3.385"
    }
    set ring 1.605
    set finger_x {-0.79 0 0.79}
    set strip_top 2.405
    set gate_y -2.37

    # gate contacts joined, then out across the ring and up to met4
    set stack_x [expr {$ring + 0.7}]
    apply $rect m1 -0.625 [expr {$gate_y - 0.115}] [expr {$stack_x + 0.2}] [expr {$gate_y + 0.115}]
    apply $via via1 $stack_x $gate_y 0.26
    apply $rect m2 [expr {$stack_x - 0.2}] [expr {$gate_y - 0.18}] [expr {$stack_x + 0.7}] [expr {$gate_y + 0.18}]
    apply $via via2 [expr {$stack_x + 0.5}] $gate_y 0.28
    apply $rect m3 [expr {$stack_x + 0.3}] [expr {$gate_y - 0.25}] [expr {$stack_x + 1.25}] [expr {$gate_y + 0.25}]
    apply $via via3 [expr {$stack_x + 1.0}] $gate_y 0.4

    # gate stub on met4, ending half a micron into the drain strap
    set stub_right [expr {$stack_x + 1.9}]
    apply $rect m4 [expr {$stack_x + 0.7}] [expr {$gate_y - 0.5}] $stub_right [expr {$gate_y + 0.5}]

    # drain and source fingers joined on met2 above the device, all on vx
    set vx_y [expr {$strip_top - 0.16}]
    foreach x $finger_x {
        apply $via via1 $x $vx_y 0.26
    }
    apply $rect m2 -0.95 [expr {$vx_y - 0.16}] 0.95 [expr {$vx_y + 0.16}]

    select top cell
    box values 0 0 0 0
    set ::varactor_geometry [dict create stub_right $stub_right vx_top [expr {$vx_y + 0.16}] \
        vss_bar [list -1.435 -3.175 1.435 -2.945] bottom -3.385]
}
