* Master-slave flop
.subckt dff d clk q qb vdd vss

* local clocks
Nckb_p ckb clk vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives four transmission gates and ckt
Nckb_n ckb clk vss vss nmos_slvt l=20n nfin=2 $ matches Nckb_p
Nckt_p ckt ckb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives four transmission gates
Nckt_n ckt ckb vss vss nmos_slvt l=20n nfin=2 $ matches Nckt_p

* master, open while clk is low
Nmi_n d ckb m1 vss nmos_slvt l=20n nfin=2 $ 2 fins: writes m1 within the low phase
Nmi_p d ckt m1 vdd pmos_slvt l=20n nfin=2 $ matches Nmi_n
Nma_p m2 m1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives the slave gate
Nma_n m2 m1 vss vss nmos_slvt l=20n nfin=2 $ matches Nma_p
Nmk_p mk m2 vdd vdd pmos_slvt l=20n nfin=1 $ keeper, minimum
Nmk_n mk m2 vss vss nmos_slvt l=20n nfin=1 $ keeper, minimum
Nmf_n mk ckt m1 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nmf_p mk ckb m1 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum

* slave, open while clk is high
Nsi_n m2 ckt s1 vss nmos_slvt l=20n nfin=2 $ 2 fins: clock to q path
Nsi_p m2 ckb s1 vdd pmos_slvt l=20n nfin=2 $ matches Nsi_n
Nsk_p sk q vdd vdd pmos_slvt l=20n nfin=1 $ keeper, minimum
Nsk_n sk q vss vss nmos_slvt l=20n nfin=1 $ keeper, minimum
Nsf_n sk ckb s1 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nsf_p sk ckt s1 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum

* outputs
Nq_p q s1 vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: 2 fF tap switch gate plus qb driver
Nq_n q s1 vss vss nmos_slvt l=20n nfin=4 $ matches Nq_p
Nqb_p qb q vdd vdd pmos_slvt l=20n nfin=4 $ 4 fins: 2 fF tap switch gate
Nqb_n qb q vss vss nmos_slvt l=20n nfin=4 $ matches Nqb_p

* wire loads
Cw_ckb ckb 0 {cwire*cscale}
Cw_ckt ckt 0 {cwire*cscale}
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_mk mk 0 {cwire*cscale}
Cw_s1 s1 0 {cwire*cscale}
Cw_sk sk 0 {cwire*cscale}
.ends
