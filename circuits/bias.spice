.subckt bias en ib_ctle ib_sum_e ib_sum_o ib_tap_e ib_tap_o ib_trim_de ib_trim_ee ib_trim_do ib_trim_eo
+ vdd vss

* enable inverter
* minimum size, static load only
xien en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size, static load only
xiep en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* constant-gm core
* 10 uA a branch near 0.2 V overdrive
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times xmn1 sets gm to 1/rb
xmn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 9 kohm sets 10 uA a branch
xrb ns vss vss sky130_fd_pr__res_high_po_1p41 l=37
* drain sits near the output drains, so 0.5 um is long enough
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xmp1
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* weak pull-up, under 1 uA once running
xsu1 kick en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* releases kick as soon as nb rises
xsu2 kick nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds kick low while disabled
xsu3 kick en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pulls pb toward nb out of the zero-current state
xsu4 pb kick nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, kick only has a weak pull-up to drive
xsu5 kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter
xsu6 kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Feeds nb from vdd during the kick, long so that the feed stays small. At ss and -40 C the two
* diodes that xsu4 puts in series need about vdd, so xsu4 alone leaves nb below the release
* threshold of xsu2.
xsu7 nb kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* disable
* parks pb at vdd, so every pmos is off
xdp pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parks nb at vss
xdn nb en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* twice xmp1 for 20 uA
xo1 ib_ctle pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo2 ib_sum_e pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo3 ib_sum_o pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo4 ib_tap_e pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo5 ib_tap_o pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo6 ib_trim_de pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo7 ib_trim_ee pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo8 ib_trim_do pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice xmp1 for 20 uA
xo9 ib_trim_eo pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_bias_pb pb vss 20f
cw_bias_nb nb vss 5f
cw_bias_ib_ctle ib_ctle vss 20f
cw_bias_ib_sum_e ib_sum_e vss 20f
cw_bias_ib_sum_o ib_sum_o vss 20f
cw_bias_ib_tap_e ib_tap_e vss 20f
cw_bias_ib_tap_o ib_tap_o vss 20f
cw_bias_ib_trim_de ib_trim_de vss 20f
cw_bias_ib_trim_ee ib_trim_ee vss 20f
cw_bias_ib_trim_do ib_trim_do vss 20f
cw_bias_ib_trim_eo ib_trim_eo vss 20f
.ends bias
