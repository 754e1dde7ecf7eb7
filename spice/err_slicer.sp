* Error slicer
.subckt err_slicer inp inn clk sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 outp outn vbp vdd vss start=1 decision=0 negative=0 magnitude=0

* tail switch
Ntail tail clk vdd vdd pmos_slvt l=20n nfin=12 $ 12 fins: tail stays near vdd under both input devices

* input pair
Nin_n xp inn tail vdd pmos_slvt l=20n nfin=4 $ 4 fins: sets mV per threshold step
Nin_p xn inp tail vdd pmos_slvt l=20n nfin=4 $ matches Nin_n

* regeneration
Nlp_p outp outn xp vdd pmos_slvt l=20n nfin=4 $ 4 fins: passes integration current to the outputs
Nlp_n outn outp xn vdd pmos_slvt l=20n nfin=4 $ matches Nlp_p
Nln_p outp outn vss vss nmos_slvt l=20n nfin=4 $ 4 fins: regeneration against latch input load
Nln_n outn outp vss vss nmos_slvt l=20n nfin=4 $ matches Nln_p

* reset low while clk is high
Nrx_p xp clk vss vss nmos_slvt l=20n nfin=2 $ 2 fins: clears xp within the half period
Nrx_n xn clk vss vss nmos_slvt l=20n nfin=2 $ matches Nrx_p
Nro_p outp clk vss vss nmos_slvt l=20n nfin=2 $ 2 fins: clears outp and the latch input
Nro_n outn clk vss vss nmos_slvt l=20n nfin=2 $ matches Nro_p

* inverted codes
Nsg_p signb sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nsg_n signb sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm0_p magb_0 mag_0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm0_n magb_0 mag_0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm1_p magb_1 mag_1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm1_n magb_1 mag_1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm2_p magb_2 mag_2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm2_n magb_2 mag_2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm3_p magb_3 mag_3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm3_n magb_3 mag_3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm4_p magb_4 mag_4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm4_n magb_4 mag_4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm5_p magb_5 mag_5 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm5_n magb_5 mag_5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nm6_p magb_6 mag_6 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nm6_n magb_6 mag_6 vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Threshold sources. 3 fins in series on vbp make one unit of about 1.5 uA,
* and bit k is the same stack with 2^k fins, so the weights are exact.
Ns0_a s0_a vbp vdd vdd pmos_lvt l=20n nfin=1 $ bit 0: one unit
Ns0_b s0_b vbp s0_a vdd pmos_lvt l=20n nfin=1 $ bit 0 stack
Ns0_c s0_c vbp s0_b vdd pmos_lvt l=20n nfin=1 $ bit 0 stack
Ns1_a s1_a vbp vdd vdd pmos_lvt l=20n nfin=2 $ bit 1: 2 units
Ns1_b s1_b vbp s1_a vdd pmos_lvt l=20n nfin=2 $ bit 1 stack
Ns1_c s1_c vbp s1_b vdd pmos_lvt l=20n nfin=2 $ bit 1 stack
Ns2_a s2_a vbp vdd vdd pmos_lvt l=20n nfin=4 $ bit 2: 4 units
Ns2_b s2_b vbp s2_a vdd pmos_lvt l=20n nfin=4 $ bit 2 stack
Ns2_c s2_c vbp s2_b vdd pmos_lvt l=20n nfin=4 $ bit 2 stack
Ns3_a s3_a vbp vdd vdd pmos_lvt l=20n nfin=8 $ bit 3: 8 units
Ns3_b s3_b vbp s3_a vdd pmos_lvt l=20n nfin=8 $ bit 3 stack
Ns3_c s3_c vbp s3_b vdd pmos_lvt l=20n nfin=8 $ bit 3 stack
Ns4_a s4_a vbp vdd vdd pmos_lvt l=20n nfin=16 $ bit 4: 16 units
Ns4_b s4_b vbp s4_a vdd pmos_lvt l=20n nfin=16 $ bit 4 stack
Ns4_c s4_c vbp s4_b vdd pmos_lvt l=20n nfin=16 $ bit 4 stack
Ns5_a s5_a vbp vdd vdd pmos_lvt l=20n nfin=32 $ bit 5: 32 units
Ns5_b s5_b vbp s5_a vdd pmos_lvt l=20n nfin=32 $ bit 5 stack
Ns5_c s5_c vbp s5_b vdd pmos_lvt l=20n nfin=32 $ bit 5 stack
Ns6_a s6_a vbp vdd vdd pmos_lvt l=20n nfin=64 $ bit 6: 64 units
Ns6_b s6_b vbp s6_a vdd pmos_lvt l=20n nfin=64 $ bit 6 stack
Ns6_c s6_c vbp s6_b vdd pmos_lvt l=20n nfin=64 $ bit 6 stack

