* s2net: one channel's stage-2 network of qmod (no mixing): the sampling capacitor c1, the 3-unit
* feedback DAC, the feedback capacitors CF2 of the stage-2 integrator, and its reset.
*
* Phase 1 (ph1, ph1d high): c1's left plates sample the stage-1 output w1 (w1p on the p side, w1n on
* the n side) through transmission gates that open at ph1d's fall; its right plates sit at vgcm
* through NMOS that open first, at ph1's fall (bottom-plate sampling). The DAC's left plates go to
* lcm = (VREFP + VREFN) / 2 and its right plates to vgcm (code-free reset, no common-mode step).
* Phase 2 (ph2, ph2d high): c1's left plates of p and n are shorted together (TG on ph2d) and its
* right plates go to vgp / vgn (NMOS on ph2), so the integrator takes c1 (w1p - w1n) / 2 a side:
* w2 += (c1 / CF2) w1 differentially. DAC unit k's left plates take the reference of its bit (p side
* PMOS to VREFP on dhbk, NMOS to VREFN on dlk; n side PMOS to VREFP on dlbk, NMOS to VREFN on dhk;
* selects gated with ph2d by swdrv) and its right plates go to vgp / vgn (NMOS on ph2).
* Reset (rst high): vgp and vgn to vgcm through NMOS, outp-outn shorted through a TG.
*
* Ports: VDD VSS; w1p w1n the stage-1 outputs; vgp vgn the stage-2 OTA's inputs (vgp is its
* inverting input, whose CF2 goes to outp); outp outn the stage-2 outputs w2; VREFP VREFN; vgcm;
* vgb (not used since the DAC resets to vgcm; the level above still wires it); ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb; the DAC selects dh[2:0] dhb[2:0] dl[2:0]
* dlb[2:0].
*
* Budget (architecture sections 3 and 5; slow corner, cap wcs): unit 50 fF cap_cmim (5.72 x 5.72 um,
* 1.5 fF/um^2 + 0.04 fF/um of edge), each its own instance: c1 = 5 units, DAC = 3 units, CF2 = 7
* units a side. Stage-2 errors are divided by the stage-1 gain, so ~1% settling of the c1 sampling
* at slow is enough, and an incomplete sample is mostly a gain error of c1 (the left plates start
* each phase 1 from the common mode, where phase 2 left them).
* The sampling switch is a wide transmission gate, not a bootstrap (2 devices a side against ~10):
* 24u/24u measures ~3.1 kohm at 0.54 V, slow (the kit's worst, mid-rail), so with the right-plate
* NMOS tau = (3.1k + 0.5k) x ~0.34 pF = 1.2 ns, 0.3% left after the 7.0 ns of phase 1.
* Device count: 42 MOS, 30 cap_cmim, 2 rppd.

.subckt s2net VDD VSS w1p w1n vgp vgn outp outn VREFP VREFN vgcm vgb
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ dh0 dh1 dh2 dhb0 dhb1 dhb2 dl0 dl1 dl2 dlb0 dlb1 dlb2

* === c1: sampling TGs (phase 1, open at ph1d's fall) ===========================================
XMSPN w1p ph1d c1lp VSS sg13_lv_nmos w=24u l=0.13u ng=4   ; NMOS half: ~3.1 kohm TG at 0.54 V slow, 1.2 ns tau
XMSPP w1p ph1db c1lp VDD sg13_lv_pmos w=24u l=0.13u ng=4  ; PMOS half: carries the upper half of w1's swing
XMSNN w1n ph1d c1ln VSS sg13_lv_nmos w=24u l=0.13u ng=4   ; as XMSPN
XMSNP w1n ph1db c1ln VDD sg13_lv_pmos w=24u l=0.13u ng=4  ; as XMSPP
* === c1: left plates shorted in phase 2 ==========================================================
XMSHN c1lp ph2d c1ln VSS sg13_lv_nmos w=12u l=0.13u ng=2  ; ~7 kohm at mid-rail slow x c1/2 (0.14 pF): 1 ns of 7 ns
XMSHP c1lp ph2db c1ln VDD sg13_lv_pmos w=12u l=0.13u ng=2 ; PMOS half of the short
* === c1: units (top plate right, bottom plate left) =============================================
XC1P0 c1rp c1lp cap_cmim w=5.72u l=5.72u    ; unit 50 fF; c1 = 5 units (c1/CF2 = 5/7)
XC1P1 c1rp c1lp cap_cmim w=5.72u l=5.72u    ; unit
XC1P2 c1rp c1lp cap_cmim w=5.72u l=5.72u    ; unit
XC1P3 c1rp c1lp cap_cmim w=5.72u l=5.72u    ; unit
XC1P4 c1rp c1lp cap_cmim w=5.72u l=5.72u    ; unit
XC1N0 c1rn c1ln cap_cmim w=5.72u l=5.72u    ; unit
XC1N1 c1rn c1ln cap_cmim w=5.72u l=5.72u    ; unit
XC1N2 c1rn c1ln cap_cmim w=5.72u l=5.72u    ; unit
XC1N3 c1rn c1ln cap_cmim w=5.72u l=5.72u    ; unit
XC1N4 c1rn c1ln cap_cmim w=5.72u l=5.72u    ; unit
* === c1: right plates ============================================================================
XMR1P c1rp ph1 vgcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; to vgcm in phase 1: ~520 ohm at 0.3 V slow
XMR1N c1rn ph1 vgcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; as XMR1P
XMT1P c1rp ph2 vgp VSS sg13_lv_nmos w=4u l=0.13u ng=1     ; to the virtual ground in phase 2: as XMR1P
XMT1N c1rn ph2 vgn VSS sg13_lv_nmos w=4u l=0.13u ng=1     ; as XMT1P

* === DAC: units ==================================================================================
XCDP0 drp ldp0 cap_cmim w=5.72u l=5.72u     ; unit 50 fF; DAC = 3 units a side
XCDP1 drp ldp1 cap_cmim w=5.72u l=5.72u     ; unit
XCDP2 drp ldp2 cap_cmim w=5.72u l=5.72u     ; unit
XCDN0 drn ldn0 cap_cmim w=5.72u l=5.72u     ; unit
XCDN1 drn ldn1 cap_cmim w=5.72u l=5.72u     ; unit
XCDN2 drn ldn2 cap_cmim w=5.72u l=5.72u     ; unit
* === DAC: code-free reset in phase 1 =============================================================
* The six left plates go to lcm, the midpoint of VREFP and VREFN (vcm); the right plates go to vgcm. In
* phase 2 the left plates step by +-vref/2 with no common-mode step, so the DAC pulls the virtual grounds'
* common mode to vgcm itself. (The VREFN / vgb reset pulled it to vgb + vref/2, 39 mV above vgcm at
* ss -40 C bcs, where vgcm - vgb is 161 mV; shorting each unit's p and n left plates without lcm left
* their common mode floating: design notes, "The whole modulator".)
XRLP VREFP lcm VSS rppd w=0.5u l=19.2u b=0                  ; 10 kohm: lcm = (VREFP + VREFN) / 2 by ratio
XRLN lcm VREFN VSS rppd w=0.5u l=19.2u b=0                  ; 10 kohm (20 uA from VREFP to VREFN, 5 kohm out)
* The left plates bring no net charge to lcm (in phase 2 one plate of each unit went to VREFP and the
* other to VREFN); lcm only restores their common mode: 5 kohm x 0.33 pF = 1.7 ns, 4 tau in phase 1.
XMDLP0 ldp0 ph1d lcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; TG at vcm (mid-rail): ~18 kohm at slow x 55 fF, 1 ns
XMDLPP0 ldp0 ph1db lcm VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; PMOS half
XMDLP1 ldp1 ph1d lcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; as XMDLP0
XMDLPP1 ldp1 ph1db lcm VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDLPP0
XMDLP2 ldp2 ph1d lcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; as XMDLP0
XMDLPP2 ldp2 ph1db lcm VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDLPP0
XMDLN0 ldn0 ph1d lcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; as XMDLP0
XMDLNP0 ldn0 ph1db lcm VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDLPP0
XMDLN1 ldn1 ph1d lcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; as XMDLP0
XMDLNP1 ldn1 ph1db lcm VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDLPP0
XMDLN2 ldn2 ph1d lcm VSS sg13_lv_nmos w=4u l=0.13u ng=1    ; as XMDLP0
XMDLNP2 ldn2 ph1db lcm VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDLPP0
XMRDP drp ph1 vgcm VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; ~1 kohm at 0.3 V slow x 0.17 pF: 0.17 ns
XMRDN drn ph1 vgcm VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; as XMRDP
* === DAC: reference switches, phase 2 ============================================================
XMDPH0 ldp0 dhb0 VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; p side to VREFP on bit 1: 2.4 kohm slow x 55 fF
XMDPL0 ldp0 dl0 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; p side to VREFN on bit 0: 1.35 kohm slow
XMDNH0 ldn0 dlb0 VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; n side to VREFP on bit 0: as XMDPH0
XMDNL0 ldn0 dh0 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; n side to VREFN on bit 1: as XMDPL0
XMDPH1 ldp1 dhb1 VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDPH0
XMDPL1 ldp1 dl1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; as XMDPL0
XMDNH1 ldn1 dlb1 VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDPH0
XMDNL1 ldn1 dh1 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; as XMDPL0
XMDPH2 ldp2 dhb2 VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDPH0
XMDPL2 ldp2 dl2 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; as XMDPL0
XMDNH2 ldn2 dlb2 VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; as XMDPH0
XMDNL2 ldn2 dh2 VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; as XMDPL0
* === DAC: right plates to the virtual grounds in phase 2 =========================================
XMTDP drp ph2 vgp VSS sg13_lv_nmos w=2u l=0.13u ng=1       ; 1 kohm at 0.3 V slow x 0.17 pF: 0.17 ns
XMTDN drn ph2 vgn VSS sg13_lv_nmos w=2u l=0.13u ng=1       ; as XMTDP

* === CF2: 7 units a side =========================================================================
XCFP0 vgp outp cap_cmim w=5.72u l=5.72u     ; unit 50 fF; CF2 = 7 units (a2' = 3/7 of vref)
XCFP1 vgp outp cap_cmim w=5.72u l=5.72u     ; unit
XCFP2 vgp outp cap_cmim w=5.72u l=5.72u     ; unit
XCFP3 vgp outp cap_cmim w=5.72u l=5.72u     ; unit
XCFP4 vgp outp cap_cmim w=5.72u l=5.72u     ; unit
XCFP5 vgp outp cap_cmim w=5.72u l=5.72u     ; unit
XCFP6 vgp outp cap_cmim w=5.72u l=5.72u     ; unit
XCFN0 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
XCFN1 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
XCFN2 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
XCFN3 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
XCFN4 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
XCFN5 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
XCFN6 vgn outn cap_cmim w=5.72u l=5.72u     ; unit
cw_c1lp c1lp VSS 5f                         ; w1 tap to the c1 plates, ~50 um
cw_c1ln c1ln VSS 5f                         ; as cw_c1lp
cw_vgp vgp VSS 5f                           ; virtual-ground bus, ~50 um
cw_vgn vgn VSS 5f                           ; as cw_vgp

* === reset (rst high) ============================================================================
XMRSP vgp rst vgcm VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; 2 kohm x 0.6 pF: 1.2 ns, four cycles of reset
XMRSN vgn rst vgcm VSS sg13_lv_nmos w=1u l=0.13u ng=1      ; as XMRSP
XMOSN outp rst outn VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; output short, NMOS half (outputs near VCM)
XMOSP outp rstb outn VDD sg13_lv_pmos w=2u l=0.13u ng=1    ; PMOS half: the NMOS alone is off at mid-rail, slow
.ends s2net
