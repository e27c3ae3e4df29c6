Gimslope convert bench: whole converter in one run, from power-up through quiet, drooped and supply-end passes
* run: make bench B=convert C=typical

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice
.include benches/convert_supply.spice

.control
set num_threads=1
* XSPICE parts make ngspice cut trtol to 1, which took 21 CPU minutes for one
* pass. The bridges' output edges are breakpoints and every event follows a
* clock edge, so the normal trtol of 7 is kept. Steps of 4, 5 and 7 ns gave
* fractional codes 0.03 LSB apart, and 10 ns stalled (design notes).
set xtrtol=7
set wr_singlescale
set wr_vecnames
save valid error int_en ref_en vdd vsupply#branch xconverter.xanalog.vint xconverter.xanalog.sum
+ xconverter.xanalog.e_q2 xconverter.xanalog.vcm xconverter.xanalog.ibias_int
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* Passes 1 and 2 are quiet at the corner's supply. Droops start 10 ns after
* the strobe of pass 2 and stop 10 ns after the strobe of the last drooped
* pass. The supply then moves to each supply end that the corner's supply
* is not. The two settings below are the layout that the qualification runs
* left (design notes, one converter run per point): droop_passes is how
* many drooped passes run (the last is read; one qualified), and with
* move_in_rotate at 1 each move is a 1 us ramp inside the ROTATE before the
* pass read at the new supply, together with the end of the droops and the
* pointer step, which did not qualify. With 0 it is a 5 us ramp inside the
* INTEGRATE of a pass that no figure reads.
let droop_passes = 1
let move_in_rotate = 0

let first_end = 3.0
let second_end = 3.6
let moves = 2
if supply_corner lt 3.05
  let first_end = 3.6
  let moves = 1
end
if supply_corner gt 3.55
  let moves = 1
end
let first_step = first_end - supply_corner
let second_step = second_end - supply_corner

* each move follows the strobe of the pass named
let drooped_last = 2 + droop_passes
let first_move_after = drooped_last
if move_in_rotate eq 1
  let second_move_after = drooped_last + 1
  let last_pass = drooped_last + moves
else
  let second_move_after = drooped_last + 2
  let last_pass = drooped_last + 2*moves
end

* A run that the solver stops ("timestep too small") ends here, since a
* resume after it would start the run again from time zero.
* A phase that reaches its limit raises error, and the run stops there.
stop when v(valid) > 0.6
stop when v(error) > 0.6
tran 5n 500u 0 5n uic
if error[length(error) - 1] gt 0.6
  echo converter raised error
  quit
end
if valid[length(valid) - 1] lt 0.6
  echo converter run stalled
  quit
end
let pass = 1
while pass lt last_pass
  let strobe = time[length(time) - 1]

  * droops on or off 10 ns after the strobe, between two clock edges
  if pass eq 2 or pass eq drooped_last
    let resume_at = strobe + 10n
    delete all
    stop when time > resume_at
    resume
    if time[length(time) - 1] lt resume_at
      echo converter run stalled
      quit
    end
    if pass eq 2
      alter @vdroop_on[pwl] = [ 0 1 1 1 ]
      * edge middles at 50.625 ns and every 50 ns after it
      let guard_start = 50.625n + 50n*ceil((resume_at - 50.625n)/50n) - 1n
      alter @vedge[pulse] = [ 0 0 $&guard_start 0.5n 0.5n 49n 50n 1e6 ]
    else
      alter @vdroop_on[pwl] = [ 0 0 1 0 ]
      alter @vedge[pulse] = [ 0 0 1 0.5n 0.5n 49n 50n 0 ]
    end
  end

  * supply moves
  if pass eq first_move_after
    if move_in_rotate eq 1
      let first_start = strobe + 20n
      let first_stop = first_start + 1u
    else
      let first_start = strobe + 4u
      let first_stop = first_start + 5u
    end
    alter @vmove[pwl] = [ 0 0 $&first_start 0 $&first_stop $&first_step ]
  end
  if pass eq second_move_after and moves eq 2
    if move_in_rotate eq 1
      let second_start = strobe + 20n
      let second_stop = second_start + 1u
    else
      let second_start = strobe + 4u
      let second_stop = second_start + 5u
    end
    alter @vmove[pwl] = [ 0 0 $&first_start 0 $&first_stop $&first_step $&second_start $&first_step $&second_stop $&second_step ]
  end

  * step 200 ns past the strobe before waiting for the next one, since valid
  * is still high at the strobe
  let resume_at = strobe + 200n
  delete all
  stop when time > resume_at
  resume
  if time[length(time) - 1] lt resume_at
    echo converter run stalled
    quit
  end
  delete all
  stop when v(valid) > 0.6
  resume
  if valid[length(valid) - 1] lt 0.6
    echo converter run stalled
    quit
  end
  let pass = pass + 1
end

* the code bits are read 50 ns after the last strobe
let resume_at = time[length(time) - 1] + 60n
delete all
stop when time > resume_at
resume
if time[length(time) - 1] lt resume_at
  echo converter run stalled
  quit
end

* run counts
rusage all

* R1 sits between e_q2 and vss
let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
let idd = -vsupply#branch
let r1 = v(xconverter.xanalog.e_q2)
let vcm = v(xconverter.xanalog.vcm)
let ibias = v(xconverter.xanalog.ibias_int)
wrdata convert.dat vcap int_en ref_en valid error idd r1 vcm ibias vdd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
echo converter run finished
.endc
.end