* Sign steering ahead of the code switches, so at code 0 both pools see the same
* off switches whatever the sign. Every switch is scaled with its bit to keep the
* weights exact. Sign 0 raises the threshold.
Nsn0 un0 sign s0_c vdd pmos_lvt l=20n nfin=1 $ bit 0, one unit
Nsp0 up0 signb s0_c vdd pmos_lvt l=20n nfin=1 $ matches Nsn0
Ncn0 pool_n magb_0 un0 vdd pmos_lvt l=20n nfin=1 $ matches Nsn0
Ncp0 pool_p magb_0 up0 vdd pmos_lvt l=20n nfin=1 $ matches Nsn0
Nsn1 un1 sign s1_c vdd pmos_lvt l=20n nfin=2 $ bit 1, 2 units
Nsp1 up1 signb s1_c vdd pmos_lvt l=20n nfin=2 $ matches Nsn1
Ncn1 pool_n magb_1 un1 vdd pmos_lvt l=20n nfin=2 $ matches Nsn1
Ncp1 pool_p magb_1 up1 vdd pmos_lvt l=20n nfin=2 $ matches Nsn1
Nsn2 un2 sign s2_c vdd pmos_lvt l=20n nfin=4 $ bit 2, 4 units
Nsp2 up2 signb s2_c vdd pmos_lvt l=20n nfin=4 $ matches Nsn2
Ncn2 pool_n magb_2 un2 vdd pmos_lvt l=20n nfin=4 $ matches Nsn2
Ncp2 pool_p magb_2 up2 vdd pmos_lvt l=20n nfin=4 $ matches Nsn2
Nsn3 un3 sign s3_c vdd pmos_lvt l=20n nfin=8 $ bit 3, 8 units
Nsp3 up3 signb s3_c vdd pmos_lvt l=20n nfin=8 $ matches Nsn3
Ncn3 pool_n magb_3 un3 vdd pmos_lvt l=20n nfin=8 $ matches Nsn3
Ncp3 pool_p magb_3 up3 vdd pmos_lvt l=20n nfin=8 $ matches Nsn3
Nsn4 un4 sign s4_c vdd pmos_lvt l=20n nfin=16 $ bit 4, 16 units
Nsp4 up4 signb s4_c vdd pmos_lvt l=20n nfin=16 $ matches Nsn4
Ncn4 pool_n magb_4 un4 vdd pmos_lvt l=20n nfin=16 $ matches Nsn4
Ncp4 pool_p magb_4 up4 vdd pmos_lvt l=20n nfin=16 $ matches Nsn4
Nsn5 un5 sign s5_c vdd pmos_lvt l=20n nfin=32 $ bit 5, 32 units
Nsp5 up5 signb s5_c vdd pmos_lvt l=20n nfin=32 $ matches Nsn5
Ncn5 pool_n magb_5 un5 vdd pmos_lvt l=20n nfin=32 $ matches Nsn5
Ncp5 pool_p magb_5 up5 vdd pmos_lvt l=20n nfin=32 $ matches Nsn5
Nsn6 un6 sign s6_c vdd pmos_lvt l=20n nfin=64 $ bit 6, 64 units
Nsp6 up6 signb s6_c vdd pmos_lvt l=20n nfin=64 $ matches Nsn6
Ncn6 pool_n magb_6 un6 vdd pmos_lvt l=20n nfin=64 $ matches Nsn6
Ncp6 pool_p magb_6 up6 vdd pmos_lvt l=20n nfin=64 $ matches Nsn6

