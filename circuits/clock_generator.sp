* clock_generator: level shifters and non-overlapping phases
.subckt clock_generator clock integrator_reset stage2_enable bit decision phase1 phase1_b phase1_late
+ phase1_late_b phase2 phase2_b phase2_late phase2_late_b reset reset_b stage2_reset stage2_reset_b
+ order order_b strobe vdda vddd vss

* clock complement at vddd
* Thin-oxide devices, because an hv PMOS at ss and -40 C has almost no gate drive
* from 1.08 V and its slow, shallow edge stalled the whole-ADC runs.
xclock_inv_p clock_b clock vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ lv, full drive at 1.08 V
xclock_inv_n clock_b clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lv, full drive at 1.08 V

* clock up-shifter
* The pull-downs are sized at ss, -40 C, 3.6 V and 1.08 V, where the PMOS loads are
* strongest against the 1.08 V gate drive, and still carry several times the load current there.
xclock_pull clock_shifted_b clock vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ wins against the load at 1.08 V
xclock_pull_b clock_shifted clock_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ wins against the load at 1.08 V
xclock_load clock_shifted_b clock_shifted vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ narrow and long, weak pull-up
xclock_load_b clock_shifted clock_shifted_b vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ narrow and long, weak pull-up

* clock at vdda
* Each edge is taken from the shifter node that an NMOS pulls down, because the
* weak loads make the rising shifter edges slow.
xclock_high_p clock_high clock_shifted_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xclock_high_n clock_high clock_shifted_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load
xclock_low_p clock_low clock_shifted vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xclock_low_n clock_low clock_shifted vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load

* phase 1 gate
* Each phase gate waits for the late phase of the other side, so a phase rises
* only after every switch of the other phase has opened.
xphase1_gate_pa phase1_stack clock_low vdda vdda sg13_hv_pmos w=1u l=3u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ long L sets the gap, shares phase1_stack
xphase1_gate_pb phase1_gate phase2_late phase1_stack vdda sg13_hv_pmos w=1u l=3u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u $ long L sets the gap, shares phase1_stack
xphase1_gate_na phase1_gate clock_low vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ fast turn-off of phase 1
xphase1_gate_nb phase1_gate phase2_late vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum L

* phase 1 drivers
xphase1_b_p phase1_b phase1_gate vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ top-plate switch gates and wire
xphase1_b_n phase1_b phase1_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ top-plate switch gates and wire
xphase1_p phase1 phase1_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ top-plate switch gates and wire
xphase1_n phase1 phase1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ top-plate switch gates and wire

* phase 1 late
xphase1_delay_p phase1_delayed phase1_b vdda vdda sg13_hv_pmos w=1u l=5u ng=1 $ long L sets the late delay, wide to match the fall
xphase1_delay_n phase1_delayed phase1_b vss vss sg13_hv_nmos w=0.3u l=5u ng=1 $ long L sets the late delay
xphase1_late_b_p phase1_late_b phase1_delayed vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ sampler gate
xphase1_late_b_n phase1_late_b phase1_delayed vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ sampler gate
xphase1_late_p phase1_late phase1_late_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ sampler gate
xphase1_late_n phase1_late phase1_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ sampler gate

* phase 2 gate
xphase2_gate_pa phase2_stack clock_high vdda vdda sg13_hv_pmos w=1u l=3u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ long L sets the gap, shares phase2_stack
xphase2_gate_pb phase2_gate phase1_late phase2_stack vdda sg13_hv_pmos w=1u l=3u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u $ long L sets the gap, shares phase2_stack
xphase2_gate_na phase2_gate clock_high vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ fast turn-off of phase 2
xphase2_gate_nb phase2_gate phase1_late vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ minimum L

* phase 2 drivers
xphase2_b_p phase2_b phase2_gate vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ top-to-sum switch gates and wire
xphase2_b_n phase2_b phase2_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ top-to-sum switch gates and wire
xphase2_p phase2 phase2_b vdda vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ top-to-sum switch gates and wire
xphase2_n phase2 phase2_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ top-to-sum switch gates and wire

* phase 2 late
xphase2_delay_p phase2_delayed phase2_b vdda vdda sg13_hv_pmos w=1u l=5u ng=1 $ long L sets the late delay, wide to match the fall
xphase2_delay_n phase2_delayed phase2_b vss vss sg13_hv_nmos w=0.3u l=5u ng=1 $ long L sets the late delay
xphase2_late_b_p phase2_late_b phase2_delayed vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ light load
xphase2_late_b_n phase2_late_b phase2_delayed vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ light load
xphase2_late_p phase2_late phase2_late_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ dac gating
xphase2_late_n phase2_late phase2_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ dac gating

