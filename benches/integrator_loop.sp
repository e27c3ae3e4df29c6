Gimslope integrator loop gain, loaded by the comparator and driven by the steering block
* run: signoff sim signoff/gimslope.toml integrator_loop --corner typical
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice

* supplies
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd_logic}

* control pins: enabled, out of reset, pointer at unit 0 (at logic level), I_P into sum, I_R into dump
* (DC levels, each through its own series resistor)
Ven en_src 0 {vdd}
Ren en_src en 1k
Ven_b en_b_src 0 0
Ren_b en_b_src en_b 1k
Vreset reset_src 0 0
Rreset reset_src reset 1k
Vreset_b reset_b_src 0 {vdd}
Rreset_b reset_b_src reset_b 1k
Vint_en int_en_src 0 {vdd}
Rint_en int_en_src int_en 1k
Vint_en_b int_en_b_src 0 0
Rint_en_b int_en_b_src int_en_b 1k
Vref_en ref_en_src 0 0
Rref_en ref_en_src ref_en 1k
Vref_en_b ref_en_b_src 0 {vdd}
Rref_en_b ref_en_b_src ref_en_b 1k
Vdem0 dem0_src 0 {vdd_logic}
Rdem0 dem0_src dem0 1k
Vdem1 dem1_src 0 0
Rdem1 dem1_src dem1 1k
Vdem2 dem2_src 0 0
Rdem2 dem2_src dem2 1k
Vdem3 dem3_src 0 0
Rdem3 dem3_src dem3 1k
Vdem4 dem4_src 0 0
Rdem4 dem4_src dem4 1k
Vdem5 dem5_src 0 0
Rdem5 dem5_src dem5 1k
Vdem6 dem6_src 0 0
Rdem6 dem6_src dem6 1k
Vdem7 dem7_src 0 0
Rdem7 dem7_src dem7 1k
Vdem8 dem8_src 0 0
Rdem8 dem8_src dem8 1k

* core and steering, I_P into sum
Xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base 0 c_rep b_rep core_bjt
Xloop vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
Xsteer vdd 0 ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b steering

* integrator, biased from the core
Xint vdd 0 ibias_int sum vint vcm reset reset_b en en_b integrator

* comparator and the kit cell that it drives
Xcmp vdd vdd_logic 0 ibias_cmp vint vcm cmp en en_b comparator
Xsync sync cmp vdd_logic 0 sg13g2_buf_1
Cwire_vint vint 0 50f
Cwire_vcm vcm 0 50f
Cwire_cmp cmp 0 10f
Cwire_sync sync 0 5f

* DC path for the operating point only
* It holds sum at vint and is part of the passive network below, so it leaves the loop gain alone.
Ldc vint sum 1e6

* test currents into sum and vint
Itest_sum 0 sum dc 0 ac 0
Itest_vint 0 vint dc 0 ac 0

