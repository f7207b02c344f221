snap internal
load tap_dac -force

# a rerun in the same folder loads the old cell, so clear it first
box values -1000000 -1000000 1000000 1000000
select area
delete
select clear

# coordinates in internal units of 5 nm

proc tap_dac_paint {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# stripes and stubs take a vertical patch
proc tap_dac_via1 {x y {vertical 0}} {
    if {$vertical} {
        set dx 26; set dy 32
    } else {
        set dx 32; set dy 26
    }
    tap_dac_paint metal1 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    tap_dac_paint metal2 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    tap_dac_paint via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

proc tap_dac_via2 {x y} {
    tap_dac_paint metal2 [expr {$x-37}] [expr {$y-28}] [expr {$x+37}] [expr {$y+28}]
    tap_dac_paint metal3 [expr {$x-34}] [expr {$y-34}] [expr {$x+34}] [expr {$y+34}]
    tap_dac_paint via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

# metal1 up to metal3
proc tap_dac_stack {x y} {
    tap_dac_paint metal1 [expr {$x-32}] [expr {$y-26}] [expr {$x+32}] [expr {$y+26}]
    tap_dac_paint metal2 [expr {$x-37}] [expr {$y-32}] [expr {$x+37}] [expr {$y+32}]
    tap_dac_paint metal3 [expr {$x-34}] [expr {$y-34}] [expr {$x+34}] [expr {$y+34}]
    tap_dac_paint via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    tap_dac_paint via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}

proc tap_dac_column {x y1 y2} {
    tap_dac_paint metal3 [expr {$x-34}] $y1 [expr {$x+34}] $y2
}

# place a generated device by its centre and half size
proc tap_dac_fet {type name cx cy hw hh params} {
    box [expr {$cx-$hw}] [expr {$cy-$hh}] [expr {$cx-$hw}] [expr {$cy-$hh}]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
}

# bottom pin with an optional jog over to its column
proc tap_dac_pin_bottom {name px cx} {
    tap_dac_paint metal3 [expr {min($px,$cx)-34}] 60 [expr {max($px,$cx)+34}] 150
    box [expr {$px-60}] 0 [expr {$px+60}] 150
    paint metal3
    label $name c metal3
}

proc tap_dac_pin_top {name px height} {
    box [expr {$px-60}] [expr {$height-150}] [expr {$px+60}] $height
    paint metal3
    label $name c metal3
}

proc tap_dac_tail {} {
    # four rows of 28 fingers at a pitch of 258, even stripes are drains
    set xc 3826
    set rowy {300 990 1442 2132}
    # net of each drain stripe, an end finger, 13 two-finger slots and an end finger
    # (D dummy on vss, R reference)
    set rows {
        {D 4 4 4 4 4 4 2 4 4 4 4 4 D D}
        {D 0 3 2 3 1 3 R 3 1 3 2 3 4 0}
        {D D 3 2 3 R 3 1 3 R 3 2 3 D D}
        {R 4 4 4 4 4 4 2 4 4 4 4 4 4 D}
    }
    set netof {D vss R ib 0 n0 1 n1 2 n2 3 n3 4 n4}
    # track order per channel from the bottom up. The bit tracks swap ends between
    # the channels, so each bit sits as often in an outer row as in an inner one.
    set order(0) {vss n4 n3 n2 n1 n0 ib}
    set order(1) {vss ib n0 n1 n2 n3 n4}
    set spine_ib 7612
    set join {n4 7704 n3 7796 n2 7888 n1 7980 n0 8072}

    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $rowy $r]
        # rows 1 and 2 share a ring side, so row 2 keeps its left contacts off it
        set params [list w 1 l 1 nf 28 viagl [expr {$r == 2 ? 50 : 100}]]
        # rows 0 and 2 have their gates below, rows 1 and 3 above
        if {$r % 2 == 0} {
            lappend params topc 0 botc 1
        } else {
            lappend params topc 1 botc 0
        }
        tap_dac_fet nfet_01v8 tap_dac_tail$r $xc $y 3726 226 $params
    }

    # active pads drop onto an ib bus over the ring, dummy pads tie to their end stripe
    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $rowy $r]
        set tokens [lindex $rows $r]
        if {$r % 2 == 0} {
            set pad1 [expr {$y-147}]; set pad2 [expr {$y-101}]
            set bus1 [expr {$y-221}]; set bus2 [expr {$y-175}]
        } else {
            set pad1 [expr {$y+101}]; set pad2 [expr {$y+147}]
            set bus1 [expr {$y+175}]; set bus2 [expr {$y+221}]
            if {$r == 1} {set bus2 [expr {$y+277}]}
        }
        set first {}
        for {set f 0} {$f < 28} {incr f} {
            set fx [expr {$xc + int(($f - 13.5) * 258)}]
            set drain [expr {($f % 2 == 0) ? $f / 2 : ($f + 1) / 2}]
            if {[lindex $tokens $drain] eq "D"} continue
            if {$first eq {}} {set first [expr {$fx-96}]}
            tap_dac_paint metal1 [expr {$fx-96}] [expr {min($pad1,$bus1)}] [expr {$fx+96}] [expr {max($pad2,$bus2)}]
        }
        tap_dac_paint metal1 $first $bus1 [expr {$spine_ib+23}] $bus2
        foreach end {0 28} step {1 -1} {
            set sx [expr {$xc + ($end - 14) * 258}]
            if {[lindex $tokens [expr {$end / 2}]] ne "D"} continue
            set f [expr {$end == 0 ? 0 : 27}]
            set last $f
            while {1} {
                set next [expr {$last + $step}]
                set drain [expr {($next % 2 == 0) ? $next / 2 : ($next + 1) / 2}]
                if {[lindex $tokens $drain] ne "D"} break
                set last $next
            }
            set xa [expr {$xc + int((min($f,$last) - 13.5) * 258) - 96}]
            set xb [expr {$xc + int((max($f,$last) - 13.5) * 258) + 96}]
            tap_dac_paint metal1 [expr {min($xa,$sx-23)}] $pad1 [expr {max($xb,$sx+23)}] $pad2
            if {$r % 2 == 0} {
                tap_dac_paint metal1 [expr {$sx-23}] $pad1 [expr {$sx+23}] [expr {$y-60}]
            } else {
                tap_dac_paint metal1 [expr {$sx-23}] [expr {$y+60}] [expr {$sx+23}] $pad2
            }
        }
    }

    # stripes run into the channel up to their own track. The lower row of a column
    # always holds the net with the lower track, so stripes from the two rows never meet.
    foreach ch {0 1} {
        set ylo [lindex $rowy [expr {2*$ch}]]
        set yhi [lindex $rowy [expr {2*$ch+1}]]
        set lo [lindex $rows [expr {2*$ch}]]
        set hi [lindex $rows [expr {2*$ch+1}]]
        foreach net $order($ch) {
            set track($ch,$net) [expr {$ylo + 79 + 80 * [lsearch $order($ch) $net]}]
        }
        for {set j 0} {$j <= 28} {incr j} {
            set sx [expr {$xc + ($j - 14) * 258}]
            if {$j % 2} {
                set a vss; set b vss
            } else {
                set a [dict get $netof [lindex $lo [expr {$j/2}]]]
                set b [dict get $netof [lindex $hi [expr {$j/2}]]]
            }
            if {$a eq $b} {
                tap_dac_paint metal1 [expr {$sx-23}] [expr {$ylo+131}] [expr {$sx+23}] [expr {$yhi-131}]
                tap_dac_via1 $sx [expr {$track($ch,$a)+26}]
                continue
            }
            set ta $track($ch,$a)
            set tb $track($ch,$b)
            if {$ta+52 > $ylo+131} {
                tap_dac_paint metal1 [expr {$sx-23}] [expr {$ylo+131}] [expr {$sx+23}] [expr {$ta+52}]
            }
            if {$tb < $yhi-131} {
                tap_dac_paint metal1 [expr {$sx-23}] $tb [expr {$sx+23}] [expr {$yhi-131}]
            }
            tap_dac_via1 $sx [expr {$ta+26}]
            tap_dac_via1 $sx [expr {$tb+26}]
        }
        foreach net $order($ch) {
            set t $track($ch,$net)
            if {$net eq "vss"} {
                set xend 7480
            } elseif {$net eq "ib"} {
                set xend [expr {$spine_ib+40}]
            } else {
                set xend [expr {[dict get $join $net]+40}]
            }
            tap_dac_paint metal2 60 $t $xend [expr {$t+52}]
        }
    }

    # vss spine over the left ring sides, tied to the rail and to both vss tracks
    tap_dac_paint metal1 77 40 123 2353
    tap_dac_via1 100 100
    tap_dac_via1 100 [expr {$track(0,vss)+26}]
    tap_dac_via1 100 [expr {$track(1,vss)+26}]

    # ib spine beside the right ring sides
    tap_dac_paint metal1 [expr {$spine_ib-23}] 79 [expr {$spine_ib+23}] 2353
    tap_dac_via1 $spine_ib [expr {$track(0,ib)+26}]
    tap_dac_via1 $spine_ib [expr {$track(1,ib)+26}]

    # joins between the channels for the bit nets
    dict for {net x} $join {
        set t0 $track(0,$net)
        set t1 $track(1,$net)
        tap_dac_paint metal1 [expr {$x-23}] $t0 [expr {$x+23}] [expr {$t1+52}]
        tap_dac_via1 $x [expr {$t0+26}]
        tap_dac_via1 $x [expr {$t1+26}]
    }

    # ib pin, stacked onto the spine above the rail
    tap_dac_paint metal3 [expr {$spine_ib-34}] 60 [expr {$spine_ib+34}] 334
    tap_dac_stack $spine_ib 300
    tap_dac_pin_bottom ib $spine_ib $spine_ib
    return [array get track]
}

