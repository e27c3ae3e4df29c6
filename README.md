# Gimslope

Gimslope is a ratiometric dual-slope temperature-to-digital converter in IHP SG13G2, made as the thermal monitor of a motor-drive controller. It reads die temperature from -40 to 125 C from a 3.3 V supply that a switching digital core also uses, with its sequencer on the 1.2 V logic supply and a 10 MHz clock.

A Brokaw-type core on nine npn13G2 units gives two currents from one loop: the PTAT current I_P = dVBE/R1, and the reference I_R = VBE/R2 + 0.6 dVBE/R1. The integrator takes I_P for N = 128 clock cycles and then removes the charge with I_R until the comparator trips, counting M cycles. Charge balance gives M = N I_P/I_R within one count, so the code depends on resistor ratios, mirror ratios and VBE, and not on R, C or the clock. The unit that plays Q1 moves by one after every pass, so the pair's area mismatch averages out over a long code.

## Block diagram

```
                 vdd (3.0 to 3.6 V, shared with the digital core)
                  |
   +--------------+---------------------------------------------+
   | core_bjt  <--+--> core_loop --ptat_gate/vbe_gate/pcas--> steering --sum--> integrator --vint--> comparator --cmp--+
   | 9 x npn13G2      mirrors, cascodes,                     I_P in, I_R out      OTA, 20 pF          two stage,       |
   | R1, R2 (rppd)    emitter switches, start-up             or to the dump       reset, vcm          1.2 V output     |
   |                  bias for integrator and comparator                                                                |
   +---------------------------^---------------------------------------------------------------------------------------+
                               | bias_en, int_en, ref_en, int_reset, dem[8:0] through level_up (1.2 V to 3.3 V)
                               |                                                                                      |
                         gimslope_seq (SystemVerilog, 1.2 V): SETTLE, ARM, ZERO, INTEGRATE, DEINTEGRATE, ROTATE  <-----+
                               |
                        code[12:0], valid, ready, error
```

| Block | File | Contents |
|---|---|---|
| core_bjt | cells/core_bjt.spice | nine npn13G2 units in a 3 x 3 common-centroid array, R1 and R2 from one rppd unit, and a base-current replica |
| core_loop | cells/core_loop.spice | PMOS mirror loads, switched cascodes and emitter switches for each unit, loop driver, start-up, cascode bias, enable, bias outputs |
| steering | cells/steering.spice | cascoded mirrors that make I_P and I_R and steer each into the summing node or a dump |
| integrator | cells/integrator.spice | folded-cascode OTA, 20 pF cap_cmim in Miller feedback, reset switch, vcm |
| comparator | cells/comparator.spice | two-stage continuous-time comparator with a 1.2 V output stage |
| level_up | cells/level_up.spice | 1.2 V to 3.3 V level shifter, one per control line |
| gimslope_analog | cells/gimslope_analog.spice | the analog top, which only connects the leaf cells |
| gimslope_seq | rtl/gimslope_seq.sv | synchroniser, phase machine, counter, long-mode sum and rotation pointer |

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
| error | output | 1.2 V | a phase reached its limit and the integrator was reset |

## Results

Every figure below is from schematic simulation (no layout is drawn yet) with junction areas and estimated wire loads, from the runs named beside it. Nothing here comes from the model, which is not built yet.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| code_typical | within 2 LSB | 0.600 LSB (code 80, 128 I_P/I_R = 79.40) | typical, 27 C | `make typ` |
| code | within 2 LSB | -0.315, 0.600, 0.340 LSB at -40, 27, 125 C | typical | `make typ`, and `signoff run` in `.ci/run` |
| code | within 2 LSB | -0.015, 0.064, 0.228 LSB at -40, 27, 125 C | slow | `signoff run signoff/gimslope.toml` in `.ci/run` |
| code | within 2 LSB | -0.496, 0.362, 0.568 LSB at -40, 27, 125 C | fast | `signoff run signoff/gimslope.toml` in `.ci/run` |
| analog_current | at most 100 uA | 42.7 uA | typical, 27 C | `make typ` |
| integrator_phase_margin | at least 60 deg | 84.8 to 85.2 deg | all three, -40 to 125 C | `signoff sim signoff/gimslope.toml integrator_loop --corner C` |
| core_phase_margin | at least 60 deg | 84.9 to 88.2 deg | all three, -40 to 125 C | `signoff sim signoff/gimslope.toml core_loop --corner C` |
| ptat_startup | within 1 % | -0.007 to +0.0002 % | all three, 3.0 and 3.6 V, -40 and 125 C | `signoff sim signoff/gimslope.toml startup --corner C` |
| vce_max | at most 1.5 V | 1.23 V on the nine units, 1.476 V on the base-current replica | all three, 3.0 and 3.6 V, -40 and 125 C | same startup runs |
| spike_shift, supply_shift | within 1 LSB | not measured, the supply bench is not built yet | | |
| model rows, logic rows | | not built yet | | |

