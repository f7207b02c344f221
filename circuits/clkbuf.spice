.subckt clkbuf ckp ckn ck_e ck_o vdd vss

* termination
* four 200 ohm legs in parallel keep the head share of 50 ohm small
xrtp1 ckp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtp2 ckp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtp3 ckp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtp4 ckp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtn1 ckn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtn2 ckn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtn3 ckn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* same as xrtp1
xrtn4 ckn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* 0.8 pf holds the common mode over a clock period
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* common mode at the inverter threshold
* a shorted replica of the input inverter sets the pads to its threshold at every corner, so the clock crosses it at mid-edge
* half the input stage, same threshold at less current
xrep_n vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice n, the ratio of the input stage
xrep_p vcm vcm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* even path
* gain at 0.4 vpp per leg
xe1_n e1 ckp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice n, the ratio sets the threshold
xe1_p e1 ckp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restores the rails
xe2_n e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice n, threshold matches the input stage
xe2_p e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fanout three to the driver
xe3_n e3 e2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice n
xe3_p e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two slicer clocks, two dff clocks and 30 ff wire
xe4_n ck_e e3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* twice n
xe4_p ck_e e3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* odd path
* same as xe1_n
xo1_n o1 ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xe1_p
xo1_p o1 ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xe2_n
xo2_n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xe2_p
xo2_p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xe3_n
xo3_n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xe3_p
xo3_p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xe4_n
xo4_n ck_o o3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* same as xe4_p
xo4_p ck_o o3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross coupling
* weak inverters between the paths hold them in complement, so rise and fall delay differences cancel
* half of stage two, corrects without latching
xx2e_n o2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice n
xx2e_p o2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xx2e_n
xx2o_n e2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* same as xx2e_p
xx2o_p e2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half of stage three
xx3e_n o3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice n
xx3e_p o3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as xx3e_n
xx3o_n e3 o3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xx3e_p
xx3o_p e3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock wires to the slicers
cw_ck_e ck_e vss 30f
cw_ck_o ck_o vss 30f

.ends clkbuf
