.subckt lane rxp rxn vdd vss
xslice_e ctp ctn sep sen qdo qdob te0 te1 te2 te3 te4 tes cde0 cde1 cde2 cde3 cde4 cde5 cde6 cdes ck_e sdep sden
+ ib_sum_e ib_tap_e ib_trim_de vdd vss slice
xslice_o ctp ctn sop son qde qdeb to0 to1 to2 to3 to4 tos cdo0 cdo1 cdo2 cdo3 cdo4 cdo5 cdo6 cdos ck_o sdop sdon
+ ib_sum_o ib_tap_o ib_trim_do vdd vss slice_schematic
.ends lane
