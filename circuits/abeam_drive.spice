* abeam-drive top level

.include $ROOT/circuits/abeam_analog.spice

.subckt abeam_drive RFIN RFOUT VDDPA VDD VSS IREF CLK RST_N MANUAL
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CODE4 CODE3 CODE2 CODE1 CODE0 CMP DONE CAL_ERR EN

* analog part, DAC code from the logic
* EN reaches the analog blocks through its input cell alone, so neither edge waits for the clock.
xanalog RFIN RFOUT VDDPA VDD VSS IREF d4 d3 d2 d1 d0 dh CMP en_a abeam_analog

* logic input cells
* CLK reaches its bridge without a cell. A cell on its 100 edges doubles the calibration run,
* and the flops that it clocks are inside the logic model anyway.
xin_rst rst_a RST_N VDD VSS sg13g2_buf_1
xin_en en_a EN VDD VSS sg13g2_buf_1
xin_manual manual_a MANUAL VDD VSS sg13g2_buf_1
xin_cmp cmp_a CMP VDD VSS sg13g2_buf_1
xin_code4 code_in4_a CODE_IN4 VDD VSS sg13g2_buf_1
xin_code3 code_in3_a CODE_IN3 VDD VSS sg13g2_buf_1
xin_code2 code_in2_a CODE_IN2 VDD VSS sg13g2_buf_1
xin_code1 code_in1_a CODE_IN1 VDD VSS sg13g2_buf_1
xin_code0 code_in0_a CODE_IN0 VDD VSS sg13g2_buf_1

* search logic, cal_sar compiled by Icarus
* The input bridge has one threshold at VDD/2, as a CMOS input has, so it never reports an unknown
* level. Bridges and logic each add 10 ps, so the real delays are those of the cells around them.
* MODE is tied low, in the full mode, until the analog blocks take it.
ain [CLK rst_a manual_a cmp_a code_in4_a code_in3_a code_in2_a code_in1_a code_in0_a en_a VSS]
+ [clk_d rst_d manual_d cmp_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d en_d mode_d] cal_sar_input
acal [clk_d rst_d manual_d cmp_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d en_d mode_d]
+ [code4_d code3_d code2_d code1_d code0_d dh_d done_d cal_err_d] cal_sar_logic
aout [code4_d code3_d code2_d code1_d code0_d dh_d done_d cal_err_d]
+ [code4_a code3_a code2_a code1_a code0_a dh_a done_a cal_err_a] cal_sar_output
.model cal_sar_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=10p
.model cal_sar_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output cells, DAC code and pins
xout_d4 d4 code4_a VDD VSS sg13g2_buf_1
xout_d3 d3 code3_a VDD VSS sg13g2_buf_1
xout_d2 d2 code2_a VDD VSS sg13g2_buf_1
xout_d1 d1 code1_a VDD VSS sg13g2_buf_1
xout_d0 d0 code0_a VDD VSS sg13g2_buf_1
xout_dh dh dh_a VDD VSS sg13g2_buf_1
xout_code4 CODE4 code4_a VDD VSS sg13g2_buf_2
xout_code3 CODE3 code3_a VDD VSS sg13g2_buf_2
xout_code2 CODE2 code2_a VDD VSS sg13g2_buf_2
xout_code1 CODE1 code1_a VDD VSS sg13g2_buf_2
xout_code0 CODE0 code0_a VDD VSS sg13g2_buf_2
xout_done DONE done_a VDD VSS sg13g2_buf_2
xout_cal_err CAL_ERR cal_err_a VDD VSS sg13g2_buf_2

.ends abeam_drive