* operating-point hints
* The first set holds at 27 C at every corner. Away from 27 C the deck sweeps the temperature
* from there and reruns with the sweep's last point as hints (hint_run = 1), because rough
* hints did not converge at -40 and 125 C.
.param hint_run=0
.param hint1=0 hint2=0 hint3=0 hint4=0 hint5=0 hint6=0 hint7=0 hint8=0 hint9=0 hint10=0 hint11=0 hint12=0
.param hint13=0 hint14=0 hint15=0 hint16=0 hint17=0 hint18=0 hint19=0 hint20=0 hint21=0 hint22=0 hint23=0 hint24=0
.param hint25=0 hint26=0 hint27=0 hint28=0 hint29=0 hint30=0 hint31=0 hint32=0 hint33=0 hint34=0 hint35=0 hint36=0
.param hint37=0 hint38=0 hint39=0 hint40=0 hint41=0 hint42=0 hint43=0 hint44=0 hint45=0 hint46=0 hint47=0 hint48=0
.param hint49=0 hint50=0 hint51=0 hint52=0 hint53=0 hint54=0 hint55=0 hint56=0 hint57=0 hint58=0 hint59=0 hint60=0
.param hint61=0 hint62=0 hint63=0 hint64=0 hint65=0 hint66=0 hint67=0 hint68=0 hint69=0 hint70=0 hint71=0 hint72=0
.param hint73=0 hint74=0 hint75=0 hint76=0 hint77=0 hint78=0 hint79=0 hint80=0 hint81=0 hint82=0 hint83=0 hint84=0
.param hint85=0 hint86=0 hint87=0 hint88=0 hint89=0 hint90=0 hint91=0 hint92=0 hint93=0 hint94=0 hint95=0 hint96=0
.param hint97=0 hint98=0 hint99=0 hint100=0 hint101=0 hint102=0 hint103=0 hint104=0 hint105=0 hint106=0 hint107=0 hint108=0
.param hint109=0 hint110=0 hint111=0 hint112=0 hint113=0 hint114=0 hint115=0 hint116=0 hint117=0 hint118=0 hint119=0 hint120=0
.param hint121=0 hint122=0 hint123=0 hint124=0 hint125=0 hint126=0 hint127=0 hint128=0 hint129=0 hint130=0 hint131=0 hint132=0
.param hint133=0 hint134=0 hint135=0 hint136=0 hint137=0 hint138=0
.param hint139=0 hint140=0 hint141=0 hint142=0 hint143=0 hint144=0 hint145=0 hint146=0 hint147=0 hint148=0 hint149=0 hint150=0
.param hint151=0 hint152=0 hint153=0
.if (hint_run == 0)
.nodeset v(base)=0.66 v(e_q2)=0.055 v(ptat_gate)={vdd-1.11} v(vbe_gate)={vdd-1.11}
.nodeset v(pcas)={vdd-1.59} v(xloop.vcas)=1.7 v(xloop.nb)=0.9 v(xloop.sub)={vdd} v(xloop.x)=1.5
.nodeset v(xloop.p1)={vdd-0.574} v(xloop.p2)={vdd-0.574}
.nodeset v(c_rep)=0.9 v(xloop.g_rep)=1.22 v(b_rep)=0.66 v(xloop.ibr)={vdd-0.6} v(xloop.rp)={vdd-0.58}
.nodeset v(xsteer.nin)=1.5 v(xsteer.ncas)=1.78 v(xsteer.nim)=0.82 v(xsteer.nom)=0.82 v(xsteer.nb1)=0.99
.nodeset v(xsteer.ip)=1.8 v(xsteer.ir)=1.7 v(xsteer.dump_p)=0.2 v(xsteer.dump_r)=1.69 v(xsteer.dp1)=0.1
.nodeset v(c0)=0.9 v(c1)=0.97 v(c2)=0.97 v(c3)=0.97 v(c4)=0.97 v(c5)=0.97 v(c6)=0.97 v(c7)=0.97 v(c8)=0.97
.nodeset v(sum)=1.8 v(vint)=1.8 v(vcm)=1.8
.nodeset v(ibias_int)=0.75 v(ibias_cmp)=0.75 v(xint.pbias)={vdd-0.92} v(xint.pcas)={vdd-1.45} v(xint.ncas)=1.05
.nodeset v(xint.mirror)=0.74 v(xint.tail)=0.92 v(xint.fold_out)={vdd-0.46} v(xint.fold_ref)={vdd-0.45}
.nodeset v(xint.sink_out)=0.28 v(xint.sink_ref)=0.28 v(xint.vcm_foot)=0.73
.nodeset v(xloop.xunit0.g1)=1.7 v(xloop.xunit0.g2)=0 v(xloop.xunit0.sel)={vdd} v(xloop.xunit0.sel_b)=0
.nodeset v(xloop.xunit0.xshift.left)=0 v(xloop.xunit0.xshift.right)={vdd} v(e0)=0
.nodeset v(xloop.xunit1.g1)=0 v(xloop.xunit1.g2)=1.7 v(xloop.xunit1.sel)=0 v(xloop.xunit1.sel_b)={vdd}
.nodeset v(xloop.xunit1.xshift.left)={vdd} v(xloop.xunit1.xshift.right)=0 v(e1)=0.055
.nodeset v(xloop.xunit2.g1)=0 v(xloop.xunit2.g2)=1.7 v(xloop.xunit2.sel)=0 v(xloop.xunit2.sel_b)={vdd}
.nodeset v(xloop.xunit2.xshift.left)={vdd} v(xloop.xunit2.xshift.right)=0 v(e2)=0.055
.nodeset v(xloop.xunit3.g1)=0 v(xloop.xunit3.g2)=1.7 v(xloop.xunit3.sel)=0 v(xloop.xunit3.sel_b)={vdd}
.nodeset v(xloop.xunit3.xshift.left)={vdd} v(xloop.xunit3.xshift.right)=0 v(e3)=0.055
.nodeset v(xloop.xunit4.g1)=0 v(xloop.xunit4.g2)=1.7 v(xloop.xunit4.sel)=0 v(xloop.xunit4.sel_b)={vdd}
.nodeset v(xloop.xunit4.xshift.left)={vdd} v(xloop.xunit4.xshift.right)=0 v(e4)=0.055
.nodeset v(xloop.xunit5.g1)=0 v(xloop.xunit5.g2)=1.7 v(xloop.xunit5.sel)=0 v(xloop.xunit5.sel_b)={vdd}
.nodeset v(xloop.xunit5.xshift.left)={vdd} v(xloop.xunit5.xshift.right)=0 v(e5)=0.055
.nodeset v(xloop.xunit6.g1)=0 v(xloop.xunit6.g2)=1.7 v(xloop.xunit6.sel)=0 v(xloop.xunit6.sel_b)={vdd}
.nodeset v(xloop.xunit6.xshift.left)={vdd} v(xloop.xunit6.xshift.right)=0 v(e6)=0.055
.nodeset v(xloop.xunit7.g1)=0 v(xloop.xunit7.g2)=1.7 v(xloop.xunit7.sel)=0 v(xloop.xunit7.sel_b)={vdd}
.nodeset v(xloop.xunit7.xshift.left)={vdd} v(xloop.xunit7.xshift.right)=0 v(e7)=0.055
.nodeset v(xloop.xunit8.g1)=0 v(xloop.xunit8.g2)=1.7 v(xloop.xunit8.sel)=0 v(xloop.xunit8.sel_b)={vdd}
.nodeset v(xloop.xunit8.xshift.left)={vdd} v(xloop.xunit8.xshift.right)=0 v(e8)=0.055
.else
.nodeset v(base)={hint1} v(e_q2)={hint2} v(c0)={hint3} v(c1)={hint4}
.nodeset v(c2)={hint5} v(c3)={hint6} v(c4)={hint7} v(c5)={hint8}
.nodeset v(c6)={hint9} v(c7)={hint10} v(c8)={hint11} v(e0)={hint12}
.nodeset v(e1)={hint13} v(e2)={hint14} v(e3)={hint15} v(e4)={hint16}
.nodeset v(e5)={hint17} v(e6)={hint18} v(e7)={hint19} v(e8)={hint20}
.nodeset v(c_rep)={hint21} v(b_rep)={hint22} v(ptat_gate)={hint23} v(vbe_gate)={hint24}
.nodeset v(pcas)={hint25} v(ibias_int)={hint26} v(ibias_cmp)={hint27} v(sum)={hint28}
.nodeset v(vint)={hint29} v(vcm)={hint30} v(cmp)={hint31} v(sync)={hint32}
.nodeset v(xsteer.dp1)={hint33} v(xsteer.dr1)={hint34} v(xsteer.dump_p)={hint35} v(xsteer.dump_r)={hint36}
.nodeset v(xsteer.ip)={hint37} v(xsteer.ir)={hint38} v(xsteer.nb1)={hint39} v(xsteer.ncas)={hint40}
.nodeset v(xsteer.nim)={hint41} v(xsteer.nin)={hint42} v(xsteer.nom)={hint43} v(xsteer.pi)={hint44}
.nodeset v(xsteer.pk)={hint45} v(xsteer.pv)={hint46} v(xint.fold_out)={hint47} v(xint.fold_ref)={hint48}
.nodeset v(xint.mirror)={hint49} v(xint.ncas)={hint50} v(xint.pbias)={hint51} v(xint.pcas)={hint52}
.nodeset v(xint.sink_out)={hint53} v(xint.sink_ref)={hint54} v(xint.tail)={hint55} v(xint.vcm_foot)={hint56}
.nodeset v(xloop.xunit0.g1)={hint57} v(xloop.xunit0.g2)={hint58}
.nodeset v(xloop.xunit0.sel)={hint59} v(xloop.xunit0.sel_b)={hint60} v(xloop.xunit0.xshift.left)={hint61} v(xloop.xunit0.xshift.right)={hint62}
.nodeset v(xloop.xunit0.xshift.out_mid)={hint63} v(xloop.xunit0.xshift.out_b_mid)={hint64} v(xloop.xunit1.g1)={hint65} v(xloop.xunit1.g2)={hint66}
.nodeset v(xloop.xunit1.sel)={hint67} v(xloop.xunit1.sel_b)={hint68} v(xloop.xunit1.xshift.left)={hint69} v(xloop.xunit1.xshift.right)={hint70}
.nodeset v(xloop.xunit1.xshift.out_mid)={hint71} v(xloop.xunit1.xshift.out_b_mid)={hint72} v(xloop.xunit2.g1)={hint73} v(xloop.xunit2.g2)={hint74}
.nodeset v(xloop.xunit2.sel)={hint75} v(xloop.xunit2.sel_b)={hint76} v(xloop.xunit2.xshift.left)={hint77} v(xloop.xunit2.xshift.right)={hint78}
.nodeset v(xloop.xunit2.xshift.out_mid)={hint79} v(xloop.xunit2.xshift.out_b_mid)={hint80} v(xloop.xunit3.g1)={hint81} v(xloop.xunit3.g2)={hint82}
.nodeset v(xloop.xunit3.sel)={hint83} v(xloop.xunit3.sel_b)={hint84} v(xloop.xunit3.xshift.left)={hint85} v(xloop.xunit3.xshift.right)={hint86}
.nodeset v(xloop.xunit3.xshift.out_mid)={hint87} v(xloop.xunit3.xshift.out_b_mid)={hint88} v(xloop.xunit4.g1)={hint89} v(xloop.xunit4.g2)={hint90}
.nodeset v(xloop.xunit4.sel)={hint91} v(xloop.xunit4.sel_b)={hint92} v(xloop.xunit4.xshift.left)={hint93} v(xloop.xunit4.xshift.right)={hint94}
.nodeset v(xloop.xunit4.xshift.out_mid)={hint95} v(xloop.xunit4.xshift.out_b_mid)={hint96} v(xloop.xunit5.g1)={hint97} v(xloop.xunit5.g2)={hint98}
.nodeset v(xloop.xunit5.sel)={hint99} v(xloop.xunit5.sel_b)={hint100} v(xloop.xunit5.xshift.left)={hint101} v(xloop.xunit5.xshift.right)={hint102}
.nodeset v(xloop.xunit5.xshift.out_mid)={hint103} v(xloop.xunit5.xshift.out_b_mid)={hint104} v(xloop.xunit6.g1)={hint105} v(xloop.xunit6.g2)={hint106}
.nodeset v(xloop.xunit6.sel)={hint107} v(xloop.xunit6.sel_b)={hint108} v(xloop.xunit6.xshift.left)={hint109} v(xloop.xunit6.xshift.right)={hint110}
.nodeset v(xloop.xunit6.xshift.out_mid)={hint111} v(xloop.xunit6.xshift.out_b_mid)={hint112} v(xloop.xunit7.g1)={hint113} v(xloop.xunit7.g2)={hint114}
.nodeset v(xloop.xunit7.sel)={hint115} v(xloop.xunit7.sel_b)={hint116} v(xloop.xunit7.xshift.left)={hint117} v(xloop.xunit7.xshift.right)={hint118}
.nodeset v(xloop.xunit7.xshift.out_mid)={hint119} v(xloop.xunit7.xshift.out_b_mid)={hint120} v(xloop.xunit8.g1)={hint121} v(xloop.xunit8.g2)={hint122}
.nodeset v(xloop.xunit8.sel)={hint123} v(xloop.xunit8.sel_b)={hint124} v(xloop.xunit8.xshift.left)={hint125} v(xloop.xunit8.xshift.right)={hint126}
.nodeset v(xloop.xunit8.xshift.out_mid)={hint127} v(xloop.xunit8.xshift.out_b_mid)={hint128}
.nodeset v(xloop.p1)={hint129} v(xloop.p2)={hint130} v(xloop.x)={hint131} v(xloop.vcas)={hint132}
.nodeset v(xloop.nb)={hint133} v(xloop.sub)={hint134} v(xloop.rp)={hint135} v(xloop.g_rep)={hint136}
.nodeset v(xloop.ibr)={hint137} v(xloop.pi1)={hint138} v(xloop.pi1v)={hint139} v(xloop.pi2)={hint140}
.nodeset v(xloop.pi2v)={hint141} v(xloop.tr1)={hint142} v(xloop.trg)={hint143} v(xloop.enf)={hint144}
.nodeset v(xloop.enf_b)={hint145} v(xbjt.r1m)={hint146} v(xcmp.tail)={hint147} v(xcmp.stage1)={hint148}
.nodeset v(xcmp.load)={hint149} v(xcmp.stage2)={hint150} v(xcmp.decision)={hint151} v(xcmp.out_mid)={hint152}
.nodeset v(xsync.net1)={hint153}
.endif
* The 1 TOhm shunts stand for junction leakage, as in the converter decks. Without them the
* operating point at the slow corner and 27 C did not converge from the first hint set (a
* singular matrix at an internal node of R1). The hinted run away from 27 C has 1e20 Ohm
* instead: at the slow corner and 125 C the solver did not converge with 1 TOhm even with
* every node hinted, and reached the off state with 100 TOhm (design notes). The shunts move
* the current into sum by less than 0.01 %, within the check against the swept point.
.option itl1=2000 itl2=500 rshunt={hint_run == 0 ? 1e12 : 1e20}

