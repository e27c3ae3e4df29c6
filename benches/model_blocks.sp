Gimslope model block runs: I_P and I_R over pointer, temperature and supply, and under droops
* run: by scripts/model_bench.tcl and scripts/agreement_bench.tcl (model_blocks::run)
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice

* supply: 3.3 V, swept to the supply ends at 27 C; droops of 100 mV, 2 ns every 50 ns (at
* both edges of the 10 MHz clock) from droop_start
.param supply=3.3 droop_start=1
vsup vdd_quiet 0 {supply}
vdroop vdd vdd_quiet pulse(0 -0.1 {droop_start} 0.5n 0.5n 1n 50n)
vlogic vdd_logic 0 {vdd_logic}

* configuration: pointer at unit pos, I_P into sum (ip_on = 1) or I_R into sum (ip_on = 0)
.param pos=0 ip_on=1

* logic-level control through the level shifters, as in the converter, each pin behind 1 kOhm
vbias bias_src 0 {vdd_logic}
rbias bias_src bias_en 1k
vint int_src 0 {ip_on*vdd_logic}
rint int_src int_en 1k
vref ref_src 0 {(1 - ip_on)*vdd_logic}
rref ref_src ref_en 1k
vdem0 dem0_src 0 {pos == 0 ? vdd_logic : 0}
rdem0 dem0_src dem0 1k
vdem1 dem1_src 0 {pos == 1 ? vdd_logic : 0}
rdem1 dem1_src dem1 1k
vdem2 dem2_src 0 {pos == 2 ? vdd_logic : 0}
rdem2 dem2_src dem2 1k
vdem3 dem3_src 0 {pos == 3 ? vdd_logic : 0}
rdem3 dem3_src dem3 1k
vdem4 dem4_src 0 {pos == 4 ? vdd_logic : 0}
rdem4 dem4_src dem4 1k
vdem5 dem5_src 0 {pos == 5 ? vdd_logic : 0}
rdem5 dem5_src dem5 1k
vdem6 dem6_src 0 {pos == 6 ? vdd_logic : 0}
rdem6 dem6_src dem6 1k
vdem7 dem7_src 0 {pos == 7 ? vdd_logic : 0}
rdem7 dem7_src dem7 1k
vdem8 dem8_src 0 {pos == 8 ? vdd_logic : 0}
rdem8 dem8_src dem8 1k

xshift_bias vdd vdd_logic 0 bias_en en en_b level_up
xshift_int vdd vdd_logic 0 int_en int_on int_on_b level_up
xshift_ref vdd vdd_logic 0 ref_en ref_on ref_on_b level_up

* circuit under test
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base 0 c_rep b_rep core_bjt
xloop vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base
+ ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
xsteer vdd 0 ptat_gate vbe_gate pcas sum int_on int_on_b ref_on ref_on_b en en_b steering

* bias loads standing for the integrator and comparator inputs
xlint ibias_int ibias_int 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test equipment: the integrator's virtual ground stood in by 1.8 V through 10 kOhm
vsum sum_src 0 1.8
rsum sum_src sum 10k

