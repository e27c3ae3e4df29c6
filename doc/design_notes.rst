Design notes
============

Each failure met while building the converter is kept here with its symptom,
cause, fix and the run that showed it. Figures are from schematic simulation
unless a note says otherwise.

Sequencer in co-simulation
--------------------------

Image path lowercased
   Symptom: a plain ngspice run of the sequencer smoke deck stopped with
   "Unable to open input file" and "mismatched XSPICE/co-simulator input
   counts: 5/0". Cause: ngspice lowercases the whole ``sim_args`` string of
   d_cosim, so ``$ROOT/build/...`` became ``$root/build/...``. Fix: the smoke
   target runs in a folder that holds a link named ``$root`` to the project.
   Under signoff the root is replaced before ngspice reads the deck. Run:
   ``make smoke``.

Comparison read as redirection
   Symptom: the smoke deck wrote a stray file and its sums were wrong.
   Cause: ``>`` inside a ``let`` of the control block is taken as output
   redirection. Fix: the deck compares with ``gt`` and ``lt``. Run:
   ``make smoke``.

Bridge thresholds
   Symptom: none seen, found while writing the bridges. A band between the
   adc_bridge thresholds gives X on a slow input, and a 0 to X to 1 clock
   edge counts as two rising edges in Verilog. Fix: both thresholds sit at
   half of vdd_logic. Run: ``make smoke`` at vdd_logic 1.2 V and 1.08 V.

Integrator and comparator
-------------------------

Operating point lost on the bias pin
   Symptom: gmin and source stepping failed, and the transient operating
   point had every bias off and sum at 3.8 V. Cause: the ``ibias`` pin was
   left unconnected because the receiving diode sat on an internal net. Fix:
   the diode-connected NMOS sits on the pin in both the integrator and the
   comparator. Run: operating point of the integrator with the comparator,
   typical, 27 C.

Virtual ground moved by 55 mV
   Symptom: sum moved 55 mV from vcm while 1.6 uA was drawn, with the OTA near
   the edge of its linear range. Cause: a 2 uA tail cannot deliver 1.6 uA of
   output current with margin. Fix: 6 uA tail and 8 uA fold sources. The shift
   is now +26 mV with I_P and -42 mV with I_R, which cancels between the two
   crossings because both happen in the I_R phase. Run: integrator ramp,
   1 uA for 12.8 us then -1.6 uA, typical, 27 C.

Comparator too slow
   Symptom: 250 to 370 ns of delay at 6.5 mV overdrive, against 100 ns.
   Cause: the first stage had to swing about 0.9 V while driving a large,
   Miller-loaded gain device. Fix: 3 uA per side and a 2 um by 1 um gain
   device, which gives 41 to 68 ns over process and temperature. Run:
   comparator step from -50 mV to +6.5 mV at tt, ss and ff, -40, 27 and 125 C.

Loop cannot be cut outside the cell
   Symptom: the integrator's loop has no node to break from outside, because
   the OTA input is ``sum`` itself. Fix: the integrator_loop bench measures the
   two-port impedances at sum and vint with two AC current injections and
   takes the return ratio of their non-reciprocal part. A copy of the cell with
   a true L/C break at the gate gave 85.4 deg against 85.2 deg, and 69.2 deg
   for both with 4 pF added on the fold node. Run: ``signoff sim
   signoff/gimslope.toml integrator_loop --corner typical``.

Current ratio read from vint
   Symptom: the two slopes of vint differed from the currents by 0.07 % each,
   in opposite directions, which is 0.15 % on the ratio. Cause: sum follows
   vint through the OTA's finite gain (0.33 mV per 0.5 V). Fix: the convert
   and supply benches take the slopes from vint minus sum, the voltage across
   the capacitor, on which C is 20.01 pF in both phases. Run: integrator ramp
   at typical, 27 C.

Bipolar core and steering
-------------------------

Loop unstable with the Q1 side as the mirror diode
   Symptom: the core loop had -114 deg of phase margin with 2 pF on the
   driver gate, -35 deg with 20 pF, and about -190 deg with a Miller
   capacitor. Cause: with the Q1 collector as the mirror diode, the mirror
   pole gives a right-half-plane zero near 0.5 MHz. Fix: the Q2 side is the
   diode (ptat_gate), the Q1 collector ``x`` is the high-impedance node and
   drives an NMOS follower into the base, so the mirror pole now gives a
   left-half-plane zero, and ``x`` carries 2 pF to vss. The margin is now 86
   to 89 deg. Run: ``signoff sim signoff/gimslope.toml core_loop`` at the
   typical, slow and fast corners.

Start-up left on in steady state
   Symptom: I_P settled at 1.38 uA with 74 mV of dVBE at 27 C. Cause: the
   start-up trickle, a long NMOS at VGS = vdd, carried about 3 uA. Fix: the
   trickle is mirrored down from a long PMOS chain to about 50 nA. Run: startup
   bench, typical, 27 C.

Start-up cut off the Q2 diode
   Symptom: ptat_error_pct of 10 % at the slow corner, 125 C and 3.0 V. Cause:
   pcas comes from the driver current, which starts late, so the PMOS cascode
   of the Q2 diode stayed off. Fix: the start-up pull-up also pulls pcas down.
   Run: startup bench, slow corner.

Slow start when hot at 3.0 V
   Symptom: -1.35 % at the slow corner, 125 C and 3.0 V after the replica was
   added. Cause: the pull-up on ``x`` was too weak for the extra load. Fix: its
   length went from 20 um to 5 um. Run: startup bench, slow corner.

Replica collector near the VCE limit
   Symptom: the base-current replica's collector sat at 1.51 V at the slow
   corner and -40 C. Cause: its follower was too narrow, so its VGS was large.
   Fix: the follower went from 1 um to 10 um wide, which gives 1.46 to
   1.48 V. A cascode on the replica would fix it properly, but that version's
   AC operating point did not converge at the slow corner and -40 C. The
   startup bench now counts the replica in vce_max_v as well, since it is an
   npn13G2 too, and reads 1.476 V there. The replica cascode stays open in
   signoff/pending. Run: ``signoff sim signoff/gimslope.toml startup --corner
   slow``.

VBIC stall at the enable edge
   Symptom: "timestep too small" in the npn13G2 instances at the 1 ns enable
   edge, in every -40 C startup run. Cause: the idle, cold core was kicked by
   the full-speed edge of the level shifter. Fix: en and en_b are filtered to
   about 20 ns inside core_loop, and the startup deck runs with rshunt=1e10.
   Run: startup bench, typical, -40 C.

