* bias: mirrors the 10 uA reference into the OTA bias rails and makes the virtual-ground levels
*
* What it does: IBIAS (10 uA pushed in from outside) sets an NMOS diode (vbn); every other branch
* carries 10 uA mirrored from it. vbp is a PMOS diode; vbcn and vbcp are cascode diodes at the OTA
* cascodes' current density, lifted off the rail by an rppd drop of 0.2 V, which is the Vds left
* to the OTA's NMOS sinks and PMOS sources. vgcm (~0.3 V, the virtual-ground and comparator reset
* level) is an NMOS source follower that copies a replica (10 uA through 30 kohm of rppd); vgb is
* an rppd tap at 40% of vgcm, so vgcm - vgb = 0.6 vgcm ~ 0.2 V by ratio; vgcm moves with the rppd
* sheet spread, the mirror and the follower's Vgs match: 0.31 to 0.34 V over the corners.
* The OTAs set their own currents by width ratio against these diodes (same L, same density).
*
* Ports: VDD VSS; IBIAS (10 uA in); vbn vbp (NMOS sink / PMOS source gates); vbcn vbcp (cascode
* gates); vgcm (~0.3 V, decoupled by >= 10 pF in the decap cell); vgb (~vgcm - 0.2 V).
* Budget: <= 100 uA (here 70 uA: six 10 uA branches and the 20 uA follower). Not self-biased:
* it runs from IBIAS, so it has no start-up circuit.

.subckt bias VDD VSS IBIAS vbn vbp vbcn vbcp vgcm vgb

* --- reference diodes ----------------------------------------------------------------------------
XMN1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 as=0 ad=0
* NMOS reference diode, 10 uA: 1.67 uA/um at L = 1.5 um in 2 um fingers, the density and finger of every
* OTA sink (they mirror it); weak inversion at slow keeps the sinks' Vdsat near 0.15 V
XR1 IBIAS vbn VSS rppd w=0.5u l=10u b=0
* 5 kohm, no DC current: joins the diode to the vbn rail and, with the OTAs' gate load, filters it
XMN2 vbp vbn VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 as=0 ad=0
* 10 uA into the PMOS diode (copy of XMN1)
XMP2 vbp vbp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0 ad=0
* PMOS reference diode, 10 uA: 2.5 uA/um at L = 0.5 um in 2 um fingers, as every OTA tail and source

* --- NMOS cascode bias: vbcn = Vgs(cascode density) + 0.2 V ----------------------------------------
XMP3 vbcn vbp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0 ad=0
* 10 uA into the cascode diode (copy of XMP2)
XMN3 vbcn vbcn sn3 VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=0 ad=0
* 2.5 uA/um at L = 0.4 um in 2 um fingers, the OTA NMOS cascodes' density; bulk at VSS as theirs
XR3 sn3 VSS VSS rppd w=0.5u l=38.5u b=0
* 20 kohm x 10 uA = 0.2 V: the Vds left to the OTA sinks (above their ~0.15 V Vdsat at slow)

* --- PMOS cascode bias: vbcp = VDD - 0.2 V - Vsg(cascode density) ----------------------------------
XR4 VDD sp4 VSS rppd w=0.5u l=38.5u b=0
* 20 kohm x 10 uA = 0.2 V: the Vsd left to the OTA PMOS sources (Vdsat ~0.15 V at slow)
XMP4 vbcp vbcp sp4 VDD sg13_lv_pmos w=8u l=0.4u ng=4 as=0 ad=0
* 1.25 uA/um at L = 0.4 um in 2 um fingers, the OTA PMOS cascodes' density; its n-well at VDD as theirs
XMN4 vbcp vbn VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 as=0 ad=0
* 10 uA sink for the PMOS cascode diode (copy of XMN1)

* --- virtual-ground levels vgcm and vgb ----------------------------------------------------------
XMP5 g5 vbp VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0 ad=0
* 10 uA into the replica follower (copy of XMP2)
XMN5 g5 g5 s5 VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=0 ad=0
* replica follower, 1 uA/um: weak inversion keeps g5 low enough (~0.85 V at slow) for XMP5's Vsd
XR5 s5 VSS VSS rppd w=0.5u l=54.8u b=0
* 28.6 kohm x ~11.5 uA (XMP5 sees less Vsd than XMP2) ~ 0.33 V at s5: the replica of vgcm;
* sized so that 0.6 vgcm is 0.2 V at the middle of the slow and fast corners
XMN6 VDD g5 vgcm VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=0 ad=0
* follower, 2x XMN5 at 2x its current (same Vgs and body effect): vgcm = s5; ~2 kohm out, the decap holds it
XMN7 vgcm vbn VSS VSS sg13_lv_nmos w=6u l=1.5u ng=3 as=0 ad=0
* 10 uA of the follower's 20 uA (the rppd string below takes the other 10 uA)
XR6 vgcm vgb VSS rppd w=0.5u l=34.6u b=0
* 18 kohm: the upper 60% of the divider, vgcm - vgb = 0.6 vgcm (vgcm sits ~0.33 V: XMN6 sees more DIBL)
XR7 vgb VSS VSS rppd w=0.5u l=23u b=0
* 12 kohm: the lower 40%, vgb = 0.4 vgcm ~ 0.13 V (string 11 uA, same rppd as XR5 so ratios hold)

.ends bias
