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
| core_bjt | cells/core_bjt.spice | nine npn13G2 units in a 3 x 3 common-centroid array, R1 and R2 from one rppd unit, and a base-current replica |
| core_unit | cells/core_unit.spice | one unit's switch set: its select level shifter on its own filtered copy of vdd, cascodes to the Q1 and Q2 branches, emitter switches and a collector clamp |
| core_loop | cells/core_loop.spice | nine core_unit, PMOS mirror loads, loop driver, base-current replica with its cascode, start-up, cascode bias, enable, bias outputs |
| steering | cells/steering.spice | cascoded mirrors that make I_P and I_R and steer each into the summing node or a dump |
| integrator | cells/integrator.spice | folded-cascode OTA, 20 pF cap_cmim in Miller feedback, reset switch, vcm |
| comparator | cells/comparator.spice | two-stage continuous-time comparator with a 1.2 V output stage |
| level_up | cells/level_up.spice | 1.2 V to 3.3 V level shifter with break-before-make outputs and a power-up preset |
| gimslope_analog | cells/gimslope_analog.spice | the analog top, which only connects the leaf cells |
| gimslope_seq | rtl/gimslope_seq.sv | synchroniser, phase machine, counter, long-mode sum and rotation pointer |

The supply droops of the digital core reach the core only through the gates of its switches. Each unit's select lines therefore come from a level shifter of their own, which runs from a copy of vdd filtered by about 100 kOhm and 0.5 pF. A droop arrives there as a few millivolts, and the edges stay sharp, so a pointer step swaps the units cleanly. The level shifters' outputs break before they make, so no switch pair conducts together, and their latches come up in the input-low state while vdd_logic is still too low to set them. doc/design_notes.rst has the failures behind each of these choices.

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

Every figure below is from schematic simulation (no layout is drawn yet) with junction areas and estimated wire loads. Nothing here comes from the model, which is not built yet. "CI run" is `signoff run signoff/gimslope.toml` inside `.ci/run` on a clean clone of the commit that added the supply bench. That run was stopped after 83 minutes (see CPU time), so only the figures it had finished are quoted from it. "By hand" runs are the decks of benches/ run through `signoff sim` (or the same deck by hand where the design notes say so) on the same cells.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| code_typical | within 2 LSB | 0.586 LSB (code 80) | typical, 27 C | CI run |
| code | within 2 LSB | -0.315, 0.586, 0.335 LSB at -40, 27, 125 C | typical | CI run |
| code | within 2 LSB | -0.016, -0.959, 0.219 LSB at -40, 27, 125 C | slow | CI run |
| code | within 2 LSB | -0.496, 0.335 LSB at -40, 27 C; 125 C not finished (time limit) | fast | CI run |
| analog_current | at most 100 uA | 42.8 uA | typical, 27 C | CI run |
| spike_shift | within 1 LSB | -0.038 LSB (typical, 27 C) and -0.021 LSB (fast, 125 C) against pass 2 of the same run; +0.002 LSB at typical 27 C against the quiet first pass of a separate run; the other points not measured yet | | `signoff sim signoff/gimslope.toml supply` by hand |
| supply_shift | within 1 LSB | +0.014, +0.013, +0.009 LSB at -40, 27, 125 C (typical, first passes); +0.028 LSB (fast, 125 C, two-pass version); slow and the rest of fast not measured on the final bench | | quiet cases of `signoff sim signoff/gimslope.toml supply --corner typical` by hand, read with scripts/dualslope.tcl; the spiked cases were ended at the bench's time limit |
| integrator_phase_margin | at least 60 deg | 80.3 to 81.5 deg | all three, -40 to 125 C | `signoff sim signoff/gimslope.toml integrator_loop --corner C` by hand |
| core_phase_margin | at least 60 deg | 84.9 to 88.2 deg (replica loop 77 to 84 deg) | all three, -40 to 125 C | `signoff sim signoff/gimslope.toml core_loop --corner C` by hand, before the select shifters moved into the units; 87.0 and 87.6 deg at typical 27 and -40 C in the CI run |
| ptat_startup | within 1 % | within 0.008 % | slow, 3.0 and 3.6 V, -40 and 125 C; typical 27 C | `signoff sim signoff/gimslope.toml startup --corner slow` and the startup deck by hand; not yet run on the final cells at every corner |
| vce_max | at most 1.5 V | 1.19 V (slow, -40 C, 3.6 V); the replica at most 1.15 V | slow | same startup runs |
| model rows, logic rows | | not built yet | | |

The fractional code differs from 128 I_P/I_R by -0.015, -0.025 and +0.005 LSB at 27, -40 and 125 C at the typical corner (CI run). The supply bench's figures are fractional (the count corrected by its residues); the integer code moved by at most one count in the runs above. Under droops the block bench (benches/core_spike.sp, by hand, typical, 27 C) moves I_P / I_R by +0.046 %, against +2.04 % before the select lines got their filtered rails. After a pointer step through the real level shifters, the mean of I_P over the next INTEGRATE window is within 0.038 % of its settled value at the typical corner and 27 C and within 0.100 % at the slow corner and -40 C (startup bench by hand).

