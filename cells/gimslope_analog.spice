* Gimslope analog top: connects the leaf cells, holds no device of its own
.subckt gimslope_analog vdd vdd_logic vss bias_en int_en ref_en int_reset
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 cmp

* control lines into the 3.3 V domain
xshift_bias vdd vdd_logic vss bias_en en en_b level_up
xshift_int vdd vdd_logic vss int_en int_on int_on_b level_up
xshift_ref vdd vdd_logic vss ref_en ref_on ref_on_b level_up
xshift_reset vdd vdd_logic vss int_reset reset reset_b level_up
xshift_dem0 vdd vdd_logic vss dem0 sel0 sel0_b level_up
xshift_dem1 vdd vdd_logic vss dem1 sel1 sel1_b level_up
xshift_dem2 vdd vdd_logic vss dem2 sel2 sel2_b level_up
xshift_dem3 vdd vdd_logic vss dem3 sel3 sel3_b level_up
xshift_dem4 vdd vdd_logic vss dem4 sel4 sel4_b level_up
xshift_dem5 vdd vdd_logic vss dem5 sel5 sel5_b level_up
xshift_dem6 vdd vdd_logic vss dem6 sel6 sel6_b level_up
xshift_dem7 vdd vdd_logic vss dem7 sel7 sel7_b level_up
xshift_dem8 vdd vdd_logic vss dem8 sel8 sel8_b level_up

* bipolar core and its loop
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base vss c_rep b_rep core_bjt
xloop vdd vss c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base
+ ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel0_b sel1_b sel2_b sel3_b sel4_b sel5_b sel6_b sel7_b sel8_b c_rep b_rep core_loop

* current steering, integrator and comparator
xsteer vdd vss ptat_gate vbe_gate pcas sum int_on int_on_b ref_on ref_on_b en en_b steering
xint vdd vss ibias_int sum vint vcm reset reset_b en en_b integrator
xcmp vdd vdd_logic vss ibias_cmp vint vcm cmp en en_b comparator
.ends gimslope_analog
