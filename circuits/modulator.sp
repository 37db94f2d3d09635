* Vasil-count modulator, wiring of the blocks of both stages
.subckt modulator vin vcm ibias clock integrator_reset stage2_enable decision vdda vddd vss
xclock clock integrator_reset stage2_enable bit decision phase1 phase1_b phase1_late phase1_late_b
+ phase2 phase2_b phase2_late phase2_late_b reset reset_b stage2_reset stage2_reset_b order order_b strobe
+ vdda vddd vss clock_generator

* stage 1, Cs shared by the sampler and the DAC
xsampler vin bottom top phase1_late phase1_late_b vdda vss sampler
xdac bottom bit bit_b phase2_late vdda vss dac
xintegrator top sum out out vcm ibias phase1 phase1_b phase2 phase2_b reset reset_b
+ vdda vss integrator

* stage 2, parked with its mirror off in the first-order modes
xtransfer out bottom2 top2 vcm phase1_late phase1_late_b phase2_late phase2_late_b vdda vss transfer_sampler
xbias ibias ibias2 out2 vcm order order_b vdda vss bias_mirror
xintegrator2 top2 sum2 out2 out2 vcm ibias2 phase1 phase1_b phase2 phase2_b stage2_reset stage2_reset_b
+ vdda vss integrator

* decision on x2 + x1/2, or on x1 alone with out2 parked
xadder out out2 adder_sum vcm phase1_late phase1_late_b phase2 phase2_b vdda vss adder
xcomparator adder_sum vcm strobe bit bit_b vdda vss comparator
.ends modulator
