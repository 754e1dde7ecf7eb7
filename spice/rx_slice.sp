* Read-path slice
.subckt rx_slice dq dqs_t dqs_c vref iref gate_en
+ tap1_sign tap1_mag_0 tap1_mag_1 tap1_mag_2 tap1_mag_3 tap1_mag_4
+ tap2_sign tap2_mag_0 tap2_mag_1 tap2_mag_2 tap2_mag_3 tap2_mag_4
+ tap3_sign tap3_mag_0 tap3_mag_1 tap3_mag_2 tap3_mag_3 tap3_mag_4
+ tap4_sign tap4_mag_0 tap4_mag_1 tap4_mag_2 tap4_mag_3 tap4_mag_4
+ trim_e_sign trim_e_mag_0 trim_e_mag_1 trim_e_mag_2 trim_e_mag_3 trim_e_mag_4 trim_e_mag_5 trim_e_mag_6
+ trim_o_sign trim_o_mag_0 trim_o_mag_1 trim_o_mag_2 trim_o_mag_3 trim_o_mag_4 trim_o_mag_5 trim_o_mag_6
+ err_sign err_mag_0 err_mag_1 err_mag_2 err_mag_3 err_mag_4 err_mag_5 err_mag_6
+ rx_sign rx_mag_0 rx_mag_1 rx_mag_2 rx_mag_3 rx_mag_4
+ dly_0 dly_1 dly_2 dly_3 dly_4 dly_5 dly_6
+ dsk_0 dsk_1 dsk_2 dsk_3 dsk_4 dsk_5
+ nibble_0 nibble_1 nibble_2 nibble_3 err_0 err_1 nib_clk vdd vss
+ tap1=0 tap2=0 tap3=0 tap4=0 trim_e=0 trim_o=0 err=0 rx=0 dly=0 dsk=0

* Start state
* The codes set the cells' start states. At time zero the static preamble holds the strobe path
* low, so ck_o is high and slicer O evaluates the idle DQ as a zero, and every latch, flop and the
* divider starts at zero.

* Pads and termination
Xpad_dq dq vss pad_term
Xpad_t dqs_t vss pad_term
Xpad_c dqs_c vss pad_term

* Bias
Xbias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd vss bias

* Even summer: tap one from the odd latch
Xsum_e dq vref sum_e_p sum_e_n vbp_sum vbn vcm_ref vdd vss summer
Xtap1_e sum_e_p sum_e_n lat_o_q lat_o_qb tap1_sign tap1_mag_0 tap1_mag_1 tap1_mag_2 tap1_mag_3 tap1_mag_4 vbp_tap1 vdd vss tap_dac negative={tap1<0 ? 1 : 0} magnitude={abs(tap1)}
Xtap2_e sum_e_p sum_e_n fe1_q fe1_qb tap2_sign tap2_mag_0 tap2_mag_1 tap2_mag_2 tap2_mag_3 tap2_mag_4 vbp_tap vdd vss tap_dac_small negative={tap2<0 ? 1 : 0} magnitude={abs(tap2)}
Xtap3_e sum_e_p sum_e_n fo3_q fo3_qb tap3_sign tap3_mag_0 tap3_mag_1 tap3_mag_2 tap3_mag_3 tap3_mag_4 vbp_tap vdd vss tap_dac_small negative={tap3<0 ? 1 : 0} magnitude={abs(tap3)}
Xtap4_e sum_e_p sum_e_n fe2_q fe2_qb tap4_sign tap4_mag_0 tap4_mag_1 tap4_mag_2 tap4_mag_3 tap4_mag_4 vbp_tap vdd vss tap_dac_small negative={tap4<0 ? 1 : 0} magnitude={abs(tap4)}
Xtrim_e sum_e_p sum_e_n trim_e_sign trim_e_mag_0 trim_e_mag_1 trim_e_mag_2 trim_e_mag_3 trim_e_mag_4 trim_e_mag_5 trim_e_mag_6 vbp_trim vdd vss trim_dac negative={trim_e<0 ? 1 : 0} magnitude={abs(trim_e)}

