# Vasil-count

Vasil-count is a 3.3 V first-order incremental delta-sigma ADC IP on IHP SG13G2. It
digitises one single-ended channel of an AMR angle sensor (sine or cosine) for a
steering-angle or robot-joint control chip. From a 2.86 MHz clock it gives 8 bits at
11.0 kS/s or 10 bits at 2.78 kS/s, selected by a pin. The 1-bit DAC switches the
sampling capacitor between the supply rails, so the code is the input's fraction of
the supply and the conversion is ratiometric to the bridge supply.

```
                 +------------------------- modulator, vdda 3.0 to 3.6 V ------------------------+
 sensor --2k--> vin --> sampler --bottom-- Cs --top--> integrator (switches, Ci, reset, OTA) --out--+
                |          ^                                ^                                    |  |
                |         dac <------ bit ------------------|-------- comparator <- strobe -------+  |
                |          ^                                | phases, reset        |                 |
                |          +------------- clock_generator (non-overlap, level shifters)              |
                +----------------------------^---------------^-----------|---------------------------+
                                           clock    integrator_reset  decision
                                             |               |           v
                                  adc_logic at 1.2 V: conversion_control, decimator --> code[9:0], code_valid
```

## Results

Worst figure of each row of the specification over the corners that it runs at
(typical, slow_hot, fast_cold and slow_cold at their supplies and temperatures).
The OTA and the integrator are drawn, and every row that holds them runs on their
extraction (capacitance only). The sampler, DAC, comparator and clock generator run
on their schematics with estimated wire loads. signoff's table says "met on the
schematic" for these mixed netlists. doc/datasheet.rst has every row, the
project's own rows too, and names the run behind each figure.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| adc10_code_error_typical | at most 4 LSB | 0.6 LSB | typical, 10% (codes 103, 512, 921) | extraction |
| adc8_code_error | at most 2 LSB | 0.4 LSB | every corner, 10% and 90% (codes 26, 128, 230) | extraction |
| modulator_power | at most 0.7 mW | 0.350 mW | typical, 50% | extraction |
| ota_dc_gain | at least 60 dB | 75.7 dB | slow_hot | extraction |
| ota_phase_margin | at least 60 deg | 71.9 deg | fast_cold, reset | extraction |
| ota_offset | within 13 mV (mean +/- 3s of 20) | -7.6 to 7.3 mV | typical | extraction |
| model_agreement | at most 1 LSB | 0 LSB | typical, 10, 50 and 90% | model against extraction |
| model_inl | at most 1 LSB | 0.056 LSB | slow_hot | model |
| model_sndr (stretch) | at least 54 dB | 58.8 dB | slow_hot, -3 dBFS 200 Hz | model |
| model_dnl (stretch) | at most 0.5 LSB | 0.025 LSB | slow_hot, transitions to 1/256 LSB | model |
| logic_bench | 0 failures | 0 | Icarus, around the model | RTL |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL |
| logic_routing | 0 | 0 | after detailed routing | OpenROAD |
| logic_setup_slack | at least 0 ns | 9.23 ns | slow, 5% derate | OpenROAD |
| logic_hold_slack | at least 0 ns | 0.109 ns | fast, 5% derate | OpenROAD |
| logic_power (stretch) | reported | 10.1 uW | typical, 1.2 V | OpenROAD |

The project's own rows are in doc/datasheet.rst. Among them, model_residue_agreement
compares the model with the transistors on codes resolved by the integrator output
at the load edge (worst 0.015 LSB against 0.25 LSB), and three rows from
layout/centroid.py hold the drawn OTA's common centroid (pair and mirror centroids
0 um, no metal over the input pair's gates).

Every figure is from the `signoff run` of `.ci/run` on a clean clone of commit
ffcf71c, which took 25.3 minutes and 142.0 CPU-minutes (user plus system) on 8
cores. All three configurations ended SIGNOFF PASS, signoff/pending is empty, each
of the seven planted faults was caught, and one whole-ADC run (adc8 at fast_cold
and 90%) was rerun after a stall. The drawn
cells are simulated on the project's own extraction with parallel fingers merged,
adopted after a side-by-side run against the per-finger one (doc/integrator.rst).

## Use

| Pin | Direction | Meaning |
|---|---|---|
| vin | in | Sensor output, 0 to vdda |
| vcm | in | Mid-rail common mode from the bench, vdda/2 |
| ibias | in | 10 uA sunk from vdda |
| clock | in | 2.86 MHz at vddd |
| reset_n | in | Asynchronous assert, synchronous release |
| long_conversion | in | 0 for 8 bits (256 clocks), 1 for 10 bits (1024 clocks) |
| code[9:0] | out | Saturated count, held until the next code |
| code_valid | out | One-clock pulse at every new code |
| code_long | out | Length of the conversion that gave code |

A conversion resets the integrator for 4 clocks and then counts the comparator's ones
over 256 or 1024 clocks, so a code comes every 260 or 1028 clocks. The ideal code is
vin/vdda times 2^N, and the count saturates at 2^N - 1. See doc/datasheet.rst for the
design and its figures.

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

`make layout` draws the OTA and the integrator into build/layout and extracts them with
their parallel fingers merged (layout/extract.py), `make slice` times a
20-clock slice of the whole-ADC deck, `make reference CORNER=... VIN=...` compares that
slice with a tight-tolerance run of it, `make logic` runs the logic benches in Icarus,
`make model` runs the model with slow_hot block parameters, `make flow` takes the
logic through OpenROAD, `make plots` remakes every PNG in doc/ from fresh runs, and `make crossings` and `make offset200` run the longer checks outside CI
(doc/crossings.rst, doc/offset.rst). CI runs `.ci/run`, which installs what it uses and then runs
`make test`.