proc tap_dac_switches {tracks} {
    array set track $tracks
    set x0 8350
    set yd 820
    set ys 1234
    set left {0 316 736 1348 2344}
    set half {158 210 306 498 882}
    # landing columns for the gate of each magnitude switch, its dump twin and the bit net
    set colt {8368 8980 9488 9908 10904}
    set coltb {8558 8780 9296 10100 11096}
    set coln {{} 9120 9628 10292 11288}

    # magnitude switches above their dump twins, bit 0 next to the tail
    for {set k 0} {$k < 5} {incr k} {
        set n [expr {1 << $k}]
        set hw [lindex $half $k]
        set cx [expr {$x0 + [lindex $left $k] + $hw}]
        set params [list w 0.5 l 0.15 nf $n]
        tap_dac_fet nfet_01v8 tap_dac_ms$k $cx $ys $hw 207 $params
        # the shared ring of both rows ties to the vss strap through the last dump switch
        if {$k == 4} {lappend params viagr 100}
        tap_dac_fet nfet_01v8 tap_dac_md$k $cx $yd $hw 207 $params

        if {$n == 1} {
            set xs [list [expr {$cx-44}] [expr {$cx+44}]]
        } else {
            set xs {}
            for {set j 0} {$j <= $n} {incr j} {lappend xs [expr {$cx + ($j - $n/2) * 96}]}
        }

        # even stripes to nsig and ndump, odd stripes meet on the bit bus between the rows
        set odd {}
        set j 0
        foreach x $xs {
            tap_dac_via1 $x $ys 1
            tap_dac_via1 $x $yd 1
            if {$j % 2 == 0} {
                tap_dac_paint metal2 [expr {$x-26}] $ys [expr {$x+26}] [expr {$ys+233}]
                tap_dac_paint metal2 [expr {$x-26}] [expr {$yd-233}] [expr {$x+26}] $yd
            } else {
                tap_dac_paint metal2 [expr {$x-26}] $yd [expr {$x+26}] $ys
                lappend odd $x
            }
            incr j
        }
        set bus1 [expr {[lindex $odd 0]-26}]
        set bus2 [expr {[lindex $odd end]+26}]
        if {$k == 0} {
            set bus1 8040
            tap_dac_via1 8072 1027
        } else {
            set bus2 [expr {max($bus2, [lindex $coln $k]+37)}]
            # the track of the next bit runs on past this landing, so the via sits low
            # on its own track, where the track below has already ended
            set t [expr {$track(1,n$k)+26}]
            tap_dac_paint metal2 7650 [expr {$t-26}] [expr {[lindex $coln $k]+37}] [expr {$t+26}]
            tap_dac_via2 [lindex $coln $k] 1027
            tap_dac_via2 [lindex $coln $k] [expr {$t-2}]
            tap_dac_column [lindex $coln $k] 993 [expr {$t+32}]
        }
        tap_dac_paint metal2 $bus1 1001 $bus2 1053

        # short gates alternate their contacts, so a left link joins the top and bottom bars
        set ct [lindex $colt $k]
        set ctb [lindex $coltb $k]
        if {$n == 1} {
            tap_dac_paint metal1 [expr {$ct-32}] [expr {$ys+79}] [expr {$cx+29}] [expr {$ys+131}]
            tap_dac_paint metal1 [expr {$cx-29}] [expr {$yd-131}] [expr {$ctb+32}] [expr {$yd-79}]
            tap_dac_stack $ct [expr {$ys+105}]
            tap_dac_stack $ctb [expr {$yd-105}]
            # the unused pads are too small alone
            tap_dac_paint metal1 [expr {$cx-40}] [expr {$ys-128}] [expr {$cx+40}] [expr {$ys-82}]
            tap_dac_paint metal1 [expr {$cx-40}] [expr {$yd+82}] [expr {$cx+40}] [expr {$yd+128}]
            continue
        }
        set lx [expr {$cx - 48*$n - 105}]
        set top [expr {$cx + ($n - 1) * 48 + 29}]
        set bottom [expr {$cx + ($n - 3) * 48 + 29}]
        foreach y [list $ys $yd] {
            tap_dac_paint metal1 $lx [expr {$y-131}] [expr {$lx+46}] [expr {$y+131}]
            tap_dac_paint metal1 $lx [expr {$y+79}] $top [expr {$y+131}]
            tap_dac_paint metal1 $lx [expr {$y-131}] $bottom [expr {$y-79}]
        }
        if {$n == 2} {
            # the bit stub crosses the top of the switch, so land on its bottom bar
            tap_dac_paint metal1 $bottom [expr {$ys-131}] [expr {$ct+32}] [expr {$ys-79}]
            tap_dac_stack $ct [expr {$ys-105}]
            tap_dac_stack $ctb [expr {$yd+105}]
        } else {
            tap_dac_stack $ct [expr {$ys+105}]
            tap_dac_stack $ctb [expr {$yd-105}]
        }
    }

    # buses to the sign select and the dump pair
    tap_dac_paint metal2 8438 [expr {$ys+181}] 12702 [expr {$ys+233}]
    tap_dac_paint metal2 8438 [expr {$yd-233}] 12587 [expr {$yd-181}]
}

