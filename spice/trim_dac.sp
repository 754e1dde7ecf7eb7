* Trim DAC

.subckt trim_dac outp outn sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 vbp vdd vss negative=0 magnitude=0

* Switch drive
* magb turns the select switch on and magd turns the dump switch off one inverter later, so a bit
* being selected never leaves its source without a path.
Nmagb_0_p magb_0 mag_0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_0_n magb_0 mag_0 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_0_p
Nmagd_0_p magd_0 magb_0 vdd vdd pmos_lvt l=20n nfin=1 $ matches Nmagb_0_p
Nmagd_0_n magd_0 magb_0 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_0_p
Nmagb_1_p magb_1 mag_1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_1_n magb_1 mag_1 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_1_p
Nmagd_1_p magd_1 magb_1 vdd vdd pmos_lvt l=20n nfin=1 $ matches Nmagb_1_p
Nmagd_1_n magd_1 magb_1 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_1_p
Nmagb_2_p magb_2 mag_2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_2_n magb_2 mag_2 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_2_p
Nmagd_2_p magd_2 magb_2 vdd vdd pmos_lvt l=20n nfin=1 $ matches Nmagb_2_p
Nmagd_2_n magd_2 magb_2 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_2_p
Nmagb_3_p magb_3 mag_3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_3_n magb_3 mag_3 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_3_p
Nmagd_3_p magd_3 magb_3 vdd vdd pmos_lvt l=20n nfin=1 $ matches Nmagb_3_p
Nmagd_3_n magd_3 magb_3 vss vss nmos_lvt l=20n nfin=1 $ matches Nmagb_3_p
Nmagb_4_p magb_4 mag_4 vdd vdd pmos_lvt l=20n nfin=2 $ drives the select switch gate in step with the dump
Nmagb_4_n magb_4 mag_4 vss vss nmos_lvt l=20n nfin=2 $ matches Nmagb_4_p
Nmagd_4_p magd_4 magb_4 vdd vdd pmos_lvt l=20n nfin=2 $ matches Nmagb_4_p
Nmagd_4_n magd_4 magb_4 vss vss nmos_lvt l=20n nfin=2 $ matches Nmagb_4_p
Nmagb_5_p magb_5 mag_5 vdd vdd pmos_lvt l=20n nfin=2 $ drives the select switch gate in step with the dump
Nmagb_5_n magb_5 mag_5 vss vss nmos_lvt l=20n nfin=2 $ matches Nmagb_5_p
Nmagd_5_p magd_5 magb_5 vdd vdd pmos_lvt l=20n nfin=2 $ matches Nmagb_5_p
Nmagd_5_n magd_5 magb_5 vss vss nmos_lvt l=20n nfin=2 $ matches Nmagb_5_p
Nmagb_6_p magb_6 mag_6 vdd vdd pmos_lvt l=20n nfin=4 $ drives the select switch gate in step with the dump
Nmagb_6_n magb_6 mag_6 vss vss nmos_lvt l=20n nfin=4 $ matches Nmagb_6_p
Nmagd_6_p magd_6 magb_6 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nmagb_6_p
Nmagd_6_n magd_6 magb_6 vss vss nmos_lvt l=20n nfin=4 $ matches Nmagb_6_p

* Local bias line
* The sources take their gates from a local diode of about 9 uA instead of vbp_trim, which both trim
* DACs share and which a 3.75 uA diode holds. A code change kicks the gate line through the sources'
* drain capacitance, and on vbp_trim that kick took about 300 ps to recover and reached the other DAC.
* The mirror devices are stacked in pairs, which keeps the LSB within 2 % of the vbp_trim copy at
* every corner, where single devices gave 2 to 10 % more.
Nbias_copy bias_c vbp vdd vdd pmos_lvt l=20n nfin=2 $ with Nbias_copy2, one trim LSB
Nbias_copy2 bias_n vbp bias_c vdd pmos_lvt l=20n nfin=2 $ stacked copy
Nbias_n bias_n bias_n bias_m vss nmos_lvt l=20n nfin=2 $ stacked diode
Nbias_n2 bias_m bias_n vss vss nmos_lvt l=20n nfin=2 $ stacked diode
Nbias_sink vbp_local bias_n bias_s vss nmos_lvt l=20n nfin=10 $ 1:5 mirror
Nbias_sink2 bias_s bias_n vss vss nmos_lvt l=20n nfin=10 $ 1:5 mirror
Nbias_dio vbp_local vbp_local vdd vdd pmos_lvt l=20n nfin=5 $ 1.88 uA a fin, as the vbp_trim diode
Cdec_local vbp_local vdd {0.5p*cscale} $ against the kick of the source drains at a code change or a DQ edge

