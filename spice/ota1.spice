* ota1: stage-1 integrator OTA, fully differential folded cascode with switched-capacitor CMFB
*
* What it does: a PMOS input pair (virtual grounds at vgcm ~ 0.3 V) folds into NMOS sinks and
* gain-boosted NMOS cascodes; PMOS cascoded sources load the outputs. The outputs' common mode is held at vcm by a
* switched-capacitor CMFB (ota1_cmfb) that drives half of each PMOS source (node cmc); the other
* half sits on vbp. The amplifier (ota1_amp), its CMFB network (ota1_cmfb) and its reset switches
* (ota1_rst) are three leaf cells, so that the stability bench can break both loops at the outputs and
* each leaf is drawn and extracted on its own; ota1 is the level that joins them (the decks include
* this file for it, and the sign-off lists the three leaves).
*
* Ports: VDD VSS; inp inn (inp is the non-inverting input: vgXn, inn = vgXp); outp outn; vcm (the
* outputs' common-mode target); vbn vbp vbcn vbcp from the bias cell (10 uA diodes in 2 um fingers:
* NMOS 1.67 uA/um at L = 1.5 um, PMOS 2.5 uA/um at L = 0.5 um, cascodes 2.5 (N) and 1.25 (P) uA/um
* at L = 0.4 um, each with 0.2 V left to the device below); ph1 ph1b ph2 ph2b (CMFB phases); rst rstb (reset: outputs to vcm, cmc to vbp).
*
* Budget (slow corner unless said): beta x fu >= 300 MHz in transfer with the pair's own input
* capacitance (CF1 = 2.4 pF, 0.9 pF of array a side); A0 >= 60 dB; PM >= 65 deg in hold, transfer
* and reset; ~1.82 mA at tt (tail 776 uA, 2 x ~225 uA folded branches, 2 x 210 uA boosters, 10 uA replica).
* Measured on the drawn cells (the ota1 bench on the three leaves' joined extractions, bias schematic, `signoff
* sim signoff/qmod.toml ota1`): PM in hold 63.5 / 64.2 / 61.2 deg at tt / slow / fast (transfer 65.7 / 67.9 /
* 63.2), A0 65.5 / 64.2 / 66.3 dB; so the 65 deg budget is missed (the sign-off's row is 60 deg), and beta x fu in
* transfer is 275 / 296 / 262 MHz, under its 300 MHz (XCD trades it for phase margin); settle at slow 0.0495%
* against the row's 0.05%. A0 holds 60 dB at the crossed corners at the common-mode point (60.1 dB at ss 85 C
* 1.08 V, the least), not at the measured peak swing at 85 C and 1.08 V (the ota1_swing bench; docs/design-notes.md).
*
* Offset budget, input-referred sigma at tt (the kit's lv MOS mismatch library: Vt 2.2 mV um PMOS and 3.9 mV um
* NMOS over sqrt(W L); a length error of 2 nm and a width error of 4 nm drawn once an instance, whatever its
* fingers, so that only units that are their own instances average them). A device's Vt draw reaches the input
* times its gm over the pair's (the ratio below: d(offset)/d(Vt), from a DC deck of ota1_amp in unity feedback
* at tt, each device's Vt and L moved in turn); a booster's offset moves its folding node, so it reaches the input
* through the sink's and the pair's gds. Each row: both sides (sqrt 2 of one device's term).
*   contributor       a side               Avt/sqrt(WL)  ratio  Vt    L draw  row    | one 300u pair  measured
*   input pair        6 x 100u/0.3 (30um2)  0.40 a unit   1.00   0.232 0.076   0.246  | 0.438          0.34
*   folding sinks     390u/1.5             0.161          1.11   0.252 0.086   0.267  | 0.335          0.34
*   source halves     2 x 48u/0.5          0.449          0.17/0.14 0.138 0.078 0.159 | 0.201          0.18
*   booster inputs    2 x 12u/0.5          0.898          0.05   0.092 0.057   0.111  | 0.137          0.16
*   booster mirrors   2 x 32u/1            0.689          0.11   0.149 0.019   0.152  | 0.188          0.20
*   cascodes, tail, replica, booster tails                 <0.02                0.008  | 0.006
*   OTA1 (rows in quadrature)                                                   0.439  | 0.632          0.50
* mV; mobility (0.33 and 0.5 % um) and width terms are under 0.025 mV a device and are in the rows. The second-to-
* last column is the same arithmetic for the pair as one 300u/0.3u instance a side (the length draw 0.20 mV a
* device, 0.67% of W/L acting at gm/Id 15.4); the last is the measured split of that circuit before its boosters
* went to 200 uA (32 mismatch seeds in the same DC deck; docs/design-notes.md, stage-1 offset). The whole OTA1
* moves 0.438 / 0.451 mV at slow / fast. It reaches the modulator's input times (3Cu + C_r)/3Cu, ~1.3 (C_r: the
* right plates' stray), per integrator; the s1_offset row holds 2 |offset_i + j offset_q| of every one of 16
* samples to 3 mV: with ~1.3 and two integrators, ~0.36 mV an OTA1 gives the worst of 16 a 90% chance, ~0.46 mV
* an even one.

.subckt ota1_amp VDD VSS inp inn outp outn cmc vbn vbp vbcn vbcp
XM0 tail vbp VDD VDD sg13_lv_pmos w=280u l=0.5u ng=140 as=0 ad=0
* tail: 70x the bias diode, same 2 um fingers and 2.5 uA/um, 700 uA by the ratio (776 uA at tt in a DC deck of
* ota1_amp: its Vsd is above the diode's); Vsd ~0.25 V at slow. 840 uA (336 um, tried with a 480 um pair) left the
* sinks too little for the folding branches: the CMFB lost its loop (settle 2.26% at slow, drawn cells)
XM1_1 f1 inp tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
* input pair, 390 uA a side in six units of 100u/0.3u, each its own instance so that each has its own length and
* width draw (one 300u instance's 2 nm was 0.20 mV a device; six units average it to 0.08 mV): 600 um a side,
* W/L 2000, puts the pair at gm/Id 19.2 (15.4 at 300 um), so every other device's share falls by its gm ratio,
* and 180 um^2 take the pair's Vt term from 0.33 to 0.23 mV; 800 um (gm/Id 20.7) left 62.4 deg of hold margin at
* fast, 480 um (six 80u units) settled faster (0.0376% at slow) but read 4.04 mV in the s1_offset row's worst sample. The drawn units are interdigitated (layout/ota1.tcl). n-well tied to the source: no body effect, so the
* pair fits between vgcm and the tail at 1.08 V
XM1_2 f1 inp tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM1_3 f1 inp tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM1_4 f1 inp tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM1_5 f1 inp tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM1_6 f1 inp tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
* the pair's other side, the same six units
XM2_1 f2 inn tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM2_2 f2 inn tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM2_3 f2 inn tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM2_4 f2 inn tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM2_5 f2 inn tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM2_6 f2 inn tail tail sg13_lv_pmos w=100u l=0.3u ng=10 as=0 ad=0
XM3 f1 vbn VSS VSS sg13_lv_nmos w=390u l=1.5u ng=195 as=0 ad=0
* folding sink: 65x the bias diode (2 um fingers), 650 uA by the ratio (612 uA at tt in the DC deck: 388 of the
* pair and ~225 of the folded branch); L = 1.5 um as the diode
* (the kit's NMOS gives gm/gds only ~25 here, and no more at L = 3 um), and 585 um^2 keep its Vt term at 0.16 mV,
* 0.18 mV at the input (gm 1.11 times the pair's), its Vdsat under the 0.2 V Vds; more area at this W/L widens
* its drain on f1 (two in series cost 9 to 10 deg of margin) or needs a bias diode of its own length
XM4 f2 vbn VSS VSS sg13_lv_nmos w=390u l=1.5u ng=195 as=0 ad=0
* the other folding sink, same size
XM5 outn g1 f1 VSS sg13_lv_nmos w=120u l=0.3u ng=60 as=0 ad=0
* NMOS cascode ~225 uA, its gate g1 driven by the booster below: L = 0.3 um keeps its Cgs on f1 small and its gm
* high (the folding-node pole): it wins back the hold margin that the 600 um pair's drains on f1 and its higher
* gm take (fast: 61.2 deg at L = 0.4 um, 63.7 at 0.3); alone its gm ro is ~18, so the sink side limited A0 to 49 dB
XM6 outp g2 f2 VSS sg13_lv_nmos w=120u l=0.3u ng=60 as=0 ad=0
* the other NMOS cascode, same size, gate g2 from the other booster
XM7 s1 vbp VDD VDD sg13_lv_pmos w=48u l=0.5u ng=24 as=0 ad=0
* fixed half of the PMOS source, ~120 uA: 48 um so that the two halves at cmc = vbp give about what the
* sink leaves (sink less pair, 210 to 240 uA over the corners): the CMFB's level shift puts the outputs'
* common mode at vcm + (cmc - vbp), so cmc must sit near vbp (60 um left the outputs 0.19 V high at slow)
XM8 s2 vbp VDD VDD sg13_lv_pmos w=48u l=0.5u ng=24 as=0 ad=0
* fixed half, other side
XM9 s1 cmc VDD VDD sg13_lv_pmos w=48u l=0.5u ng=24 as=0 ad=0
* CMFB half of the PMOS source (70 to 130 uA over the corners): only half is steered, so the CM loop's gain
* and the gate load on cmc stay moderate, and a wrong cmc at power-up moves the outputs' current by half at most
XM10 s2 cmc VDD VDD sg13_lv_pmos w=48u l=0.5u ng=24 as=0 ad=0
* CMFB half, other side
XM11 outn vbcp s1 VDD sg13_lv_pmos w=480u l=0.4u ng=120 as=0 ad=0
* PMOS cascode 480 um, 0.5 uA/um (its bias diode 1.25; it copies no current, only its Vsg matters, so 4 um
* fingers): 36 mV less Vsg than at 240 um leaves the sources 0.25 V for 0.21 V of Vdsat at ss 85 C 1.08 V (at
* 240 um 0.21 V, at the edge: gds 85 + 100 uS, and that side's 300 kohm held A0 to 57.7 dB); L = 0.4 um for gm ro.
* Wider still adds to the cascode's source node: at 720 um settling at slow went from 0.017% to 0.066% (the node's
* pole-zero doublet near 10 MHz)
XM12 outp vbcp s2 VDD sg13_lv_pmos w=480u l=0.4u ng=120 as=0 ad=0
* the other PMOS cascode, same size
*
* Gain boosting of the NMOS cascodes. Each folding node f1, f2 is held at ref by its own amplifier (a PMOS pair
* into an NMOS mirror) that drives the cascode's gate, which multiplies the sink side's output resistance by
* the booster's gain (~8). ref is a replica of the folding node: an NMOS follower at the cascode bias vbcn and
* its density over a sink at vbn, so the sinks keep the Vds that the bias cell leaves them (~0.2 V). Cc holds
* each cascode gate near AC ground above the booster's loop crossover (~95 MHz, PM ~100 deg with the outputs
* loaded, on the schematic with 160 uA and 0.3 pF; not measured at the present sizes): without it the gate
* follows f1 through Cgs and the main loop lost 10 deg of margin. The booster's
* current sets how fast its gate returns after the step slews the amplifier (the cascode on the slewing side
* cuts off, and the booster pulls its gate down): settling error at slow 0.35% with 60 uA a side, 0.048% with
* 120 uA, 0.016% with 160 uA (schematic); a faster booster (less Cc) costs the main loop's phase margin. On the
* drawn cells, whose f1 and f2 carry ~190 fF of wiring, 200 uA with 0.4 pF (settle 0.0013% at slow).
XM13 VDD vbcn ref VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=0 ad=0
* replica follower, 10 uA at 2.5 uA/um and L = 0.4 um as the bias cell's cascode diode: ref = vbcn - Vgs
XM14 ref vbn VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 as=0 ad=0
* replica sink, 10 uA (copy of the bias diode)
XM15 bt1 vbp VDD VDD sg13_lv_pmos w=80u l=0.5u ng=40 as=0 ad=0
* booster tail 200 uA at the bias density: with the drawn folding nodes the booster must pull its cascode's
* gate back faster after the slew (64 um, 160 uA: settle 0.0372% at slow but 0.114% at ss 85 C 1.08 V, extracted)
XM16 g1 f1 bt1 VDD sg13_lv_pmos w=12u l=0.5u ng=6 as=0 ad=0
* booster input on f1 (inverting to g1): n-well at VDD, so its body effect raises Vsg and leaves its drain
* (g1 = f1 + Vgs of the cascode) ~0.3 V of Vsd at slow; 6 um^2 keep ~45 fF on f1. 12 um (was 8): 36 mV less
* Vsg gives the tail 0.15 V and the booster more gm (at 200 uA the tail has 0.125 V at ss 85 C 1.08 V, in
* triode: 170 of 200 uA, extracted);
* 24 um made the booster loop too fast for the main loop (PM 56.5 deg at fast). Offset (Pelgrom, not
* simulated): ~2.3 mV sigma on f1 with the mirror's, ~0.16 mV at the input through the sinks' gds
XM17 d1 ref bt1 VDD sg13_lv_pmos w=12u l=0.5u ng=6 as=0 ad=0
* booster input on ref, same size
XM18 d1 d1 VSS VSS sg13_lv_nmos w=32u l=1u ng=16 as=0 ad=0
* booster mirror diode, 100 uA: L = 1 um for the booster's gain (its ro against the input device's). L = 2 um
* gave 1 dB more A0 and 2.8 deg more PM, but its slower pole (d1) left settling at slow at 0.32%
XM19 g1 d1 VSS VSS sg13_lv_nmos w=32u l=1u ng=16 as=0 ad=0
* booster mirror output, same size
XCC1 g1 VSS cap_cmim w=16.3u l=16.3u
* Cc 0.4 pF: holds the cascode's gate against f1 at the loop crossover and damps the booster's loop, whose second
* pole is on the drawn f1 (0.3 pF rang: settle 0.0757% at slow, extracted); the 200 uA tail keeps it fast enough
* at ss 85 C 1.08 V (settle 0.042%), not at ff 85 C 1.08 V wcs (0.083%)
XM20 bt2 vbp VDD VDD sg13_lv_pmos w=80u l=0.5u ng=40 as=0 ad=0
* the other side's booster (f2 to g2), the same devices
XM21 g2 f2 bt2 VDD sg13_lv_pmos w=12u l=0.5u ng=6 as=0 ad=0
* booster input on f2
XM22 d2 ref bt2 VDD sg13_lv_pmos w=12u l=0.5u ng=6 as=0 ad=0
* booster input on ref
XM23 d2 d2 VSS VSS sg13_lv_nmos w=32u l=1u ng=16 as=0 ad=0
* booster mirror diode
XM24 g2 d2 VSS VSS sg13_lv_nmos w=32u l=1u ng=16 as=0 ad=0
* booster mirror output
XCC2 g2 VSS cap_cmim w=16.3u l=16.3u
* Cc 0.4 pF on g2
XCD outp outn cap_cmim w=11.5u l=11.5u
* 0.2 pF across the outputs (0.4 pF a side to the differential loop, none to the common-mode loop): it lowers
* the differential crossover for phase margin without slowing the boosters or adding a node (the 720 um PMOS
* cascodes gave the margin too, with a slow doublet); 0.3 pF slewed slower (settle 0.0578% at slow against
* 0.0365% with 0.2 pF, Cc 0.4 pF, extracted)
.ends ota1_amp

* Switched-capacitor CMFB: Cc (always on) from each output to cmc; Cs a side is charged to vcm - vbp in
* phase 2 (transfer, when the outputs carry the least load) and laid across output-to-cmc in phase 1,
* so cmc settles where the outputs' mean is vcm and cmc = vbp (the CMFB half matches the fixed half).
* Every switch sits near mid-rail (vcm, outputs, vbp ~ 0.43 to 0.77 V): transmission gates of
* 2 um + 2 um, ~37 kohm at 0.54 V at slow (tool notes: 5 um + 5 um is 15 kohm): tau = 3.7 ns on Cs,
* ~2 tau in a 7 ns phase; the CMFB needs no full settling per phase, only its average.
* cmc touches only capacitors and gates: it has no DC path, so a simulation's operating point needs
* it given (the bench holds it at vbp for the first 0.1 ns).
.subckt ota1_cmfb VDD VSS outp outn cmc vcm vbp ph1 ph1b ph2 ph2b
XCcp outp cmc cap_cmim w=8.1u l=8.1u
* Cc 100 fF: with 2 x Cs against ~0.6 pF of gate on cmc gives the CM loop ~1/2 of the sense swing
XCcn outn cmc cap_cmim w=8.1u l=8.1u
* Cc 100 fF, other side
XCsp ap bp cap_cmim w=8.1u l=8.1u
* Cs 100 fF, equal to Cc: against ~0.6 pF of gate on cmc the CMFB corrects ~1/5 of its error a cycle
XCsn an bn cap_cmim w=8.1u l=8.1u
* Cs 100 fF, other side
XS1N ap ph1 outp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs top to outp (TG, NMOS half)
XS1P ap ph1b outp VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs top to outp (TG, PMOS half)
XS2N bp ph1 cmc VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs bottom to cmc
XS2P bp ph1b cmc VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs bottom to cmc
XS3N ap ph2 vcm VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs top to vcm
XS3P ap ph2b vcm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs top to vcm
XS4N bp ph2 vbp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs bottom to vbp
XS4P bp ph2b vbp VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs bottom to vbp
XS5N an ph1 outn VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* the n side's four transmission gates, the same as the p side's
XS5P an ph1b outn VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs top to outn
XS6N bn ph1 cmc VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs bottom to cmc
XS6P bn ph1b cmc VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 1: Cs bottom to cmc
XS7N an ph2 vcm VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs top to vcm
XS7P an ph2b vcm VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs top to vcm
XS8N bn ph2 vbp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs bottom to vbp
XS8P bn ph2b vbp VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0 ad=0
* phase 2: Cs bottom to vbp
.ends ota1_cmfb

* Reset (rst, rstb, ports of the level too): while the modulator is reset, both outputs are held at vcm and cmc at vbp,
* the CMFB's balanced levels, so Cc, Cs and the integrator's feedback capacitors start with the charge of the
* balanced loop (the virtual grounds' common mode does not move when reset opens), and the simulator's
* operating point has a DC path on cmc.
.subckt ota1_rst VDD VSS outp outn cmc vcm vbp rst rstb
XRN cmc rst vbp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0 ad=0
* reset TG, NMOS half: minimum-width, it only has to set cmc within the 4 reset cycles
XRP cmc rstb vbp VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ad=0
* reset TG, PMOS half
XROPN outp rst vcm VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0 ad=0
* reset TG outp to vcm, NMOS half: ~10 kohm at mid-rail at slow holds the outputs against the few uA
* of common-mode imbalance while the CMFB is held
XROPP outp rstb vcm VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=0 ad=0
* reset TG outp to vcm, PMOS half
XRONN outn rst vcm VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=0 ad=0
* reset TG outn to vcm, NMOS half
XRONP outn rstb vcm VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=0 ad=0
* reset TG outn to vcm, PMOS half
.ends ota1_rst

* The level: the amplifier, its CMFB and its reset, joined at the outputs and cmc.
.subckt ota1 VDD VSS inp inn outp outn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb
xamp VDD VSS inp inn outp outn cmc vbn vbp vbcn vbcp ota1_amp
xcmfb VDD VSS outp outn cmc vcm vbp ph1 ph1b ph2 ph2b ota1_cmfb
xrst VDD VSS outp outn cmc vcm vbp rst rstb ota1_rst
.ends ota1
