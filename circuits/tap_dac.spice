.subckt tap_dac fbp fbn t0 t1 t2 t3 t4 sgn outp outn ib vdd vss

* reference
* seven 2.9 uA units from the 20 uA input
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary tails
* 3 units give the 8.6 uA step, 4.7 mV at tt
xmt0 n0 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the step
xmt1 n1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four steps
xmt2 n2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight steps
xmt3 n3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sixteen steps
xmt4 n4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58

* magnitude switches
* a bit that is off sends its current to the dump pair, which holds the output common mode at every code
* scaled with the bit current
xms0 n0 t0 nsig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* scaled with the bit current
xms1 n1 t1 nsig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* scaled with the bit current
xms2 n2 t2 nsig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* scaled with the bit current
xms3 n3 t3 nsig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* scaled with the bit current
xms4 n4 t4 nsig vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xms0
xmd0 n0 t0b ndump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xms1
xmd1 n1 t1b ndump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xms2
xmd2 n2 t2b ndump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xms3
xmd3 n3 t3b ndump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xms4
xmd4 n4 t4b ndump vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump pair
* 4 um2 gates hold the split mismatch near 1 mV at the summer input, because the offset trim runs before the tap code is set
xmdp outp vdd ndump vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches xmdp
xmdn outn vdd ndump vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sign select
* under 0.1 V drop at full scale
xmsa nsig sgnb na vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xmsa
xmsb nsig sgn nb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* steering pairs
* the pair with sgn = 0 takes fbp to outp and the other pair swaps the outputs, so each feedback line couples equally into both outputs
* 90 uA/um at full scale keeps the common source near 0.55 V at ss
xma1 outp fbp na vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xma1
xma2 outn fbn na vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xma1
xmb1 outn fbp nb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xma1
xmb2 outp fbn nb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* code inverters
* minimum static inverter
xin0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nmos for equal edges
xip0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum static inverter
xin1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nmos for equal edges
xip1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum static inverter
xin2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nmos for equal edges
xip2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum static inverter
xin3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nmos for equal edges
xip3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum static inverter
xin4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nmos for equal edges
xip4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum static inverter
xins sgnb sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the nmos for equal edges
xips sgnb sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends tap_dac
