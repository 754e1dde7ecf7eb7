* Clock divider by two
.subckt div2 clk clkb q qb vdd vss clock=0 state=0

* master, open while clk is low
Nmi_n dm clkb m1 vss nmos_slvt l=20n nfin=2 $ 2 fins: writes m1 within the low phase
Nmi_p dm clk m1 vdd pmos_slvt l=20n nfin=2 $ matches Nmi_n
Nma_p m2 m1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives the slave gate
Nma_n m2 m1 vss vss nmos_slvt l=20n nfin=2 $ matches Nma_p
Nmk_p mk m2 vdd vdd pmos_slvt l=20n nfin=1 $ keeper, minimum
Nmk_n mk m2 vss vss nmos_slvt l=20n nfin=1 $ keeper, minimum
Nmf_n mk clk m1 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nmf_p mk clkb m1 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum

* slave, open while clk is high
Nsi_n m2 clk s1 vss nmos_slvt l=20n nfin=2 $ 2 fins: clock to q path
Nsi_p m2 clkb s1 vdd pmos_slvt l=20n nfin=2 $ matches Nsi_n
Nsa_p s2 s1 vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: drives qb buffer and keeper
Nsa_n s2 s1 vss vss nmos_slvt l=20n nfin=2 $ matches Nsa_p
Nsk_p dm s2 vdd vdd pmos_slvt l=20n nfin=1 $ keeper and toggle feedback, minimum
Nsk_n dm s2 vss vss nmos_slvt l=20n nfin=1 $ keeper and toggle feedback, minimum
Nsf_n dm clkb s1 vss nmos_slvt l=20n nfin=1 $ keeper gate, minimum
Nsf_p dm clk s1 vdd pmos_slvt l=20n nfin=1 $ keeper gate, minimum

* outputs
Nq_p q s1 vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: six flop clock pins
Nq_n q s1 vss vss nmos_slvt l=20n nfin=6 $ matches Nq_p
Nqb_p qb s2 vdd vdd pmos_slvt l=20n nfin=6 $ 6 fins: six flop clock pins
Nqb_n qb s2 vss vss nmos_slvt l=20n nfin=6 $ matches Nqb_p

* wire loads
Cw_dm dm 0 {cwire*cscale}
Cw_m1 m1 0 {cwire*cscale}
Cw_m2 m2 0 {cwire*cscale}
Cw_mk mk 0 {cwire*cscale}
Cw_s1 s1 0 {cwire*cscale}
Cw_s2 s2 0 {cwire*cscale}

* start state
* clock is the level of clk at time zero and state the level of q. The master holds the next state
* while clk is low and the slave's level while it is high.
.param master={clock*state + (1-clock)*(1-state)}
.nodeset v(m1)={vdd*master} v(m2)={vdd*(1-master)} v(mk)={vdd*master}
.nodeset v(s1)={vdd*(1-state)} v(s2)={vdd*state} v(dm)={vdd*(1-state)}
.nodeset v(q)={vdd*state} v(qb)={vdd*(1-state)}
.ends