The fractional code (the count corrected by its residues) differs from 128 I_P/I_R by 0.029, -0.047 and 0.141 LSB at 27, -40 and 125 C at the typical corner. After a pointer step with the ROTATE timing, the mean of I_P over the next INTEGRATE window is within 0.04 % of its settled value at every corner (startup runs above).

Currents at the typical corner from the startup bench:

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| I_P | 0.801 uA | 1.030 uA | 1.362 uA |
| I_R | 1.663 uA | 1.656 uA | 1.632 uA |
| I_P / I_R | 0.482 | 0.622 | 0.834 |

signoff/pending lists every row and part that is not met or not built, with its reason.

## Use

On a fresh machine of this project's kind (IHP SG13G2 under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13):

```
make typ      # the whole converter on transistors at the typical corner, code at -40, 27 and 125 C
make check    # the test command: Tcl tests, the sequencer smoke test, then signoff run
```

`make corners` runs every transistor bench at the slow, typical and fast corners and keeps the logs in build/corners. `make core`, `make model`, `make logic` and `make datasheet` belong to later work and stop with a message saying so.

The project needs `signoff`, the sign-off command installed on these machines. `make check` ends with `signoff run signoff/gimslope.toml`. Only its last line SIGNOFF PASS is a sign-off. While rows or parts are still open it ends SIGNOFF OPEN, and every open item is listed with its reason in signoff/pending, which `make check` prints.

## Verification

The transistor benches are plain ngspice decks in benches/. The whole converter runs the sequencer in Icarus through d_cosim. The clock comes from a 1 ns-edge source through 200 Ohm into a kit buffer, every control line goes through a kit buffer on vdd_logic into its level shifter, and the comparator drives a kit buffer input. Nothing ideal stands between the analog blocks.

| Bench | Circuit | Figures |
|---|---|---|
| convert | whole converter from power-up to the first code at pointer 0 | code_error_lsb, fractional_code, analog_supply_ua |
| integrator_loop | integrator loaded by the comparator, with wire loads | phase_margin_deg |
| core_loop | core_bjt, core_loop and steering with the bias loads, loop broken at the driver | phase_margin_deg |
| startup | the same circuit through a supply ramp, enable low and high, a pointer step and a ramp down | ptat_error_pct, vce_max_v, rotate_error_pct |

The supply bench (spike_shift_lsb and supply_shift_lsb) is not built yet. It needs four converter runs for each point, and the co-simulated sequencer cannot be restarted inside one ngspice run, so it will become a command bench that runs one deck for each supply case.

The code error is the count minus 128 times the ratio of the two currents of the same run, taken from the slopes of the voltage across the integrating capacitor (vint minus sum) in INTEGRATE and DEINTEGRATE. The fractional code is the count corrected by the start and end residues, both read in a deintegrating phase. scripts/dualslope.tcl computes both, and tests/dualslope.test checks it on synthetic passes with known answers and on broken input.

## CPU time

One convert run at the typical corner and 27 C (power-up, SETTLE and one pass, 52 us) took 697 s of CPU with the 2 ns step limit that the convert bench now uses, measured with /usr/bin/time on the deck that `signoff run` writes while nine such runs shared the 8 cores. With a 5 ns limit it took 583 s on a less loaded machine, but that limit stalled at the slow corner (design notes). Either is five or six times the 2 CPU minutes that the plan budgets. Before the converter benches set `xtrtol=7` the run took 21 CPU minutes.

One run of the converter at the fast corner and 125 C with 100 mV, 2 ns droops on every clock edge took 781 s of CPU, run by hand with the convert deck and the droops switched on, because the supply bench is not built yet. It gave code 108 and fractional code 108.529, against code 108 and fractional code 107.757 without droops at the same corner, so the count did not move but the fractional code moved by 0.77 LSB. The spike_shift row is not judged until the supply bench exists.

The whole of `.ci/run` on a clean clone with an empty HOME took 2022 s (34 minutes) of wall time on the 8-core machine, against the 30 minutes that CI aims at. Its sign-off part took 1458 s for the rows and 538 s for the planted fault, which reruns one convert run after the rows. By that count a 2-core machine would need about four times as long, past the 120-minute limit of CI, so `ci_time` stays in signoff/pending.
