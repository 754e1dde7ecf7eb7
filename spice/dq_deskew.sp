* DQ deskew
.subckt dq_deskew in out code_0 code_1 code_2 code_3 code_4 code_5 vdd vss start=0 code=0

* Start state of the cells, from the level of in and the code at time zero
.param fine={code-32*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* Bits 0 to 4, half the weight in each cell of the pair
Xcell0 in tap1 code_0 code_1 code_2 code_3 code_4 vdd vss delay_cell start={start} code={fine}
Xcell1 tap1 tap2 code_0 code_1 code_2 code_3 code_4 vdd vss delay_cell start={1-start} code={fine}
* Bit 5, one pair
Xcell2 tap2 tap3 code_5 vdd vss delay_cell_coarse start={start} code={bit5}
Xcell3 tap3 out code_5 vdd vss delay_cell_coarse start={1-start} code={bit5}

* Wire loads
Cw_tap1 tap1 0 {cwire*cscale}
Cw_tap2 tap2 0 {cwire*cscale}
Cw_tap3 tap3 0 {cwire*cscale}
.ends dq_deskew
