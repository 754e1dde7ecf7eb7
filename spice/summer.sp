* Summer

.subckt summer dq vref outp outn vbp vbn vcm_ref vdd vss

* Tail
Ntail src vbp vdd vdd pmos_lvt l=20n nfin=98 $ about 270 uA at tt, under 300 uA at ff

* Input pair
* No degeneration: at DQ = Vref - 90 mV the DQ device sits at the edge of triode, and a source resistor would push it further in.
Nin_dq outn dq src vdd pmos_slvt l=20n nfin=48 $ gm at +-90 mV against drain capacitance
Nin_ref outp vref src vdd pmos_slvt l=20n nfin=48 $ matches Nin_dq

* Loads
Rload_p outp vss {3.9k*rscale} $ gain against 11 ps at ss, with the slicers' kick cancellation
Rload_n outn vss {3.9k*rscale} $ gain against 11 ps at ss, with the slicers' kick cancellation

* Floor sinks
Nbase_p outp vbn vss vss nmos_lvt l=20n nfin=4 $ 5 uA, keeps the loop off its bottom rail
Nbase_n outn vbn vss vss nmos_lvt l=20n nfin=4 $ 5 uA, keeps the loop off its bottom rail

* Common-mode sense
Rsense_p outp cm {100k*rscale} $ light load on the outputs
Rsense_n outn cm {100k*rscale} $ light load on the outputs

* Common-mode amplifier
* Single-fin inputs run at a high Vsg, which lifts loop_src and leaves vctl room to reach the sink current of every code.
Nloop_tail loop_src vbp vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA
Nloop_cm loop_mir cm loop_src vdd pmos_slvt l=20n nfin=1 $ headroom for vctl, see above
Nloop_ref vctl vcm_ref loop_src vdd pmos_slvt l=20n nfin=1 $ matches Nloop_cm
Nloop_dio loop_mir loop_mir vss vss nmos_lvt l=20n nfin=2 $ mirror load
Nloop_out vctl loop_mir vss vss nmos_lvt l=20n nfin=2 $ mirror load

* Controlled sinks
* Every tap and trim current lands here, from about 130 uA a side at code 0 to about 400 uA a side at full scale.
Nsink_p outp vctl vss vss nmos_lvt l=20n nfin=40 $ full-scale current at ss within the loop's range
Nsink_n outn vctl vss vss nmos_lvt l=20n nfin=40 $ full-scale current at ss within the loop's range
Cloop vctl vss {5f*cscale} $ loop compensation

* Wire loads
Cw_src src 0 {cwire*cscale}
Cw_cm cm 0 {cwire*cscale}
Cw_loop_src loop_src 0 {cwire*cscale}
Cw_loop_mir loop_mir 0 {cwire*cscale}
Cw_vctl vctl 0 {cwire*cscale}

* Start state
* Guesses at the operating point with the outputs balanced near 0.19 V.
.nodeset v(outp)=0.19 v(outn)=0.19 v(cm)=0.19 v(src)=0.375 v(loop_src)=0.5 v(loop_mir)=0.295 v(vctl)=0.29
.ends summer
