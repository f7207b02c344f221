.subckt ctle inp inn outp outn b0 b1 short ib vdd vss

* termination
* four 200 ohm legs in parallel keep the head share of 50 ohm small
xrtp1 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtp2 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtp3 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtp4 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtn1 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtn2 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtn3 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25
* matches xrtp1
xrtn4 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=2.25

* input common mode
* sets the diode near 30 uA
xrcm vdd vcm vss sky130_fd_pr__res_high_po_1p41 l=88
* a diode in place of the lower divider leg keeps vcm within 1.1 to 1.2 V at every corner
* its slow-hot and fast-cold shifts cancel, where a divider would follow vdd
xdcm vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 pF holds vcm against input common-mode steps
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* input short
* neither device is far above threshold at the input common mode, so both are wide
xsn inp short inn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* with xsn about 150 ohm on, at little cost in return loss when off
xsp inp short_n inn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum inverter for the complement
xisn short_n short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter for the complement
xisp short_n short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input pair
* wide for moderate inversion at 1.5 mA
xm1 outn inp tailp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xm1
xm2 outp inn tailn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads
* 215 ohm centres the output common mode in its window
xrlp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.5
* matches xrlp
xrln vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.5

* degeneration
* 420 ohm sets the top-code dc gain
xrs tailp tailn vss sky130_fd_pr__res_high_po_5p73 l=6.1
* 0.85 pF across the sources is the code 00 zero
xcs1 tailp tailn sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
* swapped plates balance the bottom-plate load
xcs2 tailn tailp sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

* code bit 0
* 2 kohm across the sources while b0 is low
xra1 tailp mid0 vss sky130_fd_pr__res_high_po_5p73 l=16.35
* matches xra1
xra2 tailn mid0n vss sky130_fd_pr__res_high_po_5p73 l=16.35
* sits at the virtual ground, so the gate sees full drive
xsa mid0 b0_n mid0n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.4 pF a side adds 0.7 pF across the sources while b0 is high
xca1 tailp cap0p sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* matches xca1
xca2 tailn cap0n sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* on-resistance well under the reactance of the cap at 800 MHz
xsca1 cap0p b0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xsca1
xsca2 cap0n b0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* code bit 1
* 400 ohm across the sources while b1 is low
xrb1 tailp mid1 vss sky130_fd_pr__res_high_po_5p73 l=2.24
* matches xrb1
xrb2 tailn mid1n vss sky130_fd_pr__res_high_po_5p73 l=2.24
* sits at the virtual ground, so the gate sees full drive
xsb mid1 b1_n mid1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.4 pF a side adds 0.7 pF across the sources while b1 is high
xcb1 tailp cap1p sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* matches xcb1
xcb2 tailn cap1n sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* on-resistance well under the reactance of the cap at 800 MHz
xscb1 cap1p b1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xscb1
xscb2 cap1n b1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* code inverters
* minimum size, static load only
xi0n b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size, static load only
xi0p b0_n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum size, static load only
xi1n b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum size, static load only
xi1p b1_n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tails
* 20 uA reference, wide for a low vdsat
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38
* 80 units give about 1.5 mA a side at low vdsat
xmtp tailp ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 m=80 ad=0.696 as=0.696 pd=5.38 ps=5.38
* matches xmtp
xmtn tailn ib vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 m=80 ad=0.696 as=0.696 pd=5.38 ps=5.38

* wire loads
cw_ctle_inp inp vss 10f
cw_ctle_inn inn vss 10f
cw_ctle_outp outp vss 10f
cw_ctle_outn outn vss 10f
.ends ctle
