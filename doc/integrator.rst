OTA and integrator
==================

The integrator is a switched-capacitor integrator around a single-ended
current-mirror OTA (circuits/integrator.sp and circuits/ota.sp). Ci is eight
250 fF cap_cmim units from sum to feedback, with the top plates on sum so that the
bottom-plate parasitic sits on the driven side. The units are the same
12.86 um squares as the two units of Cs in the sampler, so a = Cs/Ci = 1/4 is set by
unit count alone. Transmission gates connect the top plate of Cs to vcm in phase 1
and to sum in phase 2, and a third one shorts Ci during reset. Six more units
(1.5 pF) load the OTA output. They set the crossover in phase 1 and reset, where the
feedback factor is close to 1 and nothing else loads the output.

OTA
---

A PMOS pair (four units of 16/1 um a side, 64 um2) feeds two NMOS wide-swing
cascode mirrors. The drain_p side goes straight to the output sink, and the drain_n
side turns through a PMOS wide-swing cascode mirror to the output source. All
mirrors are 1:1, so the tail current of 32 uA is also the slew current. The 10 uA
into ibias sets every branch, and the OTA draws 84 uA from vdda on top of it
(0.31 mW with the bias at 3.3 V, typical, schematic).

Each cascode bias is a copy of the cascode device stacked on a weak triode device
with its gate on the same node. The triode device holds the mirror drains a little
above saturation, and because the copy sits at the same source voltage as the real
cascodes it follows them in body effect and temperature. The widths of the two
triode devices (0.5/3 um NMOS, 1.6/2 um PMOS) were chosen for gain at the ends of
the output range at slow_hot and slow_cold. A single diode-connected bias device
left the NMOS mirrors 0.12 V into saturation when cold and 0.2 V when hot, which
cost about 3 dB of gain at the low end of the range at slow_hot.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Size (um)
     - Current
     - Reason
   * - Input pair
     - 4 x 16/1 a side, 2 fingers
     - 16 uA a side
     - Offset, moderate inversion for gm
   * - NMOS mirrors
     - 7/2
     - 16 uA
     - Strong inversion keeps their share of the offset low
   * - NMOS cascodes
     - 16/0.5, 2 fingers
     - 16 uA
     - Low Vdsat for swing, short L for a high pole
   * - PMOS mirrors
     - 9/1
     - 16 uA
     -
   * - PMOS cascodes
     - 20/0.5, 2 fingers
     - 16 uA
     -
   * - Tail
     - 4 x 12/2, 2 fingers
     - 32 uA
     - Long L for common-mode rejection

The NMOS mirrors dominate the offset. A 300-sample run at typical with the
mismatch of one group at a time gave sigma of 2.56 mV from the NMOS mirrors,
1.36 mV from the PMOS mirror and 1.2 mV from the pair, for the earlier 8/1 um pair
units and 7/2 um mirrors. Doubling the pair and adding two load units to hold the
crossover brought the whole OTA to sigma 2.35 mV.

Loop gain and phase margin
--------------------------

benches/integrator_loop.sp holds the switches in one state at a time (phase 1,
phase 2, and reset during phase 1) with the sampler, DAC and comparator attached,
and breaks the loop between out and feedback. The OTA output is a high-impedance
node loaded by a comparable impedance, so a voltage injection alone reads the
margin wrong. We use a series voltage injection and a shunt current injection at
the same point, one AC run each, and analysis/phase_margin.py combines them as
T = (Tv Ti - 1)/(Tv + Ti + 2). Here Tv = -v(out)/v(feedback) with the voltage
source driven, and Ti is the current into the OTA side over the current into the
Ci side with the current source driven. The margin is 180 degrees plus the phase of
T at its first unity crossing.

The summing node has no DC path in phases 1 and 2. The bench holds it with a 1 GH
inductor from feedback to sum, which is a short at DC and an open above a few
hertz. A 1 TOhm resistor was tried first and failed, because 0.4 pA of junction
leakage on sum moved out by 0.4 V in phase 2 at 27 C. With the inductor, out sits
0.16 mV from vcm in every state at typical, which is the OTA's systematic offset.

The measurement was checked three ways.