The supply bench at the points above was run with two passes per run, the quiet reference being the pass after ROTATE; the committed bench compares first passes only, because a quiet two-pass run showed that pass 2 differs from pass 1 by +0.038 LSB at typical and by up to 0.15 LSB at slow and -40 C (design notes).

signoff/pending lists every row and part that is not met or not built, with its reason.

## Use

On a fresh machine of this project's kind (IHP SG13G2 under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13):

| Command | What it does |
|---|---|
| `make typ` | the whole converter on transistors at the typical corner, code at -40, 27 and 125 C |
| `make bench B=startup C=slow` | one bench at one corner (every deck's second line names its own command) |
| `make corners` | every transistor bench at the slow, typical and fast corners, then 10 fixed-seed mismatch samples of the core and steering; logs in build/corners |
| `make crossed` | each block's shortest bench at the crossed corners of the design notes, outside CI; table in build/crossed |
| `make check` | the test command: Tcl tests, the sequencer smoke test, the pending list, then `signoff run` |
| `make tests`, `make smoke`, `make pending` | the parts of `make check` on their own |
| `make core`, `make model`, `make logic`, `make datasheet` | not built yet; each stops with a message |

The project needs `signoff`, the sign-off command installed on these machines. `make check` ends with `signoff run signoff/gimslope.toml`. Only its last line SIGNOFF PASS is a sign-off. While rows or parts are still open it ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which `make check` prints.

## Verification

The transistor benches are plain ngspice decks in benches/, except the supply bench, which is a Tcl command (scripts/supply_bench.tcl) because the co-simulated sequencer runs only once per ngspice process. The whole converter runs the sequencer in Icarus through d_cosim. The clock comes from a 1 ns-edge source through 200 Ohm into a kit buffer, every control line goes through a kit buffer on vdd_logic into its level shifter, and the comparator drives a kit buffer input. Nothing ideal stands between the analog blocks.

| Bench | Circuit | Figures |
|---|---|---|
| convert | whole converter from power-up to the first code at pointer 0 | code_error_lsb, fractional_code, analog_supply_ua, run counts |
| supply | whole converter, one run with 100 mV, 2 ns droops on vdd at every clock edge from time zero, and quiet runs at 3.0 V, 3.6 V and the corner's own supply | spike_shift_lsb, supply_shift_lsb (fractional), spike_code_shift, supply_code_shift (integer) |
| integrator_loop | integrator loaded by the comparator, sum driven by the steering block with the core running | phase_margin_deg |
| core_loop | core_bjt, core_loop and steering with the bias loads, loop broken at the driver | phase_margin_deg, replica_phase_margin_deg |
| startup | the same circuit through a supply ramp, enable low and high, a pointer step through real level shifters, and a ramp down | ptat_error_pct, vce_max_v, rotate_error_pct |
| core_spike | core and steering with all their level shifters, quiet and with droops | ip_shift_pct, ir_shift_pct, mu_shift_pct |
| mismatch | core and steering at each of the nine pointer positions | mu_pos0 to mu_pos8, mu_mean |
| level_up | one level shifter driven by a kit buffer into its switch load | rise and fall delays |

The code error is the count minus 128 times the ratio of the two currents of the same run, taken from the slopes of the voltage across the integrating capacitor (vint minus sum) in INTEGRATE and DEINTEGRATE. The fractional code is the count corrected by the start and end residues, both read in a deintegrating phase. The supply bench compares the first passes of its runs, because a pass after ROTATE still carries the settling of the pointer step. scripts/dualslope.tcl computes these figures, and tests/dualslope.test checks it on synthetic passes with known answers and on broken input.

## CPU time

The first clean-clone `.ci/run` with the supply bench was stopped after 83 minutes on the 8-core machine, against the 45 minutes aimed at. Its convert run at fast and 125 C and five supply points had been ended at their bench time limits, because the supply bench runs the three or four converter runs of a point at once and about 40 of them shared the 8 cores. The limits are now 90 and 110 minutes, and a complete run with them was not made in this session. By the CPU counts below a complete run needs roughly 80 to 90 minutes on 8 cores.

Run counts come from `rusage all`, which every converter deck prints after its analysis. One quiet convert run at the typical corner and 27 C (power-up, SETTLE and one pass, about 52 us) takes 52.6 k time points (45.4 k accepted, 7.2 k rejected) and 194 k Newton iterations (CI run), against the 30 k and 105 k aimed at. The settings that met those counts (24.2 k points, 79 k iterations, codes within 0.003 LSB) stalled at four of the nine corner points with the present core, so the decks keep the 2 ns step limit and reltol 1e-4; the cause and the fix found for it are in the design notes under floating nodes, and `run_counts` stays in signoff/pending. A supply bench run costs about the same as a convert run when quiet and about 1.5 times as much with droops (82 k accepted points and 323 k iterations in a two-pass run).

The supply bench needs three runs at the slow and fast corners and four at typical, 30 in all, on top of the nine convert runs, so `.ci/run` is dominated by about 40 converter runs of 8 to 13 CPU minutes each.
