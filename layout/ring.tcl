# Ledam ring layout

# Lengths are in um. Magic's internal unit is 5 nm.
proc um {value} {
    return [format %.3fum $value]
}

proc setbox {x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %di [expr {round($v * 200)}]}]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Port label on its own patch of metal, so that the label names the net in this cell
proc label_port {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

proc label_net {name layer x y} {
    setbox [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

# Shift the selection by (dx, dy)
proc shift {dx dy} {
    if {$dx > 0} { move e [um $dx] } elseif {$dx < 0} { move w [um [expr {-$dx}]] }
    if {$dy > 0} { move n [um $dy] } elseif {$dy < 0} { move s [um [expr {-$dy}]] }
}

# Place a kit PCell with the centre of its bounding box at (x, y), and flatten it so that its
# contact pads merge with the wiring drawn over them
proc place {device name x y parameters {angle 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    if {$angle != 0} {
        rotate $angle
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    shift [expr {$x - ($x1 + $x2) / 400.0}] [expr {$y - ($y1 + $y2) / 400.0}]
    select clear
    flatten -doinplace $name
}

# Vias with their metal pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal metal2 strap through a via1 at each x
proc strap {y xs} {
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.16}]
    foreach x $xs { via1 $x $y }
}

# Half width and half height of a MOS PCell with its guard ring, and its finger pitch
proc mos_size {type w l nf} {
    set pitch [expr {$l < 0.26 && $nf > 1 ? 0.48 : $l + 0.29}]
    set hh [expr {$w / 2.0 + ([string match p* $type] ? 0.83 : 0.785)}]
    return [list [expr {$nf * $pitch / 2.0 + 0.57}] $hh $pitch]
}

# MOS with a guard ring, gate contacts above and below and metal on the rail side of the ring.
# Returns the geometry that the routing needs.
proc mos {name type x y w l nf rail} {
    lassign [mos_size $type $w $l $nf] hw hh pitch
    set parameters [list w $w l $l nf $nf guard 1 topc 1 botc 1 viagl 0 viagr 0 \
        viagt [expr {$rail eq "top" ? 100 : 0}] viagb [expr {$rail eq "bottom" ? 100 : 0}]]
    place sky130_fd_pr__$type $name $x $y $parameters
    return [dict create x $x y $y w $w l $l nf $nf pitch $pitch hw $hw hh $hh \
        gap [expr {[string match p* $type] ? 0.235 : 0.19}]]
}

# Place a row from x = 0.5: resistors centred at height middle, MOS against the rail at height
# edge on side top or bottom. Returns each device's geometry by name, and the row's end as right.
proc row {edge side middle devices} {
    set x 0.5
    set placed [dict create]
    foreach device $devices {
        set name [lindex $device 1]
        if {[lindex $device 0] eq "res"} {
            if {$x > 0.5} { set x [expr {$x + 0.2}] }
            dict set placed $name [resistor $name [expr {$x + 4.1}] $middle [lindex $device 2] 3.9]
            set x [expr {$x + 9.2}]
        } else {
            lassign $device kind name type w l nf
            lassign [mos_size $type $w $l $nf] hw hh
            set y [expr {$side eq "top" ? $edge - $hh : $edge + $hh}]
            dict set placed $name [mos $name $type [expr {$x + $hw}] $y $w $l $nf $side]
            set x [expr {$x + 2 * $hw + 0.8}]
        }
    }
    dict set placed right $x
    return $placed
}

# Source and drain strips: parity 0 for the outer strips' side, 1 for the others
proc strips {device parity} {
    dict with device {
        set xs {}
        for {set i $parity} {$i <= $nf} {incr i 2} {
            lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
        }
    }
    return $xs
}

# Join the gate contacts above and below the channel along the left side of the ring, and run
# the joint on to a via at height reach. Fingers shorter than 0.26 um have their contacts
# alternately above and below, so both rows are always joined.
proc gate {device reach} {
    dict with device {
        set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
        set alternate [expr {$l < 0.26 && $nf > 1}]
        set left [expr {$x - $hw}]
        set low $reach
        set high $reach
        foreach side {1 -1} {
            set edge [expr {$y + $side * ($w / 2.0 + $gap + 0.085)}]
            set right $left
            for {set j 0} {$j < $nf} {incr j} {
                if {$alternate && ($j % 2 == 0) == ($side == 1)} continue
                set right [expr {max($right, $x + ($j - ($nf - 1) / 2.0) * $pitch + $half)}]
            }
            if {$right > $left} {
                rect metal1 [expr {$left - 0.115}] [expr {$edge - 0.115}] $right [expr {$edge + 0.115}]
                set low [expr {min($low, $edge - 0.115)}]
                set high [expr {max($high, $edge + 0.115)}]
            }
        }
        rect metal1 [expr {$left - 0.115}] [expr {min($low, $reach - 0.16)}] [expr {$left + 0.115}] [expr {max($high, $reach + 0.16)}]
        via1 $left $reach
    }
}

# Poly resistor laid along x, without guard ring. Returns the centres of its two contact pads.
proc resistor {name x y w l} {
    place sky130_fd_pr__res_generic_po $name $x $y [list w $w l $l guard 0] 90
    set offset [expr {$l / 2.0 + 1.08}]
    return [list [expr {$x - $offset}] [expr {$x + $offset}]]
}

# Metal1 from a resistor's end contact to a rail at height rail
proc pad_to_rail {x w y rail} {
    set half [expr {$w / 2.0 - 0.02}]
    rect metal1 [expr {$x - 0.9}] [expr {min($y - $half, $rail)}] [expr {$x + 0.9}] [expr {max($y + $half, $rail)}]
}

# Delay stage: damped main inverter with tuning half beside it
proc ring_stage {} {
    load ring_stage -silent

    # Row heights: p row tops at top, n row bottoms at 0
    set top 16.4
    set nlevel_rail 1.5
    set nlevel_inner 3.0
    set plevel_rail [expr {$top - 2.25}]
    set plevel_inner [expr {$top - 3.75}]
    set channel [dict create in 9.4 vpc 8.8 vbp 8.2 vctrl 7.6 vbn 7.0]

    # Rows: main-half resistor and device, tuning-half device and resistor, starving devices
    set p [row $top top [expr {$top - 3.0}] {
        {res xr1 3} {mos xm1 pfet_01v8 4.8 0.15 2} {mos xm5 pfet_01v8 4.8 0.15 3}
        {res xr3 2.25} {mos xm4 pfet_01v8 4.5 1 2} {mos xm3 pfet_01v8_lvt 4.5 0.5 12}}]
    set n [row 0 bottom 2.25 {
        {res xr2 3} {mos xm2 nfet_01v8_lvt 3 0.3 2} {mos xm6 nfet_01v8_lvt 3 0.3 3}
        {res xr4 2.25} {mos xm8 nfet_01v8 4.5 1 1} {mos xm7 nfet_01v8 4.5 0.5 6}}]
    foreach name {r1 m1 m5 r3 m4 m3} { set $name [dict get $p x$name] }
    foreach name {r2 m2 m6 r4 m8 m7} { set $name [dict get $n x$name] }
    set width [expr {max([dict get $p right], [dict get $n right]) - 0.3}]

    # Bridge the nwells of each pfet pair
    foreach pair [list [list $m1 $m5] [list $m4 $m3]] {
        lassign $pair a b
        set x1 [expr {[dict get $a x] + [dict get $a hw]}]
        set x2 [expr {[dict get $b x] - [dict get $b hw]}]
        set y1 [expr {$top - 2 * min([dict get $a hh], [dict get $b hh]) - 0.265}]
        rect nwell $x1 $y1 $x2 [expr {$top + 0.265}]
    }

    # Rails
    rect metal1 0 [expr {$top - 0.115}] $width [expr {$top + 0.4}]
    rect metal1 0 -0.4 $width 0.115
    pad_to_rail [lindex $r1 0] 3 [expr {$top - 3.0}] $top
    pad_to_rail [lindex $r2 0] 3 2.25 0

    # p row straps
    strap $plevel_inner [concat [lindex $r1 1] [strips $m1 0]]
    strap $plevel_inner [concat [strips $m5 0] [lindex $r3 0]]
    strap $plevel_inner [concat [lindex $r3 1] [strips $m4 1] [strips $m3 1]]
    strap $plevel_rail [concat [strips $m1 1] [strips $m5 1]]
    strap $plevel_rail [concat [strips $m4 0] [strips $m3 0]]

    # n row straps
    strap $nlevel_inner [concat [lindex $r2 1] [strips $m2 0]]
    strap $nlevel_inner [concat [strips $m6 0] [lindex $r4 0]]
    strap $nlevel_inner [concat [lindex $r4 1] [strips $m8 1] [strips $m7 1]]
    strap $nlevel_rail [concat [strips $m2 1] [strips $m6 1]]
    strap $nlevel_rail [concat [strips $m8 0] [strips $m7 0]]

    # Name the tuning halves' rails for the wiring report
    label_net vp metal2 [lindex $r3 1] $plevel_inner
    label_net vn metal2 [lindex $r4 1] $nlevel_inner

    # Supply taps of the tuning halves
    foreach device [list $m4 $m3] {
        set xs [strips $device 0]
        foreach x [list [lindex $xs 0] [lindex $xs end]] {
            rect metal2 [expr {$x - 0.16}] $plevel_rail [expr {$x + 0.16}] [expr {$top + 0.1}]
            via1 $x [expr {$top + 0.1}]
        }
    }
    foreach device [list $m8 $m7] {
        set xs [strips $device 0]
        foreach x [list [lindex $xs 0] [lindex $xs end]] {
            rect metal2 [expr {$x - 0.16}] -0.1 [expr {$x + 0.16}] $nlevel_rail
            via1 $x -0.1
        }
    }

    # Gate lines
    foreach device [list $m1 $m5 $m2 $m6] { gate $device [dict get $channel in] }
    gate $m3 [dict get $channel vpc]
    gate $m4 [dict get $channel vbp]
    gate $m7 [dict get $channel vctrl]
    gate $m8 [dict get $channel vbn]
    set inright [expr {max([dict get $m5 x] - [dict get $m5 hw], [dict get $m6 x] - [dict get $m6 hw]) + 0.2}]
    set y [dict get $channel in]
    rect metal2 0 [expr {$y - 0.16}] $inright [expr {$y + 0.16}]
    foreach name {vpc vbp vctrl vbn} {
        set y [dict get $channel $name]
        rect metal2 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
    }

    # Output between the rows, on metal3, just right of the last drain
    set p_out [concat [strips $m1 1] [strips $m5 1]]
    set n_out [concat [strips $m2 1] [strips $m6 1]]
    set xout [expr {max([tcl::mathfunc::max {*}$p_out], [tcl::mathfunc::max {*}$n_out]) + 0.6}]
    foreach y [list $plevel_rail $nlevel_rail] xs [list $p_out $n_out] {
        rect metal2 [tcl::mathfunc::max {*}$xs] [expr {$y - 0.16}] $xout [expr {$y + 0.16}]
        via2 $xout $y
    }
    rect metal3 [expr {$xout - 0.17}] $nlevel_rail [expr {$xout + 0.17}] $plevel_rail

    # Ports
    set y [dict get $channel in]
    label_port in metal2 0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
    label_port out metal3 [expr {$xout - 0.17}] 5 [expr {$xout + 0.17}] 5.3
    foreach name {vctrl vpc vbn vbp} {
        set y [dict get $channel $name]
        label_port $name metal2 0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
    }
    label_port vdd metal1 0 [expr {$top - 0.115}] 0.3 [expr {$top + 0.4}]
    label_port vss metal1 0 -0.4 0.3 0.115
    set ::stage [dict create width $width out $xout in_right $inright channel $channel]
}

# Band bank: binary MIM units, each bit grounded through its own switch
proc band_bank {} {
    load band_bank -silent
    set band_lines [dict create band3 5.8 band2 6.4 band1 7.0 band0 7.6]
    set rows {10.0 14.2 18.4 22.6}
    set columns {4.0 9.1 15.5 21.9}
    set width 26.7

    # Capacitor units: bit 3 in the first two columns, bit 2 in the third, bits 1 and 0 in the last.
    # A MIM must stay 1.34 um from another net's metal3, hence the wider pitch between bits and the
    # margins, which let banks abut either way round.
    set units [dict create 3 {} 2 {} 1 {} 0 {}]
    set k 0
    foreach column {0 1 2 3} {
        foreach row {0 1 2 3} {
            set bit [lindex {3 3 2 {1 1 {} 0}} $column]
            if {$column == 3} { set bit [lindex $bit $row] }
            if {$bit eq ""} continue
            set x [lindex $columns $column]
            set y [lindex $rows $row]
            place sky130_fd_pr__cap_mim_m3_1 xc$k $x $y {w 3.24 l 3.24}
            dict lappend units $bit [list $x $y]
            incr k
        }
    }

    # Bottom plates of each bit merged on metal3
    dict for {bit xy} $units {
        set xs [lmap unit $xy {lindex $unit 0}]
        set ys [lmap unit $xy {lindex $unit 1}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 2.55}] [expr {[tcl::mathfunc::min {*}$ys] - 1.82}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 2.55}] [expr {[tcl::mathfunc::max {*}$ys] + 1.82}]
    }

    # Top plates joined on metal4 above the array, far enough up that a riser landing on the bar
    # keeps its metal3 1.34 um from the MIMs
    set bar [expr {[lindex $rows end] + 3.15}]
    foreach x $columns {
        rect metal4 [expr {$x - 0.98}] [expr {[lindex $rows 0] - 1.42}] [expr {$x - 0.48}] [expr {$bar + 0.5}]
    }
    rect metal4 0.2 $bar [expr {$width - 0.2}] [expr {$bar + 0.5}]

    # Switches under their bits, drains at their riser
    set c3 [lindex $columns 3]
    set switches [list \
        [list 3 [mos xm4 nfet_01v8 [expr {[lindex $columns 0] + 2.55}] [expr {1.375 + 0.785}] 2.75 0.15 2 bottom]] \
        [list 2 [mos xm3 nfet_01v8 [expr {[lindex $columns 2] - 0.22}] [expr {1.375 + 0.785}] 2.75 0.15 1 bottom]] \
        [list 1 [mos xm2 nfet_01v8 [expr {$c3 + 0.4}] [expr {0.69 + 0.785}] 1.38 0.15 1 bottom]] \
        [list 0 [mos xm1 nfet_01v8 [expr {$c3 + 2.98}] [expr {0.345 + 0.785}] 0.69 0.15 1 bottom]]]

    # Sources down to the rail, drains up to metal3 and on into their plates
    rect metal1 0 -0.4 $width 0.115
    foreach entry $switches {
        lassign $entry bit device
        set y [dict get $device y]
        foreach x [strips $device 0] {
            via1 $x $y
            rect metal2 [expr {$x - 0.13}] -0.1 [expr {$x + 0.13}] $y
            via1 $x -0.1
        }
        set x [strips $device 1]
        via1 $x $y
        rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] 5.0
        via2 $x 5.0
        set plate [expr {$bit == 0 ? [lindex $rows 3] : [lindex $rows 0] - 1.0}]
        rect metal3 [expr {$x - 0.17}] 5.0 [expr {$x + 0.17}] $plate
        gate $device [dict get $band_lines band$bit]
    }
    rect metal3 [expr {$c3 + 2.5}] [expr {[lindex $rows 3] - 1.0}] [expr {$c3 + 3.37}] [expr {[lindex $rows 3] + 1.0}]

    # Band lines and ports
    label_port node metal4 0.2 $bar 0.7 [expr {$bar + 0.5}]
    dict for {name y} $band_lines {
        rect metal2 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
        label_port $name metal2 0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
    }
    label_port vss metal1 0 -0.4 0.3 0.115
    set ::bank [dict create width $width bar [expr {$bar + 0.25}] lines $band_lines]
}