* Odd summer: tap one from the even latch
Xsum_o dq vref sum_o_p sum_o_n vbp_sum vbn vcm_ref vdd vss summer
Xtap1_o sum_o_p sum_o_n lat_e_q lat_e_qb tap1_sign tap1_mag_0 tap1_mag_1 tap1_mag_2 tap1_mag_3 tap1_mag_4 vbp_tap1 vdd vss tap_dac negative={tap1<0 ? 1 : 0} magnitude={abs(tap1)}
Xtap2_o sum_o_p sum_o_n fo1_q fo1_qb tap2_sign tap2_mag_0 tap2_mag_1 tap2_mag_2 tap2_mag_3 tap2_mag_4 vbp_tap vdd vss tap_dac_small negative={tap2<0 ? 1 : 0} magnitude={abs(tap2)}
Xtap3_o sum_o_p sum_o_n fe3_q fe3_qb tap3_sign tap3_mag_0 tap3_mag_1 tap3_mag_2 tap3_mag_3 tap3_mag_4 vbp_tap vdd vss tap_dac_small negative={tap3<0 ? 1 : 0} magnitude={abs(tap3)}
Xtap4_o sum_o_p sum_o_n fo2_q fo2_qb tap4_sign tap4_mag_0 tap4_mag_1 tap4_mag_2 tap4_mag_3 tap4_mag_4 vbp_tap vdd vss tap_dac_small negative={tap4<0 ? 1 : 0} magnitude={abs(tap4)}
Xtrim_o sum_o_p sum_o_n trim_o_sign trim_o_mag_0 trim_o_mag_1 trim_o_mag_2 trim_o_mag_3 trim_o_mag_4 trim_o_mag_5 trim_o_mag_6 vbp_trim vdd vss trim_dac negative={trim_o<0 ? 1 : 0} magnitude={abs(trim_o)}

* Slicers and latches
Xsl_e sum_e_p sum_e_n ckb_e sl_e_p sl_e_n vdd vss slicer
Xlat_e sl_e_p sl_e_n lat_e_q lat_e_qb vdd vss sr_latch
Xsl_o sum_o_p sum_o_n ckb_o sl_o_p sl_o_n vdd vss slicer start=0
Xlat_o sl_o_p sl_o_n lat_o_q lat_o_qb vdd vss sr_latch

* Error slicer on the even summer
Xerr sum_e_p sum_e_n ckb_e err_sign err_mag_0 err_mag_1 err_mag_2 err_mag_3 err_mag_4 err_mag_5 err_mag_6 er_p er_n vbp_err vdd vss err_slicer negative={err<0 ? 1 : 0} magnitude={abs(err)}
Xlat_x er_p er_n lat_x_q lat_x_qb vdd vss sr_latch

* Tap history
* Each flop is clocked one UI ahead of the summer that reads it, so its tap holds through that summer's sampling instant.
Xfe1 lat_e_q ck_o fe1_q fe1_qb vdd vss dff clock=1
Xfe2 fe1_q ck_o fe2_q fe2_qb vdd vss dff clock=1
Xfe3 fe1_q ck_e fe3_q fe3_qb vdd vss dff
Xfo1 lat_o_q ck_e fo1_q fo1_qb vdd vss dff
Xfo2 fo1_q ck_e fo2_q fo2_qb vdd vss dff
Xfo3 fo1_q ck_o fo3_q fo3_qb vdd vss dff clock=1

* Error retiming
Xfx1 lat_x_q ck_o fx1_q fx1_qb vdd vss dff clock=1
Xfx2 fx1_q ck_o fx2_q fx2_qb vdd vss dff clock=1

* Nibble register
* The divider runs on the even clock, so its rising edge falls midway in the odd-clock window of the history flops.
* The nibble changes on the falling edge of nib_clk and the gearbox captures it on the rising edge.
Xdiv ck_e ckb_e nck nib_clk vdd vss div2
Xnib0 fe2_q nck nibble_0 nib0_b vdd vss dff
Xnib1 fo3_q nck nibble_1 nib1_b vdd vss dff
Xnib2 fe1_q nck nibble_2 nib2_b vdd vss dff
Xnib3 lat_o_q nck nibble_3 nib3_b vdd vss dff
Xnibx0 fx2_q nck err_0 nibx0_b vdd vss dff
Xnibx1 fx1_q nck err_1 nibx1_b vdd vss dff

