Gimslope core loop: phase margin of the PTAT core, broken at the driver output
* run: make bench B=core_loop C=typical
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice

* supply
vsup vdd 0 {vdd}

* control pins: enabled, pointer at unit 0 (dem lines at logic level), I_P into sum, I_R into dump
* (DC levels for the operating point, each through its own series resistor)
ven en_src 0 {vdd}
ren en_src en 1k
ven_b en_b_src 0 0
ren_b en_b_src en_b 1k
vint_en int_en_src 0 {vdd}
rint_en int_en_src int_en 1k
vint_en_b int_en_b_src 0 0
rint_en_b int_en_b_src int_en_b 1k
vref_en ref_en_src 0 0
rref_en ref_en_src ref_en 1k
vref_en_b ref_en_b_src 0 {vdd}
rref_en_b ref_en_b_src ref_en_b 1k
vlogic vdd_logic 0 {vdd_logic}
vdem0 dem0_src 0 {vdd_logic}
rdem0 dem0_src dem0 1k
rdem1 dem1 0 1k
rdem2 dem2 0 1k
rdem3 dem3 0 1k
rdem4 dem4 0 1k
rdem5 dem5 0 1k
rdem6 dem6 0 1k
rdem7 dem7 0 1k
rdem8 dem8 0 1k

* circuit under test; the base net is split at the driver output for the loop probe
xbjt c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base_bjt 0 c_rep b_rep_bjt core_bjt
xloop vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 e0 e1 e2 e3 e4 e5 e6 e7 e8 e_q2 base_drv ptat_gate vbe_gate pcas ibias_int ibias_cmp en en_b
+ dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 vdd_logic c_rep b_rep core_loop
xsteer vdd 0 ptat_gate vbe_gate pcas sum int_en int_en_b ref_en ref_en_b en en_b steering

* bias loads standing for the integrator and comparator inputs
xlint ibias_int ibias_int 0 0 sg13_hv_nmos w=2u l=2u
xlcmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=2u l=2u

* test equipment: the integrator's virtual ground stood in by 1.8 V through 10 kOhm
vsum sum_src 0 1.8
rsum sum_src sum 10k

* loop probe (Tian): series voltage and shunt current injection at the driver output
vinj base_bjt base_drv dc 0 ac 1
iinj 0 base_drv dc 0 ac 0

* the same probe on the base-current replica's own follower loop
vinjr b_rep_bjt b_rep dc 0 ac 0
iinjr 0 b_rep dc 0 ac 0

