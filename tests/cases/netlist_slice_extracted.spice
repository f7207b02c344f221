* The cells of bench lane
* slice, extracted by Magic
.subckt slice inp inn sump sumn fbp fbn t0 t1 t2 t3 t4 tsgn c0 c1 c2 c3 c4 c5 c6 csgn clk outp outn
+ ib_sum ib_tap ib_trim vdd vss
X0 sumn inp xsummer_sp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.25
X1 sump inn xsummer_sn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.25
Cw0 vss sump 1.2e-15
Cw1 vss sumn 1.3e-15
.ends slice

* slicer
.subckt slicer inp inn trp trn clk outp outn vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends slicer
