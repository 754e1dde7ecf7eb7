* DQS receiver
.subckt dqs_rx inp inn out sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss

* Input pair
Ntail tail vbp vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins of vbp: 120 uA for 4 GHz at the slow crossings
Npair_p da inp tail vdd pmos_slvt l=20n nfin=12 $ 12 fins: tail near 0.4 V at the pad common mode of 0.11 V
Npair_n db inn tail vdd pmos_slvt l=20n nfin=12 $ matches the other side

* Mirror load
Nload_a da da vss vss nmos_slvt l=20n nfin=16 $ 16 slvt fins hold the drains near 0.27 V, pair stays saturated
Nload_b db da vss vss nmos_slvt l=20n nfin=16 $ mirror of the diode

* Restore to CMOS
Nrst1_p amp_b db vdd vdd pmos_lvt l=20n nfin=1 $ weak p puts the threshold near the mirror level
Nrst1_n amp_b db vss vss nmos_slvt l=20n nfin=3 $ 3 fins against the single p
Nrst2_p out amp_b vdd vdd pmos_lvt l=20n nfin=4 $ drives the gate and its wire
Nrst2_n out amp_b vss vss nmos_lvt l=20n nfin=4 $ equal to the p side

* Trim sign
Nsgn_p sign_b sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nsgn_n sign_b sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Trim bit 0
* Two fins in series on vbp carry about half the current of one, so a unit moves the duty cycle
* by under 2 ps at typical.
Ntrim0_s stack0 vbp vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin of two in series: 1 x 2.5 uA
Ntrim0_t src0 vbp stack0 vdd pmos_lvt l=20n nfin=1 $ lower half of the stack
Nsw0_a da pick0_a src0 vdd pmos_lvt l=20n nfin=1 $ switch sized with its source
Nsw0_b db pick0_b src0 vdd pmos_lvt l=20n nfin=1 $ switch sized with its source
Npk0a_pa pick0_a mag_0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk0a_pb pick0_a sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk0a_na pick0_a mag_0 nand0_a vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk0a_nb nand0_a sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk0b_pa pick0_b mag_0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk0b_pb pick0_b sign_b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk0b_na pick0_b mag_0 nand0_b vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk0b_nb nand0_b sign_b vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Trim bit 1
Ntrim1_s stack1 vbp vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins of two in series: 2 x 2.5 uA
Ntrim1_t src1 vbp stack1 vdd pmos_lvt l=20n nfin=2 $ lower half of the stack
Nsw1_a da pick1_a src1 vdd pmos_lvt l=20n nfin=2 $ switch sized with its source
Nsw1_b db pick1_b src1 vdd pmos_lvt l=20n nfin=2 $ switch sized with its source
Npk1a_pa pick1_a mag_1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk1a_pb pick1_a sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk1a_na pick1_a mag_1 nand1_a vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk1a_nb nand1_a sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk1b_pa pick1_b mag_1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk1b_pb pick1_b sign_b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk1b_na pick1_b mag_1 nand1_b vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk1b_nb nand1_b sign_b vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Trim bit 2
Ntrim2_s stack2 vbp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins of two in series: 4 x 2.5 uA
Ntrim2_t src2 vbp stack2 vdd pmos_lvt l=20n nfin=4 $ lower half of the stack
Nsw2_a da pick2_a src2 vdd pmos_lvt l=20n nfin=4 $ switch sized with its source
Nsw2_b db pick2_b src2 vdd pmos_lvt l=20n nfin=4 $ switch sized with its source
Npk2a_pa pick2_a mag_2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk2a_pb pick2_a sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk2a_na pick2_a mag_2 nand2_a vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk2a_nb nand2_a sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk2b_pa pick2_b mag_2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk2b_pb pick2_b sign_b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk2b_na pick2_b mag_2 nand2_b vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk2b_nb nand2_b sign_b vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Trim bit 3
Ntrim3_s stack3 vbp vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins of two in series: 8 x 2.5 uA
Ntrim3_t src3 vbp stack3 vdd pmos_lvt l=20n nfin=8 $ lower half of the stack
Nsw3_a da pick3_a src3 vdd pmos_lvt l=20n nfin=8 $ switch sized with its source
Nsw3_b db pick3_b src3 vdd pmos_lvt l=20n nfin=8 $ switch sized with its source
Npk3a_pa pick3_a mag_3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk3a_pb pick3_a sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk3a_na pick3_a mag_3 nand3_a vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk3a_nb nand3_a sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk3b_pa pick3_b mag_3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk3b_pb pick3_b sign_b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk3b_na pick3_b mag_3 nand3_b vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk3b_nb nand3_b sign_b vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Trim bit 4
Ntrim4_s stack4 vbp vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins of two in series: 16 x 2.5 uA
Ntrim4_t src4 vbp stack4 vdd pmos_lvt l=20n nfin=16 $ lower half of the stack
Nsw4_a da pick4_a src4 vdd pmos_lvt l=20n nfin=16 $ switch sized with its source
Nsw4_b db pick4_b src4 vdd pmos_lvt l=20n nfin=16 $ switch sized with its source
Npk4a_pa pick4_a mag_4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk4a_pb pick4_a sign vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk4a_na pick4_a mag_4 nand4_a vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk4a_nb nand4_a sign vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk4b_pa pick4_b mag_4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk4b_pb pick4_b sign_b vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npk4b_na pick4_b mag_4 nand4_b vss nmos_lvt l=20n nfin=1 $ static, minimum
Npk4b_nb nand4_b sign_b vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* Wire loads
Cw_tail tail 0 {cwire*cscale}
Cw_da da 0 {cwire*cscale}
Cw_db db 0 {cwire*cscale}
Cw_amp_b amp_b 0 {cwire*cscale}
Cw_sign_b sign_b 0 {cwire*cscale}
Cw_stack0 stack0 0 {cwire*cscale}
Cw_src0 src0 0 {cwire*cscale}
Cw_pick0_a pick0_a 0 {cwire*cscale}
Cw_pick0_b pick0_b 0 {cwire*cscale}
Cw_nand0_a nand0_a 0 {cwire*cscale}
Cw_nand0_b nand0_b 0 {cwire*cscale}
Cw_stack1 stack1 0 {cwire*cscale}
Cw_src1 src1 0 {cwire*cscale}
Cw_pick1_a pick1_a 0 {cwire*cscale}
Cw_pick1_b pick1_b 0 {cwire*cscale}
Cw_nand1_a nand1_a 0 {cwire*cscale}
Cw_nand1_b nand1_b 0 {cwire*cscale}
Cw_stack2 stack2 0 {cwire*cscale}
Cw_src2 src2 0 {cwire*cscale}
Cw_pick2_a pick2_a 0 {cwire*cscale}
Cw_pick2_b pick2_b 0 {cwire*cscale}
Cw_nand2_a nand2_a 0 {cwire*cscale}
Cw_nand2_b nand2_b 0 {cwire*cscale}
Cw_stack3 stack3 0 {cwire*cscale}
Cw_src3 src3 0 {cwire*cscale}
Cw_pick3_a pick3_a 0 {cwire*cscale}
Cw_pick3_b pick3_b 0 {cwire*cscale}
Cw_nand3_a nand3_a 0 {cwire*cscale}
Cw_nand3_b nand3_b 0 {cwire*cscale}
Cw_stack4 stack4 0 {cwire*cscale}
Cw_src4 src4 0 {cwire*cscale}
Cw_pick4_a pick4_a 0 {cwire*cscale}
Cw_pick4_b pick4_b 0 {cwire*cscale}
Cw_nand4_a nand4_a 0 {cwire*cscale}
Cw_nand4_b nand4_b 0 {cwire*cscale}
.ends dqs_rx
