* Tap-one loop settling

* Supplies, reference and bias
Vdd vdd 0 {vdd}
Iref iref 0 20u
Vvref vref_source 0 0.114
Rvref vref_source vref 50
Cvref vref 0 1p
Vdq dq_source 0 0.114
Rdq dq_source dq 40
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd 0 bias

* Codes
Vhigh high 0 {vdd}
Vsign sign 0 pwl(0 0 1.8n 0 1.82n {vdd})

* Even summer with every DAC and its slicers as load
Xsum dq vref sum_p sum_n vbp_sum vbn vcm_ref vdd 0 summer
Xtap1 sum_p sum_n lat_q lat_qb sign high high high high high vbp_tap1 vdd 0 tap_dac
Xtap2 sum_p sum_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac
Xtap3 sum_p sum_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac
Xtap4 sum_p sum_n 0 high 0 0 0 0 0 0 vbp_tap vdd 0 tap_dac
Xtrim sum_p sum_n 0 0 0 0 0 0 0 0 vbp_trim vdd 0 trim_dac
Xslice_e sum_p sum_n ckb_e even_p even_n vdd 0 slicer
Xlatch_e even_p even_n even_q even_qb vdd 0 sr_latch
Xerr sum_p sum_n ckb_e 0 0 0 0 0 0 0 0 err_p err_n vbp_err vdd 0 err_slicer

* Odd slicer and latch, deciding an alternating input
Vodd_p odd_source_p 0 pulse(0.25 0.15 100p 20p 20p 230p 500p)
Vodd_n odd_source_n 0 pulse(0.15 0.25 100p 20p 20p 230p 500p)
Rodd_p odd_source_p odd_p 2k
Rodd_n odd_source_n odd_n 2k
Xslice_o odd_p odd_n ckb_o slice_p slice_n vdd 0 slicer
Xlatch_o slice_p slice_n lat_q lat_qb vdd 0 sr_latch
Xhistory lat_q ck_e hist_q hist_qb vdd 0 dff
Xnibble lat_q nck nib_q nib_qb vdd 0 dff

* Strobe clock through the clock generator
Vclock clock_source 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Rclock clock_source clock_in 200
Xclock clock_in ck_e ckb_e ck_o ckb_o vdd 0 clk_gen
Xdiv ck_e ckb_e nck nckb vdd 0 div2

.tran 1p 3.6n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(sum_p) v(sum_n) v(ckb_o) v(sign)
.endc
.end