- A gm-C loop built for 60.0 degrees (tests/cases/two_pole_loop.sp, with equal
  driver and load impedance at the break) reads 60.00 degrees through the same
  script in ngspice. A voltage injection alone reads 101.6 degrees on it. The
  pytest cases in tests/test_phase_margin.py run this deck.
- The loop gain at 10 Hz equals the ota_ac gain in reset (76.77 dB both at
  typical), and is 0.6 dB lower in phase 1 and 2.76 dB lower in phase 2. These
  are the feedback factors Ci/(Ci + Cp) and Ci/(Ci + Cs + Cp), with about 0.14 pF
  on sum in phase 1 and 0.25 pF once the top plate of Cs is attached.
- benches/integrator_step.sp steps vcm by 10 mV in reset at fast_cold. The output
  rises in 10.1 ns with 0.03% overshoot. The step response computed by hand from
  the measured reset loop gain (72.75 degrees) gives 9.8 ns and 0.17%, and the two
  waveforms agree within 4% of the step. That comparison was a one-off script and
  is not committed.

Results
-------

Every figure below is from the schematic, with the estimated wire loads in the
cells, through `signoff sim` at the locked corners on the OTA and integrator of
commit 2667f06, before the comparator got its wire loads. The CI run of commit
ed9263c gave the same worst gain, margin and offset to 0.1 dB, 0.1 degree and
0.2 mV. Nothing here has been extracted yet, because the integrator is not drawn.

.. list-table:: OTA, ota_ac and ota_offset
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Gain at vcm +/- vdd/4 (dB)
     - Unity gain, phase-2 load (MHz)
     - Offset, mean +/- 3s of 20 (mV)
   * - typical
     - 76.8
     - 73.6
     - 16.5
     - -5.78, 6.72
   * - slow_hot
     - 76.0
     - 65.3
     - 11.8
     - -5.94, 6.91
   * - fast_cold
     - 77.3
     - 70.6
     - 22.1
     - -5.56, 6.53
   * - slow_cold
     - 76.2
     - 74.4
     - 17.2
     - -5.58, 6.40

A 300-sample run of ota_offset at typical gave mean +/- 3s of -7.02 and 7.08 mV
(sigma 2.35 mV).

.. list-table:: Phase margin and crossover, integrator_loop
   :header-rows: 1

   * - Corner
     - Phase 1
     - Phase 2
     - Reset
   * - typical
     - 76.9 deg, 17.4 MHz
     - 84.8 deg, 11.6 MHz
     - 74.9 deg, 18.0 MHz
   * - slow_hot
     - 78.4 deg, 12.7 MHz
     - 87.4 deg, 8.5 MHz
     - 76.7 deg, 12.9 MHz
   * - fast_cold
     - 75.0 deg, 22.7 MHz
     - 82.4 deg, 15.2 MHz
     - 72.8 deg, 23.8 MHz
   * - slow_cold
     - 77.4 deg, 18.3 MHz
     - 86.3 deg, 12.3 MHz
     - 75.6 deg, 18.8 MHz

Phase 2 reads above 90 degrees in some runs. The on-resistance of the top-plate
switch in series with Cs lifts the feedback factor above a few tens of megahertz,
which adds phase lead.

benches/integrator_settling.sp runs the modulator with its clock generator for 16
clocks after a 4-clock reset and reads, at each end of phase 2, the summing-node
residue and how far out still moves before the next phase 2.

.. list-table:: Settling in the running loop
   :header-rows: 1

   * - Corner, input
     - Residue (mV)
     - Later output movement (mV)
     - Highest sum, below vdda (V)
     - Lowest sum (V)
   * - fast_cold, 10%
     - 0.25
     - 0.33
     - 0.89
     - 1.70
   * - fast_cold, 90%
     - 0.15
     - 0.30
     - 1.70
     - 0.76
   * - slow_hot, 10%
     - 1.33
     - 0.99
     - 0.81
     - 1.42
   * - slow_hot, 90%
     - 0.91
     - 1.17
     - 1.43
     - 0.69

The summing node stays at least 0.69 V inside the rails, so no switch junction
conducts. The residue is a tenth of an 8-bit LSB at 3.0 V, and charge on sum is
kept through phase 1, so the next cycle finishes the settling.

