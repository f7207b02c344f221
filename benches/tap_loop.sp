tap-1 loop from the ck_o edge to the even summer output, on two slice cells
.include $ROOT/circuits/slice.spice
.include $ROOT/circuits/divider.spice

* The operating point leaves the clock buffer and the latches at metastable points. From some
* of them the trapezoidal rule stalled on 70 fs steps for tens of minutes at -40 C, so the run
* integrates with gear.
.option method=gear
.options klu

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
* Each half has its own source at the ctle output common mode behind resistors like the ctle
* loads. The odd input turns positive while ck_o is low, so the ck_o edge after 3.5 ns flips
* the odd decision.
.param vid=0.02
vcm cm 0 {vdd-0.3}
vodd_p src_op cm pwl(0 {-vid/2} 3.35n {-vid/2} 3.41n {vid/2})
vodd_n src_on cm pwl(0 {vid/2} 3.35n {vid/2} 3.41n {-vid/2})
xrop src_op inp_o vss sky130_fd_pr__res_high_po_5p73 l=2.5
xron src_on inn_o vss sky130_fd_pr__res_high_po_5p73 l=2.5
xrep cm inp_e vss sky130_fd_pr__res_high_po_5p73 l=2.5
xren cm inn_e vss sky130_fd_pr__res_high_po_5p73 l=2.5
cw_inp_o inp_o vss 20f
cw_inn_o inn_o vss 20f
cw_inp_e inp_e vss 20f
cw_inn_e inn_e vss 20f

* even half, full tap with sgn = 0, fed back from the odd data decision
xslice_e inp_e inn_e sep sen qdo qdob vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss ck_e sdep sden
+ ib_sum_e ib_tap_e ib_trim_de vdd vss slice
xtrim_ee vss vss vss vss vss vss vss vss ib_trim_ee tree_p tree_n vdd vss trim_dac
xslicer_ee sep sen tree_p tree_n ck_e seep seen vdd vss slicer
xlatch_de sden sdep qde qdeb vdd vss sr_latch
xlatch_ee seen seep qee qeeb vdd vss sr_latch

* odd half, tap at code 0, fed back from the even data decision
xslice_o inp_o inn_o sop son qde qdeb vss vss vss vss vss vss vss vss vss vss vss vss vss vss ck_o sdop sdon
+ ib_sum_o ib_tap_o ib_trim_do vdd vss slice
xtrim_eo vss vss vss vss vss vss vss vss ib_trim_eo treo_p treo_n vdd vss trim_dac
xslicer_eo sop son treo_p treo_n ck_o seop seon vdd vss slicer
xlatch_do sdon sdop qdo qdob vdd vss sr_latch
xlatch_eo seon seop qeo qeob vdd vss sr_latch

* odd retiming on ck_e
xretime_do qdo ck_e rdo rdob vdd vss dff
xretime_eo qeo ck_e reo reob vdd vss dff

* divider, the rest of the ck_o load
xdiv ck_o ck400 ck400b ck200 ck200b vdd vss divider

* wires as in the lane
cw_qdo qdo vss 15f
cw_qdob qdob vss 15f
cw_qde qde vss 15f
cw_qdeb qdeb vss 15f
cw_sep sep vss 6f
cw_sen sen vss 6f
cw_sop sop vss 6f
cw_son son vss 6f
cw_sdep sdep vss 3f
cw_sden sden vss 3f
cw_sdop sdop vss 3f
cw_sdon sdon vss 3f
cw_tree_p tree_p vss 5f
cw_tree_n tree_n vss 5f
cw_treo_p treo_p vss 5f
cw_treo_n treo_n vss 5f
cw_seep seep vss 3f
cw_seen seen vss 3f
cw_seop seop vss 3f
cw_seon seon vss 3f

.control
set num_threads=1

* odd slicer input to 20 mV
op
let gain = (v(son)-v(sop))/0.02
let vid_set = 0.02/gain
set vid_first = $&vid_set
alterparam vid = $&vid_set
reset

* Slicer kickback moves the mean input in the transient, so the input is scaled once more.
* This run stops once the mean is known.
tran 2p 3.8n
let sin = v(sop)-v(son)
meas tran sin_first avg sin from=3.55n to=3.75n
let vid_set = $vid_first*0.02/sin_first
alterparam vid = $&vid_set
reset
* the tap step is read 1.15 ns after the ck_o edge, which comes near 4.06 ns at ss and -40 C
tran 2p 5.4n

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

* clock edges around the loop
* ck_o is timed over the period that ends at the loop edge, because the next ck_o edge falls
* past the end of the run at ss
let t_from = t_ck - 1.5n
meas tran t_o1 when v(ck_o)=v(half) rise=1 td=$&t_from
meas tran t_o1_fall when v(ck_o)=v(half) fall=1 td=$&t_o1
meas tran t_e1 when v(ck_e)=v(half) rise=1 td=$&t_o1
meas tran t_e1_fall when v(ck_e)=v(half) fall=1 td=$&t_e1
meas tran t_e2 when v(ck_e)=v(half) rise=1 td=$&t_ck
let period = t_e2 - t_e1
let ck_window_ps = (t_e2 - t_ck)*1e12
let tap_slack_ps = ck_window_ps - tap_loop_ps
let duty_e_pct = 100*(t_e1_fall - t_e1)/period
let duty_o_pct = 100*(t_o1_fall - t_o1)/(t_ck - t_o1)
let skew_ps = (t_ck - t_e1 - period/2)*1e12

echo "slicer_in_mv = $&slicer_in"
echo "tap_step_mv = $&tap_step"
echo "tap_loop_ps = $&tap_loop_ps"
echo "ck_window_ps = $&ck_window_ps"
echo "tap_slack_ps = $&tap_slack_ps"
echo "duty_e_pct = $&duty_e_pct"
echo "duty_o_pct = $&duty_o_pct"
echo "skew_ps = $&skew_ps"
.endc
.end
