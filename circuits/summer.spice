.subckt summer inp inn outp outn ib vdd vss

* loads
* 610 ohm at tt, pole above 6 GHz at ss with both slicers and the tap dac
xrlp vdd outp vss sky130_fd_pr__res_high_po_2p85 l=4.1
* matches xrlp
xrln vdd outn vss sky130_fd_pr__res_high_po_2p85 l=4.1

* input pair
* 0.4 mA at low overdrive keeps the sources near 0.5 V at ss, 5 um2 for a threshold mismatch
* near 2 mV, which reaches the slicers undivided
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matches xm1
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration
* 370 ohm sets the gain near 1.15 and keeps 250 mV linear
xrs sp sn vss sky130_fd_pr__res_high_po_5p73 l=5.2

* tails
* 20 uA reference at about 0.2 V overdrive
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 units give 0.4 mA a side
* mult follows m, so the kit draws the mismatch of all twenty units and not of one
xmtp sp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xmtp
xmtn sn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends summer