Loop benches without a converged operating point at 27 C
   Symptom: in the clean-clone ``.ci/run`` of commit b8cc7a0 the
   integrator_loop bench gave no value at the slow corner: its operating
   point from the first hint set did not converge at 27 C ("The operating
   point could not be simulated successfully"), which also started the
   temperature sweeps to -40 and 125 C. The core_loop bench at 27 C of the
   slow and fast corners reached its operating point only through ngspice's
   transient fallback, and its replica loop margin there was 94.5 and
   105.8 deg against 77 to 85 deg at the other points, so the replica loop
   sat in another state. Cause: neither deck had the 1 TOhm shunts of the
   converter decks, which give every node a path while the solver searches.
   Attempt: rshunt=1e12 in both decks. The slow 27 C integrator point then
   converged directly (80.6 deg), and core_loop at slow and fast 27 C
   converged without the fallback, with replica margins of 79.5 and
   83.0 deg and main margins of 87.7 and 86.3 deg; the other points gave
   the margins of the CI run to 0.1 deg. But in the clean-clone
   ``.ci/run`` of commit 9898f95 the core_loop operating point at slow and
   125 C then failed (the transient fallback stopped with "timestep too
   small"), where the deck without shunts had given 86.5 deg, so the
   core_loop deck went back to no shunts: its row is met at all nine
   points, and the replica margins at slow and fast 27 C still come from
   the fallback's state. And with the shunts the
   integrator_loop operating point at slow and 125 C no longer converged:
   the temperature sweep from 27 C completed, and the operating point from
   its last point as hints failed (without the shunts it had converged
   there, with an error line from the 27 C start). Before the shunts, three
   of nine integrator points gave no value; with them, one. Attempts on the
   slow 27 C deck other than the shunts (gmin 1e-11, reltol 1e-3, more
   gmin and source steps) did not converge. The slow 125 C point stays in
   signoff/pending; a remedy to try is hints for every node of the
   comparator and the level shifters, which the sweep leaves to the solver.
   Runs: the CI decks of those points by hand with each option, then
   ``signoff sim signoff/gimslope.toml integrator_loop --corner C`` and
   ``core_loop --corner C`` at the three corners.

Integrator loop at the slow corner and 125 C
   Symptom: with the 1 TOhm shunts the integrator_loop operating point at
   slow and 125 C failed (gmin and source stepping both failed), although
   the temperature sweep from 27 C to 125 C had converged at every step.
   Cause: the shunts themselves, at that one point. Attempts, each at slow
   and 125 C by hand: (1) hints for the nodes that the hinted run had
   left to the solver (the core loop's inner nodes, R1's midpoint, the
   comparator's stages and the kit buffer), 163 in all: still no
   operating point; (2) ngspice's transient fallback for the hinted run:
   it found the off state (0.0003 uA into sum), which the check against
   the swept current caught; (3) a deck that hinted every node voltage
   with the sweep's last point: with 1 TOhm shunts it still failed,
   with 100 TOhm it converged, and with only the hints of attempt (1) it
   converged without shunts or with 1e20 Ohm, and went to the off state
   with 100 TOhm. A shunt set by ``.option`` stays through ``reset`` (the
   ``option`` command and ``unset`` did not remove it), and without any
   shunts the 27 C start at the slow corner failed on a singular matrix
   at an internal node of R1. Fix: ``rshunt`` follows the run,
   ``{hint_run == 0 ? 1e12 : 1e20}``, so the 27 C start and the sweep keep
   their shunts and the hinted run away from 27 C has none to speak of,
   with the hints of attempt (1). All nine points now give a margin:
   80.3 to 81.5 deg, 80.6 deg at slow and 125 C. The current into sum then
   differs from the swept one by up to -0.0088 % (slow, -40 C), within the
   0.01 % that the bench allows before it calls the point another state.
   Runs: ``signoff sim signoff/gimslope.toml integrator_loop --corner C
   --at temp=T`` at the nine points, and the decks of the attempts by
   hand at slow and 125 C.

Whole converter
---------------

Operating point of the whole converter
   Symptom: gmin and source stepping failed and the transient operating point
   stopped with "timestep too small". Cause: at time zero the sequencer has
   delivered no output yet and every block is off, which leaves nodes with
   nothing but junction leakage to hold them. Fix: the converter benches start
   from a real power-up, with both supplies rising in 1 us from zero and the
   run started from zero volts (``uic``). Run: ``signoff sim
   signoff/gimslope.toml convert --corner typical --at temp=27``.

CPU time of one pass
   Symptom: one convert run at typical and 27 C took 21 CPU minutes, against
   the plan's budget of 2. Cause: with XSPICE parts in the deck ngspice cuts
   the truncation-error factor trtol from 7 to 1, and every clock edge then
   cost about 45 time points of about 16 ms each with some 350 PSP devices.
   Fix: the converter benches set ``xtrtol=7`` and a 5 ns step limit. Every
   digital event is locked to the clock source, whose edges are breakpoints.
   Gear then stalled in the npn13G2 models at the enable edge, so the
   converter benches use trap integration and 1 TOhm node shunts. The same
   pass then took 9.7 CPU minutes and gave code 80 with a code error of
   0.600 LSB and a fractional error of 0.037 LSB, against 0.608 LSB and 0.036 LSB
   with trtol 1 and gear. This is still five times the plan's budget. Runs:
   the convert deck by hand at typical and 27 C with both settings.

Supply bench cannot restart the sequencer
   Symptom: the second case of the supply deck stopped with "This VVP
   simulation has already run and can not be reused" and mismatched
   co-simulator port counts, and its file name came out as ``supply_``. Cause:
   d_cosim with Icarus runs once per ngspice process, so ``reset`` between
   supply cases cannot bring the sequencer back, and a ``>`` inside ``let``
   was taken as output redirection. Fix: none yet. The supply bench is taken
   out of the sign-off configuration and listed in signoff/pending. It will
   become a command bench that runs one deck for each supply case. Run:
   ``signoff sim signoff/gimslope.toml supply --corner typical --at temp=27``
   on the first cut of the deck.

Converter stalls at the slow corner
   Symptom: at the slow corner the convert runs at -40 and 125 C stopped with
   "timestep too small" about 10 ns after the core was enabled (1.97 us), in
   the replica npn13G2 at 125 C and on the bias_en line at -40 C. The run at
   27 C completed. Cause: with a 5 ns step limit and trtol 7 the solver took
   too long a step into the enable edge, where the filtered enable, the
   start-up kick and the idle, cold core all move at once. With gear
   integration the same stall was seen at the typical corner, and these did
   not remove it there: node shunts of 1 TOhm and 10 GOhm, gmin of 1e-11,
   itl4 of 100, and gear of order one. Fix: trap integration and a 2 ns step
   limit. All nine corner and temperature points then complete, and the seven
   that completed before give the same codes and code errors to four places.
   Runs: ``signoff sim signoff/gimslope.toml convert --corner slow`` before,
   and the nine convert decks by hand with the 2 ns limit, then ``signoff
   run`` in ``.ci/run``.

Supply droops and power-up
--------------------------

Droops reach the core through the select lines
   Symptom: with 100 mV, 2 ns droops on vdd every 50 ns, I_P / I_R of the
   core and steering rose 2.04 % and the voltage across R1 3.06 % at the
   typical corner and 27 C (I_P +3.3 %, I_R +1.3 %). Cause: the select lines
   came from level shifters on vdd, so a high line carried every droop. The
   gate charge of the 40 um emitter switches kicks the Q2 emitters on each
   edge, and the junctions rectify the kicks, while the Q1 emitter sits on a
   36 Ohm switch to vss and sees almost nothing.
   Attempt 1: an RC filter on every select line inside the unit. A 30 ns
   filter left +0.064 % on I_P / I_R and a 60 ns one +0.054 %. But the slow
   edges made the two switches of each pair conduct together during a pointer
   step, shorting vcas to vss through the cascode gate switches and R1
   through the emitter switches, and the mean I_P over the INTEGRATE after
   ROTATE was 1.3 % low (rotate_error_pct). A diode across each filter
   resistor, so that every pair broke before it made, still left +0.18 %,
   because the Q1 branch was then without a unit for tens of ns.
   Attempt 2: sharp lines, with the nine select shifters on one filtered copy
   of vdd (10 kOhm into 5 pF). Droops: +0.053 %. But a pointer step sagged
   that rail, and the sag reached the emitter switches of the seven units
   that stay put.
   Fix: every unit has its own select shifter on its own filtered copy of vdd
   (about 100 kOhm into 0.5 pF, inside core_unit), so a pointer step only
   sags the rails of the two units that switch. I_P / I_R now moves +0.046 %
   under droops and the voltage across R1 +0.040 %. What is left did not
   change from the 60 ns line filter on, so it does not come through the
   select lines. Runs: benches/core_spike.sp and benches/startup.sp by hand
   at the typical corner and 27 C for each version.

Level shifters made before they broke
   Symptom: once the startup bench drove the pointer through real level
   shifters instead of ideal complementary sources, rotate_error_pct rose
   from 0.020 % to 0.61 % at the typical corner and 27 C with the shifters on
   vdd. Cause: in level_up the output whose latch node is pulled down moves
   first, so the rising output always led the falling one by a few ns. During
   that time one unit had both emitter switches on, which shorted R1, and the
   Q2 current spike pulled ptat_gate and the bias lines far off; they took
   microseconds to recover. The old startup bench, with ideal sources, could
   not show it, and the converter had it at every pointer step. Fix: the
   output inverters of level_up became a cross-coupled pair of NOR gates, so
   an output rises only after the other has fallen. rotate_error_pct is now
   0.025 % with the shifters on vdd, 0.038 % at typical and 27 C and 0.100 %
   at slow and -40 C with each unit's own filtered rail. Runs: the startup
   deck by hand with each level_up, then ``signoff sim signoff/gimslope.toml
   startup`` at each corner.

Base-current replica without a cascode
   Symptom: the replica's VCE reached 1.476 V at the slow corner and -40 C,
   against 1.5 V. Fix: an NMOS cascode with its gate on vcas, like the
   cascodes of the nine units, puts the replica collector at 0.9 V. The
   follower gate above the cascode is now the replica loop's high-impedance
   node and carries its compensation capacitor. Run: ``signoff sim
   signoff/gimslope.toml startup --corner slow``.

Replica cascode lost the operating point
   Symptom: with the replica cascode in place, the operating point of the
   core_loop bench failed at the slow corner and -40 C (gmin and source
   stepping, then the transient operating point, with NaN on every node), and
   at the typical corner once the select filters were added. Cause: while
   vcas is low the cascode is off, nothing limits the follower gate, and the
   follower drives the replica base towards vdd, where the junction overflows.
   This also happens in Newton iterations on the way to the solution. More
   nodesets helped at one corner and not at another. Fix: a long NMOS diode
   from the follower gate to the replica collector bypasses the cascode when
   it is off. It sees about 0.3 V in operation and leaks far below 1 nA. The
   operating point then converged at all three corners and temperatures. Runs:
   the core_loop deck by hand at slow and -40 C with and without the bypass,
   then ``signoff sim signoff/gimslope.toml core_loop`` at each corner.

Power-up with droops from time zero
   Symptom: the convert deck with droops from time zero stopped with
   "timestep too small" at 0.5 us on node c0 (typical, 27 C). A quiet
   converter run at 3.0 V stopped the same way at 0.484 us, with and without
   the droop source. The core and steering alone, with level shifters and
   droops from time zero through a 1 us ramp, stopped at 0.53 us in the Q0
   unit. Cause: below about 0.5 V of vdd_logic the pull-downs of level_up
   cannot set its latch, so every shifter powered up at random and snapped
   late, leaving the collectors and the emitters of the unselected units
   floating on junction leakage.
   Attempt 1: a clamp on each collector to vss while disabled, since both
   cascodes are off then. It did not help at power-up, because its gate (the
   filtered en_b) comes from the bias_en shifter, which had not resolved by
   0.53 us. The clamps stay, because they hold the collectors while the core
   is disabled.
   Attempt 2: a power-up preset in level_up, a 24 fF capacitor from one latch
   node to vdd and one from the other to vss, so that every line comes up in
   its input-low state while vdd_logic is still too low for the pull-downs.
   The block run and the quiet 3.0 V converter run then passed the ramp. The
   block run next stopped at the enable edge (10.1 us, "trouble with node
   en_b") while the nine select shifters shared one filtered rail; with the
   NOR outputs of level_up and a rail for each unit it completed 20 us of
   droops from time zero, and so did the supply bench's spiked converter
   runs. Runs: the core_spike deck with droops from zero and a 1 us ramp, by
   hand at the typical corner and 27 C, before and after each attempt, and
   ``signoff sim signoff/gimslope.toml supply`` at typical 27 C and slow
   -40 C.

Faster solver settings stalled with the new core
   Symptom: one quiet converter run at the typical corner and 27 C took 52.5 k
   time points (45.3 k accepted, 7.2 k rejected) and 193 k Newton
   iterations. The clock's kit buffer sets that cost: driven alone it took
   31.5 points and 135 iterations per edge, and its unloaded output rings
   under trap. Attempt: reltol 5e-4, a 5 ns step limit and a zero-amplitude
   pulse that places a breakpoint every 5 ns from 0.3 to 1 us brought the run
   to 24.2 k points (23.0 k accepted, 1.2 k rejected) and 79 k iterations,
   with the codes within 0.003 LSB of the 2 ns runs. With the final core the
   same settings stopped with "timestep too small" at four of the nine corner
   points (in the Q0 unit at 0.52, 29 and 55 us, and on the clock buffer
   output at 0.61 us), and the supply bench's quiet runs at 3.6 V (slow,
   125 C) and 3.0 V (typical, -40 C) stopped the same way. The converter
   decks then went back to reltol 1e-4 and the 2 ns step limit, until the
   floating nodes below were held. With the holds in the cells the decks
   take the faster settings again. Runs: the convert deck by hand at typical
   27 C with each change, and ``signoff run signoff/gimslope.toml`` with
   each setting, the second in ``.ci/run``.

Floating nodes at the enable edge
   Symptom: "timestep too small" 10 to 25 ns after bias_en rises with a step
   limit above 2 ns, and with the 5 ns deck during the supply ramp at
   125 C; the node the solver named changed from run to run (cmp, c0, en_b,
   Q0, the replica). Cause: two nodes have no path to a supply while the
   converter is disabled: out_mid between the two PMOS of the comparator's
   output NOR, and tr1 between the two 80 um trickle PMOS of the start-up.
   The ramp pushes them above their wells (out_mid to 1.30 to 1.95 V on a
   1.08 to 1.32 V logic supply, tr1 to 3.4 to 4.1 V), and the enable edge
   releases both at once. 1 GOhm on every node, or on the comparator's nodes
   alone, removed the stall. Fix: a minimum PMOS from out_mid to vdd_logic
   with its gate on en (comparator), and one from tr1 to vdd with its gate
   on enf (core_loop). With both, all nine corner points passed the enable
   edge at 5, 10 and 20 ns step limits in decks cut at 2.6 us. It also
   explains the old reltol 1e-3 stall at 0.54 us, where tr1 had gone to
   -6.9 V. With the holds in the cells, the convert deck at reltol 5e-4
   and a 5 ns step limit completed at all nine corner points, with the same
   integer codes as the 2 ns CI run and 20.6 k to 26.4 k accepted points
   and 73 k to 94 k iterations; at typical and 27 C 24.2 k points (23.0 k
   accepted, 1.2 k rejected) and 79.1 k iterations. Runs: convert decks by
   hand to 2.6 us at the nine points with each step limit, then ``signoff
   sim signoff/gimslope.toml convert --corner C`` for the three corners.

Stalls in the Q0 unit: the bipolar convergence test at tiny steps
   Symptom: with the holds above and the convert deck at reltol 5e-4 and a
   5 ns step limit, the supply bench stopped with "timestep too small,
   trouble with xbjt.xq0" in two of its 30 runs: the quiet 3.0 V run at
   typical and -40 C at 30.76 us, where ref_en falls and int_en rises, and
   the quiet 3.6 V run at slow and -40 C at 49.76 us, 6 ns after the first
   valid strobe, where the pointer steps from unit 0 to unit 1. A run that
   kept every node showed, at the pointer step, the common Q2 emitter e_q2
   kicked from +37 mV to -12 mV by the gate charge of the emitter switches,
   the filtered select rails of units 0 and 1 sagging from 3.6 V to 3.27 and
   3.01 V while their level shifters charged the switch gates, and the latch
   node of unit 0 pulled to -0.31 V through its preset capacitor. At the
   typical stall nothing near Q0 moved.

   Attempt 1: on the two runs, each from power-up, reltol 5e-4 with a 2 ns
   step limit, with more iterations per point (itl4 50), with trap damping
   (xmu 0.4) and with Gear: all stalled at slow and -40 C (Gear at 43.7 us).
   Attempt 2: tighter reltol. 1e-4 passed both runs at 161 k and 158 k
   iterations, 2e-4 and 3e-4 passed both, 3e-4 at 91 k (slow) and 122 k
   (typical) iterations, and the decks took reltol 3e-4. The next clean-clone
   ``.ci/run`` then stopped in the convert run at typical and 27 C at
   29.16 us, again in Q0, and so did the same deck by hand (``signoff sim
   signoff/gimslope.toml convert --corner typical``): the stall is
   repeatable for a given deck, but which deck meets it is not predictable
   from reltol.

   Attempt 3: abstol. ngspice accepts a Newton solution only when every
   npn13G2's internal branch currents moved by less than reltol times the
   current plus abstol (1 pA by default) in the last iteration, and the
   step at each stall is 6.25e-21 s, so the step was not cut for accuracy:
   Newton failed at every step down to that. With abstol 0.1 nA the three
   decks that had stalled completed (the typical 27 C convert deck at
   reltol 3e-4, code error 0.5858 LSB as in the reltol 1e-4 CI run, and the
   typical -40 C, 3.0 V and slow -40 C, 3.6 V quiet decks at reltol 5e-4),
   and so did the convert deck at reltol 5e-4 at all nine points, with the
   integer codes of the reltol 1e-4 CI run and 24.3 k time points and 79 k
   iterations at typical and 27 C. The next clean-clone ``.ci/run`` then
   stalled in two supply cases, again in Q0 at 6.25e-21 s: the quiet 3.3 V
   case at typical and 27 C at 1.95 us, 12 ns after bias_en rose, with
   every npn13G2 still at zero bias within 40 uV, and the quiet 3.6 V case
   at fast and 27 C at 30.85 us. On the first, reltol 3e-4, the default
   abstol, abstol 1 nA, gmin 1e-11, pivrel 1e-2, rshunt 1e10 or 1e11 and
   Gear each passed the stall point, and a second run of the failing deck
   stalled at the same time. The two cases at typical and 27 C that
   stalled at 27.556 us (3.0 V quiet and 3.3 V with droops) stopped where
   int_en rises after the reset and the int level shifter swings its
   outputs by 3 V within a few nanoseconds, with the comparator output
   steady; there the solver named the inner node of the comparator's kit
   buffer, not Q0. The stall is repeatable for a given deck, but
   any change of setting moves it, so no setting tried can be shown free of
   it on the 39 converter runs of CI short of running them all. Why Q0 and
   not another unit fails the test was not found.

   Fix: the convert decks keep reltol 5e-4 with abstol 0.1 nA, with which
   all nine convert runs complete. The supply bench, which runs about 30
   such decks, runs a case that stops with "timestep too small" once more
   at reltol 1e-4, started at once, and prints a "stalled:" line for it; a
   case that stalls twice fails the point. Codes at reltol 1e-4 and 5e-4
   differ by 0.002 LSB (typical, 27 C), against the 0.15 LSB allowed for a
   shift. The kick and the rail sag at a pointer step settle within ROTATE
   (rotate_error_pct), but they are large and are kept as a finding for the
   drawn core, where the select rails and the emitter switches are laid
   out. Runs: the convert and supply case decks by hand in copies of the
   failing runs' folders with each setting, ``signoff sim
   signoff/gimslope.toml convert --corner C`` at the three corners, the
   supply bench at typical and fast, 27 C, and the clean-clone ``.ci/run``
   of commit b8cc7a0, in which five of the 30 supply cases stalled once
   (three at typical and 27 C, one each at fast and 27 C and at fast and
   125 C) and every second attempt completed.

Supply bench
------------

Pass after ROTATE started from an unsettled core
   Symptom: in a quiet converter run with two passes, the fractional code of
   pass 2 differed from pass 1 by +0.18 LSB with the first landed cells,
   -1.42 LSB with the select lines RC-filtered and +0.48 LSB with one
   filtered rail for all select shifters (typical, 27 C), and by +0.55 LSB at
   slow and -40 C. The capacitor slope at the start of pass 2 was 1 to 10 %
   off and settled over 5 to 8 us, longer than ROTATE. Cause: the level
   shifters made before they broke (see above), and the shared rail sagged.
   Fix: NOR outputs in level_up and a select rail for each unit. The same
   check now gives +0.038 LSB. Because the supply bench compares the spiked
   pass 1 with the quiet pass 2 of the same run, this is the bias that its
   spike figure carries. Runs: ``tclsh scripts/supply_bench.tcl --pairing``
   as a command bench at typical 27 C and slow -40 C, for each version of
   the cells.

Kit buffers missing from a command bench's netlist
   Symptom: a command bench's ``$SIGNOFF_NETLIST`` lacked sg13g2_buf_1, and
   was empty with no ``cell`` key. Listing core_unit beside core_loop gave
   "redefinition of .subckt core_unit". Cause: the netlist holds the listed
   cells and the library cells they instantiate, but no kit cells. Fix: the
   supply bench lists the six cells that gimslope_analog instantiates and
   includes the kit's standard-cell netlist itself. Run: trial command
   benches at the typical corner.

Time reversal reported by the co-simulation
   Symptom: the spiked converter run at slow and -40 C printed "Error: time
   reversal (3.0850777e-05->3.085077496e-05) in Icarus Shim VPI!" twice and
   the supply bench failed it. Cause: ngspice rejected a step 2.8 ps after
   the sequencer had been advanced, at a clock edge that falls on the edge of
   a droop, and the shim reports any step back larger than one tick of the
   sequencer's time precision (1 ps). The sequencer cannot step back, but it
   acts on clock edges 100 ns apart, so a few ps make no difference. Fix: the
   sequencer's time precision is 10 ps. Run: ``signoff sim
   signoff/gimslope.toml supply --corner slow --at temp=-40``.

Benches ended at their time limits in CI
   Symptom: in the first ``.ci/run`` with the supply bench, on a clean clone,
   the convert run at the fast corner and 125 C and five of the nine supply
   points (typical at every temperature, slow at -40 and 27 C) were ended at
   their limits of 45 and 40 minutes, with no figure. Cause: the supply bench
   runs the three or four ngspice processes of a point at once, so about 40
   converter runs shared the 8 cores and each got a fifth of a core; a run of
   10 to 15 CPU minutes then took over an hour. Fix: the limits are 90
   minutes for convert and 110 for supply. With them and the faster decks,
   the clean-clone ``.ci/run`` of commit b8cc7a0 ran every bench to its end
   in 4803 s. Runs: ``.ci/run`` on a clean clone, stopped after 83 minutes,
   and the ``.ci/run`` of b8cc7a0.

Verification cost
-----------------

The converter benches were laid out again so that CI would fit its time: a
smooth clock, one supply run per point with several passes, and the
rotate_shift row. That layout is in commit 4ee66a4. Its clean-clone CI run
took far longer than aimed at (see the last note here), so the benches in CI
are again those of commit 6a9b050, with the settle figures added to the
convert run (the second round below adds the checks at a stall and the
startup schedule). The runs named here are ``signoff sim signoff/gimslope.toml
BENCH --corner C --at temp=T`` by hand on the extracted core, and the scratch
variants of the decks that they name, unless a note says otherwise.

Smooth clock stepped over its edges
   Symptom: with the clock from a B-source with tanh edges and no
   breakpoints, a convert run at typical and 27 C took 13.1 k time points
   and 47.7 k iterations against 24.2 k and 78.9 k with the PULSE clock, but
   the events of the sequencer fell 0.30 to 4.41 ns after the middle of
   their clock edge (int_en, ref_en and valid at slow and -40 C), where the
   PULSE clock gives 0.71 ns for every one. The fractional code then moved
   by +0.027 and -0.027 LSB with step limits of 7 and 4 ns against 5 ns, and
   a smooth droop source was seen at only 269 of 820 clock edges in the
   first two passes, because the solver stepped over whole droops. Cause:
   with no breakpoint the step is set by the truncation error alone, and at
   trtol 7 a 5 ns step from one quiet stretch to the next passes over a 1 ns
   edge or a 2 ns droop; the bridges then see the clock where a step ends.
   Fix: a source of zero amplitude places one breakpoint 1 ns before the
   middle of every clock edge, where a droop starts. Every event then falls
   0.71 ns after its edge again, and the convert run at slow and -40 C gives
   a fractional code of 60.948 against 60.947 for the quiet first pass of the
   PULSE-clock supply bench. It costs 18.0 k time points and 70.3 k
   iterations there, about a tenth less than the PULSE clock. A 10 ns step
   limit without the guard stalled at 43.76 us (typical, 27 C). Runs: the
   convert deck with each clock and step limit at typical 27 C, and with the
   guard at slow -40 C; the supply deck with the smooth droops at slow
   -40 C, whose droop check failed.

SETTLE stays at 256 cycles
   Symptom: the convert run prints how far the voltage across R1, vcm and
   the integrator's bias (the ibias_int node) are from their final values at
   the end of SETTLE. Over the nine points with the smooth clock the voltage
   across R1 was within 0.006 %, but vcm was 0.046 % off at fast and 125 C
   and 0.017 % at slow and 27 C, against the 0.01 % that SETTLE's length
   must meet, and the integrator's bias 0.009 %. Cause: vcm and the
   integrator's bias follow the integrator's swing, so their final value is
   extrapolated from the last 3.2 us of SETTLE. At fast and 125 C vcm
   overshoots to 1.766 V about 18 us after enable and falls back with a time
   constant near 5 us. At slow and 27 C vcm, the integrator's bias and the
   voltage across R1 begin to move again about 3 us before SETTLE ends,
   while the supply current is still falling by about 0.2 uA per us; the
   start-up node sub and pcas of the core were steady in a block run of the
   startup deck there, so the cause lies outside the core and was not found.
   Fix: none yet. SETTLE is not shortened, and the row ``settle`` in
   signoff/pending holds the figures. Runs: the convert deck with the smooth
   clock at the nine points, and the startup deck cut at 60 us with more
   nodes saved at slow 27 C and fast 125 C.

Stalls at level shifter edges
   Symptom: whole-converter runs stopped with "timestep too small" at steps
   of 6.25e-21 s, naming an npn13G2: at the enable edge (1.95 us), where
   int_en rises after SETTLE (27.557 us at typical and 27 C), at the ZERO
   to INTEGRATE edge (30.87 us at slow and -40 C, 3.6 V) and at pointer
   steps (49.76 us at slow and -40 C, 3.6 V, and 51.76 us at slow and
   27 C). In a run with several passes one stall costs the whole point.
   Every stall sits on an output edge of a level_up. Cause, in part: in
   ngspice 45 the OSDI devices (every PSP MOS, the rppd resistors) have no
   convergence test of their own, so the VBIC test of the npn13G2 is the only
   current test in the circuit. It compares the internal branch currents
   through 20 to 80 Ohm with reltol of the current plus abstol, which at
   0.1 nA asks for nanovolts, while every node passes at reltol of its
   voltage. Any Newton motion left anywhere is therefore caught at the first
   npn13G2 in the netlist, which is why Q8 (first in the extraction) and Q0
   (first in the schematic) were named. The node that keeps moving was not
   found.

   Attempt 1: a hold PMOS on the node between the series PMOS of each
   level_up output NOR, which has no path to a supply in one state (unit 0's
   sat at 3.015 V on a 3.297 V rail). The two failing 2.5 us decks at
   typical and fast 125 C then completed, and so did the pointer step at
   slow -40 C and a ramp stall at fast -40 C, but at typical 125 C the
   stall moved to reltol 4e-4, a setting that had passed, and the supply
   runs at typical 27 C and slow 27 C still stalled at 27.557 and 51.76 us.
   With the holds the operating points of the noise deck at typical fell
   back to the transient one. The holds were taken out again.
   Attempt 2: Gear integration. The one setting that stalled with the holds
   completed, at about 30 % more iterations; the two supply stalls were not
   run to their end with it.
   Attempt 3: abstol 1 nA, a thousandth of the core's branch currents. With
   the holds of attempt 1 still in place, the supply runs at typical and
   27 C and at slow and 27 C passed their stall points (27.557 and
   51.76 us). Without the holds and with the edge guard above, the convert
   run at slow and 27 C still stalled at the enable edge (1.957 us) and the
   supply run at slow and 27 C at 115.57 us, while the other seven convert
   runs and four supply runs completed.

   Fix: none at the cause. The one-run decks of commit 4ee66a4 keep abstol
   1 nA, and run their deck through a script that runs a stalled run once
   more at reltol 3e-4 and prints a "stalled:" line. A second run at reltol 1e-4 took
   147.7 k iterations for the convert run at slow and 27 C, 2.2 times the
   first, and for a supply run it would pass the bench's time limit.
   ``solver_stalls`` stays in signoff/pending. Runs: 2.5 us supply decks at typical and fast 125 C over
   ten to eighteen settings each, with and without the holds; the supply deck
   at typical 27 C and slow 27 C cut after the stall, with each setting; the
   convert and supply benches at the nine points.

Supply bench in one run
   The supply bench now runs one deck per point: droops from time zero
   through two passes, a quiet pass at the corner's supply, and a pass at
   each other supply end after a pass in which the supply moves (five passes
   at slow and fast, seven at typical). The move could go into the ROTATE
   before the compared pass only where a recorded run at the worst corner
   shows that pass within 0.005 LSB of one after a ROTATE at constant
   supply; that run was started and not finished, so the supply moves inside
   a pass that no figure reads.

   First cut, pass 3 read at the strobe of pass 2
      Symptom: the post script refused pass 3 as not quiet, and the run had
      only four strobes. Cause: the deck waited for valid right after the
      droops stopped, 10 ns after the second strobe, while valid was still
      high, so it took the same strobe again and moved the supply inside
      pass 3. Fix: the deck steps 200 ns past every strobe before it waits
      for the next one, as it does between passes 1 and 2. Run: the supply
      bench at slow and -40 C.

   Droops stepped over
      Symptom: with the smooth droops and no breakpoint, the bench's droop
      check found 269 droops on 820 clock edges of the first two passes.
      Fix: the edge guard above. Run: the supply bench at slow and -40 C.

   With the guard, the supply run at slow and -40 C took 68.0 k time points
   and 263 k iterations (five passes), and at typical and -40 C 294.5 k
   iterations (seven passes). The droop passes cost about twice a quiet one.
   The rotate shift there was +0.149 LSB at slow and -40 C, within the
   project's 0.15 LSB by 0.001 LSB, and +0.064 LSB at typical and -40 C.
   At slow and -40 C the current ratio of the first pass (unit 0 as Q1) is
   0.476726 and that of the passes after ROTATE 0.477502 to 0.477579, so
   most of the rotate shift is a ratio that differs after the pointer
   steps, not a residue. Run: the supply bench at the nine points by hand,
   of which five completed before CI.

Startup bench
   Symptom: the startup run at slow, -40 C and 3.6 V took 55.7 k accepted
   time points and 384 k iterations. About 50 k of those points sit in two
   bursts of about 0.3 us, at the ramp (9.0 to 9.5 us) and at the restart
   after enable (242.3 to 242.5 us), where the base rings by about 10 mV with
   a period near 100 ps and the solver steps down to 0.1 ps. The quiet
   stretches cost only about 2.3 k points. Attempts: trtol 7 from time zero
   stalled at 1.23 us (2 us step limit) and at 7.35 us (0.2 us) on the
   npn13G2; switching to trtol 7 once the base passed 0.35 V rang on for
   minutes of solver time at a 0.5 us limit, and it moved ptat_error_pct
   after enable from -0.003 to +0.014 % at typical. A ``stop when time =
   X`` is missed when no point lands on X, and the next ``resume`` then
   silently starts a whole new run. Tried: a 2 us step limit, trtol 1 over
   both start-ups, both enable edges and the windows that the figures read,
   and trtol 7 between them, set with ``option`` between stops of a
   ``.tran`` line (``option`` has no effect on a ``tran`` from the control
   block); a source of zero amplitude puts breakpoints on the starts of the
   two 1 us reference windows; the run ends at 550 us. At 125 C a run costs
   half the time points and two thirds of the iterations it did, and at
   slow, -40 C and 3.6 V 7 % fewer points and 3 % fewer iterations, because
   the ringing is left. Runs: the startup deck at seven of its twelve points
   with the new schedule, and at two with the old one, on cells that still
   had the level_up holds of the stall attempts. The schedule is in commit
   4ee66a4. CI first kept the old deck, because the new one had not been run
   at five of its twelve points on the final cells; after its run at all
   twelve (second round below) CI takes the new one.

Clean-clone CI of the one-run layout
   Symptom: the clean-clone ``.ci/run`` of commit 4ee66a4 passed
   signoff/core.toml 9 minutes after it started, and all nine convert runs
   had finished 25 minutes after it started (one of them, slow and 27 C,
   stalled at the enable edge and passed at reltol 3e-4). Four of the nine
   supply runs stalled (slow and 125 C at 81.56 us, slow and 27 C, fast and
   -40 C, and fast and 125 C) and were run again at reltol 3e-4, each from
   power-up. The five that did not stall took 258.6 k to 338.4 k iterations
   (five to seven passes) and met every row, with spike shifts of -0.021 to
   +0.013 LSB, supply shifts of -0.060 to +0.030 LSB and rotate shifts of
   +0.014 to +0.149 LSB (the largest at slow and -40 C). 67 minutes after
   the start the second runs had two to five passes still to go, and the
   startup bench and the fault had not started, so the whole run was on
   course for more than the 120 minutes that CI allows. It was still running
   when these notes were written. Cause: accurate edges and droops keep most
   of the time points that the PULSE clock cost, the droop passes cost about
   twice a quiet one, and a stall costs a whole point. Fix: none in this
   work. The benches in CI are those of commit 6a9b050 again, with the
   settle figures added to the convert run, and ``ci_time`` and
   ``rotate_shift`` stay in signoff/pending. Run: ``.ci/run`` on a clean
   clone of 4ee66a4.

Second round on the converter benches
   The trials below ran scratch variants of the decks of commit 4ee66a4 (the
   one-run layout) on its worktree, with the extracted core, through a
   scratch signoff configuration, one ngspice thread each, at slow and
   -40 C unless named. None of them went into CI; what did is the last
   entry.

   Step limit and tolerances
      The convert run with a 20 ns step limit took 12.8 k accepted and
      2.8 k rejected time points but 79.5 k iterations, against 70.3 k at
      5 ns: the longer steps took more iterations each. Code 61 and
      fractional code 60.947 against 60.948. With reltol 1e-3 it took
      66.2 k iterations (6 % fewer, fractional code 60.944), and with
      chgtol 1e-13 61.2 k (13 % fewer, 63 rejected points, fractional code
      60.957). The supply run stalled with each of these settings: at
      137.98 us with a 10 ns limit, at 115.88 us with reltol 1e-3, and with
      chgtol 1e-13 at 49.756 us and once more, in its second run at reltol
      3e-4, at 49.755 us, so that point gave no figure. None of the settings
      was taken.

   Supply move inside ROTATE (V3)
      Symptom: with the supply moved by a 1 us ramp from 0.2 us after the
      strobe, inside the ROTATE before the pass at the other end, the supply
      run at fast and 125 C (reltol 3e-4) gave a supply shift of -0.3198
      LSB, where the bench with a run at each supply gave +0.0069 LSB there
      (CI run of 8e0c330); spike shift +0.0006 and rotate shift +0.0174 LSB,
      372.4 k iterations for five passes. Cause: the pass after the move
      does not start from a settled core; the ROTATE is 3.2 us. Fix: the
      move stays inside a pass that no figure reads. The same move at slow
      and -40 C stalled at 138.16 us, and its second run has no reference
      run at the same tolerance.

   A resume after a stall starts the run again
      Symptom: the logs of the stalled supply runs of the clean-clone run of
      4ee66a4 print "run starting" eight times after the stall. Cause: once
      the transient is aborted, ngspice has nothing to resume, and each
      later ``resume`` of the control block starts a new transient from time
      zero, which runs until that step's stop condition. Fix: the convert
      and supply decks now check after every ``tran`` and ``resume`` that
      the run reached the time or strobe that it waited for, and quit if it
      did not, so that the bench script's second run starts at once. The
      startup deck, which stops at eight times, has no such check yet; it
      did not stall in its twelve runs of the clean-clone run of 57615e2.

   Stalls at pointer steps: a block reproducer
      A deck of core_bjt (extracted), core_loop and steering with the bias
      loads, its pointer stepped every 2 us from 30 to 200 us (85 steps)
      and the converter's solver settings (tests/cases/pointer_step_stall.sp,
      run as a deck bench of a scratch configuration) stalls the same way
      as the whole converter, "timestep too small" at 6.25e-21 s with the
      first npn13G2 named: at slow and -40 C at 76.006 us, 6 ns after the
      24th step, while typical at 27 C and fast at 125 C ran all 85 steps.
      At slow and -40 C it stalled at 198.01, 62.01, 36.01 and 30.013 us with
      reltol 4.5e-4, reltol 5.5e-4, abstol 10 nA and chgtol 1e-13. The
      three stalls whose nodes were saved (76.006 us, 30.013 us with chgtol
      1e-13, and the Gear run below) fall while the latch of one unit's
      level shifter flips, left and right crossing and the output NOR half
      way. Of the five full supply runs at slow and -40 C (the clean-clone
      run of 4ee66a4 and the four trials above), four stalled, three of
      them 5 to 30 ns after a strobe, where the pointer steps.

   Stall attempt 4: the MIM capacitors' series resistor
      At the stall the current in the 55 mOhm resistor inside the kit's
      cap_cmim changed sign from one time point to the next, the ringing of
      the trapezoidal rule on a pole of 1 to 30 fs. With plain capacitors of
      the same value in place of cap_cmim (reproducer only) it still
      stalled, at 98.01, 48.01 and 46.01 us in the last three settings
      above. Not the cause.

   Stall attempt 5: Newton or truncation error
      With itl4 at 3 and at 100 the stall fell at the same time after the
      same number of iterations, and with trtol 1000, which leaves the step
      to the limit and the breakpoints, the step that stalled passed with
      no rejected point. The step therefore collapses in the truncation
      error control, on the charge of a device that changes faster than any
      step resolves, and not in Newton. Gear and trap with xmu 0.45 stalled
      at 7.17 us, where unit 0's level shifter flips during the supply ramp.

   Stall attempt 6: the select rail
      With the select rail's rppd resistor as a plain 100 kOhm resistor the
      reproducer still stalled at the first step (chgtol 1e-13), and with a
      select rail capacitor of 5 pF instead of 0.5 pF, which keeps the rail
      from sagging by 0.45 V as the switch gates charge, it stalled at
      34.01, 58.01 and 34.01 us. Not the cause. The device whose charge
      collapses the step was not found; the stall needs the level shifter's
      slow latch flip at ss and -40 C, with 1.08 V on its pull-downs.

   Stall attempt 7: a more decisive level shifter (reproducer only)
      With the level shifter's two pull-downs 6 um wide instead of 2 um (a
      copy of the cells for the reproducer, not the product), the reproducer
      at slow and -40 C ran all 85 pointer steps with each of the six
      settings that had stalled with 2 um (reltol 4.5e-4, 5e-4 and 5.5e-4,
      abstol 10 nA, chgtol 1e-13, and Gear, which had stalled at the supply
      ramp). With 4 um three of four settings ran through and chgtol 1e-13
      stalled at 42.01 us; with the loads three times longer instead
      (l = 3 um) one of two stalled. The stall therefore needs the slow
      tug-of-war of the latch at ss and -40 C, where 1.08 V on the 2 um
      pull-downs barely overpowers the loads: in the Gear run the solver
      took 5 ns steps up to the flip. The fix at the cause is a level
      shifter that flips at once at the slow corner; it changes a block of
      the product, so it waits for its own level_up, convert, supply and
      startup runs at every corner. Runs: the reproducer with each copy of
      the cells, about 100 k to 118 k iterations for 200 us.

      The one-run supply deck of commit 4ee66a4 (reltol 5e-4, abstol 1 nA)
      with the 6 um pull-downs in the worktree's level_up then ran at slow
      and -40, 27 and 125 C and at fast and -40 and 125 C, four of them the
      points that had stalled in the clean-clone run of 4ee66a4, and none
      stalled: 255.7 k to 285.8 k iterations for five passes, spike shifts
      -0.0009 to +0.0059 LSB, supply shifts +0.0005 to +0.0231 LSB and
      rotate shifts +0.0104 to +0.1420 LSB (slow, -40 C). The supply shift
      at slow and -40 C moved from -0.0604 to +0.0225 LSB with the change,
      so the level shifter's strength reaches the code through the select
      lines. The convert run at slow and -40 C gave code 61 and fractional
      code 60.971 against 60.948. Typical and the other four points, the
      level_up bench and the startup bench were not run with the change.

   What went into CI
      Because a one-run supply point fails when its second run stalls too,
      and a full run at slow and -40 C stalled in four of five runs, CI
      keeps the bench layout of commit 6a9b050. It takes the checks after
      every ``tran`` and ``resume`` above, and the startup schedule of
      commit 4ee66a4, which was run at all twelve points on the cells of
      this commit: ptat_error_pct -0.0037 to +0.0044 %, vce_max 1.018 to
      1.215 V, rotate_error_pct 0.00007 to 0.126 %, 1.25 M iterations in
      all, from 9.5 k at 125 C to 369.5 k at slow, -40 C and 3.6 V (by hand,
      and the same in CI). The clean-clone ``.ci/run`` of commit 57615e2,
      which holds these decks, took 5724 s against 5819 s for the landing
      run of 3635289, ended SIGNOFF OPEN with 9 of 17 rows met and the fault
      caught, and ran three spiked supply cases twice after stalls (1.954,
      1.956 and 30.85 us). Run: ``.ci/run`` on a clean clone of 57615e2.

Level shifter fix and the one-run layout
----------------------------------------

Stall attempt 8: 6 um pull-downs in the product
   level_up's two pull-downs are now 6 um wide instead of 2 um (attempt 7),
   and the one-run layout of commit 4ee66a4 is back: the smooth clock with
   one breakpoint before each edge, smooth droops, one supply run per point
   with five passes (seven at typical) and the rotate_shift row. The decks
   keep the checks after every ``tran`` and ``resume`` of the second round,
   and the startup deck now has them too, folded into one loop over its
   stretches. With the new cells, by hand (``signoff sim
   signoff/gimslope.toml BENCH --corner C``, one ngspice thread per run,
   extracted core; the level_up bench has no core and is schematic):

   * level_up: at slow and -40 C the slowest edge, out_b rising, takes
     8.54 ns against 14.90 ns with 2 um, and the fall of out 7.60 ns
     against 13.96 ns; at fast and -40 C 2.06 to 3.53 ns. Both outputs
     reach their rails at every corner at -40 and 125 C.
   * supply, nine points: no run stalled (no "stalled:" line, every run
     reached its last strobe at the first try). 255.6 k to 285.7 k
     iterations for five passes at slow and fast, 296.2 k to 340.4 k for
     seven at typical, 2.57 M in all. Spike shifts -0.0314 to +0.0128 LSB,
     supply shifts +0.0005 to +0.0356 LSB, rotate shifts +0.0104 to
     +0.1420 LSB (slow, -40 C, within the project's 0.15 LSB by 0.008 LSB).
   * convert, nine points: no stall, including slow and 27 C, which had
     stalled at the enable edge (1.957 us) with 2 um. The integer codes
     are those of the CI run of 8e0c330 at all nine points (code errors
     -0.959 to +0.586 LSB); 64.8 k to 77.3 k iterations, 0.63 M in all
     (66.3 k at typical and 27 C).
     Settle figures: the voltage across R1 within 0.006 %, vcm 0.0455 % at
     fast and 125 C and 0.0173 % at slow and 27 C, the integrator's bias
     0.0084 %, as before the change.
   * startup, twelve points: ptat_error_pct -0.0036 to +0.0044 %, vce_max
     1.216 V at most (fast, -40 C, 3.6 V), rotate_error_pct 0.117 % at
     most (slow, -40 C, 3.6 V, against 0.126 % with 2 um); 1.26 M
     iterations, 375.2 k of them at slow, -40 C and 3.6 V. No run stalled.

   Startup loop's first stop missed
      Symptom: the first cut of the startup deck's loop ran at fast,
      125 C and 3.6 V with over 15 000 "stop_at: no such node" errors and gave no
      figure. Cause: a ``stop when`` names its vector, which ngspice evidently
      looks up while the analysis runs; before the first ``run`` the vector lives
      in no plot of that analysis, so the first stop was never met. Fix:
      the stop takes the value with ``$&stop_at``. Run: the startup bench
      at fast, 125 C and 3.6 V, by hand, extracted core; with the fix it
      gave the figures and 9.8 k iterations, within the 9.5 k to 10.5 k
      that the earlier deck took at 125 C.

   Qualification of the waveforms (V4), at slow and -40 C on the new
   cells: the benches of commit 57615e2 (PULSE clock and droops, one run per
   supply case) gave fractional codes of 60.979 with droops, 60.973 quiet
   at 3.0 V and 60.985 at 3.6 V, a spike shift of +0.0065 LSB and a supply
   shift of +0.0124 LSB. The one-run supply deck gives 60.974 for its first
   pass with droops (0.005 LSB apart) and a spike shift of +0.0059 LSB
   (0.0006 apart), and the new convert deck 60.971 quiet at 3.0 V (0.002
   apart); integer code 61 in every pass. Its supply shift, +0.0225 LSB, is
   0.010 LSB from the old one: the one-run deck compares pass 5 (unit 4 as
   Q1) with pass 3 (unit 2), where the old bench compared two first passes
   (unit 0), and the current ratio differs by unit in the extracted core
   (0.47749 in pass 3, 0.47754 in pass 5, 0.0064 LSB apart as 128 times
   the ratio; 0.47673 in pass 1, the rotate shift). The
   convert deck run at 3.6 V there gave 60.983 (the old case 60.985), so
   the new waveforms give a supply shift of +0.012 LSB between two first
   passes, the old bench's +0.0124 LSB within 0.001 LSB: the waveforms
   pass V4, and the 0.010 LSB comes from the passes that the one-run deck
   compares. Runs: the supply and convert benches of
   commit 57615e2 on a worktree with the 6 um cells; the convert bench at
   slow, -40 C and 3.6 V (``--at vdd=3.6``).

   Cost: with the stalls gone the converter runs need about 3.2 M
   iterations (2.57 M in the nine supply runs, 0.63 M in the nine convert
   runs) against the 2.0 M aimed at. In the supply run at slow and
   -40 C a clock period with droops costs 51 accepted time points and a
   quiet one 33 (counted from the run's written points), and the droops run
   through power-up, SETTLE and two passes, which is 63 % of the run's
   points. A quiet period cannot fall much below 20 points at the 5 ns step
   limit, which the second round could not raise, and SETTLE stays at 256
   cycles (settle, pending), so the 2.0 M are out of reach on these benches
   without fewer or shorter passes. ``ci_time`` stays in signoff/pending with
   the measured time.

Clean-clone CI of the level shifter fix
   The clean-clone ``.ci/run`` of commit ca89060 took 5598 s and was green:
   signoff/core.toml SIGNOFF PASS, gimslope SIGNOFF OPEN with 10 of 18 rows
   met (the 9 of 17 binding rows and rotate_shift), the fault caught in
   339 s. No run stalled, and every figure and run count equals the by-hand
   runs above. The gimslope rows took 4807 s of CPU-bound work that needs
   6.2 CPU hours for the converter runs and 1.5 for the startup runs, about
   an hour of eight cores. The rest is order: signoff started the nine
   convert runs, then the supply runs, so eight supply runs started together
   and the ninth (fast, 125 C) about half an hour later, when one ended; the
   startup runs came after the loop benches, and the slowest of them (slow,
   -40 C, 3.6 V, 375.2 k iterations) ran alone for its last 10 to 20
   minutes. Fix: none in this work. Shorter supply runs would shorten the
   tail, and the startup run's ringing at each start-up (design notes,
   startup bench) is most of its cost. Run: ``.ci/run`` on a clean clone of
   ca89060, on an otherwise idle machine.

Solver tolerances on the 6 um cells (trials)
   With the stalls gone, the tolerances that the second round had to drop
   because they stalled were tried again toward the 2.0 M iterations. Each
   is a scratch copy of the supply or convert deck of commit ca89060 with
   one options line changed, run through a scratch signoff configuration
   at slow and -40 C (``--at temp=-40 -j 1``, extracted core, one ngspice
   thread), none in CI. Against the committed deck (264.1 k iterations;
   spike shift +0.0059, supply shift +0.0225, rotate shift +0.1420 LSB;
   first pass 60.974):

   ======================  ==========  =======  =======  =======  ==========
   options changed         iterations  spike    supply   rotate   first pass
   ======================  ==========  =======  =======  =======  ==========
   chgtol 3e-14            216.4 k     +0.0068  +0.0135  +0.1341  60.977
   chgtol 5e-14            193.0 k     -0.0027  +0.0390  +0.1301  60.974
   chgtol 1e-13            177.3 k     +0.0175  +0.0550  +0.1311  60.976
   reltol 1e-3             224.7 k     -0.0225  +0.0179  +0.1287  60.970
   reltol 1e-3, chgtol     159.9 k     +0.0098  +0.0587  +0.1216  60.969
   1e-13
   ======================  ==========  =======  =======  =======  ==========

   None stalled, and every integer code was 61. The convert deck with
   reltol 1e-3 and chgtol 1e-13 took 56.9 k iterations against 70.6 k (39
   rejected points against 1164), fractional code 60.962 against 60.971.
   The last setting would bring the converter runs to about 2.1 M
   iterations, but every setting moves the supply or spike shift by more
   than the 0.005 LSB that V4 allows (by 0.009 to 0.036 LSB), so none is
   taken. The shifts wander by about 0.01 to 0.04 LSB over these settings
   while the first pass stays within 0.005 LSB. A tighter reference,
   reltol 2.5e-4 (324.8 k iterations), gave a spike shift of -0.0010, a
   supply shift of +0.0273 and a rotate shift of +0.1387 LSB, first pass
   60.977: the committed deck's own shifts sit 0.0069, 0.0048 and
   0.0033 LSB from it, so at reltol 5e-4 the spike shift is already
   resolved only to about 0.007 LSB, and each looser setting above is
   0.012 to 0.031 LSB from the reference in its worst shift. A looser
   setting therefore costs resolution of the shifts, which the limits of
   1 LSB leave room for but V4 does not. Runs: the scratch decks above, by
   hand.

Crossed corners
---------------

``make crossed`` (scripts/crossed_corners.tcl) runs each block's shortest
bench at corners that the locked ones leave out: slow and hot, fast and hot
at 3.0 V, the level shifter at ss, -40 C, 3.6 V with 1.08 V logic, and the
passives (res, cap and hbt sections) crossed against the transistors (ss
with bcs at 3.0 V, ff with wcs at 3.6 V, each at -40 and 125 C). The table
is its third pass, run outside CI on the cells and decks of commit 00040fa
(the mismatch case at ss, bcs, 125 C again on e082d36, see below), with
one ngspice thread per run and a limit of 2700 CPU seconds on each crossed
rerun. The mismatch bench has no mismatch samples here, so its nine
positions agree. All figures are schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Figures
   * - core_loop
     - ss, wcs, 3.0 V, -40 and 125 C; ff, bcs, 3.0 V, 125 C; ff, bcs,
       3.6 V, -40 and 125 C
     - phase margin 88.2, 86.5, 84.9, 87.0 and 84.9 deg (replica loop
       77.3, 82.3, 83.5, 85.0 and 83.6 deg)
   * - core_loop
     - ss with bcs at 3.0 V, -40 and 125 C; ff with wcs at 3.6 V, -40 and
       125 C
     - phase margin 86.7, 84.9, 88.3 and 86.5 deg (replica loop 83.8,
       82.4, 78.7 and 83.1 deg)
   * - startup
     - ss, wcs, 3.0 V, -40 and 125 C; ff, bcs, 3.0 V, 125 C; ff, bcs,
       3.6 V, -40 and 125 C
     - ptat_error_pct within 0.0004 %, 0.0072 %, 0.0012 %, 0.0007 % and
       0.0010 %; vce_max 1.152, 1.044, 1.020, 1.207 and 1.167 V
   * - startup
     - ss with bcs at 3.0 V, -40 and 125 C; ff with wcs at 3.6 V, 125 C
     - ptat_error_pct within 0.0001 %, 0.0006 % and 0.0037 %, vce_max
       1.177, 1.093 and 1.130 V, rotate_error_pct 0.067, 0.027 and -0.006 %
   * - startup
     - ff with wcs at 3.6 V, -40 C
     - ptat_error_pct within 0.0069 %, vce_max 1.177 V, rotate_error_pct
       0.071 %
   * - integrator_loop
     - ss, wcs, 3.0 V, -40 and 125 C; ff, bcs, 3.0 V, 125 C; ff, bcs,
       3.6 V, -40 and 125 C
     - phase margin 81.0, 80.6, 80.1, 81.5 and 80.3 deg
   * - integrator_loop
     - ss with bcs at 3.0 V, -40 and 125 C; ff with wcs at 3.6 V, -40 and
       125 C
     - phase margin 80.85, 80.4, 81.8 and 80.5 deg; the current into sum
       differed from the swept one by -0.0098 % at ff with wcs and -40 C,
       against the 0.01 % that the bench allows
   * - level_up
     - ss, wcs, 3.6 V, 1.08 V logic, -40 C
     - both outputs switch both ways and reach their rails; rise 8.9 ns,
       fall 32.0 ns
   * - level_up
     - ss, wcs, 3.0 V, -40 and 125 C; ff, bcs, 3.0 V, 125 C; ff, bcs,
       3.6 V, -40 and 125 C
     - rise 7.5, 10.6, 5.1, 3.1 and 4.8 ns; fall 14.0, 15.1, 5.7, 3.5 and
       5.5 ns
   * - level_up
     - ss with bcs at 3.0 V, -40 and 125 C; ff with wcs at 3.6 V, -40 and
       125 C
     - rise 7.0, 9.9, 3.3 and 5.1 ns; fall 12.9, 14.0, 3.8 and 6.0 ns; every
       output reaches its rail
   * - mismatch
     - ss, wcs, 3.0 V, -40 and 125 C; ff, bcs, 3.0 V, 125 C; ff, bcs,
       3.6 V, -40 and 125 C
     - I_P / I_R 0.4774, 0.8264, 0.8394, 0.4807 and 0.8393
   * - mismatch
     - ss with bcs at 3.0 V, -40 and 125 C; ff with wcs at 3.6 V, -40 and
       125 C
     - I_P / I_R 0.4808, 0.8367, 0.4773 and 0.8297 (the 125 C ss case from
       the deck of e082d36, below)

No case that finished missed a row: every phase margin is above 77 deg,
ptat_error_pct within 0.008 %, vce_max at most 1.207 V against 1.5 V,
and the level shifter switches both ways with its outputs on their rails.
One line of the pass failed: the mismatch bench at ss with bcs passives
and 125 C, whose closing transient found no operating point; the bench was
mended (below) and that case, run again from the mended deck with its
passives swapped as the script does, gave I_P / I_R = 0.8367.

Start-up at ff with wcs passives, 3.6 V and -40 C
   The second pass's run of this case (the startup deck then set no thread
   count, so ngspice used several) crawled at 242 us, after the enable
   edge at 240 us, and was stopped after 49 CPU minutes. A one-thread run
   of the same deck to 246 us, saving every node, took 1600 CPU s and
   101 k time points (40.9 k rejected), 39 k of them in the 6 us after the
   edge, where the core restarts with its base at 0.96 V and every
   collector near 0 V, so all units sit in saturation while the loop
   closes. The third pass's one-thread run finished within its limit and
   met every row (table). The same deck with ngspice's default trtol in
   place of 1 stopped at 4.7 us ("timestep too small" in unit 0), so the
   deck keeps trtol = 1. Runs: the pass's case and copies of its deck by
   hand.

Mismatch bench away from 27 C
   Symptom: in the second pass the mismatch bench had no operating point at
   125 C at the slow corner, with either passives, and at fast, 3.0 V and
   125 C it ran past signoff's 30 minutes in gmin and source stepping.
   Cause: its rough hints hold at 27 C only. Fix: away from 27 C each
   pointer configuration is a temperature sweep from 27 C, where the
   hints hold and the chain of hints from one configuration to the next
   stays, to the run's temperature, whose last point is the figure. The
   check transient at the end then starts from the sweep's last point,
   and like the integrator_loop bench it does so without the 1 TOhm
   shunts (1e20 Ohm), because with them its operating point failed at ss
   with bcs passives and 125 C; the current there then differs from the
   sweep's by -0.003 %, within the bench's 0.01 %. At typical and 27 C the
   bench runs as before and gives I_P / I_R = 0.6204232 with and without
   the change. Runs: ``signoff sim signoff/gimslope.toml mismatch --corner
   C --at temp=125`` at slow and fast, ``--corner typical``, and the
   crossed case by hand.

Drawn core
----------

core_bjt is drawn by layout/core_bjt.tcl in Magic. The npn13G2 units are the
kit's own cell from sg13g2_pr.gds, read with ``gds readonly true``, and the
rppd units come from Magic's generator with ``bar 0``, no guard ring of their
own and no M2 on the heads. ``make layout`` writes build/layout/core_bjt.gds
and adds the EXTBlock layer around each rppd body with
layout/add_extblock.py, because Magic writes rppd without it. The core is
58.1 um by 112.8 um (6635 um2).

The nine units sit on a 7.1 um by 7.6 um pitch, in the array of the
schematic (top row first)::

   q0 q5 q6
   q7 q4 q1
   q2 q3 q8

Each column carries six M3 tracks over its units: three over the emitter
plates (-0.6, 0 and +0.6 um from the unit's centre) and three to the right
of them (+1.5, +2.1 and +2.7 um) for the collectors. The unit in the bottom,
middle and top row takes the first, second and third track of each set. A
via stack joins a unit to its own two tracks, and every track runs the full
height from the bottom edge, where the port is, to just above the top row.
So every collector and every emitter wire has the same length and the same
neighbours' spacing wherever its unit sits, and no unit's wire passes over
another unit's via. The base strips drop on M1 to a bus under each row, and
the three buses meet on a spine left of the array. The replica unit sits
right of the bottom row, outside the array, with its emitter on the
substrate ring.

The resistor string is one array of 28 rppd units of 0.8 um by 83.7 um on a
2 um pitch above the transistors: a dummy at each end, both heads on vss,
and the 26 units between. R1 takes units 8 and 17 of the 26, which sit
symmetrically about the array's centre, and R2 takes the other 24 in order,
so both resistors have the same centroid and see the same gradient. R2's
units are joined by M1 at alternate ends. The two links that pass over an
R1 unit go on M2, and so does R1's own link at the top. Each link carries
the schematic's net name (r2m0 to r2m22, r1m), so that the extracted
netlist keeps the names that the decks probe. The base and e_q2 leave the
string's bottom heads in the channel between the top row and the string.
One substrate ring of p+ with a row of contacts surrounds the whole core,
and its M1 is the vss port. Every port is labelled on M3 at the bottom
edge, except vss on the ring.

Extraction (the pex check of ``signoff run signoff/core.toml`` in the
clean-clone CI run of commit 8e0c330) gives 433 fF of wiring capacitance
in all. The base carries about 11 fF to vss and 15 fF in all, and adjacent
collector tracks about 3.4 fF to each other. The wire loads that
the schematic had put on the core's nets (base, e_q2 and c_rep in
core_loop, and each unit's collector in core_unit) were removed, because
the extraction now gives them.

pSD space between the units
   Symptom: the first drawn core had seven pSD.b errors (pSD space 0.31 um)
   in the KLayout deck. Cause: on a 7.0 um column pitch the kit cells' pSD
   rings came 0.30 um apart. Fix: a 7.1 um pitch. Run: ``signoff run
   signoff/core.toml --only drc,lvs,pex``.

Hints on the npn13G2's inner node
   Symptom: with the extracted core, every integrator_loop run stopped
   with ".nodeset syntax error" on ``v(xbjt.xq0_s1)``. Cause: the deck
   hinted the substrate node s1 inside the kit's npn13G2 subcircuit
   (``xbjt.xq0.s1``). signoff renames a hierarchical name under an
   extracted cell to the flat form (xq0_s1), but the extracted netlist
   keeps each npn13G2 as a subcircuit call, so that name does not exist.
   Fix: the ten s1 hints were taken out of integrator_loop.sp and
   mismatch.sp, and the others renumbered. Run: ``signoff sim
   signoff/gimslope.toml integrator_loop --corner typical``.

Self-heating back on in the extracted core
   Symptom: with the first extracted core, the core loop bench found no
   operating point at the slow and at the fast corner at 27 C. Gmin and
   source stepping failed, and the transient operating point stopped with
   "timestep too small" after the VBIC model had warned that its
   temperature limiting function received NaN. Cause: Magic's netlist
   calls each npn13G2 with nx=1 alone, so the units ran with the model's
   default selft=1, the self-heating that the schematic turns off.
   Fix: ``make layout`` takes signoff's extraction (``signoff extract``)
   and adds selft=0 to every npn13G2 line, and both configurations
   simulate that netlist through their ``extracted`` key. signoff checks
   that it matches the schematic. Runs: ``signoff run signoff/core.toml``
   (the spec check) before the fix, and ``signoff sim signoff/core.toml
   core_loop`` at the slow and fast corners after it.

Resistor bodies as floating nets
   The extraction gives each rppd body a net of its own, with about 11 fF
   to vss and no device on it, so that capacitance loads nothing. The
   kit's rppd model already puts the body's area and edge capacitance on
   both ends of each unit, so it is counted once.

Core loop operating point at 27 C
   Symptom: at the slow and fast corners and 27 C the core loop bench's
   operating point came from ngspice's transient fallback, with a loop
   gain at 10 Hz of only 20.7 and 30.7 dB (schematic, clean-clone CI run
   of commit 50318db) and 9.2 and 29.7 dB (extracted core), against 77 to
   88 dB at every other point. The phase margins were met, but they were
   read in that state. Cause: gmin stepping met a singular matrix at R1's
   middle node (xbjt.r1m), and this deck was the only one without shunts.
   1 TOhm shunts fixed 27 C, but then the slow corner at 125 C failed to
   converge, and 10 TOhm or 100 TOhm failed one case or the other. Fix: the
   shunts are 1 TOhm at 27 C and 1e20 Ohm elsewhere (an alterparam and a
   reset before the operating point), as in the integrator bench. Every
   point now converges by gmin stepping. Runs: the slow and fast 27 C
   decks by hand with each shunt, then ``signoff sim signoff/core.toml
   core_loop`` at the three corners.

One converter run per point and the settled core
------------------------------------------------

Each corner point now runs the converter once (benches/convert.sp): droops
over the supply ramp, the reset release and the enable edge (the first
2 us), then a quiet SETTLE, passes 1 and 2 quiet at the corner's supply,
pass 3 with a droop on every clock edge from 10 ns after the strobe of
pass 2 to 10 ns after its own, and then the supply ends. The supply bench
is gone; the convert run prints every converter figure. Unless named
otherwise, the runs below are ``signoff sim signoff/gimslope.toml BENCH``
by hand at the named point, with core_bjt extracted and the other blocks
as schematics, one ngspice thread per run.

Cost of the one-run layout
   In the clean-clone CI run of commit e897cc4 (1872 s, 31 minutes; the run of
   commit 1736d1e, with the same cells and converter benches, took
   1985 s and gave the same counts) the nine convert runs took 2.27 M
   Newton iterations (211.9 k to 245.4 k at slow and fast with five
   passes, 267.1 k to 355.4 k at typical with seven), the planted fault's
   rerun 259.5 k (it never raises error, so it runs all seven passes at
   typical) and the twelve startup runs 0.128 M: 2.65 M in all against the
   2.5 M aimed at, and the converter runs against 1.9 M. Two runs stalled
   and took their figures from the retry (see the stall note below). The
   whole CI run stays well inside 60 minutes because the converter runs
   are now nine of about the same length, started together.

Qualification of the first drooped pass and of the supply move
   The plan reads the first drooped pass, and moves the supply inside a
   ROTATE, only where runs at slow and -40 C and at fast and 125 C show the
   pass within 0.01 LSB. On the cells of the three branches merged in
   commit c56eca8 (scratch copies of the convert deck with two drooped
   passes, and a second copy with the supply steps at zero run at the other
   supply end as the reference), by hand:

   * first drooped pass against the second, whose ROTATE also carries
     droops: 61.0549 against 61.0609 at slow and -40 C (0.006 LSB), and
     107.4684 against 107.4688 at fast and 125 C (0.0004 LSB). The first
     drooped pass is read, and the run has one.
   * supply move, a 1 us ramp inside the ROTATE before the pass read at
     the new supply, together with the end of the droops and the pointer
     step: 60.7327 at 3.6 V against 61.0724 in the reference pass of the
     same number at 3.6 V (slow, -40 C; -0.34 LSB), and 107.7259 at 3.0 V
     against 107.4584 (fast, 125 C; +0.27 LSB). Not qualified: each move
     stays a 5 us ramp inside the INTEGRATE of a pass that no figure reads
     (``move_in_rotate`` at 0), five passes at slow and fast and seven at
     typical. The reference runs took 237.0 k and 256.3 k iterations.

   The move was tried again on the cells of the next note less the
   start-up detector's cascode, with the committed layout (one drooped
   pass) and each move inside ROTATE, against a reference run with the
   supply steps at zero at the other supply end, same pass number: at
   slow and -40 C pass 4 read 60.7290 at 3.6 V against 61.0541 (-0.325
   LSB), and at fast and 125 C 107.7124 at 3.0 V against 107.4533
   (+0.259 LSB). The current ratio of that pass was itself off (0.47647
   against 0.47731, and 0.84001 against 0.83946), so the core and the
   mirrors, not the residues, had not settled after a 0.6 V ramp in
   1 us. Not qualified; the discarded passes stay. These runs took
   185.2 k and 196.6 k iterations with four passes, and 207.3 k at
   typical and 27 C with five.

The rotate shift is settling (R15)
   Symptom: after a pointer step the mean of I_P over the INTEGRATE window
   that starts 3.2 us later was 0.117 % above its settled value at slow,
   -40 C and 3.6 V (startup bench), while both units settle to the same
   current. Cause, found in three steps:

   1. The emitter switches break before they make, so for a few ns at the
      step no unit joins Q2: e_q2 fell by 162 mV, the Q2 units drew a 22 uA
      spike from ptat_gate, and ptat_gate (about 6 pF of mirror gates at
      4.5 uS) recovered with a time constant near 1.4 us. Fix: 5 pF
      cap_cmim from e_q2 to vss, which takes the switches' charge (2 pF
      left 0.0195 %, 5 pF 0.0083 % there).
   2. A separate diode for the pcas sink, so that nb no longer carried the
      cascode gates' kick to pcas, moved the figure from 0.118 % to
      0.114 % alone. With both, the twelve startup points gave -0.0167 to
      +0.0066 % (the CI run of commit c56eca8), but the core loop bench
      found no operating point at typical and 125 C there, in that CI run
      and by hand: with each of the three merged branches alone, only the
      one with the separate diode failed (the others gave 85.89 deg). The
      separate diode was taken out; the nine core loop points then gave
      86.19 to 90.33 deg.
   3. With the 5 pF alone the twelve points gave -0.0132 to +0.0104 %,
      three outside 0.01 %. A scratch deck with an int_en cycle and no
      pointer step at 420 us split the figure: the int_en edge alone, the
      charge of the sum switch as it turns on, gave -0.019 % at fast,
      -40 C and 3.0 V and -0.0006 % at slow, -40 C and 3.6 V, and the step
      less the edge +0.0050 %, +0.0091 % and +0.0156 % (fast -40 C 3.0 V,
      slow -40 C 3.6 V, slow 125 C 3.6 V). Every pass starts its INTEGRATE
      with that edge, after ZERO or after ROTATE, so it is no difference
      between passes. With all nodes saved at slow, 125 C and 3.6 V, vcas
      dipped 45 mV at the step and was still 6.6 mV low when INTEGRATE began,
      nb followed it (-30 mV, then -4.4 mV), pcas rose by up to 32 mV, and
      I_P was 0.04 % high 1 us into INTEGRATE. Twice and four times the
      pcas generator's current changed nothing (+0.0162 %, +0.0172 %), and
      an ideal pcas left +0.0119 %, so vcas was the slow node: its
      generator ran on one VBE unit, about 0.2 uA.

   Fix: the vcas generator (xmb, xmbr, xmbb) at four units, with the
   start-up's vcas lift (xmkvc) and the pcas generator (xmpcs, xmpcd)
   scaled with it (see the next notes). The startup deck now prints
   rotate_error_pct as the step's error less the edge's (edge_error_pct,
   also printed). Over the twelve startup points on the committed cells:
   rotate_error_pct -0.0025 to +0.0040 %, edge_error_pct -0.019 to
   +0.0015 %; core loop phase margin 86.24 to 90.46 deg at the nine points (replica loop 75.2 to 83.4 deg). Runs: the startup bench at
   the named points with scratch decks and scratch cells, then ``signoff
   sim signoff/gimslope.toml startup`` and ``core_loop`` at the three
   corners.

   The int_en edge's charge comes once per pass, at most -0.019 % of a
   pass's I_P charge (about 0.012 LSB of a 128-cycle code, fast and
   -40 C); the sum switch's turn-off at the end of INTEGRATE returns part
   of it, which the startup bench does not read. It was not traced
   further: the steering block's dump node sits 53 mV below sum there
   (1.756 V against 1.809 V), which with the ip node's estimated 10 to
   15 fF accounts for less than half of it.

