* DQ deskew
.subckt dq_deskew in out code_0 code_1 code_2 code_3 code_4 code_5 vdd vss

* Four low bits, binary in one cell
Xcell0 in tap1 code_0 code_1 code_2 code_3 vss vdd vss delay_cell
* Bit 4, one whole cell
Xcell1 tap1 tap2 code_4 code_4 code_4 code_4 code_4 vdd vss delay_cell
* Bit 5, two cells
Xcell2 tap2 tap3 code_5 code_5 code_5 code_5 code_5 vdd vss delay_cell
Xcell3 tap3 out code_5 code_5 code_5 code_5 code_5 vdd vss delay_cell

* Wire loads
Cw_tap1 tap1 0 {cwire*cscale}
Cw_tap2 tap2 0 {cwire*cscale}
Cw_tap3 tap3 0 {cwire*cscale}
.ends dq_deskew
