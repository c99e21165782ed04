# qmod design notes

Each design failure met while building the first circuit, with its cause and its fix (or "open", with what
stands). Figures name the run that gave them; all are from the schematic (transistors, estimated wire loads)
unless a note says otherwise.

## Stage-1 and stage-2 networks (s1net, s2net, switch bench)

- **Device comments read as netlist.** A mid-line `*` on a device line is not a comment to ngspice; it is read
  as more of the line. Cause: SPICE's comment rule (a `*` only starts a comment in the first column). Fix: every
  comment beside a device uses ` ; `.
- **Reference-plus-steering pole over budget.** 0.227 ns at slow against 0.2 ns: split into 2.5 to 4 um
  fingers, the NMOS switches were 30 to 40% worse than a single-finger Ron x W sweep predicted. Fix: reference
  NMOS 10 -> 14 um, steering NMOS 24 -> 32 um: 0.172 ns at slow (`switch` bench, tau_ref_ns).
- **Bootstrap cascode over VDD at fast.** The pull-down cascode of the IF bootstrap saw Vds = 1.48 V at turn-off
  at the fast corner (1.32 V supply). Cause: as wide as the device below it, it took most of the drop. Fix:
  twice as wide (12 um): 1.35 V. The reliability check followed (next note).
- **Bootstrap's bottom plate below ground at turn-on.** The new row boot_stress (the switch bench's largest
  voltage across any two terminals of a bootstrap or IF-switch device over two cycles at 0 dBFS) read 1.78 V at
  fast against the 1.65 V that the process specification gives the 1.2 V devices: XMBP5's gate (ph1d, at VDD)
  to its source, the bottom plate, which fell to -0.46 V as ph1d rose. Cause: at turn-on the gate node takes
  its charge through CB from the floating bottom plate before XMBP4 (gate g) conducts from the input, so the
  plate is pulled down (and its junctions forward). Tried (scratch, fast, the bench's deck): XMBP4 three times
  wider, -0.36 V (1.68 V); XMBP5 a quarter as wide, -0.45 V; both, -0.36 V (1.68 V). Fix: XMBPA/XMBNA, a 2 um
  NMOS from the bottom plate to the input with its gate on ph1d, which conducts hard as soon as the plate falls
  below the input: 1.52 V at fast (XMBP2, gate to top plate), 1.46 V tt, 1.38 V slow; the IF switches' Ron at
  slow went from 128 to 206 ohm to 136 to 243 ohm (`switch` bench).
- **Switch bench printed its intermediate measures.** Control-mode `meas` prints every result, and each printed
  name is a figure. Fix: the bench resamples with `linearize` and prints only the `ron_*` and `tau_ref_ns`
  figures.
- **A scratch run of s2net with an ideal amplifier lost its operating point** (gmin and source stepping failed,
  fell back to a transient start). Cause: capacitor-only nodes before the first phase 1. In the modulator the
  reset cycles and the first phase 1 define them; no change to the circuit.

## OTAs and bias (ota1, ota2, bias, ota benches)

- **Mirror currents 20% off, outputs at the low rail.** The bias diode was one 2 um finger and the OTA devices
  10 um fingers: the kit's narrow-width threshold shift differs between them. Fix: every mirror uses 2 um
  fingers at its diode's current density.
- **Sinks and sources at the edge of saturation at slow** (Vdsat 0.17 to 0.2 V against 0.12 V of Vds). Cause:
  current densities too high. Fix: densities halved, and the bias leaves 0.2 V across them.
- **A0 of 45 dB with L = 0.2 um cascodes.** Fix: cascodes L = 0.4 um, sinks L = 1.5 um: 47 to 49 dB. Open: the
  plan's 60 dB (ota1) and 50 dB (ota2) are not met (rows ota1_a0, ota2_a0 in signoff/pending); longer devices
  or gain boosting are next, against phase margin.
- **The stability bench's operating point failed** with 1 Tohm on the virtual grounds and 1 GH inductors (the
  inductors also stopped the transient). Fix: 1 Gohm to the levels, still 20 times the node impedance at 10 kHz.
- **The CMFB node cmc has no DC path.** It touches only capacitors and gates: a weak on-MOS leak to vbp killed
  the common-mode loop, an off-MOS leak did not converge. Fix: a reset of the OTA (rst, rstb added to its ports)
  that holds cmc at vbp and both outputs at vcm while the modulator is reset (see the whole-modulator notes).
- **The stability bench's virtual grounds sat at the wrong level.** Its fixture transient (ideal switches, a
  simplified network) settled the virtual grounds at 0.43 to 0.53 V, not at vgcm (0.31 to 0.36 V), and the AC
  copies took that level: the margins were read with the input pair at the wrong common mode. Cause: the fixture's
  network is not the real one. Fix: the AC copies hold the virtual grounds at their bias cell's vgcm, the level
  the whole modulator holds them at (mod bench, vg_shift_mv); the fixture's levels are printed beside as a check
  of the fixture only.

- **OTA1 gain 48.5 to 49 dB against 60 dB.** In this kit the NMOS sinks give gm/gds of only about 25 whether L is
  1.5 or 3 um, and the cascodes 18 to 22, which capped the folded cascode near 49 dB. Attempts (ota1 bench, tt /
  slow / fast; settle bench at slow): (1) gain boosters on the NMOS cascodes (PMOS pair, NMOS mirror) at 60 uA, no
  gate capacitor: 64.1 to 65.8 dB at tt but PM 55 to 56 deg (44 and 34 deg at 120 and 240 uA): the floating
  cascode gate followed the folding node through Cgs; (2) 0.3 pF on each cascode gate, 60 uA: 64.1 / 62.3 / 65.1
  dB, PM 64.8 / 63.6 / 64.1 deg, but settle 0.348%: during the step the slewing side's cascode cut off, its booster
  pulled the gate ~0.1 V low and recovered slowly; (3) 120 uA: settle 0.136%, with the outputs' common mode at
  0.73 V against vcm 0.54 V before the step (next note); (4) a cross-coupled PMOS pair on the folding nodes in
  place of boosters: 59.4 / 58.8 / 59.8 dB, PM 59.8 deg at fast, dropped. Fix: boosters at 160 uA with a replica
  of the folding node as their reference and a 0.3 pF MIM on each cascode gate: 62.8 / 61.7 / 63.3 dB, PM 62.8 /
  62.3 / 61.6 deg, CMFB PM 87 to 89 deg, settle 0.0164% at slow (schematic s1net); 1.74 mA at tt (was 1.40).
  Open: PM under the plan's 65 deg (the locked row is 60); the booster's own offset, about 0.19 mV sigma at the
  input by estimate, not simulated alone (the s1_offset bench holds it); at slow the booster tail is in triode
  (Vsd 0.11 V, ~135 uA of 160).
- **Outputs' common mode 0.15 to 0.19 V above vcm (cause found).** The switched-capacitor CMFB holds the outputs'
  mean at vcm + (cmc - vbp), and with 60 um PMOS source halves the amplifier's current balance needed cmc well off
  vbp: 0.73 V at slow against vcm 0.54 V, 0.81 V at fast against 0.66 V (a 40-cycle scratch run of the modulator
  at fast: OTA1 0.809 V, OTA2 0.786 V, cmc 0.96 V). It cost the cascodes their headroom on the high side. Fix
  (OTA1): source halves 48 um, so that cmc sits near vbp (0.48 V at slow with the boosters). OTA2 keeps its sizes.
- **OTA2 gain 47.2 to 47.7 dB against 50 dB.** Fix: input pair 60 -> 150 um (W/L 500) and L = 0.6 um cascodes
  (NMOS 60 um, PMOS 120 um), same current: 50.9 / 51.2 / 51.2 dB, PM 72.8 to 74.3 deg, crossover in transfer 209
  to 239 MHz (the plan's 200 MHz at fast is only just met).
- **OTA2 gain 48.0 / 48.4 dB at ss 85 C and ff 85 C wcs, 1.08 V (crossed corners).** Operating points of the
  ota2 bench's open-loop copy (scratch deck, ff 85 C 1.08 V wcs): the outputs' common mode is not the cause
  (0.495 V against vcm 0.54 V; forcing it 50 or 100 mV higher gave +0.4 and +0.6 dB), nor the PMOS side
  (cascode gm/gds 76, its side's resistance ~2.2 Mohm); the NMOS side is: folding node 0.28 V (sink Vds
  0.28 V against Vdsat 0.18 V), cascode Vds 0.21 V against Vdsat 0.15 V and gm/gds 15, sink gm/gds 24, so that
  side was ~0.14 Mohm. A0 is gm1 times the cascode's gain over (gds3 + gds1); the sink's gds goes with its
  200 uA (pair 100 + branch 100). Tried (operating points; PM from the ota2 bench at fast): cascode L 1.0 /
  1.5 um at 100 uA: +0.9 / +1.6 dB, short; branches 50 uA with a fixed source half on vbp: +2.8 dB, but the
  CMFB ran out of range at fast and ff -40 C 1.32 V (cmc at 1.06 V, outputs pinned at 1.06 / 1.12 V): the branch
  current is the difference of the NMOS sink and half the PMOS tail, which moves by about +-15 uA over the
  corners; cascode L 1.5 um (30 um) or 1.0 um (26 um) at 50 uA: PM 50.0 / 61.5 deg at fast (their gate on f1).
  Fix: sinks 150 uA (90 um), branches 50 uA with the whole PMOS source (20 um) on cmc (no fixed half), NMOS
  cascodes 20 um / 0.8 um (the folding node 0.20 to 0.29 V, the rest to the cascode), PMOS cascodes 60 um. ota2
  bench, schematic, `signoff sim`: a0_db 54.02 / 54.19 / 54.20 (tt / slow / fast), 51.28 / 51.19 / 54.43 /
  56.58 (ff 85 C wcs / ss 85 C / ss -40 C bcs / ff -40 C 1.32 V); pm_deg 67.2 / 68.3 / 65.9 and 68.5 / 68.1 /
  67.4 / 65.8; cmfb_pm_deg 79.8 or more; supply 276 to 307 uA (was ~400 uA, 416 uA at ff 85 C). Costs: transfer
  crossover 191 MHz at fast (211 tt, 240 slow; was 209 to 239 MHz); in a full slew the side whose pair
  current exceeds its sink cuts its cascode off and that output rises on the branch's 40 to 50 uA only (a
  common-mode kick that the CMFB takes back). The bench's A0 copy still reads its outputs 60 to 140 mV below
  vcm at 85 C (note "A0 read at the wrong common mode" below): with its outputs held at vcm (scratch operating point) the same circuit gives
  52.1 dB at ff 85 C wcs and 51.4 dB at ss 85 C.
- **Reset devices at the OTA level hid the leaves' layout (design review F10).** A listed parent hides its
  children's layout in the sign-off. Fix: the reset devices are leaf cells ota1_rst and ota2_rst; ota1 and ota2
  are levels of three leaves that the decks include, and the sign-off lists the six leaves (every ota1 figure at tt
  identical before and after).
- **A0 read at the wrong common mode (open, bench).** The ota benches' A0 copy closes the common-mode loop through
  1 Gohm and finds the outputs 65 to 150 mV below vcm at tt (gate leakage, by reading the levels); the transient
  copy does not assert the cell's reset. OTA1's bench: cause and fix in the next note; OTA2's bench keeps 1 Gohm.
- **OTA1's A0 24.9 dB at ff 85 C 1.08 V wcs (crossed corner; cause: the bench).** Operating points of the A0
  copy (a scratch deck of it): cmc at 0.629 V where its DC law asks 0.32 V, 0.31 V across the law's 1 Gohm, so
  about 0.3 nA leaks onto cmc at 85 C (the CMFB's off switches from vbp onto the Cs plate on cmc, the PMOS halves'
  gates); cmc sat 13 mV above vbp, the CMFB half gave less than the sinks left, the outputs fell to 0.25 V and the
  NMOS cascodes had 0.02 V of Vds. The virtual grounds of the AC copies sat at 0.555 V against vgcm 0.376 V, the
  same way (the input pair's gate leakage through 1 Gohm). In the circuit Cs refreshes cmc every cycle (about
  150 kohm): the range of the CMFB is not the cause (with the law held, cmc 0.622 V against vbp 0.616 V). Fix:
  10 Mohm for the law and the virtual-ground holds (benches/ota1.sp, ota1_a0.sp), under 1% of the capacitors'
  admittance at the loops' crossovers: outputs 0.539 V, A0 59.97 dB, PM 64.6 deg there (ota1 bench, schematic);
  at tt, slow, fast PM 62.2 / 61.8 / 61.1 deg (was 62.8 / 62.3 / 61.6 with the levels off), outputs' common
  mode at DC 0.622 / 0.526 / 0.720 V against vcm 0.60 / 0.54 / 0.66 V.
- **OTA1's A0 57.7 dB at ss 85 C 1.08 V (crossed; the circuit).** Device by device (A0 copy, 10 Mohm law): both
  sides near 300 kohm. PMOS: the source halves at Vsd 0.210 V for Vdsat 0.210 / 0.216 V (gds 84 + 100 uS), the
  cascode's gm/gds 57: 311 kohm. NMOS: sinks at Vds 0.208 V (Vdsat 0.18, gm/gds 18), cascode gm ro 15, booster
  gain 6.8 (its tail at Vsd 0.115 V, in triode, 130 of 160 uA, under inputs of 8.5 uA/um at Vsg 0.76 V): 267
  kohm. Attempts (A0 copy at ss 85 C 1.08 V; ota1 bench at fast; settle bench at slow, schematic): (1) booster
  inputs 16 / 24 um: +0.5 / +0.7 dB; with 24 um PM 56.5 deg at fast (the booster loop too fast); (2) the
  replica follower twice as wide (ref +20 mV, more Vds for the sinks): -0.9 dB, the booster's tail lost the
  headroom; (3) booster mirror L = 2 um: +1 dB and +2.8 deg, but settle 0.32% at slow (its slower pole); with
  Cc 0.5 pF 0.38%, with Cc 0.4 pF and 720 um PMOS cascodes 0.046%; (4) PMOS cascodes 720 um: A0 60.3 dB, PM
  63.5 deg at fast, settle 0.066% at slow (their source node: a slow doublet); (5) a shorter PMOS cascode (L = 0.3
  um): -0.3 dB. Fix: PMOS cascodes 480 um in 4 um fingers (Vsg 36 mV lower, sources at 0.246 V, gds 53 + 60 uS)
  and booster inputs 12 um (tail at 0.15 V, booster gain 7.4): A0 60.05 dB
  there, settle 0.0168% at slow (schematic). The faster booster cost 0.5 deg at fast (60.6); a 0.3 pF MIM across
  the outputs (differential only) takes the transfer crossover at fast from 310 to 240 MHz: PM 64.3 deg (hold).
