* Behavioural stand-ins

* Smooth every level with tanh, so that the solver sees no step
.param stand_width=10m
.func lift(x) {0.5*(1+tanh(x/stand_width))}
.model stand_switch sw vt=0 vh=0 ron=10 roff=1e12

.subckt pad_term pad vss
Cpad pad vss {200f*cscale}
Rterm pad vss {40*rscale}
.ends pad_term

.subckt bias iref vbp_sum vbp_tap1 vbp_tap vbp_trim vbp_err vbp_rx vbn vcm_ref vdd vss
Rref vdd iref 17.5k
Vsum vbp_sum vss 0.35
Vtap1 vbp_tap1 vss 0.35
Vtap vbp_tap vss 0.10
Vtrim vbp_trim vss 0.10
Verr vbp_err vss 0.35
Vrx vbp_rx vss 0.35
Vbn vbn vss 0.35
Vcm vcm_ref vss 0.2
.ends bias

.subckt summer dq vref outp outn vbp vbn vcm_ref vdd vss
Bp vss outp I = 100u + 100u*tanh(1m*(v(dq)-v(vref))/100u)
Bn vss outn I = 100u - 100u*tanh(1m*(v(dq)-v(vref))/100u)
Rp outp vss {2k*rscale}
Rn outn vss {2k*rscale}
Cp outp vss {5f*cscale}
Cn outn vss {5f*cscale}
.ends summer

.subckt tap_dac outp outn d db sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss negative=0 magnitude=0
Bmag mag vss V = (v(mag_0) + 2*v(mag_1) + 4*v(mag_2) + 8*v(mag_3) + 16*v(mag_4)) / v(vdd)
Bsteer steer vss V = 1 - 2*(lift(v(d)-v(vdd)/2) + lift(v(sign)-v(vdd)/2) - 2*lift(v(d)-v(vdd)/2)*lift(v(sign)-v(vdd)/2))
Bp vss outp I = 0.5*v(steer)*v(mag)*10u*v(vbp)
Bn vss outn I = -0.5*v(steer)*v(mag)*10u*v(vbp)
.ends tap_dac

.subckt trim_dac outp outn sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 vbp vdd vss negative=0 magnitude=0
Bmag mag vss V = (v(mag_0) + 2*v(mag_1) + 4*v(mag_2) + 8*v(mag_3) + 16*v(mag_4) + 32*v(mag_5) + 64*v(mag_6)) / v(vdd)
Bp vss outp I = 0.5*(1-2*lift(v(sign)-v(vdd)/2))*v(mag)*10u*v(vbp)
Bn vss outn I = -0.5*(1-2*lift(v(sign)-v(vdd)/2))*v(mag)*10u*v(vbp)
.ends trim_dac

.subckt slicer inp inn clk outp outn vdd vss start=1 decision=0
Bdiff diff vss V = v(inp) - v(inn)
Strack diff held clk half stand_switch
Bhalf half vss V = v(vdd)/2
Chold held vss 1f
Bp op vss V = v(vdd)*(1-lift(v(clk)-v(vdd)/2))*lift(1000*v(held))
Bn on vss V = v(vdd)*(1-lift(v(clk)-v(vdd)/2))*lift(-1000*v(held))
Rp op outp 1k
Rn on outn 1k
Cp outp vss 15f
Cn outn vss 15f
.ends slicer

.subckt err_slicer inp inn clk sign mag_0 mag_1 mag_2 mag_3 mag_4 mag_5 mag_6 outp outn vbp vdd vss start=1 decision=0 negative=0 magnitude=0
Bmag mag vss V = (v(mag_0) + 2*v(mag_1) + 4*v(mag_2) + 8*v(mag_3) + 16*v(mag_4) + 32*v(mag_5) + 64*v(mag_6)) / v(vdd)
Bdiff diff vss V = v(inp) - v(inn) - (1-2*lift(v(sign)-v(vdd)/2))*v(mag)*2m
Strack diff held clk half stand_switch
Bhalf half vss V = v(vdd)/2
Chold held vss 1f
Bp op vss V = v(vdd)*(1-lift(v(clk)-v(vdd)/2))*lift(1000*v(held))
Bn on vss V = v(vdd)*(1-lift(v(clk)-v(vdd)/2))*lift(-1000*v(held))
Rp op outp 1k
Rn on outn 1k
Cp outp vss 15f
Cn outn vss 15f
.ends err_slicer

