.subckt slicer inp inn trp trn clk outp outn vdd vss

* clocked tail
* wide switch keeps the tail near ground so the 6 um pairs integrate fast
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main pair
* 1.5 um2 gate holds the pair near 4 mV of offset sigma at about 12 fF input load
xinp sn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xinp
xinn sp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* trim pair
* same as the main pair, so the threshold is -(trp-trn) when the common modes agree
xtrp sn trp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xtrp
xtrn sp trn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* regenerative latch
* Its threshold mismatch dominated the offset in mismatch runs. Twice the width at minimum
* length halves its variance and keeps the regeneration time, which a longer gate would not.
xnn ln lp sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xnn
xnp lp ln sp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half the nmos width, twice the old width for the same reason
xpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xpn
xpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge
* The drawn ln carries about 7.4 fF of wiring and must be restored within the 0.55 ns low
* phase at ss. At 1.4 um the drawn slicer kept its last decision as 13 to 17 mV of hysteresis.
xrn ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* matches xrn
xrp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* clears the last decision from sn, which carries about 7.4 fF of wiring in the drawn cell
xrsn sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xrsn
xrsp sp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* equalizers
* The precharge alone leaves ln and lp about 7 mV apart at ss, which shows up as
* hysteresis of the last decision. These shorts remove it.
xeq ln clk lp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small, the precharge does the charging
xeqs sn clk sp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
* small load on ln, trips near 0.85 V, above no loser dip
xb1nn bn ln vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* rising bn is the fast edge
xb1np bn ln vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* matches xb1nn
xb1pn bp lp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* matches xb1np
xb1pp bp lp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pulls a 12 um nand input low fast
xb2nn outn bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* precharge edge has half a period
xb2np outn bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* matches xb2nn
xb2pn outp bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xb2np
xb2pp outp bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends slicer
