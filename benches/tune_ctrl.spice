* Tuning logic through d_cosim

.subckt tune_ctrl_cosim VDD VSS CLK RST_N DECL DECH DECM CODE4 CODE3 CODE2 CODE1 CODE0 PHR PHI STRB RBOFF LOCK

* Inputs at mid-supply
ain [CLK RST_N DECL DECH DECM] [clk_d rst_n_d decl_d dech_d decm_d] tune_ctrl_in
.model tune_ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Logic in Icarus, linked as tune_ctrl.vvp into the run folder
alogic [clk_d rst_n_d decl_d dech_d decm_d]
+ [code4_d code3_d code2_d code1_d code0_d phr_d phi_d strb_d rboff_d lock_d] tune_ctrl_logic
.model tune_ctrl_logic d_cosim (simulation="ivlng" sim_args=["tune_ctrl.vvp"] delay=1e-12)

* Outputs with 100 ps edges into the core's standard cells
aout [code4_d code3_d code2_d code1_d code0_d phr_d phi_d strb_d rboff_d lock_d]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 PHR PHI STRB RBOFF LOCK] tune_ctrl_out
.model tune_ctrl_out dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends tune_ctrl_cosim
