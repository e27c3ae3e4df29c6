Gimslope mismatch bench: I_P and I_R into sum at each of the nine pointer positions
* run: signoff sim signoff/gimslope.toml mismatch --corner typical --samples 10
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice

* supply
vsup vdd 0 {vdd}

* configuration: pointer at unit pos, I_P into sum (ip_on = 1) or I_R into sum (ip_on = 0)
.param pos=0 ip_on=1

* control pins, each through its own series resistor, the pointer lines at logic level
ven en_src 0 {vdd}
ren en_src en 1k
ven_b en_b_src 0 0
ren_b en_b_src en_b 1k
vint_en int_en_src 0 {ip_on*vdd}
rint_en int_en_src int_en 1k
vint_en_b int_en_b_src 0 {(1 - ip_on)*vdd}
rint_en_b int_en_b_src int_en_b 1k
vref_en ref_en_src 0 {(1 - ip_on)*vdd}
rref_en ref_en_src ref_en 1k
vref_en_b ref_en_b_src 0 {ip_on*vdd}
rref_en_b ref_en_b_src ref_en_b 1k
vlogic vdd_logic 0 {vdd_logic}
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

* circuit under test
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base 0 c_rep b_rep core_bjt
xloop vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
xsteer vdd 0 ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b steering

* bias loads standing for the integrator and comparator inputs
xlint ibias_int ibias_int 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlcmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test equipment: the integrator's virtual ground stood in by 1.8 V through 10 kOhm
vsum sum_src 0 1.8
rsum sum_src sum 10k

* operating-point hints, so the solver finds the running state and not the all-off one
* The first configuration starts from rough hints. Every later one starts from the last
* operating point (hint_run = 1), because rough hints failed with some mismatch samples.
.param hint_run=0
.param hint1=0 hint2=0 hint3=0 hint4=0 hint5=0 hint6=0 hint7=0 hint8=0 hint9=0 hint10=0 hint11=0 hint12=0 hint13=0
.param hint14=0 hint15=0 hint16=0 hint17=0 hint18=0 hint19=0 hint20=0 hint21=0 hint22=0 hint23=0 hint24=0 hint25=0 hint26=0
.param hint27=0 hint28=0 hint29=0 hint30=0 hint31=0 hint32=0 hint33=0 hint34=0 hint35=0 hint36=0
.if (hint_run == 0)
.nodeset v(base)=0.66 v(e_q2)=0.055 v(ptat_gate)={vdd-1.11} v(vbe_gate)={vdd-1.11}
.nodeset v(pcas)={vdd-1.59} v(xloop.vcas)=1.7 v(xloop.nb)=0.9 v(xloop.sub)={vdd} v(xloop.x)=1.5
.nodeset v(xloop.p1)={vdd-0.574} v(xloop.p2)={vdd-0.574} v(sum)=1.79
.nodeset v(c_rep)=0.9 v(xloop.g_rep)=1.22 v(b_rep)=0.66 v(xloop.ibr)={vdd-0.6} v(xloop.rp)={vdd-0.58}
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
.nodeset v(xsteer.dump_r)={ip_on ? 1.69 : vdd} v(xsteer.dr1)={ip_on ? vdd - 0.66 : vdd} v(xsteer.dp1)={ip_on ? 0.08 : 0.81}

