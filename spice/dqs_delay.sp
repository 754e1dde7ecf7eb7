* DQS delay line
.subckt dqs_delay in out code_0 code_1 code_2 code_3 code_4 code_5 code_6 vdd vss start=0 code=0

* Start state of the cells, from the level of in and the code at time zero
.param fine={code-32*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)} bit6={floor(code/64)-2*floor(code/128)}

* Bits 0 to 4, half the weight in each cell of the pair
* Every cell inverts, so the two cells of a pair cancel each other's rise and fall difference.
Xcell0 in tap1 code_0 code_1 code_2 code_3 code_4 vdd vss delay_cell start={start} code={fine}
Xcell1 tap1 tap2 code_0 code_1 code_2 code_3 code_4 vdd vss delay_cell start={1-start} code={fine}
* Bit 5, one pair
Xcell2 tap2 tap3 code_5 vdd vss delay_cell_coarse start={start} code={bit5}
Xcell3 tap3 tap4 code_5 vdd vss delay_cell_coarse start={1-start} code={bit5}
* Bit 6, two pairs
Xcell4 tap4 tap5 code_6 vdd vss delay_cell_coarse start={start} code={bit6}
Xcell5 tap5 tap6 code_6 vdd vss delay_cell_coarse start={1-start} code={bit6}
Xcell6 tap6 tap7 code_6 vdd vss delay_cell_coarse start={start} code={bit6}
Xcell7 tap7 out code_6 vdd vss delay_cell_coarse start={1-start} code={bit6}

* Wire loads
Cw_tap1 tap1 0 {cwire*cscale}
Cw_tap2 tap2 0 {cwire*cscale}
Cw_tap3 tap3 0 {cwire*cscale}
Cw_tap4 tap4 0 {cwire*cscale}
Cw_tap5 tap5 0 {cwire*cscale}
Cw_tap6 tap6 0 {cwire*cscale}
Cw_tap7 tap7 0 {cwire*cscale}
.ends dqs_delay