* Binary current bits
* An unused bit dumps its current to vss, so an idle DAC adds no current to the summer outputs. The
* dump switches are a fifth to a third of the select switches, so that a dumped source sits near the
* level that it takes when selected and a code change moves the source drains little.
Nsrc_0 src_0 vbp_local vdd vdd pmos_lvt l=20n nfin=1 $ 1 LSB unit of 1 fin
Nsel_0 selected magb_0 src_0 vdd pmos_lvt l=20n nfin=1 $ lvt stays off when selected floats at code 0
Ndump_0 vss magd_0 src_0 vdd pmos_lvt l=20n nfin=1 $ minimum
Nsrc_1 src_1 vbp_local vdd vdd pmos_lvt l=20n nfin=2 $ 2 LSB units of 1 fin
Nsel_1 selected magb_1 src_1 vdd pmos_lvt l=20n nfin=1 $ lvt stays off when selected floats at code 0
Ndump_1 vss magd_1 src_1 vdd pmos_lvt l=20n nfin=1 $ minimum
Nsrc_2 src_2 vbp_local vdd vdd pmos_lvt l=20n nfin=4 $ 4 LSB units of 1 fin
Nsel_2 selected magb_2 src_2 vdd pmos_lvt l=20n nfin=2 $ lvt stays off when selected floats at code 0
Ndump_2 vss magd_2 src_2 vdd pmos_lvt l=20n nfin=1 $ minimum
Nsrc_3 src_3 vbp_local vdd vdd pmos_lvt l=20n nfin=8 $ 8 LSB units of 1 fin
Nsel_3 selected magb_3 src_3 vdd pmos_lvt l=20n nfin=4 $ lvt stays off when selected floats at code 0
Ndump_3 vss magd_3 src_3 vdd pmos_lvt l=20n nfin=1 $ minimum
Nsrc_4 src_4 vbp_local vdd vdd pmos_lvt l=20n nfin=16 $ 16 LSB units of 1 fin
Nsel_4 selected magb_4 src_4 vdd pmos_lvt l=20n nfin=8 $ lvt stays off when selected floats at code 0
Ndump_4 vss magd_4 src_4 vdd pmos_lvt l=20n nfin=3 $ about 12 uA a fin
Nsrc_5 src_5 vbp_local vdd vdd pmos_lvt l=20n nfin=32 $ 32 LSB units of 1 fin
Nsel_5 selected magb_5 src_5 vdd pmos_lvt l=20n nfin=16 $ lvt stays off when selected floats at code 0
Ndump_5 vss magd_5 src_5 vdd pmos_lvt l=20n nfin=5 $ about 12 uA a fin
Nsrc_6 src_6 vbp_local vdd vdd pmos_lvt l=20n nfin=64 $ 64 LSB units of 1 fin
Nsel_6 selected magb_6 src_6 vdd pmos_lvt l=20n nfin=32 $ lvt stays off when selected floats at code 0
Ndump_6 vss magd_6 src_6 vdd pmos_lvt l=20n nfin=10 $ about 12 uA a fin

* Steer by sign
* With sign = 0 the current goes to outp.
Nsignb_p signb sign vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nsignb_n signb sign vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nsign_p outp sign selected vdd pmos_lvt l=20n nfin=12 $ full scale at ss, lvt isolates selected at code 0
Nsign_n outn signb selected vdd pmos_lvt l=20n nfin=12 $ matches Nsign_p

