# qmod datasheet

Second-order, 2-bit, mixer-embedded complex delta-sigma modulator for a Bluetooth low-IF receiver, IHP SG13G2.

## What it is

qmod is IF-to-code IP. It samples a real differential IF centred on fs/4 = 16.566 MHz with a 66.262 MHz clock
(fs; one cycle T = 15.0916 ns), mixes it down by fs/4 inside the loop (the quarter-rate steering of its first-stage
capacitors, cos {1, 0, -1, 0} and sin {0, 1, 0, -1}), and returns an I and a Q code of 2 bits once a cycle. The
codes z = I + jQ carry the complex band from -500 to +500 kHz (|f| <= 0.007546 fs, an oversampling ratio of 66.26 a
channel): a real IF tone at fs/4 + f of amplitude A appears at +f with amplitude A/2. The loop is the published
behavioural one (*A High-Performance Receiver Using a Subsampling Mixer and a Delta-Sigma ADC*, master's thesis,
Hosei University, 2012, sections 6.4 and 7.3) carried to switched capacitors at 1.2 V; the changes from it are
listed below with their reasons. Every analog block is on the kit's 1.2 V transistors (sg13_lv_nmos, sg13_lv_pmos),
cap_cmim and rppd; the sequencer is the kit's standard cells (sg13g2_stdcell). The clock phases, the references, the
bias current and the IF come from outside.

## Block diagram

```
 INP/INN --500 ohm--> s1net: array A (IF sampling, bootstrapped switches) --+-- steering (down-mix) --> ota1 I + CF1I --> w1I
                             array B (DAC charge only) ---------------------+                       --> ota1 Q + CF1Q --> w1Q
                             reference switches (up-mix) <-- swdrv <-- qseq (LO state, code select) <-- tI, tQ
 w1I --> s2net I (c1, DAC, CF2) --> ota2 --> w2I --> 3 comparators (SC front end, double-tail latch, SR latch) + rppd ladder --> tI[2:0]
 w1Q --> s2net Q                --> ota2 --> w2Q --> 3 comparators + ladder ------------------------------------------> tQ[2:0]
 qseq --> DI[1:0], DQ[1:0] (the comparators' held decisions, as binary codes)
 P1 P1D P2 P2D PL RSTN --> clkbuf --> phase rails      IBIAS --> bias --> OTA biases, vgcm, vgb
 VREFP VREFN VCM --> decap, arrays, ladders, CMFB
```

The cells are described in README.md (table of cells) and in the header of each file in spice/ and rtl/.

## Pins and levels

The top level is the subcircuit `qmod` (spice/qmod.spice): `VDD VSS INP INN VREFP VREFN VCM IBIAS P1 P1D P2 P2D
PL RSTN DI1 DI0 DQ1 DQ0`. vref is the differential DAC reference VREFP - VREFN. The source impedances and loads named
"Benches" are the benches' conditions (architecture, section 6; benches/mod_fixture.inc).

