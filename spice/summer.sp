* Summer

.subckt summer dq vref outp outn vbp vbn vcm_ref vdd vss

* Tail halves and degeneration
Ntail_p src_p vbp vdd vdd pmos_lvt l=20n nfin=48 $ 133 uA at tt, under 150 uA at ff
Ntail_n src_n vbp vdd vdd pmos_lvt l=20n nfin=48 $ 133 uA at tt, under 150 uA at ff
Rdegen src_p src_n {300*rscale} $ linear range for the tap-one reach

* Input pair
Nin_dq outn dq src_p vdd pmos_slvt l=20n nfin=60 $ gm at 90 mV offset against output capacitance
Nin_ref outp vref src_n vdd pmos_slvt l=20n nfin=60 $ matches Nin_dq

* Loads
Rload_p outp vss {1700*rscale} $ gain against 11 ps at ss
Rload_n outn vss {1700*rscale} $ gain against 11 ps at ss

* Fixed sinks
Nbase_p outp vbn vss vss nmos_lvt l=20n nfin=64 $ bulk of tail and DAC current
Nbase_n outn vbn vss vss nmos_lvt l=20n nfin=64 $ bulk of tail and DAC current

* Common-mode sense
Rsense_p outp cm {50k*rscale} $ light load on the outputs
Rsense_n outn cm {50k*rscale} $ light load on the outputs

* Common-mode amplifier
Nloop_tail loop_src vbp vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA
Nloop_cm loop_mir cm loop_src vdd pmos_slvt l=20n nfin=4 $ headroom at 0.2 V input
Nloop_ref vctl vcm_ref loop_src vdd pmos_slvt l=20n nfin=4 $ matches Nloop_cm
Nloop_dio loop_mir loop_mir vss vss nmos_lvt l=20n nfin=2 $ mirror load
Nloop_out vctl loop_mir vss vss nmos_lvt l=20n nfin=2 $ mirror load

* Controlled sinks
Nsink_p outp vctl vss vss nmos_lvt l=20n nfin=32 $ covers the load spread over corners
Nsink_n outn vctl vss vss nmos_lvt l=20n nfin=32 $ covers the load spread over corners
Cloop vctl vss {2f*cscale} $ small, keeps the loop fast

* Wire loads
Cw_src_p src_p 0 {cwire*cscale}
Cw_src_n src_n 0 {cwire*cscale}
Cw_cm cm 0 {cwire*cscale}
Cw_loop_src loop_src 0 {cwire*cscale}
Cw_loop_mir loop_mir 0 {cwire*cscale}
Cw_vctl vctl 0 {cwire*cscale}

.ends summer
