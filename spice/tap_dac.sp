* Tap DAC

.subckt tap_dac outp outn d db sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss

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

* Build binary half cells
* Each bit is two equal halves, so an idle bit puts half its current on each output.
Nsrca_0 srca_0 vbp vdd vdd pmos_lvt l=20n nfin=1 $ 1 unit fin for bit 0
Nidlea_0 outp mag_0 srca_0 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nsela_0 selected magb_0 srca_0 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nsrcb_0 srcb_0 vbp vdd vdd pmos_lvt l=20n nfin=1 $ 1 unit fin for bit 0
Nidleb_0 outn mag_0 srcb_0 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nselb_0 selected magb_0 srcb_0 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nsrca_1 srca_1 vbp vdd vdd pmos_lvt l=20n nfin=2 $ 2 unit fins for bit 1
Nidlea_1 outp mag_1 srca_1 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nsela_1 selected magb_1 srca_1 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nsrcb_1 srcb_1 vbp vdd vdd pmos_lvt l=20n nfin=2 $ 2 unit fins for bit 1
Nidleb_1 outn mag_1 srcb_1 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nselb_1 selected magb_1 srcb_1 vdd pmos_lvt l=20n nfin=1 $ at most two units a fin, even drop over the bits
Nsrca_2 srca_2 vbp vdd vdd pmos_lvt l=20n nfin=4 $ 4 unit fins for bit 2
Nidlea_2 outp mag_2 srca_2 vdd pmos_lvt l=20n nfin=2 $ at most two units a fin, even drop over the bits
Nsela_2 selected magb_2 srca_2 vdd pmos_lvt l=20n nfin=2 $ at most two units a fin, even drop over the bits
Nsrcb_2 srcb_2 vbp vdd vdd pmos_lvt l=20n nfin=4 $ 4 unit fins for bit 2
Nidleb_2 outn mag_2 srcb_2 vdd pmos_lvt l=20n nfin=2 $ at most two units a fin, even drop over the bits
Nselb_2 selected magb_2 srcb_2 vdd pmos_lvt l=20n nfin=2 $ at most two units a fin, even drop over the bits
Nsrca_3 srca_3 vbp vdd vdd pmos_lvt l=20n nfin=8 $ 8 unit fins for bit 3
Nidlea_3 outp mag_3 srca_3 vdd pmos_lvt l=20n nfin=4 $ at most two units a fin, even drop over the bits
Nsela_3 selected magb_3 srca_3 vdd pmos_lvt l=20n nfin=4 $ at most two units a fin, even drop over the bits
Nsrcb_3 srcb_3 vbp vdd vdd pmos_lvt l=20n nfin=8 $ 8 unit fins for bit 3
Nidleb_3 outn mag_3 srcb_3 vdd pmos_lvt l=20n nfin=4 $ at most two units a fin, even drop over the bits
Nselb_3 selected magb_3 srcb_3 vdd pmos_lvt l=20n nfin=4 $ at most two units a fin, even drop over the bits
Nsrca_4 srca_4 vbp vdd vdd pmos_lvt l=20n nfin=16 $ 16 unit fins for bit 4
Nidlea_4 outp mag_4 srca_4 vdd pmos_lvt l=20n nfin=8 $ at most two units a fin, even drop over the bits
Nsela_4 selected magb_4 srca_4 vdd pmos_lvt l=20n nfin=8 $ at most two units a fin, even drop over the bits
Nsrcb_4 srcb_4 vbp vdd vdd pmos_lvt l=20n nfin=16 $ 16 unit fins for bit 4
Nidleb_4 outn mag_4 srcb_4 vdd pmos_lvt l=20n nfin=8 $ at most two units a fin, even drop over the bits
Nselb_4 selected magb_4 srcb_4 vdd pmos_lvt l=20n nfin=8 $ at most two units a fin, even drop over the bits

* Swap by sign
Nsignb_p signb sign vdd vdd pmos_lvt l=20n nfin=1 $ static code, minimum
Nsignb_n signb sign vss vss nmos_lvt l=20n nfin=1 $ static code, minimum
Nsign_0 steer_0 sign selected vdd pmos_lvt l=20n nfin=16 $ carries the full code
Nsign_1 steer_1 signb selected vdd pmos_lvt l=20n nfin=16 $ carries the full code

* Steer by decision
* The switches are p-channel so that they stay saturated while they carry current, which keeps their channel off the outputs.
Nd0_n outn db steer_0 vdd pmos_slvt l=20n nfin=10 $ full tap-one code in saturation at ss
Nd0_p outp d steer_0 vdd pmos_slvt l=20n nfin=10 $ matches its partner
Nd1_p outp db steer_1 vdd pmos_slvt l=20n nfin=10 $ sign 1 copy of the pair above
Nd1_n outn d steer_1 vdd pmos_slvt l=20n nfin=10 $ sign 1 copy of the pair above

* Load internal wires
Cw_magb_0 magb_0 0 {cwire*cscale}
Cw_magb_1 magb_1 0 {cwire*cscale}
Cw_magb_2 magb_2 0 {cwire*cscale}
Cw_magb_3 magb_3 0 {cwire*cscale}
Cw_magb_4 magb_4 0 {cwire*cscale}
Cw_srca_0 srca_0 0 {cwire*cscale}
Cw_srcb_0 srcb_0 0 {cwire*cscale}
Cw_srca_1 srca_1 0 {cwire*cscale}
Cw_srcb_1 srcb_1 0 {cwire*cscale}
Cw_srca_2 srca_2 0 {cwire*cscale}
Cw_srcb_2 srcb_2 0 {cwire*cscale}
Cw_srca_3 srca_3 0 {cwire*cscale}
Cw_srcb_3 srcb_3 0 {cwire*cscale}
Cw_srca_4 srca_4 0 {cwire*cscale}
Cw_srcb_4 srcb_4 0 {cwire*cscale}
Cw_selected selected 0 {cwire*cscale}
Cw_signb signb 0 {cwire*cscale}
Cw_steer_0 steer_0 0 {cwire*cscale}
Cw_steer_1 steer_1 0 {cwire*cscale}

.ends tap_dac
