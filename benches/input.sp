differential return loss at the receiver pads
.include $ROOT/circuits/slice.spice

vdd vdd 0 {vdd}

* front end loaded as in the lane
* slicer clocks held low for precharge, tap and trim codes 0
xbias vdd ib ibse ibso ibte ibto ibtde ibtee ibtdo ibteo vdd 0 bias
xctle inp inn outp outn vdd vdd 0 ib vdd 0 ctle
xslice_e outp outn sep sen vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdep sden
+ ibse ibte ibtde vdd 0 slice
xslice_o outp outn sop son vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sdop sdon
+ ibso ibto ibtdo vdd 0 slice
xtrim_ee 0 0 0 0 0 0 0 0 ibtee tree_p tree_n vdd 0 trim_dac
xslicer_ee sep sen tree_p tree_n 0 seep seen vdd 0 slicer
xtrim_eo 0 0 0 0 0 0 0 0 ibteo treo_p treo_n vdd 0 trim_dac
xslicer_eo sop son treo_p treo_n 0 seop seon vdd 0 slicer
cw_ctp outp 0 20f
cw_ctn outn 0 20f
cw_sep sep 0 6f
cw_sen sen 0 6f
cw_sop sop 0 6f
cw_son son 0 6f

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
