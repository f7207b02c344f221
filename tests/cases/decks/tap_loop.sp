tap loop stand-in, ideal clocks, an odd summer of known gain and a ramp at the even summer output
vhalf half 0 0.9
vcm cm 0 1.5

* clocks of 1.25 ns with 40 ps edges, ck_e through half at 0.5 ns, ck_o half a period and the skew later
vck_e ck_e 0 pulse(0 1.8 0.48n 40p 40p {duty_e*1.25n-40p} 1.25n)
vck_o ck_o 0 pulse(0 1.8 {1.105n+skew} 40p 40p {duty_o*1.25n-40p} 1.25n)

* odd input as in the bench, summer gain, and a kickback step once the input has flipped
.param vid=0.02
vodd_p src_op cm pwl(0 {-vid/2} 3.35n {-vid/2} 3.41n {vid/2})
vodd_n src_on cm pwl(0 {vid/2} 3.35n {vid/2} 3.41n {-vid/2})
vkick_p kick_p cm pwl(0 0 3.45n 0 3.5n {kick/2})
vkick_n kick_n cm pwl(0 0 3.45n 0 3.5n {-kick/2})
eodd_p sop kick_p src_op cm {gain}
eodd_n son kick_n src_on cm {gain}

* even summer output, a linear ramp that starts a delay after the third ck_o edge
.param tck={3.625n+skew}
vsep sep cm pwl(0 {v_start/2} {tck+delay} {v_start/2} {tck+delay+ramp} {v_end/2})
vsen sen cm pwl(0 {-v_start/2} {tck+delay} {-v_start/2} {tck+delay+ramp} {-v_end/2})
