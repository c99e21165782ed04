* ota2: stage-2 integrator OTA, the ota1 topology (without its cascode boosters) at 0.3 mA
*
* What it does: a PMOS input pair (virtual grounds at vgcm ~ 0.3 V) folds into NMOS sinks and
* cascodes; PMOS cascoded sources load the outputs. The outputs' common mode is held at vcm by a
* switched-capacitor CMFB (ota2_cmfb) that drives the PMOS sources' gates (node cmc). The amplifier
* (ota2_amp), its CMFB network (ota2_cmfb) and its reset switches
* (ota2_rst) are three leaf cells, so that the stability bench can break both loops at the outputs and
* each leaf is drawn and extracted on its own; ota2 is the level that joins them (the decks include
* this file for it, and the sign-off lists the three leaves).
*
* Ports: VDD VSS; inp inn (inp is the non-inverting input: vgXn, inn = vgXp); outp outn; vcm (the
* outputs' common-mode target); vbn vbp vbcn vbcp from the bias cell (10 uA diodes in 2 um fingers:
* NMOS 1.67 uA/um at L = 1.5 um, PMOS 2.5 uA/um at L = 0.5 um, cascodes 2.5 (N) and 1.25 (P) uA/um
* at L = 0.4 um, each with 0.2 V left to the device below); ph1 ph1b ph2 ph2b (CMFB phases); rst rstb (reset: outputs to vcm, cmc to vbp).
*
* Budget (slow corner unless said): A0 >= 50 dB, loop crossover >= 200 MHz in transfer (CF2 = 350 fF,
* 400 fF of c1 and DAC a side), PM >= 65 deg in hold, transfer and reset; <= 0.4 mA (tail 200 uA,
* 2 x 50 uA folded branches: 0.27 to 0.31 mA). Its offset is divided by the stage-1 gain, so the pair is
* small.

.subckt ota2_amp VDD VSS inp inn outp outn cmc vbn vbp vbcn vbcp
XM0 tail vbp VDD VDD sg13_lv_pmos w=80u l=0.5u ng=40 as=0 ad=0
* tail 200 uA: 20x the bias diode, same 2 um fingers and 2.5 uA/um
XM1 f1 inp tail tail sg13_lv_pmos w=150u l=0.3u ng=30 as=0 ad=0
* input pair, 100 uA each: W/L 500 for gm/Id ~20 (W/L 200 gave ~14 and A0 47.2 dB: A0 is gm1 times the
* sink side's resistance); 45 um^2 (offset ~0.3 mV, divided by stage 1's gain); its ~0.25 pF against
* CF2 = 350 fF keeps the transfer crossover near 200 MHz (W/L 670 with L = 0.8 um PMOS cascodes gave
* 190 MHz at fast); n-well tied to the source (no body effect)
XM2 f2 inn tail tail sg13_lv_pmos w=150u l=0.3u ng=30 as=0 ad=0
* the pair's other half, same size
XM3 f1 vbn VSS VSS sg13_lv_nmos w=90u l=1.5u ng=45 as=0 ad=0
* folding sink 150 uA (100 pair + 50 branch): 15x the bias diode (2 um fingers); L = 1.5 um as the diode.
* A0 is gm1 / (gds3 + gds1) times the cascode's gain: the sink's gds goes with its current and the pair's
* gm with the pair's, so the branch is half the pair's current (200 uA sinks with 100 uA branches gave
* 48.0 dB at ss 85 C 1.08 V, 48.4 dB at ff 85 C 1.08 V wcs). Cost: in a full slew the side whose pair
* current exceeds its sink cuts its cascode off and its output rises on the branch's 40 to 50 uA only
XM4 f2 vbn VSS VSS sg13_lv_nmos w=90u l=1.5u ng=45 as=0 ad=0
* the other folding sink, same size
XM5 outn vbcn f1 VSS sg13_lv_nmos w=20u l=0.8u ng=10 as=0 ad=0
* NMOS cascode 40 to 50 uA: narrow (2.5 uA/um at L = 0.8 um) so that its Vgs takes the folding node down
* to 0.20 to 0.29 V (the sink's Vdsat is ~0.18 V) and leaves the cascode its own Vds; at 60 um, L = 0.6 um
* it had 0.21 V against a Vdsat of 0.15 V at ff 85 C 1.08 V and gm/gds 15. L = 1.0 um at 26 um (+0.5 dB)
* or 1.5 um at 30 um (+1.5 dB) loaded f1 with their gate: PM 61.5 and 50.0 deg at fast
XM6 outp vbcn f2 VSS sg13_lv_nmos w=20u l=0.8u ng=10 as=0 ad=0
* the other NMOS cascode, same size
XM9 s1 cmc VDD VDD sg13_lv_pmos w=20u l=0.5u ng=10 as=0 ad=0
* PMOS source 50 uA at cmc = vbp, all of it steered by the CMFB: the branch current it must supply
* (the sink's less half the tail's: the difference of an NMOS and a PMOS mirror) moves by +-15 uA over
* the corners, which a fixed half on vbp at 25 uA left outside the CMFB's range (outputs pinned at
* 1.06 V at fast); steered whole, cmc sits 0 to 80 mV above vbp. Reset holds cmc at vbp
XM10 s2 cmc VDD VDD sg13_lv_pmos w=20u l=0.5u ng=10 as=0 ad=0
* PMOS source, other side
XM11 outn vbcp s1 VDD sg13_lv_pmos w=60u l=0.6u ng=30 as=0 ad=0
* PMOS cascode 40 to 50 uA: L = 0.6 um at the W/L of the L = 0.4 um bias diode (same Vsg at the old 100 uA,
* a little less now), gm ro ~80: the PMOS side's resistance is ~8x the NMOS side's
XM12 outp vbcp s2 VDD sg13_lv_pmos w=60u l=0.6u ng=30 as=0 ad=0
* the other PMOS cascode, same size
.ends ota2_amp