* strobe
* The first stage is slow on purpose, so the strobe rises well after the dac
* gating has turned off and still ahead of phase1_late.
xstrobe_delay_p strobe_delayed phase2_late vdda vdda sg13_hv_pmos w=1u l=4u ng=1 $ long L delays the strobe
xstrobe_delay_n strobe_delayed phase2_late vss vss sg13_hv_nmos w=0.3u l=4u ng=1 $ long L delays the strobe
xstrobe_b_p strobe_b strobe_delayed vdda vdda sg13_hv_pmos w=0.5u l=0.4u ng=1 $ restores a sharp edge
xstrobe_b_n strobe_b strobe_delayed vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ restores a sharp edge
xstrobe_p strobe strobe_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ comparator clock
xstrobe_n strobe strobe_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ comparator clock

* reset complement at vddd
xreset_inv_p integrator_reset_b integrator_reset vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ lv, as the clock inverter
xreset_inv_n integrator_reset_b integrator_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lv, as the clock inverter

* reset up-shifter
xreset_pull reset_shifted_b integrator_reset vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ same ratio as the clock shifter
xreset_pull_b reset_shifted integrator_reset_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ same ratio as the clock shifter
xreset_load reset_shifted_b reset_shifted vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ narrow and long, weak pull-up
xreset_load_b reset_shifted reset_shifted_b vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ narrow and long, weak pull-up

* reset drivers
xreset_p reset reset_shifted_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ reset gate
xreset_n reset reset_shifted_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset gate
xreset_b_p reset_b reset vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ reset gate
xreset_b_n reset_b reset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset gate

* mode complement at vddd
xmode_inv_p stage2_enable_b stage2_enable vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ lv, as the clock inverter
xmode_inv_n stage2_enable_b stage2_enable vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ lv, as the clock inverter

* mode up-shifter
* The mode only changes between conversions and drives static switches, so order
* and order_b come straight from the shifter without drivers.
xmode_pull order_b stage2_enable vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ same ratio as the clock shifter
xmode_pull_b order stage2_enable_b vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ same ratio as the clock shifter
xmode_load order_b order vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ narrow and long, weak pull-up
xmode_load_b order order_b vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 $ narrow and long, weak pull-up

* stage 2 reset, reset or the first-order modes
xstage2_reset_pa stage2_reset reset_b vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND of reset_b and order
xstage2_reset_pb stage2_reset order vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ NAND of reset_b and order
xstage2_reset_na stage2_reset reset_b stage2_reset_stack vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the width
xstage2_reset_nb stage2_reset_stack order vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, twice the width
xstage2_reset_b_p stage2_reset_b stage2_reset vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ reset gate
xstage2_reset_b_n stage2_reset_b stage2_reset vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ reset gate

* bit down-shifter
* The output inverter runs from vddd with a vdda input, which the thick-oxide
* devices tolerate, and its PMOS is held off hard while bit_b is high. bit_b is
* driven by a long inverter, because a sharp 3.3 V edge through the output
* devices' gate-drain capacitance pushed decision 0.34 V below ground and 0.25 V
* above vddd. A load capacitor takes the rest of the kick, which lands while bit_b
* crosses the gap where neither output device is on.
xbit_b_p bit_b bit vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 $ long L, slow edge into the vddd inverter
xbit_b_n bit_b bit vss vss sg13_hv_nmos w=0.5u l=10u ng=1 $ long L, slow edge into the vddd inverter
xdecision_p decision bit_b vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 $ wide, sees only vddd of gate drive
xdecision_n decision bit_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ full vdda gate drive
xc_decision decision vss cap_cmim w=4u l=4u $ about 25 fF, holds decision while neither device conducts

* phase nets
cwire_phase1 phase1 vss 30f $ estimated wire load
cwire_phase1_b phase1_b vss 30f $ estimated wire load
cwire_phase1_late phase1_late vss 30f $ estimated wire load
cwire_phase1_late_b phase1_late_b vss 30f $ estimated wire load
cwire_phase2 phase2 vss 30f $ estimated wire load
cwire_phase2_b phase2_b vss 30f $ estimated wire load
cwire_phase2_late phase2_late vss 30f $ estimated wire load
cwire_phase2_late_b phase2_late_b vss 20f $ estimated wire load
cwire_strobe strobe vss 30f $ estimated wire load
cwire_reset reset vss 20f $ estimated wire load
cwire_reset_b reset_b vss 20f $ estimated wire load
cwire_stage2_reset stage2_reset vss 20f $ estimated wire load
cwire_stage2_reset_b stage2_reset_b vss 20f $ estimated wire load
cwire_order order vss 20f $ estimated wire load
cwire_order_b order_b vss 20f $ estimated wire load
.ends clock_generator
