* Gimslope analog top: connects the leaf cells, holds no device of its own
.subckt gimslope_analog vdd vdd_logic vss bias_en int_en ref_en int_reset
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 cmp

* control lines into the 3.3 V domain
xshift_bias vdd vdd_logic vss bias_en en en_b level_up
xshift_int vdd vdd_logic vss int_en int_on int_on_b level_up
xshift_ref vdd vdd_logic vss ref_en ref_on ref_on_b level_up
xshift_reset vdd vdd_logic vss int_reset reset reset_b level_up

* bipolar core and its loop
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base vss c_rep b_rep core_bjt
xloop vdd vss c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base
+ ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop

* current steering, integrator and comparator
xsteer vdd vss ptat_gate vbe_gate pcas sum int_on int_on_b ref_on ref_on_b en en_b steering
xint vdd vss ibias_int sum vint vcm reset reset_b en en_b integrator
xcmp vdd vdd_logic vss ibias_cmp vint vcm cmp en en_b comparator
.ends gimslope_analog
