* StrongARM slicer
.subckt slicer inp inn clk outp outn vdd vss start=1 decision=0

* tail switch
Ntail tail clk vdd vdd pmos_slvt l=20n nfin=10 $ 10 fins: tail stays near vdd under both input devices

* input pair
Nin_n xp inn tail vdd pmos_slvt l=20n nfin=6 $ 6 fins: gm against kickback and input load
Nin_p xn inp tail vdd pmos_slvt l=20n nfin=6 $ matches Nin_n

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

* kickback cancellation
* The input pair pulls both inputs up as the tail rises. An inverter on the tail pulls them
* back down through the two capacitors at the same moment, at every corner, because it
* follows the tail rather than the clock.
Ninv_p rtail tail vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: falls within the tail's rise
Ninv_n rtail tail vss vss nmos_slvt l=20n nfin=3 $ matches Ninv_p
Ccancel_p inp rtail {0.12f*cscale} $ against the turn-on charge of Nin_p
Ccancel_n inn rtail {0.12f*cscale} $ matches Ccancel_p

* wire loads
Cw_tail tail 0 {cwire*cscale}
Cw_rtail rtail 0 {cwire*cscale}
Cw_xp xp 0 {cwire*cscale}
Cw_xn xn 0 {cwire*cscale}

* start state
* start is the level of clk at time zero, and decision the output that a low clk has evaluated.
.nodeset v(outp)={vdd*(1-start)*decision} v(outn)={vdd*(1-start)*(1-decision)}
.nodeset v(xp)={vdd*(1-start)} v(xn)={vdd*(1-start)} v(rtail)={vdd*start} v(tail)={0.2*start+vdd*(1-start)}
.ends
