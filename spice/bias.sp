* Bias

.subckt bias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd vss

* Reference diode
Nref iref iref vdd vdd pmos_lvt l=20n nfin=4 $ 20 uA bench reference, 5 uA a fin

* n reference
Nref_copy nref iref vdd vdd pmos_lvt l=20n nfin=1 $ 5 uA copy
Nref_n nref nref vss vss nmos_lvt l=20n nfin=4 $ 1.25 uA a fin sets the sink steps

* Receiver and error lines at 5 uA a fin
Nrx_sink vbp_rx nref vss vss nmos_lvt l=20n nfin=4 $ 5 uA
Nrx_dio vbp_rx vbp_rx vdd vdd pmos_lvt l=20n nfin=1 $ one fin at 5 uA
Nerr_sink vbp_err nref vss vss nmos_lvt l=20n nfin=4 $ 5 uA
Nerr_dio vbp_err vbp_err vdd vdd pmos_lvt l=20n nfin=1 $ one fin at 5 uA

* Summer tail line at 2.5 uA a fin
Nsum_sink vbp_sum nref vss vss nmos_lvt l=20n nfin=2 $ 2.5 uA
Nsum_dio vbp_sum vbp_sum vdd vdd pmos_lvt l=20n nfin=1 $ one fin at 2.5 uA

* Tap-one line
Ntap1_sink vbp_tap1 nref vss vss nmos_lvt l=20n nfin=5 $ 6.25 uA
Ntap1_dio vbp_tap1 vbp_tap1 vdd vdd pmos_lvt l=20n nfin=2 $ 3.1 uA a fin, half a tap-one LSB

* Taps two to four line
Ntap_sink vbp_tap nref vss vss nmos_lvt l=20n nfin=3 $ 3.75 uA
Ntap_dio vbp_tap vbp_tap vdd vdd pmos_lvt l=20n nfin=4 $ 0.94 uA a fin, half a tap LSB

* Trim line
Ntrim_sink vbp_trim nref vss vss nmos_lvt l=20n nfin=3 $ 3.75 uA
Ntrim_dio vbp_trim vbp_trim vdd vdd pmos_lvt l=20n nfin=4 $ 0.94 uA a fin, half a trim LSB

* Summer sink line
Nvbn_src vbn iref vdd vdd pmos_lvt l=20n nfin=1 $ 5 uA copy
Nvbn_dio vbn vbn vss vss nmos_lvt l=20n nfin=1 $ one fin at 5 uA

* Common-mode reference
Rcm_top vdd vcm_ref {1.6meg*rscale} $ 0.2 V from 0.7 V at 0.3 uA
Rcm_bot vcm_ref vss {640k*rscale} $ 0.2 V from 0.7 V at 0.3 uA
Ccm vcm_ref vss {50f*cscale} $ filters kickback from the loops

* Wire loads
Cw_nref nref 0 {cwire*cscale}

.ends bias
