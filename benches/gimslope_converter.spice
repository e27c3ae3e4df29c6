* Gimslope converter: sequencer, kit buffers and the analog top
.subckt gimslope_converter vdd vdd_logic vss clk_pad rst_n_pad enable_pad long_mode_pad
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ valid ready error int_en ref_en

* input buffers
* The clock enters the sequencer's input bridge straight from its pin. A kit
* buffer there made the first 30 us of a run cost four times the iterations,
* and it loads only the logic supply (design notes).
xbuf_rst rst_n rst_n_pad vdd_logic vss sg13g2_buf_1
xbuf_enable enable enable_pad vdd_logic vss sg13g2_buf_1
xbuf_mode long_mode long_mode_pad vdd_logic vss sg13g2_buf_1

* comparator output into the logic through a kit cell input
xbuf_cmp cmp_sync_in cmp vdd_logic vss sg13g2_buf_1

xseq clk_pad rst_n enable long_mode cmp_sync_in bias_en int_en ref_en int_reset
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
+ valid ready error vdd_logic vss sequencer

* control lines to the level shifters
xbuf_bias bias_en_drive bias_en vdd_logic vss sg13g2_buf_1
xbuf_int int_en_drive int_en vdd_logic vss sg13g2_buf_1
xbuf_ref ref_en_drive ref_en vdd_logic vss sg13g2_buf_1
xbuf_reset int_reset_drive int_reset vdd_logic vss sg13g2_buf_1
xbuf_dem0 dem0_drive dem0 vdd_logic vss sg13g2_buf_1
xbuf_dem1 dem1_drive dem1 vdd_logic vss sg13g2_buf_1
xbuf_dem2 dem2_drive dem2 vdd_logic vss sg13g2_buf_1
xbuf_dem3 dem3_drive dem3 vdd_logic vss sg13g2_buf_1
xbuf_dem4 dem4_drive dem4 vdd_logic vss sg13g2_buf_1
xbuf_dem5 dem5_drive dem5 vdd_logic vss sg13g2_buf_1
xbuf_dem6 dem6_drive dem6 vdd_logic vss sg13g2_buf_1
xbuf_dem7 dem7_drive dem7 vdd_logic vss sg13g2_buf_1
xbuf_dem8 dem8_drive dem8 vdd_logic vss sg13g2_buf_1

xanalog vdd vdd_logic vss bias_en_drive int_en_drive ref_en_drive int_reset_drive
+ dem0_drive dem1_drive dem2_drive dem3_drive dem4_drive dem5_drive dem6_drive dem7_drive dem8_drive
+ cmp gimslope_analog
.ends gimslope_converter
