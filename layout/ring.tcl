# Ledam ring layout

# Lengths are in um. Magic's internal unit is 5 nm.
proc um {value} {
    return [format %.3fum $value]
}

proc setbox {x1 y1 x2 y2} {
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box values {*}[lmap v $box {format %di [expr {round($v * 200)}]}]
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

# Join the gate contacts on the side facing height reach and run them along the left side of
# the ring to a via there. Fingers shorter than 0.26 um have their contacts alternately above and
# below, so both rows are joined for them.
proc gate {device reach} {
    dict with device {
        set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
        set alternate [expr {$l < 0.26 && $nf > 1}]
        set left [expr {$x - $hw}]
        set low $reach
        set high $reach
        set sides [expr {$alternate ? {1 -1} : ($reach > $y ? 1 : -1)}]
        foreach side $sides {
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

        # Cover the unused contacts on the far side, long enough for the metal1 minimum area
        if {!$alternate} {
            set edge [expr {$y - ($reach > $y ? 1 : -1) * ($w / 2.0 + $gap + 0.085)}]
            set first [expr {$x - ($nf - 1) / 2.0 * $pitch - $half}]
            set last [expr {max($x + ($nf - 1) / 2.0 * $pitch + $half, $first + 0.37)}]
            rect metal1 $first [expr {$edge - 0.115}] $last [expr {$edge + 0.115}]
        }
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

    # p row straps, the output on the channel side
    strap $plevel_rail [concat [lindex $r1 1] [strips $m1 0]]
    strap $plevel_rail [concat [strips $m5 0] [lindex $r3 0]]
    strap $plevel_inner [concat [lindex $r3 1] [strips $m4 1] [strips $m3 1]]
    strap $plevel_inner [concat [strips $m1 1] [strips $m5 1]]
    strap $plevel_rail [concat [strips $m4 0] [strips $m3 0]]

    # n row straps
    strap $nlevel_rail [concat [lindex $r2 1] [strips $m2 0]]
    strap $nlevel_rail [concat [strips $m6 0] [lindex $r4 0]]
    strap $nlevel_inner [concat [lindex $r4 1] [strips $m8 1] [strips $m7 1]]
    strap $nlevel_inner [concat [strips $m2 1] [strips $m6 1]]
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
    foreach y [list $plevel_inner $nlevel_inner] xs [list $p_out $n_out] {
        rect metal2 [tcl::mathfunc::max {*}$xs] [expr {$y - 0.16}] $xout [expr {$y + 0.16}]
        via2 $xout $y
    }
    rect metal3 [expr {$xout - 0.17}] $nlevel_inner [expr {$xout + 0.17}] $plevel_inner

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
    set rows {10.0 14.36 18.72 23.08}
    set columns {4.08 8.34 13.3 18.26}
    set width 21.6

    # Capacitor units: bit 3 in the first two columns, bit 2 in the third, bits 0 and 1 in the last.
    # A MIM must stay 1.34 um from another net's metal3, hence the wider pitch between bits and the
    # margins, which let banks abut either way round.
    set last {10.0 15.06 19.42}
    set units [dict create 3 {} 2 {} 1 {} 0 {}]
    set k 0
    foreach column {0 1 2 3} {
        foreach row {0 1 2 3} {
            set bit [lindex {3 3 2 {0 1 1 {}}} $column]
            if {$column == 3} { set bit [lindex $bit $row] }
            if {$bit eq ""} continue
            set x [lindex $columns $column]
            set y [lindex [expr {$column == 3 ? $last : $rows}] $row]
            place sky130_fd_pr__cap_mim_m3_1 xc$k $x $y {w 3.4 l 3.4}
            dict lappend units $bit [list $x $y]

            # Remove the unit's own bottom plate contact, since the plates join on metal3
            setbox [expr {$x + 1.11}] [expr {$y - 1.91}] [expr {$x + 2.63}] [expr {$y + 1.91}]
            erase via3
            erase metal4
            erase metal3
            incr k
        }
    }

    # Bottom plates of each bit merged on metal3
    dict for {bit xy} $units {
        set xs [lmap unit $xy {lindex $unit 0}]
        set ys [lmap unit $xy {lindex $unit 1}]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 2.63}] [expr {[tcl::mathfunc::min {*}$ys] - 1.9}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 1.11}] [expr {[tcl::mathfunc::max {*}$ys] + 1.9}]
    }

    # Top plates joined on metal4 above the array, far enough up that a riser landing on the bar
    # keeps its metal3 1.34 um from the MIMs
    set bar [expr {[lindex $rows end] + 3.23}]
    foreach x $columns {
        rect metal4 [expr {$x - 0.98}] [expr {[lindex $rows 0] - 1.42}] [expr {$x - 0.48}] [expr {$bar + 0.5}]
    }
    rect metal4 0.2 $bar [expr {$width - 0.2}] [expr {$bar + 0.5}]

    # Switches under their bits. Bits 2 and 1 are split into two fingers round one drain, which
    # halves the drain junction that loads a floating plate in band 0. Bit 0 sits over its switch,
    # and bit 1's riser passes it on the right.
    set c3 [lindex $columns 3]
    set riser1 [expr {$c3 + 2.53}]
    set switches [list \
        [list 3 [mos xm4 nfet_01v8 [expr {[lindex $columns 0] + 2.05}] [expr {1.515 + 0.785}] 3.03 0.15 2 bottom]] \
        [list 2 [mos xm3 nfet_01v8 [lindex $columns 2] [expr {0.76 + 0.785}] 1.52 0.15 2 bottom]] \
        [list 1 [mos xm2 nfet_01v8 [expr {$c3 + 1.75}] [expr {0.38 + 0.785}] 0.76 0.15 2 bottom]] \
        [list 0 [mos xm1 nfet_01v8 [expr {$c3 - 0.9}] [expr {0.38 + 0.785}] 0.76 0.15 1 bottom]]]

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
        if {$bit == 1} {
            rect metal2 $x 4.84 $riser1 5.16
            set x $riser1
        }
        via2 $x 5.0
        set plate [expr {$bit == 1 ? [lindex $last 1] : [lindex $rows 0] - 1.0}]
        rect metal3 [expr {$x - 0.17}] 5.0 [expr {$x + 0.17}] $plate
        gate $device [dict get $band_lines band$bit]
    }
    rect metal3 [expr {$c3 + 0.9}] [expr {[lindex $last 1] - 1.0}] [expr {$c3 + 2.62}] [expr {[lindex $last 1] + 1.0}]

    # Band lines and ports
    label_port node metal4 0.2 $bar 0.7 [expr {$bar + 0.5}]
    dict for {name y} $band_lines {
        rect metal2 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
        label_port $name metal2 0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
    }
    label_port vss metal1 0 -0.4 0.3 0.115
    set ::bank [dict create width $width bar [expr {$bar + 0.25}] lines $band_lines]
}

