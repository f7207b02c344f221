ctle boost at the four codes, fed by bias, loaded by both slices and the error slicers
.include $ROOT/circuits/slice.spice

vdd vdd 0 {vdd}

* one copy of the front end for each code, b1 b0 tied to rails
* slicer clocks held low for precharge, tap and trim codes 0
xbias0 vdd ib0 ibse0 ibso0 ibte0 ibto0 ibtde0 ibtee0 ibtdo0 ibteo0 vdd 0 bias
xctle0 inp0 inn0 outp0 outn0 0 0 0 ib0 vdd 0 ctle
xslice_e0 outp0 outn0 sep0 sen0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdep0 sden0
+ ibse0 ibte0 ibtde0 vdd 0 slice
xslice_o0 outp0 outn0 sop0 son0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdop0 sdon0
+ ibso0 ibto0 ibtdo0 vdd 0 slice
xtrim_ee0 0 0 0 0 0 0 0 0 ibtee0 tree_p0 tree_n0 vdd 0 trim_dac
xslicer_ee0 sep0 sen0 tree_p0 tree_n0 0 seep0 seen0 vdd 0 slicer
xtrim_eo0 0 0 0 0 0 0 0 0 ibteo0 treo_p0 treo_n0 vdd 0 trim_dac
xslicer_eo0 sop0 son0 treo_p0 treo_n0 0 seop0 seon0 vdd 0 slicer
cw_ctp0 outp0 0 20f
cw_ctn0 outn0 0 20f
cw_sep0 sep0 0 6f
cw_sen0 sen0 0 6f
cw_sop0 sop0 0 6f
cw_son0 son0 0 6f

xbias1 vdd ib1 ibse1 ibso1 ibte1 ibto1 ibtde1 ibtee1 ibtdo1 ibteo1 vdd 0 bias
xctle1 inp1 inn1 outp1 outn1 vdd 0 0 ib1 vdd 0 ctle
xslice_e1 outp1 outn1 sep1 sen1 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdep1 sden1
+ ibse1 ibte1 ibtde1 vdd 0 slice
xslice_o1 outp1 outn1 sop1 son1 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdop1 sdon1
+ ibso1 ibto1 ibtdo1 vdd 0 slice
xtrim_ee1 0 0 0 0 0 0 0 0 ibtee1 tree_p1 tree_n1 vdd 0 trim_dac
xslicer_ee1 sep1 sen1 tree_p1 tree_n1 0 seep1 seen1 vdd 0 slicer
xtrim_eo1 0 0 0 0 0 0 0 0 ibteo1 treo_p1 treo_n1 vdd 0 trim_dac
xslicer_eo1 sop1 son1 treo_p1 treo_n1 0 seop1 seon1 vdd 0 slicer
cw_ctp1 outp1 0 20f
cw_ctn1 outn1 0 20f
cw_sep1 sep1 0 6f
cw_sen1 sen1 0 6f
cw_sop1 sop1 0 6f
cw_son1 son1 0 6f

xbias2 vdd ib2 ibse2 ibso2 ibte2 ibto2 ibtde2 ibtee2 ibtdo2 ibteo2 vdd 0 bias
xctle2 inp2 inn2 outp2 outn2 0 vdd 0 ib2 vdd 0 ctle
xslice_e2 outp2 outn2 sep2 sen2 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdep2 sden2
+ ibse2 ibte2 ibtde2 vdd 0 slice
xslice_o2 outp2 outn2 sop2 son2 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdop2 sdon2
+ ibso2 ibto2 ibtdo2 vdd 0 slice
xtrim_ee2 0 0 0 0 0 0 0 0 ibtee2 tree_p2 tree_n2 vdd 0 trim_dac
xslicer_ee2 sep2 sen2 tree_p2 tree_n2 0 seep2 seen2 vdd 0 slicer
xtrim_eo2 0 0 0 0 0 0 0 0 ibteo2 treo_p2 treo_n2 vdd 0 trim_dac
xslicer_eo2 sop2 son2 treo_p2 treo_n2 0 seop2 seon2 vdd 0 slicer
cw_ctp2 outp2 0 20f
cw_ctn2 outn2 0 20f
cw_sep2 sep2 0 6f
cw_sen2 sen2 0 6f
cw_sop2 sop2 0 6f
cw_son2 son2 0 6f