Start-up ringing (R16)
   Symptom: at slow, -40 C and 3.6 V the base stepped down by 40 mV at the
   end of the supply ramp and rang near 6 GHz for 0.1 us, and the run took
   375.2 k iterations against about 10 k at 125 C. Cause: vcas comes from
   the driver current, which starts late. At 9.1 us the collector cascodes
   were still off while the follower drove the base to 0.985 V, the array
   saturated, and its collectors and emitters rang with the base. Fix: the
   start-up kick lifts vcas too (xmkvc, a PMOS from vdd gated by sub, 0.35
   by 40 um; at 20 um long vcas reached 2.6 V and VCE 1.51 V). At the slow
   corner the four startup points then took 9.1 k to 11.0 k iterations
   against 10.0 k to 375.2 k, and the ringing fell from 41.8 mV to below
   0.001 mV. But at typical and fast, -40 C and 3.6 V, the restart after
   enable still read 23.3 and 24.0 mV: the base rose to 0.96 V before the
   cascodes came on. With the vcas generator at four units it read 26 mV
   at slow, -40 C and 3.6 V too (20.7 k iterations), so xmkvc is four
   times wider (1.4 by 40 um), and the startup deck's base_ringing_mv is
   now at most 0.0005 mV at all twelve points, both start-ups.

