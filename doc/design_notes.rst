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
