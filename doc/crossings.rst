Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges that
no locked corner covers, judged against the same rows as at the locked corners.
Made by ``make crossings`` (analysis/crossings.py) on commit cfa3a76, 2026-12-25.
Each line says whether the bench ran on the schematic or on the extraction.

cross_ss_cold_high
------------------

ss, -40 C, vdda 3.6 V, vddd 1.08 V, wcs passives

``ota_ac``
   - ota_dc_gain, met on the schematic: 76.26067 dB (at least 60) at cross_ss_cold_high

``integrator_loop``
   - ota_phase_margin, met on the schematic: 74.722 deg (at least 60) at cross_ss_cold_high; 3 values from 74.722 to 84.863

``comparator``
   - comparator_delay, met on the schematic: 1.023306 ns (at most 20) at cross_ss_cold_high
   - comparator_decisions, met on the schematic: 0 (at most 0) at cross_ss_cold_high

``sampler_dac``
   - sampler_settling, met on the schematic: 0.0004 mV (at least -0.1, at most 0.1) at cross_ss_cold_high
   - dac_settling, met on the schematic: -0.002 mV (at least -0.1, at most 0.1) at cross_ss_cold_high

``clock_generator``
   - clock_upshift_delay, met on the schematic: 1.018 ns (at most 10) at cross_ss_cold_high
   - clock_upshift_delay_crossing, met on the schematic: 1.018 ns (at most 10) at cross_ss_cold_high vdd=3.6
   - clock_nonoverlap, met on the schematic: 1.891 ns (at least 1, at most 8) at cross_ss_cold_high
   - clock_late_delay_min, met on the schematic: 1.624 ns (at least 1) at cross_ss_cold_high
   - clock_late_delay_max, met on the schematic: 1.742 ns (at most 4) at cross_ss_cold_high
   - clock_phase2_width, met on the schematic: 171.246 ns (at least 155) at cross_ss_cold_high
   - strobe_after_dac_off, met on the schematic: 1.17 ns (at least 0) at cross_ss_cold_high
   - strobe_before_sample, met on the schematic: 2.425 ns (at least 0) at cross_ss_cold_high

cross_ff_hot_low
----------------

ff, 125 C, vdda 3.0 V, vddd 1.08 V, bcs passives

``ota_ac``
   - ota_dc_gain, met on the schematic: 76.24573 dB (at least 60) at cross_ff_hot_low

``integrator_loop``
   - ota_phase_margin, met on the schematic: 72.843 deg (at least 60) at cross_ff_hot_low; 3 values from 72.843 to 83.507

``comparator``
   - comparator_delay, met on the schematic: 1.346039 ns (at most 20) at cross_ff_hot_low
   - comparator_decisions, met on the schematic: 0 (at most 0) at cross_ff_hot_low

``sampler_dac``
   - sampler_settling, met on the schematic: 0.0037 mV (at least -0.1, at most 0.1) at cross_ff_hot_low
   - dac_settling, met on the schematic: 0.003052292 mV (at least -0.1, at most 0.1) at cross_ff_hot_low

``clock_generator``
   - clock_upshift_delay, met on the schematic: 1.026 ns (at most 10) at cross_ff_hot_low
   - clock_upshift_delay_crossing, met on the schematic: 0.917 ns (at most 10) at cross_ff_hot_low vdd=3.6
   - clock_nonoverlap, met on the schematic: 3.023 ns (at least 1, at most 8) at cross_ff_hot_low
   - clock_late_delay_min, met on the schematic: 2.504 ns (at least 1) at cross_ff_hot_low
   - clock_late_delay_max, met on the schematic: 2.68 ns (at most 4) at cross_ff_hot_low
   - clock_phase2_width, met on the schematic: 169.187 ns (at least 155) at cross_ff_hot_low
   - strobe_after_dac_off, met on the schematic: 1.716 ns (at least 0) at cross_ff_hot_low
   - strobe_before_sample, met on the schematic: 3.982 ns (at least 0) at cross_ff_hot_low

cross_ff_hot_low_logic_high
---------------------------

ff, 125 C, vdda 3.0 V, vddd 1.32 V, bcs passives

``ota_ac``
   - ota_dc_gain, met on the schematic: 76.24573 dB (at least 60) at cross_ff_hot_low_logic_high

``integrator_loop``
   - ota_phase_margin, met on the schematic: 72.843 deg (at least 60) at cross_ff_hot_low_logic_high; 3 values from 72.843 to 83.507

``comparator``
   - comparator_delay, met on the schematic: 1.346039 ns (at most 20) at cross_ff_hot_low_logic_high
   - comparator_decisions, met on the schematic: 0 (at most 0) at cross_ff_hot_low_logic_high

``sampler_dac``
   - sampler_settling, met on the schematic: 0.0037 mV (at least -0.1, at most 0.1) at cross_ff_hot_low_logic_high
   - dac_settling, met on the schematic: 0.003052292 mV (at least -0.1, at most 0.1) at cross_ff_hot_low_logic_high