.control
set num_threads=1

* A failed operating point must stop the run, not fall back to a transient from zero.
optran 1 1 1 0 10u 0

* carry the 27 C operating point to the run's temperature
set hint_nodes = ( base e_q2 c0 c1 c2 c3
+ c4 c5 c6 c7 c8 e0
+ e1 e2 e3 e4 e5 e6
+ e7 e8 c_rep b_rep ptat_gate vbe_gate
+ pcas ibias_int ibias_cmp sum vint vcm
+ cmp sync xsteer.dp1 xsteer.dr1 xsteer.dump_p xsteer.dump_r
+ xsteer.ip xsteer.ir xsteer.nb1 xsteer.ncas xsteer.nim xsteer.nin
+ xsteer.nom xsteer.pi xsteer.pk xsteer.pv xint.fold_out xint.fold_ref
+ xint.mirror xint.ncas xint.pbias xint.pcas xint.sink_out xint.sink_ref
+ xint.tail xint.vcm_foot
+ xloop.xunit0.g1 xloop.xunit0.g2 xloop.xunit0.sel xloop.xunit0.sel_b xloop.xunit0.xshift.left xloop.xunit0.xshift.right
+ xloop.xunit0.xshift.out_mid xloop.xunit0.xshift.out_b_mid xloop.xunit1.g1 xloop.xunit1.g2 xloop.xunit1.sel xloop.xunit1.sel_b
+ xloop.xunit1.xshift.left xloop.xunit1.xshift.right xloop.xunit1.xshift.out_mid xloop.xunit1.xshift.out_b_mid xloop.xunit2.g1 xloop.xunit2.g2
+ xloop.xunit2.sel xloop.xunit2.sel_b xloop.xunit2.xshift.left xloop.xunit2.xshift.right xloop.xunit2.xshift.out_mid xloop.xunit2.xshift.out_b_mid
+ xloop.xunit3.g1 xloop.xunit3.g2 xloop.xunit3.sel xloop.xunit3.sel_b xloop.xunit3.xshift.left xloop.xunit3.xshift.right
+ xloop.xunit3.xshift.out_mid xloop.xunit3.xshift.out_b_mid xloop.xunit4.g1 xloop.xunit4.g2 xloop.xunit4.sel xloop.xunit4.sel_b
+ xloop.xunit4.xshift.left xloop.xunit4.xshift.right xloop.xunit4.xshift.out_mid xloop.xunit4.xshift.out_b_mid xloop.xunit5.g1 xloop.xunit5.g2
+ xloop.xunit5.sel xloop.xunit5.sel_b xloop.xunit5.xshift.left xloop.xunit5.xshift.right xloop.xunit5.xshift.out_mid xloop.xunit5.xshift.out_b_mid
+ xloop.xunit6.g1 xloop.xunit6.g2 xloop.xunit6.sel xloop.xunit6.sel_b xloop.xunit6.xshift.left xloop.xunit6.xshift.right
+ xloop.xunit6.xshift.out_mid xloop.xunit6.xshift.out_b_mid xloop.xunit7.g1 xloop.xunit7.g2 xloop.xunit7.sel xloop.xunit7.sel_b
+ xloop.xunit7.xshift.left xloop.xunit7.xshift.right xloop.xunit7.xshift.out_mid xloop.xunit7.xshift.out_b_mid xloop.xunit8.g1 xloop.xunit8.g2
+ xloop.xunit8.sel xloop.xunit8.sel_b xloop.xunit8.xshift.left xloop.xunit8.xshift.right xloop.xunit8.xshift.out_mid xloop.xunit8.xshift.out_b_mid
+ xloop.p1 xloop.p2 xloop.x xloop.vcas xloop.nb xloop.sub
+ xloop.rp xloop.g_rep xloop.ibr xloop.pi1 xloop.pi1v xloop.pi2
+ xloop.pi2v xloop.tr1 xloop.trg xloop.enf xloop.enf_b xbjt.r1m
+ xcmp.tail xcmp.stage1 xcmp.load xcmp.stage2 xcmp.decision xcmp.out_mid
+ xsync.net1 )
if $temp ne 27
  if $temp gt 27
    dc temp 27 $temp 1
  else
    dc temp 27 $temp -1
  end
  let last = length(v(sum)) - 1
  let swept_ua = -ldc#branch[last]*1e6
  set swept_plot = $curplot
  let index = 1
  foreach node $hint_nodes
    let value = v($node)[last]
    alterparam hint$&index = $&value
    let index = index + 1
  end
  alterparam hint_run = 1
  reset
  optran 1 1 1 0 10u 0
