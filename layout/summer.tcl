snap internal
load summer -force

# start from an empty cell when an older summer is in memory or on disk
# subcells are unexpanded first, or select area takes only their paint
box -100000 -100000 100000 100000
unexpand
select area
delete

# coordinates in 5 nm units, x measured from the pair's axis
set summer_axis 2054

proc summer_paint {layer x1 y1 x2 y2} {
    global summer_axis
    box [expr {$summer_axis + $x1}] $y1 [expr {$summer_axis + $x2}] $y2
    paint $layer
}

proc summer_via1 {x y} {
    summer_paint metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    summer_paint metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    summer_paint via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc summer_via2 {x y} {
    summer_paint metal2 [expr {$x - 37}] [expr {$y - 32}] [expr {$x + 37}] [expr {$y + 32}]
    summer_paint metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    summer_paint via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# m3 down to m1
proc summer_stack {x y} {
    summer_via1 $x $y
    summer_via2 $x $y
}

proc summer_vertical {x y1 y2} {
    summer_paint metal3 [expr {$x - 30}] $y1 [expr {$x + 30}] $y2
}

# li strip of a guard ring strapped on metal1
proc summer_strap {x1 y1 x2 y2} {
    summer_paint metal1 [expr {$x1 - 6}] [expr {$y1 - 12}] [expr {$x2 + 6}] [expr {$y2 + 12}]
    summer_paint mcon $x1 $y1 $x2 $y2
}

# place a generator cell by the centre of its guard ring
proc summer_device {gencell name x y halfx halfy rotated args} {
    global summer_axis
    if {$rotated} {
        set llx [expr {$summer_axis + $x - $halfy}]
        set lly [expr {$y - $halfx}]
    } else {
        set llx [expr {$summer_axis + $x - $halfx}]
        set lly [expr {$y - $halfy}]
    }
    box $llx $lly $llx $lly
    magic::gencell $gencell $name {*}$args
    if {$rotated} {
        select cell $name
        rotate 90
        select clear
    }
}

proc summer_draw {} {
    global summer_axis
    set axis $summer_axis
    set height 5360
    set nfet sky130::sky130_fd_pr__nfet_01v8

    # rails
    summer_paint metal2 -$axis 0 $axis 200
    label vss c metal2
    summer_paint metal2 -$axis [expr {$height - 200}] $axis $height
    label vdd c metal2

    # loads
    # drawn across, so the output heads meet at the axis under the pins and the vdd heads sit at the ends
    set yl 4899
    summer_device sky130::sky130_fd_pr__res_high_po_2p85 summer_xrln -939 $yl 398 939 1 l 4.1
    summer_device sky130::sky130_fd_pr__res_high_po_2p85 summer_xrlp 939 $yl 398 939 1 l 4.1
    # vdd heads up to the rail
    foreach side {-1 1} {
        set x1 [expr {$side * 1377}]
        set x2 [expr {$side * 1720}]
        summer_paint metal2 [expr {min($x1, $x2) - 33}] [expr {$yl - 230}] [expr {max($x1, $x2) + 33}] $height
        summer_paint via1 [expr {min($x1, $x2)}] [expr {$yl - 200}] [expr {max($x1, $x2)}] [expr {$yl + 200}]
    }

    # input pair as xm1 xm2 xm2 xm1 with a dummy at each end
    # every unit has its own ring and neighbours share the ring column
    set yp 3710
    set units {dummy_left -1110 m1_left -666 m2_left -222 m2_right 222 m1_right 666 dummy_right 1110}
    foreach {unit x} $units {
        summer_device $nfet summer_pair_$unit $x $yp 222 657 0 w 5 l 0.25 nf 2 guard 1
    }

    # dummies shorted onto their ring, which reaches vss through the side spines
    foreach side {-1 1} {
        set inner [expr {$side * 979}]
        set outer [expr {$side * 1355}]
        summer_paint metal1 [expr {min($inner, $outer)}] [expr {$yp - 578}] [expr {max($inner, $outer)}] [expr {$yp + 578}]
        summer_paint mcon [expr {$side * 1332 - 17}] [expr {$yp - 560}] [expr {$side * 1332 + 17}] [expr {$yp + 560}]
        summer_paint metal1 [expr {min($side * 1901, $outer)}] [expr {$yp - 100}] [expr {max($side * 1901, $outer)}] [expr {$yp + 100}]
    }

    # drains and sources on metal2 lanes across the stripes
    set lane_outn [expr {$yp + 335}]
    set lane_outp [expr {$yp + 215}]
    set lane_sp [expr {$yp - 215}]
    set lane_sn [expr {$yp - 335}]
    summer_paint metal2 -700 [expr {$lane_outn - 35}] 700 [expr {$lane_outn + 35}]
    summer_paint metal2 -250 [expr {$lane_outp - 35}] 372 [expr {$lane_outp + 35}]
    summer_paint metal2 -822 [expr {$lane_sp - 35}] 802 [expr {$lane_sp + 35}]
    summer_paint metal2 -358 [expr {$lane_sn - 35}] 822 [expr {$lane_sn + 35}]
    foreach x {-666 666} {
        summer_via1 $x $lane_outn
        summer_via1 [expr {$x - 108}] $lane_sp
        summer_via1 [expr {$x + 108}] $lane_sp
    }
    foreach x {-222 222} {
        summer_via1 $x $lane_outp
        summer_via1 [expr {$x - 108}] $lane_sn
        summer_via1 [expr {$x + 108}] $lane_sn
    }

    # gates: the generator alternates the poly heads at this length, so each unit is fed from both sides
    set lane_inp_bottom [expr {$yp - 805}]
    set lane_inn_bottom [expr {$yp - 685}]
    set lane_inn_top [expr {$yp + 685}]
    set lane_inp_top [expr {$yp + 805}]
    summer_paint metal2 -763 [expr {$lane_inp_bottom - 35}] 655 [expr {$lane_inp_bottom + 35}]
    summer_paint metal2 -320 [expr {$lane_inn_bottom - 35}] 600 [expr {$lane_inn_bottom + 35}]
    summer_paint metal2 -210 [expr {$lane_inn_top - 35}] 600 [expr {$lane_inn_top + 35}]
    summer_paint metal2 -655 [expr {$lane_inp_top - 35}] 763 [expr {$lane_inp_top + 35}]
    foreach {x lane_bottom lane_top} [list -666 $lane_inp_bottom $lane_inp_top 666 $lane_inp_bottom $lane_inp_top \
                                           -222 $lane_inn_bottom $lane_inn_top 222 $lane_inn_bottom $lane_inn_top] {
        summer_paint metal1 [expr {$x - 83}] [expr {$lane_bottom - 37}] [expr {$x - 25}] [expr {$yp - 532}]
        summer_via1 [expr {$x - 54}] $lane_bottom
        summer_paint metal1 [expr {$x + 25}] [expr {$yp + 532}] [expr {$x + 83}] [expr {$lane_top + 37}]
        summer_via1 [expr {$x + 54}] $lane_top
    }

    # degeneration, drawn across between the pair and the tails
    set ys 2230
    summer_device sky130::sky130_fd_pr__res_high_po_5p73 summer_xrs 0 $ys 686 1049 1 l 5.2
    foreach side {-1 1} {
        set column [expr {$side * 1049}]
        summer_strap [expr {$column - 17}] [expr {$ys - 590}] [expr {$column + 17}] [expr {$ys + 590}]
        summer_paint metal1 [expr {min($side * 1901, $column)}] [expr {$ys - 60}] [expr {max($side * 1901, $column)}] [expr {$ys + 60}]
    }

    # tails and reference, cross-coupled in two rows with the reference on the axis
    # xmtp sits upper left and lower right, xmtn the other two
    set yt1 1078
    set yt2 426
    summer_device $nfet summer_xmtp_a -1097 $yt1 904 326 0 w 2 l 0.5 nf 10 guard 1 botc 0
    summer_device $nfet summer_xmb 0 $yt1 193 326 0 w 2 l 0.5 nf 1 guard 1 botc 0
    summer_device $nfet summer_xmtn_a 1097 $yt1 904 326 0 w 2 l 0.5 nf 10 guard 1 botc 0
    summer_device $nfet summer_xmtn_b -1097 $yt2 904 326 0 w 2 l 0.5 nf 10 guard 1 botc 0
    # dummy under the reference keeps the rows alike
    summer_device $nfet summer_tail_dummy 0 $yt2 193 326 0 w 2 l 0.5 nf 1 guard 1 botc 0
    summer_device $nfet summer_xmtp_b 1097 $yt2 904 326 0 w 2 l 0.5 nf 10 guard 1 botc 0

    # ring frame on metal1, the bottom edge stitched to the vss rail
    summer_paint metal1 -2024 60 2024 140
    summer_paint via1 -1960 74 1960 126
    foreach y [list [expr {$yt2 + 326}] [expr {$yt1 + 326}]] {
        summer_paint metal1 -2024 [expr {$y - 23}] 2024 [expr {$y + 23}]
    }
    foreach y [list [expr {$yt2 - 326}] [expr {$yt2 + 326}] [expr {$yt1 + 326}]] {
        summer_paint mcon -1922 [expr {$y - 17}] -272 [expr {$y + 17}]
        summer_paint mcon -114 [expr {$y - 17}] 114 [expr {$y + 17}]
        summer_paint mcon 272 [expr {$y - 17}] 1922 [expr {$y + 17}]
    }
    foreach side {-1 1} {
        set column [expr {$side * 2001}]
        summer_paint metal1 [expr {$column - 23}] 60 [expr {$column + 23}] [expr {$yt1 + 349}]
        foreach y [list $yt2 $yt1] {
            summer_paint mcon [expr {$column - 17}] [expr {$y - 240}] [expr {$column + 17}] [expr {$y + 240}]
        }
    }

    # sources down to the frame, drains up to the lanes
    set lane_upper 91
    set lane_lower -111
    foreach {x y} [list -1097 $yt1 1097 $yt1 -1097 $yt2 1097 $yt2] {
        foreach k {-790 -474 -158 158 474 790} {
            summer_paint metal1 [expr {$x + $k - 23}] [expr {$y - 349}] [expr {$x + $k + 23}] [expr {$y - 231}]
        }
    }
    foreach {x y lane} [list -1097 $yt1 $lane_upper 1097 $yt2 $lane_upper 1097 $yt1 $lane_lower -1097 $yt2 $lane_lower] {
        foreach k {-632 -316 0 316 632} {
            summer_via1 [expr {$x + $k}] [expr {$y + $lane}]
        }
    }
    summer_paint metal2 -1755 [expr {$yt1 + $lane_upper - 35}] -439 [expr {$yt1 + $lane_upper + 35}]
    summer_paint metal2 439 [expr {$yt1 + $lane_lower - 35}] 1755 [expr {$yt1 + $lane_lower + 35}]
    summer_paint metal2 -822 [expr {$yt2 + $lane_upper - 35}] 1755 [expr {$yt2 + $lane_upper + 35}]
    summer_paint metal2 -1755 [expr {$yt2 + $lane_lower - 35}] 822 [expr {$yt2 + $lane_lower + 35}]

    # reference diode, and the lower dummy tied to the frame
    summer_paint metal1 -102 [expr {$yt1 - 349}] -56 [expr {$yt1 - 231}]
    summer_paint metal1 56 [expr {$yt1 + 169}] 102 [expr {$yt1 + 201}]
    summer_paint metal1 -102 [expr {$yt2 - 231}] 102 [expr {$yt2 + 349}]

    # gate buses, the lower one split around its dummy and joined on metal2
    summer_paint metal1 -1854 [expr {$yt1 + 201}] 1854 [expr {$yt1 + 275}]
    summer_paint metal1 -1854 [expr {$yt2 + 201}] -340 [expr {$yt2 + 275}]
    summer_paint metal1 340 [expr {$yt2 + 201}] 1854 [expr {$yt2 + 275}]
    summer_via1 -386 [expr {$yt2 + 238}]
    summer_via1 386 [expr {$yt2 + 238}]
    summer_paint metal2 -430 [expr {$yt2 + 203}] 430 [expr {$yt2 + 273}]

    # vss spines from the tail frame up to the load rings
    foreach side {-1 1} {
        set column [expr {$side * 1878}]
        summer_paint metal1 [expr {$column - 23}] [expr {$yt1 + 303}] [expr {$column + 23}] [expr {$yl + 330}]
        summer_paint mcon [expr {$column - 17}] [expr {$yl - 300}] [expr {$column + 17}] [expr {$yl + 300}]
    }

    # trunks on metal3
    summer_vertical -780 [expr {$yt2 + $lane_upper}] $lane_sp
    foreach y [list [expr {$yt2 + $lane_upper}] [expr {$yt1 + $lane_upper}] $lane_sp] {
        summer_via2 -780 $y
    }
    summer_stack -780 $ys
    summer_vertical 780 [expr {$yt2 + $lane_lower}] $lane_sn
    foreach y [list [expr {$yt2 + $lane_lower}] [expr {$yt1 + $lane_lower}] $lane_sn] {
        summer_via2 780 $y
    }
    summer_stack 780 $ys

    summer_vertical -560 0 $lane_inp_top
    summer_via2 -560 $lane_inp_bottom
    summer_via2 -560 $lane_inp_top
    summer_vertical 560 0 $lane_inn_top
    summer_via2 560 $lane_inn_bottom
    summer_via2 560 $lane_inn_top

    summer_vertical 0 0 [expr {$yt1 + 238}]
    summer_via2 0 [expr {$yt2 + 238}]
    summer_stack 0 [expr {$yt1 + 238}]

    summer_vertical -330 $lane_outn $height
    summer_stack -330 $yl
    summer_via2 -330 $lane_outn
    summer_vertical 330 $lane_outp $height
    summer_stack 330 $yl
    summer_via2 330 $lane_outp

    # pins
    foreach {name x y1 y2} [list inp -560 0 140 ib 0 0 140 inn 560 0 140 \
                                outn -330 [expr {$height - 140}] $height \
                                outp 330 [expr {$height - 140}] $height] {
        summer_paint metal3 [expr {$x - 60}] $y1 [expr {$x + 60}] $y2
        label $name c metal3
    }
}

summer_draw
select clear
save summer
