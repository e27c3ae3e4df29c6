Gimslope core under supply droops: I_P and I_R quiet and with droops at every clock edge
* run: make bench B=core_spike C=typical
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice

* supplies; droops of 100 mV, 2 ns on vdd at both clock edges from droop_start on
.param droop_start=60u
vsup vdd_quiet 0 pwl(0 0 10u {vdd})
vdroop vdd vdd_quiet pulse(0 -0.1 {droop_start} 0.5n 0.5n 1n 50n)
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})

* logic-level control through the level shifters, as in the converter
* I_P into sum from 10 us, I_R from 50 us, I_P again from 60 us and I_R from 80 us
vbias bias_src 0 pwl(0 0 10u 0 10.001u {vdd_logic})
rbias bias_src bias_en 1k
vint int_src 0 pwl(0 0 10u 0 10.001u {vdd_logic} 50u {vdd_logic} 50.001u 0 60u 0 60.001u {vdd_logic} 80u {vdd_logic} 80.001u 0)
rint int_src int_en 1k
vref ref_src 0 pwl(0 0 50u 0 50.001u {vdd_logic} 60u {vdd_logic} 60.001u 0 80u 0 80.001u {vdd_logic})
rref ref_src ref_en 1k
vdem0 dem0_src 0 pwl(0 0 10u {vdd_logic})
rdem0 dem0_src dem0 1k
rdem1 dem1 0 1k
rdem2 dem2 0 1k
rdem3 dem3 0 1k
rdem4 dem4 0 1k
rdem5 dem5 0 1k
rdem6 dem6 0 1k
rdem7 dem7 0 1k
rdem8 dem8 0 1k

xshift_bias vdd vdd_logic 0 bias_en en en_b level_up
xshift_int vdd vdd_logic 0 int_en int_on int_on_b level_up
xshift_ref vdd vdd_logic 0 ref_en ref_on ref_on_b level_up

* core, loop and steering
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base 0 c_rep b_rep core_bjt
xloop vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base
+ ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
xsteer vdd 0 ptat_gate vbe_gate pcas sum int_on int_on_b ref_on ref_on_b en en_b steering

* bias loads standing for the integrator and comparator inputs
xlint ibias_int ibias_int 0 0 sg13_hv_nmos w=4u l=2u
xlcmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=4u l=2u

* test equipment: the integrator's virtual ground, 1.8 V through 10 kOhm
vsum sum_src 0 pwl(0 0 10u 1.8)
rsum sum sum_src 10k

.option rshunt=1e12

.control
set num_threads=1
save v(e_q2) i(vsum)
tran 1n 90u 0 10n uic
rusage all

meas tran r1_quiet avg v(e_q2) from=45u to=50u
meas tran ip_quiet avg i(vsum) from=45u to=50u
meas tran ir_quiet avg i(vsum) from=55u to=60u
meas tran r1_droop avg v(e_q2) from=75u to=80u
meas tran ip_droop avg i(vsum) from=75u to=80u
meas tran ir_droop avg i(vsum) from=85u to=90u
let ip_quiet_ua = 1e6*ip_quiet
let ir_quiet_ua = -1e6*ir_quiet
let ip_droop_ua = 1e6*ip_droop
let ir_droop_ua = -1e6*ir_droop
let r1_shift_pct = 100*(r1_droop/r1_quiet - 1)
let ip_shift_pct = 100*(ip_droop/ip_quiet - 1)
let ir_shift_pct = 100*(ir_droop/ir_quiet - 1)
let mu_shift_pct = 100*((ip_droop/ir_droop)/(ip_quiet/ir_quiet) - 1)
print ip_quiet_ua ir_quiet_ua ip_droop_ua ir_droop_ua
print r1_shift_pct ip_shift_pct ir_shift_pct mu_shift_pct
.endc
.end
