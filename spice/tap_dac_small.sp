* Small tap DAC

.subckt tap_dac_small outp outn d db sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss negative=0 magnitude=0

* Invert magnitude bits
Nmagb_0_p magb_0 mag_0 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_0_n magb_0 mag_0 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_1_p magb_1 mag_1 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_1_n magb_1 mag_1 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_2_p magb_2 mag_2 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_2_n magb_2 mag_2 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_3_p magb_3 mag_3 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_3_n magb_3 mag_3 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_4_p magb_4 mag_4 vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nmagb_4_n magb_4 mag_4 vss vss nmos_lvt l=20n nfin=1 $ static code, minimum

* Binary current bits
* An unused bit dumps its current to vss, so an idle DAC adds no current to the summer outputs.
Nsrc_0 src_0 vbp vdd vdd pmos_lvt l=20n nfin=1 $ 1 LSB unit of 1 fin on vbp_tap
Nsel_0 selected magb_0 src_0 vdd pmos_lvt l=20n nfin=1 $ lvt stays off when selected floats at code 0
Ndump_0 vss mag_0 src_0 vdd pmos_lvt l=20n nfin=1 $ matches Nsel_0
Nsrc_1 src_1 vbp vdd vdd pmos_lvt l=20n nfin=2 $ 2 LSB units of 1 fin on vbp_tap
Nsel_1 selected magb_1 src_1 vdd pmos_lvt l=20n nfin=1 $ lvt stays off when selected floats at code 0
Ndump_1 vss mag_1 src_1 vdd pmos_lvt l=20n nfin=1 $ matches Nsel_1
Nsrc_2 src_2 vbp vdd vdd pmos_lvt l=20n nfin=4 $ 4 LSB units of 1 fin on vbp_tap
Nsel_2 selected magb_2 src_2 vdd pmos_lvt l=20n nfin=2 $ lvt stays off when selected floats at code 0
Ndump_2 vss mag_2 src_2 vdd pmos_lvt l=20n nfin=2 $ matches Nsel_2
Nsrc_3 src_3 vbp vdd vdd pmos_lvt l=20n nfin=8 $ 8 LSB units of 1 fin on vbp_tap
Nsel_3 selected magb_3 src_3 vdd pmos_lvt l=20n nfin=4 $ lvt stays off when selected floats at code 0
Ndump_3 vss mag_3 src_3 vdd pmos_lvt l=20n nfin=4 $ matches Nsel_3
Nsrc_4 src_4 vbp vdd vdd pmos_lvt l=20n nfin=16 $ 16 LSB units of 1 fin on vbp_tap
Nsel_4 selected magb_4 src_4 vdd pmos_lvt l=20n nfin=8 $ lvt stays off when selected floats at code 0
Ndump_4 vss mag_4 src_4 vdd pmos_lvt l=20n nfin=8 $ matches Nsel_4

* Steer by sign
Nsignb_p signb sign vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nsignb_n signb sign vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nsign_0 steer_0 sign selected vdd pmos_slvt l=20n nfin=4 $ full code with little drop at ss
Nsign_1 steer_1 signb selected vdd pmos_slvt l=20n nfin=4 $ matches Nsign_0

* Steer by decision
* With sign = 0 and d = 1 the current goes to outn.
Nd0_n outn db steer_0 vdd pmos_lvt l=20n nfin=3 $ lvt stays off while steer floats at code 0
Nd0_p outp d steer_0 vdd pmos_lvt l=20n nfin=3 $ matches Nd0_n
Nd1_p outp db steer_1 vdd pmos_lvt l=20n nfin=3 $ sign 1 copy of the pair above
Nd1_n outn d steer_1 vdd pmos_lvt l=20n nfin=3 $ sign 1 copy of the pair above

* Load internal wires
Cw_magb_0 magb_0 0 {cwire*cscale}
Cw_magb_1 magb_1 0 {cwire*cscale}
Cw_magb_2 magb_2 0 {cwire*cscale}
Cw_magb_3 magb_3 0 {cwire*cscale}
Cw_magb_4 magb_4 0 {cwire*cscale}
Cw_src_0 src_0 0 {cwire*cscale}
Cw_src_1 src_1 0 {cwire*cscale}
Cw_src_2 src_2 0 {cwire*cscale}
Cw_src_3 src_3 0 {cwire*cscale}
Cw_src_4 src_4 0 {cwire*cscale}
Cw_signb signb 0 {cwire*cscale}
Cw_selected selected 0 {cwire*cscale}
Cw_steer_0 steer_0 0 {cwire*cscale}
Cw_steer_1 steer_1 0 {cwire*cscale}

* Start state
* negative and magnitude are the code's sign and magnitude at time zero. A selected source sits
* near 0.6 V and a dumped one lower.
.param on={magnitude>0 ? 1 : 0}
.param bit0={floor(magnitude/1)-2*floor(magnitude/2)} bit1={floor(magnitude/2)-2*floor(magnitude/4)}
.param bit2={floor(magnitude/4)-2*floor(magnitude/8)} bit3={floor(magnitude/8)-2*floor(magnitude/16)}
.param bit4={floor(magnitude/16)-2*floor(magnitude/32)}
.nodeset v(magb_0)={vdd*(1-bit0)} v(magb_1)={vdd*(1-bit1)} v(magb_2)={vdd*(1-bit2)} v(magb_3)={vdd*(1-bit3)}
.nodeset v(magb_4)={vdd*(1-bit4)} v(signb)={vdd*(1-negative)}
.nodeset v(selected)={0.19+0.36*on} v(steer_0)={0.19+0.26*on*(1-negative)} v(steer_1)={0.19+0.26*on*negative}
.nodeset v(src_0)={0.35+0.25*bit0} v(src_1)={0.35+0.25*bit1} v(src_2)={0.35+0.25*bit2}
.nodeset v(src_3)={0.35+0.25*bit3} v(src_4)={0.35+0.25*bit4}

.ends tap_dac_small
