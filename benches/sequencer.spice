* Gimslope sequencer, RTL in Icarus through d_cosim

.subckt sequencer clk rst_n enable long_mode cmp bias_en int_en ref_en int_reset
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ valid ready error vdd_logic vss

* Input bridges
* A band between in_low and in_high would give X, and a 0-x-1 clock edge is two
* rising edges in Verilog, so both thresholds sit at mid-supply.
abridge_in [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(long_mode vss) %vd(cmp vss)]
+ [d_clk d_rst_n d_enable d_long_mode d_cmp] seq_adc
.model seq_adc adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
+ rise_delay=10p fall_delay=10p

* RTL
* Bracket order follows the port order of gimslope_seq, highest bit first.
acore [d_clk d_rst_n d_enable d_long_mode d_cmp]
+ [d_bias_en d_int_en d_ref_en d_int_reset
+  d_dem8 d_dem7 d_dem6 d_dem5 d_dem4 d_dem3 d_dem2 d_dem1 d_dem0
+  d_code12 d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+  d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_valid d_ready d_error] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gimslope_seq.vvp"]
+ delay=100p

* Output bridges
abridge_out [d_bias_en d_int_en d_ref_en d_int_reset
+ d_dem0 d_dem1 d_dem2 d_dem3 d_dem4 d_dem5 d_dem6 d_dem7 d_dem8
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6
+ d_code7 d_code8 d_code9 d_code10 d_code11 d_code12
+ d_valid d_ready d_error]
+ [%vd(bias_en vss) %vd(int_en vss) %vd(ref_en vss) %vd(int_reset vss)
+ %vd(dem0 vss) %vd(dem1 vss) %vd(dem2 vss) %vd(dem3 vss) %vd(dem4 vss)
+ %vd(dem5 vss) %vd(dem6 vss) %vd(dem7 vss) %vd(dem8 vss)
+ %vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(code4 vss)
+ %vd(code5 vss) %vd(code6 vss) %vd(code7 vss) %vd(code8 vss) %vd(code9 vss)
+ %vd(code10 vss) %vd(code11 vss) %vd(code12 vss)
+ %vd(valid vss) %vd(ready vss) %vd(error vss)] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=200p t_fall=200p

.ends sequencer