* Steer both pools to ground while clk is high. A pool then sits near its evaluation
* voltage and dumps little charge when the evaluation starts.
Nck_p ckb clk vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: turns the dump switches off within 5 ps
Nck_n ckb clk vss vss nmos_slvt l=20n nfin=2 $ matches Nck_p
Ndump_n pool_n ckb vss vdd pmos_lvt l=20n nfin=4 $ 4 fins: full scale during reset
Ndump_p pool_p ckb vss vdd pmos_lvt l=20n nfin=4 $ matches Ndump_n
Neval_n xn clk pool_n vdd pmos_slvt l=20n nfin=4 $ 4 fins: full scale, isolates pool_n from xn
Neval_p xp clk pool_p vdd pmos_slvt l=20n nfin=4 $ matches Neval_n

* kickback cancellation, as in the slicer
Ninv_p rtail tail vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: falls within the tail's rise
Ninv_n rtail tail vss vss nmos_slvt l=20n nfin=3 $ matches Ninv_p
Ccancel_p inp rtail {0.12f*cscale} $ against the turn-on charge of Nin_p
Ccancel_n inn rtail {0.12f*cscale} $ matches Ccancel_p

* wire loads
Cw_tail tail 0 {cwire*cscale}
Cw_rtail rtail 0 {cwire*cscale}
Cw_xp xp 0 {cwire*cscale}
Cw_xn xn 0 {cwire*cscale}
Cw_signb signb 0 {cwire*cscale}
Cw_ckb ckb 0 {cwire*cscale}
Cw_pool_n pool_n 0 {cwire*cscale}
Cw_pool_p pool_p 0 {cwire*cscale}
Cw_magb_0 magb_0 0 {cwire*cscale}
Cw_magb_1 magb_1 0 {cwire*cscale}
Cw_magb_2 magb_2 0 {cwire*cscale}
Cw_magb_3 magb_3 0 {cwire*cscale}
Cw_magb_4 magb_4 0 {cwire*cscale}
Cw_magb_5 magb_5 0 {cwire*cscale}
Cw_magb_6 magb_6 0 {cwire*cscale}
Cw_un0 un0 0 {cwire*cscale}
Cw_un1 un1 0 {cwire*cscale}
Cw_un2 un2 0 {cwire*cscale}
Cw_un3 un3 0 {cwire*cscale}
Cw_un4 un4 0 {cwire*cscale}
Cw_un5 un5 0 {cwire*cscale}
Cw_un6 un6 0 {cwire*cscale}
Cw_up0 up0 0 {cwire*cscale}
Cw_up1 up1 0 {cwire*cscale}
Cw_up2 up2 0 {cwire*cscale}
Cw_up3 up3 0 {cwire*cscale}
Cw_up4 up4 0 {cwire*cscale}
Cw_up5 up5 0 {cwire*cscale}
Cw_up6 up6 0 {cwire*cscale}
Cw_s0_a s0_a 0 {cwire*cscale}
Cw_s0_b s0_b 0 {cwire*cscale}
Cw_s0_c s0_c 0 {cwire*cscale}
Cw_s1_a s1_a 0 {cwire*cscale}
Cw_s1_b s1_b 0 {cwire*cscale}
Cw_s1_c s1_c 0 {cwire*cscale}
Cw_s2_a s2_a 0 {cwire*cscale}
Cw_s2_b s2_b 0 {cwire*cscale}
Cw_s2_c s2_c 0 {cwire*cscale}
Cw_s3_a s3_a 0 {cwire*cscale}
Cw_s3_b s3_b 0 {cwire*cscale}
Cw_s3_c s3_c 0 {cwire*cscale}
Cw_s4_a s4_a 0 {cwire*cscale}
Cw_s4_b s4_b 0 {cwire*cscale}
Cw_s4_c s4_c 0 {cwire*cscale}
Cw_s5_a s5_a 0 {cwire*cscale}
Cw_s5_b s5_b 0 {cwire*cscale}
Cw_s5_c s5_c 0 {cwire*cscale}
Cw_s6_a s6_a 0 {cwire*cscale}
Cw_s6_b s6_b 0 {cwire*cscale}
Cw_s6_c s6_c 0 {cwire*cscale}