# code inverters with the nmos on the vss rail and the pmos under the vdd rail
proc tap_dac_inverters {height} {
    set yn 300
    set yp [expr {$height-300}]
    set inverters {0 8368 8558 1 8980 8780 2 9488 9296 3 9908 10100 4 10904 11096 s 11450 11590}
    foreach {k xc ctb} $inverters {
        tap_dac_fet nfet_01v8 tap_dac_invn$k $xc $yn 158 168 {w 0.42 l 0.15 nf 1 topc 1 botc 0 viagb 100}
        tap_dac_paint metal1 [expr {$xc-67}] [expr {$yn-145}] [expr {$xc-21}] [expr {$yn-73}]
        tap_dac_via1 [expr {$xc+44}] [expr {$yn-31}]
        tap_dac_paint metal2 [expr {min($xc+44,$ctb)-32}] [expr {$yn-57}] [expr {max($xc+44,$ctb)+32}] [expr {$yn-5}]
        tap_dac_via2 $ctb [expr {$yn-31}]
        tap_dac_stack $xc [expr {$yn+66}]
        tap_dac_via1 [expr {$xc-130}] [expr {$yn-168}]
        tap_dac_via1 [expr {$xc+130}] [expr {$yn-168}]

        tap_dac_fet pfet_01v8 tap_dac_invp$k $xc $yp 158 215 {w 0.84 l 0.15 nf 1 topc 0 botc 1 viagt 100}
        tap_dac_paint metal1 [expr {$xc-67}] [expr {$yp+120}] [expr {$xc-21}] [expr {$yp+192}]
        tap_dac_via1 [expr {$xc+44}] [expr {$yp+10}]
        tap_dac_paint metal2 [expr {min($xc+44,$ctb)-32}] [expr {$yp-16}] [expr {max($xc+44,$ctb)+32}] [expr {$yp+36}]
        tap_dac_via2 $ctb [expr {$yp+10}]
        tap_dac_stack $xc [expr {$yp-112}]
        tap_dac_via1 [expr {$xc-130}] [expr {$yp+215}]
        tap_dac_via1 [expr {$xc+130}] [expr {$yp+215}]

        tap_dac_column $xc 60 [expr {$yp-78}]
        tap_dac_column $ctb [expr {$yn-65}] [expr {$yp+44}]
    }
    # one well for all the pmos
    tap_dac_paint nwell [expr {8368-211}] [expr {$yp-268}] [expr {11450+211}] [expr {$yp+268}]
}