* operating-point hints, so the solver finds the running state and not the all-off one
* Each follows temperature (tn, set from the run's temperature below) as the typical corner's
* operating point at -40, 27 and 125 C does, within about 70 mV, and the start-up's nodes
* (sub, sdet, trg, ibr_pull) and the base-current readout ibr are hinted too. Without them the
* solver settled, at one point or another, into a state with the start-up half on and the
* replica off, or with the whole core off.
.param tn=27
.param vb={0.666 - 0.00133*(tn - 27)}
.param vg={1.705 - 0.0019*(tn - 27)}
.nodeset v(base_bjt)={vb} v(base_drv)={vb} v(b_rep)={vb} v(b_rep_bjt)={vb}
.nodeset v(e_q2)={0.0551*(tn + 273.15)/300.15}
.nodeset v(ptat_gate)={vdd - 1.11 - 0.00047*(tn - 27)} v(vbe_gate)={vdd - 1.112 + 0.0008*(tn - 27)}
.nodeset v(pcas)={vdd - 1.6 + 0.0007*(tn - 27)} v(xloop.nb)={0.88 - 0.00085*(tn - 27)}
.nodeset v(xloop.vcas)={vg} v(xloop.x)={1.478 - 0.0024*(tn - 27)}
.nodeset v(c_rep)={0.876 - 0.0011*(tn - 27)} v(xloop.g_rep)={1.215 - 0.0029*(tn - 27)}
.nodeset v(xloop.ibr)={vdd - 0.596 + 0.0011*(tn - 27)}
.nodeset v(xloop.sub)={vdd} v(xloop.sdet)={vdd - 0.3} v(xloop.trg)=0.9 v(xloop.ibr_pull)=0.3
.param vc1={0.945 - 0.00085*(tn - 27)}
.nodeset v(c0)={0.879 - 0.0011*(tn - 27)} v(c1)={vc1} v(c2)={vc1} v(c3)={vc1} v(c4)={vc1}
.nodeset v(c5)={vc1} v(c6)={vc1} v(c7)={vc1} v(c8)={vc1}
.nodeset v(xloop.xunit0.g1)={vg} v(xloop.xunit0.g2)=0
.nodeset v(xloop.xunit1.g1)=0 v(xloop.xunit1.g2)={vg}
.nodeset v(xloop.xunit2.g1)=0 v(xloop.xunit2.g2)={vg}
.nodeset v(xloop.xunit3.g1)=0 v(xloop.xunit3.g2)={vg}
.nodeset v(xloop.xunit4.g1)=0 v(xloop.xunit4.g2)={vg}
.nodeset v(xloop.xunit5.g1)=0 v(xloop.xunit5.g2)={vg}
.nodeset v(xloop.xunit6.g1)=0 v(xloop.xunit6.g2)={vg}
.nodeset v(xloop.xunit7.g1)=0 v(xloop.xunit7.g2)={vg}
.nodeset v(xloop.xunit8.g1)=0 v(xloop.xunit8.g2)={vg}
* The 1 TOhm shunts stand for junction leakage, as in the converter decks. At 27 C the slow
* and fast corners need them: without them the operating point met a singular matrix at R1's
* middle node, and the transient fallback left the loop with only 9 to 31 dB of gain. At the
* slow corner and 125 C the solver fails with them, so away from 27 C they are 1e20 Ohm.
.param shunts=1
.option itl1=2000 itl2=500 rshunt={shunts == 1 ? 1e12 : 1e20}

.control
set num_threads=1
alterparam tn=$temp
let shunts_on = 1
if $temp ne 27
  alterparam shunts=0
  let shunts_on = 0
end
reset
save v(base_drv) v(base_bjt) i(vinj) v(b_rep) v(b_rep_bjt) i(vinjr)

* Each ac analysis solves its own operating point, and the core has others than the running
* one: the solver has found the start-up half on with the replica off (loop gain at 10 Hz
* about 20 dB, replica loop about 38 dB) and the whole core off. The figures are read only
* when both loop gains at 10 Hz are above 50 dB (77 to 89 dB and 87 to 106 dB running);
* otherwise all four analyses run once more with the other shunt setting, and if that fails
* too the bench prints no figure.
let attempt = 0
let running = 0
while attempt lt 2
  if attempt eq 1
    echo loop gain at 10 Hz below 50 dB with shunts_on = $&shunts_on; trying the other setting
    if shunts_on eq 1
      alterparam shunts=0
      let shunts_on = 0
    else
      alterparam shunts=1
      let shunts_on = 1
    end
    reset
  end

  * core loop, broken at the driver output
  alter vinj acmag=1
  alter iinj acmag=0
  alter vinjr acmag=0
  alter iinjr acmag=0
  ac dec 40 10 1g
  set pvc = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 10 1g
  set pic = $curplot
  let tv = -{$pvc}.v(base_drv)/{$pvc}.v(base_bjt)
  let iv = -{$pic}.i(vinj)
  let ti = -(iv - 1)/iv
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)

  * replica loop, broken at its follower output
  alter iinj acmag=0
  alter vinjr acmag=1
  ac dec 40 10 1g
  set pvr = $curplot
  alter vinjr acmag=0
  alter iinjr acmag=1
  ac dec 40 10 1g
  let tvr = -{$pvr}.v(b_rep)/{$pvr}.v(b_rep_bjt)
  let ivr = -i(vinjr)
  let tir = -(ivr - 1)/ivr
  let tlr = (tvr*tir - 1)/(tvr + tir + 2)
  let tdbr = db(tlr)
  let tphr = 180/pi*cph(tlr)
  let tdb_core = {$pic}.tdb
  meas ac dc_gain_db find tdb_core at=10
  meas ac replica_gain_db find tdbr at=10
  if dc_gain_db gt 50 and replica_gain_db gt 50
    let running = 1
    let attempt = 2
  else
    let attempt = attempt + 1
  end
end
if running eq 0
  echo loop gain at 10 Hz below 50 dB with either shunt setting; no figure
  quit
end

let tph_core = {$pic}.tph
meas ac ugf when tdb_core=0 fall=1
meas ac ph_ugf find tph_core at=ugf
let phase_margin_deg = 180 + ph_ugf
print dc_gain_db
print ugf
print phase_margin_deg
meas ac ugf_replica when tdbr=0 fall=1
meas ac ph_replica find tphr at=ugf_replica
let replica_phase_margin_deg = 180 + ph_replica
print replica_gain_db
print replica_phase_margin_deg
setplot $pic
wrdata loopgain.txt tdb tph
.endc
.end
