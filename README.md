# Vasil-count

Vasil-count is a 3.3 V incremental delta-sigma ADC IP on IHP SG13G2. It digitises
one single-ended channel of an AMR angle sensor (sine or cosine) for a
steering-angle or robot-joint control chip. From a 2.86 MHz clock its first-order
loop gives 8 bits at 11.0 kS/s or 10 bits at 2.78 kS/s, and a second-order mode of
the same modulator gives 10 bits at 21.7 kS/s or 12 bits at 5.5 kS/s, selected by
two pins. The 1-bit DAC switches the sampling capacitor between the supply rails,
and the second-order decimator's weights hold no capacitor ratio, so the code is
the input's fraction of the supply in every mode and the conversion is ratiometric
to the bridge supply.

```
                 +------------------------------ modulator, vdda 3.0 to 3.6 V -------------------------------+
 sensor --2k--> vin --> sampler --bottom-- Cs --top--> integrator 1 --out1--+--> transfer sampler --Cx2-->     |
                |          ^                                               |    integrator 2 --out2--+        |
                |         dac <------ bit ---- comparator <-- adder <------+-------------------------+        |
                |          ^                      ^   (x1 + 2 x2)/3, or x1/3 with out2 parked               |
                |          +----- clock_generator (phases, level shifters, stage 2's reset) -- bias_mirror  |
                +-------------------------^---------------^-----------------^-----------|-------------------+
                                        clock   integrator_reset    stage2_enable    decision
                                          |               |                 |           v
               adc_logic at 1.2 V: conversion_control, decimator (count or CoI2 sum) --> code[11:0], code_valid
```

## Results

Worst figure of each row of the specification over the corners that it runs at
(typical, slow_hot, fast_cold and slow_cold at their supplies and temperatures).
The OTA and the integrator are drawn, and every row that holds them runs on their
extraction (capacitance only), stage 2's integrator included. The sampler, DAC,
comparator, clock generator, transfer sampler, adder and bias mirror run on their
schematics with estimated wire loads. signoff's table says "met on the
schematic" for these mixed netlists. doc/datasheet.rst has every row, the
project's own rows too, and names the run behind each figure.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| adc10_code_error_typical | at most 4 LSB | 0.6 LSB | typical, 10% (codes 103, 512, 921) | extraction |
| adc8_code_error | at most 2 LSB | 0.4 LSB | every corner, 10% and 90% (codes 26, 128, 230) | extraction |
| modulator_power | at most 0.7 mW | 0.353 mW | typical, 50% | extraction |
| ota_dc_gain | at least 60 dB | 75.7 dB | slow_hot | extraction |
| ota_phase_margin | at least 60 deg | 71.9 deg | fast_cold, reset | extraction |
| ota_offset | within 13 mV (mean +/- 3s of 20) | -7.6 to 7.3 mV | typical | extraction |
| model_agreement | at most 1 LSB | 0 LSB | typical, 10, 50 and 90% | model against extraction |
| model_inl | at most 1 LSB | 0.056 LSB | slow_hot | model |
| model_sndr (stretch) | at least 54 dB | 58.7 dB | slow_hot, -3 dBFS 200 Hz | model |
| model_dnl (stretch) | at most 0.5 LSB | 0.025 LSB | slow_hot, transitions to 1/256 LSB | model |
| logic_bench | 0 failures | 0 | Icarus, around the model | RTL |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL |
| logic_routing | 0 | 0 | after detailed routing | OpenROAD |
| logic_setup_slack | at least 0 ns | 9.09 ns | slow, 5% derate | OpenROAD |
| logic_hold_slack | at least 0 ns | 0.111 ns | fast, 5% derate | OpenROAD |
| logic_power (stretch) | reported | 34 uW | typical, 1.2 V | OpenROAD |

The second-order modes have rows of the project's own, with the same sources:

| Row | Limit | Worst | Where |
|---|---|---|---|
| adc10_order2_code_error_typical | at most 2 LSB | 0.6 LSB | typical, 10, 50 and 90% (codes 103, 512, 921) |
| adc10_order2_code_error | at most 2 LSB | 0.6 LSB | slow_hot, fast_cold, slow_cold at 90% (921) |
| modulator_power_order2 | at most 0.7 mW | 0.436 mW | typical, 50% |
| model_order2_agreement | at most 0.5 LSB | 0.020 LSB | typical, residue-resolved |
| model_order2_inl | at most 1 LSB of 12 bits | 0.324 LSB | slow_hot, ramp from 10 to 90% |
| ota2_phase_margin | at least 60 deg | 74.5 deg | fast_cold, reset |
| stage2_step_ratio | within 5% of 1/8 | 0.1239 | slow_hot |
| adder_decision | 0 wrong decisions | 0 | every corner |
| decision_overshoot | at most 100 mV | 29.6 mV | slow_cold |