* operating-point hints, so the solver finds the running state and not the all-off one
* The first configuration starts from rough hints, every later one from the last operating
* point at 27 C and 3.0 V (hint_run = 1), as in the mismatch bench.
.param hint_run=0
.param hint1=0 hint2=0 hint3=0 hint4=0 hint5=0 hint6=0 hint7=0 hint8=0 hint9=0 hint10=0 hint11=0 hint12=0 hint13=0
.param hint14=0 hint15=0 hint16=0 hint17=0 hint18=0 hint19=0 hint20=0 hint21=0 hint22=0 hint23=0 hint24=0 hint25=0 hint26=0
.param hint27=0 hint28=0 hint29=0 hint30=0 hint31=0 hint32=0 hint33=0 hint34=0 hint35=0 hint36=0
.if (hint_run == 0)
.nodeset v(base)=0.66 v(e_q2)=0.055 v(ptat_gate)={supply-1.11} v(vbe_gate)={supply-1.11}
.nodeset v(pcas)={supply-1.59} v(xloop.vcas)=1.7 v(xloop.nb)=0.9 v(xloop.sub)={supply} v(xloop.x)=1.5
.nodeset v(xloop.p1)={supply-0.574} v(xloop.p2)={supply-0.574} v(sum)=1.79
.nodeset v(c_rep)=0.9 v(xloop.g_rep)=1.22 v(b_rep)=0.66 v(xloop.ibr)={supply-0.6} v(xloop.rp)={supply-0.58}
.nodeset v(xsteer.nin)=1.5 v(xsteer.ncas)=1.78 v(xsteer.nim)=0.82 v(xsteer.nom)=0.82 v(xsteer.nb1)=0.99
.else
.nodeset v(base)={hint1} v(e_q2)={hint2} v(ptat_gate)={hint3} v(vbe_gate)={hint4} v(pcas)={hint5}
.nodeset v(c_rep)={hint6} v(b_rep)={hint7} v(ibias_int)={hint8} v(ibias_cmp)={hint9} v(sum)={hint10}
.nodeset v(xloop.x)={hint11} v(xloop.vcas)={hint12} v(xloop.nb)={hint13} v(xloop.sub)={hint14} v(xloop.p1)={hint15}
.nodeset v(xloop.p2)={hint16} v(xloop.g_rep)={hint17} v(xloop.ibr)={hint18} v(xloop.rp)={hint19} v(xloop.trg)={hint20}
.nodeset v(xloop.tr1)={hint21} v(xsteer.nin)={hint22} v(xsteer.ncas)={hint23} v(xsteer.nim)={hint24} v(xsteer.nom)={hint25}
.nodeset v(xsteer.nb1)={hint26} v(xsteer.pi)={hint27} v(xsteer.pk)={hint28} v(xsteer.pv)={hint29}
.nodeset v(xloop.pi1)={hint30} v(xloop.pi1v)={hint31} v(xloop.pi2)={hint32} v(xloop.pi2v)={hint33}
.nodeset v(xloop.enf)={hint34} v(xloop.enf_b)={hint35} v(xbjt.r1m)={hint36}
.endif
.nodeset v(xsteer.ip)=1.84 v(xsteer.ir)={ip_on ? 1.68 : 1.78} v(xsteer.dump_p)={ip_on ? 0.19 : 1.84}
.nodeset v(xsteer.dump_r)={ip_on ? 1.69 : supply} v(xsteer.dr1)={ip_on ? supply - 0.66 : supply}
.nodeset v(xsteer.dp1)={ip_on ? 0.08 : 0.81}

* the steering's level shifters
.nodeset v(xshift_bias.left)=0 v(xshift_bias.right)={supply} v(en)={supply} v(en_b)=0
.nodeset v(xshift_int.left)={ip_on ? 0 : supply} v(xshift_int.right)={ip_on ? supply : 0}
.nodeset v(int_on)={ip_on ? supply : 0} v(int_on_b)={ip_on ? 0 : supply}
.nodeset v(xshift_ref.left)={ip_on ? supply : 0} v(xshift_ref.right)={ip_on ? 0 : supply}
.nodeset v(ref_on)={ip_on ? 0 : supply} v(ref_on_b)={ip_on ? supply : 0}

