.subckt trim_dac c0 c1 c2 c3 c4 c5 c6 sgn ib trp trn vdd vss

* reference
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=40 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; forty units make the 0.5 uA unit

* loads
* the constant 127 uA through about 1.1 kohm puts trp and trn at the summer output common mode
xrc vdd tc vss sky130_fd_pr__res_high_po_1p41 l=3.6
* about 2.8 kohm, 1.4 mV a unit at tt
xrp tc trp vss sky130_fd_pr__res_high_po_1p41 l=10.8
* matches xrp
xrn tc trn vss sky130_fd_pr__res_high_po_1p41 l=10.8
* 50 fF with the load settles the slicer kickback within a clock
xcp trp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* matches xcp
xcn trn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* sign inverter
xsgnn sgnb sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
xsgnp sgnb sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum

* bit 0
* Cell a sinks from trp unless c0 is set with sgn low, cell b from trn unless c0 is set
* with sgn high. Each path has one switch, so code 0 leaves both cells alike.
xa0n1 ha0 c0 xa0m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa0n2 xa0m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa0p1 ha0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa0p2 ha0 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa0in sa0 ha0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa0ip sa0 ha0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua0 na0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one unit, long for matching
xsa0h trp ha0 na0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsa0s trn sa0 na0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch
xb0n1 hb0 c0 xb0m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb0n2 xb0m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb0p1 hb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb0p2 hb0 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb0in sb0 hb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb0ip sb0 hb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub0 nb0 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one unit, long for matching
xsb0h trn hb0 nb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsb0s trp sb0 nb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch

* bit 1
xa1n1 ha1 c1 xa1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa1n2 xa1m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa1p1 ha1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa1p2 ha1 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa1in sa1 ha1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa1ip sa1 ha1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua1 na1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2 units, long for matching
xsa1h trp ha1 na1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsa1s trn sa1 na1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch
xb1n1 hb1 c1 xb1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb1n2 xb1m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb1p1 hb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb1p2 hb1 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb1in sb1 hb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb1ip sb1 hb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub1 nb1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2 units, long for matching
xsb1h trn hb1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsb1s trp sb1 nb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch

* bit 2
xa2n1 ha2 c2 xa2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa2n2 xa2m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa2p1 ha2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa2p2 ha2 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa2in sa2 ha2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa2ip sa2 ha2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua2 na2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 4 units, long for matching
xsa2h trp ha2 na2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsa2s trn sa2 na2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch
xb2n1 hb2 c2 xb2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb2n2 xb2m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb2p1 hb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb2p2 hb2 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb2in sb2 hb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb2ip sb2 hb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub2 nb2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 4 units, long for matching
xsb2h trn hb2 nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsb2s trp sb2 nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch

* bit 3
xa3n1 ha3 c3 xa3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa3n2 xa3m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa3p1 ha3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa3p2 ha3 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa3in sa3 ha3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa3ip sa3 ha3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua3 na3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 8 units, long for matching
xsa3h trp ha3 na3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsa3s trn sa3 na3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch
xb3n1 hb3 c3 xb3m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb3n2 xb3m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb3p1 hb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb3p2 hb3 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb3in sb3 hb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb3ip sb3 hb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub3 nb3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 8 units, long for matching
xsb3h trn hb3 nb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cascode switch, width follows the bit current
xsb3s trp sb3 nb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches the home switch

* bit 4
xa4n1 ha4 c4 xa4m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa4n2 xa4m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa4p1 ha4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa4p2 ha4 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa4in sa4 ha4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa4ip sa4 ha4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua4 na4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 16 units, long for matching
xsa4h trp ha4 na4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode switch, width follows the bit current
xsa4s trn sa4 na4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the home switch
xb4n1 hb4 c4 xb4m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb4n2 xb4m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb4p1 hb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb4p2 hb4 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb4in sb4 hb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb4ip sb4 hb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub4 nb4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 16 units, long for matching
xsb4h trn hb4 nb4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode switch, width follows the bit current
xsb4s trp sb4 nb4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the home switch

* bit 5
xa5n1 ha5 c5 xa5m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa5n2 xa5m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa5p1 ha5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa5p2 ha5 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa5in sa5 ha5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa5ip sa5 ha5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua5 na5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 32 units, long for matching
xsa5h trp ha5 na5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode switch, width follows the bit current
xsa5s trn sa5 na5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the home switch
xb5n1 hb5 c5 xb5m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb5n2 xb5m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb5p1 hb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb5p2 hb5 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb5in sb5 hb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb5ip sb5 hb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub5 nb5 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 32 units, long for matching
xsb5h trn hb5 nb5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode switch, width follows the bit current
xsb5s trp sb5 nb5 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches the home switch

* bit 6
xa6n1 ha6 c6 xa6m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa6n2 xa6m sgnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa6p1 ha6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa6p2 ha6 sgnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xa6in sa6 ha6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xa6ip sa6 ha6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xua6 na6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 64 units, long for matching
xsa6h trp ha6 na6 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode switch, width follows the bit current
xsa6s trn sa6 na6 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the home switch
xb6n1 hb6 c6 xb6m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb6n2 xb6m sgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb6p1 hb6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb6p2 hb6 sgn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static nand, minimum
xb6in sb6 hb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xb6ip sb6 hb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static inverter, minimum
xub6 nb6 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 64 units, long for matching
xsb6h trn hb6 nb6 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode switch, width follows the bit current
xsb6s trp sb6 nb6 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches the home switch

* wire loads
cw_trp trp vss 5f
cw_trn trn vss 5f
.ends trim_dac
