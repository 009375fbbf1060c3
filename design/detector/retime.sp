* Control retiming on fck, cleared by pd

.subckt det_retime fck rst int1 intn stb sel2 sel3 sel4 pd rst_r int1_r intn_r stb_r sel2_r sel3_r sel4_r vdd vss
Xf1 rst fck pd rst_r vdd vss det_dffr
Xf2 int1 fck pd int1_r vdd vss det_dffr
Xf3 intn fck pd intn_r vdd vss det_dffr
Xf4 stb fck pd stb_r vdd vss det_dffr
Xf5 sel2 fck pd sel2_r vdd vss det_dffr
Xf6 sel3 fck pd sel3_r vdd vss det_dffr
Xf7 sel4 fck pd sel4_r vdd vss det_dffr
.ends det_retime