| Pin | Direction | Level | Drives or loads it |
|---|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32 V) | every block; decoupled on chip by an NMOS gate capacitor of about 20 pF (spice/decap.spice). Benches: through 1 ohm. |
| VSS | ground | 0 V | every block; the substrate terminal of the rppd resistors |
| INP, INN | analog in | VCM +- A/2 a side, A the differential peak: 0 dBFS (baseband amplitude vref) is A = 2 vref = 0.8 V, -6 dBFS is 0.2 V a side; the conversion's rows are judged at -6 dBFS (input range, under the operating conditions) | array A of s1net, 3 x 300 fF a side, through bootstrapped NMOS switches: tracked in phase 1, held at P1D's fall (right plates open first, at P1's fall: bottom-plate sampling); in phase 2 only the open switches. Driven from a 500 ohm source a side, for which the tracking time constant is sized (at most 0.9 ns; 0.698 / 0.883 / 0.616 ns at tt / slow / fast on s1net's extraction, signoff/s1net.toml in CI's run on a fresh clone of commit adcbbc6). |
| VREFP | analog in, reference | VCM + vref/2 (vref = 0.4 V) | PMOS reference switches of arrays A and B and of both stage-2 DACs (switched charge, up to about 3 x 300 fF x 0.4 V a phase in stage 1); both rppd threshold ladders (about 24 kohm each to VREFN) and both stage-2 midpoint dividers (20 kohm each to VREFN); a 12.2 pF cap_cmim (11 pF at bcs). Benches: through 10 ohm. |
| VREFN | analog in, reference | VCM - vref/2 | NMOS reference switches of arrays A and B and of both stage-2 DACs; array B's reset in phase 1; the ladders and dividers above; a 12.2 pF cap_cmim. Benches: through 10 ohm. |
| VCM | analog in | VDD/2 (0.6 V at 1.2 V) | the common-mode target of the four OTAs' switched-capacitor CMFB and of their reset; a 12.2 pF cap_cmim. Benches: through 10 ohm. |
| IBIAS | current in | 10 uA pushed into the pin; the pin sits at the gate-source voltage of an NMOS diode in weak inversion (XMN1 of spice/bias.spice), which moves with process and temperature: drive it from a current source, not from a resistor to VDD | the bias cell (spice/bias.spice), which mirrors it to every OTA bias and cascode and makes vgcm (about 0.3 V, the virtual grounds' level) and vgb; no start-up circuit (not self-biased). Benches: 10 uA with 10 Mohm across the source (design review R11). |
| P1 | clock in | 0 / VDD | phase 1: array A tracks, array B and the stage-2 DAC reset, stage 2 samples w1, the comparator front ends take w2; qseq's clock (its LO counter advances on P1's rise). Loads: clkbuf's first inverters (about 20 um of gate width at L = 0.13 um). |
| P1D | clock in | 0 / VDD | delayed phase 1: the IF and stage-2 sampling switches (left plates) open at its fall. Loads: as P1. |
| P2 | clock in | 0 / VDD | phase 2: steering of arrays A and B into the stage-1 integrators, stage-2 transfer, the comparator front ends sample their taps. Loads: about 14 um of gate width. |
| P2D | clock in | 0 / VDD | delayed phase 2: gates the reference selects (the left plates open after the right plates). Loads: about 8 um of gate width. |
| PL | clock in | 0 / VDD | the comparators decide at its rise and are reset while it is low. Loads: about 8 um of gate width. |
| RSTN | logic in | 0 / VDD, active low | low: the integrators' virtual grounds to vgcm and outputs shorted, the OTAs' outputs to VCM and their CMFB nodes to their bias, qseq's LO counter to state 0 (asynchronous). Loads: clkbuf's first inverters (about 8 um) and qseq's two flip-flops' reset inputs. |
| DI1, DI0 | logic out | 0 / VDD | the I code (below), from qseq's standard cells (in the present mapping a sg13g2_nor2_1 for DI1 and a sg13g2_o21ai_1 for DI0). Benches: 20 fF each. |
| DQ1, DQ0 | logic out | 0 / VDD | the Q code, as DI. Benches: 20 fF each. |

**Output codes.** Offset binary, each code the level that the DAC fed back in that cycle (the number of ones in
the comparators' thermometer word, so a comparator out of order gives the DAC's level as well, design review G11):

| DI1 DI0 (DQ1 DQ0) | 11 | 10 | 01 | 00 |
|---|---|---|---|---|
| level (input volts, differential) | +vref | +vref/3 | -vref/3 | -vref |

The codes of cycle n are the decisions taken at PL's rise in cycle n on the stage-2 outputs w2[n] (final since P2's
fall in cycle n - 1). They change in phase 1 after PL's rise, once the comparators have regenerated (longest for an
input nearest a threshold, and at the slow corner) and the SR latches and qseq's gates have followed, and are still
from then until the next PL's rise. No bench measures that delay at the code pins, so it has no figure here: sample
the codes at P1's rise (spice/qmod.spice; the whole-modulator bench reads them 10 ns into each cycle).

