* Master-slave flop
.subckt dff d clk q qb vdd vss clock=0 data=0 state=0

* local clocks
Nckb_p ckb clk vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives six transmission gates and ckt
Nckb_n ckb clk vss vss nmos_slvt l=20n nfin=2 $ matches Nckb_p
Nckt_p ckt ckb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives six transmission gates
Nckt_n ckt ckb vss vss nmos_slvt l=20n nfin=2 $ matches Nckt_p

* master, open while clk is low
Nmi_n d ckb m1 vss nmos_slvt l=20n nfin=2 $ 2 fins: writes m1 within the low phase
Nmi_p d ckt m1 vdd pmos_slvt l=20n nfin=2 $ matches Nmi_n
Nma_p m2 m1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives the slave's s1 gate and m3
Nma_n m2 m1 vss vss nmos_slvt l=20n nfin=2 $ matches Nma_p
Nmb_p m3 m2 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives the slave's s2 gate like m2 drives s1
Nmb_n m3 m2 vss vss nmos_slvt l=20n nfin=2 $ matches Nmb_p
Nmk_p mk m2 vdd vdd pmos_slvt l=20n nfin=1 $ keeper, minimum
Nmk_n mk m2 vss vss nmos_slvt l=20n nfin=1 $ keeper, minimum
Nmf_n mk ckt m1 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nmf_p mk ckb m1 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum

* slave, open while clk is high
* Both halves are written on the same edge, so q and qb switch together and the tap DAC never
* sees both of its switches off.
Nsi_n m2 ckt s1 vss nmos_slvt l=20n nfin=2 $ 2 fins: clock to q path
Nsi_p m2 ckb s1 vdd pmos_slvt l=20n nfin=2 $ matches Nsi_n
Nsj_n m3 ckt s2 vss nmos_slvt l=20n nfin=2 $ matches Nsi_n, clock to qb path
Nsj_p m3 ckb s2 vdd pmos_slvt l=20n nfin=2 $ matches Nsi_n
Nka_p ka s2 vdd vdd pmos_slvt l=20n nfin=1 $ keeper of s1, minimum
Nka_n ka s2 vss vss nmos_slvt l=20n nfin=1 $ keeper of s1, minimum
Nkaf_n ka ckb s1 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nkaf_p ka ckt s1 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nkb_p kb s1 vdd vdd pmos_slvt l=20n nfin=1 $ keeper of s2, minimum
Nkb_n kb s1 vss vss nmos_slvt l=20n nfin=1 $ keeper of s2, minimum
Nkbf_n kb ckb s2 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nkbf_p kb ckt s2 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum

* outputs, one inverter each from the complementary slave nodes
Nq_p q s1 vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: tap switch gates, three flop inputs and wire
Nq_n q s1 vss vss nmos_slvt l=20n nfin=4 $ matches Nq_p
Nqb_p qb s2 vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: tap switch gates and wire
Nqb_n qb s2 vss vss nmos_slvt l=20n nfin=4 $ matches Nqb_p

* wire loads
Cw_ckb ckb 0 {cwire*cscale}
Cw_ckt ckt 0 {cwire*cscale}
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_m3 m3 0 {cwire*cscale}
Cw_mk mk 0 {cwire*cscale}
Cw_s1 s1 0 {cwire*cscale}
Cw_s2 s2 0 {cwire*cscale}
Cw_ka ka 0 {cwire*cscale}
Cw_kb kb 0 {cwire*cscale}

* start state
* clock and data are the levels of clk and d at time zero, and state the level of q. The master
* holds d while clk is low and the slave's level while it is high.
.param master={clock*state + (1-clock)*data}
.nodeset v(ckb)={vdd*(1-clock)} v(ckt)={vdd*clock}
.nodeset v(m1)={vdd*master} v(m2)={vdd*(1-master)} v(m3)={vdd*master} v(mk)={vdd*master}
.nodeset v(s1)={vdd*(1-state)} v(s2)={vdd*state} v(ka)={vdd*(1-state)} v(kb)={vdd*state}
.nodeset v(q)={vdd*state} v(qb)={vdd*(1-state)}
.ends
