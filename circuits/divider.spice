.subckt divider ck ck400 ck400b ck200 ck200b vdd vss

* 400 mhz stage on ck
xdiv400 n400b ck n400 n400b vdd vss dff

* qb trails q by one gate inside the dff, so q goes through an always-on pass gate to match it
* one gate delay into the driver input
xm400_n n400 vdd m400 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* equal to n for a flat delay over the swing
xm400_p n400 vss m400 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 400 mhz drivers
* 30 ff wire and eight dff clocks at fanout four
xck400_n ck400 n400b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice n for equal edges
xck400_p ck400 n400b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xck400_n
xck400b_n ck400b m400 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xck400_p
xck400b_p ck400b m400 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 200 mhz stage on ck400b
* the demux samples its 400 mhz outputs at these edges, half a 400 mhz period after they change
xdiv200 n200b ck400b n200 n200b vdd vss dff

* same as xm400_n
xm200_n n200 vdd m200 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same as xm400_p
xm200_p n200 vss m200 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 200 mhz drivers
* same as xck400_n
xck200_n ck200 n200b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xck400_p
xck200_p ck200 n200b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same as xck400_n
xck200b_n ck200b m200 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xck400_p
xck200b_p ck200b m200 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clock wires to the four demux4
cw_ck400 ck400 vss 30f
cw_ck400b ck400b vss 30f
cw_ck200 ck200 vss 30f
cw_ck200b ck200b vss 30f

.ends divider