Crossings
---------

The shortest benches (ota_ac, nominal ota_offset, integrator_loop) were run once
by hand at five crossings: ss, -40 C at 3.0 V and at 3.6 V, ff at 125 C and 3.0 V
(all with typical passives), ss at 125 C and 3.0 V with bcs passives, and ff at
-40 C and 3.6 V with wcs passives. The lowest figures were 76.0 dB of DC gain,
65.3 dB at the ends of the range, 74.3 degrees of phase margin and 0.14 mV of
systematic offset, so no crossing needs a row of its own. These runs used a scratch
configuration and are not yet part of a make target.

Where the design departs from the plan
--------------------------------------

- The unity-gain frequency with the phase-2 load is 11.8 MHz at slow_hot, below the
  15 MHz target, because 1.5 pF of output load was needed for the phase-1 and reset
  margin. The settling runs above show that the loop still settles to about 1 mV
  in phase 2.
- Gain is measured at the ends of the integrator's own range, vcm +/- vdd/4
  (0.75 V at 3.0 V), and is at least 65.3 dB there. At vcm - 0.8 V and slow_hot it
  falls to 59.1 dB, so the plan's +/- 0.8 V target is not met at that corner.
- The summing-node hold is an inductor, not 1 TOhm, for the leakage reason given
  above.
- The offset target of 8 mV is met with a 64 um2 pair and 14 um2 NMOS mirror
  units, larger than planned, because the NMOS mirrors carry most of the offset.

Layout
------

layout/ota.tcl draws the OTA in four rows: the bias references at the bottom, the
NMOS mirrors with their cascodes, the input pair in two rows between the tail
units, and the PMOS bias and mirror at the top. The pair is eight units, A B B A
over B A A B, with a dummy unit at each row end. The gap in the middle of each
pair row is 1.2 um wider than the others, and the turn and out columns (Metal3)
run through it, so no unit has metal above Metal1 over its gates. The out bus
(Metal4) runs below the pair to the out pad.

Each mirror pair that sets the offset (mirror_p with sink_mirror, mirror_n with
turn_mirror, turn_mirror with source_mirror) is one diffusion of six fingers,
each half a schematic device: a dummy, A B B A, and a dummy. A dummy has its gate
and outer strip on its rail and shares its inner strip with an A drain, so it is
an off device on source_p, source_n or turn_p_source, and circuits/ota.sp lists
it for LVS. The pair's gate tracks read inp, bias_p, inn from the row outwards,
and the drain tracks trade places between the two rows, so that each input and
each drain sees the same neighbours.

layout/centroid.py reads build/layout/ota.gds, extracts every gate with the nets
on its poly and on both sides from the diffusion up to TopMetal2, names the nets
from the top cell's labels, and prints the figures of three rows of the
project's own (bench ota_centroid). The mirrors' inner nets are labelled on their
Metal2 tracks for it.

