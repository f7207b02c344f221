tap-1 loop from the ck_o edge to the even summer output

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
xbias vdd ib_ctle ib_sum_e ib_sum_o ib_tap_e ib_tap_o ib_trim_de ib_trim_ee ib_trim_do ib_trim_eo vdd vss bias

* clock, 800 mvppd into 100 ohm with 60 ps edges, held at its mean for the operating point
vclock_p clock_p_src 0 pwl(0 0 0.47n 0 0.5n 0.4 1.095n 0.4 1.155n -0.4 1.72n -0.4 1.78n 0.4 2.345n 0.4) r=1.095n
vclock_n clock_n_src 0 pwl(0 0 0.47n 0 0.5n -0.4 1.095n -0.4 1.155n 0.4 1.72n 0.4 1.78n -0.4 2.345n -0.4) r=1.095n
rclock_p clock_p_src clock_p 50
rclock_n clock_n_src clock_n 50
cclock_p clock_p ckp 100n
cclock_n clock_n ckn 100n
xclk ckp ckn ck_e ck_o vdd vss clkbuf

* summer inputs
* the odd input turns positive while ck_o is low, so the ck_o edge after 3.5 ns flips the odd decision
.param vid=0.02
vcm cm 0 {vdd-0.3}
vodd_p inp_o cm pwl(0 {-vid/2} 3.35n {-vid/2} 3.41n {vid/2})
vodd_n inn_o cm pwl(0 {vid/2} 3.35n {vid/2} 3.41n {-vid/2})

* trim inputs at the summer output common mode
vtrim trim 0 {vdd-0.32}

* odd half, tap at code 0
xsum_o inp_o inn_o sop son ib_sum_o vdd vss summer
xtap_o vdd vss vss vss vss vss vss vss sop son ib_tap_o vdd vss tap_dac
xslicer_do sop son trim trim ck_o sdop sdon vdd vss slicer
xslicer_eo sop son trim trim ck_o seop seon vdd vss slicer
xlatch_do sdon sdop qdo qdob vdd vss sr_latch
xretime_do qdo ck_e rdo rdob vdd vss dff
cw_qdo qdo vss 15f
cw_qdob qdob vss 15f

* even half, full tap with sgn = 0
xsum_e cm cm sep sen ib_sum_e vdd vss summer
xtap_e qdo qdob vdd vdd vdd vdd vdd vss sep sen ib_tap_e vdd vss tap_dac
xslicer_de sep sen trim trim ck_e sdep sden vdd vss slicer
xslicer_ee sep sen trim trim ck_e seep seen vdd vss slicer

.control
set num_threads=1

* odd slicer input to 20 mV
op
let gain = (v(son)-v(sop))/0.02
let vid_set = 0.02/gain
set vid_first = $&vid_set
alterparam vid = $&vid_set
reset
tran 1p 5.2n

* slicer kickback moves the mean input in the transient, so the input is scaled once more
let sin = v(sop)-v(son)
meas tran sin_first avg sin from=3.55n to=3.75n
let vid_set = $vid_first*0.02/sin_first
alterparam vid = $&vid_set
reset
tran 1p 5.2n

* loop delay
meas tran t_ck when v(ck_o)=v(half) rise=1 td=3.5n
let sin = v(sop)-v(son)
meas tran sin_avg avg sin from=3.55n to=3.75n
let sum_e = v(sep)-v(sen)
meas tran v_start find sum_e at=$&t_ck
let t_end = t_ck + 1.15n
meas tran v_end find sum_e at=$&t_end
let v_90 = v_start + 0.9*(v_end - v_start)
meas tran t_90 when sum_e=$&v_90 fall=1 td=$&t_ck
let tap_loop_ps = (t_90 - t_ck)*1e12
let slicer_in = sin_avg*1000
let tap_step = (v_start - v_end)*1000
echo "slicer_in_mv = $&slicer_in"
echo "tap_step_mv = $&tap_step"
echo "tap_loop_ps = $&tap_loop_ps"
.endc
.end