* the unit that is Q1 and its level shifter, for the pointer at pos
.nodeset v(c0)={(pos == 0) ? 0.9 : 0.97} v(e0)={(pos == 0) ? 0 : 0.055}
.nodeset v(xloop.xunit0.g1)={(pos == 0) ? 1.7 : 0} v(xloop.xunit0.g2)={(pos == 0) ? 0 : 1.7}
.nodeset v(xloop.xunit0.sel)={(pos == 0) ? vdd : 0} v(xloop.xunit0.sel_b)={(pos == 0) ? 0 : vdd}
.nodeset v(xloop.xunit0.xshift.left)={(pos == 0) ? 0 : vdd} v(xloop.xunit0.xshift.right)={(pos == 0) ? vdd : 0}
.nodeset v(c1)={(pos == 1) ? 0.9 : 0.97} v(e1)={(pos == 1) ? 0 : 0.055}
.nodeset v(xloop.xunit1.g1)={(pos == 1) ? 1.7 : 0} v(xloop.xunit1.g2)={(pos == 1) ? 0 : 1.7}
.nodeset v(xloop.xunit1.sel)={(pos == 1) ? vdd : 0} v(xloop.xunit1.sel_b)={(pos == 1) ? 0 : vdd}
.nodeset v(xloop.xunit1.xshift.left)={(pos == 1) ? 0 : vdd} v(xloop.xunit1.xshift.right)={(pos == 1) ? vdd : 0}
.nodeset v(c2)={(pos == 2) ? 0.9 : 0.97} v(e2)={(pos == 2) ? 0 : 0.055}
.nodeset v(xloop.xunit2.g1)={(pos == 2) ? 1.7 : 0} v(xloop.xunit2.g2)={(pos == 2) ? 0 : 1.7}
.nodeset v(xloop.xunit2.sel)={(pos == 2) ? vdd : 0} v(xloop.xunit2.sel_b)={(pos == 2) ? 0 : vdd}
.nodeset v(xloop.xunit2.xshift.left)={(pos == 2) ? 0 : vdd} v(xloop.xunit2.xshift.right)={(pos == 2) ? vdd : 0}
.nodeset v(c3)={(pos == 3) ? 0.9 : 0.97} v(e3)={(pos == 3) ? 0 : 0.055}
.nodeset v(xloop.xunit3.g1)={(pos == 3) ? 1.7 : 0} v(xloop.xunit3.g2)={(pos == 3) ? 0 : 1.7}
.nodeset v(xloop.xunit3.sel)={(pos == 3) ? vdd : 0} v(xloop.xunit3.sel_b)={(pos == 3) ? 0 : vdd}
.nodeset v(xloop.xunit3.xshift.left)={(pos == 3) ? 0 : vdd} v(xloop.xunit3.xshift.right)={(pos == 3) ? vdd : 0}
.nodeset v(c4)={(pos == 4) ? 0.9 : 0.97} v(e4)={(pos == 4) ? 0 : 0.055}
.nodeset v(xloop.xunit4.g1)={(pos == 4) ? 1.7 : 0} v(xloop.xunit4.g2)={(pos == 4) ? 0 : 1.7}
.nodeset v(xloop.xunit4.sel)={(pos == 4) ? vdd : 0} v(xloop.xunit4.sel_b)={(pos == 4) ? 0 : vdd}
.nodeset v(xloop.xunit4.xshift.left)={(pos == 4) ? 0 : vdd} v(xloop.xunit4.xshift.right)={(pos == 4) ? vdd : 0}
.nodeset v(c5)={(pos == 5) ? 0.9 : 0.97} v(e5)={(pos == 5) ? 0 : 0.055}
.nodeset v(xloop.xunit5.g1)={(pos == 5) ? 1.7 : 0} v(xloop.xunit5.g2)={(pos == 5) ? 0 : 1.7}
.nodeset v(xloop.xunit5.sel)={(pos == 5) ? vdd : 0} v(xloop.xunit5.sel_b)={(pos == 5) ? 0 : vdd}
.nodeset v(xloop.xunit5.xshift.left)={(pos == 5) ? 0 : vdd} v(xloop.xunit5.xshift.right)={(pos == 5) ? vdd : 0}
.nodeset v(c6)={(pos == 6) ? 0.9 : 0.97} v(e6)={(pos == 6) ? 0 : 0.055}
.nodeset v(xloop.xunit6.g1)={(pos == 6) ? 1.7 : 0} v(xloop.xunit6.g2)={(pos == 6) ? 0 : 1.7}
.nodeset v(xloop.xunit6.sel)={(pos == 6) ? vdd : 0} v(xloop.xunit6.sel_b)={(pos == 6) ? 0 : vdd}
.nodeset v(xloop.xunit6.xshift.left)={(pos == 6) ? 0 : vdd} v(xloop.xunit6.xshift.right)={(pos == 6) ? vdd : 0}
.nodeset v(c7)={(pos == 7) ? 0.9 : 0.97} v(e7)={(pos == 7) ? 0 : 0.055}
.nodeset v(xloop.xunit7.g1)={(pos == 7) ? 1.7 : 0} v(xloop.xunit7.g2)={(pos == 7) ? 0 : 1.7}
.nodeset v(xloop.xunit7.sel)={(pos == 7) ? vdd : 0} v(xloop.xunit7.sel_b)={(pos == 7) ? 0 : vdd}
.nodeset v(xloop.xunit7.xshift.left)={(pos == 7) ? 0 : vdd} v(xloop.xunit7.xshift.right)={(pos == 7) ? vdd : 0}
.nodeset v(c8)={(pos == 8) ? 0.9 : 0.97} v(e8)={(pos == 8) ? 0 : 0.055}
.nodeset v(xloop.xunit8.g1)={(pos == 8) ? 1.7 : 0} v(xloop.xunit8.g2)={(pos == 8) ? 0 : 1.7}
.nodeset v(xloop.xunit8.sel)={(pos == 8) ? vdd : 0} v(xloop.xunit8.sel_b)={(pos == 8) ? 0 : vdd}
.nodeset v(xloop.xunit8.xshift.left)={(pos == 8) ? 0 : vdd} v(xloop.xunit8.xshift.right)={(pos == 8) ? vdd : 0}