end

save sum vint vcm e_q2 ldc#branch
op

* The steering current reaches vint through Ldc, so it reads I_P here.
let sum_current_ua = -ldc#branch*1e6
let r1_mv = v(e_q2)*1000
let sum_offset_mv = (v(sum) - v(vcm))*1000
print sum_current_ua r1_mv sum_offset_mv
if $temp ne 27
  let hint_error_pct = 100*(sum_current_ua/{$swept_plot}.swept_ua - 1)
  print hint_error_pct
  if abs(hint_error_pct) gt 0.01
    echo "integrator_loop: the operating point left the swept one"
    quit 1
  end
end
if sum_current_ua lt 0.2
  echo "integrator_loop: no steering current into sum, the core is not running"
  quit 1
end

* The OTA input is sum itself, inside the cell, so the loop cannot be cut from outside.
* We measure the two-port impedance at sum and vint with two current tests and take the
* return ratio of its non-reciprocal part, T = (z12 - z21) z12 / (z11 z22 - z12^2).
alter @itest_sum[acmag]=1
ac dec 40 100 1g
alter @itest_sum[acmag]=0
alter @itest_vint[acmag]=1
ac dec 40 100 1g

let z11 = ac1.v(sum)
let z21 = ac1.v(vint)
let z12 = ac2.v(sum)
let z22 = ac2.v(vint)
let loop = (z12 - z21) * z12 / (z11 * z22 - z12 * z12)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=unity_hz
let margin = 180 + phase_deg
let margin = margin - 360 * floor((margin + 180) / 360)
echo "phase_margin_deg = $&margin"
.endc

.end