* Switched-capacitor CMFB: Cc (always on) from each output to cmc; Cs a side is charged to vcm - vbp in
* phase 2 (transfer, when the outputs carry the least load) and laid across output-to-cmc in phase 1,
* so the outputs' mean settles at vcm + (cmc - vbp): -5 to +90 mV from vcm, as the sources need cmc
* 0 to 80 mV above vbp (ota2_amp).
* Every switch sits near mid-rail (vcm, outputs, vbp ~ 0.43 to 0.77 V): transmission gates of
* 2 um + 2 um, ~37 kohm at 0.54 V at slow (tool notes: 5 um + 5 um is 15 kohm): tau = 1.9 ns on Cs,
* ~3.7 tau in a 7 ns phase; the CMFB needs no full settling per phase, only its average.
* cmc touches only capacitors and gates: it has no DC path, so a simulation's operating point needs
* it given (the bench holds it at vbp for the first 0.1 ns).
.subckt ota2_cmfb VDD VSS outp outn cmc vcm vbp ph1 ph1b ph2 ph2b
XCcp outp cmc cap_cmim w=5.7u l=5.7u
* Cc 50 fF: with 2 x Cs against ~0.2 pF of gate on cmc gives the CM loop ~1/2 of the sense swing
XCcn outn cmc cap_cmim w=5.7u l=5.7u
* Cc 50 fF, other side
XCsp ap bp cap_cmim w=5.7u l=5.7u
* Cs 50 fF, equal to Cc: against ~0.2 pF of gate on cmc the CMFB corrects ~1/5 of its error a cycle
XCsn an bn cap_cmim w=5.7u l=5.7u
* Cs 50 fF, other side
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
.ends ota2_cmfb

* Reset (rst, rstb, ports of the level too): while the modulator is reset, both outputs are held at vcm and cmc at vbp,
* the CMFB's balanced levels, so Cc, Cs and the integrator's feedback capacitors start with the charge of the
* balanced loop (the virtual grounds' common mode does not move when reset opens), and the simulator's
* operating point has a DC path on cmc.
.subckt ota2_rst VDD VSS outp outn cmc vcm vbp rst rstb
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
.ends ota2_rst

* The level: the amplifier, its CMFB and its reset, joined at the outputs and cmc.
.subckt ota2 VDD VSS inp inn outp outn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb
xamp VDD VSS inp inn outp outn cmc vbn vbp vbcn vbcp ota2_amp
xcmfb VDD VSS outp outn cmc vcm vbp ph1 ph1b ph2 ph2b ota2_cmfb
xrst VDD VSS outp outn cmc vcm vbp rst rstb ota2_rst
.ends ota2
