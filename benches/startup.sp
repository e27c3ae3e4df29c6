Gimslope core start-up: supply ramp, enable cycle, pointer step and power-down
* run: make bench B=startup C=slow
.include cells/core_bjt.spice
.include cells/core_unit.spice
.include cells/core_loop.spice
.include cells/steering.spice
.include cells/level_up.spice

* supply, 10 us ramps up and down, split to read each block's current
vsup vdd 0 pwl(0 0 10u {vdd} 520u {vdd} 530u 0)
vicore vdd vdd_core 0
visteer vdd vdd_steer 0

* control pins through series resistors, 1 ns edges
ven en_src 0 pwl(0u 0 10u {vdd} 220u {vdd} 220.001u 0 240u 0 240.001u {vdd} 520u {vdd} 530u 0)
ren en_src en 1k
ven_b en_b_src 0 pwl(0u 0 10u 0 220u 0 220.001u {vdd} 240u {vdd} 240.001u 0 520u 0 530u 0)
ren_b en_b_src en_b 1k
vint_en int_en_src 0 pwl(0u 0 10u {vdd} 195u {vdd} 195.001u 0 215u 0 215.001u {vdd} 420u {vdd} 420.001u 0 423.2u 0 423.201u {vdd} 450u {vdd} 450.001u 0 453.2u 0 453.201u {vdd} 520u {vdd} 530u 0)
rint_en int_en_src int_en 1k
vint_en_b int_en_b_src 0 pwl(0u 0 10u 0 195u 0 195.001u {vdd} 215u {vdd} 215.001u 0 420u 0 420.001u {vdd} 423.2u {vdd} 423.201u 0 450u 0 450.001u {vdd} 453.2u {vdd} 453.201u 0 520u 0 530u 0)
rint_en_b int_en_b_src int_en_b 1k
vref_en ref_en_src 0 pwl(0u 0 10u 0 195u 0 195.001u {vdd} 215u {vdd} 215.001u 0 520u 0 530u 0)
rref_en ref_en_src ref_en 1k
vref_en_b ref_en_b_src 0 pwl(0u 0 10u {vdd} 195u {vdd} 195.001u 0 215u 0 215.001u {vdd} 520u {vdd} 530u 0)
rref_en_b ref_en_b_src ref_en_b 1k
* pointer lines at logic level, as from the sequencer; unit 0 is Q1 until the pointer
* step at 450 us, then unit 1
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic} 520u {vdd_logic} 530u 0)
vdem0 dem0_src 0 pwl(0u 0 10u {vdd_logic} 450u {vdd_logic} 450.001u 0)
rdem0 dem0_src dem0 1k
vdem1 dem1_src 0 pwl(0u 0 450u 0 450.001u {vdd_logic} 520u {vdd_logic} 530u 0)
rdem1 dem1_src dem1 1k
rdem2 dem2 0 1k
rdem3 dem3 0 1k
rdem4 dem4 0 1k
rdem5 dem5 0 1k
rdem6 dem6 0 1k
rdem7 dem7 0 1k
rdem8 dem8 0 1k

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

* The collectors float while the core is off. A 10 GOhm shunt on every node and a tighter
* truncation-error tolerance keep the solver from stalling on the 1 ns enable edge.
.option rshunt=1e10 trtol=1

* breakpoints on the ends of averaged windows, which a 2 us step could jump
vmark mark 0 pwl(0 0 214u 0 436u 0 444u 0 445u 0 466u 0)
rmark mark 0 1k
.tran 20n 550u 0 2u

.control
set num_threads=1
save v(e_q2) i(vsum) i(vicore) i(visteer) i(viint) i(vicmp) v(base) v(c_rep) v(c0) v(e0) v(c1) v(e1) v(c2) v(e2) v(c3) v(e3) v(c4) v(e4) v(c5) v(e5) v(c6) v(e6) v(c7) v(e7) v(c8) v(e8)

* Truncation error is tight (trtol 1) over every edge and the settling that a figure reads,
* and loose (7, the default) over the quiet stretches between them. The cold core stalls
* the solver at trtol 7 while it has no current, and run loose, its start-up ringing at -40 C
* went on for minutes, so both start-ups stay tight. A stop on a time condition would stop
* every later point, so each is deleted once met. The delete also clears the save list, which
* the running analysis has already taken in.

* The stretches: ramp up and start to 31 us, int_en and ref_en swap at 195 us, the enable
* cycle and restart from 220 us, an int_en cycle with no pointer step from 420 us, the pointer
* step and integrate window from 450 us, and the ramp down from 520 us. Each stretch ends at its stop time, tight where it is 1 and loose
* where it is 0. A run that the solver stops ("timestep too small") ends here, since a
* resume after it would start the run again from time zero.
compose stop_times values 31u 194u 200u 214u 261u 419u 437u 444u 466u 519u
compose tight values 1 0 1 0 1 0 1 0 1 0
let stretch = 0
while stretch lt length(stop_times)
  let stop_at = stop_times[stretch]
  if stretch eq 0
    stop when time gt $&stop_at
    run
  else
    if tight[stretch] eq 1
      option trtol=1
    else
      option trtol=7
    end
    delete all
    stop when time gt $&stop_at
    resume
  end
  if time[length(time) - 1] lt stop_at
    echo startup run stalled
    quit
  end
  let stretch = stretch + 1