``clock_generator``
   - clock_upshift_delay, met on the schematic: 0.951 ns (at most 10) at cross_ff_hot_low_logic_high
   - clock_upshift_delay_crossing, met on the schematic: 0.832 ns (at most 10) at cross_ff_hot_low_logic_high vdd=3.6
   - clock_nonoverlap, met on the schematic: 3.023 ns (at least 1, at most 8) at cross_ff_hot_low_logic_high
   - clock_late_delay_min, met on the schematic: 2.503 ns (at least 1) at cross_ff_hot_low_logic_high
   - clock_late_delay_max, met on the schematic: 2.68 ns (at most 4) at cross_ff_hot_low_logic_high
   - clock_phase2_width, met on the schematic: 169.188 ns (at least 155) at cross_ff_hot_low_logic_high
   - strobe_after_dac_off, met on the schematic: 1.716 ns (at least 0) at cross_ff_hot_low_logic_high
   - strobe_before_sample, met on the schematic: 3.981 ns (at least 0) at cross_ff_hot_low_logic_high

cross_ss_best_passives
----------------------

ss, -40 C, vdda 3.0 V, vddd 1.08 V, bcs passives

``ota_ac``
   - ota_dc_gain, met on the schematic: 75.89202 dB (at least 60) at cross_ss_best_passives

``integrator_loop``
   - ota_phase_margin, met on the schematic: 71.943 deg (at least 60) at cross_ss_best_passives; 3 values from 71.943 to 83.79

``comparator``
   - comparator_delay, met on the schematic: 1.199572 ns (at most 20) at cross_ss_best_passives
   - comparator_decisions, met on the schematic: 0 (at most 0) at cross_ss_best_passives

``sampler_dac``
   - sampler_settling, met on the schematic: 0.0001 mV (at least -0.1, at most 0.1) at cross_ss_best_passives
   - dac_settling, met on the schematic: -0.002 mV (at least -0.1, at most 0.1) at cross_ss_best_passives

``clock_generator``
   - clock_upshift_delay, met on the schematic: 1.092 ns (at most 10) at cross_ss_best_passives
   - clock_upshift_delay_crossing, met on the schematic: 1.018 ns (at most 10) at cross_ss_best_passives vdd=3.6
   - clock_nonoverlap, met on the schematic: 2.264 ns (at least 1, at most 8) at cross_ss_best_passives
   - clock_late_delay_min, met on the schematic: 1.938 ns (at least 1) at cross_ss_best_passives
   - clock_late_delay_max, met on the schematic: 2.033 ns (at most 4) at cross_ss_best_passives
   - clock_phase2_width, met on the schematic: 170.551 ns (at least 155) at cross_ss_best_passives
   - strobe_after_dac_off, met on the schematic: 1.377 ns (at least 0) at cross_ss_best_passives
   - strobe_before_sample, met on the schematic: 2.903 ns (at least 0) at cross_ss_best_passives

cross_ff_worst_passives
-----------------------

ff, -40 C, vdda 3.6 V, vddd 1.32 V, wcs passives

``ota_ac``
   - ota_dc_gain, met on the schematic: 76.94205 dB (at least 60) at cross_ff_worst_passives

``integrator_loop``
   - ota_phase_margin, met on the schematic: 74.585 deg (at least 60) at cross_ff_worst_passives; 3 values from 74.585 to 83.542

``comparator``
   - comparator_delay, met on the schematic: 0.7885097 ns (at most 20) at cross_ff_worst_passives
   - comparator_decisions, met on the schematic: 0 (at most 0) at cross_ff_worst_passives

``sampler_dac``
   - sampler_settling, met on the schematic: 0.0016 mV (at least -0.1, at most 0.1) at cross_ff_worst_passives
   - dac_settling, met on the schematic: -0.001 mV (at least -0.1, at most 0.1) at cross_ff_worst_passives

``clock_generator``
   - clock_upshift_delay, met on the schematic: 0.612 ns (at most 10) at cross_ff_worst_passives
   - clock_upshift_delay_crossing, met on the schematic: 0.612 ns (at most 10) at cross_ff_worst_passives vdd=3.6
   - clock_nonoverlap, met on the schematic: 1.641 ns (at least 1, at most 8) at cross_ff_worst_passives
   - clock_late_delay_min, met on the schematic: 1.358 ns (at least 1) at cross_ff_worst_passives
   - clock_late_delay_max, met on the schematic: 1.472 ns (at most 4) at cross_ff_worst_passives
   - clock_phase2_width, met on the schematic: 171.772 ns (at least 155) at cross_ff_worst_passives
   - strobe_after_dac_off, met on the schematic: 0.968 ns (at least 0) at cross_ff_worst_passives
   - strobe_before_sample, met on the schematic: 2.151 ns (at least 0) at cross_ff_worst_passives
