* DQ deskew
.subckt dq_deskew in out code_0 code_1 code_2 code_3 code_4 code_5 vdd vss

* Bits 0 to 4, half the weight in each cell of the pair
Xcell0 in tap1 code_0 code_1 code_2 code_3 code_4 vdd vss delay_cell
Xcell1 tap1 tap2 code_0 code_1 code_2 code_3 code_4 vdd vss delay_cell
* Bit 5, one pair
Xcell2 tap2 tap3 code_5 vdd vss delay_cell_coarse
Xcell3 tap3 out code_5 vdd vss delay_cell_coarse

* Wire loads
Cw_tap1 tap1 0 {cwire*cscale}
Cw_tap2 tap2 0 {cwire*cscale}
Cw_tap3 tap3 0 {cwire*cscale}
.ends dq_deskew