**Clock phases** (architecture, section 4; benches/mod_fixture.inc: 0 to VDD, 100 ps edges, through 50 ohm). Times
are the 50% points from the start of a cycle of T = 15.0916 ns:

| Time (ns) | Edge | What happens |
|---|---|---|
| 0 | P1, P1D rise | phase 1: array A tracks the IF; array B's plates go to VREFN and vgb (a code-free reset); stage 2 samples w1; the stage-2 DAC resets to the references' midpoint; qseq's LO state advances |
| 3.0 | PL rises | the six comparators decide on w2; the DAC codes reach the reference switches within phase 1, before P2 rises |
| 7.0 | P1, PL fall | array A's right plates open (bottom-plate sampling); the comparators reset (their SR latches hold the decision) |
| 7.2 | P1D falls | the IF switches open: the IF sample is held |
| 7.5 | P2, P2D rise | phase 2: arrays A and B steered into the I and Q integrators on their references; stage 2 integrates c1 w1 and its DAC; the comparator front ends sample their ladder taps |
| 14.5 | P2 falls | the steering switches open; w2 is final for the next decision |
| 14.7 | P2D falls | the reference switches open |
| 15.0916 | P1 rises | the next cycle |

RSTN: the benches hold it low for the first 4 cycles and release it 2 ns into phase 1 of cycle 4, away from P1's
rise; 8 cycles in all are run before a record starts.

**Operating conditions.** VDD 1.08 to 1.32 V, -40 to 85 C, VCM = VDD/2, vref = 0.4 V at every corner (as a
bandgap-derived reference would hold it). The corners of the locked limits file (signoff/qmod.limits.toml), at which
every row is judged:

| Corner | Process | VDD (V) | Temperature (C) | Resistors, capacitors, HBT | VCM (V) | vref (V) |
|---|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | 0.6 | 0.4 |
| slow | ss | 1.08 | -40 | wcs | 0.54 | 0.4 |
| fast | ff | 1.32 | 85 | bcs | 0.66 | 0.4 |

**Input range.** The conversion's rows are judged with a tone at -6 dBFS (A = 0.4 V differential peak). Towards 0
dBFS the conversion degrades (the integrators swing further than at -6 dBFS). An input above full scale can drive
both integrators to their rails and leave the loop in a large limit cycle that goes on after the input has returned
within range: the loop has no integrator clamp and no overload detection, and only a reset (RSTN low, which shorts
both integrators as at start-up) ends it. No bench of the project measures the largest stable input or the recovery
from an overload, so neither has a figure here. Keep the input at or below -6 dBFS, and reset the modulator after
an overload. The IF switches' stress is judged at 0 dBFS (boot_stress) and not above.

The crossed corners (ss -40 C 1.08 V bcs, ff 85 C 1.08 V wcs, ss 85 C 1.08 V, ff -40 C 1.32 V; sweeps/crossed.toml,
`make crossed`, outside the sign-off) are reported in docs/crossed-corners.md.

## Figures