pcas after enable at slow and 125 C
   Symptom: with the vcas lift four times wider, ptat_startup read 5.72 %
   at slow, 125 C and 3.0 V, 20 us after enable (0.85 % on the cells
   before). Cause: after enable pcas must fall from vdd to about vdd -
   1.5 V, and its sink of about 0.2 uA took some 15 us to pull its 1 pF of
   cascode gates and decoupling there; I_P follows pcas. A lift of 0.7 um
   and of 1.0 um gave 4.73 % and 6.62 %, so the lift is not the cause.
   Fix: the pcas generator at four times its current (xmpcs 4 um, xmpcd
   2.8 um): ptat_startup -0.336 % at worst over the twelve points, and
   -0.320 % with the detector's cascode of the next note.
   Tried: the kick's pcas pull-down (xmkpc) four times wider instead left
   2.97 % after the ramp at slow, 125 C and 3.0 V.

Start-up delay at slow and 125 C (open)
   Symptom: in the clean-clone CI run of commit 1736d1e vcm was -0.259 %
   from its final value at the end of SETTLE at slow and 125 C, and
   -0.026 % at slow and 27 C (the same in the CI runs of commits e897cc4
   and 245911d). Cause: the core came up 13 us after enable. The vcas
   lift (xmkvc, 1.4 by 40 um, gate on sub) triples the capacitance on sub
   that the trickle discharges before the kick starts.
   Tried first: the same W/L drawn 0.35 by 10 um. By hand it gave
   settle_vcm_pct -0.0021 % at slow and 125 C, ptat_startup at most
   0.003 % over the twelve startup points (-0.320 % with the long lift),
   vce_max 1.321 V and base_ringing_mv at most 0.32 mV; but the core loop
   bench then found only the half-on operating point at slow and 27 C,
   with either shunt setting (loop gain at 10 Hz 20 and 27 dB), so
   core_phase_margin had no value there.
   Then the lift was split into a switch gated by sub and the long device
   with its gate on vss, which bounds the current and loads no moving
   node. With a 0.5 by 0.5 um switch from vdd: settle_vcm_pct -0.0014 % at
   slow and 125 C, but vcas led x at start-up so that Q1 saw 1.72 V at
   slow and -40 C, and the core loop bench at slow and 27 C read loop
   gains of 18 and 38 dB and printed no margin. With the long device on
   the vdd side and the switch on vcas, a 0.35 by 5 um switch passed the
   twelve startup points (VCE at most 1.18 V) but not the core loop bench
   at slow and 27 C (29 and 46 dB), and the small node between the two
   swung to -9 V in the supply ramp through the long device's drain
   charge, which stalled the convert run at slow and 27 C. A 0.35 by 5 um
   switch on the vdd side failed the core loop bench there too (23.5 dB).
   The low loop gains are no second operating point: in each of these
   variants the bench's gmin and source stepping failed, and ngspice fell
   back to its transient operating point, a 10 us start-up from off, at
   whose end the core at slow and 27 C is still settling (e_q2 0.8 % low).
   A scratch deck with that start-up run for 100 us, and a transient from
   its end, settled to the point of the committed cells (e_q2 55.11 mV).
   The same may hold for the first attempt, which was not checked.
   Last, the switch was drawn with the long device's W/L at a sixteenth of
   its gate area, 0.35 by 10 um, so that the lift turns on with the kick,
   and the long device (1.4 by 40 um, gate on vss) kept its drain on vcas.
   By hand on the cells of commit 245911d with this change: settle_r1_pct
   and settle_ibias_pct 0.0000 % and settle_vcm_pct -0.0020 to 0.0000 % at
   the nine convert points (-0.0020 % at slow and 125 C, -0.0005 % at slow
   and 27 C), with no stall and the codes and shifts of the CI run within
   0.001 LSB; ptat_startup within 0.0028 % at the twelve startup points
   (-0.320 % on the committed cells), vce_max at most 1.127 V,
   rotate_error_pct -0.0024 to +0.0047 %, base_ringing_mv at most 0.26 mV
   (fast, -40 C, 3.6 V; at most 0.0005 mV on the committed cells);
   core_phase_margin 86.25 to 90.44 deg at the nine core loop points
   (typical and 125 C only at the bench's second try, with the shunts on;
   gmin stepping completed at all nine, which the switch's size was partly
   chosen for). But
   the integrator loop bench found no operating point at slow and 125 C
   ("The operating point could not be simulated successfully"), so the
   change was not kept. That bench sets up to 153 node hints from a
   sweep's last point, and the split lift adds a node; whether the failure
   lies in the hints, in the solver's path or in the circuit was not found.
   An operating point in these benches that does not rest on ngspice's
   10 us fallback would settle it. The
   long lift stays, and the delay with it; ``settle`` in signoff/pending
   holds the figures. Runs: ``signoff sim signoff/gimslope.toml`` startup,
   core_loop and integrator_loop at the three corners and convert at the
   nine points and with the planted fault, by hand with each lift.

