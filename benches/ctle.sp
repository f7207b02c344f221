ctle boost at the four codes, fed by bias, loaded by both summers

vdd vdd 0 {vdd}

* one copy of the front end for each code, b1 b0 tied to rails
xbias0 vdd ib0 ibe0 ibo0 vdd vdd vdd vdd vdd vdd vdd 0 bias
xctle0 inp0 inn0 outp0 outn0 0 0 0 ib0 vdd 0 ctle
xsume0 outp0 outn0 sep0 sen0 ibe0 vdd 0 summer
xsumo0 outp0 outn0 sop0 son0 ibo0 vdd 0 summer

xbias1 vdd ib1 ibe1 ibo1 vdd vdd vdd vdd vdd vdd vdd 0 bias
xctle1 inp1 inn1 outp1 outn1 vdd 0 0 ib1 vdd 0 ctle
xsume1 outp1 outn1 sep1 sen1 ibe1 vdd 0 summer
xsumo1 outp1 outn1 sop1 son1 ibo1 vdd 0 summer

xbias2 vdd ib2 ibe2 ibo2 vdd vdd vdd vdd vdd vdd vdd 0 bias
xctle2 inp2 inn2 outp2 outn2 0 vdd 0 ib2 vdd 0 ctle
xsume2 outp2 outn2 sep2 sen2 ibe2 vdd 0 summer
xsumo2 outp2 outn2 sop2 son2 ibo2 vdd 0 summer

xbias3 vdd ib3 ibe3 ibo3 vdd vdd vdd vdd vdd vdd vdd 0 bias
xctle3 inp3 inn3 outp3 outn3 vdd vdd 0 ib3 vdd 0 ctle
xsume3 outp3 outn3 sep3 sen3 ibe3 vdd 0 summer
xsumo3 outp3 outn3 sop3 son3 ibo3 vdd 0 summer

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
echo "peak_ghz_code3 = $&peak_ghz_code3"
echo "f3db_ghz_code3 = $&f3db_ghz_code3"
.endc
.end
