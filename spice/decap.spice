* decap: on-chip decoupling of qmod's supply, references and common-mode levels.
*
* Ports: VDD VSS; VREFP VREFN (DAC references, vcm +- vref/2); VCM (system common mode); vgcm (the
* virtual grounds' level, made by bias); vgb (array B's and the stage-2 DAC's right-plate reset level).
*
* Budget (architecture section 3): >= 10 pF on each of VREFP, VREFN, VCM, vgcm, vgb to VSS, and on VDD.
* Each node gets one large cap_cmim, so the whole cell costs six instances in simulation: 90 x 90 um is
* 12.2 pF typical (1.5 fF/um^2), 11 pF at bcs (-10%), so >= 10 pF at every corner. The reference
* switches of stage 1 draw up to ~3 x 300 fF x 0.4 V = 0.36 pC a phase from VREFP or VREFN: 30 mV
* on 12 pF at first, recovered through the bench's 10 ohm in ~0.12 ns (architecture, design review).
* VDD gets an NMOS gate capacitor, 1600 um^2 of thin oxide: 19.5 / 20.1 / 20.8 pF at ss -40 C 1.08 V / tt /
* ff 85 C 1.32 V (12.2 to 13.0 fF/um^2, read from a small-signal run of the kit's model at 10 MHz), four times
* denser than MIM. Its gate length is set by the channel under it: the charge reaches the middle of each gate
* through the inverted channel (2.1 / 2.7 / 3.5 kohm a square at those corners, the kit's model in triode at
* VGS = VDD), a series time constant of R_sq C L^2 / 12. At L = 10 um (the first drawing) that is 0.21 to
* 0.38 ns (the slowest mode 0.26 to 0.46 ns), longer than the clock drivers' 100 ps edges, which the cap is
* there for; the kit's PSP has no non-quasi-static effect, so a simulation credits all of it anyway. At
* L = 3 um it is 19 to 34 ps, well inside the edges. L = 1 um (2 to 4 ps; the figures above are of that gate)
* stopped the whole-modulator run at slow at its first comparator decision, 3.77 ns in, with 'timestep too
* small' on vdd under both solvers, as the first cut's MIM did (a 127 x 127 um cmim on VDD: its 55 mohm
* series resistance against 26 pF is a 1.4 ps pole on the busiest node); docs/design-notes.md.
* Device count: 1 MOS, 5 cap_cmim.

.subckt decap VDD VSS VREFP VREFN VCM vgcm vgb
XCRP VREFP VSS cap_cmim w=90u l=90u     ; 12.2 pF: >= 10 pF at bcs; DAC charge 0.36 pC a phase
XCRN VREFN VSS cap_cmim w=90u l=90u     ; as XCRP
XCCM VCM VSS cap_cmim w=90u l=90u       ; 12.2 pF: the CMFB capacitors' kicks
XCGC vgcm VSS cap_cmim w=90u l=90u      ; 12.2 pF: array A's right plates and the resets draw from it
XCGB vgb VSS cap_cmim w=90u l=90u       ; 12.2 pF: array B's right plates draw 3 x 0.3 pF x ~0.2 V a cycle
XMDD VSS VDD VSS VSS sg13_lv_nmos w=534u l=3u ng=54 as=0 ad=0 ; 1602 um^2, ~19.5 pF at ss; L = 3 um: channel RC 19 to 34 ps against 100 ps edges (10 um: 0.2 to 0.4 ns; 1 um stopped the slow run); ~9.9 um fingers
.ends decap
