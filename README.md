# qmod

qmod is IF-to-code IP for a Bluetooth low-IF receiver on IHP SG13G2: a second-order, 2-bit, mixer-embedded
complex delta-sigma modulator. It samples a real differential IF at 16.566 MHz with a 66.262 MHz clock, mixes it
by fs/4 inside the loop (the quarter-rate steering of its first-stage capacitors), and returns I and Q codes once a
cycle over a complex band of -500 to +500 kHz. 1.2 V (1.08 to 1.32 V), -40 to 85 C, the kit's 1.2 V devices,
cap_cmim and rppd.

Every analog block is on transistors and the sequencer is the kit's standard cells. The stage-1 network (s1net,
the core) and the first-stage amplifier (OTA1) are drawn in Magic from the kit's device generators
(docs/s1net_layout.png, docs/ota1_layout.png), DRC-clean and LVS-matched, and every bench simulates their
capacitance-only extractions (each transistor's fingers joined back into one device; OTA1's input-pair units kept as
the schematic's instances). Every row on transistors is met at the three locked corners; at the crossed corners
OTA1's settling and its gain at the peak swing miss at two crossings each, and the model and the sequencer's bench
and flow are not built (signoff/pending lists every open item).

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

| Cell | File | What it is |
|---|---|---|
| qmod | spice/qmod.spice | the top level, a level above the leaves |
| s1net | spice/s1net.spice | arrays A and B (3 x 300 fF a side each), bootstrapped IF switches, reference switches (up-mixer), steering switches (down-mixer), CF1 (8 x 300 fF a side) for I and Q, reset |
| ota1, ota2 | spice/ota1.spice, ota2.spice | fully differential folded cascodes, PMOS input at vgcm, switched-capacitor CMFB |
| s2net | spice/s2net.spice | one channel's stage 2: c1 (5 x 50 fF), 3-unit DAC, CF2 (7 x 50 fF), reset |
| comp, ladder | spice/comp.spice, ladder.spice | switched-capacitor front end, double-tail comparator, SR latch; rppd threshold ladder |
| clkbuf, swdrv | spice/clkbuf.spice, swdrv.spice | phase rails; phase-gated steering and reference selects |
| bias, decap | spice/bias.spice, decap.spice | bias from IBIAS, vgcm and vgb; cap_cmim decoupling |
| qseq | rtl/qseq.sv | the quarter-rate sequencer (Gray counter of two flip-flops, a gate decode of the LO state, code select, the DAC's level as the output code), mapped by Yosys onto sg13g2_stdcell (tools/qseq_spice.py): 33 cells, 302 transistors |

## Results

Figures of CI's run on a fresh clone (.ci/run with an empty HOME, alone on this machine's eight cores, started
2026-12-22 05:00 on commit adcbbc6, 30 minutes in all, rc 0: ota1.toml and s1net.toml SIGNOFF PASS, qmod.toml
SIGNOFF OPEN with only the rows of signoff/pending failing, its planted fault caught; the benches' logs; the
whole-modulator sign_db from each run's post command). The commits after it change documents, a comment and
signoff/pending's texts only. "ext" marks a figure simulated with the drawn s1net and OTA1 from their capacitance-only extractions
(fingers joined) and the other blocks from their schematics (transistors); "sch" a figure whose bench holds neither;
"layout" a drawn cell's own extraction (Magic's, every finger a device). The model is not built. Pending rows are
on signoff/pending with their reasons.

| Row | Bench | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_tt, function: sign_db of the tone fit, 256 cycles (dB) | mod | >= 30 | 69.7 | 72.5 | 76.9 | ext | met |
| power: whole-modulator power at tt (mW) | mod | <= 10 | 5.33 | 4.36 | 6.32 | ext | met |
| vg_cm: virtual grounds' common mode against vgcm, worst integrator (mV) | mod | <= 25 | 10.1 | 1.11 | 18.2 | ext | met |
| settle: stage-1 step error at the end of phase 2 (%) | settle | <= 0.05 | - | 0.0495 | - | ext | met, with 1% of the limit to spare (0.0521% at reltol 3e-4; kick 28.7%, slew 233 mV/ns) |
| dac_in_time: phase 1 left when the DAC code reaches the drivers (ns) | settle | >= 0 | - | 3.43 | - | ext | met |
| ota1_pm: OTA1 differential phase margin, worst switch state (deg) | ota1 | >= 60 | 63.5 | 64.2 | 61.2 | ext | met |
| ota1_cmfb_pm (deg) | ota1 | >= 60 | 79.8 | 84.2 | 82.4 | ext | met |
| ota1_a0: OTA1 DC gain (dB) | ota1 | >= 60 | 65.5 | 64.2 | 66.3 | ext | met |
| ota1_a0_peak: OTA1's least gain over +-0.38 V of differential output (dB) | ota1_swing | >= 60 | 62.7 | 62.0 | 63.2 | ext | met |
| ota1_a0 on the drawn OTA1 (dB) | a0 (ota1.toml) | >= 60 | 65.6 | 64.4 | 66.4 | layout | met |
| ota2_pm (deg) | ota2 | >= 60 | 67.2 | 68.3 | 65.9 | sch | met |
| ota2_cmfb_pm (deg) | ota2 | >= 60 | 82.2 | 81.4 | 83.4 | sch | met |
| ota2_a0: OTA2 DC gain (dB) | ota2 | >= 50 | 54.0 | 54.2 | 54.2 | sch | met |
| comp_decision: comparator decision at 1 mV through its front end (ns) | comp | <= 1.0 | - | 0.803 | - | sch | met |
| comp_offset, comp_offset_lo, comp_offset_hi: comparator offset sigma, 16 mismatch samples (mV) | comp_offset | <= 10 | - | 3.3 / 6.7 / 5.4 | - | sch | met |
| comp_offset_worst: largest comparator offset in any sample (mV) | comp_offset | <= 30 | - | 16.0 | - | sch | met |
| switch_pole: reference-plus-steering switch pole (ns) | switch | <= 0.2 | 0.087 | 0.172 | 0.061 | ext | met |
| boot_stress: largest voltage across a bootstrap or IF-switch device's terminals (V) | switch | <= 1.65 | 1.48 | 1.34 | 1.55 | ext | met (row at fast) |
| s1_offset: stage-1 unchopped offset, input-referred, worst of 16 mismatch samples (mV) | s1_offset | <= 3 | 2.59 | - | - | ext | met |
| s1_iq_gain: stage-1 I/Q gain mismatch, worst of 16 samples (%) | s1_offset | <= 1 | 0.135 | - | - | ext | met |
| track_tau: IF tracking time constant of array A (ns) | track (s1net.toml) | <= 0.9 | 0.698 | 0.883 | 0.616 | layout | met |
| s1net drc, lvs: zero DRC errors, LVS match (netgen) | s1net.toml | - | - | - | - | layout | met: SIGNOFF PASS (DRC 0, LVS match, pex, track_tau, the layout fault caught); 59,243 um^2 |
| ota1 drc, lvs (ota1_amp, ota1_cmfb, ota1_rst) | ota1.toml | - | - | - | - | layout | met: SIGNOFF PASS (DRC 0, LVS match, pex, ota1_a0); 23,452 + 1,528 + 306 um^2 |
| sndr, irr, offset, agree, seq_bench, seq_reset, seq_route, seq_slack | model, seq, flow | locked | - | - | - | - | pending: not built |

The comparator offsets are signed figures whose sigma the rows judge (-vth / 0 / +vth). s1_offset's 16 samples:
per-integrator sigma 0.44 mV (I) and 0.48 mV (Q), means -0.06 / -0.21 mV; the worst sample is 2.59 mV, the next
2.15 mV. OTA1's input pair is six 100u/0.3u units a side, each its own instance and mismatch draw (the kit draws a
device's length error once an instance); the budget table in spice/ota1.spice puts OTA1 at 0.44 mV sigma, so a set
of 16 samples stays under 3 mV with a chance of about 0.6: the row is met on these 16 draws, not by a wide margin,
and chopping OTA1 (the plan's fallback) is what would give one (docs/design-notes.md, stage-1 offset). OTA1 draws
1.82 mA at tt, OTA2 0.29 mA. The planted faults: ota1_cascode_length (the NMOS cascodes' length typed 3 for 0.3 in
the schematic and the layout script alike, the drawn cell rebuilt and extracted) caught by ota1_pm (21.6 to 28.6 deg
at the three corners) in CI's faults check of qmod.toml; s1net_steering_swap (two steering wires of array A
exchanged in layout/s1net.tcl, the GDS rebuilt from the patched script) caught by s1net's LVS. The comp,
comp_offset (all 16 samples) and switch benches still start from the simulator's transient operating point (their
logs in that run say "Transient op started"; design review G5, open): their rows' figures are printed as met, but
rest on an operating point that did not converge as a DC one.

