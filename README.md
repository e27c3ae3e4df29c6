# Gimslope

Gimslope is a ratiometric dual-slope temperature-to-digital converter in IHP SG13G2, made as the thermal monitor of a motor-drive controller. It reads die temperature from -40 to 125 C from a 3.3 V supply that a switching digital core also uses, with its sequencer on the 1.2 V logic supply and a 10 MHz clock.

A Brokaw-type core on nine npn13G2 units gives two currents from one loop: the PTAT current I_P = dVBE/R1, and the reference I_R = VBE/R2 + 0.6 dVBE/R1. The integrator takes I_P for N = 128 clock cycles and then removes the charge with I_R until the comparator trips, counting M cycles. Charge balance gives M = N I_P/I_R within one count, so the code depends on resistor ratios, mirror ratios and VBE, and not on R, C or the clock. The unit that plays Q1 moves by one after every pass, so the pair's area mismatch averages out over a long code.

## Block diagram

```
                 vdd (3.0 to 3.6 V, shared with the digital core)
                  |
   +--------------+---------------------------------------------+
   | core_bjt  <--+--> core_loop --ptat_gate/vbe_gate/pcas--> steering --sum--> integrator --vint--> comparator --cmp--+
   | 9 x npn13G2      9 x core_unit, mirrors,                I_P in, I_R out      OTA, 20 pF          two stage,       |
   | R1, R2 (rppd)    loop driver, start-up,                 or to the dump       reset, vcm          1.2 V output     |
   |                  bias for integrator and comparator                                                                |
   +---------------------------^---------------------------------------------------------------------------------------+
                               | bias_en, int_en, ref_en, int_reset through level_up (1.2 V to 3.3 V), dem[8:0] to core_loop
                               |                                                                                      |
                         gimslope_seq (SystemVerilog, 1.2 V): SETTLE, ARM, ZERO, INTEGRATE, DEINTEGRATE, ROTATE  <-----+
                               |
                        code[12:0], valid, ready, error
```

| Block | File | Contents |
|---|---|---|
| core_bjt | cells/core_bjt.spice, layout/core_bjt.tcl | nine npn13G2 units in a 3 x 3 common-centroid array, R1 and R2 from one rppd unit, and a base-current replica; drawn in Magic |
| core_unit | cells/core_unit.spice | one unit's switch set: its select level shifter on its own filtered copy of vdd, cascodes to the Q1 and Q2 branches, emitter switches and a collector clamp |
| core_loop | cells/core_loop.spice | nine core_unit, PMOS mirror loads, loop driver, base-current replica with its cascode, start-up, cascode bias, enable, bias outputs |
| steering | cells/steering.spice | cascoded mirrors that make I_P and I_R and steer each into the summing node or a dump |
| integrator | cells/integrator.spice | folded-cascode OTA, 20 pF cap_cmim in Miller feedback, reset switch, vcm |
| comparator | cells/comparator.spice | two-stage continuous-time comparator with a 1.2 V output stage |
| level_up | cells/level_up.spice | 1.2 V to 3.3 V level shifter with break-before-make outputs and a power-up preset |
| gimslope_analog | cells/gimslope_analog.spice | the analog top, which only connects the leaf cells |
| gimslope_seq | rtl/gimslope_seq.sv | synchroniser, phase machine, counter, long-mode sum and rotation pointer |

The supply droops of the digital core reach the core only through the gates of its switches. Each unit's select lines therefore come from a level shifter of their own, which runs from a copy of vdd filtered by about 100 kOhm and 0.5 pF. A droop arrives there as a few millivolts, and the edges stay sharp, so a pointer step swaps the units cleanly. The level shifters' outputs break before they make, so no switch pair conducts together, and their latches come up in the input-low state while vdd_logic is still too low to set them. doc/design_notes.rst has the failures behind each of these choices.

## Drawn core

<img src="doc/core_bjt_layout.png" alt="core_bjt layout" width="250" align="right">

core_bjt is drawn, and every bench simulates its extracted netlist. layout/core_bjt.tcl places the kit's npn13G2 cell nine times in the 3 x 3 array of the schematic, with the replica unit beside it, and the 28 rppd units of R1, R2 and two dummies in one string above them. R1's two units sit symmetrically about the string's centre among R2's 24. Every collector and emitter runs to the bottom edge on an M3 track of the same length, and one substrate ring surrounds the core. The design notes give the placement in full.

