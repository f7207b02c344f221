.subckt slice inp inn sump sumn fbp fbn t0 t1 t2 t3 t4 tsgn c0 c1 c2 c3 c4 c5 c6 csgn clk outp outn
+ ib_sum ib_tap ib_trim vdd vss
xsummer inp inn sump sumn ib_sum vdd vss summer
xtap fbp fbn t0 t1 t2 t3 t4 tsgn sump sumn ib_tap vdd vss tap_dac
xtrim c0 c1 c2 c3 c4 c5 c6 csgn ib_trim trp trn vdd vss trim_dac
xslicer sump sumn trp trn clk outp outn vdd vss slicer
.ends slice
