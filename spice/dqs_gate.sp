* DQS preamble gate
.subckt dqs_gate clk_in gate_en clk_out vdd vss start=0 enable=0

* Strobe phases
Nclkb_p clk_b clk_in vdd vdd pmos_lvt l=20n nfin=1 $ latch clock only, minimum
Nclkb_n clk_b clk_in vss vss nmos_lvt l=20n nfin=1 $ latch clock only, minimum
Nclkd_p clk_d clk_b vdd vdd pmos_lvt l=20n nfin=2 $ feeds the AND, two stages behind the strobe
Nclkd_n clk_d clk_b vss vss nmos_lvt l=20n nfin=2 $ equal to the p side

* Enable latch, open while the strobe is low
Nin_p1 in_s gate_en vdd vdd pmos_lvt l=20n nfin=1 $ slow enable input, minimum
Nin_p2 hold_b clk_in in_s vdd pmos_lvt l=20n nfin=1 $ off as soon as the strobe rises
Nin_n2 hold_b clk_b in_n vss nmos_lvt l=20n nfin=1 $ minimum
Nin_n1 in_n gate_en vss vss nmos_lvt l=20n nfin=1 $ minimum
Nq_p hold hold_b vdd vdd pmos_lvt l=20n nfin=1 $ drives the AND input only
Nq_n hold hold_b vss vss nmos_lvt l=20n nfin=1 $ drives the AND input only
Nfb_p1 fb_s hold vdd vdd pmos_lvt l=20n nfin=1 $ keeper, minimum
Nfb_p2 hold_b clk_b fb_s vdd pmos_lvt l=20n nfin=1 $ keeper on while the strobe is high
Nfb_n2 hold_b clk_in fb_n vss nmos_lvt l=20n nfin=1 $ keeper on while the strobe is high
Nfb_n1 fb_n hold vss vss nmos_lvt l=20n nfin=1 $ keeper, minimum

* AND of the delayed strobe and the held enable
Nand_pa nand clk_d vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: rise matches the series n fall into the delay cell
Nand_pb nand hold vdd vdd pmos_lvt l=20n nfin=2 $ enable side, static during a pulse
Nand_na nand clk_d nand_s vss nmos_lvt l=20n nfin=4 $ 4 fins in series for 2 effective
Nand_nb nand_s hold vss vss nmos_lvt l=20n nfin=4 $ enable side of the stack
Nout_p clk_out nand vdd vdd pmos_lvt l=20n nfin=4 $ drives the first delay cell, 4 fins
Nout_n clk_out nand vss vss nmos_lvt l=20n nfin=4 $ equal to the p side

* Wire loads
Cw_clk_b clk_b 0 {cwire*cscale}
Cw_clk_d clk_d 0 {cwire*cscale}
Cw_in_s in_s 0 {cwire*cscale}
Cw_in_n in_n 0 {cwire*cscale}
Cw_hold_b hold_b 0 {cwire*cscale}
Cw_hold hold 0 {cwire*cscale}
Cw_fb_s fb_s 0 {cwire*cscale}
Cw_fb_n fb_n 0 {cwire*cscale}
Cw_nand nand 0 {cwire*cscale}
Cw_nand_s nand_s 0 {cwire*cscale}

* Start state
* start and enable are the levels of clk_in and gate_en at time zero. The latch is taken to hold
* gate_en. A stack node between two off devices is set where its leakage leaves it.
.nodeset v(clk_b)={vdd*(1-start)} v(clk_d)={vdd*start} v(hold_b)={vdd*(1-enable)} v(hold)={vdd*enable}
.nodeset v(nand)={vdd*(1-start*enable)} v(clk_out)={vdd*start*enable}
.nodeset v(in_s)={vdd*(1-enable)} v(in_n)={vdd*(1-enable)} v(fb_s)={vdd*(1-enable)}
.nodeset v(fb_n)={vdd*(1-enable)*start} v(nand_s)={vdd*(1-enable)*start}
.ends dqs_gate