.. list-table:: Centroid rows, before and after the matching repairs
   :header-rows: 1

   * - Row
     - Limit
     - Commit a24c156
     - Commit fa31bf3
   * - ota_pair_centroid_um
     - at most 0.1 um
     - 0
     - 0
   * - ota_mirror_centroid_um
     - at most 0.1 um
     - 0 (from the script's finger list, the nets had no labels)
     - 0
   * - ota_pair_gate_metal_um2
     - 0
     - 4.50 um2 (xp_input_n4), 2.48 um2 (xp_input_p2)
     - 0

The extracted couplings around the pair are listed below. Each is the sum of the
capacitors between the two nets in build/extracted/ota.spice, written by
``signoff extract signoff/integrator.toml`` on each commit. In the OTA inp is
vcm and inn is sum.

.. list-table:: Extracted couplings in the OTA (fF)
   :header-rows: 1

   * - Nets
     - Commit a24c156
     - Commit fa31bf3
   * - inp to bias_p
     - 4.21
     - 4.16
   * - inn to bias_p
     - 0.79
     - 4.38
   * - drain_p to tail
     - 9.50
     - 8.35
   * - drain_n to tail
     - 5.72
     - 8.04
   * - drain_p to inp
     - 1.98
     - 2.15
   * - drain_n to inn
     - 2.23
     - 2.17
   * - drain_n to inp
     - 0.61
     - 0.64
   * - drain_p to inn
     - 0.02
     - 0.08
   * - out to inn
     - 0.78
     - 0.23
   * - out to inp
     - 0.13
     - 0.23

The cross terms drain_n to inp and drain_p to inn stay unequal, because the
drain_n column crosses the inp and inn gate tracks of row p3, which run to the
pads on the right, and the drain_p column on the left crosses neither. They sit between a drain and the opposite
gate, so they carry no DC and do not move the offset.

.. list-table:: Wiring capacitance from the same extractions (fF)
   :header-rows: 1

   * - Net or cell
     - Budget
     - Commit a24c156
     - Commit fa31bf3
   * - sum
     - 60
     - 50.0
     - 50.4
   * - out
     - 100
     - 31.9
     - 37.0
   * - ota, all nets
     -
     - 219
     - 223
   * - integrator with the OTA, all nets
     -
     - 323
     - 326

Both cells keep their size (OTA 52.0 x 79.5 um, integrator 138.0 x 79.5 um). out
grew by 5 fF because its column now runs the height of the pair to the source
cascode in the top row.

The rows on the extraction moved little. Each figure below is the worst over the
four corners from ``signoff sim signoff/vasil_count.toml BENCH --corner ...`` on
each commit, and the offset is from a run with ``--samples 200`` at typical. The
offset draws differ between the two runs because the extraction now holds six
more devices, and a 200-sample sigma is itself uncertain by about 5%.

.. list-table:: Rows on the extracted OTA and integrator
   :header-rows: 1

   * - Row
     - Commit a24c156
     - Commit fa31bf3
   * - ota_dc_gain, slow_hot
     - 75.7 dB
     - 75.7 dB
   * - ota_phase_margin, fast_cold, reset
     - 72.0 deg
     - 71.9 deg
   * - ota_offset, 200 samples, mean +/- 3s
     - -6.46 to 6.07 mV (sigma 2.09 mV)
     - -6.53 to 7.02 mV (sigma 2.26 mV)
   * - lu_b_worst_um
     - 6.75 um
     - 6.75 um
   * - wide_spacing_shortfalls
     - 0
     - 0

Extraction with merged fingers
------------------------------

Every bench simulates the drawn cells from build/layout/ota.spice and
build/layout/integrator.spice, which layout/extract.py writes after each layout
build. It runs Magic on the flattened cell with capacitance only and
``cthresh 0``, and keeps every capacitor that Magic writes (222.6 fF in the OTA and
326.0 fF in the integrator, as in signoff's own extraction). It then joins MOS
fingers that share all four nets and have the same model, width and length into one
instance with the kit's m, and drops devices whose four terminals sit on one net.
Drain and source may be swapped from finger to finger, so each net keeps the sum of
its fingers' diffusion areas and perimeters, written per unit beside m. Devices on
different nets are never joined, so the inp and inn units stay apart, and so do
the A and B halves of each mirror. The OTA goes from 68 MOS to 27 and the
integrator from 74 to 33. Each cell's entry in signoff/*.toml points ``extracted``
at the file, so signoff's LVS matches it against the schematic and its
capacitance check reads it.

The kit's hv MOS draws delvto and factuo with a sigma over sqrt(m l w) of the
instance, so a merged device carries the averaged mismatch of its fingers. Only the
3 nm dw and dl draws become one draw in place of several, which is a few tenths of
a millivolt of offset against a sigma of about 2.5 mV. The whole-ADC runs sample
no mismatch at all. tests/test_extract.py simulates four input-pair fingers and two
cascode fingers against the merged devices that the script writes for them, and the
drain current and the gate, drain and source capacitances agree within 1e-5, so
ngspice applies the kit's m and each net keeps its diffusion.

Before the merge was adopted, each bench below ran on the per-finger extraction
(signoff's own, as CI had it) and on the merged one, with ``signoff sim`` at the
bench's own corner, on the working tree that became commit e81827b. The adc8 and
reference runs were made before that commit's count printout reached the
testbenches, which changes no code or residue. The AC and loop figures are equal to
every printed digit.

.. list-table:: Merged against per-finger extraction
   :header-rows: 1

   * - Figure
     - Per-finger
     - Merged
   * - ota_ac DC gain, typical, slow_hot, fast_cold, slow_cold
     - 76.454, 75.741, 76.942, 75.892 dB
     - 76.454, 75.741, 76.942, 75.892 dB
   * - integrator_loop phase margin, worst phase, same corners
     - 73.951, 75.676, 71.873, 74.652 deg
     - 73.951, 75.676, 71.873, 74.652 deg
   * - ota_offset, 20 samples at typical, seed 1: mean, sigma, mean +/- 3s
     - 0.31 mV, 2.64 mV, -7.59 to 8.22 mV
     - -0.17 mV, 2.49 mV, -7.65 to 7.31 mV
   * - ota_offset, 20 samples at typical, seed 2: mean, sigma, mean +/- 3s
     - 0.60 mV, 2.16 mV, -5.88 to 7.09 mV
     - -1.30 mV, 2.12 mV, -7.66 to 5.06 mV
   * - ota_offset, 200 samples at typical: mean, sigma, mean +/- 3s
     - 0.25 mV, 2.26 mV, -6.53 to 7.02 mV
     - -0.13 mV, 2.24 mV, -6.85 to 6.60 mV
   * - adc8 codes at typical and slow_cold, 10, 50 and 90%
     - 26, 128, 230 at both
     - 26, 128, 230 at both
   * - adc8 resolved codes at typical, 10, 50 and 90%
     - 25.6198, 128.0175, 230.4068
     - 25.6198, 128.0172, 230.4068
   * - adc8 resolved codes at slow_cold, 10, 50 and 90%
     - 25.6154, 128.0122, 230.4013
     - 25.6154, 128.0122, 230.4013
   * - adc8 block simulations for the model, CPU s a run
     - 57 to 61
     - 45 to 49

Every code is equal and the resolved codes agree within 0.0003 LSB, against the
0.02 LSB asked for adoption. The merged typical run at 50% stalled at 2.054 us with
the 4 ns step and ran through on its 3 ns rerun, as the per-finger one had on
earlier sources. The offset draws are new numbers for every device, because
ngspice draws in netlist order from one seeded stream and the merged netlist holds
fewer instances, so the samples differ one by one and only their statistics
compare. A sigma from 20 samples is uncertain by about 16% (0.4 mV), and the
merged sigma sits 0.15 and 0.04 mV below the per-finger one on the two seed sets.
The means of 20 samples parted by up to 1.9 mV, so both extractions were also run
with ``--samples 200``, where the sigmas are 2.24 and 2.26 mV and the means part by
0.37 mV, against 0.23 mV of sampling uncertainty in that difference. The offset
bench took 80 CPU s merged and 131 CPU s per-finger for the 200 samples.

``make reference`` was run on both extractions at typical and slow_cold with 10, 50
and 90% of supply. The largest residue differences against the tight reference were
0.036, 0.045 and 0.061 mV merged against 0.036, 0.043 and 0.061 mV per-finger at
typical, and 0.116, 0.072 and 0.094 mV against 0.115, 0.074 and 0.092 mV at
slow_cold, with no decision differing away from the threshold in either. Both
extractions miss the check's 0.1 mV at slow_cold and 10% by the same amount, as the
bench already did before the merge (doc/timing.rst).

Faults
------

tests/faults/integrator_no_output_load.patch leaves out the six load units. The
phase margin falls to about 18 degrees in reset at typical, so the
ota_phase_margin row fails. tests/faults/ota_cascode_bias_width.patch types the
NMOS cascode-bias triode device as 5 um for 0.5 um. Its mirrors drop into triode and
the DC gain falls to about 46 dB at typical, so the ota_dc_gain row fails, and any
model parameter taken from ota_ac moves with it.

tests/faults/ota_pair_column_swap.patch trades the columns of xp_input_p1 and
xp_input_n1, so the upper pair row reads B A B A. DRC and LVS still pass, and
ota_centroid reads 1.83 um between the inp and inn centroids, so the
ota_pair_centroid_um row fails.
