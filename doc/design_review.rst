Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only
the specification and the plan. Each finding below came with a failing case
worked through by hand, and the plan was changed before design work began. A
second reading of the plan added findings 13 to 15. Findings R1 to R7 came from
a reading of the first landed converter, its benches and waveforms, together
with converter and block runs at the three corners. Findings R8 to R13 came
from a reading of the drawn core, the closed corners and a clean-clone CI run,
and V1 to V4 from a reading of the cheaper bench layout that answers R8, made
before that layout was built. Findings R14 to R17 came from a reading of the
one-run supply bench and the level shifter fix, with block runs of the core
at a pointer step and at start-up, and V5 to V10 from a reading of the plan
for one converter run per point, made before it was built. No limit was
eased for any of them.

The last column names the bench or row that shows the case. Where that bench
or row is not built yet, the case stands in ``signoff/pending`` under the key
given.

.. list-table::
   :header-rows: 1
   :widths: 4 10 40 30 20

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The kit draws a 10 % sigma of emitter area for every npn13G2. One unit
       against eight then has 2.8 mV sigma of dVBE, a gain error that the
       one-point trim cannot remove (2 to 6 C at 125 C).
     - Nine units, any of which can be Q1, and the role moves by one unit
       after every pass. The core has a select line per unit.
     - ``model_error_mismatch`` (model bench, ten fixed-seed samples)
   * - 2
     - serious
     - Spike charge reaches the summing node on 2(N + M) edges, not 256. At
       0.3 fC per edge the shift nears 1 LSB at the slow corner. A disturbance
       of the core does not cancel in mu, because VBE/R2 follows it weakly.
     - Spike charge budget 0.15 fC per edge, and the mean change of the
       PTAT and VBE copies under spikes budgeted on its own at 0.5 %.
     - ``spike_shift`` (convert bench)
   * - 3
     - serious
     - ARM stopped on the first low comparator sample, a decision at almost
       no overdrive, so one run can take an extra ARM cycle and move the code
       by up to 0.84 LSB against the run it is compared with.
     - ARM integrates I_P for exactly 16 cycles without reading the
       comparator.
     - the sequencer's fixed ARM count; ``spike_shift`` and
       ``supply_shift`` (convert bench)
   * - 4
     - serious
     - Codes of two runs each start from their own ZERO residue, so two runs
       with mu equal to 0.1 % can differ by 2 LSB.
     - Converter benches print the fractional code (the count corrected by
       the residues the run measures). The model must run ARM and ZERO from
       block data: the agreement bench gives it the reset level, the switch
       steps and the comparator's trip level from benches/switching.sp.
     - the convert bench prints it; ``model_agreement`` (agreement bench)
   * - 5
     - serious
     - With the core current near zero a cascode whose gate is held up lifts
       its source by n VT ln(1 uA / 1 nA), so a collector at 1.2 V reaches
       1.51 V VCE.
     - Collectors sit at 0.8 to 1.0 V. The cascode gate bias collapses with
       the core current and is pulled to vss while disabled.
     - ``vce_max`` (startup bench, whole run)
   * - 6
     - moderate
     - A start-up that acts only on the supply ramp would pass a ramp-only
       bench and never restart after enable. A slow tail can pass against a
       reference taken 10 us later.
     - The startup bench reads the PTAT current 20 us after the end of the
       ramp, with enable high through it, and 20 us after enable rises again
       with the supply up, each against the value after 200 us enabled.
     - ``ptat_startup`` (startup bench)
   * - 7
     - moderate
     - valid strobed only when the code changed, so a host could wait for
       ever at a steady temperature, and an old code looked like a reading.
     - valid strobes after every completed code. ready is high from the first
       complete code after reset, enable or a mode change.
     - sequencer RTL; ``logic_bench``
   * - 8
     - moderate
     - The sampling clock edge carries a spike, which can pull a comparator
       part-way through its transition to the other side.
     - The comparator must hold its output under a 100 mV droop while its
       input is more than one LSB from the threshold.
     - comparator droop runs at every corner (design notes); ``spike_shift``
       (convert bench)
   * - 9
     - moderate
     - Core loop margin and start-up simulated without the steering mirrors,
       which put about 4 pF and 2.5 pF inside the loop.
     - The core_loop and startup benches include the steering block and the
       bias inputs.
     - ``core_phase_margin``, ``ptat_startup``
   * - 10
     - moderate
     - The pair's base current flows in the VBE branch: 0.63 % of VBE/R2 at
       125 C and 1.09 % with hbt wcs, against a 0.5 % budget, and it changes
       with the corner.
     - Base-current compensation in core_loop, and the measured share given
       to the model at each corner: the model's I_P and I_R are the block
       runs' currents, base current included.
     - the compensation in core_loop; ``model_error`` (model bench)
   * - 11
     - moderate
     - The CI budget rested on an unmeasured converter run time.
     - The run time of one typical convert run and of one spiked fast run are
       measured and recorded.
     - README, CPU time section (CI run times and counts)
   * - 12
     - minor
     - SETTLE counted only from enable, the comparator had no enable, and the
       comparator delay was budgeted at 8 mV overdrive where one slow-corner
       step is 6.5 mV.
     - SETTLE follows the later of reset release and enable rise, the
       comparator has an enable, and its delay is budgeted at 6.5 mV.
     - sequencer RTL; convert bench
   * - 13
     - serious
     - Spike and supply shifts repeat in all 32 passes of a long code. A quiet
       trim plus 0.74 LSB of shift per pass moves the 4096-cycle code by about
       2.6 C, yet every row can pass.
     - The model must apply the convert bench's fractional spike and supply
       shifts to every pass, after a quiet trim at nominal supply, before the
       temperature error is taken. It applies the shifts of its own block
       runs (the same corner, 27 C) to every pass, and reads every code after
       a quiet trim at 3.3 V; the convert bench's shifts come from another
       bench of the same run, which a command bench cannot wait for.
     - ``model_error`` (model bench: droops and both supply ends)
   * - 14
     - serious
     - Core settling after a pointer step was never measured. A 4 us time
       constant passes the start-up row but leaves 0.7 % of I_P wrong over the
       next INTEGRATE, with the same sign at every step.
     - The startup bench steps the pointer with the ROTATE timing and prints
       the mean error of I_P over the INTEGRATE window that follows.
     - startup bench, figure ``rotate_error_pct``
   * - 15
     - serious
     - Long codes that start at different pointer positions use different
       extra units and jump by about 0.8 C rms at a constant temperature.
     - The pointer returns to unit 0 in the ROTATE before every 4096-cycle
       code.
     - sequencer RTL; ``logic_bench``
   * - R1
     - serious
     - 100 mV, 2 ns droops at every clock edge raised I_P / I_R by 1.9 % at
       typical and 27 C and by 3.6 % at slow and -40 C (code 61 to 63). The
       select lines carried the droops into the emitter switches of the core.
     - Each unit has its own select level shifter on its own filtered copy of
       vdd. Block runs: +2.04 % before, +0.046 % after (typical, 27 C).
     - ``spike_shift`` (convert bench); benches/core_spike.sp; design notes
   * - R2
     - serious
     - One quiet converter run cost 61 k time points and 209 k iterations, and
       the supply bench adds about twenty more runs.
     - The two nodes that floated while disabled are held, and the decks run
       at reltol 5e-4 with a 5 ns step limit and an abstol of 0.1 nA (design
       notes): 24.3 k time points and 79 k iterations at typical and 27 C.
       The counts are printed by every converter run.
     - run counts and CI time in the README, CPU time section
   * - R3
     - moderate
     - The base-current replica's VCE reached 1.476 V at slow and -40 C.
     - An NMOS cascode on vcas for the replica, with a long bypass diode that
       keeps its loop bounded while vcas is low. Highest VCE of any npn13G2
       is now 1.19 V.
     - ``vce_max`` (startup bench)
   * - R4
     - minor
     - The integrator loop bench drove sum from an ideal source with 0.5 pF.
     - The bench drives sum from the steering block, biased by the core.
     - ``integrator_phase_margin`` (integrator_loop bench)
   * - R5
     - minor
     - error stays high until enable falls, even after good codes follow.
     - Kept as a sticky flag, and stated in the README's pin table.
     - README pin table; ``logic_bench``
   * - R6
     - minor
     - level_up at ss, -40 C, 3.6 V and 1.08 V logic has little pull-down
       overdrive against its cross-coupled loads.
     - Run alone with its real load among the crossed corners, in both
       directions.
     - crossed-corner table in the design notes; ``supply_shift``
   * - R7
     - moderate
     - Droops from time zero stopped the convert deck at 0.5 us on c0.
     - A power-up preset in level_up, so that every control line is defined
       before vdd_logic can set the latches, and clamps on the collectors
       while disabled.
     - convert bench, whose droops run through the supply ramp, the reset
       release and the enable edge (V10); design notes
   * - R8
     - serious
     - CI took 86 to 97 minutes on 8 cores, against 120 at most, before the
       model and the flow were added. The converter runs cost 3.8 M Newton
       iterations, because every clock period cost about 43 time points
       whatever the circuit did, and the supply bench ran 30 whole-converter
       cases from power-up.
     - In part. A smooth clock with one breakpoint before each edge, so
       that no edge or droop is stepped over, and one supply run per point
       with several passes are in CI, now that the stalls of R9 are gone:
       the converter runs need 3.20 M iterations against 3.77 M, and no run
       is repeated. A second round (a 20 ns step limit, reltol 1e-3, chgtol
       1e-13, the supply move inside ROTATE) found nothing cheaper that
       keeps the figures. A clock period costs 33 time points quiet and 51
       with droops, and SETTLE stays at 256 cycles (see V2), so the 2.0 M
       and the 45 minutes were not met: the clean-clone CI run of ca89060
       took 93 minutes. Decks quit at a stall instead of
       running again from time zero. R14 takes this further with one
       converter run per point.
     - run counts and CI time in the README; see R14
   * - R9
     - moderate
     - Some supply cases stopped with "timestep too small" and were run again
       at reltol 1e-4, which cost a whole case each time and would cost a
       whole point in a run with several passes.
     - Fixed at the cause. A block deck repeats the stall: it falls while a
       level shifter's latch flips slowly at ss and -40 C, in the
       truncation-error control; the MIM capacitors' series resistor, the
       select rail's resistor and its sag were ruled out. level_up's
       pull-downs are now 6 um wide instead of 2 um, and none of the nine
       convert, nine supply and twelve startup runs stalled, including the
       enable-edge stall at slow and 27 C (design notes, attempts 7 and 8).
       The bench script keeps its second run as a fallback that prints a
       "stalled:" line.
     - design notes; tests/cases/pointer_step_stall.sp; level_up bench
   * - R10
     - moderate
     - At a pointer step the kick on e_q2 and the sag of the select rails
       make rotate_error_pct 0.0005 % to 0.14 % over the corners, largest
       when cold, which the one-point trim does not remove.
     - The model takes the ROTATE settling at each of its temperatures from a
       block run with the real pointer step. Since R15's fix the core
       settles within ROTATE (rotate_error_pct within 0.004 %), so what the
       model takes is small.
     - ``rotate_error_pct`` (startup bench); ``rotate_shift``. The model
       bench takes no settling error, because no block run of it measures one;
       the model has the term.
   * - R11
     - moderate
     - No figure stated the converter's noise.
     - An estimate from .noise of I_P, I_R and the comparator's input, turned
       into rms code noise at 128 and 4096 cycles.
     - benches/noise.sp; README
   * - R12
     - minor
     - The supply bench's script managed processes and started three or four
       ngspice runs per point beside signoff's own jobs.
     - One ngspice run per point; scripts/converter_bench.tcl only writes
       the deck, runs it and reads the passes.
     - supply bench
   * - R13
     - moderate
     - Ratios read as temperatures through the typical curve leave +1.1 C at
       fast and 125 C after a trim that shifts VBE in proportion to absolute
       temperature, so something besides the VBE spread moves the ratio there.
     - The model's trim takes that form, and the remaining error is traced
       to its block before the model is called done. By hand the model read
       +1.35 C at fast and 125 C, +0.62 C at 110 C: in the block runs I_P/T
       rises by 0.36 % from 110 to 125 C at fast, where it stays within
       0.07 % at typical, and I_R stops falling, so an extra current that
       grows like a leakage reaches both copies in the core and steering. The
       device that carries it was not found.
     - ``model_error`` (model bench)
   * - V1
     - serious
     - Every code but the first follows a ROTATE, and no row compared a pass
       after ROTATE with a first pass, so an error there could cancel.
     - The convert run's second pass minus its first, held within 0.15 LSB
       by a row of the project's own. The supply run with droops gave +0.010
       to +0.142 LSB, the largest at slow and -40 C, which R15 traced to the
       core still settling after the pointer step, not to the units.
     - ``rotate_shift`` row
   * - V2
     - moderate
     - A slow start that still meets ptat_startup can leave the first code
       off, and the startup bench has no integrator.
     - The convert run prints how far the voltage across R1, vcm and the
       integrator's bias are from their final values at the end of SETTLE.
     - convert bench figures ``settle_r1_pct``, ``settle_vcm_pct``,
       ``settle_ibias_pct``; ``settle`` (pending)
   * - V3
     - moderate
     - A supply move inside the ROTATE before a compared pass pushes charge
       into e_q2 through the emitter switches' gates, and no bench had shown
       what that does to the next pass.
     - The supply moves inside a pass whose code is discarded, and the
       compared pass follows a ROTATE at constant supply (commit 4ee66a4).
       Tried: a 1 us move inside the ROTATE gave a supply shift of -0.32 LSB
       at fast and 125 C, against +0.007 LSB from separate runs, so the
       discarded pass stays. Tried again for V8 on the one-run layout
       (design notes).
     - convert bench; design notes
   * - V4
     - minor
     - The plan qualified a longer step limit by codes within 0.02 LSB, more
       than the spike shifts themselves.
     - A step limit or waveform is qualified on the spiked pass at slow and
       -40 C with the shifts within 0.005 LSB. The smooth clock and droops
       with the edge guard, against the PULSE benches on the same cells:
       spiked first pass 0.005 LSB apart, spike shift 0.0006 LSB apart,
       supply shift between first passes 0.001 LSB apart. The one-run
       supply shift is 0.010 LSB from the old one because it compares
       passes at other pointer positions, not because of the waveforms.
     - design notes
   * - R14
     - serious
     - The last landing CI runs took 82 to 105 minutes, and the gimslope
       runs needed 4.5 M Newton iterations (3.20 M in 18 converter runs,
       1.26 M in the startup runs), so the model, the agreement and the flow
       had no room. Each point ran two power-ups and two SETTLEs, and the
       supply run's droops covered power-up, SETTLE and two passes. Most of
       the CPU is in the MOS model at about 3.5 iterations a time point, so
       looser tolerances buy little.
     - One converter run per point: droops only over the first 2 us (V10)
       and one pass, the first drooped pass read, the supply bench folded
       into convert. The supply moves stay in discarded passes, since a
       move inside ROTATE did not qualify (V8). That left 2.65 M iterations
       (converter 2.27 M, the fault's rerun 0.26 M, startup 0.13 M) in the
       clean-clone CI run of commit e897cc4. Then the clock edges were made
       cheap (design notes, cost of a clock edge): a square-wave source
       whose ramp ends stop the solver without cutting its step, the clock
       pin straight into the sequencer's bridge, and the droop guard only
       over droops. With Gear at reltol 1e-4 (R17) the nine converter runs
       took 1.67 M, the fault's rerun 146.6 k and the startup runs 0.13 M,
       1.95 M in all, and the clean-clone CI run of commit 245911d took
       1509 s (25 minutes).
     - run counts and CI time in the README
   * - R15
     - serious
     - The rotate shift was the core still settling after a pointer step:
       at slow, -40 C and 3.6 V I_P was 0.117 % high over the INTEGRATE
       after the step, while both units settle to the same current.
     - Three causes in turn (design notes): the emitter switches' gap at the
       step (5 pF on e_q2), the vcas generator's 0.2 uA, which left vcas and
       with it nb and pcas unsettled for several microseconds (now four
       units), and the int_en edge's switch charge, which every pass has
       and which the startup bench now reads apart (edge_error_pct).
       rotate_error_pct -0.0025 to +0.0040 % at the twelve points; core
       loop phase margin 86.24 to 90.46 deg (clean-clone CI run of commit
       e897cc4, core_bjt extracted, the other blocks schematic).
     - ``rotate_error_pct`` (own row), ``rotate_shift``
   * - R16
     - moderate
     - The base rang near 6 GHz at the end of the supply ramp at slow and
       -40 C, and the startup run there took 375 k iterations.
     - The start-up kick lifts vcas too, so the cascodes are on before the
       follower can drive the base high; with the stronger vcas generator of
       R15 the lift is four times wider, and the pcas generator four times
       stronger so that the core still starts within 20 us at slow and
       125 C. base_ringing_mv at most 0.0005 mV at both start-ups of all
       twelve points (23 and 24 mV at the restart, -40 C and 3.6 V, on the
       cells before); 11.5 k to 12.0 k iterations at -40 C, 9.2 k to 9.9 k
       at 125 C (clean-clone CI run of commit e897cc4, core_bjt extracted).
       The wide lift's gate slows the start at slow and 125 C (design
       notes, start-up delay; ``settle``).
     - startup bench figures and counts
   * - R17
     - moderate
     - One looser setting stalled a convert run at an int_en edge, so the
       stall margin is thin.
     - The stalls fell at int_en and ref_en edges, where trap rang from
       point to point on the level shifters' outputs and the switch gates
       behind them; Gear gives a monotonic edge there, so the ringing is in
       the integration rule (design notes). The convert deck now runs Gear
       at reltol 1e-4 from signoff's header, the plan's reference setting,
       and no run stalled at the nine points or in the fault's rerun, by
       hand on commit ed6c788 and in the clean-clone CI run of commit
       245911d. Gear at reltol 5e-4 still stalled twice.
       The bench keeps its retry, now at reltol 5e-5, and its "stalled:"
       line.
     - convert bench; design notes
   * - V5
     - serious
     - The lock named the spike and supply rows on the supply bench, so one
       run per point would have failed them with the circuit unchanged.
     - The lock names convert.spike_shift_lsb and convert.supply_shift_lsb,
       with the limits unchanged, and the convert bench prints both.
     - lock; convert bench
   * - V6
     - serious
     - The budget left out rejected points, the passes without ARM or
       ZERO, and the planted fault's rerun through every pass.
     - The run counts in the README give each converter run's iterations,
       rejected points included, and the fault's rerun through every pass.
     - run counts in the README
   * - V7
     - serious
     - The rotate shift row allows 0.15 LSB while its cause was 0.117 % of
       settling error against 0.01 % in the plan.
     - rotate_error_pct has a row of the project's own within 0.01 %, met at
       the twelve points (R15; CI run of commit e897cc4, extracted core). No
       solver setting was changed.
     - ``rotate_error_pct`` (own row)
   * - V8
     - moderate
     - The supply move inside ROTATE was to be qualified at fast and 125 C
       only, though the core recovers slowest at slow and -40 C.
     - Qualified at both points with the exact ROTATE of the layout (design
       notes). Not qualified at either point, on the earlier cells and again
       on the cells of R15 (-0.325 and +0.259 LSB against 0.01 LSB; by hand,
       extracted core), so each move stays inside a discarded pass.
     - convert bench; design notes
   * - V9
     - moderate
     - At slow and 27 C vcm and the integrator's bias moved about 3 us before
       SETTLE ended, so a shorter SETTLE would have read them before the
       move.
     - Explained: the base-current readout ibr reached its level 18 to 26 us
       after enable; the start-up now pulls it down. SETTLE stays at 256
       cycles, since at 192 vcm was 0.083 % off at slow and 125 C (scratch
       deck by hand, extracted core). The wide vcas lift of R16 left vcm
       0.259 % off at slow and 125 C even at 256 (CI runs of commits
       e897cc4 and 245911d). A lift split into a small switch and the long
       device brought every settle figure within 0.0020 % at the nine
       points by hand, but the integrator loop bench then had no operating
       point at slow and 125 C, so it was not kept (design notes).
     - convert settle figures; ``settle``
   * - V10
     - moderate
     - With droops only around one pass, no run would start the converter
       under droops, which R7's fix needs.
     - The convert run's droops cover the supply ramp, the reset release and
       the enable edge (the first 2 us), and the post checks a droop on
       every clock edge there.
     - convert bench (power_up_droops)