* Load internal wires
Cw_magb_0 magb_0 0 {cwire*cscale}
Cw_magb_1 magb_1 0 {cwire*cscale}
Cw_magb_2 magb_2 0 {cwire*cscale}
Cw_magb_3 magb_3 0 {cwire*cscale}
Cw_magb_4 magb_4 0 {cwire*cscale}
Cw_magb_5 magb_5 0 {cwire*cscale}
Cw_magb_6 magb_6 0 {cwire*cscale}
Cw_magd_0 magd_0 0 {cwire*cscale}
Cw_magd_1 magd_1 0 {cwire*cscale}
Cw_magd_2 magd_2 0 {cwire*cscale}
Cw_magd_3 magd_3 0 {cwire*cscale}
Cw_magd_4 magd_4 0 {cwire*cscale}
Cw_magd_5 magd_5 0 {cwire*cscale}
Cw_magd_6 magd_6 0 {cwire*cscale}
Cw_src_0 src_0 0 {cwire*cscale}
Cw_src_1 src_1 0 {cwire*cscale}
Cw_src_2 src_2 0 {cwire*cscale}
Cw_src_3 src_3 0 {cwire*cscale}
Cw_src_4 src_4 0 {cwire*cscale}
Cw_src_5 src_5 0 {cwire*cscale}
Cw_src_6 src_6 0 {cwire*cscale}
Cw_signb signb 0 {cwire*cscale}
Cw_selected selected 0 {cwire*cscale}
Cw_bias_c bias_c 0 {cwire*cscale}
Cw_bias_n bias_n 0 {cwire*cscale}
Cw_bias_m bias_m 0 {cwire*cscale}
Cw_bias_s bias_s 0 {cwire*cscale}
Cw_vbp_local vbp_local 0 {cwire*cscale}

* Start state
* negative and magnitude are the code's sign and magnitude at time zero. A selected source sits
* near 0.57 V and a dumped one lower.
.param on={magnitude>0 ? 1 : 0}
.param bit0={floor(magnitude/1)-2*floor(magnitude/2)} bit1={floor(magnitude/2)-2*floor(magnitude/4)}
.param bit2={floor(magnitude/4)-2*floor(magnitude/8)} bit3={floor(magnitude/8)-2*floor(magnitude/16)}
.param bit4={floor(magnitude/16)-2*floor(magnitude/32)} bit5={floor(magnitude/32)-2*floor(magnitude/64)}
.param bit6={floor(magnitude/64)-2*floor(magnitude/128)}
.nodeset v(magb_0)={vdd*(1-bit0)} v(magb_1)={vdd*(1-bit1)} v(magb_2)={vdd*(1-bit2)} v(magb_3)={vdd*(1-bit3)}
.nodeset v(magb_4)={vdd*(1-bit4)} v(magb_5)={vdd*(1-bit5)} v(magb_6)={vdd*(1-bit6)}
.nodeset v(magd_0)={vdd*bit0} v(magd_1)={vdd*bit1} v(magd_2)={vdd*bit2} v(magd_3)={vdd*bit3}
.nodeset v(magd_4)={vdd*bit4} v(magd_5)={vdd*bit5} v(magd_6)={vdd*bit6}
.nodeset v(signb)={vdd*(1-negative)} v(selected)={0.2+0.34*on} v(src_0)={0.4+0.17*bit0}
.nodeset v(src_1)={0.4+0.17*bit1} v(src_2)={0.4+0.17*bit2} v(src_3)={0.4+0.17*bit3} v(src_4)={0.4+0.17*bit4}
.nodeset v(src_5)={0.4+0.17*bit5} v(src_6)={0.4+0.17*bit6}
.nodeset v(bias_c)={vdd-0.04} v(bias_m)=0.03 v(bias_n)=0.29 v(bias_s)=0.032 v(vbp_local)={vdd-0.3}

.ends trim_dac
