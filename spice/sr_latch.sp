* SR latch
.subckt sr_latch s r q qb vdd vss state=0

* set side (qb = s nor q)
Nps qbs s vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins: stacked pull-up into 3 fF
Npq qb q qbs vdd pmos_slvt l=20n nfin=8 $ matches Nps
Nns qb s vss vss nmos_slvt l=20n nfin=6 $ 6 fins: first stage pulls qb low into 3 fF
Nnq qb q vss vss nmos_slvt l=20n nfin=3 $ 3 fins: only holds qb low

* reset side (q = r nor qb)
Npr qr r vdd vdd pmos_slvt l=20n nfin=8 $ matches Nps
Npqb q qb qr vdd pmos_slvt l=20n nfin=8 $ matches Npq
Nnr q r vss vss nmos_slvt l=20n nfin=6 $ matches Nns
Nnqb q qb vss vss nmos_slvt l=20n nfin=3 $ matches Nnq

* wire loads
Cw_qbs qbs 0 {cwire*cscale}
Cw_qr qr 0 {cwire*cscale}

* start state
* With s and r low the latch has a metastable operating point as well as its two states, so state
* gives the level of q at time zero.
.nodeset v(q)={vdd*state} v(qb)={vdd*(1-state)} v(qbs)={vdd} v(qr)={vdd}
.ends