- **OTA1's gain falls with its output swing, under 60 dB at the hot low-supply crossed corners (design review G3;
  open there).** ota1_a0 read A0 at the common-mode point only, while w1 peaks at 0.35 to 0.38 V differential at
  -6 dBFS (the mod bench's w1i_pk_v / w1q_pk_v in CI as review G3 gives them; the logs are not in the repository;
  64-cycle mod_short runs printed 0.301 / 0.320 V at tt and 0.220 / 0.326 V at slow, build/decap_after and
  build/decap_after_slow). Bench: benches/ota1_swing.sp, the ota1_a0 bench's cell and fixture
  held by an ideal DC servo at differential outputs from -0.45 to +0.45 V (10 mV grid), A0 from a 10 kHz
  small-signal run about each held point; row ota1_a0_peak (at least 60 dB, the least A0 over |vout| <= 0.38 V) in
  qmod.toml and sweeps/crossed.toml. Figures, `signoff sim signoff/qmod.toml ota1_swing --corner C --out
  build/swing_sch_C` (sweeps/crossed.toml for the crossed corners), schematic, A0 in dB at 0 / +-0.2 / +-0.3 /
  +-0.35 / +-0.38 / +-0.45 V (symmetric to 0.01 dB): tt 64.67 / 64.26 / 63.47 / 62.59 / 61.71 / 57.87; slow 63.28
  / 62.87 / 62.18 / 61.45 / 60.71 / 56.77; fast 65.57 / 65.14 / 64.24 / 63.23 / 62.29 / 58.65; ss -40 C 1.08 V bcs
  63.61 / 63.23 / 62.64 / 62.14 / 61.71 / 59.77; ff 85 C 1.08 V wcs 61.83 / 60.16 / 55.64 / 51.74 / 49.09 / 42.49;
  ss 85 C 1.08 V 60.25 / 59.50 / 57.59 / 55.39 / 53.45 / 47.28; ff -40 C 1.32 V 68.15 / 67.82 / 67.30 / 66.84 /
  66.42 / 64.38. The drawn cells (a scratch copy of qmod.toml and of crossed.toml giving ota1_amp, ota1_cmfb and
  ota1_rst their joined extractions, build/swing_lay_C) read the same to 0.05 dB (a0_peak 61.70 / 60.71 / 62.27
  at tt / slow / fast, 61.71 / 49.06 / 53.45 / 66.42 at the crossed corners): the extraction is capacitance only.
  The locked corners hold, slow the least (60.71 dB at +-0.38 V); ff 85 C 1.08 V wcs and ss 85 C 1.08 V miss. Cause
  (a scratch operating point of the ss 85 C 1.08 V run's deck, schematic, outputs held at +0.38 V): both cascodes
  leave saturation on the side that swings towards them: the low output (0.340 V) leaves the NMOS cascode 0.130 V
  of Vds against its 0.155 V Vdsat (folding node at 0.210 V; gds 0.26 to 0.50 mS), the high output (0.720 V) leaves
  the PMOS cascode 0.116 V of Vsd against 0.150 V (its source node at 0.837 V; gds 0.064 to 0.44 mS); the
  boosters move their gates by 10 to 13 mV and cannot take that back. A0 is under 60 dB beyond +-0.206 V at ff
  85 C 1.08 V wcs and +-0.126 V at ss 85 C 1.08 V (the runs' written grids, interpolated), and at ss 85 C 1.08 V it
  is only 60.25 dB at zero swing: a smaller stage-1 swing (review G3's lower stage-1 scaling, CF1 larger and c1
  re-derived) would have to take w1's peak to about half at the first corner and a third at the second, so the
  gain at the common-mode point has to rise there as well. Not mended here (a crossed-corner miss is reported;
  OTA1 and the loop's capacitors unchanged). The bench's outputs' common mode sits +25 / -11 / +64 mV from vcm
  at tt / slow / fast and within 0.3 mV of that over the swing (outcm_pk_mv; the same fixture law as ota1_a0,
  whose a0_db the bench's a0_0_db repeats: 64.665 dB at tt both, `signoff sim signoff/ota1.toml a0 --schematic`,
  build/a0_sch_tt). The servo holds every grid point within 5 uV (hold_err_mv). Every operating point of every
  run went through ngspice's gmin stepping, and 1 to 8 of a run's 182 through source stepping after gmin
  stepping failed; each converged (the bias cell's rppd warns of its vmax during the steps).

## Comparator, ladder, clock buffer, drivers (comp, ladder, clkbuf, swdrv)

- **Decision at slow 1.42 ns against 1.0 ns.** At ss, -40 C, 1.08 V, Vtn + Vtp is about VDD, so the StrongARM's
  latch sat in weak inversion at its metastable point and regenerated slowly (tau ~0.2 ns); resizing moved it
  between 1.2 and 1.8 ns. Fix: a double-tail core (a PMOS pair integrating onto drains reset to VSS; a latch with
  NMOS inputs on those drains, outputs reset to VDD, its inner nodes joined in reset; a NAND output latch), which
  regenerates from full gate drive: 0.80 ns at slow, 0.37 tt, 0.24 fast; 11 to 20 uW (`comp` bench). On the way
  (comp bench, slow): a latch with a clocked NMOS tail fired before the first stage had any signal and decided
  1 mV the wrong way; inner nodes left floating kept the last decision (0.15 V apart) and decided wrongly; reset
  to VDD, the output latch's state still put 6.8 mV at the latch (fix: the output-gated NMOS at the bottom of
  each stack), 0.93 ns; then 4 um latch inputs, 4 um pair, inner nodes joined, latch 3/1.5 um and 1 um keepers,
  one at a time, 0.80 ns. The settle bench at slow then read PL to DAC bit 1.08 ns (dac_margin 3.42 ns).
- **Thresholds +-vth move inwards by 4 to 7 mV (open).** With the double-tail core and no mismatch: 4.5 mV at slow,
  7.3 mV tt, 4.5 mV fast. The first stage's turn-on lifts both inputs by about 0.1 V, and the kick reaches the two
  left plates through switches of unequal resistance (taps at 0.48 and 0.60 V), where it becomes differential.
  20 um tap switches moved it to -1.4 mV but loaded the stage-2 output beyond 60 fF; cancelling dummies
  over-corrected (-14 mV at 2 um). None kept; within the 10 mV budget, and the loop shapes it.
- **About 0.5 mV of memory from the output latch (open).** At constant input the zero comparator alternated
  between 2.0 and 2.5 mV and held at 1.5 and 3.0 mV; with the latch replaced by equal loads it flipped once.
- **KLU lost one sample's operating point.** With KLU in the configuration's options (for the whole-modulator
  run), comp_offset's mismatch sample 5 at slow failed at the initial point ('timestep too small' on vdd) in CI
  on a fresh clone, which voided the four comparator-offset rows. Fix: the bench asks for the sparse solver
  itself; sample 5 then reads as in the previous CI run to the last digit (10.352 / -2.1084 / -5.01057 mV).
- **Offset over mismatch (design review R4).** benches/comp_offset.sp: the three comparators of a channel on one
  ladder, each input searched per cycle against its decision (12 mV first step, shrinking by 0.75 a cycle, 22
  steps); 16 samples at slow: sigma 6.7 / 3.3 / 5.4 mV (-vth / 0 / +vth), worst 16.0 mV, against 10 mV sigma.
- **Level-dependent offset.** The tap switches and the right-plate resets opened on the same ph2 edge, and at
  slow the mid-rail tap switch opened first. Fix: local inverters delay the tap switch by one gate.
- **Tap sampled incompletely, 1 to 2 mV of memory.** tau of tap switch, Cs and reset was 1.3 to 1.6 ns at slow.
  Fix: tap gate 5 -> 10 um, reset 1 -> 2 um, Cs 51 -> 40 fF; about 0.9 mV of memory remains after a full-scale
  step with the ladder's 5.4 kohm in the loop (open).
- **Input switch too slow.** 2/2 um gates at 0.6 V at slow. Fix: 6/6 um.
- **d1/d2 left without reset** (for speed) gave 1 mV of memory through the input pair's gate capacitance.
  Reverted: every inner node is reset.
- **Clock edges of 250 to 290 ps.** A single 50 um PMOS finger had a third of its drive, and P:N = 2 was weak.
  Fix: fingers of 10 um or less, P:N = 2.5. (At ss, -40 C, w = 50 um with ng = 1 gave 1.73 mA, with ng = 5
  6.16 mA.)
- **PL shorted to the latch rail.** ngspice ignores case, so the top level's net `pl` was the port `PL`: the
  comparators were clocked by the bench's PL directly, 0 ps behind it. Fix: the rails are named phl, phlb.

## The whole modulator (spice/qmod.spice, benches/mod.sp, settle.sp)

- **No operating point.** Every phase was low at t = 0 (the bench's P1 rose from 0), so every switched plate
  floated; the CMFB node had no DC path; the transient stopped at once ('timestep too small' at the first
  point). Fixes: the benches start in phase 1 (P1 and P1D high at t = 0) and in reset; the OTAs' reset holds
  their outputs at vcm and cmc at vbp; `rshunt = 1e12` (1 Tohm from every node to ground, about 1 pA, well below
  the kit's junction leakage) gives the remaining capacitor-only nodes, such as the bootstrap capacitors'
  plates, an operating point.
- **Too slow to simulate.** With `method=gear reltol=1e-4` (the kit notes' cure for 'timestep too small') four
  reset cycles at slow took 81 s (600 time points a cycle), so 264 cycles would take about 90 minutes; 20 cycles
  had not finished after 9 minutes. Trapezoidal integration with reltol = 1e-3 took 143 s for 20 cycles
  (7.2 s a cycle: about 32 minutes for 264), but the whole run at tt had not finished after 45 minutes (tt is
  slower than slow: sharper edges, more time points). A 2 ns largest step stopped with 'timestep too small'.
  Step: reltol = 1e-3, largest step 1 ns (and the integration method of the next note). Open: with gear
  integration the first 30 cycles take 7 minutes at slow and at tt, but the whole run had not finished after
  90 minutes at slow or fast, against the plan's 40 minutes a corner (R10), so the function rows are not
  measured yet. The logic (qseq 554 devices, swdrv 192, clkbuf 60) is 60% of the 1,350 PSP devices that each
  iteration evaluates; the next steps are fewer devices in the logic and drivers, and finding the device
  evaluation behind the next note's failures, which would let the faster trapezoidal integration run.
  Followed up in "The 264-cycle run does not fit 40 minutes a corner" below.
- **'Timestep too small' on vdd during a comparator decision.** With trapezoidal integration and reltol =
  1e-3, the slow run stopped 1.3 ns after PL in cycle 2 and the fast run 0.3 ns after PL in cycle 48, each
  while the StrongARMs regenerated and their SR latches flipped, with vdd the node in trouble and the step cut
  to 1.25e-21 s (Newton failing at every step size). Replacing the supply's 127 x 127 um cap_cmim (55 mohm in
  series against 26 pF, a 1.4 ps pole) by an NMOS gate capacitor let the fast run pass that point, but the slow
  run then stopped in cycle 12. abstol, vntol, gmin and chgtol did not move the failure; looser reltol made it
  come sooner; trtol = 1, gear integration, and rshunt = 1e9 with gmin = 1e-10 each passed it. Cause not found
  (a device evaluation that fails at one bias, most likely, since a smaller step never helps). Fix: gear
  integration with reltol = 1e-3 (the faster of the two that passed: 10 cycles at slow in 2 min 19 s against
  3 min 16 s with trtol = 1). Open: the cause; the run time (R10) is over the plan's 40 minutes a corner.
- **The whole-modulator run stopped short under one solver or the other.** With this commit's OTA1
  (PMOS cascodes 480 um, booster inputs 12 um, 0.3 pF across the outputs), OTA2 (50 uA branches) and stage-2 DAC
  (reset to the references' midpoint), the mod bench at slow (CI on a fresh clone, 2026-12-21 13:07) stopped with
  'timestep too small' on vdd 3.83 ns in, while the tt and fast runs went on. Scratch copies of that deck, 15 ns,
  directly in ngspice: the same stop with the deck as written; no stop with any one of the three blocks put back
  to its previous netlist, nor with the sparse solver in place of KLU (the same circuit). A failure that any small
  change of the circuit moves is the solver's, as before (comp_offset's sample 5 under KLU). First fix: the sparse
  solver for every bench of qmod.toml and sweeps/crossed.toml (KLU's saving is in the matrix factoring, a few per
  cent of a run). The next CI run (fresh clone of e6dec97, 14:00) then stopped the mod run at fast with 'timestep
  too small' on vdd at 169 ns (cycle 11) under the sparse solver, where the KLU run of the first CI had gone on
  for 57 minutes. Fix: the mod and mod_short decks check the end of their transient; a run that stops short is
  made again once with KLU, and one still short prints no figure (before, a short run printed zeros for the
  virtual grounds' shift, which the vg_cm row would have taken as met). A 15 ns copy of the slow deck that stops
  under KLU at 3.83 ns, with the check asking for the sparse solver on the second run, ran to the end. Open: the
  cause of the failing Newton steps (the earlier notes: a device evaluation at one bias, most likely).
  Then CI on a fresh clone of 9002520 (the sparse solver first) ended SIGNOFF FAIL on qmod's spec after 107
  minutes; its log on record holds only the last lines, so which row failed is not known here (the mod run at
  slow, which had not ended after 80 minutes in the run before, is the likely one). Second fix: the mod and
  mod_short decks ask for KLU with cshunt = 0.01 fF (a capacitor from every node to ground; the line is in their shared fixture, mod_fixture.inc). A 6 ns copy of the
  slow deck under KLU stopped at 3.83 ns as before (43 s); with cshunt, with a 20 ps largest step, or with
  XMDD (the supply decap's gate capacitor) as an ideal capacitor it ran through. The whole 264-cycle runs with
  KLU and cshunt, directly in ngspice on the CI run's netlists (OTA1 from its schematic), eight runs on eight
  cores: tt 90 min (269,099 iterations, 70,492 time points), slow 84 min (cshunt 1e-16: 86 min), fast 90 min,
  none short; sign_db 78.3 / 72.7 / 78.6 dB, power 5.14 / 4.23 / 6.07 mW, vg_shift 10.3 / 0.71 / 18.3 mV (tools/
  spectrum.py on each run's codes). A short run is made again with the sparse solver.
  With OTA1's input pair in ten units a side (the stage-1 offset's attempt 1) the fast run of CI (fresh clone of
  5aa2ddb, 19:52) stopped at 168.958 ns, 2.95 ns into cycle 11 (PL's rising edge), under KLU with cshunt, and the
  sparse solver's second run stopped at the same time point: five 'singular matrix: check node
  n.xq.xs2i.xrln.nr1#i1' warnings (an internal node of the kit's rppd model, r3_cmc, in stage 2's references'
  midpoint divider) come just before 'timestep too small' on vdd. The same netlist without the units had run
  through at fast; the units were taken out again. A 172 ns copy of that fast deck (directly in ngspice, one
  core) stopped at 168.958 ns in 194 s as CI's had; with 1 pF from each stage-2 lcm node to ground it ran through
  (219 s). Open: lcm has only the divider's 5 kohm and the reset switches' junctions on it, and the DAC plates'
  reset swings it; a capacitor there must not leave a code-dependent error at the end of the reset (1 pF against
  about 150 fF of plates: ~26 mV at first, a 5.8 ns recovery), so the choice (a larger capacitor, or lcm from VCM)
  waits for a run of the whole modulator at the three corners.
- **The slow run stopped at its first comparator decision again: the front ends start balanced (cause found).**
  With the sequencer's output as the DAC's level (six more cells, design review G11) and the retry gone (one solver
  a deck, G8), CI on a fresh clone of ec1d7f2 ended SIGNOFF FAIL on qmod's spec: the mod run at slow stopped with
  'timestep too small' on vdd at 3.84 ns (the first PL's decision) under KLU with 0.01 fF cshunt. Copies of that
  run's deck (plain ngspice, the full record's tran line, so that the step control is the run's own): 0.1 fF cshunt
  stopped at 3.67 ns, itl4 = 40 at 3.67 to 3.84 ns, chgtol 1e-12 at 18.5 ns, the sparse solver with 0.01 fF at
  3.77 ns; 35 ns copies, whose largest step is the tran line's length over 50, passed or stopped with no pattern.
  The cause: at t = 0 the comparators' front-end plates hold the operating point's charge, the same on both sides
  (the right plates float in phase 1 and the operating point sets them alike), so at cycle 0's PL all six
  comparators start from an exact balance, whatever their inputs, and the solver stops as the six latches leave it
  (the double-tail core had survived it until the sequencer's load on the latches changed). The same stop hit the
  settle bench's first timing run (3.73 ns). Fix (bench, not circuit): PL's first pulse is in cycle 1, after a
  phase 2 in which every front end has sampled its taps (mod_fixture.inc, benches/settle.sp); a real modulator's
  first cycle after power-up does not matter, and its latches are never exactly balanced. The solver stays KLU with
  0.01 fF cshunt. The three whole-modulator runs then ran through (mod, `signoff sim ... --corner`, clones of
  ec1d7f2 with the fixture changed, several runs on the machine): sign_db 78.2 / 71.1 / 74.8 dB at tt / slow / fast
  (slow from a plain ngspice copy of the signoff deck and tools/spectrum.py on its codes), power 5.33 / 4.37 /
  6.32 mW, vg_shift 10.2 / 0.75 / 18.2 mV, 27.6 / 20.8 / 27.6 minutes.
- **Every whole-modulator run simulated twice** (design review F1). signoff runs a deck as `ngspice -b`, where
  a `.control` block's `run` simulates and the dot `.tran` line is simulated again after the block; dot `.meas`
  lines are then evaluated a second time, and a `param` measure prints 'failed'. Fix: the mod, mod_short and
  settle decks have no dot analysis and no dot measure; the transient runs in the control block (its length
  through `.csparam`, since a control block sees no `.param`) and every figure is taken there. A 14-cycle
  check of the mod_short deck through `signoff sim` at tt showed one "Initial Transient Solution" and each
  figure once. The common-mode measures now average `let` vectors, which needs no probe sources.
- **The 264-cycle run does not fit 40 minutes a corner (open).** Scratch runs of the mod deck, 24 cycles at tt,
  one thread, run directly in ngspice with `rusage all` while two to eight other runs shared the machine
  (times move by up to 30% with that load; Newton iterations and time points do not): device evaluation
  (the 'Transient load time') is 88 to 90% of every run, so the time is the number of PSP instances times
  the Newton iterations. The first circuit: 1,310 PSP instances, 25,451 iterations (6,590 time points, 1,409 of
  them rejected, about 210 accepted a cycle), 537 s with the sparse solver and 505 s with KLU. About 140 of the
  210 points a cycle sit within 0.5 ns of the 14 breakpoints that the five bench phases' 100 ps edges set: at
  each breakpoint ngspice restarts at first order with a tenth of the gap to the next one. Levers, each on the
  same 24 cycles:
  - fewer devices (the sequencer of two flip-flops, 1,022 instances): 25,510 iterations, 358 s, the same codes
    and integrator states within 0.3 mV. Kept.
  - KLU: the solve time halves (10.7 to 4.9 s of 537 s), and 24 cycles at tt ran; but the 264-cycle run at
    slow stopped with 'timestep too small' 0.8 ns after the first PL (CI run on a fresh clone), where the same
    deck with the sparse solver went on to cycle 61 (next note). Not kept for the whole-modulator runs (the settle bench keeps it).
  - reltol 2e-3: 19,461 iterations (-24%), but the codes changed from cycle 14 on and the integrator states by
    up to 115 mV. Not kept.
  - trtol 14 (twice the truncation-error allowance): 19,774 iterations (-22%) and the same codes over the
    24 cycles on the first circuit, but on the new sequencer's netlist the codes changed from cycle 13, and the
    264-cycle run at tt stopped in cycle 11 with 'timestep too small' (next note). Not kept.
  - trtol 30, chgtol 1e-13, and trapezoidal integration (xmu 0.45): 'timestep too small' in cycles 0, 17 and
    (in the review's runs) 247. Not kept.
  - clock edges without breakpoints (the five phases as behavioural sources of tanh edges, the same 50% points
    and 80 ps from 10 to 90%, through the same 50 ohm): 81 time points in the first cycle against 180, but
    every such run stopped with 'timestep too small' within 2 to 18 cycles, with reltol 1e-4, trtol 3, itl4 40,
    gmin 1e-10 with rshunt 1e9, abstol 1e-9, the sparse solver, or a largest step of 0.25 ns (which also took
    13 Newton iterations a point). Not kept.
  With 1,022 instances and about 1,060 iterations a cycle, the 264 cycles take about an hour a corner on this
  machine. What would bring it within 40 minutes: a simulator that bypasses the evaluation of devices whose
  terminal voltages have not moved (the OSDI load routine read in ngspice's public source evaluates every
  instance at every iteration), or one that restarts a failed Newton iteration from the last accepted solution (next note), which
  would let the breakpoint-free edges or a looser truncation bound run.
- **The drawn s1net made every run 1.6 times slower (mended in part).** With the extracted s1net a 24-cycle run
  at tt (deck as signoff writes it, run directly in ngspice, `rusage all`) took 594 s (25 s a cycle; 113
  minutes for 264 cycles): Magic extracts each finger as a transistor of its own, 334 PSP instances where the
  schematic has 84 (1,316 in all), and the matrix grew to 4,738 equations, its factoring 92 s of the 594. A
  profile (perf, 6 cycles) put 65% of the time in the PSP model's evaluation (psp103.osdi and the maths
  library under it). Fixes: (1) tools/merge_fingers.py joins each device's fingers (same gate, bulk, model,
  length and source/drain pair) back into one instance with the summed width, ng and junction areas, keeping
  every extracted capacitance (`make extracted`; qmod.toml's `extracted` key): 1,066 instances, 3,988
  equations; (2) KLU: factoring 92 s to 17 to 21 s. Together 594 s to 410 s on the same 24 cycles; KLU alone
  gave the same codes and integrator states within 0.3 uV, the merge the same codes for 13 cycles and then the
  loop's own divergence (states within 6 mV at cycle 23, as any change of the netlist gives). KLU's old failure
  at slow (first PL) does not recur with the double-tail comparator: 40 cycles at slow ran through (986
  Newton iterations a cycle). Tried on the same 24 cycles and not kept, by Newton iterations against 25,216:
  abstol 1e-9 and 1e-10 (-1%), vntol 1e-5 (-1%), 200 ps bench edges (-1%), a largest step of 2 ns (0%),
  trtol 10 (-10%, but the truncation bound is what stopped earlier runs). The points sit on the circuit's own
  events (about 36 a cycle at P1's rise, 33 at the decision, 77 at the phase change, 38 at P2's fall), not on
  the bench's edges. The whole 264-cycle runs then took 47 to 49 minutes a corner in CI on a fresh clone (11 s a
  cycle: the 24 cycles' reset and start cost more a cycle) and 58 to 60 minutes in `signoff sim` runs sharing the
  machine. Open: the plan's 40 minutes a corner.
- **'Timestep too small' whenever a Newton iteration fails (open, the review's F4).** The failures of the
  previous note share a pattern: a step that lands on a fast event (a comparator decision, a clock edge
  without a breakpoint) fails to converge, and every shorter retry fails too, down to 1.25e-21 s, with vdd
  named as the node in trouble; at a step of 1e-21 s the capacitances alone should pin every node. A run
  saved just before one such failure (breakpoint-free edges, 14.06 ns) shows every node within the rails and
  nothing moving; the resistor models then warn of voltages beyond their range. Read in ngspice's public
  source (a newer version than this build's): the transient loop cuts the step by 8 after a failed Newton
  iteration and sets the prediction mode, and the OSDI load routine evaluates its devices at the circuit's
  last solution vector (`prev_solve`) whatever the mode. If that vector still holds the diverged iterate, a
  retry fails at any step, which fits what was seen; it was not shown directly (no debug build), and the
  built-in models' handling of that mode was not read. Not fixed: gear with the default truncation bound,
  the sparse solver and breakpoints at the clock edges ran the 264 cycles at tt and fast in CI, but at slow it
  stopped in cycle 61 (924.47 ns, 0.9 ns after PL, during a comparator decision; 4,076 s CI run, and the same
  point in a second CI run on two cores: the run is deterministic). Three attempts at slow on the same deck,
  each a full 264-cycle run directly in ngspice: itl4 = 60 (sixty Newton iterations before a step counts as
  failed) stopped at the same point; rshunt 1e9 with gmin 1e-10 (which the review saw pass a trapezoidal
  failure) stopped in cycle 237 (3.58 us); trtol 3.5 (half the truncation-error allowance) ran all 264 cycles in 88 minutes (with
  other runs on the machine): sign_db 74.7 dB, amplitude 0.1997 V (-6.03 dBFS), power 3.76 mW, vg_shift 16.8 mV,
  peak swings w1 0.33 / 0.35 V and w2 0.23 / 0.24 V (I / Q), by tools/spectrum.py on that run's codes. So the loop
  converts at slow on transistors; what stops the CI run is the simulator. Next: trtol 3.5 at every corner
  costs about a third more time a run, against a budget already missed, and was run at slow only.
- **The slow run's stop is a balanced comparator leaving its metastable point (cause found, with the first
  comparator).** After the bootstrap change (s1net) the same slow deck stopped at 65.36 ns (cycle 4, 2 ns after
  the first PL after reset) instead of cycle 61: the stop point moves with any change. The deck cut to 70 ns
  (only its first step differs) stopped at 4.06 ns, 1 ns after the first PL; with every node saved, the six
  comparators' SR-latch outputs all sat at 0.85 V and moved together (q and qb both mid-rail): in cycle 0 every
  comparator's inputs are exactly equal (the front ends hold the operating point's charge), as comparator 1's
  are through the reset cycles (w2 is exactly zero). Options on that 70 ns deck (scratch): abstol 1e-10 and
  itl4 100 stopped at 4.06 ns, vntol 1e-5 at 65.36 ns; trtol 3.5, chgtol 1e-12 and maxord 1 ran through. One
  StrongARM input device 8.1 um against 8 um (a systematic offset of a fraction of a mV) ran the 70 ns deck and
  the full deck past 130 ns. With the double-tail comparator (next section's notes) and no such offset, the 70 ns
  deck and the full deck to 200 ns ran through, and so did CI's whole 264-cycle run at slow on a fresh clone
  (started 2026-12-21 01:49, boosted OTA1): sign_db 75.2 dB, 84.5 minutes. Reading: the solver fails as a perfectly balanced latch leaves its metastable point; the
  double-tail core resets its latch to VDD and starts it from full gate drive, which it survives.
- **vg_cm at fast: not the ratio that sets vgb.** The review read the 26.9 mV at fast as vgb set from vgcm by a
  resistor ratio against a step of vref/2. A 40-cycle scratch run of the modulator at fast (the mod_short deck,
  cycles 32 to 39) read vgcm - vgb = 0.2015 V (vref/2 = 0.2 V), so the ratio is right there. What it showed: (1)
  stage 2's virtual grounds float through phase 1 and follow OTA2's outputs through CF2, whose common mode rose
  ~80 mV in phase 1, 130 mV above vcm (the CMFB offset of the OTA notes); (2) c1's left plates float in phase 2
  (a shorted pair), so in stage 2 only the 3 DAC units (150 fF against CF2's 350 fF) pull the virtual grounds
  back, to vgb + vref/2 = 351 mV against vgcm 355 mV; at the end of phase 2 they sat at 383 mV (+28 mV);
  (3) vgcm and vgb were still rising (318 to 355 mV and 122 to 151 mV over cycles 30 to 39): the
  switched-capacitor loads push charge into both, and vgcm's follower sinks only 20 uA. The OTA1 source halves
  now put cmc near vbp (OTA notes); OTA2's CMFB offset is unchanged. Figures after that change: README.
- **vg_cm: met at the three locked corners; OTA2's outputs at vcm did not bring stage 2's grounds in.** The whole
  264-cycle runs of this circuit (`signoff sim`, KLU, merged s1net extraction) read 18.7 / 17.6 / 22.4 mV at tt /
  slow / fast over the last 16 cycles (the earlier 26.9 mV at fast was the circuit before OTA1's source halves
  were mended); it still misses at the crossed corner ss -40 C bcs (32.2 mV, crossed notes). OTA2's outputs sat
  +66 / +4 / +95 mV from vcm at tt / slow / fast (its bench's transient copy, end of phase 1), and no fixed width
  of its source halves can balance all three corners: the branch needs 77 to 85 uA while the tail moves from 193
  to 246 uA with vgcm and VDD; an operating-point sweep with the CMFB's ideal law put the balancing width at 10,
  16 and 7 um (tt, slow, fast). Attempt 1 (a scratch branch, not taken into the circuit): the CMFB's reference
  from a 1/10 replica of one amplifier half (20 uA; its steered source diode-connected through its cascode, node
  vcr, 0.1 pF), Cs charged to vcm - vcr, reset holding cmc at vcr: outputs within -1.3 to +5.0 mV of vcm at
  every corner, A0 50.58 / 51.06 / 50.74 dB, PM 73.5 deg or more, transfer crossover 205.8 MHz at fast (ota2
  bench, schematic). The whole modulator at fast (mod_short, 8 + 64 cycles, `signoff sim`): vg_cm 27.3 mV
  (stage 2; stage 1 2.1 / 2.6 mV); a 24-cycle scratch run with levels four times a cycle: OTA2's outputs now
  average +2.5 mV from vcm, but stage 2's grounds average +34.8 mV (+13 mV at the start of phase 1, +42 mV at
  the start of phase 2), vgcm - vgb reads 187 to 194 mV (not 200: vgb rides up under the DAC's reset charge,
  +6 to +13 mV at the grounds), and c1's left plates (floating in phase 2) jump +50 mV when phase 2 starts, of
  which the right plates' rise explains 38 mV: a step on that floating node reaches the grounds multiplied by
  about ten (c1 against the node's parasitic). At slow the same branch's mod_short stopped in cycle 0 (the
  balanced-comparator failure of the notes above) with the sparse solver, and ran through with trtol 3.5: 17.8
  mV. Not taken into the circuit this time: it misses the row, costs 20 uA an OTA2, and a whole-modulator run
  at slow was not made on it. Next attempts: hold vgb against the DAC's reset charge, give c1's left plates a
  defined common mode in phase 2, trim the short's gate injection (XMSHN/XMSHP).
- **vg_cm at ss -40 C bcs: the DAC's reset level, not OTA2 (cause found).** Stage 2's grounds have no
  common-mode feedback: they float with OTA2's outputs through CF2 in phase 1, and in phase 2 the charge that
  each source brings sets their level; over a cycle only the DAC brings a defined one, pulling the grounds to
  vgb + vref/2 (left plates VREFN to vcm, right plates vgb to the grounds). A scratch run of the mod_short deck
  at ss -40 C bcs (direct ngspice, 72 cycles, levels read in cycles 60 and 61, circuit of main): vgcm 0.263 V,
  vgcm - vgb 160.6 mV (vgb is 0.4 vgcm by a resistor ratio, exact only at vgcm = 0.333 V), so the DAC's level is
  vgcm + 39 mV; the grounds sit at +37 mV through phase 2 and follow OTA2's outputs' common mode in phase 1
  (+13 mV 1 ns in, +42 mV at the comparators' latch, +28 mV at the end); average +31.8 mV (vg_i2). OTA2 is not
  the cause: the same run with the mended OTA2 (OTA notes) read 31.5 mV.
  Attempt 1 (s2net): each DAC unit's p and n left plates shorted in phase 1 (one was at VREFP, the other at
  VREFN, so they should meet at vcm), right plates to vgcm. mod_short, schematic, `signoff sim`: vg_cm 0.86 /
  0.68 mV (I / Q stage 2) at fast, but -25.3 / -25.5 mV at ss -40 C bcs (sign_db 44.2 dB). Cause (scratch run
  of that circuit): the shorted pairs float, and the right plates step from the grounds to vgcm after the left
  plates are released, so the pairs sat 41 mV above vcm in phase 1 and the DAC no longer held any common mode:
  the charge of the switches on those pairs accumulated from cycle to cycle until the weak paths (plate
  parasitics) took it back.
  Attempt 2, taken (s2net): the six left plates go in phase 1 to lcm, the midpoint of VREFP and VREFN (two
  10 kohm rppd, 20 uA a channel from the references; 4 um + 4 um transmission gates at mid-rail), the right
  plates to vgcm: the DAC now holds the grounds' common mode at vgcm, independent of vgb (s2net no longer uses
  vgb). mod_short, schematic, `signoff sim`: ss -40 C bcs (sweeps/crossed.toml) vg_i2 / vg_q2 1.58 / 1.07 mV,
  vg_shift_mv 9.14 mV (stage 1's 9.14 / 8.83 mV is now the larger), sign_db 46.2 dB, 4.15 mW; at the locked
  corners (signoff/qmod.toml) vg_i2 / vg_q2 9.63 / 9.37 mV at tt, 0.12 / -0.58 mV at slow, 17.5 / 17.3 mV at
  fast, vg_shift_mv 9.63 / 0.58 / 17.5 mV, sign_db 43.2 / 33.6 / 34.7 dB (46.3 dB at fast with attempt 1), 5.11
  / 4.19 / 6.05 mW. Open: what holds stage 2's grounds 10 to 18 mV high at tt and fast (it follows OTA2's
  outputs' offset from vcm: about +50 / -4 / +90 mV at tt / slow / fast in the ota2 bench's transient copy);
  the 256-cycle mod bench (the locked vg_cm row) was not run on this circuit.
  Reading of the fast residual (scratch run of attempt 2 at fast, cycle 60): the grounds sit +26 mV through
  phase 2 and the DAC's left plates and lcm are at vcm when the right plates open; c1's shorted left plates
  rise 14 mV more than the grounds at the start of phase 2, and in steady state the DAC must return c1's
  charge, so the grounds end at about (c1 / DAC) x 14 mV = +23 mV. Attempt 3, not taken: the short opens on
  ph2 before c1's right plates leave the grounds on ph2d (so that its channel charge would return through c1):
  mod_short vg_i2 / vg_q2 0.32 / -0.21 mV at ss -40 C bcs (sign_db 42.9 dB) but 19.7 / 19.4 mV at fast (was
  17.5). Three attempts made; the row is met at both corners by attempt 2, the fast residual is open.
  sign_db in the 64-cycle record: main's circuit at slow (same deck, direct ngspice) 45.1 dB, vg_i2 17.0 mV;
  attempt 2 at slow 33.6 dB (mirror 4.5 against 1.2 mV, offset 1.8 against 0.2 mV); not analysed (the record
  is 64 cycles; the 256-cycle mod bench was not run).
- **The settle bench's final value was off.** The two runs (normal phase 2, and phase 2 held 65 ns) have reset
  cycles of different lengths, and the value before the step differed by 38 mV; taking both steps from the
  first run's value read 13.9%. Fix: each run's step from its own value before it: 0.70% at slow with
  trapezoidal integration, 0.56% with gear (open: the limit is 0.05%; the 0.14% between the two integrators
  says the figure's own numerical error is not yet below the limit either).
  Superseded by the next three notes (design review F2, F8).
- **The settle figure compared two histories, at a tolerance that did not resolve it.** Fix: one run holds
  cycle 4's phase 2 (P2 rises and is not lowered; every source is as in the normal clocking up to the end of
  the normal phase 2, so that run's value there is the normal one: 332.08220 mV with P2 falling against
  332.08219 mV held, at reltol 1e-5), and a second run on the same history with zero step (the comparators
  kept at the highest code, so array A brings 3Cu (0.4 - 0.4) V) takes out what does not depend on the step:
  0.014 mV over the hold. The bench's figures at slow (`signoff sim`, schematic): error_pct 0.0242% at reltol
  1e-4, 0.0242% at 3e-4 (the same pair at 1e-5 with the sparse solver, computed from written waveforms:
  0.0236%), step 294.9 mV, dac_margin 3.23 ns.
- **The held value does not come to rest, and not through leakage (open).** Charge is conserved on the
  virtual grounds while the output moves (the step-dependent output less 1.64 times the step-dependent
  virtual-ground difference stays within +-10 uV from 74 to 90 ns): no current flows into CF1. What moves is
  OTA1's gain (output over input about 116 at the end of the phase), which follows the operating point once
  the clocks stop: one cycle after reset the outputs' common mode is still 0.73 V against vcm 0.54 V at slow,
  and vbp and vgcm relax. Held 225 ns, the step-dependent part moves 0.55%, so the verdict depends on the
  hold's length (review F8); over holds of 7 to 25 ns it stays near 0.02%. The bench takes the largest
  distance from the end-of-phase value to any value over a 14 ns hold as error_pct, and prints flat_pct (its
  move over the hold's last 7 ns, 0.036%) beside. Cause found since: the outputs' common mode sat at 0.72 to
  0.73 V at slow (the CMFB offset of the OTA notes). With OTA1's source halves at 48 um and its boosters, CI's
  settle run at slow reads flat_pct 0.0010% (the held value flat to 0.005%), error_pct 0.0396%, with the
  extracted s1net.
- **`reset` drops options set in `.control`.** After `alterparam` and `reset`, reltol went back to the
  configuration's 1e-3 (shown on a small RC deck). Fix: the settle bench sets `option reltol` after every
  `reset`.
- **The tighter tolerance ate the bench's time.** Runs at reltol 1e-5 with a 1e-4 check took 18.8 minutes at
  slow, almost all of it in the four reset cycles. Fix: the figure at reltol 1e-4 with KLU, checked at 3e-4:
  9 to 10 minutes.
- **The mod bench's common-mode measures had no vectors.** A `.meas ... AVG par('...')` makes an internal vector
  that the deck's `.save` list leaves out ('no such vector as v(pa_00)'), which voided a 64-cycle run of the
  mod_short bench at tt (`signoff sim`, 32.7 minutes; its codes, read by tools/spectrum.py from the run's folder,
  give sign_db 34.17 dB, amplitude 0.218 V, and the run log power_mw 4.49 mW over the 64 cycles). Fix: bench-only
  B-source probes put each integrator's virtual-ground common mode on a node of its own, and .meas averages those.
  Superseded: the decks now take every figure in the control block (the note on simulating twice above).
- **The settle bench's kick and slew (design review G2), and a stopped run that printed figures.** The bench
  prints kick_pct (the largest excursion of d against the step's direction after P2 rises, in percent of the
  step) and slew_mv_ns (d's steepest slope in the step's direction, grid point to grid point) beside the error,
  from the same runs. A diagnostic copy of the slow deck that stopped with 'Timestep too small' at 3.67 ns still
  printed step_mv = 0 and drift_mv: `linearize` puts a stopped run on the whole grid of its tran line, padded with
  zeros, and an index past a vector's end reads its last value without an error. Fix: each run records whether
  it reached 88.8 ns (before it is linearised), and no figure is printed unless both did.
- **Settle on the step that ends at the swing's peak: 0.0623% at slow against 0.05% (design review G7; open).**
  The bench took its step in the first cycle after reset. It now clocks four warm-up cycles after reset, with
  forced codes that bring the I integrator no net charge, then the largest step (3Cu/CF1 x 0.8 V) in cycle 8
  (benches/settle.sp). The reset itself leaves w1 at about +0.12 V at slow: the outputs' short (a 2u/4u
  transmission gate at mid-rail) against OTA1's output current; a plain ngspice copy of the deck read 122 mV at
  59 ns, inside the reset. `signoff sim signoff/qmod.toml settle --corner slow` (s1net and OTA1 extracted):
  - warm-up codes +1, -1/3, -1, -1/3: the step ran from +0.223 to +0.521 V, beyond w1's measured peak of 0.38 V:
    error_pct 0.0193% (0.0208% at reltol 3e-4), kick 28.8%, slew 229 mV/ns;
  - warm-up codes +1, +1/3, -1, -1/3 (the bench as committed): from +0.124 to +0.422 V: error_pct 0.0623% (0.0652%
    at 3e-4), tail_pct 0.034%, kick 28.9%, slew 230 mV/ns, step 298.7 mV.
  The earlier bench (the step in cycle 4, from the reset's +0.12 V to +0.42 V, the OTAs' common mode still
  settling from reset) read 0.0495%. So the figure is not monotonic in the end point, and on the step that ends
  nearest the measured peak it misses: the row goes back to signoff/pending with these figures. What the warm-up
  changes (the common mode and bias a cycle after reset against four cycles later) is not yet read from the
  waveforms; the next attempt starts there (design review G2: more slew current, or damping of the drawn cell).
- **dac_in_time at 1 mV past each threshold (design review G6).** The settle deck's three timing runs: each
  comparator sees 1 mV past its ladder's nominal threshold (-vth, 0, +vth) in cycle 2, after cycle 1 on the other
  side, through 1 kohm (stage 2's output in hold), and the time from PL to its bit at the drivers is read. A search
  at slow (2 mV steps from 7 mV inside each threshold, 14 runs, 13 minutes: too long for CI) found each bit
  changing first at exactly 1 mV past the nominal threshold, so the bench takes that point directly: t_dac 1.677 /
  1.488 / 1.394 ns for comparators 0 / 1 / 2 at slow, dac_margin 2.82 ns (met; 3.43 ns at 300 mV of overdrive).
  A first version started the timing runs with PL in cycle 0 and stopped there like the whole-modulator run (the
  front ends' balance at the first decision, above); PL now starts in cycle 1 in this deck too.
- **The supply decap's gate was 10 um long, slower than the edges it is for (design review, G3's smaller
  repairs; mended).** XMDD, 1600 um^2 of NMOS gate on VDD, had L = 10 um: the charge reaches the middle of the gate
  through the inverted channel, 2.1 / 2.7 / 3.5 kohm a square at ss -40 C 1.08 V / tt / ff 85 C 1.32 V (the kit's
  model in triode at VGS = VDD, a scratch ngspice deck), with 12.2 to 13.1 fF/um^2, a series time constant
  R_sq C L^2 / 12 of 0.21 to 0.38 ns (the slowest mode, L^2 / pi^2, 0.26 to 0.46 ns), against the clock drivers'
  100 ps edges. The kit's PSP has no non-quasi-static effect, so every simulation credited all of it. Fix: the
  same area in 1 um gates, 160 fingers of 10 um (2 to 4 ps): 19.5 / 20.1 / 20.8 pF at those corners (small-signal
  at 10 MHz, the same deck; 19.6 / 20.2 / 20.9 pF before). mod_short before and after, `signoff sim
  signoff/qmod.toml mod_short --corner tt --out build/decap_before` and `build/decap_after` (schematic blocks,
  s1net extracted): the same codes, sign_db 42.798 dB, power 5.1363 / 5.1364 mW, vg_shift 9.9974 / 9.9982 mV,
  w1 peaks 0.301 / 0.320 V both, 8.8 / 9.4 minutes; at slow (the old cell through a scratch copy of qmod.toml,
  build/decap_before_slow and build/decap_after_slow): the same codes, sign_db 44.448 dB, vg_shift 0.435 / 0.434
  mV: a model without the channel's delay cannot show the change, which is for the drawn cell.
  Then the 1 um gate stopped the whole-modulator run at slow: in a CI run on a fresh clone of 91b3ac7 (OTA1 drawn)
  the mod deck at slow stopped at 3.767 ns, at its first comparator decision, with 'timestep too small' on vdd
  under KLU and again under the sparse solver (no figures). Copies of that run's deck (plain ngspice, the full
  record's tran line stopped at 6 ns): as it was, the same stop at 3.767 ns; the decap's gate at L = 10 um, at
  L = 3 um (534u, 54 fingers), or cshunt 0.1 fF instead of 0.01 fF: each through 6 ns. Earlier the 3.83 ns stop of
  the KLU run also passed with XMDD made an ideal capacitor (the whole modulator's section): the gate's own fast
  channel pole on vdd is what the step control trips on, as the first cut's MIM (a 1.4 ps pole) did. Fix: L = 3 um
  (19 to 34 ps, still well inside the 100 ps edges), the same area.
  CI on a fresh clone of adcbbc6 (the 3 um gate, OTA1 drawn; .ci/run alone on eight cores, empty HOME, 2026-12-22
  05:00, 30 minutes in all, rc 0): all three whole-modulator runs through, sign_db 69.7 / 72.5 / 76.9 dB at tt /
  slow / fast, power 5.33 / 4.36 / 6.32 mW, vg_shift 10.1 / 1.11 / 18.2 mV.
- **The whole-modulator run's time, alone on the machine (met).** The same CI run: 28.0 / 26.3 / 28.2 minutes at tt
  / slow / fast (from each run's deck being written to its log's last write), against the plan's 40 minutes a corner; the
  58 to 62 minutes of CI on 64fe29e were taken with other runs on the machine. CI on two cores was not timed on this
  circuit.

## Stage-1 offset under mismatch (benches/s1_offset.sp, row s1_offset)

- **Over 3 mV in some of the 16 samples (met by attempt 3, below).** CI on a fresh clone (2026-12-21 08:48; s1net's extraction with
  its fingers joined, OTA1 from its schematic): worst 5.65 mV (sample 5), four samples over 3 mV, per-integrator
  sigma 0.69 mV (I) and 1.08 mV (Q). The joined netlist has other draws than the per-finger one (the same
  statistics: a device's sigma follows its whole area), so the samples are not those of the previous CI run,
  where sample 8 read 3.42 mV and sample 13 3.15 mV (the worst two). Split (scratch runs, tt, directly in ngspice on the deck that signoff writes,
  seed 8): the kit's instance switch mm_ok = 0 cannot split a sample, since a device whose draw is skipped shifts
  every later device's draw (a three-device deck showed it); a scratch copy of the kit's MOS mismatch library that
  always draws and then weights each draw by mm_ok gave the kit's own figures with every weight at 1 (3.41795 mV
  for sample 8). With it: s1net's transistors off, offset_i / offset_q -0.368 / -0.683 mV (1.55 mV) against
  -1.478 / +0.857 mV (3.42 mV): s1net's switches carry -1.11 / +1.54 mV of this sample, OTA1 the rest; the 16
  steering switches alone on give +0.32 / +0.46 mV, so other s1net switches carry most of it (reference, bottom-
  plate, bootstrap, reset: not split yet). OTA1 alone (a DC deck of ota1_amp with its bias cell in unity feedback,
  32 seeds, tt, schematic): sigma 0.50 mV, of which the input pair 0.34 mV, the folding sinks 0.34 mV (their gm is
  1.39 times the pair's: the pair runs at gm/Id 15.4, not ~20), the booster mirrors 0.20 mV, the source halves
  0.18 mV, the booster inputs 0.16 mV. Size screens on the same 32 seeds (DC deck only): booster inputs 16u/0.5 and
  mirrors 16u/2: 0.455 mV; pair 400 um: 0.444 mV; both: 0.405 mV; sinks 550u/2.1: 0.479 mV. None was run on the
  16-sample bench, and OTA1's share alone would not bring sample 8 under 3 mV. spice/ota1.spice's comments still
  give the pair gm/Id ~20 and the sinks' offset near 0.15 mV at the input (measured: 15.4 and 0.34 mV); the planted
  cascode-length fault's patch holds those comment lines as its context, so the two change together. The split of
  s1net's share on the joined netlist (next entry) found it small.
- **s1net is not where the offset is; OTA1's amplifier is (open).** Scratch runs of the deck that signoff writes
  (main 5f20324, s1net extracted with fingers joined, tt, directly in ngspice, one core each, ~290 s a run), with
  the weighted copy of the kit's MOS mismatch library. Check: every weight at 1, seed 5 gives 5.6545 mV (CI's sample
  5: 5.65 mV). No mismatch at all (typical models): offset_i / offset_q -0.081 / -0.168 mV (0.37 mV), the systematic
  part. Seed 5: s1net's 84 transistors at weight 0, 5.614 mV; OTA1's devices alone on (s1net, bias, s2net, OTA2 at
  0), 5.666 mV; ota1_amp alone, 5.670 mV (offset_q -2.78 mV; vgqp - vgqn at the end -2.17 mV). s1net's transistors
  alone (OTA1 and the rest at 0), offset_i / offset_q in mV, seeds 1, 2, 3, 4, 8: -0.090 / -0.076, -0.119 / -0.157,
  -0.274 / -0.281, -0.161 / -0.233, -0.065 / -0.075: against the systematic -0.081 / -0.168 and seed 5's +0.03 /
  -0.03, s1net's mismatch moves an integrator by 0.19 mV at most (seed 3), 0.09 / 0.08 mV rms (I / Q) over the six
  seeds, against 0.69 / 1.08 mV sigma in CI's 16 samples (the earlier split, per-finger netlist's sample 8, gave
  s1net -1.11 / +1.54 mV; it was not rerun). By group, seed 3 (one group on, all else at 0): steering alone -0.273 /
  -0.280 (all of s1net's share); reference, bootstrap and IF, bottom-plate, and reset with B's left-plate reset:
  each within 4 uV of the typical-model run. Why: a charge reaches a virtual ground only through a switch on it
  (capacitive coupling of a periodic node gives no net charge over an LO period); all of arrays A's and B's charge,
  whatever its switch, alternates sign with the steering (A straight, B straight, A crossed, B crossed into each
  integrator) and cancels over the four states; what is not chopped is the part of each steering switch's channel
  charge that leaves by the array side at turn-off (drawn from the virtual ground at turn-on, so lost to it),
  different for each of the four switches on a virtual ground. It is the switches' length draws: with the length and
  width draws weighted 0, steering alone in seed 3 reads -0.081 / -0.162 (the systematic): the channel charge goes
  with L, and the kit's 2 nm on L = 0.13 um is 1.5% of it. At ~0.1 mV rms it is not worth a change that costs the
  switch pole (0.172 ns against 0.2) or the phase-2 order, and no change of s1net can bring seed 5 (5.67 mV from
  OTA1 alone) under 3 mV, so s1net was not changed and no 16-sample attempt was run. What sets the worst sample,
  seed 5, offset_q in mV against the systematic (one group of ota1_amp on): input pair -1.60, booster amplifiers
  -0.58, folding sinks -0.48, sources +0.07, cascodes and tail -0.01 (sum -2.60, the whole -2.61). The pair's share
  without its length and width draws (the same draws weighted 0): -0.54, so its length and width draws carry about
  -1.06 mV here: the kit draws dl_mm (2 nm) once an instance whatever its width or fingers, so on one 300 um
  instance of L = 0.3 um it is a W/L mismatch (0.67% a device) that does not shrink with area, only with L (or with
  the pair as separately instanced units, each its own draw). Scratch sizes (the same deviates; weights all 1),
  offset_mv in mV: pair 600u/0.6u (W/L kept): seed 5 3.75 (from 5.65), seed 3 2.48 (from 3.56); pair 600u/0.6u with
  booster inputs 16u/1u: seed 5 3.55, seed 3 2.52; with the sinks 780u/3u as well: seed 5 2.76, seed 3 5.01
  (offset_q +2.38 against +1.57: the sinks' change), and over seeds 1 to 8 0.59, 0.47, 5.01, 0.51, 2.76, 2.83, 2.92,
  2.27 (runs of seeds 9 to 16 stopped once seed 3 failed): a larger gate cuts one draw and can raise another's
  weight, so no size set is shown until it has run on all 16 samples. These gates are four times larger and OTA1's
  to weigh (the pair's capacitance is in the settling budget; the sinks' ratio to the L = 1.5 um bias diode, phase
  margin and A0 need OTA1's benches); none is in spice/ota1.spice. OTA1's offset also reaches the input multiplied
  by (3Cu + C_r)/3Cu, 1.28 (Q) and 1.35 (I) in seed 5 (offset against the virtual grounds' difference at the end),
  C_r the right plates' other capacitance (~95 fF of wiring a node in the extraction, the four 32 um steering drains
  and the right-plate switch): a cut of C_r changes every sample by the same few per cent, not enough. Not a cause,
  but a condition the modulator does not have: with VREFP = VREFN the bench leaves B's right-plate step (vgb to the
  virtual ground, ~0.2 V) uncancelled, and the virtual grounds' common mode falls from 0.34 to 0.28 V (I) and 0.26 V
  (Q) over cycles 2 to 10 (seed 5); with B's right plates reset to vgcm instead (scratch only) seed 5 read 5.41 mV.
- **Attempts on the 16 samples (row s1_offset, tt; OTA1 from its schematic, s1net's joined extraction).** The kit's
  MOS mismatch library (sg13g2_moslv_mod_mismatch.lib with the values of sg13g2_moslv_mismatch.lib) draws each
  instance's w and l once, as agauss(w, 4 nm) and agauss(l, 2 nm), whatever its ng or m, while delvto (2.2 mV um
  PMOS, 3.9 mV um NMOS) and factuo scale with 1/sqrt(m l w): on one 300 um / 0.3 um instance the length draw is a
  0.67% W/L error that no width averages.
  - Attempt 1 (not kept, see its last lines): each side of the input pair as ten instances of 30 um / 0.3 um (ng = 2, 15 um fingers), the
    same 300 um / 0.3 um a side, so that each unit has its own length and width draw, as the units of a drawn
    interdigitated pair have. `signoff sim ... s1_offset --corner tt --out build/off1`: worst 3.76 mV (sample 12:
    offset_i +1.05, offset_q -1.56 mV), 1 of 16 over 3 mV (from 4.99 mV and four), offset_mv 0.46 to 3.76 mV,
    sigma 0.574 / 0.584 mV (I / Q; from 0.67 / 1.07), means -0.05 / -0.43 mV; iq_gain_pct at most 0.124%.
    Other rows (schematic): ota1 bench pm_deg (hold) 67.1 / 68.3 / 64.2 deg at tt / slow / fast (transfer 70.0 /
    72.3 / 67.2), cmfb_pm_deg 83.1 / 87.1 / 85.5 deg, a0_db 64.5 / 63.1 / 65.4 dB (build/off1_ota1_tt, _slow,
    _fast: within 0.1 deg and 0.1 dB of the single instances); settle at slow 0.0186% (0.0184% at reltol 3e-4),
    dac_in_time 3.43 ns (build/off1_settle). Not met, but better in every figure and every block row kept; it was
    taken into spice/ota1.spice and then taken out again: in CI on a fresh clone of 5aa2ddb (19:52) the whole-
    modulator run at fast stopped at 168.958 ns under KLU with cshunt and again under the sparse solver (the
    whole modulator's section), so the modulator gave no fast figures (in that run: slow sign_db 66.4 dB, 4.23 mW,
    vg_cm 0.82 mV; s1_offset 3.76 mV worst, as above). layout/ota1.tcl still draws each side as two pieces of 15 fingers of 10 um (A B B A):
    it does not draw the schematic's units and was not redrawn (LVS still passes, as netgen joins parallel
    devices: `signoff run signoff/ota1.toml` SIGNOFF PASS, build/off1_ota1toml), and tools/merge_fingers.py
    would join a drawn pair's units on the same nets back into one device, one draw a side.
  - Attempt 2 (not kept): attempt 1 with each folding sink as two 796 um / 1.5 um devices in series (the same
    W/L as one 390 um / 1.5 um device over four times its area, so half its offset; L = 1.5 um to track the bias
    diode: one 780 um / 3 um sink gave 1.28 / 1.14 / 0.92 times the current at tt / ss / ff and cmc -95 / -61 /
    +157 mV from vbp, against +27 / -10 / +67 mV, in a scratch DC deck of ota1_amp with an ideal common-mode
    loop). OTA1's bench (schematic, build/off2_ota1_tt, _slow, _fast): pm_deg (hold) 58.3 / 60.3 / 54.3 deg
    (transfer 62.3 / 65.8 / 58.2), cmfb_pm_deg 79.0 / 82.9 / 81.7 deg, a0_db 66.5 / 65.0 / 67.2 dB: ota1_pm missed
    at tt and fast. The sinks' stack puts its wider drain on the folding node and the upper device's gate-source
    capacitance (about 1200 um^2 of gate) on the stack's middle node. s1_offset (`signoff sim` in a scratch copy
    of the project with this change, build/a2proj/build/off2): worst 2.79 mV (sample 4: offset_i -0.21, offset_q
    -1.38 mV), none of 16 over 3 mV, offset_mv 0.40 to 2.79 mV, sigma 0.593 / 0.492 mV (I / Q), means -0.03 /
    -0.17 mV; iq_gain_pct at most 0.154%. The row is met, but ota1_pm is not, so the sinks' stack is not in
    spice/ota1.spice; settle was not run for it. These are other draws than attempt 1's (each added instance
    moves every later draw), so the gain is not all the sinks'; a sink of more area that keeps the folding
    node's capacitance is what it points to.
  - Attempt 3 (kept; the row met). The budget first, device by device (design review G1; the table in
    spice/ota1.spice): a scratch DC deck of ota1_amp and its bias cell in unity differential feedback with the
    CMFB's DC law, tt, each device's Vt moved by 1 mV, its L by 2 nm and its W by 0.1% in turn, each change of the
    offset times the kit's sigma, the rows added in quadrature. On the circuit with the boosters at 200 uA and one
    300u/0.3u pair instance a side: 0.632 mV an OTA1 (pair 0.438, of which Vt 0.328 and the length draw 0.288;
    sinks 0.335; source halves 0.201; booster mirrors 0.188; booster inputs 0.137 mV); 64 mismatch samples of the
    same deck (`signoff sim` of a scratch configuration under build/) read 0.722 mV sigma. Units alone (ten a side)
    give 0.569 mV. The larger lever is the pair's width: every other device reaches the input divided by the
    pair's gm, and at L = 0.3 um the pair's gm/Id goes from 15.4 (300 um) to 17.0 / 19.2 / 20.7 / 21.8 at 400 /
    600 / 800 / 1000 um: 0.506 / 0.434 / 0.394 / 0.367 mV with units. A longer pair at the same width lowers its gm
    (300u/0.6u: 0.612 mV). Source halves of four times the area (96u/1u) gave 0.374 mV with 800 um, but at L = 1 um
    against the bias diode's 0.5 um they split the source current 151 / 70 uA instead of about 128 / 95 uA, which moves
    cmc and the outputs' common mode: not taken. The sinks are the largest row left (0.27 mV) and need either a
    wider drain on f1 (attempt 2) or a bias diode of their own length.
    The cost of the wider pair is the hold margin (ota1 bench, fast, schematic, hold / transfer deg; scratch copies
    of qmod.toml naming a copy of ota1.spice): booster change alone 64.0 / 67.0 (build/base_ota1_fast); pair
    400 um 62.8 / 65.2; 500 um 61.9 / 63.9; 600 um 61.2 / 62.8; 800 um 59.9 / 61.2; 1000 um 58.9 / 59.9 (the pair's
    drains on f1 and its higher gm). Fix: the NMOS cascodes at L = 0.3 um (from 0.4), which raise the folding-node
    pole: 600 um 63.7 / 65.4, 800 um 62.4 / 63.7 (with 100u/0.25u cascodes 62.75 / 64.1), against the 62 deg that
    leaves the drawn cell its ~2 deg of wiring. Taken: the pair as six units of 100u/0.3u a side (ng = 10), each its
    own instance, and the cascodes 120u/0.3u. Budget 0.439 / 0.438 / 0.451 mV an OTA1 at tt / slow / fast; 64
    samples of the DC deck 0.454 mV sigma (build/scr_mc_final, tt).
    OTA1 on its schematic, `signoff sim signoff/qmod.toml ota1 --corner C --out build/off3_ota1_C`: pm_deg hold /
    transfer 66.2 / 67.7 (tt), 66.9 / 69.8 (slow), 63.7 / 65.3 (fast); cmfb_pm_deg 78.8 / 82.4 / 80.9; a0_db 65.5 /
    64.2 / 66.3 dB; idd 1819 / 1683 / 1861 uA against 1822 / 1688 / 1863 uA with the booster change alone
    (build/base_ota1_tt, _slow, _fast: pm_deg 66.6 / 67.4 / 64.0, a0_db 64.4 / 63.1 / 65.3). Settle at slow
    (`signoff sim signoff/qmod.toml settle --corner slow --out build/off3_settle_slow`, schematic OTA1, extracted
    s1net): error_pct 0.0163% (0.0160% at reltol 3e-4), dac_in_time 3.43 ns; the booster change alone read
    0.0425% (0.0436%; build/base_settle_slow). Both still move over the last 0.8 ns of the phase (tail_pct 0.093%
    and 0.085%): the boosters' ring is not over at the end of the phase, so the figure depends on where the ring
    stands then, and the lower one here is not a margin of this change.
    s1_offset (`signoff sim signoff/qmod.toml s1_offset --corner tt -j 3 --out build/off3`, OTA1 from its
    schematic, s1net's joined extraction; 16 samples in 15 minutes): worst 2.31 mV (sample 7: offset_i -0.975,
    offset_q -0.620 mV), then 2.29 (sample 16), 1.99 (6), 1.82 (1), 1.81 (3); none of 16 over 3 mV; offset_mv 0.06
    to 2.31 mV; sigma 0.542 / 0.284 mV (I / Q), means -0.11 / -0.22 mV; iq_gain_pct at most 0.138%. The met row
    stands on these 16 draws: at ~0.44 mV an OTA1 and ~1.3 to the input, a set of 16 stays under 3 mV with a chance
    of about 0.6 by the budget (Q's 0.28 mV sigma here is below it), so a later change that moves the draws can
    miss it again; the plan's fallback (OTA1 chopped) is what takes the margin.
    Whole modulator at fast (design notes above, attempt 1's stop at 168.958 ns): a 20-cycle copy of the mod deck
    (build/mod300.sp with its fixture, in a scratch copy of qmod.toml naming it without the post) ran to 301.8 ns
    under KLU with cshunt, with no second solver run (build/off3_mod300_fast: power 6.39 mW, vg_shift 22.3 mV over
    cycles 4 to 20). The same run with the pair as ten 60u units a side (attempt 1's count on this circuit) also ran
    to 301.8 ns (build/off3_mod300_u10_fast), so attempt 1's stop does not come back on this circuit in 20 cycles;
    its cause at s2net's lcm divider was not found, and the 264-cycle run at fast was not made here.
    Drawn: layout/ota1.tcl draws each unit as a piece of its own, A B B A three times, and tools/merge_fingers.py
    keeps the schematic's units apart when given the schematic (`make extracted`): 35 devices in the joined
    ota1_amp, the pair as six 100u units a side. With the drawn cell's booster and capacitor sizes (the layout
    notes, attempt 2 of the drawn cell's settling): `signoff run signoff/ota1.toml` SIGNOFF PASS (DRC 0, LVS match,
    PEX, ota1_a0 on Magic's extraction), and the modulator's benches on the three leaves' joined extractions
    (`signoff sim signoff/qmod.toml BENCH --corner C --out build/m3_*`, bias schematic): ota1 pm_deg hold /
    transfer 63.5 / 65.7 (tt), 64.2 / 67.9 (slow), 61.2 / 63.2 (fast), a0_db 65.5 / 64.2 / 66.3 dB, idd 1821 /
    1682 / 1861 uA; settle at slow 0.0495% (0.0521% at reltol 3e-4; step 298.7 mV, kick 28.7%, slew 233 mV/ns,
    tail 0.039%), dac_in_time 3.43 ns; s1_offset (16 samples at tt, build/m3_off, 14 minutes on three cores) worst
    2.59 mV (sample 5), 16 values from 0.31 to 2.59 mV, none over 3 mV; s1_iq_gain at most 0.135%. The row is met
    on the drawn cells, and settle is met with 1% of the limit to spare (next entry).
  - **Settle on the drawn cell with the 600 um pair: 0.0495% at slow, met with almost nothing to spare.** The
    step-dependent part d at slow (a copy of the settle run writing d, plain ngspice, reltol 1e-4): 2.2 ns after P2
    rises d is still 52% short of the step (the kick, then the slew at 233 mV/ns), it overshoots by 4.9% at 4.0 ns,
    swings to -0.085% at 6.4 ns and is at -0.050% at the end of the phase (7.0 ns), then decays with about 0.5 ns
    (-0.006% at 8.2 ns). The loss is the time the slew takes, not a slow tail. Trials, each a scratch copy of the
    project with the drawn cell rebuilt from its edited script and schematic (`make layout extracted`, LVS match),
    settle at slow / ota1 hold margin at fast: booster tails 96 um (240 uA) 0.0472% / not run; 120 um (300 uA)
    0.0393% / 59.9 deg (missed); Cc 0.5 pF 0.0481% / not run; the pair as six 80u units (480 um) 0.0376% / 62.1
    deg, but s1_offset's worst sample read 4.04 mV (sample 12, one of 16 over); the 480 um pair with a 336 um tail
    (840 uA) lost the common-mode loop (settle 2.26%: the sinks left the folding branches too little). None gives
    both rows margin, so the 600 um pair stands. The ff crossed corners miss far more (Crossed corners, below).
  What is left is bounded by the other rows: the remaining terms (the pair's and the sinks' threshold draws, the
  boosters) shrink only with more gate area or more pair gm, on the virtual grounds (the pair's capacitance is part
  of the feedback factor) or on the folding nodes (phase margin, as attempts 2 and 3 show).

## Layout of the stage-1 network (layout/s1net.tcl, signoff/s1net.toml)

Failures met while drawing s1net (each from `signoff run signoff/s1net.toml` or `signoff extract`, extracted layout):
- **LVS refused the schematic's wire loads.** The 12 estimated wire-load capacitors are ideal elements, which LVS
  can't match. Fix: removed from spice/s1net.spice; the extraction gives each net's wiring (layout key in qmod.toml).
- **gp shorted to xp.** Two Metal4 lines 0.3 um apart at 0.3 um width touched. Fix: MBP7/MBN7 moved over.
- **Terminals left open.** The n side's VREFN bus began right of column 2's jumper; the vgcm and vgb buses stopped
  short of their jumpers; an n-side drop began 1.2 um below its pad. Fix: buses and drops extended.
- **DRC (M2.d, M2.b, V2.c1; TopMetal1 notch; TopMetal2 spacing).** The generator's gate Metal2 pads were under
  minimum area; the bootstrap capacitor's tab left a notch; the ra/rb drops were too close. Fix: Metal2 pads drawn
  by the script, a larger tab, a wider pitch for the drops.
- **I and Q virtual grounds coupled 45 fF.** Each top-plate track ran over the other integrator's plates. Fix:
  tracks moved into widened gaps between rows (pitch 17.7 -> 21.9 um), two tracks a gap of one integrator:
  16 to 20 fF left, mostly neighbouring plates.
- **Tracking time constant near its limit (open).** track_tau 0.883 ns at slow against 0.9 ns (0.781 ns on the
  schematic with no wire loads): the wiring adds about 0.1 ns; reordering the band tracks did not help.
- **The bench's operating point with rshunt 1 Tohm did not converge.** Fix: 1 Gohm in benches/s1net_track.sp
  (about 20 uV a phase on a unit).

## Layout of OTA1 (layout/ota1.tcl, signoff/ota1.toml)

- **M2.b: the generator's source/drain Metal2 0.15 um from its own gate strap (923 errors in ota1_amp).** At
  L >= 0.5 um with full via coverage and joined gates the kit's generator draws them that close. Fix: `viasrc 90
  viadrn 90` for L >= 0.5 um (0.24 um left).
- **M2.b: notches beside the gate stubs.** A 0.3 um stub on a contact left 0.11 um gaps to the strap's Metal2.
  Fix: the stub over a finger, L + 0.1 um wide (0.3 um at least).
- **Port labels moved onto Via3 by Magic (warnings).** Fix: labels 0.2 um off the vias.
- **The drawn amplifier extracts as 1,195 transistors.** Every finger is its own device in Magic's netlist, and
  the ota1 bench holds six copies of the amplifier: the first `signoff run signoff/ota1.toml` was still in its
  AC sweeps at tt after 17 minutes. Fix: the fingers joined back into the schematic's 25 devices
  (tools/merge_fingers.py, `extracted` in ota1.toml and qmod.toml), every extracted capacitance kept.
- **The row was judged on the schematic: 'bias has no layout yet'.** ota1.toml listed the bench's bias cell with
  no layout, which holds the row to the schematic. Fix: the ota1 deck includes spice/bias.spice itself (a
  configuration that lists bias drops that copy); ota1_a0 on the extracted cells 61.7 dB at slow (63.4 at most).
- **The drawn amplifier loses its phase margin to the folding nodes' wiring (open).** With the first drawing's
  extraction (0.42 / 0.40 pF of wiring on f1 / f2, the sum of the C lines of Magic's netlist) OTA1's bench in
  qmod.toml read pm 55.2 deg at fast (schematic 61.6 deg) and the settle bench 0.0737% at slow (schematic
  0.0396%): the folding nodes set the second pole. Redrawn (layout/ota1.tcl, ten recorded steps): rows end at the
  trunk channel, tracks start at their net's first contact, f1/f2 tracks at Metal3's minimum width and on Metal4
  between their pieces, the sinks' sources strapped to VSS in Metal1 (no VSS track beside f1/f2), cascodes B A A B
  so that the outputs balance (159 / 161 fF), the pair's Metal2 strips cut short under their tracks: f1 / f2 186 /
  196 fF, pm 58.4 / 59.1 / 59.4 deg (fast / slow / tt, hold; transfer 62.1 / 65.9 / 64.0), a0 63.4 / 61.7 / 62.9 dB.
  Diagnostic copies of the fast deck (plain ngspice, capacitances edited): no wiring at all 63.95 deg; f1/f2's
  alone removed 63.41 deg; the f1/f2-to-output couplings removed 56.13 deg (they help; putting f1 beside outp
  cost 0.8 deg). About 0.03 deg a femtofarad off f1; some 120 fF a node is in the generator's own finger strips
  (sink drains beside their gates, f1-vbn 60 fF; the pair's Metal1, f1-tail 30 fF). So the modulator's benches
  keep OTA1's schematic (signoff/pending, layout-ota1). Next: fewer, wider fingers in the sinks (a schematic
  change, with the bias diode's finger), or more phase margin on the schematic first.
- **The shared drawing helpers lost s1net's top cell.** Moving the helpers that layout/ota1.tcl had copied from
  layout/s1net.tcl into layout/draw.tcl, with the cell being drawn in a global `top`, left s1net.gds with a
  capacitor unit as its top cell: s1net.tcl's array loop assigns a global `top` (a unit's top-plate net). Fix:
  the global is `drawn_cell`; both cells' extractions are then byte-identical to those before the move.
- **V2.c1: Via2 without its Metal2 end cap.** Cutting the pair's drain strips to their ends left the f1/f2 Via2
  0.28 um from the end. Fix: the pair's tracks 0.6 um in from the strip ends.
- **Redrawn for the gain and margin mend (spice/ota1.spice: PMOS cascodes 480 um in 4 um fingers, booster
  inputs 12 um, 0.3 pF MIM XCD across the outputs above the two Cc).** DRC 0, LVS match; wiring on f1 / f2 187 /
  198 fF (the sinks unchanged), outp / outn 184 / 179 fF. On the joined extraction (ota1 bench in qmod.toml with
  the three leaves' `extracted` keys, bias schematic): pm 65.2 / 66.4 / 62.5 deg at tt / slow / fast (schematic
  67.2 / 68.3 / 64.3), a0 64.5 / 63.1 / 65.5 dB; at the crossed corners pm 63.4 to 68.0 deg, a0 60.05 dB at ss
  85 C 1.08 V (the least). **Settling on the drawn cell (the next entry).** settle 0.0768% at slow (schematic 0.0205%) and
  0.0754% at ss 85 C 1.08 V (schematic 0.0235%), against 0.05%: the extraction's loss is in settling, not in
  margin, so qmod.toml keeps OTA1's schematic (signoff/pending, layout-ota1). Diagnostic copies of the settle deck at slow
  (plain ngspice, one node pair's extracted capacitances removed): without f1/f2's 0.0582%, without s1/s2's
  0.0760%, without g1/g2's 0.1299% (worse: the boosters' speed against the main loop matters both ways). So the
  folding nodes' wiring is most of the loss but not all of it. Next: the sinks in fewer, wider fingers (with a
  local diode at that finger, since the bias cell's vbn diode also sets OTA2's sinks), and the boosters' Cc
  re-tuned on the drawn cell.
- **The modulator's benches on the drawn OTA1: settle 0.0757% at slow against 0.05% (mended: Cc 0.4 pF, XCD
  0.2 pF, on trial; not kept).** With qmod.toml and sweeps/crossed.toml giving OTA1's three leaves their layout,
  parasitics and `extracted` keys (the joined extractions of `make extracted`; a trial copy of the project). Measured on them (`signoff sim`, bias schematic):
  settle 0.0757% at slow (0.0768% at reltol 3e-4); ota1 bench pm 65.25 / 66.42 / 62.54 deg at tt / slow / fast,
  cmfb pm 84.2 / 88.9 / 87.0 deg, a0 64.54 / 63.12 / 65.45 dB. Cause: the error is not a slow doublet but a
  ringing tail. After ~3.5 ns of slewing the step overshoots by 1.2% at 4.2 ns, swings to -0.10% at 6.2 ns, and is
  still at -0.076% at the end of the phase (7.0 ns). Less Cc made it ring more, so the boosters' loop lost damping
  to the drawn folding nodes (its second pole is on f1). Diagnostic copies of the slow settle deck (plain ngspice,
  the step and zero-step runs at reltol 1e-4, the joined extraction with one size edited): Cc 0.2 pF 0.125%;
  Cc 0.4 pF 0.0578%, the tail monotonic (+0.9% at 4.5 ns, decaying with ~0.8 ns); booster tails 80 um (200 uA)
  0.0784%; Cc 0.4 pF with XCD 0.2 pF 0.0365%, where less differential load also slews faster (55% of the step
  left 2.2 ns into the phase against 59%). Wider sink fingers were not drawn. A DC check (kit models, Vds 0.2 V)
  showed sinks in 3.9 um fingers carry 21 / 13 / 9% more current (ss / tt / ff) than the same width in 2 um
  fingers off the bias cell's 2 um-finger diode, so they need a local diode. Also, the sinks' f1-vbn wiring
  (60 fF) lies along the drain strips, whose total length is the sink's width whatever the finger count (an
  estimate from the drawing, not extracted apart). Attempt 1 (fix): XCC1 / XCC2 0.3 to 0.4 pF (16.3 um), XCD
  0.3 to 0.2 pF (11.5 um), drawn (caps placed by their sizes). `signoff run signoff/ota1.toml` PASS: DRC 0, LVS
  match, ota1_a0 64.67 / 63.28 / 65.57 dB on Magic's extraction. Wiring on f1 / f2 is 187.5 / 198.1 fF
  (unchanged), g1 / g2 73.1 / 80.5 fF, outp / outn 184.0 / 178.2 fF. On the joined extraction (qmod.toml):
  settle 0.0372% at slow (0.0384% at reltol 3e-4; tail_pct 0.093%), met; ota1 bench pm 64.75 / 65.50 / 62.49
  deg, transfer crossover at slow 288 MHz (was 264), cmfb pm 85.2 / 89.7 / 88.0 deg, a0 64.54 / 63.12 / 65.45 dB. **Open: the
  hot, low-supply crossed corners lost settling.** `signoff sim sweeps/crossed.toml settle` on the same cells
  reads 0.143% at ff 85 C 1.08 V wcs and 0.114% at ss 85 C 1.08 V (0.146 / 0.117% at reltol 3e-4), where the
  schematic read 0.064% and 0.0235% and the drawn cell with the old sizes 0.0754% at ss 85 C. tail_pct is 0.18 /
  0.24% there: d is still moving at the end of the phase. Split by diagnostic copies of those decks
  (plain ngspice, the reltol 1e-4 pair, one size edited). At ss 85 C 1.08 V: Cc 0.4 pF with XCD 0.3 pF gave
  0.173%, Cc 0.3 pF with XCD 0.2 pF 0.094%. At ff 85 C 1.08 V wcs the old sizes (0.3 / 0.3 pF) gave 0.0069%. So
  the larger Cc that damps the boosters' ringing at -40 C leaves them too slow when hot: the best Cc moves with
  temperature. None of the four pairs tried meets ss 85 C 1.08 V (the least is 0.0754%, the old sizes). Not run
  on these sizes: the other crossed corners, and the s1_offset bench. Next: more booster current with Cc 0.4 pF
  and XCD 0.2 pF. In diagnostic copies (booster tails 64 to 80 um, 160 to 200 uA, the joined extraction otherwise
  as drawn) settle read 0.0018% at slow and 0.043% at ss 85 C 1.08 V. Not yet drawn, and not run at ff 85 C
  1.08 V wcs, nor in the ota1 bench (pm, a0 at ss 85 C 1.08 V, where the booster tail is in triode).
  Not kept: the configurations still simulate OTA1's schematic with Cc 0.3 pF and XCD 0.3 pF, for three reasons:
  the two hot crossed corners above got worse; the stage-1 offset's pair units (that section's first attempt)
  would be joined back into one device a side by tools/merge_fingers.py, and the drawn pair is two blocks a side,
  not the schematic's ten units; and the planted fault of ota1_pm (ota1_cascode_length, a patch to the schematic)
  would no longer reach the simulated netlist, so it must become a patch to layout/ota1.tcl with the extraction
  rebuilt. Attempt 1 of 3 on the drawn cell's settling is this one.
- **Attempt 2 of 3 on the drawn cell's settling: booster tails 200 uA, Cc 0.4 pF, 0.2 pF across the outputs
  (kept; the modulator's benches now simulate the drawn OTA1).** XM15 / XM20 64 to 80 um (40 fingers of 2 um,
  200 uA at the bias density), XCC1 / XCC2 0.3 to 0.4 pF (16.3 um), XCD 0.3 to 0.2 pF (11.5 um), in
  spice/ota1.spice and layout/ota1.tcl (the caps placed by their sizes). `signoff run signoff/ota1.toml`
  (build/signoff/ota1): SIGNOFF PASS, DRC 0 and LVS match on the three leaves, ota1_a0 64.54 / 63.23 / 65.40 dB
  at tt / slow / fast on Magic's extraction. Wiring (joined extraction) on f1 / f2 187.5 / 198.1 fF, g1 / g2
  73.0 / 80.5 fF, outp / outn 184.0 / 178.1 fF; ota1_amp 23,452 um^2. qmod.toml and sweeps/crossed.toml give
  ota1_amp, ota1_cmfb and ota1_rst their layout, parasitics = "c" and `extracted` keys (the joined netlists of
  `make extracted`). Measured there (`signoff sim`, one bench at one corner, OTA1 extracted, bias and the other
  blocks but s1net schematic):
  - ota1 bench, `signoff sim signoff/qmod.toml ota1 --corner C --out build/a2_ota1_C`: pm in hold 64.10 / 65.03 /
    61.70 deg at tt / slow / fast (crossover 368 / 397 / 344 MHz), in transfer 67.98 / 70.44 / 65.19 deg (277 /
    291 / 268 MHz); cmfb pm hold 84.29 / 89.08 / 87.10, transfer 94.19 / 93.78 / 95.12, reset in phase 1 100.87 /
    100.80 / 110.64, in phase 2 109.93 / 101.79 / 118.54 deg; a0 64.40 / 63.07 / 65.28 dB; OTA1's supply current
    (the bench's clocked copy, bias cell apart) 1824 / 1688 / 1864 uA. All rows met (60 deg, 60 dB); the file's
    own 65 deg budget is missed in hold at tt and fast.
  - settle, `signoff sim signoff/qmod.toml settle --corner slow --out build/a2_settle_slow` (and the same again
    with the bench's final guard, build/a2_settle_slow_v2, every figure equal): error 0.00128%
    (0.00134% at reltol 3e-4), step 298.78 mV, tail_pct 0.0279%, kick_pct 35.4%, slew_mv_ns 240.8, dac_margin
    3.43 ns. Met (0.05%).
  - crossed corners, `signoff sim sweeps/crossed.toml settle|ota1 --corner C --out build/a2_x_settle_C` (and
    build/a2_x_ota1_C): settle 0.0375% at ss -40 C 1.08 V bcs (0.0394% at 3e-4), 0.0831% at ff 85 C 1.08 V wcs
    (0.0841%), 0.0425% at ss 85 C 1.08 V (0.0439%), 0.207% at ff -40 C 1.32 V (0.211%), against 0.05%: missed at
    both ff crossings; tail_pct 0.103 / 0.100 / 0.138 / 0.078%, kick_pct 34.4 / 50.0 / 43.5 / 51.7%, slew_mv_ns
    279 / 270 / 259 / 311. ota1 pm (the worse of hold and transfer) 62.25 / 66.88 / 64.85 / 62.47 deg, cmfb pm
    85.10 to 89.62 deg, a0 63.36 / 61.57 / 60.04 / 67.86 dB, in the same order. The booster tail at ss 85 C 1.08 V
    has 0.125 V of Vsd and carries 170 of its 200 uA (an operating point of that ota1 deck, plain ngspice).
  Cause of the two misses, from the waveforms (plain ngspice copies of the two settle decks, the reltol 1e-4
  pair, the same figures as the runs above, d and the step run's f1, f2, g1, g2 written out): in the slew one
  input device carries the whole 700 uA tail while its sink takes 650 uA, so that side's cascode cuts off, its
  folding node rises (f2 0.25 to 0.55 V at ff -40 C 1.32 V) and its booster drives the cascode's gate to the rail
  (g2 0.60 to 0.23 V). When the slew ends the gate must climb back through 0.4 pF; meanwhile f2 falls to 0.10 V
  (the sink in triode) and the output overshoots: +16.6% of the step at 71.5 ns, 3.7 ns after P2 rises, then a
  ring of ~5 ns period in g1 and g2 (+0.23% at 74.0 ns, 0.155% at the end of the phase, -0.05% at 76.5 ns). At
  ff 85 C 1.08 V wcs the overshoot is +2.5% at 71.5 ns and decays with 0.9 to 1.2 ns (the transfer crossover is
  242 MHz there, 0.66 ns), the gates' return adding to it: 0.083% at the end of the phase. At slow the same
  large-signal recovery is damped and done (0.0013%). Diagnostic copies of those decks (the joined extraction with
  one size edited): the tail XM0 at 600 uA (240 um), below the sinks, so that no cascode cuts off, read 0.0018% at
  ff -40 C 1.32 V, but 0.39% at ff 85 C 1.08 V wcs and 0.25% at slow: with 300 uA a side the sinks leave 350 uA
  to branches whose PMOS sources give ~240 uA, and the operating point moves (step_mv 297.5 against 298.8).
  With the four PMOS source halves also 48 to 70 um (to give the branches that 350 uA) ff 85 C 1.08 V wcs read
  0.061% and ff -40 C 1.32 V 0.149% (step_mv 294.1 / 295.2), and the slow deck stopped with 'Timestep too small'
  at 3.67 ns: so the cut-off is not shown to be the whole cause, and a lower tail is not the mend.
  Not run on these sizes: mod, mod_short (spice/qmod.spice holds OTA1) and s1_offset, and
  the crossed corners' other benches. Attempt 2 of 3; the locked rows (settle at slow, ota1_pm, ota1_cmfb_pm,
  ota1_a0) are met, so no third attempt was made for them; the crossed corners' misses are on signoff/pending
  (crossed-corners). Next for those: keep the boosters out of their rails in the slew, a clamp on the boosters'
  outputs so that a cascode's gate cannot fall to the rail, or sinks above the tail (XM3 / XM4, sized for offset
  elsewhere) with the PMOS sources rebalanced, each tried first in diagnostic copies at both ff crossings and slow.
- **The planted fault ota1_cascode_length on the drawn OTA1.** With OTA1 simulated from its extraction a patch
  to the schematic alone no longer reaches the simulated netlist (the joined extraction must also match its
  schematic). Fix: the patch types 4 for 0.4 in both spice/ota1.spice (XM5, XM6) and layout/ota1.tcl (L_CASN),
  and the [[fault]] has `build = "make layout extracted"`. `signoff run signoff/qmod.toml --only faults -j 3
  --out build/a2_faults`: the patched copy rebuilt its layout and extraction (XM5 / XM6 extracted at l = 4 um) and
  its ota1 runs read pm_deg 14.03 / 17.11 / 8.52 deg at tt / slow / fast against 60 (FAIL, the row caught). The
  same check then starts a clean run of every row of qmod.toml (the whole-modulator runs among them, most of an
  hour); it was stopped there, so the check did not reach its verdict. Without the patch ota1_pm reads 64.10 /
  65.03 / 61.70 deg (the ota1 runs above).
- **Open: no dummies, and the CMFB's capacitors are stacked, not in a common centroid.** The sinks' 195 fingers
  are odd: three rows of 24 + 24 and one of 25 + 26, a centroid off by a finger.

## Crossed corners (sweeps/crossed.toml, `make crossed`; table in docs/crossed-corners.md)

Each block's shortest bench at ss -40 C 1.08 V with bcs passives, ff 85 C 1.08 V with wcs passives, ss 85 C 1.08 V
and ff -40 C 1.32 V (typical passives for the last two), once, outside CI, on the circuit of this commit (s1net
extracted, the rest schematic). What failed (figures from that run):

- **Hot at 1.08 V: OTA1's gain collapses at ff (mended, OTA1 and OTA2).** ota1 a0_db 24.9 dB at ff 85 C 1.08 V (PM 101 deg), 57.9 dB
  at ss 85 C 1.08 V, against 60 dB; 61.6 dB at ss -40 C and 66.5 dB at ff -40 C 1.32 V. ota2 48.4 and 48.0 dB at
  the two hot, low-supply corners against 50 dB (the run of docs/crossed-corners.md before these mends).
  OTA1, analysed device by device (OTAs and bias): at ff the bench's 1 Gohm common-mode law lost to 0.3 nA of
  leakage on cmc (10 Mohm now: 59.97 dB on the old sizes); at ss the PMOS sources at the edge of saturation and a
  booster tail in triode (PMOS cascodes 480 um, booster inputs 12 um): ota1 a0 60.05 / 61.6 dB at ss / ff 85 C
  1.08 V, 63.4 / 68.0 dB at ss -40 C bcs / ff -40 C 1.32 V, pm 63.4 to 68.0 deg (ota1 bench, OTA1 extracted).
- **OTA2 at hot, low supply: mended** (OTA notes, "OTA2 gain 48.0 / 48.4 dB"): ota2 a0_db 51.28 dB at ff 85 C
  1.08 V wcs and 51.19 dB at ss 85 C 1.08 V (ota2 bench, schematic). vg_cm at ss -40 C bcs: mended in s2net
  (whole-modulator notes, "vg_cm at ss -40 C bcs"): 9.14 mV (mod_short, schematic).
- **Settling at hot, low supply (open).** settle 0.079% at ff 85 C 1.08 V and 0.105% at ss 85 C 1.08 V against
  0.05% (tail_pct 0.12 and 0.17%: still moving at the end of phase 2, the gain collapse above); 0.0054% at ss -40 C
  bcs and 0.032% at ff -40 C 1.32 V.
  OTA1's mend, schematic: settle 0.0235% at ss 85 C 1.08 V, 0.0642% at ff 85 C 1.08 V wcs (still over; tail_pct
  0.12%), 0.0205% at slow; on the drawn OTA1 0.0754% at ss 85 C 1.08 V (layout notes).
- Met at every crossed corner: phase margins (ota1 60.5 deg at ss -40 C bcs, the lowest), comparator decision
  (0.80 ns at ss -40 C bcs), switch pole (0.172 ns), bootstrap stress (1.573 V at ff -40 C 1.32 V against 1.65 V),
  DAC timing (3.45 ns left at the least).
- **Settling at the crossed corners on the present OTA1 (open).** `make crossed` on 5aa2ddb (the present circuit
  but OTA1's input pair in ten units a side; stopped before its mod_short runs at the two ff corners ended, so it
  wrote no table): settle 0.0520% at ss -40 C 1.08 V bcs, 0.0752% at ff 85 C 1.08 V wcs, 0.0320% at ss 85 C 1.08 V
  and 0.129% at ff -40 C 1.32 V (was 0.032% there on the earlier OTA1), against 0.05%. So the hot-corner mends
  (PMOS cascodes 480 um, 0.3 pF across the outputs) cost settling at the cold and the high-supply corners. The
  other rows met there: ota1 hold-state pm 65.3 to 69.6 deg, a0 60.01 to 67.99 dB; ota2 a0 51.19 to 56.58 dB;
  comp_decision 0.233 to 0.804 ns; switch_pole 0.057 to 0.172 ns; bootstrap stress 1.31 to 1.57 V; mod_short
  (64 cycles) vg_cm 9.2 / 11.3 / 5.9 mV at ss -40 C bcs / ff 85 C wcs / ss 85 C, sign_db 33.2 / - / 36.1 dB.
- **Settling at the crossed corners on the drawn OTA1 (open; layout notes, attempt 2 of 3 on the drawn cell).**
  `signoff sim sweeps/crossed.toml settle --corner C` (OTA1 and s1net extracted): 0.0375% at ss -40 C 1.08 V bcs,
  0.0831% at ff 85 C 1.08 V wcs, 0.0425% at ss 85 C 1.08 V, 0.207% at ff -40 C 1.32 V against 0.05%: the two ff
  crossings miss, the ss ones are met (ss -40 C bcs read 0.052% on OTA1's schematic). ota1 at the same four:
  pm 62.25 to 66.88 deg, a0 60.04 to 67.86 dB, met. Cause and next: the layout notes.
  That was before the stage-1 offset's attempt 3 (the 600 um pair in units, cascodes at 0.3 um).
- **The whole set on this circuit (open: two rows at two crossings each).** `make crossed` (docs/crossed-corners.md,
  2026-12-22 on 95156fb, 10.7 minutes on eight cores; s1net and OTA1 from their joined extractions, the rest from
  their schematics). settle 0.0353% at ss -40 C 1.08 V bcs, 0.0117% at ff 85 C 1.08 V wcs, 0.0629% at ss 85 C
  1.08 V and 0.154% at ff -40 C 1.32 V (tail_pct 0.207 / 0.044 / 0.066 / 0.135%, kick 27 to 43%, slew 247 to
  299 mV/ns): two misses; against attempt 2's run (ff 85 C missed and ss 85 C met there, the other way round here) they show that
  the figure is where the ring stands at the end of the phase, not a margin. A copy of the settle run at ff -40 C
  1.32 V on the circuit before attempt 3 showed the cause (layout notes): in the slew one side of the pair carries
  the whole tail against its smaller sink, that side's cascode cuts off and its booster drives the gate to the
  rail, and the recovery rings. ota1_a0_peak (new: the least gain over +-0.38 V of output) 63.0 / 50.7 / 54.8 /
  67.6 dB at the same four, against 60: at 85 C and 1.08 V the cascodes of the side the output swings to leave
  saturation (OTA notes). Met at all four: ota1 pm 61.5 to 66.6 deg, cmfb pm 80.9 deg or more, a0 60.9 to 69.2 dB at
  the common-mode point; ota2 pm 65.8 deg or more, a0 51.2 to 56.6 dB; comp_decision 0.80 ns at most; switch_pole
  0.172 ns at most; boot_stress 1.573 V at most; dac_in_time 3.45 ns or more; the 64-cycle run's tone 37.3 dB or
  more over its mirror; vg_cm 15.3 mV at most. The comp and switch benches' operating points there are the
  simulator's transient fallback (design review G5, with the model's work). Not mended here; listed
  (signoff/pending, crossed-corners).

## Sequencer (qseq)

- **The sequencer cost as much simulation time as the rest of the modulator.** Its 554 transistors (ten
  flip-flops of 32) were 42% of the 1,310 PSP instances that every Newton iteration evaluates, and device
  evaluation is about 90% of a whole-modulator run. Cause: eight steering registers (a registered decode of
  the LO state) and four output flip-flops. Fix: the steering is a gate a state from the Gray count (a
  two-input decode of a Gray code does not glitch, and phase 2 gates it), and the output codes are taken
  straight from the comparators' SR latches, which hold each decision from one PL to the next: two
  flip-flops, 27 cells, 266 transistors. A step between, with the outputs held by latches open while phase 1
  is low (354 transistors), was run for 24 cycles at tt (gear, KLU, reltol 1e-3, one thread, directly in
  ngspice): the same codes one cycle earlier than the old netlist (the latches passed each code at P1's
  fall, the flip-flops at the next P1's rise), integrator states within 0.45 mV, the same 25,500 Newton
  iterations, 406 s against 505 s.
- **Two outputs on one register.** Yosys merged the steering registers that the table makes equal (A to I
  straight and B to Q straight happen in the same state, and so on for the other three pairs) and wrote them as
  `assign` aliases. A SPICE subcircuit cannot put two ports on one net. Fix: tools/qseq_spice.py joins an alias of
  an inner net under one name, and drives the second of two aliased ports through a sg13g2_buf_1.
- **The flow's power grid did not fit a core sized by utilisation.** At CORE_UTILIZATION 20 the die came out
  91.3 um square and the platform's grid stopped at PDN-0185 ("Insufficient width (52.92 um) to add straps on
  layer TopMetal2 ... with total strap width 40.0 um and offset 13.6 um"). Fix: a fixed core of 59.5 x 56.7 um (124 sites, 15 rows) inside a
  95 um die (flow/config.mk); the block is larger than its cells need, the price of the stock grid.
- **The setup check on the selects vanished from the SDC.** s, ca and cb are due at P2's rise (a -max output
  delay on the rise of the virtual clock P2) and held until P2's fall (a -min delay on its fall); written without
  -add_delay, the second set_output_delay replaced the first, and the timing report had no setup path group P2 at
  all, with the slack still positive. Found by reading the report. Fix: -add_delay on the second; and
  flow/slack.tcl now fails when check_setup finds an unconstrained endpoint or when any signal port has no setup
  or no hold check (a port slack of INF), so that a constraint lost this way can't pass as a positive slack.
- **The stock DRC flags a block for chip densities.** The platform's KLayout deck (ORFS' `make drc`) gave 15
  markers on the routed block, all density rules: global Activ, GatPoly and Metal1 to Metal5 densities
  and the 800 x 800 um window coverages, each over the whole 95 um die. Those rules hold for a chip, which is
  filled at its top level. Fix: flow/run.sh runs the kit's maximal deck (run_drc.py) with --no_density: 0 errors;
  the density rules are left to the chip and not judged on this block.
- **The loop bench's unknown-word test read every word as unknown.** `$isunknown({tI, tQ})` on the model's output
  wires returned true for known words in Icarus 13 (every cycle of the stand-in's stream failed with words such
  as 001). Cause: Icarus 13 returns 1 for $isunknown of a concatenation that holds a net (a four-line test:
  $isunknown({w, b}) = 1 and $isunknown(w) = 0 with w = 001 a net and b = 011 a variable). Fix: benches/seq_loop_tb.sv tests
  for an X or Z by the reduction XOR (`(^{tI, tQ}) === 1'bx`), which Icarus gives right.

## Measurement

- **SNDR on the 256-cycle record means little.** At 256 points the band of +-0.007546 fs holds 3.9 bins either
  side, fewer than the tone's own +-4 bins. tools/spectrum.py prints sndr_db only for records of 4096 points or
  more (the model's 2^13); the function rows use the tone fit.

## Real-number model (rtl/qmod_model.sv, rtl/qmod_run.sv, tools/qmod_model.py)

Figures here are the model's (Icarus 13.0), on tests/cases/ideal.params unless a note says otherwise.

- **The sequencer never saw reset.** With rst_n declared low from time 0 there is no falling edge, so qseq's
  Gray counter stayed unknown and the model stopped at its first phase 2 ("s, ca or cb unknown"). Fix: the run
  top starts rst_n high and drops it at time 0 once every process is waiting (`#0`), as a reset edge.
- **`$isunknown` of a concatenation reads known bits as unknown.** Under Icarus 13.0 `$isunknown({s, ca, cb})`
  returned 1 with s = 0001, ca = cb = 001 (on one vector it is right). Fix: the reduction XOR of the
  concatenation compared with `=== 1'bx`.
- **A sloped gain table is not "about the same" as its mean.** A test took A(w) from 20 to 40 over +-1 V against
  30 flat and expected the same leak of a 1 mV stage-2 offset: it read 0.41 mV against 0.16 mV. Cause: the
  leak w (1 + Cin/CF1) / A(w) is then even in w, so the tone's w1 swing makes DC of its own. Fix: the test checks
  linear interpolation exactly (a middle point on the line changes no code, one off it does) and the flat
  ends (points beyond the swing change no code).
- **SNDR on 2^11 points reads high.** The band holds about 31 bins a side there, and the tone's and DC's 18 are
  left out, so a white floor reads about 4 dB low (n1_vrms = 1 mV: 63.9 dB against 61.7 dB computed); the ideal
  model reads 76.8 dB on 2^11 points against 80.92 dB on 2^13. The tests compare figures on equal records only,
  and hold the SNDR of record to 2^13 points.
- **Observed, not a failure: the DAC's unit mismatch is unshaped.** Array units 300 fF +-1% (303/298/301 fF A,
  299/302/300 fF B, every other entry ideal): sndr_db 65.1 dB; +-0.1%: 78.5 dB (`figures`, noise off). The kit's
  cap_cmim mismatch (1%/sqrt(um^2)) gives about 0.07% for a 300 fF unit, so the sample runs should show it small.

## The model's bench (tools/model_bench.py, benches/model/, bench `model`)

- **The first LO periods after reset are not the offset.** A one-period window right after reset (cycles 3 to 6,
  as short as the offset can be read) gave stage 1's change a cycle up to 2.8 times the steady one on one die
  (tt, mismatch sample 1, both references at vcm): over 20 cycles the mean of each LO period was, in uV a cycle,
  I -188, -174, -164, -162, -161 and Q -221, -110, -79, -80, -83. The start-up after reset takes about two LO
  periods (its mechanism not isolated: the integrators' common-mode loops start from reset's levels), and the
  s1_offset bench's window (cycles 3 to 10) holds part of it. Fix: the sample deck reads stage 1's I/Q gain in
  cycles 3 to 10 and takes the offset over cycles 11 to 14, one period after two.
- **Zero input with both references at vcm fails at slow.** With stage 1's references both at vcm (no DAC
  charge, as benches/s1_offset.sp sets them), the sample deck at slow (nominal, ss -40 C 1.08 V) read stage 1's
  gain as 0.167 and 0.166 (I, Q) in place of 0.375, and each LO state's charge swung by 5 mV. Cause: each
  reference switch is one device (PMOS to VREFP, NMOS to VREFN) and at slow neither conducts at mid-rail (tool
  notes: a 5/5 um gate is 15 kohm there), so the left plates could not move off the IF's level in phase 2;
  s1_offset runs at tt only, where it did not show. Fix: stage 1's references at vcm +- vref/2, and codes that each
  array brings to each integrator straight and crossed in turn, so that its charge adds up to nothing over an LO
  period unit by unit (the same capacitors); the gain is read at +0.4 V and at -0.4 V and taken from the
  difference, which takes out the DAC's charge and each LO state's own.
- **The integrators' levels leak into the offsets a cycle.** With one code for every state, the DAC's charge left
  stage 1 at a level of its own over the offset window (-24 and -17 mV on one die, with +-50 mV swings inside each
  LO period), and stage 2, which integrates that level, at 50 to 100 mV, where OTA2's finite gain (about 500)
  takes a charge a cycle of the order of stage 2's whole offset. Fix: array A's code is +1/3 in LO states 0 and 2
  and -1/3 in 1 and 3, array B's -1/3 throughout, which puts each period's mean level at zero (cycle 2's step after
  reset included), and the gain's two signs bring stage 2 back too. What a level still takes is taken out with the
  model's own integrator equation (w_new = (CF w_old + q) / den + dw, den = CF + (CF + Cin + cp) / A(w_old)) at
  the window's mean levels, A from the gain tables and cp from vg.sp of the same command; tests/test_model_bench.py
  checks that on a die made by those equations.
- **A held phase made by two sources in series spiked.** The held phase 2 adds a second source (a PWL ramp) in
  series with the clocked rail; ramped 50 ps early, the sum reached 1.8 V on P2 for 0.1 ns and kicked the
  virtual grounds through the switches' gates just as the hold began. Fix: each ramp of the holding source lies
  exactly on the clocked edge that it cancels (14.45 to 14.55 ns for P2, 14.65 to 14.75 ns for P2D, the next
  cycle's first 0.1 ns for P1), so the sum stays flat.
- **The I/Q gain read at the end of phase 2 is another figure.** Read at the end of each phase 2 in place of
  3 ns into the next phase 1 (s1_offset's points), the same die's I/Q gain mismatch read 0.17% in place of
  0.018%. Cause: the charge that each LO state's switches leave at P2's fall differs from state to state by
  tenths of a mV, and the gain cycles' differences take it in or leave it out. Fix: every reading of the clocked
  run is s1_offset's, 3 ns into phase 1, and the held phase is a cycle of its own (cycle 15) after them.
- **The noise copy's operating point failed.** With 1 Gohm across each feedback capacitor (the DC path of the
  closed integrators) and probes on the feedback capacitors' voltages, gmin and source stepping failed and the
  operating point became a transient one (no figure). Fix: 10 Mohm, noiseless (at 1 MHz, the lowest frequency
  of the noise integral, 150 times CF1's impedance).
- **A search too short to take a decision back.** The comparators' search, cut from 22 steps of ratio 0.75 to 11
  of 0.6 for time, left one comparator of one die at 4.6 mV at reltol 1e-3 and 2.1 mV at 1e-4: with the steps
  still to come adding up to 1.5 times the last, a decision inside the comparator's memory band (about +-0.5 mV,
  benches/comp_offset.sp) was not taken back. Fix: ratio 0.7 (2.3 times; last step 0.45 mV, reach 53 mV).
- **A vector of negative numbers.** `compose v values -0.45 -0.38 ...` read the list as one expression (the
  OTA gain table came out with one held level of -1.16 V and the rest at +0.45 V): the gain bench refused it
  (its held levels must increase). Fix: the grid is set element by element.
- **A reading at the run's last time point.** At reltol 2e-3 the searches' measure at exactly the stop time
  fell outside the run ("out of interval") and the bench stopped with no parameters. Fix: the searches are read
  after their last window, well inside the run.

## The mod bench as a command (tools/mod_bench.py, row agree)

- **The model agrees with the transistors to 0.03 dB.** tools/mod_bench.py runs the corner's block measurements
  (tools/model_bench.py's nominal run, 171 / 185 / 176 s at tt / slow / fast), the model's 256-cycle record of the
  deck's own stimulus (noise off), then benches/mod.sp. Runs of `signoff sim signoff/qmod.toml mod --corner C` on
  clones of f3b9a03 with the mod bench added (three at once): model amplitude 0.200098 / 0.200004 / 0.200185 V against the
  transistors' 0.200676 / 0.200197 / 0.200792 V, delta_db 0.025 / 0.008 / 0.026 dB (sign_db 78.2 / 71.1 / 74.8 dB,
  power 5.33 / 4.37 / 6.32 mW, vg_shift 10.2 / 0.75 / 18.2 mV). Those runs first failed twice: the deck's title
  line, inlined after the header, was read as a device line (fix: it becomes a comment), and then the bench asked
  for the deck's vg_i1_mv .. vg_q2_mv, which ngspice prints as `meas` lines with their intervals, not as
  `name = value` (fix: the bench requires only the figures that the deck echoes; the rest stay in the log). The
  figures above are from the second runs' logs and codes, through tools/spectrum.py and the same arithmetic,
  by hand; the bench as committed has not yet run whole.
- **The model's offset and stage 1's offset over 3 mV in one sample (open).** CI on a fresh clone of c9d85c5
  (2026-12-22 20:14, 43 minutes): the model bench's 16 samples at tt read the stage-1 offset 0.108 to 3.19 mV and the
  model's offset 0.137 to 3.36 mV, sample 5 over the 3 mV of both rows; every other sample under 2.6 mV. The old
  s1_offset bench's 16 draws (another session, so other draws, and another window) had read 2.59 mV at worst:
  with OTA1 at 0.44 mV an amplifier (its budget table, design review G1) a set of 16 stays under 3 mV with a chance
  of about 0.6, so one sample over it is what the budget predicts. Both rows are on signoff/pending; the next
  attempt is the plan's fallback (OTA1 chopped) or OTA1's offset under 0.35 mV.

