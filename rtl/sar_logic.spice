* SAR controller in d_cosim

* The Verilated controller runs inside d_cosim. Its vectors are listed MSB first,
* as the shim that vlnggen builds reads them.
.subckt sar_logic CLK RST_N EN COMP SAMPLE COMP_CLK
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDDD VSS

* Sense the inputs at half the supply
ain [CLK RST_N EN COMP] [clk_d rst_n_d en_d comp_d] sense

* Run the controller
actrl [comp_d en_d rst_n_d clk_d]
+ [dvalid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d comp_clk_d sample_d] controller

* Drive the outputs with 200 ps edges
aout [sample_d comp_clk_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [SAMPLE COMP_CLK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] drive

.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model controller d_cosim simulation="$ROOT/build/cosim/sar_ctrl.so" delay=100p
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.ends sar_logic
