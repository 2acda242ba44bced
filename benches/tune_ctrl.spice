* Tuning logic through d_cosim

.subckt tune_ctrl_cosim VDD VSS CLK RST_N MODE1 MODE0 DECL DECH DECM CODE4 CODE3 CODE2 CODE1 CODE0 PHR PHI STRB RBOFF LOCK
+ S1 S2 S3 LOW LCODE4 LCODE3 LCODE2 LCODE1 LCODE0

* Inputs at mid-supply
ain [CLK RST_N MODE1 MODE0 DECL DECH DECM] [clk_d rst_n_d mode1_d mode0_d decl_d dech_d decm_d] tune_ctrl_in
.model tune_ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Logic in Icarus, linked as tune_ctrl.vvp into the run folder
alogic [clk_d rst_n_d mode1_d mode0_d decl_d dech_d decm_d]
+ [code4_d code3_d code2_d code1_d code0_d phr_d phi_d strb_d rboff_d lock_d
+ s1_d s2_d s3_d low_d lcode4_d lcode3_d lcode2_d lcode1_d lcode0_d] tune_ctrl_logic
.model tune_ctrl_logic d_cosim (simulation="ivlng" sim_args=["tune_ctrl.vvp"] delay=1e-12)

* Reset levels at the operating point
* d_cosim gives 0 on every output at the operating point, which would solve it in HOLD at
* code 0 with the replica's virtual grounds floating. Until 1 ns, well inside RST_N low, the
* outputs are held at the levels of the logic's reset (code 12, PHR high), and the logic
* drives them alone from then on. The hold comes from a digital source, because an
* adc_bridge reads 0 in the first analog pass of the operating point.
astart [start_d] tune_ctrl_start
.model tune_ctrl_start d_source (input_file="tune_ctrl_start.txt")
ahold4 [code4_d ~start_d] code4_s tune_ctrl_low
ahold3 [code3_d start_d] code3_s tune_ctrl_high
ahold2 [code2_d start_d] code2_s tune_ctrl_high
ahold1 [code1_d ~start_d] code1_s tune_ctrl_low
ahold0 [code0_d ~start_d] code0_s tune_ctrl_low
aholdr [phr_d start_d] phr_s tune_ctrl_high
aholdi [phi_d ~start_d] phi_s tune_ctrl_low
aholds [strb_d ~start_d] strb_s tune_ctrl_low
aholdb [rboff_d ~start_d] rboff_s tune_ctrl_low
.model tune_ctrl_high d_or (rise_delay=1e-12 fall_delay=1e-12)
.model tune_ctrl_low d_and (rise_delay=1e-12 fall_delay=1e-12)

* Outputs with 100 ps edges into the core's standard cells
* The mode outputs have no hold and read 0 at the operating point.
aout [code4_s code3_s code2_s code1_s code0_s phr_s phi_s strb_s rboff_s lock_d
+ s1_d s2_d s3_d low_d lcode4_d lcode3_d lcode2_d lcode1_d lcode0_d]
+ [CODE4 CODE3 CODE2 CODE1 CODE0 PHR PHI STRB RBOFF LOCK S1 S2 S3 LOW LCODE4 LCODE3 LCODE2 LCODE1 LCODE0]
+ tune_ctrl_out
.model tune_ctrl_out dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends tune_ctrl_cosim