The 12-bit second-order mode gave 410, 2048 and 3687 on transistors at typical
for 10, 50 and 90% of supply (ideal 409.6, 2048, 3686.4; `make order2_12bit`), and
the model's 12-bit SNDR is 71.4 dB at slow_hot. The other rows of the project's own
are in doc/datasheet.rst. Among them, model_residue_agreement compares the model
with the transistors on codes resolved by the integrator output at the load edge
(worst 0.028 LSB against 0.25 LSB), and three rows from layout/centroid.py hold the
drawn OTA's common centroid (pair and mirror centroids 0 um, no metal over the
input pair's gates).

Every figure is from the `signoff run` of `.ci/run` on a clean clone of commit
57632a9 unless it names another run; the CI of commit a05ddaf gave every figure
again. All three configurations ended SIGNOFF PASS, no row is unmet, and each of
the eight planted faults was caught. The CI of a05ddaf took 35.7 minutes and 223.5
CPU-minutes (user plus system) on 8 cores, with two whole-ADC runs rerun after a
stall, which misses the aims of 30 minutes and 220 CPU-minutes. After three
recorded attempts signoff/pending holds that as its one row: with stage 2 parked
in every whole-ADC run the work fills 8 cores for at least 27 minutes before the
fault check, and a CI without a stall would take about 217 CPU-minutes
(doc/timing.rst).
Stage 2 sits in every whole-ADC run, parked in the first-order modes, and makes
each clock about 1.3 times as dear. The drawn cells are simulated on the project's
own extraction with parallel fingers merged (doc/integrator.rst).

## Use

| Pin | Direction | Meaning |
|---|---|---|
| vin | in | Sensor output, 0 to vdda |
| vcm | in | Mid-rail common mode from the bench, vdda/2 |
| ibias | in | 10 uA sunk from vdda |
| clock | in | 2.86 MHz at vddd |
| reset_n | in | Asynchronous assert, synchronous release |
| long_conversion | in | The longer conversion of the loop order (below) |
| second_order | in | 1 for the second-order loop |
| code[11:0] | out | Saturated code, LSB-aligned, held until the next code |
| code_valid | out | One-clock pulse at every new code |
| code_long | out | Length of the conversion that gave code |
| code_order | out | 1 when the second-order loop gave code |

| second_order | long_conversion | Bits | Counted clocks | Rate at 2.86 MHz |
|---|---|---|---|---|
| 0 | 0 | 8 | 256 | 11.0 kS/s |
| 0 | 1 | 10 | 1024 | 2.78 kS/s |
| 1 | 0 | 10 | 128 | 21.7 kS/s |
| 1 | 1 | 12 | 512 | 5.5 kS/s |

A conversion resets the integrators for 4 clocks and then runs for M clocks, so a
code comes every M + 4 clocks. Both pins are taken at the end of each conversion's
reset phase. The first-order modes count the comparator's ones, and the
second-order modes sum the running count, which weighs the k-th decision by
M - 1 - k, and scale the sum to N bits by rounding. The ideal code is vin/vdda
times 2^N, saturated at 2^N - 1. The second-order modes are specified from 10 to
90% of supply, and they give code 16 at 0%. See doc/datasheet.rst for the design
and its figures.

## Build and test

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, Magic, OpenROAD
and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pip, the IHP
SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `make` installs the Python packages of requirements.txt (numpy, scipy,
matplotlib, pytest, klayout) for the interpreter that the benches call. `signoff run` ends in a verdict line, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which lists every figure not yet met and every part not yet built.

```
make          # Python packages, the logic for d_cosim, the layouts, and an 8-bit conversion at typical
make test     # pytest, then signoff run on each configuration in signoff/, the drawn cells beside the main one
```

`make sweep` steps the second-order loop equations over 161 inputs
(doc/second_order_sweep.txt), `make order2_12bit` runs the 12-bit second-order mode
on transistors at typical (doc/order2_12bit_codes.txt), and
`make layout` draws the OTA and the integrator into build/layout and extracts them with
their parallel fingers merged (layout/extract.py), `make slice` times a
20-clock slice of the whole-ADC deck, `make reference CORNER=... VIN=...` compares that
slice with a tight-tolerance run of it, `make logic` runs the logic benches in Icarus,
`make model` runs the model with slow_hot block parameters, `make flow` takes the
logic through OpenROAD, `make plots` remakes every PNG in doc/ from fresh runs, and `make crossings` and `make offset200` run the longer checks outside CI
(doc/crossings.rst, doc/offset.rst). CI runs `.ci/run`, which installs what it uses and then runs
`make test`.