xbias3 vdd ib3 ibse3 ibso3 ibte3 ibto3 ibtde3 ibtee3 ibtdo3 ibteo3 vdd 0 bias
xctle3 inp3 inn3 outp3 outn3 vdd vdd 0 ib3 vdd 0 ctle
xslice_e3 outp3 outn3 sep3 sen3 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdep3 sden3
+ ibse3 ibte3 ibtde3 vdd 0 slice
xslice_o3 outp3 outn3 sop3 son3 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdop3 sdon3
+ ibso3 ibto3 ibtdo3 vdd 0 slice
xtrim_ee3 0 0 0 0 0 0 0 0 ibtee3 tree_p3 tree_n3 vdd 0 trim_dac
xslicer_ee3 sep3 sen3 tree_p3 tree_n3 0 seep3 seen3 vdd 0 slicer
xtrim_eo3 0 0 0 0 0 0 0 0 ibteo3 treo_p3 treo_n3 vdd 0 trim_dac
xslicer_eo3 sop3 son3 treo_p3 treo_n3 0 seop3 seon3 vdd 0 slicer
cw_ctp3 outp3 0 20f
cw_ctn3 outn3 0 20f
cw_sep3 sep3 0 6f
cw_sen3 sen3 0 6f
cw_sop3 sop3 0 6f
cw_son3 son3 0 6f

* 100 ohm differential source, board coupling and pads
vsp0 srcp0 0 dc 0 ac 0.5
vsn0 srcn0 0 dc 0 ac 0.5 180
rsp0 srcp0 cbp0 50
rsn0 srcn0 cbn0 50
ccbp0 cbp0 inp0 100n
ccbn0 cbn0 inn0 100n
cpadp0 inp0 0 200f
cpadn0 inn0 0 200f

vsp1 srcp1 0 dc 0 ac 0.5
vsn1 srcn1 0 dc 0 ac 0.5 180
rsp1 srcp1 cbp1 50
rsn1 srcn1 cbn1 50
ccbp1 cbp1 inp1 100n
ccbn1 cbn1 inn1 100n
cpadp1 inp1 0 200f
cpadn1 inn1 0 200f

vsp2 srcp2 0 dc 0 ac 0.5
vsn2 srcn2 0 dc 0 ac 0.5 180
rsp2 srcp2 cbp2 50
rsn2 srcn2 cbn2 50
ccbp2 cbp2 inp2 100n
ccbn2 cbn2 inn2 100n
cpadp2 inp2 0 200f
cpadn2 inn2 0 200f

vsp3 srcp3 0 dc 0 ac 0.5
vsn3 srcn3 0 dc 0 ac 0.5 180
rsp3 srcp3 cbp3 50
rsn3 srcn3 cbn3 50
ccbp3 cbp3 inp3 100n
ccbn3 cbn3 inn3 100n
cpadp3 inp3 0 200f
cpadn3 inn3 0 200f

.control
set num_threads=1

* gain from the pads to the ctle output
ac lin 1 10e6 10e6
let gain_low0 = db((v(outp0)-v(outn0))/(v(inp0)-v(inn0)))
let gain_low1 = db((v(outp1)-v(outn1))/(v(inp1)-v(inn1)))
let gain_low2 = db((v(outp2)-v(outn2))/(v(inp2)-v(inn2)))
let gain_low3 = db((v(outp3)-v(outn3))/(v(inp3)-v(inn3)))

ac lin 1 800e6 800e6
let boost_db_code0 = db((v(outp0)-v(outn0))/(v(inp0)-v(inn0))) - ac1.gain_low0
let boost_db_code1 = db((v(outp1)-v(outn1))/(v(inp1)-v(inn1))) - ac1.gain_low1
let boost_db_code2 = db((v(outp2)-v(outn2))/(v(inp2)-v(inn2))) - ac1.gain_low2
let boost_db_code3 = db((v(outp3)-v(outn3))/(v(inp3)-v(inn3))) - ac1.gain_low3
let boost_db = boost_db_code3
let dc_gain_db_code0 = ac1.gain_low0
let dc_gain_db_code3 = ac1.gain_low3

echo "boost_db = $&boost_db"
echo "boost_db_code0 = $&boost_db_code0"
echo "boost_db_code1 = $&boost_db_code1"
echo "boost_db_code2 = $&boost_db_code2"
echo "boost_db_code3 = $&boost_db_code3"
echo "dc_gain_db_code0 = $&dc_gain_db_code0"
echo "dc_gain_db_code3 = $&dc_gain_db_code3"

* peak and upper -3 dB corner of the top code
ac dec 50 10e6 30e9
let curve3 = db((v(outp3)-v(outn3))/(v(inp3)-v(inn3)))
let peak_db_code3 = vecmax(curve3)
let index = 0
let top = 0
let edge = 0
while index < length(curve3)
  if curve3[index] >= peak_db_code3 - 1e-9
    let top = index
  end
  if curve3[index] >= peak_db_code3 - 3
    let edge = index
  end
  let index = index + 1
end
let peak_ghz_code3 = real(frequency[top]) / 1e9
let f3db_ghz_code3 = real(frequency[edge]) / 1e9

echo "peak_db_code3 = $&peak_db_code3"

* a peak or corner on the last point may lie beyond the sweep, so it is left out
let last = length(curve3) - 1
if top < last
  echo "peak_ghz_code3 = $&peak_ghz_code3"
end
if edge < last
  echo "f3db_ghz_code3 = $&f3db_ghz_code3"
else
  echo "no -3 dB corner within the sweep"
end
.endc
.end
