.subckt demux4 d ck400 ck400b ck200 ck200b q0 q1 q2 q3 vdd vss

* first stage, one bit on each 400 mhz phase
xfirst_a d ck400 a ab vdd vss dff
xfirst_b d ck400b b bb vdd vss dff

* b realigned to the ck400 edge
xalign b ck400 c cb vdd vss dff

* older pair held at the ck200 rise
xhold_a a ck200 ha hab vdd vss dff
xhold_c c ck200 hc hcb vdd vss dff

* word launched at the ck200 fall
xout0 hc ck200b q0 q0b vdd vss dff
xout1 ha ck200b q1 q1b vdd vss dff
xout2 c ck200b q2 q2b vdd vss dff
xout3 a ck200b q3 q3b vdd vss dff

* first-stage wire from the latch or retiming dff
cw_d d vss 10f
* wires to the logic
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_q3 q3 vss 10f

.ends demux4