* Strobe path
Xrx dqs_t dqs_c rx_out rx_sign rx_mag_0 rx_mag_1 rx_mag_2 rx_mag_3 rx_mag_4 vbp_rx vdd vss dqs_rx negative={rx<0 ? 1 : 0}
Xgate rx_out gate_en gated vdd vss dqs_gate
Xdly gated dly_out dly_0 dly_1 dly_2 dly_3 dly_4 dly_5 dly_6 vdd vss dqs_delay code={dly}
Xdsk dly_out dsk_out dsk_0 dsk_1 dsk_2 dsk_3 dsk_4 dsk_5 vdd vss dq_deskew code={dsk}
Xck dsk_out ck_e ckb_e ck_o ckb_o vdd vss clk_gen

* Wire loads
Cw_vbp_sum vbp_sum 0 {cwire*cscale}
Cw_vbp_tap1 vbp_tap1 0 {cwire*cscale}
Cw_vbp_tap vbp_tap 0 {cwire*cscale}
Cw_vbp_trim vbp_trim 0 {cwire*cscale}
Cw_vbp_err vbp_err 0 {cwire*cscale}
Cw_vbp_rx vbp_rx 0 {cwire*cscale}
Cw_vbn vbn 0 {cwire*cscale}
Cw_vcm_ref vcm_ref 0 {cwire*cscale}
Cw_sum_e_p sum_e_p 0 {cwire*cscale}
Cw_sum_e_n sum_e_n 0 {cwire*cscale}
Cw_sum_o_p sum_o_p 0 {cwire*cscale}
Cw_sum_o_n sum_o_n 0 {cwire*cscale}
Cw_sl_e_p sl_e_p 0 {cwire*cscale}
Cw_sl_e_n sl_e_n 0 {cwire*cscale}
Cw_sl_o_p sl_o_p 0 {cwire*cscale}
Cw_sl_o_n sl_o_n 0 {cwire*cscale}
Cw_er_p er_p 0 {cwire*cscale}
Cw_er_n er_n 0 {cwire*cscale}
Cw_lat_e_q lat_e_q 0 {cwire*cscale}
Cw_lat_e_qb lat_e_qb 0 {cwire*cscale}
Cw_lat_o_q lat_o_q 0 {cwire*cscale}
Cw_lat_o_qb lat_o_qb 0 {cwire*cscale}
Cw_lat_x_q lat_x_q 0 {cwire*cscale}
Cw_lat_x_qb lat_x_qb 0 {cwire*cscale}
Cw_fe1_q fe1_q 0 {cwire*cscale}
Cw_fe1_qb fe1_qb 0 {cwire*cscale}
Cw_fe2_q fe2_q 0 {cwire*cscale}
Cw_fe2_qb fe2_qb 0 {cwire*cscale}
Cw_fe3_q fe3_q 0 {cwire*cscale}
Cw_fe3_qb fe3_qb 0 {cwire*cscale}
Cw_fo1_q fo1_q 0 {cwire*cscale}
Cw_fo1_qb fo1_qb 0 {cwire*cscale}
Cw_fo2_q fo2_q 0 {cwire*cscale}
Cw_fo2_qb fo2_qb 0 {cwire*cscale}
Cw_fo3_q fo3_q 0 {cwire*cscale}
Cw_fo3_qb fo3_qb 0 {cwire*cscale}
Cw_fx1_q fx1_q 0 {cwire*cscale}
Cw_fx1_qb fx1_qb 0 {cwire*cscale}
Cw_fx2_q fx2_q 0 {cwire*cscale}
Cw_fx2_qb fx2_qb 0 {cwire*cscale}
Cw_nck nck 0 {cwire*cscale}
Cw_nib0_b nib0_b 0 {cwire*cscale}
Cw_nib1_b nib1_b 0 {cwire*cscale}
Cw_nib2_b nib2_b 0 {cwire*cscale}
Cw_nib3_b nib3_b 0 {cwire*cscale}
Cw_nibx0_b nibx0_b 0 {cwire*cscale}
Cw_nibx1_b nibx1_b 0 {cwire*cscale}
Cw_rx_out rx_out 0 {cwire*cscale}
Cw_gated gated 0 {cwire*cscale}
Cw_dly_out dly_out 0 {cwire*cscale}
Cw_dsk_out dsk_out 0 {cwire*cscale}
Cw_ck_e ck_e 0 {cwire*cscale}
Cw_ckb_e ckb_e 0 {cwire*cscale}
Cw_ck_o ck_o 0 {cwire*cscale}
Cw_ckb_o ckb_o 0 {cwire*cscale}
.ends rx_slice
