* Gimslope supply bench deck, run by scripts/supply_bench.tcl, which includes it in one case deck per ngspice run

.include cells/gimslope_analog.spice
.include benches/sequencer.spice
.include benches/gimslope_converter.spice
.include benches/converter_sources.spice

* Droops of 2 ns centred on every edge of vclock from spike_start on. A quiet
* case moves spike_start past the end of the run, because a pulse of zero
* depth would still place its breakpoints.
.param supply_run={vdd} spike_depth=0.1 spike_start=0
vsupply vdd_source 0 pwl(0 0 1u {supply_run})
vspike vdd vdd_source pulse(0 {-spike_depth} {spike_start + 49.5n} 0.5n 0.5n 1n 50n)

* Solver settings and the ramp's breakpoints, the same as the convert bench's.
* A case that stalls is run once more at reltol 1e-4 by the bench script.
.options method=trap rshunt=1e12 reltol=5e-4 abstol=1e-10
vguard step_guard 0 pulse(0 0 0.3u 5n 5n 5n 20n 35)
.control
set num_threads=1
set xtrtol=7
set supply_step=5n

set wr_singlescale
set wr_vecnames
save valid int_en ref_en vdd xconverter.xanalog.vint xconverter.xanalog.sum
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* first pass, with droops if the case has them. A case that the solver stops
* ("timestep too small") ends at once, since a resume after it would start
* the run again from time zero.
let passes = $supply_passes
stop when v(valid) > 0.6
tran $supply_step 150u 0 $supply_step uic
if valid[length(valid) - 1] lt 0.6
  echo supply case stalled
  quit
end
let strobes = 1

* The droops stop 10 ns after the first strobe, between two clock edges,
* so that no droop is cut short and every later pass is quiet.
let resume_at = time[length(time) - 1] + 10n
delete all
stop when time > resume_at
resume
if time[length(time) - 1] lt resume_at
  echo supply case stalled
  quit
end
alter @vspike[pulse] = [ 0 0 1 0.5n 0.5n 1n 50n ]

* later passes, each to its own strobe
while strobes lt passes
  let resume_at = time[length(time) - 1] + 200n
  delete all
  stop when time > resume_at
  resume
  if time[length(time) - 1] lt resume_at
    echo supply case stalled
    quit
  end
  delete all
  stop when v(valid) > 0.6
  resume
  if valid[length(valid) - 1] lt 0.6
    echo supply case stalled
    quit
  end
  let strobes = strobes + 1
end

* the code bits settle after the strobe
let resume_at = time[length(time) - 1] + 150n
delete all
stop when time > resume_at
resume
if time[length(time) - 1] lt resume_at
  echo supply case stalled
  quit
end
rusage all

let vcap = v(xconverter.xanalog.vint) - v(xconverter.xanalog.sum)
wrdata supply.dat vcap int_en ref_en valid vdd
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
echo supply case finished
.endc