**Crossed corners** (outside CI, `make crossed`, 10.7 minutes on eight cores; docs/crossed-corners.md, the run on
95156fb, this circuit but the supply decap's gate then 1 um long, not rerun since): settle 0.0629% at ss 85 C 1.08 V
and 0.154% at ff -40 C 1.32 V against 0.05% (the slewing side's cascode cuts off and its booster rails), and
ota1_a0_peak 50.7 dB at ff 85 C 1.08 V wcs and 54.8 dB at ss 85 C 1.08 V against 60 (both cascodes leave saturation
at the swing's peak); every other row met there. These four are listed (signoff/pending, crossed-corners).

The output spectrum at tt (the codes of the CI run above, mod bench at tt; docs/spectrum_tt.png, drawn by
`tools/spectrum.py plot` from them):

![output spectrum at tt](docs/spectrum_tt.png)

The drawn stage-1 network (layout/s1net.tcl; 268 x 221 um; CF1 of I and Q and arrays A and B in a two-dimensional
common centroid inside a ring of dummy units, the switches in rows beside their plates):

![s1net layout](docs/s1net_layout.png)

OTA1's amplifier as drawn (layout/ota1.tcl; 239 x 98 um; rows of 2 um fingers (the PMOS cascodes' 4 um, the input
pair's 10 um), the input pair as six units a side interdigitated A B B A three times, the booster pairs and mirrors
A B B A, the source halves A B C D D C B A, the sinks in a two-dimensional centroid over four rows, a Metal4 trunk
channel on the right):

![OTA1 layout](docs/ota1_layout.png)

**Simulation time of the whole-modulator run** (8 + 256 cycles, one thread, gear with KLU and 0.01 fF from every
node, s1net's and OTA1's extractions with each transistor's fingers joined): 28.0 / 26.3 / 28.2 minutes at tt / slow
/ fast in the CI run above, alone on the machine, within the plan's 40 minutes a corner. Busy machines doubled it
before (58 to 62 minutes a corner in CI on a fresh clone of 64fe29e, beside other runs). CI on two cores was not
timed on this circuit (docs/design-notes.md, "The whole modulator").

## Commands

The sign-off command `signoff` is a tool this project needs (it is installed on the project's machines). It judges
what the project builds; only a run whose last line is **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, signoff/pending.

- `make demo` runs the main job: the whole modulator on transistors at the typical corner (the -6 dBFS tone at
  0.257169 fs, 8 + 256 cycles, through `signoff sim`), and plots its output spectrum to build/demo/spectrum_tt.png.
  It takes about half an hour on one core of this machine with nothing else running, says so before it starts,
  and logs the simulation to build/demo/mod_tt.log. `signoff sim` returns non-zero while the row `agree` (the
  model's) has no figure, so the demo judges the run by its codes: it ends with the picture whenever the simulation
  wrote them and fails when it did not (design review G12; not yet run on a fresh clone in this form). The
  simulation's codes are in build/signoff/qmod.sim.mod/spec/mod/tt/codes.txt.
- `make check` passes the tests: it builds the drawn cells (`make layout`: s1net and OTA1's three leaves), joins
  the fingers of their extractions into devices (`make extracted`: `signoff extract`, then tools/merge_fingers.py),
  runs the project's tests (`pytest`: tools/spectrum.py and tools/merge_fingers.py) and then `signoff run`, whole,
  at every corner, on each configuration in signoff/ (qmod.toml, the whole modulator; s1net.toml and ota1.toml,
  the drawn cells: DRC, LVS, extraction and each one's row). CI (.ci/run) checks the tools and runs `make check`.
- `make crossed` (outside CI, about 11 minutes on eight cores) runs each block's shortest bench at the crossed
  corners of sweeps/crossed.toml and writes the table of docs/crossed-corners.md.

Both first install the Python packages that the project imports (requirements.txt: numpy, pytest, matplotlib)
where one is missing (`make deps`). Other needs: ngspice (45), Yosys with read_slang, Magic and netgen, the IHP SG13G2
kit under $PDK_ROOT, and (for the layout's picture only) KLayout's Python module in $PYTHON_EXE.

## Layout of the repository

spice/ (one leaf cell a file, and the top), rtl/ (the sequencer), layout/ (s1net.tcl and ota1.tcl, the Magic
scripts that draw the stage-1 network and OTA1's three leaves from the kit's device generators, and draw.tcl, the
drawing helpers they share), benches/ (ngspice
decks, one a bench; mod_fixture.inc, the circuit, sources and probes that the mod and mod_short decks share),
tools/ (spectrum.py, the measurement code, and merge_fingers.py, which joins an extraction's fingers into devices,
each with its tests in tests/; qseq_spice.py, the sequencer's netlist generator), signoff/ (qmod.toml, s1net.toml,
ota1.toml, the locked limits copied unchanged, and pending, the open items), sweeps/ (crossed.toml, the crossed
corners, outside CI), tests/faults/ (planted faults), requirements.txt (the Python packages), docs/ (design notes,
the review table, crossed-corners.md, generated by `make crossed`; s1net_layout.png and ota1_layout.png, copies of
the pictures that `make layout` renders with KLayout from the built GDS; and spectrum_tt.png, generated by
`tools/spectrum.py plot` from the codes of CI's mod run at tt).