# Place a MOS PCell of one finger, gate contact on top only, with its guard ring's lower left
# corner at (x, y). Returns the right edge of its well.
proc tier_mos {name type w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 1 topc 1 botc 0 \
        viagl 100 viagr 0 viagt 0 viagb 0
    select cell $name
    lassign [box values] x1 y1
    shift [expr {$x - 0.265 - $x1 / 200.0}] [expr {$y - 0.265 - $y1 / 200.0}]
    select cell $name
    set edge [expr {[lindex [box values] 2] / 200.0}]
    select clear
    flatten -doinplace $name
    return $edge
}

# Poly resistor standing upright with its lower left corner at (x, y)
proc tier_resistor {name w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_po $name w $w l $l guard 0
    select cell $name
    lassign [box values] x1 y1
    shift [expr {$x - $x1 / 200.0}] [expr {$y - $y1 / 200.0}]
    select clear
    flatten -doinplace $name
}

# Number of parallel parts of at most widest for a wide device, each on the 5 nm grid
proc tier_parts {w widest} {
    set k [expr {int(ceil($w / $widest - 1e-9))}]
    while {abs(round(double($w) / $k * 200) - double($w) / $k * 200) > 1e-6} { incr k }
    return $k
}

# Draw a cell as rows of single devices. Under each row a channel of metal2 tracks takes the
# sources, drains and bodies on metal1 drops, and over it a second channel takes the gates and
# the resistors' upper ends. A net on several tracks, or a port, gets its own metal3 riser. The
# options can fix a net's riser at an x (fixed), carry it to the cell's bottom, its top or a height
# (reach), and give nets the tracks next to the row (first).
proc tiers {cell rows ports {options {}}} {
    load $cell -silent
    set pitch 0.7
    set fixed [expr {[dict exists $options fixed] ? [dict get $options fixed] : {}}]
    set reach [expr {[dict exists $options reach] ? [dict get $options reach] : {}}]
    set first [expr {[dict exists $options first] ? [dict get $options first] : {}}]

    # Work out each row's parts and drops across x
    set layout {}
    set channels {}
    set right 0.0
    foreach row $rows {
        lassign $row well devices start widest
        if {$widest eq ""} { set widest 6.0 }
        set x [expr {$start eq "" ? 0.5 : $start}]
        set parts {}
        set low {}
        set high {}
        set height 0.0
        foreach device $devices {
            if {[lindex $device 1] eq "res"} {
                lassign $device name type w l a b
                lappend parts [list res $name $w $l $x]
                lappend low [list $a [expr {$x + 0.5}] 1.07]
                lappend high [list $b [expr {$x + 0.5}] [expr {$l + 4.3 - 1.07}]]
                set height [expr {max($height, $l + 4.6)}]
                set x [expr {$x + $w + 0.8}]
                continue
            }
            lassign $device name type w l d g s b
            set k [tier_parts $w $widest]
            set w [format %g [expr {round(double($w) / $k * 200) / 200.0}]]
            set p [expr {$l + 0.29}]
            set gap [expr {[string match p* $type] ? 0.235 : 0.19}]
            for {set i 0} {$i < $k} {incr i} {
                lappend parts [list mos ${name}_$i $type $w $l $x]
                lappend low [list $b $x 0.2]
                lappend low [list $s [expr {$x + 0.57}] [expr {0.475 + $w / 2.0}]]
                lappend low [list $d [expr {$x + 0.57 + $p}] [expr {0.475 + $w / 2.0}]]
                lappend high [list $g [expr {$x + 0.57 + $p / 2.0}] [expr {0.475 + $w + $gap + 0.085}]]
                set x [expr {$x + 1.31 + $p + 0.8}]
            }
            set height [expr {max($height, $w + 1.6)}]
        }
        set right [expr {max($right, $x)}]
        lappend layout [list $well $parts $height]
        lappend channels $low $high
    }

    # One riser column a net, as near the middle of its drops as a free column allows
    set count [dict create]
    set spread [dict create]
    foreach channel $channels {
        foreach net [lsort -unique [lmap drop $channel {lindex $drop 0}]] {
            dict incr count $net
        }
        foreach drop $channel { dict lappend spread [lindex $drop 0] [lindex $drop 1] }
    }
    set risers [dict create]
    set taken {}
    dict for {net x} $fixed {
        dict set risers $net $x
        set column [expr {round(($x - 0.5) / 0.8)}]
        lappend taken $column

        # Keep the columns beside a fast net's riser free
        if {$net in $first} { lappend taken [expr {$column - 1}] [expr {$column + 1}] }
    }
    set sizes [lmap net [dict keys $spread] {list $net [llength [dict get $spread $net]]}]
    foreach net [lmap size [lsort -integer -decreasing -index 1 $sizes] {lindex $size 0}] {
        if {[dict exists $risers $net] || ([dict get $count $net] < 2 && $net ni $ports)} continue
        set xs [lsort -real [dict get $spread $net]]
        set want [expr {round(([lindex $xs [expr {[llength $xs] / 2}]] - 0.5) / 0.8)}]
        for {set step 0} {1} {incr step} {
            foreach column [list [expr {$want + $step}] [expr {$want - $step}]] {
                if {$column >= 0 && $column ni $taken} break
            }
            if {$column >= 0 && $column ni $taken} break
        }
        lappend taken $column
        dict set risers $net [expr {0.5 + $column * 0.8}]
    }

    # Tracks: spans that do not overlap share a track
    set assigned {}
    foreach channel $channels {
        set spans {}
        foreach net [lsort -unique [lmap drop $channel {lindex $drop 0}]] {
            set xs [lmap drop $channel {expr {[lindex $drop 0] eq $net ? [lindex $drop 1] : [continue]}}]
            if {[dict exists $risers $net]} { lappend xs [dict get $risers $net] }
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set ends {}
        set tracks {}
        set spans [lsort -real -index 1 $spans]
        set near [lmap span $spans {expr {[lindex $span 0] in $first ? $span : [continue]}}]
        set rest [lmap span $spans {expr {[lindex $span 0] in $first ? [continue] : $span}}]
        foreach span [concat $near $rest] {
            lassign $span net x1 x2
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $x1 - 0.8} { incr track }
            if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
            lappend tracks [list $net $x1 $x2 $track]

            # Keep the track beside a fast net's free along its span
            if {$net in $first} {
                set spare [expr {$track + 1}]
                if {$spare == [llength $ends]} {
                    lappend ends $x2
                } else {
                    lset ends $spare [expr {max([lindex $ends $spare], $x2)}]
                }
            }
        }
        lappend assigned [list [llength $ends] $tracks]
    }

    # Draw each row: channel under it, devices, channel over it
    set base 0.0
    set levels [dict create]
    foreach row $layout {low high} $channels {lo hi} $assigned {
        lassign $row well parts height
        set y0 [expr {$base + 0.5}]
        set oy [expr {$y0 + [lindex $lo 0] * $pitch + 0.5}]
        set y1 [expr {$oy + $height + 0.6}]
        set base [expr {$y1 + [lindex $hi 0] * $pitch + 0.2}]
        set edge 0.0
        foreach part $parts {
            if {[lindex $part 0] eq "res"} {
                lassign $part kind name w l x
                tier_resistor $name $w $l $x $oy
            } else {
                lassign $part kind name type w l x
                set edge [tier_mos $name $type $w $l $x $oy]
            }
        }
        if {$well eq "p"} {
            rect nwell 0.235 [expr {$oy - 0.265}] $edge [expr {$oy + $height}]
        }
        foreach drops [list $low $high] channel [list $lo $hi] start [list $y0 $y1] {
            foreach track [lindex $channel 1] {
                lassign $track net x1 x2 index

                # Track 0 lies next to the row in both channels
                if {$start == $y0} { set index [expr {[lindex $channel 0] - 1 - $index}] }
                set y [expr {$start + $index * $pitch}]
                foreach drop $drops {
                    lassign $drop dnet x dy
                    if {$dnet ne $net} continue
                    set dy [expr {$oy + $dy}]
                    rect metal1 [expr {$x - 0.115}] [expr {min($y, $dy)}] [expr {$x + 0.115}] [expr {max($y, $dy)}]
                    via1 $x $y
                }
                rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]
                if {[dict exists $risers $net]} {
                    via2 [dict get $risers $net] $y
                    dict lappend levels $net $y
                }
            }
        }
    }

    # Risers and port labels
    set spans [dict create]
    dict for {net x} $risers {
        set ys [expr {[dict exists $levels $net] ? [dict get $levels $net] : {}}]
        set ends [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        foreach end $ends {
            lappend ys [expr {$end eq "bottom" ? 0.0 : ($end eq "top" ? $base : $end)}]
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [expr {max([tcl::mathfunc::max {*}$ys], $y1 + 0.6)}]
        rect metal3 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
        if {$net in $ports} {
            label_port $net metal3 [expr {$x - 0.17}] [expr {$y2 - 0.3}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
        }
        dict set spans $net [list $y1 $y2]
    }
    foreach net $ports {
        if {![dict exists $risers $net]} { error "$cell has no net $net" }
    }
    set ::tiers($cell) [dict create risers $risers spans $spans width $right height $base]
}

# Takeover mux rows, each as its well, its devices from left to right, where it starts and, for
# the rows of the wide drive stacks, the widest part (6 um where not given), which keeps the mux
# narrow. A device is its name, kind, W, L and nets (drain, gate, source, body for a MOS, the two
# ends for a resistor). The first four rows hold nf's half mirrored left of n0's half about the axis.
proc mux_rows {} {
    return {
        {n {
            {xm182 nfet_01v8 3 0.15 hx en vss vss} {xm181 nfet_01v8 1.5 0.15 hg refg hx vss}
            {xm180 nfet_01v8 1 0.15 hg nf hx vss} {xm147 nfet_01v8 0.42 0.15 nfh nf vss vss}
            {xm44 nfet_01v8 1.8 0.15 nfb nf vss vss} {xr12 res 1.5 3.9 stpf vptf}
            {xr11 res 1.5 3.9 smpf vqf} {xr8 res 1.5 3.9 vft sft} {xm38 nfet_01v8 2.25 1 vft vbn vss vss}
            {xm37 nfet_01v8 13.5 0.5 vft vctrl vss vss} {xm16 nfet_01v8 13.5 0.5 vnt vctrl vss vss}
            {xm17 nfet_01v8 2.25 1 vnt vbn vss vss} {xr4 res 1.5 3.9 vnt stn} {xr1 res 1.5 3.9 smp vq}
            {xr3 res 1.5 3.9 stp vpt} {xm137 nfet_01v8 1.8 0.15 n0s n0 vss vss}
            {xm170 nfet_01v8 0.42 0.15 n0h n0 vss vss} {xm184 nfet_01v8 1 0.15 hgf n0 hy vss}
            {xm185 nfet_01v8 1.5 0.15 hgf vss hy vss} {xm215 nfet_01v8 3 0.15 hy vss vss vss}} 10.35 6.75}
        {n {
            {xr7 res 1.5 3.9 vss sfn} {xm163 nfet_01v8_lvt 9 0.15 hf2 hgf sft vss}
            {xm162 nfet_01v8_lvt 4.5 0.15 hf1 hgf sfn vss} {xm169 nfet_01v8 1.5 0.15 nf enb vss vss}
            {xm168 nfet_01v8 1.26 0.15 xfr vss vss vss} {xm41 nfet_01v8_lvt 13.5 0.15 xfr vss vss vss}
            {xm39 nfet_01v8_lvt 13.5 0.15 nf vdd xfr vss} {xm36 nfet_01v8_lvt 4.5 0.3 nf fb hf2 vss}
            {xm35 nfet_01v8_lvt 2.25 0.3 nf fb hf1 vss} {xm4 nfet_01v8_lvt 2.25 0.3 n0 fb h1 vss}
            {xm12 nfet_01v8_lvt 4.5 0.3 n0 fb h2 vss} {xm5 nfet_01v8_lvt 4.5 0.15 n0 p1 xr vss}
            {xm13 nfet_01v8_lvt 9 0.15 n0 p1 xrt vss} {xm7 nfet_01v8_lvt 4.5 0.15 xr refg srm vss}
            {xm15 nfet_01v8_lvt 9 0.15 xrt refg srs vss} {xm119 nfet_01v8 0.63 0.15 xr rst vss vss}
            {xm120 nfet_01v8 0.63 0.15 xrt rst vss vss} {xm18 nfet_01v8 1.5 0.15 n0 enb vss vss}
            {xm160 nfet_01v8_lvt 4.5 0.15 h1 hg smn vss} {xm161 nfet_01v8_lvt 9 0.15 h2 hg stn vss}
            {xr2 res 1.5 3.9 vss smn} {xr9 res 1.5 3.9 vss srm} {xr10 res 1.5 3.9 vss srs}} 10.1 9}
        {p {
            {xm214 pfet_01v8 6 0.15 hp refg vdd vdd} {xm213 pfet_01v8 4 0.15 hg nf hp vdd}
            {xm183 pfet_01v8 6 0.15 hg en vdd vdd} {xm148 pfet_01v8_lvt 1.6 0.35 nfh nf vdd vdd}
            {xm45 pfet_01v8 4.5 0.15 nfb nf vdd vdd} {xm164 pfet_01v8 12 0.15 xmf cut smpf vdd}
            {xm165 pfet_01v8 6 0.15 nf fb xmf vdd} {xm166 pfet_01v8 12 0.15 xtf cut stpf vdd}
            {xm167 pfet_01v8 12 0.15 nf fb xtf vdd} {xm11 pfet_01v8 12 0.15 n0 fb xt vdd}
            {xm10 pfet_01v8 12 0.15 xt cut stp vdd} {xm3 pfet_01v8 6 0.15 n0 fb xm vdd}
            {xm2 pfet_01v8 12 0.15 xm cut smp vdd} {xm138 pfet_01v8 4.5 0.15 n0s n0 vdd vdd}
            {xm171 pfet_01v8_lvt 1.6 0.35 n0h n0 vdd vdd} {xm216 pfet_01v8 6 0.15 hgf vss vdd vdd}
            {xm217 pfet_01v8 4 0.15 hgf n0 hq vdd} {xm218 pfet_01v8 6 0.15 hq vss vdd vdd}} 6.9}
        {p {
            {xm212 pfet_01v8 6 1 vptf vbp vqf vdd} {xm211 pfet_01v8_lvt 63 0.5 vptf vpc vqf vdd}
            {xm210 pfet_01v8 42 0.15 vqf enb vdd vdd} {xm1 pfet_01v8 42 0.15 vq enb vdd vdd}
            {xm8 pfet_01v8_lvt 63 0.5 vpt vpc vq vdd} {xm9 pfet_01v8 6 1 vpt vbp vq vdd}} 1.25 10.5}
        {n {
            {xm19 nfet_01v8 2 0.15 enb ring_en vss vss} {xm56 nfet_01v8 1.5 0.15 ckw p1 x56 vss}
            {xm58 nfet_01v8 0.84 0.15 ckwb ckw vss vss} {xm127 nfet_01v8 1.5 0.15 x56 en vss vss}
            {xm64 nfet_01v8 0.42 0.15 wm ckwb b vss} {xm66 nfet_01v8 0.42 0.15 wmb wm vss vss}
            {xm68 nfet_01v8 0.42 0.15 wmf wmb vss vss} {xm70 nfet_01v8 0.42 0.15 wm ckw wmf vss}
            {xm72 nfet_01v8 0.42 0.15 ws ckw wmb vss} {xm74 nfet_01v8 0.42 0.15 won ws vss vss}
            {xm76 nfet_01v8 0.42 0.15 wsf won vss vss} {xm78 nfet_01v8 0.42 0.15 ws ckwb wsf vss}
            {xm50 nfet_01v8 0.84 0.15 b nfb bx vss} {xm51 nfet_01v8 0.84 0.15 bx a vss vss}
            {xm47 nfet_01v8 0.84 0.15 ax b vss vss} {xm46 nfet_01v8 0.84 0.15 a n0s ax vss}
            {xm80 nfet_01v8 0.42 0.15 lm ckwb b2 vss} {xm82 nfet_01v8 0.42 0.15 lmb lm vss vss}
            {xm84 nfet_01v8 0.42 0.15 lmf lmb vss vss} {xm86 nfet_01v8 0.42 0.15 lm ckw lmf vss}
            {xm88 nfet_01v8 0.42 0.15 ls ckw lmb vss} {xm90 nfet_01v8 0.42 0.15 late ls vss vss}
            {xm92 nfet_01v8 0.42 0.15 lsf late vss vss} {xm94 nfet_01v8 0.42 0.15 ls ckwb lsf vss}
            {xm129 nfet_01v8 6 0.15 erb ref xg2 vss} {xm130 nfet_01v8 6 0.15 xg2 en vss vss}}}
        {p {
            {xm20 pfet_01v8 4 0.15 enb ring_en vdd vdd} {xm57 pfet_01v8 1.5 0.15 ckw p1 vdd vdd}
            {xm59 pfet_01v8 1.68 0.15 ckwb ckw vdd vdd} {xm128 pfet_01v8 1.5 0.15 ckw en vdd vdd}
            {xm65 pfet_01v8 0.84 0.15 wm ckw b vdd} {xm67 pfet_01v8 0.84 0.15 wmb wm vdd vdd}
            {xm69 pfet_01v8 0.42 0.15 wmf wmb vdd vdd} {xm71 pfet_01v8 0.42 0.15 wm ckwb wmf vdd}
            {xm73 pfet_01v8 0.84 0.15 ws ckwb wmb vdd} {xm75 pfet_01v8 0.84 0.15 won ws vdd vdd}
            {xm77 pfet_01v8 0.42 0.15 wsf won vdd vdd} {xm79 pfet_01v8 0.42 0.15 ws ckw wsf vdd}
            {xm52 pfet_01v8 0.84 0.15 b nfb vdd vdd} {xm53 pfet_01v8 0.84 0.15 b a vdd vdd}
            {xm49 pfet_01v8 0.84 0.15 a b vdd vdd} {xm48 pfet_01v8 0.84 0.15 a n0s vdd vdd}
            {xm81 pfet_01v8 0.84 0.15 lm ckw b2 vdd} {xm83 pfet_01v8 0.84 0.15 lmb lm vdd vdd}
            {xm85 pfet_01v8 0.42 0.15 lmf lmb vdd vdd} {xm87 pfet_01v8 0.42 0.15 lm ckwb lmf vdd}
            {xm89 pfet_01v8 0.84 0.15 ls ckwb lmb vdd} {xm91 pfet_01v8 0.84 0.15 late ls vdd vdd}
            {xm93 pfet_01v8 0.42 0.15 lsf late vdd vdd} {xm95 pfet_01v8 0.42 0.15 ls ckw lsf vdd}
            {xm131 pfet_01v8 2.5 0.15 erb ref vdd vdd} {xm132 pfet_01v8 2.5 0.15 erb en vdd vdd}}}
        {n {
            {xm194 nfet_01v8 0.42 0.15 em ckwb b3 vss} {xm196 nfet_01v8 0.42 0.15 emb em vss vss}
            {xm198 nfet_01v8 0.42 0.15 emf emb vss vss} {xm200 nfet_01v8 0.42 0.15 em ckw emf vss}
            {xm202 nfet_01v8 0.42 0.15 es ckw emb vss} {xm204 nfet_01v8 0.42 0.15 early es vss vss}
            {xm206 nfet_01v8 0.42 0.15 esf early vss vss} {xm208 nfet_01v8 0.42 0.15 es ckwb esf vss}
            {xm153 nfet_01v8 0.84 0.15 b2 nfh bx2 vss} {xm154 nfet_01v8 0.84 0.15 bx2 a2 vss vss}
            {xm187 nfet_01v8 0.84 0.15 ax3 b3 vss vss} {xm186 nfet_01v8 0.84 0.15 a3 nfb ax3 vss}
            {xm178 nfet_01v8 2 0.15 nfd nfq vss vss} {xm174 nfet_01v8 0.6 0.15 nfq nfb vss vss}
            {xm172 nfet_01v8 0.625 0.15 n0q n0s vss vss} {xm176 nfet_01v8 2 0.15 n0d n0q vss vss}
            {xm149 nfet_01v8 0.84 0.15 a2 n0s ax2 vss} {xm150 nfet_01v8 0.84 0.15 ax2 b2 vss vss}
            {xm191 nfet_01v8 0.84 0.15 bx3 a3 vss vss} {xm190 nfet_01v8 0.84 0.15 b3 n0h bx3 vss}
            {xm133 nfet_01v8 3 0.15 refg erb vss vss} {xm134 nfet_01v8 4.5 0.15 refg rst vss vss}
            {xm240 nfet_01v8 1.5 0.15 ry rst vss vss}}}
        {p {
            {xm195 pfet_01v8 0.84 0.15 em ckw b3 vdd} {xm197 pfet_01v8 0.84 0.15 emb em vdd vdd}
            {xm199 pfet_01v8 0.42 0.15 emf emb vdd vdd} {xm201 pfet_01v8 0.42 0.15 em ckwb emf vdd}
            {xm203 pfet_01v8 0.84 0.15 es ckwb emb vdd} {xm205 pfet_01v8 0.84 0.15 early es vdd vdd}
            {xm207 pfet_01v8 0.42 0.15 esf early vdd vdd} {xm209 pfet_01v8 0.42 0.15 es ckw esf vdd}
            {xm155 pfet_01v8 0.84 0.15 b2 nfh vdd vdd} {xm156 pfet_01v8 0.84 0.15 b2 a2 vdd vdd}
            {xm189 pfet_01v8 0.84 0.15 a3 b3 vdd vdd} {xm188 pfet_01v8 0.84 0.15 a3 nfb vdd vdd}
            {xm179 pfet_01v8 4 0.15 nfd nfq vdd vdd} {xm175 pfet_01v8 1.2 0.15 nfq nfb vdd vdd}
            {xm173 pfet_01v8 1.25 0.15 n0q n0s vdd vdd} {xm177 pfet_01v8 4 0.15 n0d n0q vdd vdd}
            {xm151 pfet_01v8 0.84 0.15 a2 n0s vdd vdd} {xm152 pfet_01v8 0.84 0.15 a2 b2 vdd vdd}
            {xm193 pfet_01v8 0.84 0.15 b3 a3 vdd vdd} {xm192 pfet_01v8 0.84 0.15 b3 n0h vdd vdd}
            {xm136 pfet_01v8 24 0.15 ry rst vdd vdd} {xm135 pfet_01v8 24 0.15 refg erb ry vdd}}}
    }
}

proc mux_axis {} {
    return 37.7
}

# Replica, cut and acq gates, ck and p2 buffers and the replica bank's switches
proc taps_rows {} {
    return {
        {n {
            {xmc1 nfet_01v8 3 0.15 cut n1 vss vss} {xmr9 nfet_01v8_lvt 3 0.15 p1 n1 vss vss}
            {xmr2 nfet_01v8_lvt 1.8 0.3 p1 n1 rsn vss} {xmr6 nfet_01v8_lvt 2.7 0.3 p1 n1 rtn vss}
            {xmk1 nfet_01v8 1 0.15 ckb n1 vss vss} {xmp1 nfet_01v8 0.5 0.15 p2b n1 vss vss}
            {xmk3 nfet_01v8 4 0.15 ck ckb vss vss} {xmp3 nfet_01v8 1.5 0.15 p2 p2b vss vss}
            {xrr2 res 0.9 3.9 rsn vss} {xrr4 res 0.675 3.9 rtn rvn}
            {xmr7 nfet_01v8 8.1 0.5 rvn vctrl vss vss} {xmr8 nfet_01v8 1.35 1 rvn vbn vss vss}
            {xrr1 res 0.9 3.9 rsp vdd} {xrr3 res 0.675 3.9 rtp rvp}
            {xme3 nfet_01v8 2 0.15 enab en ea vss} {xme4 nfet_01v8 2 0.15 ea acq vss vss}
            {xmpb0 nfet_01v8 0.42 0.15 pb0 band0 vss vss}
            {xmpb1 nfet_01v8 0.59 0.15 pb1 band1 vss vss}
            {xmpb2 nfet_01v8 1.18 0.15 pb2 band2 vss vss}
            {xmpb3 nfet_01v8 2.36 0.15 pb3 band3 vss vss}}}
        {p {
            {xmc2 pfet_01v8 14 0.15 cut n1 vdd vdd} {xmr1 pfet_01v8 2.88 0.15 p1 n1 rsp vdd}
            {xmr5 pfet_01v8 4.32 0.15 p1 n1 rtp vdd} {xmra1 pfet_01v8 8 0.15 p1 n1 rap vdd}
            {xmk2 pfet_01v8_lvt 2.0 0.35 ckb n1 vdd vdd} {xmp2 pfet_01v8 1 0.15 p2b n1 vdd vdd}
            {xmra2 pfet_01v8 16 0.15 rap enab vdd vdd} {xmk4 pfet_01v8 10 0.15 ck ckb vdd vdd}
            {xmp4 pfet_01v8 3 0.15 p2 p2b vdd vdd} {xmr4 pfet_01v8 2.7 1 rvp vbp vdd vdd}
            {xmr3 pfet_01v8_lvt 16.2 0.5 rvp vpc vdd vdd}
            {xme5 pfet_01v8 2 0.15 enab en vdd vdd} {xme6 pfet_01v8 1 0.15 enab acq vdd vdd}}}
    }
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

# Takeover mux: n0's and nf's risers mirrored about the axis over their banks, fb on the axis
proc ring_mux {} {
    set axis [mux_axis]
    set reach [dict create n0 bottom nf bottom fb bottom rst [n1_height]]
    dict for {net y} [shared_levels] {
        dict set reach $net [expr {$net in {p1 cut en} ? $y : [list bottom $y]}]
    }
    tiers ring_mux [mux_rows] {ref en p1 cut rst fb ring_en vctrl vpc vbn vbp n0 nf won late early n0d nfd vdd vss} \
        [dict create reach $reach first {n0 nf fb rst} fixed [dict create n0 [expr {$axis + 10.0}] \
            nf [expr {$axis - 10.0}] fb [expr {$axis + 0.4}] rst [expr {$axis + 12.4}]]]
}

# Heights of the metal4 lines that take the nets shared by the mux and the taps across, just
# above the taps' lower edge
proc shared_levels {} {
    set taps_y [taps_base]
    set levels [dict create]
    foreach net {p1 cut en vctrl vbn vbp vpc vdd vss} i {0 1 2 3 4 5 6 7 8} {
        dict set levels $net [expr {$taps_y + 1.2 + 0.8 * $i}]
    }
    return $levels
}

# Height of the taps' lower edge, clear of the band lines that cross above the fb bank
proc taps_base {} {
    return [expr {33.6 + 1.5 + [dict get $::bank bar] + 5.1}]
}

# Height of the metal4 line that takes n1 from stage 1's output to the mux
proc n1_height {} {
    return [expr {33.6 - [dict get [dict get $::stage channel] in] - 1.2}]
}

# Replica bank units in one row above the taps: bit 3 to bit 0, then XCp1 over the vss riser.
# Returns {bit lower_left_x size} for each unit. A MIM must stay 1.34 um from metal3 of another
# net, hence the gaps between bits and around the p1 riser.
proc replica_units {p1 vss} {
    set units {}
    set x 1.0
    foreach {bit count} {3 8 2 4 1 2 0 1} {
        set span [expr {($count - 1) * 3.0 + 2.5}]
        set moved 1
        while {$moved} {
            set moved 0
            foreach keep [list $p1 $vss] {
                if {$x < $keep + 1.9 && $x + $span > $keep - 1.9} {
                    set x [expr {$keep + 1.9}]
                    set moved 1
                }
            }
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend units [list $bit [expr {$x + $i * 3.0}] 2.12]
        }
        set x [expr {$x + $span + 1.6}]
    }
    lappend units [list vss [expr {$vss - 1.0}] 1.7]
    return $units
}

# Replica, cut and acq gates, ck and p2 buffers and the replica bank's switches. n1 and the band
# lines come up from below on the given columns, and the nets shared with the mux reach the
# metal4 lines that cross to it at the given heights.
proc ring_taps {units n1 bands levels} {
    set fixed [dict create n1 $n1 p1 [taps_p1] vss [taps_vss]]
    set reach [dict create n1 bottom p1 {bottom top} vss {bottom top}]
    dict for {net y} $levels { dict lappend reach $net bottom $y }
    foreach bit {3 2 1 0} column $bands {
        dict set fixed band$bit $column
        dict set reach band$bit bottom
    }
    foreach bit {0 1 2 3} {
        set xs [lmap unit $units {expr {[lindex $unit 0] eq $bit ? [lindex $unit 1] : [continue]}}]
        set column [expr {0.5 + 0.8 * ceil(([lindex $xs 0] - 0.2) / 0.8)}]
        while {$column in [dict values $fixed]} { set column [expr {$column + 0.8}] }
        dict set fixed pb$bit $column
        dict set reach pb$bit top
    }
    tiers ring_taps [taps_rows] {n1 p1 cut en acq ck p2 vctrl vbn vbp vpc band0 band1 band2 band3 \
        pb0 pb1 pb2 pb3 vdd vss} [dict create fixed $fixed reach $reach first {n1}]
}

# Riser columns of p1 and vss in the taps, which the replica bank's units keep clear of
proc taps_p1 {} {
    return 2.1
}

proc taps_vss {} {
    return 56.5
}

# MIM unit of the replica bank with its lower left corner at (x, y), its own bottom plate contact
# removed since the plates of a bit join on metal3
proc replica_unit {name x y size} {
    # The kit's PCell stops at 2 um, so a smaller unit is drawn from its layers
    if {$size < 2.0} {
        rect metal3 $x $y [expr {$x + $size + 0.4}] [expr {$y + $size + 0.4}]
        rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size + 0.2}] [expr {$y + $size + 0.2}]
        rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + $size}] [expr {$y + $size}]
        rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $size + 0.005}] [expr {$y + $size + 0.005}]
        return
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    lassign [box values] x1 y1
    shift [expr {$x - $x1 / 200.0}] [expr {$y - $y1 / 200.0}]
    select clear
    flatten -doinplace $name
    setbox [expr {$x + $size + 0.38}] [expr {$y - 0.1}] [expr {$x + $size + 2.0}] [expr {$y + $size + 0.5}]
    erase via3
    erase metal4
    erase metal3
}

