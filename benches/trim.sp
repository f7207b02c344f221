trim dac step and range referred to the summer input
.include $ROOT/circuits/slice.spice

.param code=0 vd=0
.func bit(n) {floor(abs(code)/2**n)-2*floor(abs(code)/2**(n+1))}

* supplies and clock
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n)
isum vdd ib_sum 20u
itap vdd ib_tap 20u
itrim vdd ib_trim 20u
itrim_e vdd ib_trim_e 20u

* summer input about the ctle output common mode
vcm cm 0 {vdd-0.3}
vinp inp cm {vd/2}
vinn cm inn {vd/2}

* tap held at code 0
vfbp fbp 0 {vdd}
vfbn fbn 0 0
vt t 0 0

* trim code under test, sign and magnitude
vc0 c0 0 {vdd*bit(0)}
vc1 c1 0 {vdd*bit(1)}
vc2 c2 0 {vdd*bit(2)}
vc3 c3 0 {vdd*bit(3)}
vc4 c4 0 {vdd*bit(4)}
vc5 c5 0 {vdd*bit(5)}
vc6 c6 0 {vdd*bit(6)}
vcs csgn 0 {code<0 ? vdd : 0}

xslice inp inn sump sumn fbp fbn t t t t t t c0 c1 c2 c3 c4 c5 c6 csgn clk outp outn
+ ib_sum ib_tap ib_trim vdd 0 slice
xlatch outn outp q qb vdd 0 sr_latch
cw_q q 0 15f
cw_qb qb 0 15f

* error slicer on the same summer, trim code 0
xtrim_e t t t t t t t t ib_trim_e trep tren vdd 0 trim_dac
xslicer_e sump sumn trep tren clk outep outen vdd 0 slicer
xlatch_e outen outep qe qeb vdd 0 sr_latch

.control
set num_threads=1
* Each code gets a binary search of the summer input over +-0.9 V, three clocks a try.
* The last decision is read from the sr latch before the fourth edge.
let codes = vector(9)
let codes[1] = 1
let codes[2] = -1
let codes[3] = 63
let codes[4] = 64
let codes[5] = -63
let codes[6] = -64
let codes[7] = 127
let codes[8] = -127
let th = codes * 0
let n = 0
while n < length(codes)
  let c = codes[n]
  alterparam code = $&c
  let lo = -0.9
  let hi = 0.9
  let k = 0
  while k < 14
    let mid = (lo + hi) / 2
    alterparam vd = $&mid
    reset
    tran 5p 3.7n
    meas tran qv find v(q) at=3.6n
    meas tran vs find v(vdd) at=3.6n
    if qv > vs / 2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let th[n] = (lo + hi) / 2
  let tn = th[n]
  echo threshold of code $&c is $&tn V
  let n = n + 1
end
* step_mv is the mean of the two steps either side of code 0, range_mv the smaller reach
* at code 127. The msb carries and the full-span mean are echoed for the record.
let step = 1000 * (th[2] - th[1]) / 2
let up = 1000 * (th[0] - th[7])
let down = 1000 * (th[8] - th[0])
let range = up
if down < up
  let range = down
end
let carry_pos = 1000 * (th[3] - th[4])
let carry_neg = 1000 * (th[6] - th[5])
let span = 1000 * (th[8] - th[7]) / 254
echo steps at the msb carries $&carry_pos and $&carry_neg mV, full-span mean $&span mV
echo "step_mv = $&step"
echo "range_mv = $&range"
.endc
.end
