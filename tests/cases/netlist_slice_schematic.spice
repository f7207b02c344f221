* The cells of bench lane
* slice
.subckt slice inp inn sump sumn fbp fbn t0 t1 t2 t3 t4 tsgn c0 c1 c2 c3 c4 c5 c6 csgn clk outp outn
+ ib_sum ib_tap ib_trim vdd vss
xsummer inp inn sump sumn ib_sum vdd vss summer
xtap fbp fbn t0 t1 t2 t3 t4 tsgn sump sumn ib_tap vdd vss tap_dac
Cw0 vss sump 1.2e-15
.ends slice
