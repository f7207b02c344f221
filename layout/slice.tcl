# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/slice.tcl
# run from build/layout; writes slice.gds there
set here [file dirname [file normalize [info script]]]
foreach block {summer tap_dac slicer trim_dac} {
    source [file join $here $block.tcl]
}
snap internal

# channel widths and the power straps outside the blocks, in 5 nm units
set channel_gap 800
set strap_width 300
set strap_pitch 600
set track_width 100
set track_pitch 240

proc slice_size {block} {
    load $block
    select top cell
    set area [box values]
    return [list [lindex $area 2] [lindex $area 3]]
}

# pin rectangle of a block in slice coordinates
proc slice_pin {block name} {
    global origin
    load $block
    select top cell
    box -7 -7 -7 -7
    findlabel $name
    set area [box values]
    if {$area eq {-7 -7 -7 -7}} {
        error "$block has no label $name"
    }
    load slice
    lassign $origin($block) dx dy
    return [list [expr {[lindex $area 0] + $dx}] [expr {[lindex $area 1] + $dy}] \
                 [expr {[lindex $area 2] + $dx}] [expr {[lindex $area 3] + $dy}]]
}

proc slice_paint {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via3 with pads of metal3 and metal4 around it
proc slice_via3 {x y} {
    slice_paint metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    slice_paint metal4 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
    slice_paint via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# via2 rows joining a metal2 rail to a metal3 strap where they cross
proc slice_via2 {x1 x2 y1 y2} {
    slice_paint via2 [expr {$x1 + 40}] [expr {$y1 + 40}] [expr {$x2 - 40}] [expr {$y2 - 40}]
}

# label a port on a shape drawn in the top cell
proc slice_port {name layer rect} {
    lassign $rect x1 y1 x2 y2
    slice_paint $layer $x1 $y1 $x2 $y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# a net across a channel: one metal4 track, and a metal3 drop from each pin's edge to it
proc slice_horizontal_net {track pins} {
    global track_width
    set xs {}
    foreach {block name} $pins {
        lassign [slice_pin $block $name] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {$y2 <= $track} {
            slice_paint metal3 [expr {$x - 30}] $y1 [expr {$x + 30}] [expr {$track + 40}]
        } else {
            slice_paint metal3 [expr {$x - 30}] [expr {$track - 40}] [expr {$x + 30}] $y2
        }
        slice_via3 $x $track
        lappend xs $x
    }
    set half [expr {$track_width / 2}]
    slice_paint metal4 [expr {[tcl::mathfunc::min {*}$xs] - 45}] [expr {$track - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 45}] [expr {$track + $half}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc slice_vertical_net {track pins} {
    global track_width
    set ys {}
    foreach {block name} $pins {
        lassign [slice_pin $block $name] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2}]
        if {$x2 <= $track} {
            slice_paint metal3 $x1 [expr {$y - 30}] [expr {$track + 40}] [expr {$y + 30}]
        } else {
            slice_paint metal3 [expr {$track - 40}] [expr {$y - 30}] $x2 [expr {$y + 30}]
        }
        slice_via3 $track $y
        lappend ys $y
    }
    set half [expr {$track_width / 2}]
    slice_paint metal4 [expr {$track - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 45}] \
        [expr {$track + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 45}]
}

# floorplan: tap_dac and summer below, trim_dac and slicer above, left columns aligned on the
# vertical channel so that the tap dac outputs and the trim outputs sit next to their loads
foreach block {summer tap_dac slicer trim_dac} {
    lassign [slice_size $block] width($block) height($block)
}
set left_width [expr {max($width(tap_dac), $width(trim_dac))}]
set right_x [expr {2 * ($strap_pitch) + $left_width + $channel_gap}]
set bottom_height [expr {max($height(summer), $height(tap_dac))}]
set top_y [expr {$bottom_height + $channel_gap}]
set origin(summer) [list $right_x 0]
set origin(tap_dac) [list [expr {$right_x - $channel_gap - $width(tap_dac)}] 0]
set origin(slicer) [list $right_x $top_y]
set origin(trim_dac) [list [expr {$right_x - $channel_gap - $width(trim_dac)}] $top_y]
set right_edge [expr {$right_x + max($width(summer), $width(slicer))}]
set top_edge [expr {$top_y + max($height(slicer), $height(trim_dac))}]

load slice -force
foreach block {summer tap_dac slicer trim_dac} {
    lassign $origin($block) x y
    box $x $y $x $y
    getcell $block
}

# summer outputs, tap dac outputs and slicer inputs meet in the channel between the rows
set sump_track [expr {$bottom_height + $channel_gap / 2 - $track_pitch / 2}]
set sumn_track [expr {$sump_track + $track_pitch}]
set sump_span [slice_horizontal_net $sump_track {summer outp tap_dac outp slicer inp}]
set sumn_span [slice_horizontal_net $sumn_track {summer outn tap_dac outn slicer inn}]

# trim outputs cross the vertical channel to the slicer's trim pair
set trp_track [expr {$right_x - $channel_gap / 2 - $track_pitch / 2}]
set trn_track [expr {$trp_track + $track_pitch}]
slice_vertical_net $trp_track {trim_dac trp slicer trp}
slice_vertical_net $trn_track {trim_dac trn slicer trn}

# power: metal2 rails of every block reach metal3 straps beside each column, which meet a vss
# rail along the bottom and a vdd rail along the top
set vss_left 0
set vdd_left $strap_pitch
set vss_right [expr {$right_edge + $strap_pitch}]
set vdd_right [expr {$right_edge + 2 * $strap_pitch}]
set outer_right [expr {$vdd_right + $strap_width}]
set vdd_rail_y [expr {$top_edge + $strap_pitch}]
slice_paint metal2 0 0 $outer_right 200
slice_paint metal2 0 $vdd_rail_y $outer_right [expr {$vdd_rail_y + 200}]
foreach {strap} [list $vss_left $vss_right] {
    slice_paint metal3 $strap 0 [expr {$strap + $strap_width}] $top_edge
    slice_via2 $strap [expr {$strap + $strap_width}] 0 200
}
foreach {strap} [list $vdd_left $vdd_right] {
    slice_paint metal3 $strap 0 [expr {$strap + $strap_width}] [expr {$vdd_rail_y + 200}]
    slice_via2 $strap [expr {$strap + $strap_width}] $vdd_rail_y [expr {$vdd_rail_y + 200}]
}
foreach block {summer tap_dac slicer trim_dac} {
    lassign $origin($block) x y
    set x2 [expr {$x + $width($block)}]
    set top [expr {$y + $height($block)}]
    if {$block in {tap_dac trim_dac}} {
        set vss_strap $vss_left
        set vdd_strap $vdd_left
        slice_paint metal2 $vss_strap $y $x [expr {$y + 200}]
        slice_paint metal2 $vdd_strap [expr {$top - 200}] $x $top
    } else {
        set vss_strap $vss_right
        set vdd_strap $vdd_right
        slice_paint metal2 $x2 $y [expr {$vss_strap + $strap_width}] [expr {$y + 200}]
        slice_paint metal2 $x2 [expr {$top - 200}] [expr {$vdd_strap + $strap_width}] $top
    }
    slice_via2 $vss_strap [expr {$vss_strap + $strap_width}] $y [expr {$y + 200}]
    slice_via2 $vdd_strap [expr {$vdd_strap + $strap_width}] [expr {$top - 200}] $top
}
slice_port vss metal2 [list 0 0 $outer_right 200]
slice_port vdd metal2 [list 0 $vdd_rail_y $outer_right [expr {$vdd_rail_y + 200}]]

# ports: the blocks' own pins, relabelled with the slice's names
foreach {block pin port} {
    summer inp inp  summer inn inn  summer ib ib_sum
    tap_dac fbp fbp  tap_dac fbn fbn  tap_dac t0 t0  tap_dac t1 t1  tap_dac t2 t2  tap_dac t3 t3  tap_dac t4 t4
    tap_dac sgn tsgn  tap_dac ib ib_tap
    trim_dac c0 c0  trim_dac c1 c1  trim_dac c2 c2  trim_dac c3 c3  trim_dac c4 c4  trim_dac c5 c5  trim_dac c6 c6
    trim_dac sgn csgn  trim_dac ib ib_trim
    slicer clk clk  slicer outp outp  slicer outn outn
} {
    slice_port $port metal3 [slice_pin $block $pin]
}
set half [expr {$track_width / 2}]
lassign $sump_span x1 x2
slice_port sump metal4 [list [expr {$x2 - 100}] [expr {$sump_track - $half}] $x2 [expr {$sump_track + $half}]]
lassign $sumn_span x1 x2
slice_port sumn metal4 [list [expr {$x2 - 100}] [expr {$sumn_track - $half}] $x2 [expr {$sumn_track + $half}]]

save slice
gds write slice.gds
quit -noprompt
