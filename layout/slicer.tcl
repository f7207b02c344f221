snap internal
load slicer -force

# clear whatever an older slicer.mag in the output folder brought in
box -20000 -20000 20000 20000
select area
delete
select clear

# internal units (5 nm); x is taken from the axis of symmetry, which lies at slicer_x0
set slicer_x0 850

proc slicer_rect {layer x1 y1 x2 y2} {
    global slicer_x0
    box [expr {$x1 + $slicer_x0}] $y1 [expr {$x2 + $slicer_x0}] $y2
    paint $layer
}

# paints a rectangle and its mirror image about the axis
proc slicer_pair {layer x1 y1 x2 y2} {
    slicer_rect $layer $x1 $y1 $x2 $y2
    slicer_rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc slicer_label {name layer x1 y1 x2 y2} {
    global slicer_x0
    box [expr {$x1 + $slicer_x0}] $y1 [expr {$x2 + $slicer_x0}] $y2
    paint $layer
    label $name c $layer
}

# places a generated device with its own origin at (x, y)
proc slicer_device {kind name x y orient params} {
    global slicer_x0
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params guard 0
    select cell $name
    set def [instance list celldef $name]
    delete
    if {$orient eq ""} {
        getcell $def child 0 0 parent [expr {$x + $slicer_x0}] $y
    } else {
        getcell $def child 0 0 parent [expr {$x + $slicer_x0}] $y $orient
    }
    identify $name
    select clear
}

# Two single-finger devices that share the middle stripe, drawn in place of an nf 2 device.
# At minimum length the generator puts every other gate contact on top, where it would hit the
# nwell tap. Both contacts stay on the bottom here and are joined into one bar below.
proc slicer_fingers {kind name x y params} {
    slicer_device $kind ${name}_1 [expr {$x - 44}] $y "" $params
    slicer_device $kind ${name}_2 [expr {$x + 44}] $y "" $params
}

# via1 on a vertical metal1 stripe
proc slicer_v1 {x y} {
    slicer_rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    slicer_rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# via1 with metal2 landing on a vertical metal2 line
proc slicer_v1m2 {x y} {
    slicer_v1 $x $y
    slicer_rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
}

# via1 and via2 stacked, from metal1 up to a metal3 pad
proc slicer_v12 {x y} {
    slicer_rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    slicer_rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    slicer_rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    slicer_rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    slicer_rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
}

# via2 on a horizontal metal2 strap
proc slicer_v2 {x y} {
    slicer_rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    slicer_rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
}

# poly contact up to metal1
proc slicer_pc {x y} {
    slicer_rect poly [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    slicer_rect polycont [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    slicer_rect locali [expr {$x - 33}] [expr {$y - 17}] [expr {$x + 33}] [expr {$y + 17}]
    slicer_rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    slicer_rect metal1 [expr {$x - 29}] [expr {$y - 23}] [expr {$x + 29}] [expr {$y + 23}]
}

proc slicer_draw {} {
    # row positions: centres of the nmos rows, top of the latch pmos, bottom of the precharge row
    set yt 380
    set yin 1150
    set yn 2000
    set t1 2956
    set b2 3192
    set h 3692
    # cross-coupling rows
    set y1 [expr {$yn + 432}]
    set y2 [expr {$yn + 512}]

    # rails and substrate taps
    slicer_rect metal2 -850 0 850 200
    slicer_label vss metal2 -850 0 850 200
    slicer_rect metal2 -850 [expr {$h - 200}] 850 $h
    slicer_label vdd metal2 -850 [expr {$h - 200}] 850 $h

    slicer_rect psubdiff -800 30 800 130
    slicer_rect psubdiffcont -776 63 776 97
    slicer_rect locali -800 55 800 105
    slicer_rect viali -776 63 776 97
    slicer_rect metal1 -792 52 792 108
    slicer_rect via1 -776 54 776 106

    slicer_rect nwell -833 [expr {$t1 - 410}] 833 $h
    slicer_rect nsubdiff -790 [expr {$b2 + 334}] 790 [expr {$b2 + 416}]
    slicer_rect nsubdiffcont -766 [expr {$b2 + 358}] 766 [expr {$b2 + 392}]
    slicer_rect locali -790 [expr {$b2 + 350}] 790 [expr {$b2 + 400}]
    slicer_rect viali -766 [expr {$b2 + 358}] 766 [expr {$b2 + 392}]
    slicer_rect metal1 -782 [expr {$b2 + 347}] 782 [expr {$b2 + 403}]
    slicer_rect via1 -766 [expr {$b2 + 349}] 766 [expr {$b2 + 401}]

    # clocked tail
    # eight short fingers span the input row width, with vss on the even stripes
    slicer_device nfet_01v8 slicer_xtail 0 $yt "" {w 1.25 l 0.15 nf 8}
    slicer_rect poly -351 [expr {$yt + 147}] 351 [expr {$yt + 213}]
    slicer_rect metal1 -269 [expr {$yt + 154}] 365 [expr {$yt + 206}]
    slicer_rect metal1 -365 [expr {$yt - 203}] 269 [expr {$yt - 157}]
    foreach k {0 2 4 6 8} {
        slicer_v1 [expr {-384 + 96 * $k}] [expr {$yt - 66}]
    }
    foreach k {1 3 5 7} {
        slicer_v1 [expr {-384 + 96 * $k}] [expr {$yt + 66}]
    }
    slicer_rect metal2 -420 0 420 [expr {$yt - 34}]
    slicer_rect metal2 -320 [expr {$yt + 40}] 320 [expr {$yt + 92}]
    slicer_pair metal2 136 [expr {$yt + 40}] 164 [expr {$yin - 194}]
    slicer_v12 0 [expr {$yt + 180}]

    # input row: gates inp trp inn trn trn inn trp inp over stripes tail sn tail sp tail sp tail sn tail.
    # both pairs are centred on the axis and sn and sp get equal drain area.
    # the gencell puts gate contacts on alternate sides, so the missing ones are drawn here
    slicer_device nfet_01v8 slicer_xin 0 $yin "" {w 3 l 0.25 nf 8}
    foreach x {54 270} {
        slicer_rect poly [expr {$x - 25}] [expr {$yin + 300}] [expr {$x + 25}] [expr {$yin + 330}]
        slicer_pc $x [expr {$yin + 355}]
    }
    foreach x {162 378} {
        slicer_rect poly [expr {$x - 25}] [expr {$yin - 330}] [expr {$x + 25}] [expr {$yin - 300}]
        slicer_pc $x [expr {$yin - 355}]
    }
    # contacts that carry no wire are widened to the metal1 minimum area
    slicer_rect metal1 120 [expr {$yin + 332}] 213 [expr {$yin + 378}]
    slicer_rect metal1 349 [expr {$yin + 332}] 440 [expr {$yin + 378}]
    slicer_rect metal1 -20 [expr {$yin - 378}] 83 [expr {$yin - 332}]
    slicer_rect metal1 219 [expr {$yin - 378}] 321 [expr {$yin - 332}]

    # dummies at the row ends, every terminal on vss
    slicer_device nfet_01v8 slicer_xdummyl -598 $yin "" {w 3 l 0.25 nf 1}
    slicer_device nfet_01v8 slicer_xdummyr 598 $yin "" {w 3 l 0.25 nf 1}
    slicer_pair metal1 521 [expr {$yin - 378}] 675 [expr {$yin - 260}]
    slicer_pair metal1 521 [expr {$yin + 260}] 675 [expr {$yin + 378}]
    slicer_pair metal1 581 62 615 [expr {$yin - 378}]

    # input row straps: tail below, sp and sn above
    foreach x {-432 -216 0 216 432} {
        slicer_v1 $x [expr {$yin - 222}]
    }
    slicer_rect metal2 -464 [expr {$yin - 250}] 464 [expr {$yin - 194}]
    foreach x {-108 108} {
        slicer_v1 $x [expr {$yin + 88}]
    }
    slicer_rect metal2 -337 [expr {$yin + 60}] 337 [expr {$yin + 116}]
    foreach x {-324 324} {
        slicer_v1 $x [expr {$yin + 198}]
    }
    slicer_rect metal2 -356 [expr {$yin + 170}] 356 [expr {$yin + 226}]
    slicer_v2 -300 [expr {$yin + 198}]
    slicer_v2 300 [expr {$yin + 88}]

    # input gates: inn on the inner track, inp on the outer one
    slicer_pair metal1 145 [expr {$yin - 450}] 179 [expr {$yin - 332}]
    slicer_rect metal1 -179 [expr {$yin - 450}] 302 [expr {$yin - 416}]
    slicer_pair metal1 361 [expr {$yin - 527}] 395 [expr {$yin - 332}]
    slicer_rect metal1 -395 [expr {$yin - 527}] 395 [expr {$yin - 493}]
    slicer_v12 -270 [expr {$yin - 510}]
    slicer_v12 270 [expr {$yin - 433}]
    slicer_rect metal3 -300 0 -240 [expr {$yin - 510}]
    slicer_rect metal3 240 0 300 [expr {$yin - 433}]
    slicer_label inp metal3 -330 0 -210 120
    slicer_label inn metal3 210 0 330 120

    # trim gates: trn joined at the centre, trp on a track above
    slicer_rect metal1 -83 [expr {$yin + 329}] 83 [expr {$yin + 381}]
    slicer_rect via1 -26 [expr {$yin + 329}] 26 [expr {$yin + 381}]
    slicer_rect metal2 -26 [expr {$yin + 323}] 26 [expr {$yin + 526}]
    slicer_rect metal2 -830 [expr {$yin + 470}] 26 [expr {$yin + 526}]
    slicer_v2 -790 [expr {$yin + 498}]
    slicer_label trn metal3 -850 [expr {$yin + 438}] -730 [expr {$yin + 558}]
    slicer_pair metal1 253 [expr {$yin + 332}] 287 [expr {$yin + 443}]
    slicer_rect metal1 -777 [expr {$yin + 409}] 287 [expr {$yin + 443}]
    slicer_rect metal1 -777 [expr {$yin - 97}] -743 [expr {$yin + 443}]
    slicer_v12 -760 [expr {$yin - 97}]
    slicer_label trp metal3 -850 [expr {$yin - 157}] -730 [expr {$yin - 37}]

    # latch nmos, mirrored so that both top contacts sit outside
    slicer_device nfet_01v8 slicer_xnn -256 $yn h {w 3 l 0.15 nf 2}
    slicer_device nfet_01v8 slicer_xnp 256 $yn "" {w 3 l 0.15 nf 2}
    # output buffer nmos, top-aligned with the latch for short gate plates
    slicer_device nfet_01v8 slicer_xb2nn -512 [expr {$yn + 31}] "" {w 3 l 0.15 nf 1 topc 1 botc 0}
    slicer_device nfet_01v8 slicer_xb2pn 512 [expr {$yn + 31}] "" {w 3 l 0.15 nf 1 topc 1 botc 0}
    slicer_device nfet_01v8 slicer_xb1nn -716 [expr {$yn + 271}] "" {w 0.6 l 0.15 nf 1 topc 1 botc 0}
    slicer_device nfet_01v8 slicer_xb1pn 716 [expr {$yn + 271}] "" {w 0.6 l 0.15 nf 1 topc 1 botc 0}

    # sn and sp straps
    foreach x {-352 -160 160 352} {
        slicer_v1 $x [expr {$yn - 172}]
    }
    slicer_pair metal2 128 [expr {$yn - 200}] 384 [expr {$yn - 144}]
    slicer_v2 -300 [expr {$yn - 172}]
    slicer_v2 300 [expr {$yn - 172}]

    # unused gate contacts, widened to the metal1 minimum area
    slicer_pair metal1 140 [expr {$yn - 378}] 237 [expr {$yn - 332}]
    slicer_pair metal1 240 [expr {$yn + 332}] 333 [expr {$yn + 378}]
    slicer_pair metal1 450 [expr {$yn + 332}] 541 [expr {$yn + 378}]
    slicer_pair metal1 655 [expr {$yn + 332}] 745 [expr {$yn + 378}]

    # buffer sources join on metal1, then drop to the vss rail on metal3
    slicer_pair metal1 556 [expr {$yn + 170}] 672 [expr {$yn + 300}]
    slicer_v12 -614 [expr {$yn + 235}]
    slicer_v12 614 [expr {$yn + 235}]
    slicer_pair metal3 584 150 644 [expr {$yn + 235}]
    slicer_v2 -614 150
    slicer_v2 614 150

    # ln, bn and outn up to the pmos row, and their mirror images
    foreach x {-760 -468 -256 256 468 760} {
        slicer_v1m2 $x [expr {$yn + 240}]
        slicer_v1 $x [expr {$t1 - 244}]
        slicer_rect metal2 [expr {$x - 32}] [expr {$t1 - 270}] [expr {$x + 32}] [expr {$t1 - 218}]
    }
    foreach x {-760 -468 -256} {
        slicer_pair metal2 [expr {-$x - 14}] [expr {$yn + 240}] [expr {-$x + 14}] [expr {$t1 - 244}]
    }

    # gate plates between the nmos and pmos rows
    slicer_pair poly 175 [expr {$yn + 322}] 337 [expr {$t1 - 322}]
    slicer_pair poly 479 [expr {$yn + 322}] 545 [expr {$t1 - 322}]
    slicer_pair poly 683 [expr {$yn + 322}] 749 [expr {$t1 - 322}]

    # cross coupling: ln reaches the right plate at y1, lp the left plate at y2
    slicer_rect poly 57 [expr {$y1 - 33}] 175 [expr {$y1 + 33}]
    slicer_rect poly -175 [expr {$y2 - 33}] -57 [expr {$y2 + 33}]
    slicer_pc 90 $y1
    slicer_pc -90 $y2
    slicer_rect metal1 58 [expr {$y1 - 26}] 122 [expr {$y1 + 26}]
    slicer_rect metal1 -122 [expr {$y2 - 26}] -58 [expr {$y2 + 26}]
    slicer_rect via1 64 [expr {$y1 - 26}] 116 [expr {$y1 + 26}]
    slicer_rect via1 -116 [expr {$y2 - 26}] -64 [expr {$y2 + 26}]
    slicer_rect metal2 -282 [expr {$y1 - 26}] 122 [expr {$y1 + 26}]
    slicer_rect metal2 -122 [expr {$y2 - 26}] 282 [expr {$y2 + 26}]
    slicer_rect metal2 -282 [expr {$y1 - 26}] -230 [expr {$y2 + 32}]
    slicer_rect metal2 230 [expr {$y1 - 32}] 282 [expr {$y2 + 26}]

    # ln and lp to the first buffer stage, bn and bp to the second
    slicer_rect via1 -282 [expr {$y2 - 26}] -230 [expr {$y2 + 26}]
    slicer_rect via1 230 [expr {$y2 - 26}] 282 [expr {$y2 + 26}]
    slicer_pair metal2 230 [expr {$y2 - 32}] 282 [expr {$y2 + 32}]
    slicer_pair metal1 224 [expr {$y2 - 26}] 748 [expr {$y2 + 26}]
    slicer_pc -716 $y2
    slicer_pc 716 $y2
    slicer_rect via1 -786 [expr {$y1 - 26}] -734 [expr {$y1 + 26}]
    slicer_rect via1 734 [expr {$y1 - 26}] 786 [expr {$y1 + 26}]
    slicer_pair metal2 734 [expr {$y1 - 32}] 786 [expr {$y1 + 32}]
    slicer_pair metal1 483 [expr {$y1 - 26}] 792 [expr {$y1 + 26}]
    slicer_pc -512 $y1
    slicer_pc 512 $y1

    # latch and buffer pmos, xpn mirrored like xnn so that its top contact clears the clock bar
    slicer_device pfet_01v8 slicer_xpn -256 [expr {$t1 - 150}] h {w 1.5 l 0.15 nf 2}
    slicer_device pfet_01v8 slicer_xpp 256 [expr {$t1 - 150}] "" {w 1.5 l 0.15 nf 2}
    slicer_device pfet_01v8 slicer_xb2np -512 [expr {$t1 - 186}] "" {w 1.5 l 0.15 nf 1 topc 0 botc 1}
    slicer_device pfet_01v8 slicer_xb2pp 512 [expr {$t1 - 186}] "" {w 1.5 l 0.15 nf 1 topc 0 botc 1}
    slicer_device pfet_01v8 slicer_xb1np -716 [expr {$t1 - 186}] "" {w 1.5 l 0.15 nf 1 topc 0 botc 1}
    slicer_device pfet_01v8 slicer_xb1pp 716 [expr {$t1 - 186}] "" {w 1.5 l 0.15 nf 1 topc 0 botc 1}
    # equalizer between the latch outputs, raised so that its gate contact lands on the clock bar
    slicer_device pfet_01v8 slicer_xeq 0 [expr {$t1 + 94}] "" {w 0.5 l 0.15 nf 1 topc 1 botc 0}

    # unused gate contacts
    slicer_pair metal1 150 [expr {$t1 - 387}] 237 [expr {$t1 - 341}]
    slicer_pair metal1 450 [expr {$t1 - 387}] 541 [expr {$t1 - 341}]
    slicer_pair metal1 655 [expr {$t1 - 387}] 745 [expr {$t1 - 341}]
    slicer_pair metal1 240 [expr {$t1 + 41}] 333 [expr {$t1 + 87}]

    # outn and outp leave on metal3 from the lower band
    slicer_pair metal2 442 [expr {$t1 - 274}] 567 [expr {$t1 - 218}]
    slicer_v2 -530 [expr {$t1 - 246}]
    slicer_v2 530 [expr {$t1 - 246}]
    slicer_pair metal3 500 [expr {$t1 - 244}] 560 $h
    slicer_label outn metal3 -590 [expr {$h - 120}] -470 $h
    slicer_label outp metal3 470 [expr {$h - 120}] 590 $h

    # vdd band
    foreach x {-672 -556 -352 -160 160 352 556 672} {
        slicer_v1 $x [expr {$t1 - 164}]
    }
    slicer_rect metal2 -808 [expr {$t1 - 190}] 808 [expr {$t1 - 138}]
    # straps to the top rail run at the cell edges to clear the ln strap of the precharge row
    slicer_pair metal2 780 [expr {$t1 - 190}] 808 [expr {$h - 100}]

    # ln and lp straps, with the equalizer stripes drawn down to them
    foreach x {-256 256} {
        slicer_v1 $x [expr {$t1 - 84}]
    }
    slicer_pair metal1 21 [expr {$t1 - 68}] 67 [expr {$t1 + 20}]
    slicer_rect via1 -70 [expr {$t1 - 62}] -18 [expr {$t1 - 10}]
    slicer_rect via1 18 [expr {$t1 - 62}] 70 [expr {$t1 - 10}]
    slicer_pair metal1 18 [expr {$t1 - 68}] 70 [expr {$t1 - 4}]
    slicer_pair metal2 18 [expr {$t1 - 110}] 434 [expr {$t1 - 58}]
    slicer_pair metal2 18 [expr {$t1 - 68}] 70 [expr {$t1 - 4}]
    slicer_pair metal2 406 [expr {$t1 - 110}] 434 [expr {$b2 + 84}]

    # precharge of ln, lp, sn and sp, gate contacts facing the clock bar
    slicer_fingers pfet_01v8 slicer_xrn -600 [expr {$b2 + 104}] {w 1.4 l 0.15 nf 1 topc 0 botc 1}
    slicer_fingers pfet_01v8 slicer_xrp 600 [expr {$b2 + 104}] {w 1.4 l 0.15 nf 1 topc 0 botc 1}
    slicer_fingers pfet_01v8 slicer_xrsn -252 [expr {$b2 + 64}] {w 1 l 0.15 nf 1 topc 0 botc 1}
    slicer_fingers pfet_01v8 slicer_xrsp 252 [expr {$b2 + 64}] {w 1 l 0.15 nf 1 topc 0 botc 1}
    # join the gate contact pads of each finger pair
    foreach x {-600 -252 252 600} {
        slicer_rect poly [expr {$x - 11}] [expr {$b2 - 97}] [expr {$x + 11}] [expr {$b2 - 31}]
        slicer_rect locali [expr {$x - 11}] [expr {$b2 - 81}] [expr {$x + 11}] [expr {$b2 - 47}]
    }
    slicer_device pfet_01v8 slicer_xeqs 0 [expr {$b2 + 14}] "" {w 0.5 l 0.15 nf 1 topc 0 botc 1}

    # clock bar, and the clock spine from the pin down to the tail
    slicer_rect metal1 -672 [expr {$b2 - 90}] 672 [expr {$b2 - 38}]
    slicer_v12 0 [expr {$b2 - 64}]
    slicer_rect metal3 -30 [expr {$yt + 147}] 30 $h
    slicer_label clk metal3 -60 [expr {$h - 120}] 60 $h

    # sn, sp and ln at the precharge row
    foreach x {-600 -252 252 600} {
        slicer_v1 $x [expr {$b2 + 58}]
    }
    slicer_pair metal1 18 [expr {$b2 + 26}] 70 [expr {$b2 + 90}]
    slicer_rect via1 -70 [expr {$b2 + 32}] -18 [expr {$b2 + 84}]
    slicer_rect via1 18 [expr {$b2 + 32}] 70 [expr {$b2 + 84}]
    slicer_pair metal2 18 [expr {$b2 + 26}] 70 [expr {$b2 + 90}]
    slicer_pair metal2 18 [expr {$b2 + 30}] 337 [expr {$b2 + 86}]
    slicer_pair metal2 406 [expr {$b2 + 32}] 632 [expr {$b2 + 84}]
    slicer_v2 -300 [expr {$b2 + 58}]
    slicer_v2 300 [expr {$b2 + 58}]
    slicer_pair metal3 270 [expr {$yin + 88}] 330 [expr {$b2 + 58}]

    # precharge vdd
    foreach x {-688 -512 -340 -164 164 340 512 688} {
        slicer_v1 $x [expr {$b2 + 144}]
    }
    slicer_rect metal2 -808 [expr {$b2 + 118}] 808 [expr {$b2 + 170}]
    slicer_pair metal2 238 [expr {$b2 + 170}] 266 [expr {$h - 100}]
}

slicer_draw
save slicer
