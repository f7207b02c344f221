differential return loss at the receiver pads

vdd vdd 0 {vdd}

xbias vdd ib ibe ibo vdd vdd vdd vdd vdd vdd vdd 0 bias
xctle inp inn outp outn vdd vdd 0 ib vdd 0 ctle
xsume outp outn sep sen ibe vdd 0 summer
xsumo outp outn sop son ibo vdd 0 summer

* pad and esd
cpadp inp 0 200f
cpadn inn 0 200f

* floating 100 ohm differential port at the pads
vport srcp srcn dc 0 ac 1
rportp srcp inp 50
rportn srcn inn 50

.control
set num_threads=1
ac dec 100 10e6 800e6
let zin = (v(inp)-v(inn)) / (-i(vport))
let s11 = (zin - 100) / (zin + 100)
let loss = -db(s11)
let return_loss_db = vecmin(loss)
let zlow = real(zin[0])
echo "return_loss_db = $&return_loss_db"
echo "zin_low_ohm = $&zlow"
.endc
.end