Stall at typical and -40 C
   Symptom: in the same CI run the convert run at typical and -40 C
   stopped with "timestep too small" at 65.65 us, the end of pass 2's
   INTEGRATE, naming unit 8's npn13G2, and its retry at reltol 3e-4 gave
   the figures. The CI run of commit e897cc4 stalled at the same two
   places, and the planted fault's rerun (typical, 27 C) stalled too, at
   42.06 us. With the shorter vcas lift the same point ran through by hand
   (252.7 k iterations), but that lift was not kept (see above). Cause and
   fix: see the stalls at the int_en and ref_en edges below. Runs: that CI
   run, and the convert bench at typical and -40 C by hand.

Cost of a clock edge
   Symptom: the nine convert runs took 2.27 M Newton iterations against
   the 1.9 M aimed at, and the fault's rerun 259.5 k against 0.15 M (the
   clean-clone CI run of commit e897cc4). A quiet clock period cost 32 time
   points at about 4.3 iterations each (slow and -40 C: 49.9 k accepted
   points, 215.8 k iterations), where the 5 ns step limit alone needs 20.
   Cause: every edge. The smooth clock needed a breakpoint 1 ns before each
   edge's middle, and after any breakpoint ngspice restarts the step from a
   tenth of the last; and the kit buffer on the clock pin switched at every
   edge, at small steps and several iterations a point.
   Fix, in the bench: the clock is XSPICE's square oscillator, linear
   1.25 ns ramps (1 ns from 10 to 90 %) through the same 200 Ohm. It makes
   the solver land on both ends of each ramp without cutting the step, so
   the input bridge sees each edge at its ramp's end. The clock pin feeds
   the sequencer's input bridge directly, without the kit buffer, which
   loads only the logic supply. The droops' edge guard, now a zero-amplitude
   PULSE, runs only over the power-up's 40 droops and over the drooped pass
   (altered at run time): in a first trial with no guard at all, the
   bench's own check refused the run, because the solver had stepped over
   droops (11 seen on the 20 clock edges it checks in the power-up). Droops and guard follow the new edge middles
   (50.625 ns and every 50 ns). A quiet period then takes 24 time points.
   Same trap at reltol 5e-4 as before, by hand: slow and -40 C 129.1 k
   iterations (215.8 k), typical and 27 C 167.5 k (267.1 k), fast and
   125 C 149.8 k (230.3 k). Against the CI run of commit e897cc4 at slow
   and -40 C (the plan's test of a waveform): first pass 61.0522 in both,
   spike shift +0.0021 against -0.0019 LSB, supply shift -0.0015 against
   +0.0003 LSB, rotate shift +0.0004 against -0.0033 LSB, each within
   0.005 LSB. With the kit buffer kept on the clock pin, the first 30 us
   (power-up and SETTLE at slow and -40 C, Gear at reltol 1e-4) took
   114.3 k iterations and 22.7 k time points with 5.9 k rejected, against
   29.0 k iterations and 9.8 k points with 0.5 k rejected without it.
   Tried first: a purely digital clock (XSPICE d_osc into the sequencer's
   d_cosim) took 76.7 k iterations at slow and -40 C with the same codes,
   but then no clock reaches the circuit through a source impedance with
   real edges, so it was not kept.

Stalls at the int_en and ref_en edges
   Symptom: with the new clock and trap at reltol 5e-4, three of the nine
   convert runs (slow 27 C, typical 125 C, fast -40 C) and the fault's
   rerun stopped with "timestep too small", each 3 to 8 ns after a clock
   edge, most naming unit 8's npn13G2; the CI runs of commits 1736d1e and
   e897cc4 had stalled the same way at typical and -40 C (65.65 us) and in
   the fault's rerun. Cause: with every node saved from 43.5 us at slow and
   27 C, the stall fell at the end of pass 1's INTEGRATE, where int_en falls
   and ref_en rises. ref_on, ref_on_b and the internal gate nodes of the
   steering switches behind them changed sign from one time point to the
   next (ref_on_b -0.030, +0.035, -0.019, +0.015, -0.010 V) while the step
   shrank: trapezoidal integration's undamped ringing on a stiff node. The
   same stretch in Gear gave a monotonic edge, and trap with xmu 0.4 a
   decaying ring, so the ringing is in the integration rule and not in the
   level shifters. Gear at reltol 5e-4 still stalled in two of the nine
   runs (slow -40 C at 109.955 us, fast 27 C at 126.953 us, both naming
   unit 8's npn13G2); the slow one ran through when repeated with every
   node saved, so it was not traced further.
   Fix: the deck no longer sets its own method and reltol, and runs Gear at
   reltol 1e-4 from signoff's header, which is the plan's reference
   setting. No run stalled at the nine points or in the fault's rerun, by
   hand. The retry stays, now at reltol 5e-5. Against the CI run of commit
   e897cc4 (trap, 5e-4, old clock), the integer codes are the same at all
   nine points, the code errors agree within 0.0001 LSB, the fractional
   errors within 0.0042 LSB, the spike and supply shifts within 0.0082 and
   0.0079 LSB and the rotate shifts within 0.0058 LSB (0.0031 LSB apart
   from typical and -40 C, whose old figure came from a stalled run's
   retry). Runs: ``signoff sim signoff/gimslope.toml convert`` at each
   point, and scratch copies of the stalled run decks.

Cost of the converter runs with both fixes
   By hand, nine points, core_bjt extracted: slow 161.9 k, 170.3 k and
   186.2 k iterations (-40, 27 and 125 C), typical 195.0 k, 206.4 k and
   223.3 k, fast 163.4 k, 174.4 k and 189.3 k, 1.67 M in all against
   1.9 M, and the fault's rerun 146.6 k against 0.15 M (it never raises
   error, so it runs all seven passes). The clean-clone CI run of commit
   245911d gave the same counts and no stall, the twelve startup runs took
   0.129 M, and the whole CI took 1509 s.

Startup cost
   Over its twelve points the startup deck now takes 0.128 M iterations:
   11.5 k to 12.0 k at -40 C and 9.2 k to 9.9 k at 125 C, against 1.26 M
   in the CI run of commit ca89060. The int_en cycle with no step added
   about 0.5 k a point. Its trtol 1 stretches were not shortened: they
   cover the two start-ups, the enable edges and the windows that its
   figures read.

vcm after SETTLE (V9)
   Symptom: vcm was 0.046 % from its final value at the end of SETTLE at
   fast and 125 C, and at slow and 27 C vcm, the integrator's bias and the
   voltage across R1 began to move about 3 us before SETTLE ended. Cause:
   the base-current readout ibr is held at vdd while the core is off, and
   after enable only the replica's few nA of base current pulled it down,
   30 to 40 mV a microsecond. It arrived 18 to 26 us after enable, and the
   base-current injection and with it the core's current moved then: the
   overshoot at fast and 125 C and the late move at slow and 27 C (where
   vcm's true error was 0.171 %, larger than the extrapolation had shown).
   Fix: the start-up pulls ibr down through a switch gated by sub
   (xmpull_ibr) into a quarter of the trickle (xmpull_sink, 0.5 by 40 um);
   a full trickle copy (10 um long) put about 0.5 uA into the base at fast
   and -40 C, and that start-up stalled at 4.34 us. With the fix every
   settle figure was within 0.0021 % at 256 cycles in scratch decks at the
   two points, but at 192 cycles vcm was -0.083 % off at slow and 125 C, so
   SETTLE stays at 256 cycles.

Core loop operating point with the stronger pcas generator
   Symptom: with the pcas generator at four times its current the core
   loop bench found no running operating point at typical and 125 C and
   at slow and 125 C (loop gain at 10 Hz -85 and -50 dB), and at slow and
   27 C the replica loop had no unity-gain frequency. With the first pcas
   generator and the lift at 0.35 um, slow and 27 C failed the same way.
   Cause: the core has other operating points, which the solver's source
   stepping reaches once gmin stepping fails. At 125 C: pcas at vdd,
   ptat_gate at 0.02 V and sub high, so no mirror conducts while the
   start-up detector, which read ptat_gate alone, saw a running core. At
   slow and 27 C: sub at 1.07 V, the start-up half on, and the replica's
   base at 0.02 V. Fix, in the circuit: the detector is cascoded like the
   mirrors (xmsdetc, gate pcas), so with pcas at vdd it reads no current
   and the start-up runs; the first state is then no operating point, and
   the startup bench is unchanged by it (ptat_startup -0.320 % at worst,
   no ringing). In the bench: the hints follow temperature and cover the
   start-up's nodes and ibr, and the figures are read only when the loop
   gains at 10 Hz of the core and of the replica are both above 50 dB
   (77 to 89 dB and 87 to 106 dB running; 20 dB and 38 dB in the
   half-on state), after a second try of all four ac analyses with the
   other shunt setting; otherwise the bench prints no figure. A first
   gate on the ``op`` command's node voltages was not enough: each ac
   analysis solves its own operating point, and at slow and 27 C one of
   them fell into the half-on state after the ``op`` had found the
   running one, which gave a phase margin of 89.8 deg at 20 dB of loop
   gain. Tried: hints on the start-up's nodes alone passed slow and 27 C
   but not typical and 125 C, shunts on at 125 C alone passed typical and
   125 C. Runs: the core loop bench by hand at the failing points with
   the node voltages and the partial loop gains printed, then ``signoff
   sim signoff/gimslope.toml core_loop`` at the three corners.

Core loop operating point with a separate pcas diode
   Symptom: in the CI run of commit c56eca8 the core loop bench at typical
   and 125 C gave no unity-gain frequency, so core_phase_margin failed in
   both configurations. Cause: the operating point with the separate pcas
   sink diode (xmpcb, xmpcn); not traced further. Fix: the diode was taken
   out (see the rotate shift above). Run: that CI run, and the core loop
   bench at the three corners by hand with each merged branch alone.

Sequencer logic bench
---------------------

The runs named here are ``make logic-bench`` and scratch copies of
benches/logic_bench.sv, in Icarus 13.

Comparator stuck high raises no error
   Symptom: with the comparator output forced high from the middle of an
   INTEGRATE, four passes in a row ended after one DEINTEGRATE cycle, and
   each strobed code 1 with valid while error stayed low. Cause: ZERO and
   DEINTEGRATE end on the synchronised comparator level, not on a rise, so
   a comparator that never falls ends them at once and no phase reaches
   its limit. Fix: ZERO and DEINTEGRATE now end only on a comparator
   that was seen low in the same phase (one more register in the
   sequencer). Stuck high, DEINTEGRATE reaches its limit, then every ZERO
   after it, and error rises. The bench's stuck-high case now waits for
   three limits and counts any code strobed with error low while the
   comparator is forced as a failure. In normal operation the comparator is
   low in the first cycle of both phases, so no code moves; the smoke test
   gave its codes 81 and 81 as before. The convert and agreement decks stop
   when error rises, because the planted comparator fault (inputs swapped)
   now runs ZERO into its limit instead of strobing codes. Run: ``make
   logic-bench`` before and after the change (0 failures in 3525 checks
   after), ``make smoke``.

128-cycle code beyond one count with I_R differing between units
   Symptom: a scratch copy of the bench with I_R stepped between units (0.5 %
   steps, -2 to +2 %) gave one 128-cycle code of 81 against 128 I_P/I_R of
   82.040, unit 5 after unit 4. Cause: the overshoot of a DEINTEGRATE past
   the threshold, two to three cycles of I_R, is carried into the next pass
   and removed there by the next unit's I_R, here 2.5 % smaller, which
   moves the code by 0.05 to 0.08 count on top of its quantisation. A long
   code gets such a term at every pointer step. Fix: none in the RTL, since
   the term is a few hundredths of a count against the 2 counts of one
   position's mismatch. The bench gives every unit the same I_R and spreads
   I_P, so its 1 count bound holds exactly. Run: the scratch copy at I_R
   steps of 0.25, 0.5 and 1 %, where only the 0.5 % run missed.

Sequencer through the flow
--------------------------

The notes below come from runs of ``bash scripts/flow.sh`` by hand in
build/flow, with the design configuration that commit b98d7d0 holds and
earlier versions of the script. The flow itself routed and closed timing at
the first run, so both failures were in reading its figures.

Hold slack missing from the final report
   Symptom: the first run routed with no violation and then stopped with
   "no single hold slack" in 6_finish.rpt. Cause: in this OpenROAD,
   report_worst_slack in the flow's final report prints the setup line
   alone ("worst slack max 78.75"), and the worst hold slack goes only to
   the step's metrics. Fix: both slacks are read from the metrics of the
   final report (finish__timing__setup__ws and finish__timing__hold__ws in
   6_report.json), which that step writes from both corners with the
   derate in force. Run: the second and third runs.

Metrics indented with tabs
   Symptom: the second run stopped with "no single setup slack" in
   6_report.json, although the file held both figures. Cause: the script's
   pattern allowed spaces ahead of a key, and the file indents with tabs.
   Fix: any white space is allowed there. Run: the third run, which printed
   0 violations, 78.7538 ns of setup slack and 0.105835 ns of hold slack.

Model and its block runs
------------------------

The runs named here are benches/model_blocks.sp through scripts/model_blocks.tcl,
by hand in scratch folders with signoff's header and netlist of the typical corner
(extracted core), and ``signoff sim signoff/gimslope.toml model`` at each corner on
scratch copies of the work tree.

Operating points away from 3.3 V and 27 C
   Symptom: a first version of the deck, with the supply and the temperature in
   one two-dimensional DC sweep per configuration (the supply inner), took about
   23 k Newton iterations a configuration and several minutes a run. A fresh
   operating point at 3.0 V from the 3.3 V hints (``alter`` of the supply, then
   ``op``) failed dynamic and true gmin stepping and took about 40 s before it
   converged, and a two-dimensional sweep with the supply inner in 50 mV steps
   and the temperature outer in 5 C steps needed gmin stepping four times in its
   first 154 points (170 s). Cause: every jump of the supply or temperature back
   to the start of an inner sweep starts Newton far from the solution, and the
   solver then falls to gmin stepping, where the npn13G2 and rppd models of the
   core spend their time; the circuit itself has one operating point there. Fix:
   each configuration starts from an operating point at 27 C and 3.3 V with the
   hints of the configuration before it, as in the mismatch bench, and every
   other point is reached by a one-dimensional sweep from it in small steps: the
   supply to 3.0 and to 3.6 V in 50 mV steps at 27 C, and the temperature from
   20 C up to 125 C and down to -40 C in 5 C steps. No gmin stepping is left at
   typical. The currents at the supply ends are therefore known at 27 C only,
   and the model gives each current the same fractional change at every
   temperature (8 ppm between 3.0 and 3.3 V for I_R at pointer 0, typical).

Droop shift is a slow transient
   Symptom: the mean of I_P into the held summing node rose by 0.113 % and I_R
   by 0.042 % 0.5 to 1.5 us after droops of 100 mV, 2 ns began at every clock
   edge (typical, 27 C), about 0.06 LSB of a 128-cycle code, against the convert
   bench's spike shift of +0.0003 LSB at that point. Cause: the shift decays
   over microseconds after the droops start: I_P was +0.043 % 4 to 5 us after
   they started and +0.033 % 10 to 11 us after. A 20 pF capacitor on the held
   summing node changed the first window to +0.080 % and +0.025 %, so the summing
   node's impedance is not the cause. Fix: the deck runs the droops for 10 us
   and reads the mean from 4 to 10 us after they start, the state of a long
   code in which every pass carries droops. It does so at 27 C only, for cost,
   and the model applies that fractional shift at every temperature. Why the
   converter's own spike shift, read in the first drooped pass, is far smaller
   than what this block run gives was not traced.

An ngspice note inside a data line
   Symptom: one of ten mismatch samples of the model bench at typical stopped
   with "block line 'block current ip 6 50 3.3 1.Note: Starting dynamic gmin
   stepping' does not parse". Cause: the block runs wrote ngspice's stdout and
   stderr into one file, and a note on stderr landed inside a line of data.
   The reader refused the line, as it must. Fix: stderr goes to blocks.err.
   Run: ``signoff sim signoff/gimslope.toml model --corner typical --samples
   10`` on the files of commit d903547.

Conversion constants
   Symptom: with the band gap and curvature of silicon (VG0 = 1.17 V, c = 3)
   the typical corner's model read -17.7 C at 125 C and +7.6 C at -40 C after
   the trim. Cause: x = 12 (1/mu - 0.6) is VBE/dVBE only as far as the
   design's ratios go; the VBE copy's gain and the base-current compensation
   make it a few per cent off, a gain error that the one-point trim cannot
   remove and that reads like a wrong VG0. Fix: scripts/curvature.tcl fits VG0
   and c to the typical corner's quiet codes (1.02493 V and 1.7417), which left
   -0.19 to +0.31 C at typical, and the same constants gave -0.21 to +0.03 C at
   slow and -0.06 to +1.35 C at fast. Run: the model bench at each corner with
   ``--samples 0``, on the files of commit d903547, read again with the fitted
   constants.

Agreement bench at the supply ends
   Symptom: the agreement bench stopped at slow and fast with "the block runs
   gave no ip 0 -40 3". Cause: it looked up the current at the corner's own
   supply, which the block runs give at 27 C only. Fix: it takes the current
   through the same procedure as the model bench, which applies the supply
   change at 27 C. Then model and transistors gave the same first code at every
   corner (80, 61, 107). Run: ``signoff sim signoff/gimslope.toml agreement
   --corner C`` at each corner.

The model's circuit fault
   tests/faults/ip_mirror_unit_missing.patch draws the I_P mirror device four
   units wide instead of five. The model bench at typical then read -12.2 to
   +34.5 C, against the 3 C of model_error. Run: ``signoff sim
   signoff/gimslope.toml model --corner typical --samples 0`` on a scratch
   copy of commit 0a70064 with the patch applied. The slow and fast corners
   were not run by hand.

The comparator fault after the stuck-high fix
   Symptom: the clean-clone CI run of commit 36ac863 met all 19 rows but
   failed the faults check: with the comparator's inputs swapped, "no item of
   spec:code_typical went from pass to fail", because the convert bench had
   given no value at all. Cause: since ZERO ends only on a comparator seen low
   in the same phase, the swapped comparator runs ZERO into its limit and the
   sequencer raises error before the first code, so no pass is left to read,
   and signoff counts a row without a value as an error, not as a caught
   fault. Fix: the convert bench prints sequencer_errors, the rises of error in
   its run (1 and nothing else when error rises before the first code), and the
   project's own row sequencer_errors holds it at zero at every point; the
   fault now names that row. Run: that CI run, then ``signoff sim
   signoff/gimslope.toml convert --corner typical --at temp=27`` on a scratch
   copy of commit 81e0857 with the patch, which missed the row with 1.

Findings of a second block deck that was not merged
   A second deck for the model's block runs was written in its own branch
   (h_blocks, commit 0aef2b5, not merged, since the model bench's deck above
   was in CI first). Its runs, ``signoff sim`` of that branch's model_blocks
   bench at each corner and with two mismatch samples at typical, found three
   things that concern the design and the deck kept here:

   - With mismatch the core does not settle within ROTATE. Unit 1's I_P
     differs from unit 0's by 2.0 % in sample 1 and by 6.2 % in sample 2,
     and the mean of I_P over the INTEGRATE window after the pointer step
     was off by +0.015 to +0.022 % (sample 1) and +0.041 to +0.053 %
     (sample 2) from its settled value at -40, 27 and 125 C, against the
     project's 0.01 %. ptat_gate settles with a time constant near 1.4 us
     and ROTATE is 3.2 us. rotate_error_pct and rotate_shift are judged
     without mismatch, so no row sees it (signoff/pending, rotate_mismatch).
     The model bench gives the pass after a pointer step no settling error.
   - The droop shift of I_P is not converged at the header's tolerances: at
     pointer 0 and 27 C it was +0.055 % with Gear at reltol 1e-4, +0.020 % at
     1e-5 and +0.007 % at 1e-6. The model bench's droop run uses the header's
     tolerance, so its droop shift is mostly numerical error; it moved the
     model's readings with droops by at most 0.12 C, two counts (CI run of
     commit 36ac863; signoff/pending,
     model_droop). A converged run costs about 1.3 CPU s a drooped clock
     period.
   - Fresh operating points above about 100 C went to NaN from the
     substrate node inside the kit's npn13G2 until it was given a nodeset of
     0 V; the deck kept here reaches those temperatures by sweeps and never
     solves a fresh point there.

Model runs stopped by the default time-out
   Symptom: with ten mismatch samples at each of the three corners running at
   once on eight cores (a load average near 20), the model bench's runs ended
   with "ngspice stopped in the block runs" while the log was still in the
   droop transient. Cause: the command bench had no ``minutes`` key, and the
   default time-out stopped runs that took about 3.5 CPU minutes at a third of
   a core each. Fix: ``minutes = 30`` on the model bench. In the CI run of
   commit 81e0857, with thirteen model runs among the other benches, each took
   223 to 333 s. Run: ``signoff sim signoff/gimslope.toml model --corner C``
   on scratch copies of the files of commit d903547, three at once.