* the unit that is Q1 and its level shifter, for the pointer at pos
.nodeset v(c0)={(pos == 0) ? 0.9 : 0.97} v(e0)={(pos == 0) ? 0 : 0.055}
.nodeset v(xloop.xunit0.g1)={(pos == 0) ? 1.7 : 0} v(xloop.xunit0.g2)={(pos == 0) ? 0 : 1.7}
.nodeset v(xloop.xunit0.sel)={(pos == 0) ? supply : 0} v(xloop.xunit0.sel_b)={(pos == 0) ? 0 : supply}
.nodeset v(xloop.xunit0.xshift.left)={(pos == 0) ? 0 : supply} v(xloop.xunit0.xshift.right)={(pos == 0) ? supply : 0}
.nodeset v(c1)={(pos == 1) ? 0.9 : 0.97} v(e1)={(pos == 1) ? 0 : 0.055}
.nodeset v(xloop.xunit1.g1)={(pos == 1) ? 1.7 : 0} v(xloop.xunit1.g2)={(pos == 1) ? 0 : 1.7}
.nodeset v(xloop.xunit1.sel)={(pos == 1) ? supply : 0} v(xloop.xunit1.sel_b)={(pos == 1) ? 0 : supply}
.nodeset v(xloop.xunit1.xshift.left)={(pos == 1) ? 0 : supply} v(xloop.xunit1.xshift.right)={(pos == 1) ? supply : 0}
.nodeset v(c2)={(pos == 2) ? 0.9 : 0.97} v(e2)={(pos == 2) ? 0 : 0.055}
.nodeset v(xloop.xunit2.g1)={(pos == 2) ? 1.7 : 0} v(xloop.xunit2.g2)={(pos == 2) ? 0 : 1.7}
.nodeset v(xloop.xunit2.sel)={(pos == 2) ? supply : 0} v(xloop.xunit2.sel_b)={(pos == 2) ? 0 : supply}
.nodeset v(xloop.xunit2.xshift.left)={(pos == 2) ? 0 : supply} v(xloop.xunit2.xshift.right)={(pos == 2) ? supply : 0}
.nodeset v(c3)={(pos == 3) ? 0.9 : 0.97} v(e3)={(pos == 3) ? 0 : 0.055}
.nodeset v(xloop.xunit3.g1)={(pos == 3) ? 1.7 : 0} v(xloop.xunit3.g2)={(pos == 3) ? 0 : 1.7}
.nodeset v(xloop.xunit3.sel)={(pos == 3) ? supply : 0} v(xloop.xunit3.sel_b)={(pos == 3) ? 0 : supply}
.nodeset v(xloop.xunit3.xshift.left)={(pos == 3) ? 0 : supply} v(xloop.xunit3.xshift.right)={(pos == 3) ? supply : 0}
.nodeset v(c4)={(pos == 4) ? 0.9 : 0.97} v(e4)={(pos == 4) ? 0 : 0.055}
.nodeset v(xloop.xunit4.g1)={(pos == 4) ? 1.7 : 0} v(xloop.xunit4.g2)={(pos == 4) ? 0 : 1.7}
.nodeset v(xloop.xunit4.sel)={(pos == 4) ? supply : 0} v(xloop.xunit4.sel_b)={(pos == 4) ? 0 : supply}
.nodeset v(xloop.xunit4.xshift.left)={(pos == 4) ? 0 : supply} v(xloop.xunit4.xshift.right)={(pos == 4) ? supply : 0}
.nodeset v(c5)={(pos == 5) ? 0.9 : 0.97} v(e5)={(pos == 5) ? 0 : 0.055}
.nodeset v(xloop.xunit5.g1)={(pos == 5) ? 1.7 : 0} v(xloop.xunit5.g2)={(pos == 5) ? 0 : 1.7}
.nodeset v(xloop.xunit5.sel)={(pos == 5) ? supply : 0} v(xloop.xunit5.sel_b)={(pos == 5) ? 0 : supply}
.nodeset v(xloop.xunit5.xshift.left)={(pos == 5) ? 0 : supply} v(xloop.xunit5.xshift.right)={(pos == 5) ? supply : 0}
.nodeset v(c6)={(pos == 6) ? 0.9 : 0.97} v(e6)={(pos == 6) ? 0 : 0.055}
.nodeset v(xloop.xunit6.g1)={(pos == 6) ? 1.7 : 0} v(xloop.xunit6.g2)={(pos == 6) ? 0 : 1.7}
.nodeset v(xloop.xunit6.sel)={(pos == 6) ? supply : 0} v(xloop.xunit6.sel_b)={(pos == 6) ? 0 : supply}
.nodeset v(xloop.xunit6.xshift.left)={(pos == 6) ? 0 : supply} v(xloop.xunit6.xshift.right)={(pos == 6) ? supply : 0}
.nodeset v(c7)={(pos == 7) ? 0.9 : 0.97} v(e7)={(pos == 7) ? 0 : 0.055}
.nodeset v(xloop.xunit7.g1)={(pos == 7) ? 1.7 : 0} v(xloop.xunit7.g2)={(pos == 7) ? 0 : 1.7}
.nodeset v(xloop.xunit7.sel)={(pos == 7) ? supply : 0} v(xloop.xunit7.sel_b)={(pos == 7) ? 0 : supply}
.nodeset v(xloop.xunit7.xshift.left)={(pos == 7) ? 0 : supply} v(xloop.xunit7.xshift.right)={(pos == 7) ? supply : 0}
.nodeset v(c8)={(pos == 8) ? 0.9 : 0.97} v(e8)={(pos == 8) ? 0 : 0.055}
.nodeset v(xloop.xunit8.g1)={(pos == 8) ? 1.7 : 0} v(xloop.xunit8.g2)={(pos == 8) ? 0 : 1.7}
.nodeset v(xloop.xunit8.sel)={(pos == 8) ? supply : 0} v(xloop.xunit8.sel_b)={(pos == 8) ? 0 : supply}
.nodeset v(xloop.xunit8.xshift.left)={(pos == 8) ? 0 : supply} v(xloop.xunit8.xshift.right)={(pos == 8) ? supply : 0}

* 1 TOhm node shunts, as in the mismatch bench
.option itl1=2000 itl2=500 rshunt=1e12