* start state
* start is the level of clk at time zero, decision the output that a low clk has evaluated, and
* negative and magnitude the threshold code. In reset the dump switches hold an idle pool near 0.1 V, but not
* the pool that the threshold current flows into.
.param on={magnitude>0 ? 1 : 0}
.param bit0={floor(magnitude/1)-2*floor(magnitude/2)} bit1={floor(magnitude/2)-2*floor(magnitude/4)}
.param bit2={floor(magnitude/4)-2*floor(magnitude/8)} bit3={floor(magnitude/8)-2*floor(magnitude/16)}
.param bit4={floor(magnitude/16)-2*floor(magnitude/32)} bit5={floor(magnitude/32)-2*floor(magnitude/64)}
.param bit6={floor(magnitude/64)-2*floor(magnitude/128)}
.nodeset v(outp)={vdd*(1-start)*decision} v(outn)={vdd*(1-start)*(1-decision)}
.nodeset v(xp)={vdd*(1-start)} v(xn)={vdd*(1-start)} v(rtail)={vdd*start}
.nodeset v(tail)={0.2*start+vdd*(1-start)}
.nodeset v(ckb)={vdd*(1-start)} v(signb)={vdd*(1-negative)} v(magb_0)={vdd*(1-bit0)} v(magb_1)={vdd*(1-bit1)}
.nodeset v(magb_2)={vdd*(1-bit2)} v(magb_3)={vdd*(1-bit3)} v(magb_4)={vdd*(1-bit4)} v(magb_5)={vdd*(1-bit5)}
.nodeset v(magb_6)={vdd*(1-bit6)}
.nodeset v(pool_n)={vdd*(1-start)+start*(0.1+0.5*on*(1-negative))}
.nodeset v(pool_p)={vdd*(1-start)+start*(0.1+0.5*on*negative)}
.nodeset v(s0_a)={vdd-0.02*bit0} v(s0_b)={vdd-0.04*bit0} v(s0_c)={vdd-0.07*bit0}
.nodeset v(s1_a)={vdd-0.02*bit1} v(s1_b)={vdd-0.04*bit1} v(s1_c)={vdd-0.07*bit1}
.nodeset v(s2_a)={vdd-0.02*bit2} v(s2_b)={vdd-0.04*bit2} v(s2_c)={vdd-0.07*bit2}
.nodeset v(s3_a)={vdd-0.02*bit3} v(s3_b)={vdd-0.04*bit3} v(s3_c)={vdd-0.07*bit3}
.nodeset v(s4_a)={vdd-0.02*bit4} v(s4_b)={vdd-0.04*bit4} v(s4_c)={vdd-0.07*bit4}
.nodeset v(s5_a)={vdd-0.02*bit5} v(s5_b)={vdd-0.04*bit5} v(s5_c)={vdd-0.07*bit5}
.nodeset v(s6_a)={vdd-0.02*bit6} v(s6_b)={vdd-0.04*bit6} v(s6_c)={vdd-0.07*bit6}
.nodeset v(un0)={vdd-bit0*(0.07+(vdd-0.17)*negative)} v(un1)={vdd-bit1*(0.07+(vdd-0.17)*negative)}
.nodeset v(un2)={vdd-bit2*(0.07+(vdd-0.17)*negative)} v(un3)={vdd-bit3*(0.07+(vdd-0.17)*negative)}
.nodeset v(un4)={vdd-bit4*(0.07+(vdd-0.17)*negative)} v(un5)={vdd-bit5*(0.07+(vdd-0.17)*negative)}
.nodeset v(un6)={vdd-bit6*(0.07+(vdd-0.17)*negative)}
.nodeset v(up0)={vdd-0.03-bit0*(vdd-0.13-(vdd-0.2)*negative)}
.nodeset v(up1)={vdd-0.03-bit1*(vdd-0.13-(vdd-0.2)*negative)}
.nodeset v(up2)={vdd-0.03-bit2*(vdd-0.13-(vdd-0.2)*negative)}
.nodeset v(up3)={vdd-0.03-bit3*(vdd-0.13-(vdd-0.2)*negative)}
.nodeset v(up4)={vdd-0.03-bit4*(vdd-0.13-(vdd-0.2)*negative)}
.nodeset v(up5)={vdd-0.03-bit5*(vdd-0.13-(vdd-0.2)*negative)}
.nodeset v(up6)={vdd-0.03-bit6*(vdd-0.13-(vdd-0.2)*negative)}
.ends
