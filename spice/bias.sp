* Bias

.subckt bias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd vss

* Reference diode
Nref iref iref vdd vdd pmos_lvt l=20n nfin=4 $ 20 uA bench reference, 5 uA a fin

* n reference
* vbn is this diode itself, 1.25 uA a fin, so the summer floor sinks cost no line of their own.
Nref_copy vbn iref vdd vdd pmos_lvt l=20n nfin=1 $ 5 uA copy
Nref_n vbn vbn vss vss nmos_lvt l=20n nfin=4 $ 1.25 uA a fin sets the sink steps
Cdec_n vbn vss {1p*cscale} $ holds the summer floor sinks and every mirror against output swings

* Receiver and error lines at 5 uA a fin
Nrx_sink vbp_rx vbn vss vss nmos_lvt l=20n nfin=4 $ 5 uA
Nrx_dio vbp_rx vbp_rx vdd vdd pmos_lvt l=20n nfin=1 $ one fin at 5 uA
Nerr_sink vbp_err vbn vss vss nmos_lvt l=20n nfin=4 $ 5 uA
Nerr_dio vbp_err vbp_err vdd vdd pmos_lvt l=20n nfin=1 $ one fin at 5 uA
Cdec_err vbp_err vdd {1p*cscale} $ holds the error threshold against the error slicer's clock

* Summer tail line at 2.5 uA a fin
Nsum_sink vbp_sum vbn vss vss nmos_lvt l=20n nfin=2 $ 2.5 uA
Nsum_dio vbp_sum vbp_sum vdd vdd pmos_lvt l=20n nfin=1 $ one fin at 2.5 uA
Cdec_sum vbp_sum vdd {1p*cscale} $ against the kick of both tails on a DQ edge

* Tap-one line
Ntap1_sink vbp_tap1 vbn vss vss nmos_lvt l=20n nfin=5 $ 6.25 uA
Ntap1_dio vbp_tap1 vbp_tap1 vdd vdd pmos_lvt l=20n nfin=4 $ 1.56 uA a fin, a quarter of a tap-one LSB
Cdec_tap1 vbp_tap1 vdd {1p*cscale} $ against the kick of both tap-one DACs at a decision

* Taps two to four line
Ntap_sink vbp_tap vbn vss vss nmos_lvt l=20n nfin=5 $ 6.25 uA
Ntap_dio vbp_tap vbp_tap vdd vdd pmos_lvt l=20n nfin=3 $ 2.08 uA a fin, one LSB of taps two to four
Cdec_tap vbp_tap vdd {1p*cscale} $ against the kick of six DACs at a flop edge

* Trim line
Ntrim_sink vbp_trim vbn vss vss nmos_lvt l=20n nfin=3 $ 3.75 uA
Ntrim_dio vbp_trim vbp_trim vdd vdd pmos_lvt l=20n nfin=2 $ 1.88 uA a fin, one trim LSB
Cdec_trim vbp_trim vdd {0.5p*cscale} $ feeds only the trim DACs' local mirrors

* Common-mode reference
* The loop settles up to about 25 mV above vcm_ref with every DAC at full scale in one sign, so the reference sits 10 mV below 0.2 V.
Rcm_top vdd vcm_ref {1.72meg*rscale} $ 0.19 V from 0.7 V at 0.3 uA
Rcm_bot vcm_ref vss {640k*rscale} $ 0.19 V from 0.7 V at 0.3 uA
Ccm vcm_ref vss {50f*cscale} $ filters kickback from the loops

* Start state
* Guesses at the operating point, so that it converges in the direct Newton iteration.
.nodeset v(iref)={vdd-0.36} v(vbn)=0.265 v(vbp_rx)={vdd-0.37} v(vbp_err)={vdd-0.37} v(vbp_sum)={vdd-0.315}
.nodeset v(vbp_tap1)={vdd-0.29} v(vbp_tap)={vdd-0.305} v(vbp_trim)={vdd-0.3} v(vcm_ref)={0.27*vdd}
.ends bias