# Metal4 line at height y from x1 to x2
proc line4 {y x1 x2 {half 0.2}} {
    rect metal4 [expr {min($x1, $x2) - 0.19}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.19}] [expr {$y + $half}]
}

# Stack of via1 to via3 at (x, y)
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.35}] [expr {$x + 0.19}] [expr {$y + 0.35}]
}

# Ring: the mux on the axis, stage 1 right of the mux with stage 2 on top, nf's stage copy
# mirrored left of it, banks below, the fb bank above stage 2, and the taps and the replica bank
# above the fb bank
proc ring {} {
    set width [dict get $::stage width]
    set out [dict get $::stage out]
    set channel [dict get $::stage channel]
    set bank_width [dict get $::bank width]
    set bar [dict get $::bank bar]
    set axis [mux_axis]
    set mux [dict get $::tiers(ring_mux) risers]
    set mux_spans [dict get $::tiers(ring_mux) spans]

    set half 42.0
    set dx [expr {$half - 15.0}]
    set top2 33.6
    set x2 [grid [expr {$half + $out - [dict get $::stage in_right] / 2.0}]]
    set low [expr {-1.5 - $bar}]
    set high [expr {$top2 + 1.5 + $bar}]
    set outer [expr {$bank_width + $dx}]
    set edge [expr {$outer + $bank_width}]

    # Taps above the fb bank, placed so that n1 rises on metal3 between the mux and the fb bank
    # straight into their n1 column. The band lines come up right of the fb bank, to columns
    # right of their risers.
    set n1 [expr {$half + $out}]
    set n1_up [expr {$outer - 2.0}]
    set step [expr {floor(($n1_up - 0.5 - $axis) / 0.8)}]
    set taps_x [expr {$n1_up - 0.5 - 0.8 * $step}]
    set taps_y [taps_base]
    set levels [dict map {net y} [shared_levels] {expr {$y - $taps_y}}]
    set first_band [expr {0.5 + 0.8 * ceil(($edge + 7.0 - $taps_x - 0.5) / 0.8)}]
    set bands [lmap offset {0 0.8 1.6 2.4} {expr {$first_band + $offset}}]
    set units [replica_units [taps_p1] [taps_vss]]
    ring_taps $units [expr {$n1_up - $taps_x}] $bands $levels
    set taps [dict get $::tiers(ring_taps) risers]
    set taps_spans [dict get $::tiers(ring_taps) spans]
    set taps_top [expr {$taps_y + [dict get $::tiers(ring_taps) height]}]

    load ring -silent
    put ring_mux xmux -$axis 0
    put ring_taps xtaps $taps_x $taps_y
    put ring_stage xstage1 $half 0
    put ring_stage xstagef -$half 0 h
    put ring_stage xstage2 $x2 $top2 v

    # Banks: n0 and nf under the mux, n1 and nf1 under the stages, fb above stage 2
    put band_bank xbank_n0 0 $low
    put band_bank xbank_n1 $outer $low
    put band_bank xbank_nf 0 $low h
    put band_bank xbank_nf1 -$outer $low h
    put band_bank xbank_fb $outer $high v
    load ring

    # Riser columns of the mux and the taps in ring coordinates
    dict for {net x} $mux { dict set column_mux $net [expr {$x - $axis}] }
    dict for {net x} $taps { dict set column_taps $net [expr {$x + $taps_x}] }

    # Nets shared by the mux and the taps cross on metal4
    dict for {net y} $levels {
        set y [expr {$taps_y + $y}]
        line4 $y [dict get $column_mux $net] [dict get $column_taps $net]
        via3 [dict get $column_mux $net] $y
        via3 [dict get $column_taps $net] $y
    }

    # n0 and nf: stage inputs down to their banks, mux risers down onto the bank bars
    set in_y [dict get $channel in]
    foreach side {1 -1} net {n0 nf} {
        riser [expr {$side * ($half + 0.5)}] $in_y -1.5 via2 via3
        set x [dict get $column_mux $net]
        rect metal3 [expr {$x - 0.17}] -1.5 [expr {$x + 0.17}] 0.2
        via3 $x -1.5
        line4 -1.5 $x [expr {$side * ($half + 0.5)}] 0.25
    }

    # n1: stage 1 output down to its bank, up to stage 2's input, across to the mux and up to
    # the taps
    set n1_y [n1_height]
    riser $n1 -1.5 [expr {$top2 - $in_y}] via3 via2
    via3 $n1 $n1_y
    via3 [dict get $column_mux rst] $n1_y
    line4 $n1_y [dict get $column_mux rst] $n1
    via3 $n1_up $n1_y
    rect metal3 [expr {$n1_up - 0.17}] $n1_y [expr {$n1_up + 0.17}] [expr {$taps_y + 0.5}]

    # nf1: output of nf's stage down to its bank
    set nf1 [expr {-$half - $out}]
    rect metal3 [expr {$nf1 - 0.17}] -1.5 [expr {$nf1 + 0.17}] 3.2
    via3 $nf1 -1.5

    # XCnf1 left of the nf1 bank: top plate on the bar's metal4, bottom plate up to stagef's vss
    set x [expr {-$edge - 5.0}]
    place sky130_fd_pr__cap_mim_m3_1 xcnf1 $x -6.0 {w 5.4 l 5.4}
    set top [expr {$x - 0.73}]
    rect metal4 [expr {$top - 0.25}] -1.75 [expr {0.2 - $edge}] -1.25
    rect metal4 [expr {$top - 0.25}] -4.0 [expr {$top + 0.25}] -1.25
    set bottom [expr {-$half - $width + 0.7}]
    rect metal3 [expr {$bottom - 0.17}] -4.17 [expr {$x - 3.0}] -3.83
    rect metal3 [expr {$bottom - 0.17}] -4.17 [expr {$bottom + 0.17}] -0.15
    via2 $bottom -0.15
    rect metal2 [expr {$bottom - 0.185}] -0.335 [expr {$bottom + 0.8}] 0.035
    via1 [expr {$bottom + 0.6}] -0.15

    # fb: stage 2 output up to its bank, and back over stage 1 to the mux on metal4
    set fb [expr {$x2 + $out}]
    set fb_y 12.0
    riser $fb $fb_y [expr {$top2 + 1.5}] via3 via3
    via3 [dict get $column_mux fb] $fb_y
    line4 $fb_y [dict get $column_mux fb] $fb

    # Bias lines: each stage's metal2 line jogs on metal3 in the gap beside the mux to a metal4
    # line across the mux, which takes the mux's riser
    foreach {name offset} {vbn 0 vctrl 0.8 vbp 1.6 vpc 2.4} {
        set y [dict get $channel $name]
        set level [expr {3.0 + $offset}]
        set jog [expr {$half - 1.3 - $offset}]
        foreach side {1 -1} {
            rect metal2 [expr {$side > 0 ? $jog : -$half}] [expr {$y - 0.16}] \
                [expr {$side > 0 ? $half : -$jog}] [expr {$y + 0.16}]
            riser [expr {$side * $jog}] $y $level via2 via3
        }
        line4 $level -$jog $jog
        via3 [dict get $column_mux $name] $level
        riser [expr {$half + $width - 6.0 + $offset}] $y [expr {$top2 - $y}] via2 via2
    }

    # Supplies: stage rails to metal4 lines across the mux, which take the mux's risers
    foreach net {vss vdd} y {-0.15 16.54} {
        foreach side {1 -1} {
            set x [expr {$side * ($half - 0.5)}]
            rect metal1 [expr {min($x, $side * $half) - 0.2}] [expr {$y - 0.25}] \
                [expr {max($x, $side * $half) + 0.2}] [expr {$y + 0.25}]
            stack $x $y
        }
        line4 $y [expr {0.5 - $half}] [expr {$half - 0.5}]
        set x [dict get $column_mux $net]
        if {$y < 0} { rect metal3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] 0.2 }
        via3 $x $y
    }

    # Stage 2's vss rail, which meets the rest of vss only through the substrate otherwise, on
    # metal4 to the mux's vss riser
    set y [expr {$top2 + 0.14}]
    stack [expr {$x2 + 0.6}] $y
    line4 $y [dict get $column_mux vss] [expr {$x2 + 0.6}]
    via3 [dict get $column_mux vss] $y

    # Band lines: across the gaps of the bank row, up the right side 3.6 um clear of the bank row
    # to the fb bank and on to the taps' switches above it. Each line crosses to the right at its
    # own height, lower for the risers further right, so that no crossing meets another line's riser.
    foreach {name offset} {band3 0 band2 0.8 band1 1.6 band0 2.4} column $bands {
        set y [dict get [dict get $::bank lines] $name]
        set x [expr {$edge + 3.6 + $offset}]
        foreach level [list [expr {$low + $y}] [expr {$high - $y}]] {
            rect metal2 $edge [expr {$level - 0.16}] [expr {$x + 0.2}] [expr {$level + 0.16}]
        }
        riser $x [expr {$low + $y}] [expr {$high - $y}] via2 via2
        foreach side {1 -1} {
            rect metal2 [expr {$side * $bank_width}] [expr {$low + $y - 0.16}] [expr {$side * $outer}] [expr {$low + $y + 0.16}]
        }
        set level [expr {$high + 3.9 - $offset}]
        set column [expr {$column + $taps_x}]
        via3 $x [expr {$high - $y - 1.0}]
        rect metal4 [expr {$x - 0.2}] [expr {$high - $y - 1.0}] [expr {$x + 0.2}] $level
        line4 $level $x $column
        rect metal3 [expr {$column - 0.17}] $level [expr {$column + 0.17}] [expr {$taps_y + 0.2}]
        via3 $column $level
    }

    # Bank row rails across the gaps
    foreach side {1 -1} {
        rect metal1 [expr {$side * $bank_width}] [expr {$low - 0.4}] [expr {$side * $outer}] [expr {$low + 0.115}]
    }

    # Replica bank above the taps: bottom plates of each bit down to its switch, top plates on a
    # metal4 bar that takes the p1 riser
    set row [expr {$taps_top + 2.0}]
    set bar_y [expr {$row + 2.12 + 1.6}]
    set k 0
    set left {}
    foreach unit $units {
        lassign $unit bit x size
        set x [expr {$x + $taps_x}]
        replica_unit xcpb$k $x $row $size
        rect metal4 [expr {$x + 0.9}] [expr {$row + 0.5}] [expr {$x + 1.4}] [expr {$bar_y + 0.25}]
        dict lappend left $bit $x
        incr k
    }
    dict for {bit xs} $left {
        set net [expr {$bit eq "vss" ? "vss" : "pb$bit"}]
        set size [expr {$bit eq "vss" ? 1.7 : 2.12}]
        rect metal3 [tcl::mathfunc::min {*}$xs] $row [expr {[tcl::mathfunc::max {*}$xs] + $size + 0.38}] [expr {$row + $size + 0.4}]
        set column [dict get $column_taps $net]
        rect metal3 [expr {$column - 0.17}] [expr {$taps_top - 0.2}] [expr {$column + 0.17}] [expr {$row + 0.5}]
    }
    set xs [lmap unit $units {lindex $unit 1}]
    set p1 [dict get $column_taps p1]
    line4 $bar_y [expr {min($p1, [tcl::mathfunc::min {*}$xs] + $taps_x)}] [expr {max($p1, [tcl::mathfunc::max {*}$xs] + $taps_x + 2.12)}] 0.25
    rect metal3 [expr {$p1 - 0.17}] [expr {$taps_top - 0.2}] [expr {$p1 + 0.17}] $bar_y
    via3 $p1 $bar_y

    # Join the nwells of stages 1 and 2 along their common vdd rail
    rect nwell $x2 15.8 [expr {$half + $width + 4.1}] [expr {$top2 - 15.8}]

    # Bank rails to the stage rails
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

    # Ports on the stage lines and rails
    label_net n0 metal2 [expr {$half + 0.15}] $in_y
    label_net nf metal2 [expr {-$half - 0.15}] $in_y
    label_net n1 metal3 $n1 4.15
    label_net nf1 metal3 $nf1 0.15
    label_port fb metal4 [expr {$half - 1.0}] [expr {$fb_y - 0.2}] [expr {$half - 0.5}] [expr {$fb_y + 0.2}]
    foreach name {vbn vctrl vbp} {
        set y [dict get $channel $name]
        label_port $name metal2 -$half [expr {$y - 0.16}] [expr {0.3 - $half}] [expr {$y + 0.16}]
    }
    dict for {name y} [dict get $::bank lines] {
        label_port $name metal2 -$edge [expr {$low + $y - 0.16}] [expr {0.3 - $edge}] [expr {$low + $y + 0.16}]
    }
    label_port vdd metal1 -$half 16.29 [expr {0.3 - $half}] 16.79

    # sel has no connection inside the ring, so its pin stands alone below the bank row
    label_port sel metal2 -$edge [expr {$low - 2.16}] [expr {0.3 - $edge}] [expr {$low - 1.84}]
    label_port vss metal1 -$half -0.4 [expr {0.3 - $half}] 0.1

    # Ports on the risers of the mux and the taps, at their upper ends
    foreach {name nets offset} [list mux {ref en ring_en won late early n0d nfd p1} 0.0 taps {acq ck p2} $taps_y] {
        foreach net $nets {
            set x [dict get [set column_$name] $net]
            set y [expr {$offset + [lindex [dict get [set ${name}_spans] $net] 1]}]
            label_port $net metal3 [expr {$x - 0.17}] [expr {$y - 0.3}] [expr {$x + 0.17}] $y
        }
    }
}

# Draw the cells and write them
ring_stage
band_bank
ring_mux
ring
foreach cell {ring_stage band_bank ring_mux ring_taps ring} {
    load $cell
    save $cell
    gds write $cell.gds
    puts "layout: wrote $cell"
}
quit -noprompt