* 1 TOhm node shunts, as in the converter benches. Without them one mismatch sample had no
* operating point with I_R into sum. They move mu by 0.004 % at typical, 27 C. The final
* transient away from 27 C starts from the sweep's last point with 1e20 Ohm instead: with
* 1 TOhm its operating point at ss with bcs passives and 125 C did not converge, as in the
* integrator_loop bench (design notes).
.param final_run=0
.option itl1=2000 itl2=500 rshunt={final_run == 0 ? 1e12 : 1e20}

.control
set num_threads=1
set numdgt=7

* A failed operating point must stop the run. The transient fallback of ngspice was seen
* to return the all-off state with a mismatch sample, so it is switched off.
optran 1 1 1 0 10u 0

setplot new
set results = $curplot
let mu_sum = 0
let current_min_ua = 1e3

* Each configuration is a fresh parse, so that the hints follow the pointer.
set hint_nodes = ( base e_q2 ptat_gate vbe_gate pcas c_rep b_rep ibias_int
+ ibias_cmp sum xloop.x xloop.vcas xloop.nb xloop.sub xloop.p1 xloop.p2
+ xloop.g_rep xloop.ibr xloop.rp xloop.trg xloop.tr1 xsteer.nin xsteer.ncas xsteer.nim
+ xsteer.nom xsteer.nb1 xsteer.pi xsteer.pk xsteer.pv
+ xloop.pi1 xloop.pi1v xloop.pi2 xloop.pi2v xloop.enf xloop.enf_b xbjt.r1m )

* Away from 27 C each configuration is a temperature sweep from 27 C, where the hints hold,
* to the run's temperature, and its last point is the operating point. Rough hints set
* straight at 125 C did not converge at the slow corner.
let points = abs($temp - 27) + 1
set points = "$&points"
foreach k 0 1 2 3 4 5 6 7 8
  foreach ip_on 1 0
    alterparam pos = $k
    alterparam ip_on = $ip_on
    reset
    optran 1 1 1 0 10u 0
    if $temp eq 27
      op
    else
      if $temp gt 27
        dc temp 27 $temp 1
      else
        dc temp 27 $temp -1
      end
    end
    set op_ok = 0
    if length(i(vsum)) = $points
      set op_ok = 1
    end
    if $op_ok = 0
      echo "mismatch: no operating point with the pointer at $k"
      quit 1
    end
    if $ip_on = 1
      set ip_plot = $curplot
    else
      set ir_plot = $curplot
    end
    * the next configuration starts from this one at 27 C
    let index = 1
    if $temp eq 27
      let isum_ua = i(vsum)*1e6
      foreach node $hint_nodes
        let value = v($node)
        alterparam hint$&index = $&value
        let index = index + 1
      end
    else
      let last = length(i(vsum)) - 1
      let isum_ua = i(vsum)[last]*1e6
      foreach node $hint_nodes
        let value = v($node)[0]
        alterparam hint$&index = $&value
        let index = index + 1
      end
    end
    alterparam hint_run = 1
  end

  setplot $results
  let ip_ua = {$ip_plot}.isum_ua
  let ir_ua = -{$ir_plot}.isum_ua
  let mu_pos$k = ip_ua/ir_ua
  let mu_sum = mu_sum + mu_pos$k
  if ip_ua lt current_min_ua
    let current_min_ua = ip_ua
  end
  if ir_ua lt current_min_ua
    let current_min_ua = ir_ua
  end
  if $k = 0
    let ip_pos0_ua = ip_ua
    let ir_pos0_ua = ir_ua
  end
end

* A real operating point stays put in a transient, so we run on from the last one
* (pointer 8, I_R into sum) and compare. Away from 27 C its hints are the sweep's last point.
if $temp ne 27
  setplot $ir_plot
  let index = 1
  foreach node $hint_nodes
    let value = v($node)[last]
    alterparam hint$&index = $&value
    let index = index + 1
  end
  alterparam final_run = 1
  reset
  optran 1 1 1 0 10u 0
end
tran 50n 20u 0 200n
meas tran ir_tran avg i(vsum) from=18u to=20u
set tran_plot = $curplot
setplot $results
let op_drift_pct = 100*(-{$tran_plot}.ir_tran*1e6/ir_ua - 1)

let mu_mean = mu_sum/9
let ip_ua = ip_pos0_ua
let ir_ua = ir_pos0_ua
print mu_pos0 mu_pos1 mu_pos2 mu_pos3 mu_pos4 mu_pos5 mu_pos6 mu_pos7 mu_pos8
print mu_mean
print ip_ua ir_ua
print op_drift_pct

* a core left off, or an operating point that is not one, stops the run
if current_min_ua lt 0.2
  echo "mismatch: a current below 0.2 uA, the core did not run at every position"
  quit 1
end
if abs(op_drift_pct) gt 0.01
  echo "mismatch: the last operating point drifted in the transient"
  quit 1
end

* unit areas of this sample, each instance with its own draw
print @q.xbjt.xq0.qnpn13g2[area] @q.xbjt.xq1.qnpn13g2[area] @q.xbjt.xq8.qnpn13g2[area]
.endc
.end
