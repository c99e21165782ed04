# qmod review table

Each finding of the plan's design review (R1 to R12) and of its second review (C1, C2), with the test or run
that answers it and its status. "Met" means the named run was made and printed the figure given; figures come
from the runs named in README.md's results table (schematic, transistors), unless a row says otherwise.

| # | Finding | How the design answers it | Test or run | Status |
|---|---|---|---|---|
| R1 | `sign_db` with the mean removed read a perfect tone at 33 dB and failed a -40 dBc image. | The tone fit (windowed least squares of tone, mirror and DC) in tools/spectrum.py; no mean removal. | `make test`: a pure tone with DC reads a mirror below -200 dB, a -40 dBc image reads 40.0 dB, a swapped or inverted pair reads -40 dB. | met (tests pass) |
| R2 | Mid-rail switches are off at slow and cold. | Bootstrapped IF switches; virtual grounds at vgcm ~0.3 V with NMOS steering; single-device reference switches; array B reset code-free to VREFN; mid-rail TGs only on small capacitors (stage-2 sampling, CMFB, comparator front ends). | `switch` bench (Ron against level, each switch type, slow); the `function` row at slow. | partly: the `switch` bench on the extracted s1net (CI on a fresh clone of adcbbc6, 2026-12-22 05:00): switch_pole 0.172 ns at slow, boot_stress 1.55 V at fast (met); the `function` row at slow 72.5 dB on this circuit (same run); the switch bench's operating point is the simulator's transient fallback (design review G5, open) |
| R3 | Input memory eps folds quantization noise into the band. | IF tracking tau <= 0.9 ns with the 500 ohm source (s1net sizing); eps carried by the model. | An input-memory block bench inside the `model` bench; the `sndr` row at slow. | met in the model: eps_a and eps_b from benches/model/track.sp at each corner enter the model; sndr 74.4 / 75.8 / 72.6 dB at tt / slow / fast (CI on a fresh clone of c9d85c5) |
| R4 | Comparators at mid-rail at slow decide slowly. | Switched-capacitor front end to each comparator, a double-tail comparator with its PMOS input at vgcm (the PMOS StrongARM of the plan decided in 1.42 ns at slow). | `comp` bench: decision time at 1 mV at slow; `comp_offset` bench: each comparator's offset through its front end, 16 mismatch samples at slow. | met on the schematic: comp_decision 0.803 ns at slow with the double-tail comparator; comp_offset sigma 6.7 / 3.3 / 5.4 mV (-vth / 0 / +vth), worst sample 16.0 mV, 16 samples at slow (CI on a fresh clone of adcbbc6, 2026-12-22 05:00; the bench asks for the sparse solver); both benches start from a transient operating point (design review G5, open) |
| R5 | Comparator-to-DAC race ate the settling time. | Comparators fire at PL, 3.0 ns into phase 1; codes reach the drivers before P2. | `settle` bench: t_dac_ns and dac_margin_ns. | met at slow: the code reaches the drivers 1.07 ns after PL, 3.43 ns before P2 (dac_in_time; CI on a fresh clone of adcbbc6, 2026-12-22 05:00); taken at 300 mV of overdrive, not near threshold (design review G6, open) |
| R6 | The settling budget did not close at slow. | beta x fu >= 300 MHz at slow with the pair's capacitance; switch poles <= 0.2 ns; the full phase 2. | `settle` row at slow, on the extracted s1net (OTA1 still from its schematic). | met at slow on the drawn s1net and OTA1: settle 0.0495% (CI on a fresh clone of adcbbc6, 2026-12-22 05:00; 0.0521% at reltol 3e-4), with 1% of the limit to spare; at the crossed corners (`make crossed` on 95156fb, docs/crossed-corners.md) 0.0629% at ss 85 C 1.08 V and 0.154% at ff -40 C 1.32 V against 0.05% (signoff/pending, crossed-corners) |
| R7 | Phase margin sized in the easiest switch state. | pm_deg and cmfb_pm_deg are the worst over the switch states, each with its own network and load. | `ota1`, `ota2` benches print each state's margin beside the worst. | met on the drawn OTA1 (joined extraction): ota1 63.5 / 64.2 / 61.2 deg, CMFB 79.8 / 84.2 / 82.4 deg; ota2 (schematic) 67.2 / 68.3 / 65.9 deg, CMFB 81 to 83 deg, worst states at tt / slow / fast (CI on a fresh clone of adcbbc6, 2026-12-22 05:00) |
| R8 | The phase-margin benches had no DC point. | Each switch held in its state's position; each capacitor-only node given a bench-only 1 Tohm path to its transient level. | `ota1`, `ota2` benches print the levels used beside those of a short transient. | partly: levels printed; the AC copies sit at vgcm, the level that a 20-cycle whole-modulator scratch run at slow held the virtual grounds at (0.29 to 0.30 V against vgcm 0.315 V); the bench's own fixture transient disagrees (0.43 to 0.53 V) and is printed as a check of the fixture |
| R9 | Offset: a Rayleigh variable; sigma 0.5 mV fails 16% of the time. | OTA1 input pair sized for sigma <= 0.35 mV unchopped; chopping as the fallback. | `s1_offset` bench (16 mismatch samples at tt): the whole unchopped stage-1 offset; the `offset` row (model) later. | missed in one sample: s1_offset from the model bench's die deck, 16 samples at tt, 0.108 to 3.19 mV (sample 5 over 3 mV); the model's offset row 3.36 mV in the same sample (CI on a fresh clone of c9d85c5; signoff/pending); chopping OTA1 stays the fallback |
| R10 | CI time: six long runs. | One `mod` run a corner, 8 warm-up cycles; faults on short benches. | The measured time of each `mod` run (README). | met: the whole-modulator run 28.0 / 26.3 / 28.2 minutes at tt / slow / fast, alone on eight cores (CI on a fresh clone of adcbbc6, 2026-12-22 05:00; the whole CI 30 minutes), against the 40-minute budget; CI on two cores not timed on this circuit |
| R11 | 1 Mohm across the IBIAS source took part of the bias (~6% at the plan's 0.6 V; the weak-inversion diode sits lower). | 10 Mohm across it in every bench. | benches/mod.sp, settle.sp, ota*.sp. | met (bench source) |
| R12 | Area and wording. | ~0.08 mm^2 with decaps; "cos for I, -sin for Q". | The layout's bounding box once drawn. | partly: s1net drawn, 268 x 221 um (59,243 um^2); OTA1 drawn (amplifier 23,344 um^2, CMFB 1,528, reset 306, twice); the rest is not drawn |
| C1 | Array B's reset to VREFN with right plates at vgcm steps the virtual grounds' common mode up by ~0.1 V (charge balance alternates A and B). | Array B's right plates take vgb = vgcm - vref/2 in phase 1, so B's common-mode charge step cancels; the stage-2 DAC resets its left plates to the references' midpoint and its right plates to vgcm, so it has no common-mode step and holds stage 2's grounds at vgcm. | `mod` bench: vg_shift_mv, the virtual grounds' common mode against vgcm at the end of the record (project row `vg_cm`). | met at the three locked corners on this circuit: vg_cm 10.1 / 1.11 / 18.2 mV at tt / slow / fast (CI on a fresh clone of adcbbc6, 2026-12-22 05:00); 15.3 mV at most at the crossed corners (mod_short, `make crossed` on 95156fb) |
| C2 | The offset row leaves out steering-switch charge injection, which is not chopped. | The model's offset will take, for each sample, the mean differential charge per cycle of each integrator from the extracted s1net with ota1 clocked through all four LO states at zero input. | `s1_offset` bench: s1net (extracted) with both OTA1s and stage 2 as their load, clocked through the four LO states at zero input (IF at vcm, VREFP = VREFN = vcm), the mean differential charge a cycle of each integrator referred to the input, 16 mismatch samples; the model takes it later. | answered by the model bench: each die's dw1 (OTA1 offsets, steering injection, all the steering does not chop) from the clocked stage 1, the model's only stage-1 offset term (F9); offset 0.137 to 3.36 mV over 16 samples at tt (CI on a fresh clone of c9d85c5) |

Then the first circuit was reviewed (design review F1 to F8: runs of the whole-modulator deck and the settle
bench, and a fresh clone tried as a new user would). Each finding with what answers it:

| # | Finding | How the design answers it | Test or run | Status |
|---|---|---|---|---|
| F1 | Every whole-modulator run simulated twice (a dot `.tran` beside a `.control` `run`), and dot `.meas` lines were evaluated again after the block. | The mod, mod_short and settle decks run their analyses in the control block only and take every figure there; the whole-modulator decks share benches/mod_fixture.inc. Fewer PSP instances in the logic (the sequencer of two flip-flops, 266 transistors against 554) and KLU. | The benches' logs in CI: one "Initial Transient Solution" an analysis; the 264-cycle run's time at each corner (README). | fixed (one simulation a deck); the run time is over the plan's 40 minutes a corner (66.3 minutes at tt and 66.6 at fast in CI; docs/design-notes.md) |
| F2 | The settle figure compared two runs with different histories, at a tolerance that did not resolve the limit. | The held run keeps the same history up to the judged phase 2 and holds only that phase; a zero-step run takes out what does not depend on the step; the figure at reltol 1e-4 with the same at 3e-4 printed beside (a pair at 1e-5 agreed within 0.001%). | `settle` bench at slow (CI). | met on the drawn s1net and OTA1: 0.0495% at slow at reltol 1e-4, 0.0521% at 3e-4 (CI on a fresh clone of adcbbc6, 2026-12-22 05:00): the two tolerances agree to 0.003% of the step |
| F3 | On a fresh clone `make test` stopped at "No module named pytest". | `make deps` (requirements.txt) runs before `make demo`, `make test` and `make check`; .ci/run installs no Python package itself. | .ci/run on a fresh clone with an empty HOME. | fixed |
| F4 | Trapezoidal integration stops with 'timestep too small'. | Gear integration with the default truncation bound and the sparse solver for every whole-modulator run; the cause stays open, with what was measured (docs/design-notes.md). | The mod runs in CI. | open: trapezoidal integration still stops; gear runs all 264 cycles (CI), but under one solver or the other a run can stop at a comparator decision ('timestep too small' on vdd: KLU at slow at 3.8 ns, the sparse solver at fast at 169 ns, in two CI runs of this circuit), so the whole-modulator decks make a short run again once with KLU and give no figure from a run still short (design notes) |
| F5 | The steering and reference switches are single devices, not the transmission gates the specification names. | A change for the datasheet's list of changes, with its reason (mid-rail switches are off at slow and cold). | The datasheet (not written yet). | later |
| F6 | Running the sequencer in an event simulator would put ideal sources and delays between the analog blocks and drop its current from `power`. | The sequencer and the drivers stay on the kit's transistors in every run; no XSPICE element is in any deck. | spice/qmod.spice and the mod deck. | met |
| F7 | A time-out equal to the budget fails a met row on a slower runner. | The mod bench's `minutes` is 1.5 times the slowest corner's measured time; CI's time on two cores is measured and recorded. | The closing note's CI times. | done: `minutes = 150`; the mod runs took 26 to 28 minutes a corner alone on eight cores (CI on a fresh clone of adcbbc6, 2026-12-22 05:00); CI on two cores not timed on this circuit |
| F8 | The held run's slow drift would make the settle verdict depend on the hold's length. | Only the step-dependent part is judged, held until flat; the drift is printed apart. | `settle` bench's printed parts. | partly: the step-independent drift over the hold is 0.011 mV and the step-dependent part moves 0.0004% over the hold's last 7 ns (flat_pct; CI on a fresh clone of adcbbc6, 2026-12-22 05:00), printed apart; the bench takes the largest distance over a 14 ns hold |

Then the plan's second review (design review F9, F10) and the corners' closure. Each finding with what answers it:

| # | Finding | How the design answers it | Test or run | Status |
|---|---|---|---|---|
| F9 | An OTA1 offset bench added to the clocked stage-1 offset would count OTA1's offset twice. | benches/s1_offset.sp clocks s1net (extracted) with both OTA1s through the four LO states at zero input and prints the whole unchopped offset of each integrator referred to the input; no OTA1 offset bench exists, and the model is to take this figure alone. | `s1_offset` bench, 16 mismatch samples at tt (CI). | met: worst of 16 samples 2.59 mV against 3 mV on the drawn s1net and OTA1 (CI on a fresh clone of adcbbc6, 2026-12-22 05:00); attempt 3 of 3 (the pair as six units a side, 600 um, cascodes at 0.3 um), after 3.76 mV (units) and 2.79 mV (stacked sinks, phase margin lost) |
| F10 | Drawing OTA1 while its gain was still moving, and ota1's reset devices at its own level, would leave the modulator's OTA1 on the schematic. | OTA1's gain was fixed first (boosted cascodes, 62 dB); the reset devices are leaf cells (ota1_rst, ota2_rst) and ota1/ota2 are levels of leaves that the decks include; the sign-off lists the leaves. s1net is drawn (layout/s1net.tcl) and every bench simulates its extraction. | LVS of s1net (signoff/s1net.toml, CI); the settle and mod runs name the extracted s1net (CI). | done: s1net and OTA1 drawn (layout/s1net.tcl, layout/ota1.tcl), each signed off alone (signoff/s1net.toml, signoff/ota1.toml: SIGNOFF PASS), and every bench of qmod.toml simulates both from their joined extractions; settle at slow 0.0495%, ota1_pm 61.2 deg at fast (CI on a fresh clone of adcbbc6, 2026-12-22 05:00) |

Then the review of the drawn core and the corners' closure (design review G1 to G12, H1 to H5). G1 to G4 are the
open rows of the corners and the drawn core; G5 to G8, G11, G12 and H1 to H5 go with the real-number model and the
sequencer's bench (not built); G9 and G10 follow once the specification stands. Each finding with what answers it:

| # | Finding | How the design answers it | Test or run | Status |
|---|---|---|---|---|
| G1 | OTA1's offset budget used the wrong coefficients; the pair's length draw (2 nm once an instance) was its largest term. | The budget rewritten contributor by contributor with the kit's coefficients (the table in spice/ota1.spice); the input pair as six 100u/0.3u units a side, each its own instance (the length draw averages over them), 600 um a side for gm/Id 19 (every other device's share falls by its gm ratio), the NMOS cascodes at 0.3 um to win back the hold margin; tools/merge_fingers.py keeps the drawn units as the schematic's instances. | `s1_offset` row, 16 samples at tt, OTA1 and s1net extracted (CI). | met: s1_offset worst 2.59 mV of 16 samples, per-integrator sigma 0.44 / 0.48 mV (CI on a fresh clone of adcbbc6, 2026-12-22 05:00) |
| G2 | The drawn OTA1 settled to 0.0757% at slow against 0.05%: a kick, a long slew and a ringing tail. | Booster tails 200 uA, booster Cc 0.4 pF and 0.2 pF across the outputs, drawn (the drawn cell's attempt 2); the settle bench prints the kick and the slew beside the error. | `settle` at slow on the drawn OTA1 (CI); `make crossed`. | partly: settle 0.0495% at slow on the drawn OTA1 (kick 28.7%, slew 233 mV/ns; CI on a fresh clone of adcbbc6, 2026-12-22 05:00); at the crossed corners (`make crossed` on 95156fb, docs/crossed-corners.md) 0.0629% at ss 85 C 1.08 V and 0.154% at ff -40 C 1.32 V against 0.05% (listed: signoff/pending, crossed-corners) |
| G3 | OTA1's gain was measured only at the common-mode point, while the integrators swing to 0.35 to 0.38 V. | benches/ota1_swing.sp: a DC sweep of the differential output to +-0.45 V with the CMFB held, each point's incremental gain printed; the project row `ota1_a0_peak`, the least gain over +-0.38 V, >= 60 dB. The stage-1 scaling is not lowered. | `ota1_a0_peak` at tt, slow, fast (CI) and at the crossed corners. | partly: 62.7 / 62.0 / 63.2 dB at tt / slow / fast (CI on a fresh clone of adcbbc6, 2026-12-22 05:00); at the crossed corners 50.7 dB at ff 85 C 1.08 V wcs and 54.8 dB at ss 85 C 1.08 V (listed: signoff/pending, crossed-corners); the stage-1 scaling is not lowered |
| G4 | The settle row said "extracted core" but ran OTA1's schematic. | qmod.toml and sweeps/crossed.toml give OTA1's three leaves their layout and joined extractions; the planted fault ota1_cascode_length is the same slip in the schematic and the layout script, with the layout and extraction rebuilt. | Every bench of qmod.toml on the drawn OTA1 (CI); the fault check. | met: every bench of qmod.toml on the drawn OTA1 (CI on a fresh clone of adcbbc6, 2026-12-22 05:00); the fault caught, ota1_pm 21.6 to 28.6 deg with the patched cascodes |
| G5 | Operating points of the comp, comp_offset and switch benches fall back to a transient one at slow. | The three benches start in phase 1 (P1 and P1D high from t = 0), where every switched node is on a DC path; the model bench's decks and the checks of its log refuse a transient operating point. | Those benches' logs at slow. | fixed: `signoff sim signoff/qmod.toml comp|switch|comp_offset --corner slow` (2026-12-22): gmin stepping completes, no "Transient op"; comp_decision 0.801 ns, switch_pole 0.172 ns, comp_offset nominal offsets +3.98 / +0.52 / -3.98 mV |
| G6 | `dac_in_time` taken at 300 mV of overdrive. | Three timing runs in the settle deck, each comparator 1 mV past its ladder threshold after a cycle on the other side, through stage 2's 1 kohm; the worst of the three. | `dac_in_time`. | met: t_dac 1.677 / 1.488 / 1.394 ns, dac_margin 2.82 ns at slow (`signoff sim ... settle --corner slow`, extracted s1net and OTA1) |
| G7 | The settle step starts from zero output, not from the swing's extreme. | Four clocked warm-up cycles after reset, then the largest step (298.7 mV) from +0.124 to +0.422 V, beyond w1's 0.38 V peak; the deck's comment rewritten. | `settle`. | measured and missed: 0.0623% at slow against 0.05% (signoff/pending; the same step ending at +0.521 V read 0.0193%) |
| G8 | The whole-modulator decks' solver retry can never give a figure. | One solver a deck (KLU with 0.01 fF cshunt, from mod_fixture.inc), no retry; a run that stops short quits with no figure. The slow run's stop at the first decision that followed (CI of ec1d7f2) was the comparators' front ends starting balanced: PL now starts in cycle 1. | mod decks at the three corners. | fixed: 78.2 / 71.1 / 74.8 dB sign_db at tt / slow / fast, runs through (design notes, the whole modulator) |
| G9 | Array B's common-mode cancellation follows vgcm, not vref. | Not yet. | `vg_cm` at every corner and crossing. | later (vg_cm met: CI at tt, slow, fast; 15.3 mV at most at the crossings) |
| G10 | The specification names StrongARM comparators. | Not yet: one recorded NMOS-input StrongARM attempt. | comp rows; the datasheet. | later |
| G11 | qseq's thermometer decode disagrees with the DAC's level on bubble codes. | DI and DQ are the number of ones in each thermometer word (majority and parity), in rtl/qseq.sv; 33 cells, 302 transistors. | The `seq` bench's directed stimulus over every LO state and pair of 3-bit words, its expectation from the DAC's level. | met: failures 0, coverage 256 on the RTL and the mapped netlist (`signoff sim ... seq`) |
| G12 | `make demo` stops with Error 1 before its picture. | The demo says what it runs, for how long and where its log is, judges the run by its codes, and ends with the spectrum whenever the simulation wrote them. | `make demo` on a fresh clone. | fixed in the Makefile; not run on a fresh clone |
| H1 | CI time with 54 model runs. | A sample run simulates only what the draw moves (the model bench's die deck: stage 1 and 2 clocked, the six comparators, the unit capacitances) plus 25 to 30 s of nominal-only decks; s1_offset and s1_iq_gain take their figures from it (benches/s1_offset.sp no longer runs in CI). | CI's time on eight and two cores. | partly: a sample run 126 to 151 s against 1.5 minutes, a nominal run 151 to 165 s within 5 (signoff/pending, model-sample-time); the comparator-offset rows still run their own 16 samples; CI on two cores not timed |
| H2 | One sample is one die only within one deck; the I/Q gain counted twice. | Every quantity a sample's draw moves is measured in the one ngspice session of benches/model/sample.sp; rtl/qmod_model.sv's parameter map takes the I/Q gain from the capacitances only, and dw1 as the whole stage-1 offset. | The model's test; the model bench prints the I/Q gain implied by the die's capacitances beside the one measured in the same deck. | partly: the map and the one-session deck are built; the two I/Q gains are printed (0.035% against 0.011% on one tt die), not asserted by a test |
| H3 | The sequencer's bench sees only legal thermometer words. | benches/seq_tb.sv drives every LO state and every pair of 3-bit words (256), expectation from the steering table and the DAC's level (benches/seq_expect.sv); the model's loop as a second stimulus; a coverage count. | `seq_bench`. | met: coverage 256, failures 0 (and 0 over 4,096 loop cycles); the planted seq_code_sign fault gives 5,120 failures |
| H4 | A block measurement failing at an unrun corner would void the mod run. | Every block measurement runs at tt, slow and fast (model bench, nominal and 2 samples each) before the mod bench became a command; a log with "Transient op", a solver stop, an error line or a failed measure gives no parameter (tools/model_bench.py's check_log); the mod bench runs the blocks and the model first. | The model bench at three corners; the mod bench's log. | met: `signoff sim ... model --corner C --samples 2` at the three corners, every row met; the mod bench's block step 171 to 185 s at each corner |
| H5 | The review's circuit and layout changes move the model's netlists. | G1 to G4 taken first (this table); G5 to G8 and G11 with the model and the sequencer's bench. | This table's status of each. | G1 to G8, G11, G12 answered as above; G9, G10 later |