end
* the ramp down to the end of the run
option trtol=1
delete all
resume
if time[length(time) - 1] lt 549u
  echo startup run stalled
  quit
end
rusage all

* PTAT current (R1 voltage) after the ramp and after enable, against 205 us enabled
meas tran r1_ramp find v(e_q2) at=30u
meas tran r1_ramp_ref avg v(e_q2) from=214u to=215u
meas tran r1_en find v(e_q2) at=260u
meas tran r1_en_ref avg v(e_q2) from=444u to=445u
let ptat_error_pct = 100*(r1_ramp/r1_ramp_ref - 1)
print ptat_error_pct
let ptat_error_pct = 100*(r1_en/r1_en_ref - 1)
print ptat_error_pct

* highest VCE over the whole run; the base-current replica is an npn13G2 too, with its
* emitter on vss
let vce_replica_max_v = vecmax(v(c_rep))
let vce_max_v = vce_replica_max_v
foreach unit 0 1 2 3 4 5 6 7 8
  let vce_unit_max_v = vecmax(v(c$unit) - v(e$unit))
  if vce_unit_max_v > vce_max_v
    let vce_max_v = vce_unit_max_v
  end
end
print vce_max_v
print vce_replica_max_v

* base ringing after each start-up, from the base's first pass through 0.5 V to 30 us,
* and from its pass after enable to 260 us
* Each 5 ns window (stepped by 2.5 ns) is read as its largest swing from the line through its ends, so a ramp or slow settling reads near zero and a step or a ring its full size.
meas tran base_up when v(base)=0.5 rise=1
meas tran base_restart when v(base)=0.5 rise=1 td=240u
let ring_from = vector(2)
let ring_to = vector(2)
let ring_from[0] = base_up
let ring_from[1] = base_restart
let ring_to[0] = 30u
let ring_to[1] = 260u
let window = 0
while window lt 2
  let first = floor(length(time)*(1 - mean(time ge ring_from[window])) + 0.5)
  let count = floor(length(time)*mean((time ge ring_from[window])*(time le ring_to[window] + 5n)) + 0.5)
  let tw = time[first,first + count - 1]
  let vw = v(base)[first,first + count - 1]
  let base_ringing_mv = 0
  let start = ring_from[window]
  while start lt ring_to[window]
    let i = floor(count*mean(tw lt start) + 0.5)
    let j = floor(count*mean(tw le start + 5n) + 0.5) - 1
    if j gt i
      let rest = vw[i,j] - vw[i] - (vw[j] - vw[i])*(tw[i,j] - tw[i])/(tw[j] - tw[i])
      let swing = 1e3*(vecmax(rest) - vecmin(rest))
      if swing gt base_ringing_mv
        let base_ringing_mv = swing
      end
    end
    let start = start + 2.5n
    * skip the windows that hold fewer than two points
    if j le i
      if i lt count - 1
        if tw[i + 1] - 5n gt start
          let start = tw[i + 1] - 5n
        end
      else
        let start = ring_to[window]
      end
    end
  end
  print base_ringing_mv
  let window = window + 1
end

* currents at pointer 0, and the supply of each block (the core's includes the two bias outputs)
meas tran ip avg i(vsum) from=180u to=190u
meas tran ir avg i(vsum) from=205u to=214u
meas tran icore avg i(vicore) from=180u to=190u
meas tran isteer avg i(visteer) from=180u to=190u
meas tran iint avg i(viint) from=180u to=190u
meas tran icmp avg i(vicmp) from=180u to=190u
let ibias_int_ua = iint*1e6
let ibias_cmp_ua = icmp*1e6
print ibias_int_ua ibias_cmp_ua
let ip_ua = ip*1e6
let ir_ua = -ir*1e6
let mu = -ip/ir
let core_supply_ua = icore*1e6
let core_own_supply_ua = (icore - iint - icmp)*1e6
let steering_supply_ua = isteer*1e6
print ip_ua ir_ua mu core_supply_ua core_own_supply_ua steering_supply_ua

* settling after the pointer step: mean I_P over the integrate window after the step against
* unit 1's settled I_P, less the same figure for an int_en cycle with no step (edge_error_pct,
* unit 0). Every pass, the first too, starts its INTEGRATE with that int_en edge, whose
* switch charge is not a difference between passes; the step's own error is what makes the
* rotate shift. Also the settled I_P of unit 0 (before the step) and unit 1 as Q1.
meas tran ip_edge avg i(vsum) from=423.2u to=436.0u
meas tran ip_unit0 avg i(vsum) from=444u to=450u
meas tran ip_rotate avg i(vsum) from=453.2u to=466.0u
meas tran ip_settled avg i(vsum) from=510u to=520u
let edge_error_pct = 100*(ip_edge/ip_unit0 - 1)
let rotate_error_pct = 100*(ip_rotate/ip_settled - 1) - edge_error_pct
let ip_unit0_ua = ip_unit0*1e6
let ip_unit1_ua = ip_settled*1e6
print rotate_error_pct edge_error_pct ip_unit0_ua ip_unit1_ua
wrdata startup_trace.txt v(e_q2) i(vsum) v(base)
.endc
.end