| Figure | Value | Run |
|---|---|---|
| size | 58.1 um x 112.8 um, 6635 um2 | `signoff run signoff/core.toml` in the CI run of commit 8e0c330 |
| DRC (kit KLayout deck) | clean | same |
| LVS (Magic and netgen) | 36 devices and 23 ports match | same |
| wiring capacitance | 433 fF in all; base 15 fF, each collector 4.8 to 7.6 fF, each emitter 5.2 to 8.0 fF | same, extracted |
| core_phase_margin | 86.2 to 90.5 deg over the three corners and -40 to 125 C | CI run of commit 245911d, extracted core |
| layout fault (R2's last link left out) | caught by LVS | same |

The picture is drawn from the GDS by layout/plot_layout.py (`make core`); the GDS and the extraction stay in build/.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply, shared with the digital core |
| vdd_logic | supply | 1.08 to 1.32 V | sequencer and level shifters |
| vss | supply | 0 V | common ground |
| clk | input | 1.2 V | 10 MHz conversion clock |
| rst_n | input | 1.2 V | asynchronous reset, active low, released synchronously |
| enable | input | 1.2 V | powers the analog blocks and runs conversions continuously |
| long_mode | input | 1.2 V | 0 gives 128-cycle codes, 1 gives 4096-cycle codes |
| code[12:0] | output | 1.2 V | last complete code |
| valid | output | 1.2 V | one-cycle strobe after every completed code |
| ready | output | 1.2 V | high from the first complete code after reset, enable or a mode change |
| error | output | 1.2 V | set when a phase reaches its limit and the integrator is reset; it stays set, through later good codes, until enable falls or rst_n is asserted |

## Results

The figures below come from transistor simulation with core_bjt drawn and extracted (its wiring capacitance from the layout) and every other block as a schematic with junction areas and estimated wire loads. The logic rows come from the sequencer RTL in Icarus around the real-number model, with the bench's own currents, and the model rows from the model with the block runs of their corner (the Model section); they say so. "CI run" is `make check` inside `.ci/run` on a clean clone of commit 81e0857: `signoff run signoff/core.toml` for the core_phase_margin row of the drawn core, and `signoff run signoff/gimslope.toml` for the converter's rows; the transistor figures of that run are those of the CI run of commit 245911d, on the same cells and decks. "By hand" runs are the decks of benches/ run through `signoff sim` on the same cells, as named.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| code_typical | within 2 LSB | 0.590 LSB (code 80) | typical, 27 C | CI run |
| code | within 2 LSB | -0.361, 0.590, 0.337 LSB at -40, 27, 125 C | typical | CI run |
| code | within 2 LSB | -0.098, -0.955, 0.222 LSB at -40, 27, 125 C | slow | CI run |
| code | within 2 LSB | -0.520, 0.315, -0.439 LSB at -40, 27, 125 C | fast | CI run |
| analog_current | at most 100 uA | 44.0 uA | typical, 27 C | CI run |
| spike_shift | within 1 LSB | fractional +0.0011, +0.0003, -0.0004 LSB at -40, 27, 125 C; integer +1, +1, +1 | typical | CI run |
| spike_shift | within 1 LSB | fractional +0.0063, +0.0005, -0.0015 LSB; integer 0, 0, 0 | slow | CI run |
| spike_shift | within 1 LSB | fractional +0.0022, +0.0013, -0.0001 LSB; integer -1, 0, -1 | fast | CI run |
| supply_shift | within 1 LSB | fractional +0.0168, +0.0152, +0.0107 LSB at -40, 27, 125 C; integer 0, 0, +1 | typical | CI run |
| supply_shift | within 1 LSB | fractional +0.0067, +0.0108, +0.0115 LSB; integer 0, 0, 0 | slow | CI run |
| supply_shift | within 1 LSB | fractional +0.0170, +0.0149, +0.0083 LSB; integer +1, 0, +1 | fast | CI run |
| rotate_shift (the project's own) | within 0.15 LSB | fractional -0.0004, +0.0004, +0.0043 LSB (typical), -0.0010, +0.0003, +0.0035 LSB (slow), +0.0001, +0.0008, +0.0047 LSB (fast) at -40, 27, 125 C | all three | CI run |
| rotate_error_pct (the project's own) | within 0.01 % | -0.0025 to +0.0040 % (edge_error_pct, printed beside it: -0.019 to +0.0015 %) | all three, -40 and 125 C, 3.0 and 3.6 V | CI run |
| integrator_phase_margin | at least 60 deg | 80.4 to 81.2 deg (typical), 80.3 to 81.5 deg (fast), 80.6 to 81.0 deg (slow) | all three, -40 to 125 C | CI run |
| core_phase_margin | at least 60 deg | 87.5 to 89.5 deg (typical), 86.2 to 88.5 deg (fast), 88.6 to 90.5 deg (slow); replica loop 75.2 to 83.4 deg; loop gain at 10 Hz 77 to 89 dB | all three, -40 to 125 C | CI run, both configurations (the same figures) |
| ptat_startup | within 1 % | -0.320 to +0.0063 % over the two cases that the startup bench runs: enable high through the ramp, read 20 us after the ramp's end, and enable raised again with the supply up, read 20 us after that edge (largest at slow, 125 C, 3.0 V, in the second). The bench does not read 20 us after an enable raised during the ramp, and does not run a power-up with enable raised at the ramp's end, so these figures are not the worst over power-up sequences | all three, -40 and 125 C, 3.0 and 3.6 V | CI run |
| vce_max | at most 1.5 V | 1.142 V (slow, -40 C, 3.6 V); every npn13G2, the replica included | all three, -40 and 125 C, 3.0 and 3.6 V | CI run |
| logic_bench | at most 0 failures | 0 failures in 3525 checks | none (RTL) | CI run |
| logic_reset | at most 0 unknown outputs | 0 of the 29 output bits | none (RTL) | CI run |
| flow_violations, flow_setup, flow_hold | 0 violations, slack at least 0 ns | 0, 78.768 ns, 0.109 ns | slow and fast Liberty | CI run |
| model_error | within 3 C | model: -0.19 to +0.31 C (typical), -0.21 to +0.09 C (slow), -0.12 to +1.46 C (fast, largest at 125 C with droops), over 13 temperatures, quiet, with droops and at 3.0 and 3.6 V | all three | CI run |
| model_error_mismatch | within 3 C | model: -0.81 to +1.23 C over the 10 fixed-seed samples | typical | CI run |
| model_error_stretch | within 1.5 C (stretch) | model: 1.46 C at worst (fast, 125 C) | all three and the samples | CI run |
| model_agreement | within 1 LSB | 0, 0, 0 LSB (codes 80, 61, 107 on both; model I_P/I_R within 0.0041 % of the transistors') | typical 27 C, slow -40 C, fast 125 C | CI run |
| sequencer_errors (the project's own) | 0 | 0 at all nine points | all three, -40 to 125 C | CI run |

The spike and supply shifts are fractional (the count corrected by its residues), and they stay within 0.017 LSB at all nine points, far inside the specification's 1 LSB. The integer code of a pass moved by one count in 8 of the 18 shifts, because the count of a pass also carries the residue that ZERO leaves. The rotate shift, pass 2 (unit 1 as Q1, after a pointer step) minus pass 1 (unit 0, after SETTLE), is within 0.0047 LSB at every point. It had been +0.142 LSB at slow and -40 C, and that was not a difference between units, as this README used to say, but the core still settling after the pointer step (design review, R15): the cascode bias vcas, made from 0.2 uA, was still 7 mV low when the next INTEGRATE began, and nb and pcas with it. The vcas and pcas generators now run on four units, and the startup bench's rotate_error_pct, the mean of I_P over the INTEGRATE after a pointer step against its settled value, less the same for an int_en cycle with no step, is within 0.004 % at its twelve points (0.117 % before). The fractional code of the convert run differs from 128 I_P/I_R by -0.046 to +0.017 LSB over the nine points (CI run). Under droops the block bench (benches/core_spike.sp, `signoff sim signoff/gimslope.toml core_spike --corner typical` by hand on commit 8e0c330, extracted core, 27 C) moved I_P / I_R by +0.047 %, against +2.04 % on the schematic before the select lines got their filtered rails; it was not run on the present cells.

The convert run also prints how far the voltage across R1, vcm and the integrator's bias are from their final values at the end of SETTLE. Over the nine points (CI run) the voltage across R1 is within 0.0070 % and the integrator's bias within 0.0024 %, and vcm within 0.0091 % at seven points, but vcm is -0.259 % off at slow and 125 C and -0.026 % at slow and 27 C, against the 0.01 % that SETTLE's length must meet: there the core comes up about 13 us after enable, because the gate of the start-up's vcas lift loads the node that its trickle discharges. A lift split into a small switch on that node and the long device brought every settle figure within 0.0020 % by hand, but the integrator loop bench then found no operating point at slow and 125 C, so it was not kept. SETTLE stays at 256 cycles, and `settle` stays in signoff/pending; the design notes give the four attempts.

Mismatch (`signoff sim signoff/gimslope.toml mismatch --corner typical --samples 10`, by hand on the deck of commit d2f8f1f, 10 fixed-seed samples of the core and steering, core_bjt as schematic): the sigma of I_P / I_R at one pointer position is 0.011 to 0.022 over the nine positions (about 0.016, 2.6 % of the ratio of 0.62, or about 2 LSB on a 128-cycle code), and the sigma of the mean over the nine positions is 0.0019 (0.30 %, 0.24 LSB). The mean ratio of the samples is 0.619 to 0.624. The present deck, which lost its hints on the npn13G2's inner node, gave 0.62042 at every position with the extracted core and no mismatch samples (typical, 27 C, by hand); the ten samples were not run again on the extracted core.

Crossed corners (`make crossed`, outside CI, schematic): each block's shortest bench at slow and 125 C, fast at 3.0 V and 125 C, level_up at ss, -40 C, 3.6 V with 1.08 V logic, and the passives crossed against the transistors at -40 and 125 C. Every case met its rows: phase margins of at least 77 deg, ptat_error_pct within 0.008 %, vce_max at most 1.207 V, and the level shifter switching both ways onto its rails. One case, the mismatch bench at ss with bcs passives and 125 C, first found no operating point in its closing transient and passed once the bench was mended. The table and the mend are in the design notes.

doc/datasheet.rst, with its plots, is drawn by `make datasheet` from the clean-clone CI run of commit 01005ce. signoff/pending lists every figure of the project's own that is not met, with its reason; every row of the specification is met.

## Model

The real-number model (rtl/gimslope_model.sv) stands for the analog part and is driven by the sequencer RTL exactly as the transistors are. It holds the charge balance on the integrating capacitor: the capacitor voltage falls at I_P/C while int_en steers I_P to the summing node and rises at I_R/C while ref_en steers I_R there, with the I_P and I_R of the unit that the pointer names. The comparator trips when that voltage crosses its threshold, after its delay. Each switch event leaves a step on the capacitor, and with droops every clock edge adds the charge of the mean current shift over the half period before it. The pass after a pointer step can carry a fractional error of I_P for the core's settling. Every figure arrives as a plusarg, so one image serves every corner, temperature and sample.

| Figure | From | Used by |
|---|---|---|
| I_P and I_R at each of the nine pointer positions, 13 temperatures from -40 to 125 C, 3.3 V | benches/model_blocks.sp: core_bjt (extracted), core_loop and steering with their level shifters, the summing node held at 1.8 V | model, agreement |
| their fractional change at 3.0 and 3.6 V | the same, supply swept at 27 C | model |
| mean I_P and I_R shift under 100 mV, 2 ns droops at every clock edge | the same, pointer 0, 27 C, 4 to 10 us after the droops start | model |
| capacitor voltage steps at each switch event, the comparator's trip level and the capacitor | benches/switching.sp: the analog top with its controls at fixed times, at the corner's temperature | agreement |

The model bench (`signoff sim signoff/gimslope.toml model --corner slow`, or `make model` for every corner and the mismatch samples) runs the block deck once, then the model in long mode for one 4096-cycle code at each temperature: quiet at 3.3 V, with droops at 3.3 V, and quiet at 3.0 and 3.6 V. Each code is the sum of 32 passes over pointer positions 0 to 8 three times and 0 to 4, as on silicon. scripts/temperature.tcl trims on the quiet 27 C code and reads every code as a temperature, and the bench prints temp_error_c, the reading minus the true temperature, for all 52 codes, with the table in model.csv in its run folder.

The conversion solves VBE(T) = VG0 - (VG0 - VBE0) T/T0 - c (kT/q) ln(T/T0) = x (kT/q) ln 8 for T, where x = 12 (1/mu - 0.6) is VBE/dVBE from the design's ratios and mu is the code over the cycles. The trim reads VBE0 at 27 C from the die's own code. VG0 and c are fixed for every die: scripts/curvature.tcl fits them to the quiet codes of the typical corner's model run (VG0 = 1.02493 V, c = 1.7417, from `signoff sim signoff/gimslope.toml model --corner typical --samples 0` by hand on the files of commit d903547; the CI run of commit 81e0857 gave the same codes) and writes them into scripts/temperature.tcl. The fitted VG0 is well below silicon's band gap because it also absorbs what the design ratios leave out of x (the VBE copy's gain, the base-current compensation). So the typical corner's error shows only what two constants cannot follow, and the slow and fast corners and the mismatch samples are the test of the converter. With the physical constants (VG0 = 1.17 V, c = 3) the typical corner read -17.7 C at 125 C (model, the same run).

The agreement bench runs the converter's first 128-cycle code on transistors (benches/agreement.sp, the convert bench's power-up and first pass) and the model's first code from the block data of the same corner, at the corner's own temperature and supply. ARM and ZERO come from the switching bench: the reset level, the switch steps and the comparator's trip level at the slope of I_R, so the model starts its first pass from the same residue as the transistors. It prints code_difference_lsb, model minus transistors, and the difference of the two current ratios.

What the model leaves out: the model bench gives the comparator no offset and the switches no steps, because a long code starts from one ZERO and every pass starts where the last stopped, so they move a 4096-cycle code by well under a count; the agreement bench, where they matter, measures them. The pass after a pointer step carries no settling error in the model bench, since no block run measures it there; the startup bench bounds it within 0.004 % of I_P (CI run), which moves a 4096-cycle code by at most 0.1 count. The supply and droop shifts come from 27 C and are applied at every temperature (design notes, model and its block runs).

## Logic through the flow

The sequencer goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) from synthesis to the final report. scripts/flow.sh runs the flow's own Makefile up to `finish` with the design configuration in flow/ (config.mk, constraint.sdc and three small Tcl hooks) and reads its figures from the flow's reports. Under signoff it works in `$SIGNOFF_DIR`, and otherwise (`make flow`) in build/flow. WORK_HOME points there, so the results, logs, reports and objects of the run stay out of the repository and out of /opt, and each run starts with those folders empty. make runs without -j, and OpenROAD gets two threads.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog (typedef enum, always_ff) through its built-in read_slang |
| CORNERS | slow fast | every OpenROAD step loads the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so repair and the final report see both; synthesis maps to the typical library |
| derate | `set_timing_derate -early 0.95 -late 1.05` in the SDC | the specification's 5 % on every cell and net delay |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock nets too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the port budgets count from the mean clock arrival at the registers, which exists only once the tree is built; the hook sets `::clock_tree_built`, sources the SDC again (its path passed as GIMSLOPE_SDC, because the flow erases SDC_FILE before this step), then runs repair_timing and detailed placement |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims a little above zero |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | global routing keeps 30 % of every layer free, which leaves the detailed router room |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, so the fill placed before detailed routing stays clean |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |

The SDC puts a 100 ns clock on clk with a 0.75 ns input transition (the bench's 1 ns edge between the Liberty's 20 and 80 % points), 0.2 ns of setup and 0.05 ns of hold uncertainty, sg13g2_buf_4 as the driver of rst_n, enable, long_mode and cmp, and 10 fF on every output. Every port has 20 ns of maximum and 0 ns of minimum delay, counted from the mean clock arrival (`at_mean_arrival` of signoff's sdc.tcl). The four inputs are asynchronous to clk and each goes through a two-stage synchroniser, but their paths are still held to these budgets.

The script prints three figures, which the flow rows of the specification read at the typical corner only, since the flow times its own two corners:

| Figure | Limit | Value | Read from |
|---|---|---|---|
| route_violations | at most 0 | 0 | the last violation count of detailed routing (133, 86 and 60 in the first three iterations, 0 in the fourth) |
| setup_slack_ns | at least 0 | 78.7538 | the final report's metrics, worst over both corners; rst_n into reset_sync[0] (recovery) at slow, set by the 20 ns input budget, and 95.31 ns for the worst register-to-register path (count[3] to sum[6], slow) |
| hold_slack_ns | at least 0 | 0.105835 | the same metrics; the bias_en output at fast, after repair following the clock tree put in 8 hold buffers |

Run: `signoff sim signoff/gimslope.toml flow --corner typical` by hand on commit b98d7d0, and `make flow` on the same commit gave the same three figures. They come from the routed block, with its wiring extracted by OpenRCX in the final report. Both corners use that one extraction with the platform's rules, so the slow corner is not timed with maximum RC here. The block has 654 cells (77 flip-flops, 25 clock buffers and 82 port and repair buffers) in a 37 795 um2 die, with the cells filling 39 % of the core.

One run took 141 s of wall time on two cores. The step logs count 19 timed tool runs (2 of Yosys, 16 of OpenROAD and 1 of KLayout for the GDS), 116 s in the steps and 153 s of CPU, of which detailed routing took 82 s. Each OpenROAD step also starts a short, untimed OpenROAD run for its log header. The script prints the runs and times from the logs on a `flow:` line ahead of its figures. `make flow` on the same commit took 154 s.

## Use

On a fresh machine of this project's kind (IHP SG13G2 under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13, Magic, KLayout, and OpenROAD-flow-scripts under `FLOW_HOME`; `make datasheet` installs Debian's gnuplot-nox if gnuplot is missing):

| Command | What it does |
|---|---|
| `make typ` | the whole converter on transistors at the typical corner, code at -40, 27 and 125 C |
| `make bench B=startup C=slow` | one bench at one corner (every deck's second line names its own command) |
| `make corners` | every transistor bench at the slow, typical and fast corners, then 10 fixed-seed mismatch samples of the core and steering; logs in build/corners |
| `make crossed` | each block's shortest bench at the crossed corners of the design notes, outside CI; table in build/crossed |
| `make layout` | the GDS of core_bjt (Magic, then KLayout for EXTBlock) and the netlist that the benches simulate; in build/layout |
| `make core` | the layout picture in doc/, then `signoff run signoff/core.toml`: DRC, LVS, extraction and the core loop on the extracted core at every corner, and the layout fault |
| `make check` | the test command: Tcl tests, the sequencer smoke test, the pending list, then `signoff run` on signoff/core.toml and signoff/gimslope.toml |
| `make tests`, `make smoke`, `make pending` | the parts of `make check` on their own |
| `make logic-bench` | the sequencer's self-checking bench around the model and its reset test, in Icarus; logs in build/logic_bench |
| `make bench B=noise C=typical` | the noise estimate of the core, steering and comparator (no row uses it) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow at the slow and fast corners; outputs in build/flow, and the three figures on the last lines |
| `make bench B=model C=slow` | the model bench at one corner: block runs, 52 model codes, trim and temperature errors |
| `make bench B=agreement C=typical` | the converter's first code on transistors against the model's at the corner's temperature |
| `make model` | the model bench at every corner, then with 10 fixed-seed mismatch samples at typical; logs and each run's model.csv in build/model |
| `make logic` | `make logic-bench`, then `make flow` |
| `make datasheet` | doc/datasheet.rst and its plots from the spec folder of the last `make check` (`SPEC=`), naming the run given in `RUN=` |
| `tclsh scripts/temperature.tcl -cycles 4096 TRIM_CODE CODE ...` | temperatures of codes, trimmed on the code read at 27 C (`-at` for another trim temperature) |
| `tclsh scripts/curvature.tcl MODEL_CSV --write` | fits VG0 and c of the conversion to a model run's quiet codes and writes them into scripts/temperature.tcl |
| `make clean` | removes build/ |

The project needs `signoff`, the sign-off command installed on these machines. `make check` ends with `signoff run signoff/core.toml` (the drawn core alone) and `signoff run signoff/gimslope.toml` (the converter), and fails if either fails. Only the last line of each run, SIGNOFF PASS, is a sign-off. While rows or parts are still open a run ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which `make check` prints.

## Verification

The transistor benches are plain ngspice decks in benches/. The convert deck runs through scripts/converter_bench.tcl, which writes one run deck from signoff's header and netlist, the kit's logic cells and the bench deck, runs it in one ngspice process, and reads its figures; a run that the solver stops ("timestep too small") is run once more at reltol 5e-5 with a "stalled:" line. The whole converter runs the sequencer in Icarus through d_cosim. The 10 MHz clock comes from XSPICE's square oscillator with linear 1 ns edges (10 to 90 %) through 200 Ohm into the sequencer's clock input, every control line goes through a kit buffer on vdd_logic into its level shifter, and the comparator drives a kit buffer input. Nothing ideal stands between the analog blocks. core_bjt is simulated from its extracted netlist in every bench, and the other blocks as schematics.

| Bench | Circuit | Figures |
|---|---|---|
| convert | whole converter in one run per point: power-up under droops, SETTLE, two quiet passes at the corner's supply, one pass with 100 mV, 2 ns droops at every clock edge, then a quiet pass at each other supply end | code_error_lsb, fractional_code, analog_supply_ua, settle_r1_pct, settle_vcm_pct, settle_ibias_pct, spike_shift_lsb, supply_shift_lsb, rotate_shift_lsb (fractional), the integer shifts, each read pass's code, run counts |
| integrator_loop | integrator loaded by the comparator, sum driven by the steering block with the core running | phase_margin_deg |
| core_loop | core_bjt, core_loop and steering with the bias loads, loop broken at the driver | phase_margin_deg, replica_phase_margin_deg |
| startup | the same circuit through a supply ramp, enable low and high, an int_en cycle, a pointer step through real level shifters, and a ramp down | ptat_error_pct, vce_max_v, base_ringing_mv, rotate_error_pct, edge_error_pct, ip_unit0_ua, ip_unit1_ua |
| core_spike | core and steering with all their level shifters, quiet and with droops | ip_shift_pct, ir_shift_pct, mu_shift_pct |
| mismatch | core and steering at each of the nine pointer positions | mu_pos0 to mu_pos8, mu_mean |
| level_up | one level shifter driven by a kit buffer into its switch load | rise and fall delays |
| noise | core and steering into a held summing node, and the comparator at its trip point, in .noise | current and comparator noise, code_noise_128_lsb, code_noise_4096_lsb (an estimate) |
| model | block runs (benches/model_blocks.sp), then the model and the sequencer RTL in Icarus, 52 long codes, trim and reading in Tcl | temp_error_c for each temperature and condition, blocks_iterations |
| agreement | the block runs, benches/switching.sp (the analog top with its controls at fixed times) and the converter's first pass on transistors (benches/agreement.sp) | code_difference_lsb, both codes, both current ratios, the switching figures |
| logic | the sequencer around the model in Icarus, and a reset test | failures, checks, unknown_outputs |
| flow | the sequencer through the stock OpenROAD flow | route_violations, setup_slack_ns, hold_slack_ns |

The code error is the count minus 128 times the ratio of the two currents of the same run, taken from the slopes of the voltage across the integrating capacitor (vint minus sum) in INTEGRATE and DEINTEGRATE. The fractional code is the count corrected by the start and end residues, both read in a deintegrating phase. The settle figures give how far the voltage across R1, vcm and the integrator's bias are from their final values at the end of SETTLE, in %. vcm and the bias follow the integrator's swing once it runs, so their final value is extrapolated from the last 3.2 us of SETTLE.

The convert run has droops over the supply ramp, the reset release and the enable edge (the first 2 us), so the converter starts under droops, and SETTLE is quiet. Passes 1 and 2 are quiet at the corner's supply. The droops start again 10 ns after the strobe of pass 2 and stop 10 ns after the strobe of pass 3, between two clock edges, so pass 3 carries a droop on every edge from its ROTATE to its DEINTEGRATE. The supply then moves to each supply end that the corner's supply is not, as a 5 us ramp inside the INTEGRATE of a pass whose code is not read, and the next pass, after a full ROTATE at the new supply, is read there: five passes at slow (3.0 V) and fast (3.6 V), seven at typical (3.3 V). The rotate shift is pass 2 minus pass 1, so it compares a pass that follows a pointer step with one that follows SETTLE; its row, rotate_shift, is the project's own. The spike shift is pass 3 minus pass 2, both after a ROTATE. The supply shift is the pass read at 3.6 V minus the one at 3.0 V. The pointer moves by one unit every pass, so the passes that a shift compares have different units as Q1. The script refuses a run in which a droop is missing from a clock edge of the power-up or of the drooped pass, or a read pass whose supply moved, and prints each read pass's code.

The startup deck's rotate_error_pct is the mean of I_P over the INTEGRATE window that starts 3.2 us after a pointer step, against unit 1's settled I_P, less the same figure for an int_en cycle with no step (edge_error_pct, against unit 0's). Every INTEGRATE starts with that int_en edge, after ZERO or after ROTATE, so the edge's switch charge is no difference between passes, and what is left is the core settling after the step, which is what makes the rotate shift. base_ringing_mv is the base's largest swing in any 5 ns window from a straight line through the window's ends, after each start-up.

scripts/dualslope.tcl and scripts/convert_post.tcl compute these figures. tests/dualslope.test and tests/convert.test check them on synthetic runs with known answers (tests/synthetic.tcl), with the passes at each supply layout, and on broken input.

## Logic bench

The sequencer's RTL is checked in Icarus around the real-number model with a 10 MHz clock (benches/logic_bench.sv). The bench reads only the sequencer's outputs. It tells the phase from bias_en, int_reset, int_en and ref_en, and keeps its own count of the passes, the pointer and the code each pass must give. I_P runs from 0.975 to 1.026 uA over the nine units against a common I_R of 1.587 uA, so a pass at the wrong unit moves its code by up to four counts. Every failed check prints a line, and the run ends with `failures = N` and `checks = M`.

| Checked | Rule |
|---|---|
| phases | legal order; SETTLE 256, ARM 16, INTEGRATE 128, ROTATE 32 and CLEAR 16 cycles; ZERO at most 64 and DEINTEGRATE at most 272 cycles, and exactly that when the phase ends at its limit |
| 128-cycle code | within 1 count of 128 I_P/I_R of its unit, and equal to the number of cycles of its DEINTEGRATE |
| long code | within 1 count of 128 times the sum of I_P/I_R over the units of its 32 passes, and equal to the sum of their DEINTEGRATE cycles; with the same ratio at every unit, the floor or the ceiling of 4096 I_P/I_R |
| valid | high for one cycle at the end of the last pass of every code, and at no other time, so never within a long sum; code moves only with valid |
| pointer | one-hot and fixed within a phase; unit 0 in ARM and at the first pass of every long code; otherwise one step at the start of every ROTATE |
| ready | low after reset, while disabled and from a mode change, and high from the first code after each |
| error | rises at the clock edge that ends a phase at its limit, as int_reset clears the model's integrator; stays high through later good codes until enable falls or rst_n is asserted |
| mode change | the pass in which long_mode moves ends without a code, and the next code is in the new mode from unit 0 |
| rst_n | clears every output at once, between clock edges |

One run makes 20 128-cycle codes, then mode changes inside a pass, in the middle of a long sum and in ROTATE between codes, a disable inside a pass and a mode change while disabled. Long codes follow at three equal ratios, with 4096 I_P/I_R of 2580.97, 1977.38 and 3465.85 and comparator offsets of 0, -3 and +5 mV. Last come four comparator faults, forced on the net between the model and the sequencer: stuck low from SETTLE (ZERO reaches its limit three times), stuck low from an INTEGRATE (DEINTEGRATE reaches its limit, then ZERO), stuck high from an INTEGRATE (DEINTEGRATE reaches its limit, then each ZERO), and stuck low inside a long sum. Each is released in CLEAR or ROTATE, and the codes after it must be right again. The run takes about 2 s.

ZERO and DEINTEGRATE end only on a comparator that the sequencer has seen low in the same phase. A comparator stuck high therefore runs them into their limits and raises error, where it would otherwise strobe a code of one count every pass; the bench counts any code strobed with error low while the comparator is forced as a failure. In normal operation the comparator is always low in the first cycle of both phases, after ARM or INTEGRATE, so the codes are not changed.

The reset test (benches/logic_reset.sv) drives every input, takes rst_n from unknown to low while the clock is stopped, holds it low for 8 cycles with the clock running and releases it, and then asserts it once more between clock edges in the middle of a run. It prints `unknown_outputs`, the number of the sequencer's 29 output bits that were X or Z at any sample in reset or in the 6 cycles after it.

scripts/logic_bench.sh compiles and runs both, and fails if either does not compile, stops without `$finish` or leaves out a figure. signoff runs it as the command bench `logic`, and `make logic-bench` runs it into build/logic_bench. The planted logic fault, in which the pointer is not returned to unit 0 when a long code ends, makes the bench count 14 failures.

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the converter's noise is an estimate from .noise (benches/noise.sp, `make bench B=noise C=typical`). The deck holds the summing node at 1.8 V and reads the current noise of I_P and of I_R into it, and the correlation of the two, with the core running at pointer 0. It then holds the comparator at its trip point and refers its noise to the input. The control block weights the current spectra with the INTEGRATE and DEINTEGRATE windows of one pass, and for a 4096-cycle code with the sum of 32 such windows one pass apart. It weights the comparator's noise with its two crossings, one pass apart for a 128-cycle code and 32 passes apart for a 4096-cycle one, because the residues between passes cancel. It divides each by one LSB. The 4096-cycle figure counts every pass at pointer 0, so it does not credit the rotation with cancelling the units' own noise. The integrator's OTA, vcm, the supply and quantisation are left out.

| Figure | typical, 27 C | slow, -40 C | fast, 125 C |
|---|---|---|---|
| I_P and I_R noise at 1 Hz, pA/sqrt(Hz) | 25.8, 29.1 | 19.4, 26.3 | 35.9, 32.9 |
| current noise, 128 and 4096 cycles, LSB rms | 0.016, 0.151 | 0.014, 0.130 | 0.018, 0.179 |
| comparator input noise, uV rms | 77.9 | 69.3 | 92.2 |
| comparator noise, 128 and 4096 cycles, LSB rms | 0.012, 0.013 | 0.012, 0.012 | 0.013, 0.014 |
| code noise, 128 cycles, LSB rms | 0.020 | 0.018 | 0.022 |
| code noise, 4096 cycles, LSB rms | 0.152 | 0.131 | 0.179 |

So a 128-cycle code is limited by its quantisation, not by noise, and a 4096-cycle code carries about 0.15 LSB rms, mostly the flicker noise of the mirrors, or about 0.02 C. These are estimates from .noise, by hand with `signoff sim signoff/gimslope.toml noise --corner C` on the schematic with core_bjt extracted: typical and slow on the cells as committed (slow with a deck that differed from the committed one in a comment), and fast on cells that still had two hold transistors in each level shifter, which were later taken out (design notes, stalls at level shifter edges).

## CPU time

Run counts come from `rusage all`, which the convert, startup, block and agreement decks print. The counts here are those of the CI run (clean clone of commit 81e0857, extracted core, one ngspice thread per run, eight runs at a time on the 8 cores). Every deck runs Gear at reltol 1e-4 from signoff's header; the convert deck adds a 5 ns step limit and an abstol of 1 nA.

Each corner point runs the converter once: power-up under droops, SETTLE, two quiet passes, one drooped pass and the supply ends, five passes at slow and fast and seven at typical. A quiet clock period takes about 24 time points, a drooped one about 102. The nine convert runs took 161.9 k to 189.3 k Newton iterations at slow and fast and 195.0 k to 223.3 k at typical, 1.67 M in all against the 1.9 M aimed at, and none stalled. The twelve startup runs took 0.129 M (9.4 k to 12.1 k each). The model bench's block runs took 23.7 k to 27.1 k each, 0.33 M over its 13 runs (three corners and ten samples), and each model run took 223 to 333 s of wall time in CI; by hand its block runs took 3 min 19 s of CPU at typical, so a run is about 3.5 CPU minutes against the 3 aimed at (signoff/pending, model_time). The agreement bench took 94 k to 97 k a corner (block runs 24 k to 26 k, the switching run 25 k, the converter's first pass 45 k to 49 k), 0.29 M. The planted comparator fault now stops its rerun when error rises before the first code, and the model's fault reruns the model bench at the three corners (75 k). So the gimslope runs needed 2.496 M, summed over every `rusage` print of the CI run with the faults' reruns (the core_loop and integrator_loop decks print none), against the 2.5 M that the project holds them to. The agreement bench runs the model bench's whole block deck for the one pair of currents that it needs, about 75 k of that; a lighter block run for it was not built. The flow took 128 s of wall time and 133 s of CPU by its logs.

The clean-clone `.ci/run` of commit 81e0857 took 2060 s (34 minutes) with an empty HOME and was green: signoff/core.toml SIGNOFF PASS, and signoff/gimslope.toml SIGNOFF PASS with all 20 of its items met (the 17 binding rows of the specification and the project's rotate_shift, rotate_error_pct and sequencer_errors), the stretch row met at 1.46 C, and the three planted faults caught. The run of commit 36ac863 took 2329 s and failed only its faults check (design notes, the comparator fault after the stuck-high fix). The run of commit 245911d, before the model, the agreement and the flow, took 1509 s.