.control
set num_threads=1

* A failed operating point must stop the run, so the transient fallback is off.
optran 1 1 1 0 10u 0

set hint_nodes = ( base e_q2 ptat_gate vbe_gate pcas c_rep b_rep ibias_int
+ ibias_cmp sum xloop.x xloop.vcas xloop.nb xloop.sub xloop.p1 xloop.p2
+ xloop.g_rep xloop.ibr xloop.rp xloop.trg xloop.tr1 xsteer.nin xsteer.ncas xsteer.nim
+ xsteer.nom xsteer.nb1 xsteer.pi xsteer.pk xsteer.pv
+ xloop.pi1 xloop.pi1v xloop.pi2 xloop.pi2v xloop.enf xloop.enf_b xbjt.r1m )

* Each configuration is a fresh parse, so that the hints follow the pointer. Its 27 C point
* is an operating point there. The supply ends come from sweeps of the supply from that
* point, and the other temperatures from two sweeps from 20 C in 5 C steps, on which the
* table's temperatures lie. A fresh operating point at another supply or temperature needed
* gmin stepping, which took about 40 s each time (design notes).
foreach k 0 1 2 3 4 5 6 7 8
  foreach ip_on 1 0
    alterparam pos = $k
    alterparam ip_on = $ip_on
    reset
    optran 1 1 1 0 10u 0
    option temp=27
    op
    if length(i(vsum)) ne 1
      echo "model_blocks: no operating point with the pointer at $k"
      quit 1
    end
    set sign = -1
    set kind = ir
    if $ip_on eq 1
      set sign = 1
      set kind = ip
    end
    let value = $sign*i(vsum)
    echo "block current $kind $k 27 3.3 $&value"

    * the next configuration starts from this one
    let index = 1
    foreach node $hint_nodes
      let hint = v($node)
      alterparam hint$&index = $&hint
      let index = index + 1
    end

    dc vsup 3.3 3.0 -0.05
    if length(i(vsum)) ne 7
      echo "model_blocks: the supply sweep to 3.0 V stopped with the pointer at $k"
      quit 1
    end
    let value = $sign*i(vsum)[6]
    echo "block current $kind $k 27 3.0 $&value"
    dc vsup 3.3 3.6 0.05
    if length(i(vsum)) ne 7
      echo "model_blocks: the supply sweep to 3.6 V stopped with the pointer at $k"
      quit 1
    end
    let value = $sign*i(vsum)[6]
    echo "block current $kind $k 27 3.6 $&value"

    dc temp 20 125 5
    if length(i(vsum)) ne 22
      echo "model_blocks: the sweep up from 20 C stopped with the pointer at $k"
      quit 1
    end
    foreach point 0 3 6 9 12 15 18 21
      let value = $sign*i(vsum)[$point]
      let celsius = 20 + 5*$point
      echo "block current $kind $k $&celsius 3.3 $&value"
    end
    dc temp 20 -40 -5
    if length(i(vsum)) ne 13
      echo "model_blocks: the sweep down from 20 C stopped with the pointer at $k"
      quit 1
    end
    foreach point 3 6 9 12
      let value = $sign*i(vsum)[$point]
      let celsius = 20 - 5*$point
      echo "block current $kind $k $&celsius 3.3 $&value"
    end
    alterparam hint_run = 1
  end
end

* Droops at pointer 0 and 27 C: the mean current over whole clock periods, quiet from 0.1 to
* 0.5 us, and with a droop at every edge from 4.5 to 10.5 us. The core's shift under droops
* decays over microseconds (+0.11 % in I_P 1 us after they start, +0.03 % after 10 us, at
* typical), so the window is what a long code sees, not the first microsecond.
foreach ip_on 1 0
  alterparam pos = 0
  alterparam ip_on = $ip_on
  alterparam droop_start = 0.5025u
  reset
  optran 1 1 1 0 10u 0
  option temp=27
  tran 1n 10.5u 0 5n
  if time[length(time) - 1] lt 10.5u
    echo "model_blocks: the droop run stopped"
    quit 1
  end
  set sign = -1
  set kind = ir
  if $ip_on eq 1
    set sign = 1
    set kind = ip
  end
  meas tran quiet avg i(vsum) from=0.1u to=0.5u
  meas tran drooped avg i(vsum) from=4.5u to=10.5u
  let quiet_value = $sign*quiet
  let drooped_value = $sign*drooped
  echo "block droop $kind 27 $&quiet_value $&drooped_value"
end
rusage totiter
echo "block done"
.endc
.end