proc tap_dac_output {height} {
    set x0 8350
    set qx [expr {$x0+5302}]
    set yq 2220
    set yg [expr {$yq-614}]
    set dx [expr {$x0+4074}]
    set ydp [expr {$yq+30}]
    set tr {-122 -40 42 124}
    set sgn 11450
    set sgnb 11590

    # steering quad with the fbp contacts below and the fbn contacts above
    tap_dac_fet nfet_01v8 tap_dac_steer $qx $yq 498 307 {w 1.5 l 0.15 nf 8 viagb 100}
    # sign select abuts the quad and shares its lower ring side
    tap_dac_fet nfet_01v8 tap_dac_sign $qx $yg 498 307 {w 1.5 l 0.15 nf 8}
    # dump pair beside the quad, gates up to the vdd rail
    tap_dac_fet nfet_01v8 tap_dac_dump $dx $ydp 630 326 {w 2 l 1 nf 4 topc 1 botc 0 viagb 100}

    set index {outp 0 na 1 nb 2 outn 3 nsig 0 ndump 1}
    foreach j {0 1 2 3 4 5 6 7 8} net {outp na outn nb outp na outn nb outp} {
        tap_dac_via1 [expr {$qx + ($j-4)*96}] [expr {$yq + [lindex $tr [dict get $index $net]]}]
    }
    foreach j {0 1 2 3 4 5 6 7 8} net {nsig na nsig na nsig nb nsig nb nsig} {
        tap_dac_via1 [expr {$qx + ($j-4)*96}] [expr {$yg + [lindex $tr [dict get $index $net]]}]
    }
    foreach j {0 1 2 3 4} net {outp ndump outn ndump outp} {
        tap_dac_via1 [expr {$dx + ($j-2)*258}] [expr {$yq + [lindex $tr [dict get $index $net]]}]
    }
    foreach {net x1 x2 y} [list \
        outp [expr {$dx-548}] [expr {$qx+416}] [expr {$yq-122}] \
        outn [expr {$dx-32}] [expr {$qx+437}] [expr {$yq+124}] \
        na [expr {$qx-320}] [expr {$qx+128}] [expr {$yq-40}] \
        nb [expr {$qx-128}] [expr {$qx+320}] [expr {$yq+42}] \
        ndump [expr {$dx-290}] [expr {$dx+290}] [expr {$yq-40}] \
        nsig 12650 [expr {$qx+416}] [expr {$yg-122}] \
        na [expr {$qx-320}] [expr {$qx-64}] [expr {$yg-40}] \
        nb [expr {$qx-7}] [expr {$qx+320}] [expr {$yg+42}]] {
        tap_dac_paint metal2 $x1 [expr {$y-26}] $x2 [expr {$y+26}]
    }
    # step from the nsig bus up to the sign select track
    tap_dac_paint metal2 12650 1415 12702 [expr {$yg-96}]

    # quad gates
    tap_dac_paint metal1 [expr {$qx-452}] [expr {$yq-228}] [expr {$qx+269}] [expr {$yq-182}]
    tap_dac_paint metal1 [expr {$qx-269}] [expr {$yq+182}] [expr {$qx+365}] [expr {$yq+228}]
    tap_dac_stack [expr {$qx-420}] [expr {$yq-210}]
    tap_dac_stack [expr {$qx+180}] [expr {$yq+210}]

    # sign select with sgnb on the left half and sgn on the right half
    tap_dac_paint metal1 [expr {$qx-481}] [expr {$yg-228}] [expr {$qx-447}] [expr {$yg+228}]
    tap_dac_paint metal1 [expr {$qx-481}] [expr {$yg-228}] [expr {$qx-115}] [expr {$yg-182}]
    tap_dac_paint metal1 [expr {$qx-481}] [expr {$yg+182}] [expr {$qx-19}] [expr {$yg+228}]
    tap_dac_paint metal1 [expr {$qx+447}] [expr {$yg-228}] [expr {$qx+481}] [expr {$yg+228}]
    tap_dac_paint metal1 [expr {$qx+19}] [expr {$yg-228}] [expr {$qx+481}] [expr {$yg-182}]
    tap_dac_paint metal1 [expr {$qx+115}] [expr {$yg+182}] [expr {$qx+481}] [expr {$yg+228}]
    tap_dac_paint metal2 [expr {$sgnb-37}] [expr {$yg+74}] [expr {$qx-438}] [expr {$yg+126}]
    tap_dac_via2 $sgnb [expr {$yg+100}]
    tap_dac_via1 [expr {$qx-470}] [expr {$yg+100}]
    tap_dac_paint metal2 [expr {$sgn-37}] [expr {$yg+184}] [expr {$qx+502}] [expr {$yg+236}]
    tap_dac_via2 $sgn [expr {$yg+210}]
    tap_dac_via1 [expr {$qx+470}] [expr {$yg+210}]

    # dump gates to vdd over the ring
    tap_dac_paint metal1 [expr {$dx-483}] [expr {$ydp+201}] [expr {$dx+483}] [expr {$ydp+410}]
    foreach x {-387 -129 129 387} {tap_dac_via1 [expr {$dx+$x}] [expr {$ydp+350}]}

    # metal3 columns
    foreach {x y} [list [expr {$qx-270}] [expr {$yg-40}] [expr {$qx-270}] [expr {$yq-40}] \
            [expr {$qx+30}] [expr {$yg+42}] [expr {$qx+30}] [expr {$yq+42}] \
            [expr {$qx-120}] [expr {$yq-122}] [expr {$qx+400}] [expr {$yq+124}] \
            12550 613 12550 [expr {$yq-40}]] {
        tap_dac_via2 $x $y
    }
    tap_dac_column [expr {$qx-270}] [expr {$yg-74}] [expr {$yq-6}]
    tap_dac_column [expr {$qx+30}] [expr {$yg+8}] [expr {$yq+76}]
    tap_dac_column 12550 579 [expr {$yq-6}]
    tap_dac_column [expr {$qx-420}] 60 [expr {$yq-176}]
    tap_dac_column [expr {$qx+180}] 60 [expr {$yq+244}]
    tap_dac_column [expr {$qx-120}] [expr {$yq-156}] $height
    tap_dac_column [expr {$qx+400}] [expr {$yq+90}] $height

    # vss strap up the right side of the switches to the rings of the output devices
    tap_dac_paint metal1 12435 40 12481 1947
    tap_dac_paint metal1 12435 1890 [expr {$qx-420}] 1947
    tap_dac_via1 12458 100

    tap_dac_pin_bottom fbp [expr {$qx-420}] [expr {$qx-420}]
    tap_dac_pin_bottom fbn [expr {$qx+180}] [expr {$qx+180}]
    tap_dac_pin_top outp [expr {$qx-120}] $height
    tap_dac_pin_top outn [expr {$qx+400}] $height
}

proc tap_dac_draw {} {
    set width 14250
    set height 2700
    tap_dac_switches [tap_dac_tail]
    tap_dac_inverters $height
    tap_dac_output $height

    foreach {name px cx} {t0 8368 8368 t1 8900 8980 t2 9488 9488 t3 10010 9908 t4 10904 10904 sgn 11450 11450} {
        tap_dac_pin_bottom $name $px $cx
    }

    box 0 0 $width 200
    paint metal2
    label vss c metal2
    box 0 [expr {$height-200}] $width $height
    paint metal2
    label vdd c metal2
}

tap_dac_draw
save tap_dac
