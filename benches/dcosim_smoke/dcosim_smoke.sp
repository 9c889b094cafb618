dcosim smoke test of converter_seq with sar_ctrl in Icarus

* ------------------------------------------------------------------------------
* dcosim_smoke.sp   d_cosim link of converter_seq, ideal comparator
* ------------------------------------------------------------------------------
* Runs in the folder that holds converter_seq.vvp and a .spiceinit that
* loads the PSP OSDI files (see run.sh).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vdd     = 1.2
.param period  = 62.5n
.param t_clk   = 20n
.param t_reset = 190n

* ==============================================================================
* Stimuli
* ==============================================================================

vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {t_clk} 100p 100p {period/2 - 100p} {period})
vrst rst_src 0 pulse(0 {vdd} {t_reset} 100p 100p 1 2)
rclk clk_src clk 50
rrst rst_src rst_n 50
cclk clk 0 5f
crst rst_n 0 5f

* comparator tied high, so every decision keeps or clears its bit
vcmp cmp 0 {vdd}

* ==============================================================================
* Controller
* ==============================================================================

ain [clk rst_n cmp] [d_clk d_rst_n d_cmp] bridge_in
.model bridge_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=50p fall_delay=50p

* input list is in[2:0] and output list bus[43:0], most significant bit first
aseq [d_cmp d_rst_n d_clk] [d_cal_error d_cal_done d_dout_valid d_trim_os5 d_trim_os4
+ d_trim_os3 d_trim_os2 d_trim_os1 d_trim_os0 d_trim_ml4 d_trim_ml3 d_trim_ml2
+ d_trim_ml1 d_trim_ml0 d_trim_hm4 d_trim_hm3 d_trim_hm2 d_trim_hm1 d_trim_hm0
+ d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_dp10
+ d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_cmp_clk d_cal
+ d_sample] sequencer
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["converter_seq.vvp" "+log+converter_seq.log" "+mode_converter"]

aout [d_cal_error d_cal_done d_dout_valid d_trim_os5 d_trim_os4 d_trim_os3 d_trim_os2
+ d_trim_os1 d_trim_os0 d_trim_ml4 d_trim_ml3 d_trim_ml2 d_trim_ml1 d_trim_ml0
+ d_trim_hm4 d_trim_hm3 d_trim_hm2 d_trim_hm1 d_trim_hm0 d_dn10 d_dn9 d_dn8
+ d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_dp10 d_dp9 d_dp8 d_dp7
+ d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_cmp_clk d_cal d_sample]
+ [cal_error cal_done dout_valid trim_os5 trim_os4 trim_os3 trim_os2 trim_os1 trim_os0
+ trim_ml4 trim_ml3 trim_ml2 trim_ml1 trim_ml0 trim_hm4 trim_hm3 trim_hm2
+ trim_hm1 trim_hm0 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dp10 dp9 dp8
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp_clk cal sample] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ==============================================================================
* Loads
* ==============================================================================

.subckt inv in out vdd
xp out in vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u
xn out in 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends

+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp_clk cal sample] bridge_out

xi_cal_error cal_error cal_error_b vdda inv
xi_cal_done cal_done cal_done_b vdda inv
xi_dout_valid dout_valid dout_valid_b vdda inv
xi_trim_os5 trim_os5 trim_os5_b vdda inv
xi_trim_os4 trim_os4 trim_os4_b vdda inv
xi_trim_os3 trim_os3 trim_os3_b vdda inv
xi_trim_os2 trim_os2 trim_os2_b vdda inv
xi_trim_os1 trim_os1 trim_os1_b vdda inv
xi_trim_os0 trim_os0 trim_os0_b vdda inv
xi_trim_ml4 trim_ml4 trim_ml4_b vdda inv
xi_trim_ml3 trim_ml3 trim_ml3_b vdda inv
xi_trim_ml2 trim_ml2 trim_ml2_b vdda inv
xi_trim_ml1 trim_ml1 trim_ml1_b vdda inv
xi_trim_ml0 trim_ml0 trim_ml0_b vdda inv
xi_trim_hm4 trim_hm4 trim_hm4_b vdda inv
xi_trim_hm3 trim_hm3 trim_hm3_b vdda inv
xi_trim_hm2 trim_hm2 trim_hm2_b vdda inv
xi_trim_hm1 trim_hm1 trim_hm1_b vdda inv
xi_trim_hm0 trim_hm0 trim_hm0_b vdda inv
xi_dn10 dn10 dn10_b vdda inv
xi_dn9 dn9 dn9_b vdda inv
xi_dn8 dn8 dn8_b vdda inv
xi_dn7 dn7 dn7_b vdda inv
xi_dn6 dn6 dn6_b vdda inv
xi_dn5 dn5 dn5_b vdda inv
xi_dn4 dn4 dn4_b vdda inv
xi_dn3 dn3 dn3_b vdda inv
xi_dn2 dn2 dn2_b vdda inv
xi_dn1 dn1 dn1_b vdda inv
xi_dn0 dn0 dn0_b vdda inv
xi_dp10 dp10 dp10_b vdda inv
xi_dp9 dp9 dp9_b vdda inv
xi_dp8 dp8 dp8_b vdda inv
xi_dp7 dp7 dp7_b vdda inv
xi_dp6 dp6 dp6_b vdda inv
xi_dp5 dp5 dp5_b vdda inv
xi_dp4 dp4 dp4_b vdda inv
xi_dp3 dp3 dp3_b vdda inv
xi_dp2 dp2 dp2_b vdda inv
xi_dp1 dp1 dp1_b vdda inv
xi_dp0 dp0 dp0_b vdda inv
xi_cmp_clk cmp_clk cmp_clk_b vdda inv
xi_cal cal cal_b vdda inv
xi_sample sample sample_b vdda inv

* ==============================================================================
* Measurements
* ==============================================================================

.option method=gear reltol=1e-4

* Cycles count from the first clock edge after reset release (t_reset 190n).
.control
save v(clk) v(cal_done) v(dout_valid) v(cal_error) v(trim_os0_b)
tran 1n 10u
meas tran t_edge  when v(clk)=0.6 rise=1 td=190n
meas tran t_done  when v(cal_done)=0.6 rise=1
meas tran t_valid when v(dout_valid)=0.6 rise=1
meas tran cal_error_v find v(cal_error) at=9u
let cal_cycles   = (t_done - t_edge) / 62.5n
let valid_cycles = (t_valid - t_done) / 62.5n
print cal_cycles valid_cycles
.endc

.end