<!-- rows: generated by tools/datasheet.py from one sign-off run; do not edit by hand -->
Figures of CI on a fresh clone of c9d85c5 (.ci/run with an empty HOME, alone on this machine's eight cores, started 2026-12-22 20:14, 43 minutes; its qmod.toml sign-off failed on the offset and s1_offset rows, which f442f13 puts on the open list; the later commits change documents, row texts, the open list and this generator only). "model": the real-number model with parameters from the block benches at the corner; "schematic": transistors from the hand-written netlists; "extracted": with the drawn cells' extractions. A dash: the row is not judged at that corner.

| Row | Limit | Unit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| `function_tt`: -6 dBFS tone at 0.257169 fs appears at +0.007169 fs (windowed 256-cycle record, transistors) | >= 30 | dB | 78.2 | - | - | extracted s1net and OTA1, other blocks schematic | met |
| `function`: -6 dBFS tone at 0.257169 fs appears at +0.007169 fs with the correct I/Q sign, transistors, every corner | >= 30 | dB | 78.2 | 71.12 | 74.82 | extracted s1net and OTA1, other blocks schematic | met |
| `power`: whole-modulator power | <= 10 | mW | 5.333 | - | - | extracted s1net and OTA1, other blocks schematic | met |
| `sndr`: SNDR in band (-500 to +500 kHz), -6 dBFS at 0.257169 fs, model, 2^13 points, 4-term Blackman-Harris, tone +-4 bins | >= 66 | dB | 74.36 | 75.78 | 72.59 | model | met |
| `sndr_stretch`: stretch | >= 72 | dB | 74.36 | 75.78 | 72.59 | model | met (stretch: printed, not a gate) |
| `irr`: image rejection, tone at 0.242831 fs, mismatch from the extracted core and the block benches, model, worst sample | >= 45, worst of 16 samples | dB | 68.61 (sample 13) | - | - | model | met |
| `irr_stretch`: stretch | >= 55, worst of 16 samples | dB | 68.61 (sample 13) | - | - | model | met (stretch: printed, not a gate) |
| `offset`: input-referred baseband DC offset, untrimmed, model with mismatch from the block benches and the extracted core, worst sample | <= 3, worst of 16 samples | mV | 3.356 (sample 5) | - | - | model | open (signoff/pending): measured and missed |
| `agree`: model and transistors agree on the baseband tone amplitude (same stimulus and record, same corner) | <= 0.5 | dB | 0.02506 | 0.008383 | 0.02628 | extracted s1net and OTA1, other blocks schematic | met |
| `settle`: first integrator settles within 0.05% of its final value inside its phase, extracted core | <= 0.05 | % | - | 0.06231 | - | extracted s1net and OTA1, other blocks schematic | open (signoff/pending): measured and missed |
| `ota1_pm`: first-stage OTA differential loop phase margin, transistors | >= 60 | deg | 63.49 | 64.18 | 61.24 | extracted s1net and OTA1, other blocks schematic | met |
| `ota1_cmfb_pm`: first-stage OTA common-mode (switched-capacitor CMFB) loop phase margin, transistors | >= 60 | deg | 79.79 | 84.22 | 82.4 | extracted s1net and OTA1, other blocks schematic | met |
| `ota2_pm`: second-stage OTA differential loop phase margin, transistors | >= 60 | deg | 67.15 | 68.32 | 65.86 | schematic | met |
| `ota2_cmfb_pm`: second-stage OTA common-mode (switched-capacitor CMFB) loop phase margin, transistors | >= 60 | deg | 82.25 | 81.38 | 83.35 | schematic | met |
| `seq_bench`: sequencer | <= 0 | count | 0 | - | - | logic (Icarus) | met |
| `seq_reset`: sequencer | <= 0 | count | 0 | - | - | logic (Icarus) | met |
| `seq_route`: sequencer through the kit's stock OpenROAD flow | <= 0 | count | 0 | - | - | logic (routed) | met |
| `seq_slack`: sequencer | >= 0 | ns | 0.1493 | - | - | logic (routed) | met |
| `vg_cm`: virtual grounds' common mode within 25 mV of vgcm after 256 cycles (design-review case C1 | <= 25 | mV | 10.18 | 0.7505 | 18.21 | extracted s1net and OTA1, other blocks schematic | met |
| `switch_pole`: stage-1 reference-plus-steering switch pole (worse reference switch plus the shared steering switch, on a unit at wcs), the plan's budget | <= 0.2 | ns | 0.08719 | 0.1719 | 0.06146 | extracted s1net and OTA1, other blocks schematic | met |
| `boot_stress`: IF bootstrap and IF switches | <= 1.65 | V | - | - | 1.551 | extracted s1net and OTA1, other blocks schematic | met |
| `comp_decision`: comparator decision time from PL's rise at 1 mV differential, through its front end, the plan's budget at slow (design review R4) | <= 1 | ns | - | 0.8011 | - | schematic | met |
| `comp_offset`: zero-threshold comparator's input-referred offset through its front end, sigma over 16 mismatch samples | <= 10, sigma of 16 samples | mV | - | 3.328 (sigma of 16 samples) | - | schematic | met |
| `comp_offset_hi`: +vth comparator's input-referred offset (its taps off the ladder's middle), sigma over 16 mismatch samples | <= 10, sigma of 16 samples | mV | - | 5.357 (sigma of 16 samples) | - | schematic | met |
| `comp_offset_lo`: -vth comparator's input-referred offset, sigma over 16 mismatch samples | <= 10, sigma of 16 samples | mV | - | 6.718 (sigma of 16 samples) | - | schematic | met |
| `comp_offset_worst`: largest offset of a channel's three comparators in each of 16 mismatch samples, systematic part included | <= 30, worst of 16 samples | mV | - | 16.02 (sample 7) | - | schematic | met |
| `dac_in_time`: the DAC code reaches the switch drivers before P2 rises | >= 0 | ns | - | 2.822 | - | extracted s1net and OTA1, other blocks schematic | met |
| `s1_offset`: stage 1's unchopped offset (OTA1s, steering injection, all that the steering does not chop), input-referred 2\|offset_i + j offset_q\|, each of 16 mismatch samples at the typical corner (review C2, F9), from the model bench's die deck (stage 1 and 2 clocked through the four LO states with the references at vcm +- vref/2, one LO period after two of start-up, the finite gain at the window's levels taken out) | <= 3, worst of 16 samples | mV | 3.186 (sample 5) | - | - | model | open (signoff/pending): measured and missed |
| `s1_iq_gain`: I/Q gain mismatch of stage 1 | <= 1, worst of 16 samples | % | 0.04129 (sample 10) | - | - | model | met |
| `ota1_a0`: first-stage OTA open-loop DC gain, the plan's budget (integrator leak) | >= 60 | dB | 65.46 | 64.25 | 66.3 | extracted s1net and OTA1, other blocks schematic | met |
| `ota1_a0_peak`: first-stage OTA open-loop DC gain, incremental, at its least over the differential output up to the measured peak swing of w1 (0.38 V at -6 dBFS; design review G3) | >= 60 | dB | 62.71 | 61.97 | 63.21 | extracted s1net and OTA1, other blocks schematic | met |
| `ota2_a0`: second-stage OTA open-loop DC gain, the plan's budget | >= 50 | dB | 54.02 | 54.19 | 54.2 | schematic | met |
<!-- end of the generated rows -->

## Area

Drawn in Magic from the kit's device generators (layout/s1net.tcl, layout/ota1.tcl), DRC-clean and LVS-matched in
the sign-off of signoff/s1net.toml and signoff/ota1.toml; areas as README.md's results table gives them from that
sign-off (CI's run on a fresh clone of commit adcbbc6):

| Cell | Size | Area (um^2) | Instances |
|---|---|---|---|
| s1net (arrays A and B, CF1 of I and Q, IF, reference and steering switches, reset) | 268 x 221 um | 59,243 | 1 |
| ota1_amp (OTA1's amplifier) | 239 x 98 um | 23,452 | 2 (I, Q) |
| ota1_cmfb (OTA1's switched-capacitor CMFB) | | 1,528 | 2 |
| ota1_rst (OTA1's reset switches) | | 306 | 2 |

The drawn cells, each instance counted, take 59,243 + 2 x (23,452 + 1,528 + 306) = 109,815 um^2 (0.110 mm^2).
Not drawn: OTA2, s2net, the comparators, the ladders, clkbuf, swdrv, bias and decap (whose five 90 x 90 um cap_cmim
alone are 0.041 mm^2 by their schematic sizes), qseq's placement and routing, and the top level's floor plan and
wiring. So there is no area for the whole IP; the plan's estimate of about 0.08 mm^2 with decaps (architecture,
section 3) was made before the drawings and is already exceeded by the drawn cells alone.

## What is open

Every row not yet met, every part of the specification not yet built and the crossed corners' misses are listed,
each with its reason, in signoff/pending, the list that CI prints after each sign-off run.

## Changes from the published model

The published model is behavioural and normalised to fs = 1: a complex resonator 1/(z - j) at fs/4, a downconversion
mixer, a lowpass integrator, 2-bit quantizers and an upconversion mixer in the first feedback, with b1 = 1/13,
c1 = 8/13, c2 = 158/13, a1 = -1/13 and a2 = 1/13. Each change made in carrying it to the circuit, with its reason:

**1. The baseband-equivalent realisation.** A rotation moves through the resonator: x[n] = j^n w[n] turns
x[n+1] = j x[n] + e[n] into w[n+1] = w[n] + (-j)^(n+1) e[n], so each channel (I, Q) becomes a baseband cascade of
two delaying integrators with distributed feedback (architecture, section 1). In the circuit the first-stage
sampling capacitors are the IF summing node and the mixers at once: array A samples the IF in phase 1 and in phase 2
takes on its left plates the DAC reference chosen by the upconversion mixer (the I code with the sign of cos, or
the Q code with the sign of -sin), while its right plates are steered by the downconversion mixer into the I or Q
integrator with a sign; array B carries DAC charge only, steered into the other integrator. Down-mixing the up-mixed
feedback cancels at quarter rate (cos^2 + sin^2 = 1), so each integrator gets -v every cycle. Consequences: the
resonator's capacitors do not exist (no cross-coupled I/Q capacitors); the integrators hold baseband states; the
IF reaches I and Q through the same capacitors a quarter period apart and each DAC array serves I and Q in turn,
so the I/Q gain is matched by construction; offsets of the reference levels are chopped to fs/4, out of band. The
DAC units' mismatch is not chopped (a code-dependent error, carried in the model, rtl/qmod_model.sv). The rotation
identity, the steering table and the tone's landing at +0.007169 fs for 0.257169 fs were checked by the plan's
design review by arithmetic and behavioural loops.

**2. The coefficients scaled for swing.** The states are scaled, w1' = k1 w1 and w2' = k2 w2, so that the
integrators' outputs use the OTAs' output range (architecture, section 1, "Scaling"); scaling leaves the loop
unchanged when b1 and a1 grow by k1, c1 by k2/k1, a2 by k2 and c2 falls by k2. Each coefficient is a count of one
unit capacitor a stage, every unit its own instance (300 fF in stage 1, 50 fF in stage 2), so the ratios are set
by matched units:

| Coefficient | Published | Drawn | Set by |
|---|---|---|---|
| b1 | 1/13 | 3/8 | 3 Cu / CF1, 3 x 300 fF over 8 x 300 fF a side (spice/s1net.spice) |
| a1 | -1/13 | -3/8 (\|a1\| = b1) | the same arrays carry the DAC charge (array A) or only it (array B) |
| c1 | 8/13 | 5/7 | c1 / CF2, 5 x 50 fF over 7 x 50 fF a side (spice/s2net.spice) |
| a2 | 1/13 | 3/7 | 3 DAC units of 50 fF over CF2 |
| c2 | 158/13 | absorbed (change 3): thresholds +-vref x 22/72 = +-122.2 mV on w2, a gain of 24/11 = 2.18 | the ladder's ratio 25 : 11 : 11 : 25 (spice/ladder.spice) |

The published signs of a1 and a2 carry the mixers' phase; in the baseband form both feedbacks subtract. The drawn
set is the published one with k1 = 39/8 = 4.875 and k2 = 5.658, with a2 1.54% below and c2 1.58% above the scaled
values, their product within 0.016%: the NTF's linear term is kept and only its constant term moves (by 1.58% of
g c1 |a1|, g the gain from w2 to the code). The NTF of each set, computed from the loop's equations linearised with
the quantizer's mean slope as its gain (tools/ntf.py, `make ntf`; arithmetic, not a simulation of the model or the
circuit):

| | Published | Drawn |
|---|---|---|
| NTF denominator D(z) | z^2 - 1.06509 z + 0.64042 | z^2 - 1.06494 z + 0.64935 |
| poles | 0.5325 +- j0.5973, \|p\| = 0.800 | 0.5325 +- j0.6048, \|p\| = 0.806 |
| \|NTF\| at the band edge, 0.007546 fs | -48.14 dB | -48.28 dB |
| in-band NTF, the mean of \|NTF\|^2 over \|f\| <= 0.007546 fs | -55.14 dB | -55.27 dB |
| \|NTF\| at fs/2 | 1.478 (3.40 dB) | 1.474 (3.37 dB) |
| STF at DC; \|1 - STF\| at the band edge | 1; 0.0773 | 1; 0.0761 |

The design review's figures (poles' radius 0.806 against 0.800, in-band NTF -55.27 against -55.13 dB, a2 and c2
within 1.6%, c2 a2 within 0.02%) are reproduced; its -55.13 dB for the published set is the band edge's value less
10 log10 5 (the (z - 1)^2 approximation), where the integral over the band gives -55.14 dB. The measured swings at
-6 dBFS were 0.35 to 0.38 V differential at w1 and 0.23 V at w2 (tt, the whole-modulator runs of the first
circuit's design review, transistors, schematic). At 85 C and 1.08 V OTA1's gain at that swing falls under 60 dB
(crossed corners, listed in signoff/pending), for which a lower stage-1 scaling is one of the recorded next steps;
the scaling has not been lowered.

**3. c2 absorbed into the ladder thresholds.** No gain element stands between stage 2 and the quantizer: each
channel's three comparators compare w2 with the taps of an rppd ladder from VREFP to VREFN at -vth, 0 and +vth,
vth = vref x 22/72 = 122.2 mV, which is c2 (scaled) moved into the thresholds: (2/3)(k2/c2) vref (architecture,
section 1). The ladder's four sections are one width of one material, so the thresholds are set by a resistor
ratio and follow vref at every corner (spice/ladder.spice). The comparators' front ends move both outer thresholds
towards zero by 4.5 mV at slow, 7.3 mV at tt and 4.5 mV at fast (comp_offset bench, no mismatch, schematic;
spice/comp.spice), which raises the quantizer's gain by 3.8% at slow and fast and 6.4% at tt (arithmetic on those
figures); the model's parameter map takes the thresholds as the comparators' search measures them, systematic shift
included (rtl/qmod_model.sv, vlad_i and vlad_q).

**4. Single-device steering and reference switches (design review F5).** The specification names
transmission-gate capacitor-steering mixers. The circuit steers with single NMOS switches at the virtual grounds
and switches each reference with one device (PMOS to VREFP, NMOS to VREFN); the IF switches are bootstrapped NMOS.
Reason (design review R2): at ss, -40 C and 1.08 V the devices' thresholds are about 0.49 V and rise about 0.1 V
with body effect against 0.54 V of drive at mid-rail, where a 5/5 um transmission gate measured about 15 kohm
(270 ohm at 0.2 V): mid-rail switches are off in practice. So the OTAs have PMOS inputs with their virtual grounds
at vgcm, about 0.3 V, where an NMOS alone conducts, and each reference lies 0.2 V from mid-rail on the side where its
one device has drive (VREFP - VSS and VDD - VREFN are both 0.74 V at slow). Mid-rail transmission gates remain only on
small capacitors (stage-2 sampling, the CMFB, the comparators' front ends). The reference-plus-steering switch pole
is 0.172 ns at slow against the plan's 0.2 ns (switch bench, s1net extracted; CI's run on a fresh clone of commit
adcbbc6, README.md's results table).

**5. The comparators: double-tail latches behind switched-capacitor front ends.** The specification names
StrongARM comparators. Each comparator here has a switched-capacitor front end (in phase 2 its capacitors take the
ladder taps, in phase 1 the stage-2 outputs, so the comparator side reads w2 against the threshold about vgcm, where
its PMOS pair has headroom; design review R4: at mid-rail at slow the comparators decided in 1.5 to 2 ns and the
threshold pair left its linear range), a double-tail comparator and an SR latch. Reason: the PMOS-input StrongARM of
the first circuit took 1.42 ns at slow against the 1.0 ns budget (its latch regenerated in weak inversion, since
Vtn + Vtp is about VDD at ss, -40 C; resizing moved it between 1.2 and 1.8 ns), where the double tail, whose latch
starts at full gate drive, decides in 0.803 ns (comp bench at slow, schematic; CI's run on a fresh clone of commit
adcbbc6, README.md's results table; that bench still starts from the simulator's transient operating point, design
review G5). An NMOS-input StrongARM with its gates reset high behind the same front end has not been tried; it stays
open (design review G10).

**6. OTA1's gain boosting.** The specification names fully differential folded-cascode OTAs with switched-capacitor
CMFB; OTA1 adds gain boosters on its NMOS cascodes (a PMOS pair and an NMOS mirror each, referred to a replica of the
folding node, with a MIM capacitor on each cascode's gate). Reason: in this kit the NMOS sinks give gm/gds of only
about 25 whether L is 1.5 or 3 um and the cascodes 18 to 22, which held the plain folded cascode near 49 dB against
the 60 dB that stage 1 asks (architecture, section 3; docs/design-notes.md, OTAs). A cross-coupled PMOS pair on the
folding nodes in place of the boosters gave 59.4 / 58.8 / 59.8 dB at tt / slow / fast and 59.8 deg of phase margin
at fast (ota1 bench, schematic) and was dropped. OTA2 keeps the plain topology against its 50 dB budget. The
boosters cost current (OTA1 draws 1.82 mA at tt: CI's run on a fresh clone of commit adcbbc6, OTA1 extracted) and a
large-signal recovery after a full slew (a booster drives its cascode's gate to the rail while that side's cascode
is cut off), which is the cause of the settling misses at two crossed corners (signoff/pending).

**7. The stage-2 DAC's reset (design review C1).** In phase 1 the stage-2 DAC's left plates go to the references'
midpoint (an rppd divider from VREFP to VREFN) and its right plates to vgcm, so that in phase 2 its plates step by
+-vref/2 with no common-mode step, and the DAC holds stage 2's virtual grounds at vgcm. Reason: a reset to VREFN and
vgb pulled the grounds to vgb + vref/2, 39 mV above vgcm at ss -40 C 1.08 V bcs, and shorting each unit's p and n
left plates without a defined midpoint let their common mode float (docs/design-notes.md, the whole modulator).
Stage 1's array B resets to VREFN with its right plates at vgb = vgcm - vref/2 for the same reason (its
common-mode step cancels); that cancellation follows vgcm rather than vref (design review G9, open).

## Plots

The NTF of the linearised loop with the published and the drawn coefficients (docs/ntf.png, generated by
`tools/ntf.py --out docs/ntf.png`, `make ntf`; from the equations, not a simulation):

![NTF, published and drawn coefficients](ntf.png)

The output spectrum on transistors at tt: the whole-modulator bench (mod), -6 dBFS at 0.257169 fs, 256 cycles,
s1net and OTA1 from their capacitance-only extractions and the other blocks from their schematics, the codes of CI's
run on a fresh clone of commit adcbbc6 (2026-12-22), drawn by `tools/spectrum.py plot` (docs/spectrum_tt.png):

![output spectrum at tt, transistors](spectrum_tt.png)

The model's 2^13-point output spectrum at tt (docs/model_spectrum_tt.png: `make model`'s steps, tools/qmod_model.py
`run` and `tools/spectrum.py plot`, on the parameters that the tt block measurements gave in a `signoff sim` run of
the mod bench on this circuit, 2026-12-22; model, noise estimate on, seed 1: SNDR 74.4 dB):

![output spectrum at tt, model](model_spectrum_tt.png)

The first integrator's settling waveform at slow is not plotted yet (the settle bench prints its figures only; its
row is open, signoff/pending).

The drawn stage-1 network (layout/s1net.tcl; docs/s1net_layout.png, rendered by `make layout` from the built GDS):

![s1net layout](s1net_layout.png)

OTA1's amplifier as drawn (layout/ota1.tcl; docs/ota1_layout.png, rendered by `make layout` from the built GDS):

![OTA1 layout](ota1_layout.png)