.subckt sr_latch s r q qb vdd vss state=0
Bq qi vss V = v(vdd)*(1-lift(v(r)-v(vdd)/2))*(1-lift(v(qb)-v(vdd)/2+1m))
Bqb qbi vss V = v(vdd)*(1-lift(v(s)-v(vdd)/2))*(1-lift(v(q)-v(vdd)/2))
Rq qi q 1k
Rqb qbi qb 1k
Cq q vss 10f
Cqb qb vss 10f
.ends sr_latch

.subckt dff d clk q qb vdd vss clock=0 data=0 state=0
Bhalf half vss V = v(vdd)/2
Smaster d master half clk stand_switch
Cmaster master vss 1f
Bm mbuf vss V = v(vdd)*lift(v(master)-v(vdd)/2)
Sslave mbuf slave clk half stand_switch
Cslave slave vss 1f
Bq qi vss V = v(vdd)*lift(v(slave)-v(vdd)/2)
Bqb qbi vss V = v(vdd)*(1-lift(v(slave)-v(vdd)/2))
Rq qi q 1k
Rqb qbi qb 1k
Cq q vss 20f
Cqb qb vss 20f
.ends dff

.subckt div2 clk clkb q qb vdd vss clock=0 state=0
Xflop qb clk q qb vdd vss dff
.ends div2

.subckt dqs_rx inp inn out sign mag_0 mag_1 mag_2 mag_3 mag_4 vbp vdd vss start=0 state=0 negative=0
Bo oi vss V = v(vdd)*lift(v(inp)-v(inn))
Ro oi out 1k
Co out vss 5f
.ends dqs_rx

.subckt dqs_gate clk_in gate_en clk_out vdd vss start=0 enable=0
Bhalf half vss V = v(vdd)/2
Sopen gate_en held half clk_in stand_switch
Chold held vss 1f
Bo oi vss V = v(vdd)*lift(v(held)-v(vdd)/2)*lift(v(clk_in)-v(vdd)/2)
Ro oi clk_out 1k
Co clk_out vss 5f
.ends dqs_gate

.subckt delay_cell in out vdd vss
Bo oi vss V = v(vdd)*lift(v(in)-v(vdd)/2)
Ro oi out 1k
Co out vss 10f
.ends delay_cell

.subckt stand_stage in out code vdd vss
Bdrive drive vss V = v(vdd)*lift(v(in)-v(vdd)/2)
Bcharge vss out I = (v(drive)-v(out))/(1k + 40*v(code))
Co out vss 10f
.ends stand_stage

.subckt dqs_delay in out code_0 code_1 code_2 code_3 code_4 code_5 code_6 vdd vss start=0 code=0
Bcode code vss V = (v(code_0) + 2*v(code_1) + 4*v(code_2) + 8*v(code_3) + 16*v(code_4) + 32*v(code_5) + 64*v(code_6)) / v(vdd)
X1 in n1 code vdd vss stand_stage
X2 n1 n2 code vdd vss stand_stage
X3 n2 n3 code vdd vss stand_stage
X4 n3 out code vdd vss stand_stage
.ends dqs_delay

.subckt dq_deskew in out code_0 code_1 code_2 code_3 code_4 code_5 vdd vss start=0 code=0
Bcode code vss V = (v(code_0) + 2*v(code_1) + 4*v(code_2) + 8*v(code_3) + 16*v(code_4) + 32*v(code_5)) / v(vdd) / 4
X1 in n1 code vdd vss stand_stage
X2 n1 out code vdd vss stand_stage
.ends dq_deskew

.subckt clk_gen in ck_e ckb_e ck_o ckb_o vdd vss start=0
Bt ti vss V = v(vdd)*lift(v(in)-v(vdd)/2)
Bc ci vss V = v(vdd)*(1-lift(v(in)-v(vdd)/2))
Rce ti ck_e 1k
Rcbe ci ckb_e 1k
Rco ci ck_o 1k
Rcbo ti ckb_o 1k
Cce ck_e vss 5f
Ccbe ckb_e vss 5f
Cco ck_o vss 5f
Ccbo ckb_o vss 5f
.ends clk_gen
