.subckt lane rxp rxn ckp ckn en b0 b1 short
+ te0 te1 te2 te3 te4 tes to0 to1 to2 to3 to4 tos
+ cde0 cde1 cde2 cde3 cde4 cde5 cde6 cdes cee0 cee1 cee2 cee3 cee4 cee5 cee6 cees
+ cdo0 cdo1 cdo2 cdo3 cdo4 cdo5 cdo6 cdos ceo0 ceo1 ceo2 ceo3 ceo4 ceo5 ceo6 ceos
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck200 ck200b vdd vss

* bias and front end
xbias en ib_ctle ib_sum_e ib_sum_o ib_tap_e ib_tap_o ib_trim_de ib_trim_ee ib_trim_do ib_trim_eo vdd vss bias
xctle rxp rxn ctp ctn b0 b1 short ib_ctle vdd vss ctle
xclk ckp ckn ck_e ck_o vdd vss clkbuf

* even half, fed back from the odd data decision
xslice_e ctp ctn sep sen qdo qdob te0 te1 te2 te3 te4 tes cde0 cde1 cde2 cde3 cde4 cde5 cde6 cdes ck_e sdep sden
+ ib_sum_e ib_tap_e ib_trim_de vdd vss slice
xtrim_ee cee0 cee1 cee2 cee3 cee4 cee5 cee6 cees ib_trim_ee tree_p tree_n vdd vss trim_dac
xslicer_ee sep sen tree_p tree_n ck_e seep seen vdd vss slicer
xlatch_de sden sdep qde qdeb vdd vss sr_latch
xlatch_ee seen seep qee qeeb vdd vss sr_latch

* odd half, fed back from the even data decision
xslice_o ctp ctn sop son qde qdeb to0 to1 to2 to3 to4 tos cdo0 cdo1 cdo2 cdo3 cdo4 cdo5 cdo6 cdos ck_o sdop sdon
+ ib_sum_o ib_tap_o ib_trim_do vdd vss slice
xtrim_eo ceo0 ceo1 ceo2 ceo3 ceo4 ceo5 ceo6 ceos ib_trim_eo treo_p treo_n vdd vss trim_dac
xslicer_eo sop son treo_p treo_n ck_o seop seon vdd vss slicer
xlatch_do sdon sdop qdo qdob vdd vss sr_latch
xlatch_eo seon seop qeo qeob vdd vss sr_latch

* odd retiming on ck_e, outside the tap loop
xretime_do qdo ck_e rdo rdob vdd vss dff
xretime_eo qeo ck_e reo reob vdd vss dff

* word clock and demultiplexers
xdiv ck_o ck400 ck400b ck200 ck200b vdd vss divider
xdemux_de qde ck400 ck400b ck200 ck200b d0 d1 d2 d3 vdd vss demux4
xdemux_do rdo ck400 ck400b ck200 ck200b d4 d5 d6 d7 vdd vss demux4
xdemux_ee qee ck400 ck400b ck200 ck200b e0 e1 e2 e3 vdd vss demux4
xdemux_eo reo ck400 ck400b ck200 ck200b e4 e5 e6 e7 vdd vss demux4

* wires between the halves
cw_qdo qdo vss 15f
cw_qdob qdob vss 15f
cw_qde qde vss 15f
cw_qdeb qdeb vss 15f
cw_ctp ctp vss 20f
cw_ctn ctn vss 20f

* wires that leave slice, whose inside comes from its extraction
cw_sep sep vss 6f
cw_sen sen vss 6f
cw_sop sop vss 6f
cw_son son vss 6f
cw_sdep sdep vss 3f
cw_sden sden vss 3f
cw_sdop sdop vss 3f
cw_sdon sdon vss 3f

* error slicers and their trim dacs
* the trim dacs' sig and dump nodes carry only static currents, so they get no estimate
cw_tree_p tree_p vss 5f
cw_tree_n tree_n vss 5f
cw_treo_p treo_p vss 5f
cw_treo_n treo_n vss 5f
cw_seep seep vss 3f
cw_seen seen vss 3f
cw_seop seop vss 3f
cw_seon seon vss 3f
.ends lane
