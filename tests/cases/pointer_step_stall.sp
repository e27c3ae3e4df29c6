Pointer-step stall reproducer: core, loop and steering with the converter's solver settings
* Not a bench and not run by CI. It repeats the solver stall of the whole-converter runs
* ("timestep too small" at 6.25e-21 s) in a block run of about three CPU minutes: run it as
* a deck bench of a scratch signoff configuration at slow, so that the core is the extracted
* one, and read "reached" (design notes, stalls at pointer steps). With level_up's pull-downs
* 2 um wide it stalled at slow and -40 C at 76.006 us, and typical and fast ran to 200 us; with
* the 6 um of the present cell it ran to 200 us at slow and -40 C (design notes, attempt 7).
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice
* supply ramp, enable and int_en high from the ramp on
vsup vdd 0 pwl(0 0 10u {vdd})
vicore vdd vdd_core 0
visteer vdd vdd_steer 0
ven en_src 0 pwl(0u 0 10u {vdd})
ren en_src en 1k
ven_b en_b_src 0 0
ren_b en_b_src en_b 1k
vint_en int_en_src 0 pwl(0u 0 10u {vdd})
rint_en int_en_src int_en 1k
vint_en_b int_en_b_src 0 0
rint_en_b int_en_b_src int_en_b 1k
vref_en ref_en_src 0 0
rref_en ref_en_src ref_en 1k
vref_en_b ref_en_b_src 0 pwl(0u 0 10u {vdd})
rref_en_b ref_en_b_src ref_en_b 1k
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})
* pointer: unit 0 is Q1 until 30 us, then the pointer steps every 2 us through units 1 to 8
* and 0, with 1 ns edges, as ROTATE steps it
vdem0 dem0_src 0 pulse(0 {vdd_logic} 4.6e-05 1n 1n 1.999e-06 1.8e-05)
vdem0b dem0_hold 0 pwl(0 0 10u {vdd_logic} 30u {vdd_logic} 30.001u 0)
bdem0 dem0_sum 0 v=v(dem0_src)+v(dem0_hold)
rdem0 dem0_sum dem0 1k
vdem1 dem1_src 0 pulse(0 {vdd_logic} 3e-05 1n 1n 1.999e-06 1.8e-05)
rdem1 dem1_src dem1 1k
vdem2 dem2_src 0 pulse(0 {vdd_logic} 3.2e-05 1n 1n 1.999e-06 1.8e-05)
rdem2 dem2_src dem2 1k
vdem3 dem3_src 0 pulse(0 {vdd_logic} 3.4e-05 1n 1n 1.999e-06 1.8e-05)
rdem3 dem3_src dem3 1k
vdem4 dem4_src 0 pulse(0 {vdd_logic} 3.6e-05 1n 1n 1.999e-06 1.8e-05)
rdem4 dem4_src dem4 1k
vdem5 dem5_src 0 pulse(0 {vdd_logic} 3.8e-05 1n 1n 1.999e-06 1.8e-05)
rdem5 dem5_src dem5 1k
vdem6 dem6_src 0 pulse(0 {vdd_logic} 4e-05 1n 1n 1.999e-06 1.8e-05)
rdem6 dem6_src dem6 1k
vdem7 dem7_src 0 pulse(0 {vdd_logic} 4.2e-05 1n 1n 1.999e-06 1.8e-05)
rdem7 dem7_src dem7 1k
vdem8 dem8_src 0 pulse(0 {vdd_logic} 4.4e-05 1n 1n 1.999e-06 1.8e-05)
rdem8 dem8_src dem8 1k
* circuit under test
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base 0 c_rep b_rep core_bjt
xloop vdd_core 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
xsteer vdd_steer 0 ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b steering

* bias loads standing for the integrator and comparator inputs
viint ibias_int ibias_int_load 0
vicmp ibias_cmp ibias_cmp_load 0
xlint ibias_int_load ibias_int_load 0 0 sg13_hv_nmos w=2u l=2u
xlcmp ibias_cmp_load ibias_cmp_load 0 0 sg13_hv_nmos w=2u l=2u

* test equipment: the integrator's virtual ground stood in by 1.8 V through 10 kOhm,
* ramped with the supply as the integrator's vcm would be
vsum sum_src 0 pwl(0 0 10u 1.8 520u 1.8 530u 0)
rsum sum sum_src 10k

* the solver settings of the converter benches
.options method=trap rshunt=1e12 reltol=5e-4 abstol=1e-9
.control
set num_threads=1
save v(e_q2)
tran 5n 200u 0 5n uic
let reached = time[length(time) - 1]
print reached
rusage all
.endc
.end
