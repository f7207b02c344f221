demux stand-in with ideal divider clocks, to which the test adds the first-stage inputs and the words
vdd vdd 0 1.8

* ck400 rises through 0.9 V at 0.8 ns + k x 2.5 ns and ck400b 1.25 ns later, ck200 at 1.55 ns + k x 5 ns
vck400 ck400 0 pulse(0 1.8 0.79n 20p 20p 1.23n 2.5n)
vck400b ck400b 0 pulse(1.8 0 0.79n 20p 20p 1.23n 2.5n)
vck200 ck200 0 pulse(0 1.8 1.54n 20p 20p 2.48n 5n)
