* slice drawn with no wiring capacitance extracted
.subckt slice inp inn sump sumn vdd vss
X0 sumn inp sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.25
.ends slice