# Place a drawn cell with its own origin at (x, y), orientation 0, v (upside down), h (sideways)
# or 180
proc put {cell name x y {orient 0}} {
    load $cell
    select top cell
    lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
    load ring
    box values 0 0 0 0
    getcell $cell $orient
    identify $name
    select cell $name
    lassign [lmap v [box values] {expr {$v / 200.0}}] gx1 gy1
    set ox [expr {$orient in {h 180} ? $gx1 + $bx2 : $gx1 - $bx1}]
    set oy [expr {$orient in {v 180} ? $gy1 + $by2 : $gy1 - $by1}]
    shift [expr {$x - $ox}] [expr {$y - $oy}]
    select clear
}

# Metal3 riser with a via2 or via3 at each end
proc riser {x y1 y2 via1 via2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2)}] [expr {$x + 0.17}] [expr {max($y1, $y2)}]
    $via1 $x $y1
    $via2 $x $y2
}

proc grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

# Ring: stage 1 and 2 right of the mux, nf's stage copy mirrored left of it, banks below and above
proc ring {} {
    load ring -silent
    set width [dict get $::stage width]
    set out [dict get $::stage out]
    set channel [dict get $::stage channel]
    set bank_width [dict get $::bank width]
    set bar [dict get $::bank bar]

    # Mux, replica and buffers go between x = -15 and 15
    set half 15.0
    set top2 33.6
    set x2 [grid [expr {$half + $out - [dict get $::stage in_right] / 2.0}]]
    put ring_stage xstage1 $half 0
    put ring_stage xstagef -$half 0 h
    put ring_stage xstage2 $x2 $top2 v

    # Banks: n0, n1, nf and nf1 in a row under the stages, fb above stage 2
    set low [expr {-1.5 - $bar}]
    set high [expr {$top2 + 1.5 + $bar}]
    put band_bank xbank_n0 0 $low
    put band_bank xbank_n1 $bank_width $low
    put band_bank xbank_nf 0 $low h
    put band_bank xbank_nf1 -$bank_width $low h
    put band_bank xbank_fb $bank_width $high v
    load ring

    # n0 and nf: stage inputs down to their banks
    set in_y [dict get $channel in]
    riser [expr {$half + 0.5}] $in_y -1.5 via2 via3
    riser [expr {-$half - 0.5}] $in_y -1.5 via2 via3

    # n1: stage 1 output down to its bank and up to stage 2's input
    set n1 [expr {$half + $out}]
    riser $n1 -1.5 [expr {$top2 - $in_y}] via3 via2

    # nf1: output of nf's stage down to its bank
    riser [expr {-$half - $out}] 1.5 -1.5 via2 via3

    # fb: stage 2 output up to its bank, and back to the mux on metal4 at the height of n0
    set fb [expr {$x2 + $out}]
    set fb_y 12.0
    riser $fb $fb_y [expr {$top2 + 1.5}] via3 via3
    rect metal4 [expr {$half - 1.0}] [expr {$fb_y - 0.2}] $fb [expr {$fb_y + 0.2}]

    # Bias lines across the mux and up to stage 2
    foreach {name offset} {vbn 0 vctrl 0.8 vbp 1.6 vpc 2.4} {
        set y [dict get $channel $name]
        rect metal2 -$half [expr {$y - 0.16}] $half [expr {$y + 0.16}]
        riser [expr {$half + $width - 6.0 + $offset}] $y [expr {$top2 - $y}] via2 via2
    }

    # Band lines from the bank row up to the fb bank
    set edge [expr {2 * $bank_width}]
    foreach {name offset} {band3 0 band2 0.8 band1 1.6 band0 2.4} {
        set y [dict get [dict get $::bank lines] $name]
        set x [expr {$edge + 4.8 + $offset}]
        foreach level [list [expr {$low + $y}] [expr {$high - $y}]] {
            rect metal2 $edge [expr {$level - 0.16}] [expr {$x + 0.2}] [expr {$level + 0.16}]
        }
        riser $x [expr {$low + $y}] [expr {$high - $y}] via2 via2
    }

    # Join the nwells of stages 1 and 2 along their common vdd rail
    rect nwell $x2 15.8 [expr {$half + $width + 4.1}] [expr {$top2 - 15.8}]

    # Supplies: rails across the mux, bank rails to the stage rails
    foreach y {-0.4 16.285} {
        rect metal1 -$half $y $half [expr {$y + 0.515}]
    }
    rect metal1 $edge [expr {$low - 0.4}] [expr {$edge + 0.8}] [expr {$low + 0.115}]
    rect metal1 [expr {$edge + 0.2}] [expr {$low - 0.4}] [expr {$edge + 0.8}] 0.115
    rect metal1 $edge [expr {$high - 0.115}] [expr {$edge + 0.8}] [expr {$high + 0.4}]
    rect metal1 [expr {$edge + 0.2}] [expr {$top2 - 0.115}] [expr {$edge + 0.8}] [expr {$high + 0.4}]

    # Fine-control bias: vctrl mirrored into vpc beside stage 1
    set x [expr {$half + $width + 2.5}]
    set right [expr {$x + 2.0}]
    foreach y {-0.4 16.285} {
        rect metal1 [expr {$half + $width}] $y $right [expr {$y + 0.515}]
    }
    set mg1 [mos xmg1 nfet_01v8 $x [expr {0.21 + 0.785}] 0.42 0.5 1 bottom]
    set mg2 [mos xmg2 pfet_01v8_lvt $x [expr {16.4 - 0.42 - 0.83}] 0.84 0.5 1 top]
    set vpc_y [dict get $channel vpc]
    set vctrl_y [dict get $channel vctrl]
    rect metal2 [expr {$half + $width}] [expr {$vpc_y - 0.16}] [expr {$x + 0.6}] [expr {$vpc_y + 0.16}]
    rect metal2 [expr {$half + $width}] [expr {$vctrl_y - 0.16}] [expr {$x - 0.8}] [expr {$vctrl_y + 0.16}]
    gate $mg1 $vctrl_y
    gate $mg2 $vpc_y
    set source [lindex [strips $mg1 0] 0]
    set drain [lindex [strips $mg1 1] 0]
    via1 $source [dict get $mg1 y]
    via1 $drain [dict get $mg1 y]
    via1 $source [dict get $mg2 y]
    via1 $drain [dict get $mg2 y]
    rect metal2 [expr {$source - 0.13}] -0.1 [expr {$source + 0.13}] [dict get $mg1 y]
    via1 $source -0.1
    rect metal2 [expr {$source - 0.13}] [dict get $mg2 y] [expr {$source + 0.13}] 16.5
    via1 $source 16.5
    rect metal2 [expr {$drain - 0.13}] [dict get $mg1 y] [expr {$drain + 0.13}] [dict get $mg2 y]

    # Ports
    label_port n0 metal2 $half [expr {$in_y - 0.16}] [expr {$half + 0.3}] [expr {$in_y + 0.16}]
    label_port nf metal2 [expr {-$half - 0.3}] [expr {$in_y - 0.16}] -$half [expr {$in_y + 0.16}]
    label_port n1 metal3 [expr {$n1 - 0.17}] 4.0 [expr {$n1 + 0.17}] 4.3
    label_port nf1 metal3 [expr {-$half - $out - 0.17}] 0.0 [expr {-$half - $out + 0.17}] 0.3
    label_port fb metal4 [expr {$half - 1.0}] [expr {$fb_y - 0.2}] [expr {$half - 0.5}] [expr {$fb_y + 0.2}]
    foreach name {vbn vctrl vbp} {
        set y [dict get $channel $name]
        label_port $name metal2 -$half [expr {$y - 0.16}] [expr {0.3 - $half}] [expr {$y + 0.16}]
    }
    dict for {name y} [dict get $::bank lines] {
        label_port $name metal2 -$edge [expr {$low + $y - 0.16}] [expr {0.3 - $edge}] [expr {$low + $y + 0.16}]
    }
    label_port vdd metal1 -$half 16.285 [expr {0.3 - $half}] 16.8
    label_port vss metal1 -$half -0.4 [expr {0.3 - $half}] 0.115
}

# Draw the cells and write them
ring_stage
band_bank
ring
foreach cell {ring_stage band_bank ring} {
    load $cell
    save $cell
    gds write $cell.gds
    puts "layout: wrote $cell"
}
quit -noprompt
