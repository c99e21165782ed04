model bench, one die: stage 1 and 2 clocked at zero input, the six comparators' offsets, every unit capacitance
* One ngspice session is one mismatch draw (design review H2): every quantity that the draw moves and that the
* model takes is read here, from one transient and the instances' own capacitances.
* The run (cycle n is LO state n mod 4; reset in cycles 0 and 1, released 2 ns into cycle 2):
*   cycles 3 to 10, the gain: the IF at +0.4 V differential (sampled in cycles 3 to 6), then at -0.4 V (cycles 7
*     to 10), so that array A goes into Q straight, I straight, Q crossed, I crossed with each sign
*     (benches/s1_offset.sp's gain_i and gain_q, read as the differences between the two signs, which takes out
*     the DAC's charge and each LO state's own; the integrators come back to their level, stage 2 too). After
*     reset the integrators' change a cycle takes about two LO periods to become steady (one die at tt, 20 cycles
*     at zero input with both references at vcm, a cycle's mean over each LO period in uV: I -188, -174, -164,
*     -162, -161; Q -221, -110, -79, -80, -83), so these periods are not the offset's;
*   cycles 11 to 14, the offset: zero input, one LO period;
*   cycle 15, the settling: the IF at +0.4 V again (array A straight into Q, +0.2 V on w1q), stage 2's own
*     references stepped from vcm to vcm +- vref/2 in its phase 1 while its DAC is reset to their middle (code
*     -1/3: +57 mV on w2), and its phase 2 held 7 ns longer (P2 and P2D stay high, P1 stays low, its steering and
*     code selects stay on; every source is as in normal clocking up to the end of the normal phase 2);
*   cycles 1 to 11, the comparators' search (benches/comp_offset.sp's, shortened to 11 steps: s(n) = s0 r^n,
*     s0 = 16 mV, r = 0.7; the steps still to come add up to 2.3 times the last one, so a wrong early decision is
*     taken back; the reach is 53 mV, the last step 0.45 mV, about the comparator's memory of its last decision);
*     PL stops after cycle 11. With r = 0.6 (steps to come 1.5 times the last) one comparator of one die read
*     4.6 mV at reltol 1e-3 and 2.1 mV at 1e-4: a decision inside the memory band was not taken back.
* Figures (tools/model_bench.py turns them into the model's parameters):
*   w1i_k, w1q_k, w2i_k, w2q_k: the integrators' differential outputs 3 ns into phase 1 of cycle k + 1, after
*     cycle k's transfer (k = 2 .. 14). The change a cycle of w1 over cycles 11 to 14 is stage 1's unchopped
*     offset (OTA1, steering injection, all that the steering does not chop); stage 2's is the change of w2 less
*     (c1 / CF2) w1.
*   w1q_old, w1q_e, w1q_h1, w1q_h2 (and w2i_): cycle 15's outputs before P2 rises, at the end of the normal
*     phase 2, 3.5 and 7 ns into the hold, for each stage's settling fraction.
*   accl_i, accm_i, acch_i (and _q): each comparator's input at its flip, less its nominal threshold; tapd_i,
*     tapd_q: the ladder's thi - tlo over the phase 2 of cycle 11.
*   cap_<name>: each unit capacitor's capacitance (F), its mismatch draw included (the kit's cap_cmim scales
*     C1 by its draw; [capacitance] holds the scaled value).
* The DAC: stage 1's references at vcm +- vref/2 (their switches are single devices that reach only their own
* reference at slow). Array B's code is -1/3 in every cycle (DAC charge d = vref Cu, +50 mV on an integrator),
* array A's -1/3 in LO states 1 and 3 and +1/3 in states 0 and 2 (-d). Each array then brings each integrator the
* same code straight and crossed in turn, so its charge adds up to nothing over an LO period, unit by unit,
* mismatch and all (the DAC's mismatch is the model's, from the capacitances), and the integrators' mean level over
* a period stays where reset left it (the steps a period, from state 3: I -d, -d, +d, +d; Q +d, +d, -d, -d; with
* cycle 2's step after reset, +d on I and -d on Q, the mean of each period's four levels would be zero; measured,
* +12 to +14 mV on I and -14 to -17 mV on Q at tt, against -24 and -17 mV with one code throughout). What a finite
* gain takes at those levels is taken out by tools/model_bench.py with the model's own integrator equation.
* Stage 2 has no steering: its references sit at vcm (no DAC
* charge) until cycle 15. (benches/s1_offset.sp puts stage 1's references at vcm; at slow their switches do not
* reach mid-rail, and stage 1's gain read 0.167 there, not 0.375.)
* The ladders and comparators take their own references at vcm +- vref/2.
* The circuit starts in phase 1 and in reset: every switched node has a DC path at the operating point
* (design review G5): P1 and P1D high, reset high, P2 low.
* Fixtures (the bench's): phase rails, steering, code selects and the latch clock from sources through 50 ohm
* with 100 ps edges (the place of clkbuf and swdrv); the comparators' inputs from the search's sources
* (100 ohm and 10 fF a side, the place of OTA2), as benches/comp_offset.sp.

* --- OPTIONS ----------------------------------------------------------------------------------------
* reltol @RELTOL@ (set in the control block). The same die (tt, mismatch sample 1) at reltol 1e-3 and 1e-4: stage 1's
* change a cycle -167.32 / -167.30 uV (I) and -62.21 / -62.19 uV (Q); stage 2's, before the finite-gain reading,
* 601 / 597 uV (I) and 10 / 12 uV (Q, against 9 mV a cycle that its level moves); stage 1's gain 0.374310 / 0.374309
* (I) and 0.374352 / 0.374351 (Q), s1_iq_gain_pct 0.0112 / 0.0113; settling fractions 7.9e-5 / 8.0e-5 (stage 1)
* and -5e-6 / -4e-6 (stage 2); the comparators' offsets within 0.03 mV for three of the six and 0.9, 1.7 and 1.8 mV
* for the others (their search resolves a flip to about 2 mV here: the comparator's memory of its last decision and
* the kicks of the clocked stages on the shared vgcm); 115 s against 143 s, two runs at once.
* the corner's models, temperature, seed and parameters; the cells of the configuration; the levels above
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

* --- PARAMETERS -------------------------------------------------------------------------------------
.param T = 15.0916n
.param tr = 100p
.param ustep = 0.2
.param vth = {vref * 22 / 72}
.param s0 = 16m
.param taus = {T / ln(1 / 0.7)}
.param cacc = 1n
* the held cycle (15), LO state 3: its steering select is held
.param tlast = {15 * T}
.param hs0 = 0 hs1 = 0 hs2 = 0 hs3 = 1

* --- FORCE ------------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
* stage 1's references at vcm +- vref/2 through 10 ohm each (their switches are single devices that reach only
* their own reference at slow: with both references at vcm they could not move the left plates)
VREFP vrefp_s 0 {vcm + vref / 2}
RVREFP vrefp_s vrefp 10
VREFN vrefn_s 0 {vcm - vref / 2}
RVREFN vrefn_s vrefn 10
VCM vcm_s 0 {vcm}
RVCM vcm_s vcm 10
* stage 2's references: at vcm, then vcm +- vref/2 from phase 1 of the held cycle (its DAC's step)
VREFP2 vrefp2_s 0 PWL(0 {vcm} {tlast + 1n} {vcm} {tlast + 1.1n} {vcm + vref / 2})
RVREFP2 vrefp2_s vrefp2 10
VREFN2 vrefn2_s 0 PWL(0 {vcm} {tlast + 1n} {vcm} {tlast + 1.1n} {vcm - vref / 2})
RVREFN2 vrefn2_s vrefn2 10
IIB 0 ibias 10u
RIB ibias 0 10meg
* the IF through 500 ohm a side, each change 10 ns into a cycle (after array A has sampled): +0.4 V differential
* sampled in cycles 3 to 6, -0.4 V in cycles 7 to 10, zero in cycles 11 to 14, +0.4 V in cycle 15
VINP inp_s 0 PWL(0 {vcm} {2 * T + 10n} {vcm} {2 * T + 10.1n} {vcm + ustep} {6 * T + 10n} {vcm + ustep}
+ {6 * T + 10.1n} {vcm - ustep} {10 * T + 10n} {vcm - ustep} {10 * T + 10.1n} {vcm}
+ {14 * T + 10n} {vcm} {14 * T + 10.1n} {vcm + ustep})
RINP inp_s inp 500
VINN inn_s 0 PWL(0 {vcm} {2 * T + 10n} {vcm} {2 * T + 10.1n} {vcm - ustep} {6 * T + 10n} {vcm - ustep}
+ {6 * T + 10.1n} {vcm + ustep} {10 * T + 10n} {vcm + ustep} {10 * T + 10.1n} {vcm}
+ {14 * T + 10n} {vcm} {14 * T + 10.1n} {vcm - ustep})
RINN inn_s inn 500
* phase rails (50%: ph1 0 to 7.0 ns, ph1d to 7.2, ph2 7.5 to 14.5, ph2d to 14.7, pl 3.0 to 7.0), both senses; in
* series a second source that holds cycle 15's phase 2 (P1 low from tlast + T on, P2 and P2D high past their
* fall); the run ends before the clocked rails' next edge; PL pulses in the recorded cycles only
VPH1 ph1_s ph1_x PULSE({vdd} 0 6.95n {tr} {tr} {T - 7.05n} {T})
VPH1X ph1_x 0 PWL(0 0 {tlast + T} 0 {tlast + T + 0.1n} {-vdd})
RPH1 ph1_s ph1 50
VPH1B ph1b_s ph1b_x PULSE(0 {vdd} 6.95n {tr} {tr} {T - 7.05n} {T})
VPH1BX ph1b_x 0 PWL(0 0 {tlast + T} 0 {tlast + T + 0.1n} {vdd})
RPH1B ph1b_s ph1b 50
VPH1D ph1d_s ph1d_x PULSE({vdd} 0 7.15n {tr} {tr} {T - 7.25n} {T})
VPH1DX ph1d_x 0 PWL(0 0 {tlast + T} 0 {tlast + T + 0.1n} {-vdd})
RPH1D ph1d_s ph1d 50
VPH1DB ph1db_s ph1db_x PULSE(0 {vdd} 7.15n {tr} {tr} {T - 7.25n} {T})
VPH1DBX ph1db_x 0 PWL(0 0 {tlast + T} 0 {tlast + T + 0.1n} {vdd})
RPH1DB ph1db_s ph1db 50
VPH2 ph2_s ph2_x PULSE(0 {vdd} 7.45n {tr} {tr} 6.9n {T})
VPH2X ph2_x 0 PWL(0 0 {tlast + 14.45n} 0 {tlast + 14.55n} {vdd})
RPH2 ph2_s ph2 50
VPH2B ph2b_s ph2b_x PULSE({vdd} 0 7.45n {tr} {tr} 6.9n {T})
VPH2BX ph2b_x 0 PWL(0 0 {tlast + 14.45n} 0 {tlast + 14.55n} {-vdd})
RPH2B ph2b_s ph2b 50
VPH2D ph2d_s ph2d_x PULSE(0 {vdd} 7.45n {tr} {tr} 7.1n {T})
VPH2DX ph2d_x 0 PWL(0 0 {tlast + 14.65n} 0 {tlast + 14.75n} {vdd})
RPH2D ph2d_s ph2d 50
VPH2DB ph2db_s ph2db_x PULSE({vdd} 0 7.45n {tr} {tr} 7.1n {T})
VPH2DBX ph2db_x 0 PWL(0 0 {tlast + 14.65n} 0 {tlast + 14.75n} {-vdd})
RPH2DB ph2db_s ph2db 50
VPL pl_s 0 PULSE(0 {vdd} 2.95n {tr} {tr} 3.9n {T} 12)
RPL pl_s phl 50
VPLB plb_s 0 PULSE({vdd} 0 2.95n {tr} {tr} 3.9n {T} 12)
RPLB plb_s phlb 50
* reset for cycles 0 and 1, released 2 ns into cycle 2
VRST rst_s 0 PWL(0 {vdd} {2 * T + 2n} {vdd} {2 * T + 2.1n} 0)
RRST rst_s rst 50
VRSTB rstb_s 0 PWL(0 0 {2 * T + 2n} 0 {2 * T + 2.1n} {vdd})
RRSTB rstb_s rstb 50
* steering selects in phase 2 of the cycles of their LO state (cycle n is state n mod 4): state 0 A -> I
* straight and B -> Q straight; 1 A -> Q crossed, B -> I straight; 2 A -> I crossed, B -> Q crossed;
* 3 A -> Q straight, B -> I crossed
* (cycle 15's select held with its phase: hsN = 1 for its state)
VS0 s0_s s0_x PULSE(0 {vdd} 7.45n {tr} {tr} 6.9n {4 * T})
VS0X s0_x 0 PWL(0 0 {tlast + 14.45n} 0 {tlast + 14.55n} {hs0 * vdd})
RS0 s0_s s0 50
VS1 s1_s s1_x PULSE(0 {vdd} {T + 7.45n} {tr} {tr} 6.9n {4 * T})
VS1X s1_x 0 PWL(0 0 {tlast + 14.45n} 0 {tlast + 14.55n} {hs1 * vdd})
RS1 s1_s s1 50
VS2 s2_s s2_x PULSE(0 {vdd} {2 * T + 7.45n} {tr} {tr} 6.9n {4 * T})
VS2X s2_x 0 PWL(0 0 {tlast + 14.45n} 0 {tlast + 14.55n} {hs2 * vdd})
RS2 s2_s s2 50
VS3 s3_s s3_x PULSE(0 {vdd} {3 * T + 7.45n} {tr} {tr} 6.9n {4 * T})
VS3X s3_x 0 PWL(0 0 {tlast + 14.45n} 0 {tlast + 14.55n} {hs3 * vdd})
RS3 s3_s s3 50
* code selects gated with ph2d as swdrv gates them: sh (every cycle) for code -1/3 (unit 0's bit 1, units 1 and 2
* bit 0); array A takes code -1/3 in odd cycles (so: LO states 1 and 3) and +1/3 in even ones (se: states 0 and 2)
VSO so_s so_x PULSE(0 {vdd} {T + 7.45n} {tr} {tr} 7.1n {2 * T})
VSOX so_x 0 PWL(0 0 {tlast + 14.65n} 0 {tlast + 14.75n} {vdd})
RSO so_s so 50
VSOB sob_s sob_x PULSE({vdd} 0 {T + 7.45n} {tr} {tr} 7.1n {2 * T})
VSOBX sob_x 0 PWL(0 0 {tlast + 14.65n} 0 {tlast + 14.75n} {-vdd})
RSOB sob_s sob 50
VSE se_s 0 PULSE(0 {vdd} 7.45n {tr} {tr} 7.1n {2 * T})
RSE se_s se 50
VSEB seb_s 0 PULSE({vdd} 0 7.45n {tr} {tr} 7.1n {2 * T})
RSEB seb_s seb 50
VSH sh_s sh_x PULSE(0 {vdd} 7.45n {tr} {tr} 7.1n {T})
VSHX sh_x 0 PWL(0 0 {tlast + 14.65n} 0 {tlast + 14.75n} {vdd})
RSH sh_s sh 50
VSHB shb_s shb_x PULSE({vdd} 0 7.45n {tr} {tr} 7.1n {T})
VSHBX shb_x 0 PWL(0 0 {tlast + 14.65n} 0 {tlast + 14.75n} {-vdd})
RSHB shb_s shb 50
VOFF off_s 0 0
ROFF off_s off 50
VON on_s 0 {vdd}
RON on_s on 50

* the comparators: supply through 1 ohm each, ladder references at vcm +- vref/2 through 10 ohm
VDDC vddc_s 0 {vdd}
RDCI0 vddc_s vdci0 1
RDCI1 vddc_s vdci1 1
RDCI2 vddc_s vdci2 1
RDCQ0 vddc_s vdcq0 1
RDCQ1 vddc_s vdcq1 1
RDCQ2 vddc_s vdcq2 1
VLRP lrefp_s 0 {vcm + vref / 2}
RLRP lrefp_s lrefp 10
VLRN lrefn_s 0 {vcm - vref / 2}
RLRN lrefn_s lrefn 10
* the search: window 9.0 to 10.0 ns of cycles 1 to 11, step s(n) = s0 r^n
VWIN win 0 PULSE(0 1 {T + 9n} 100p 100p 0.9n {T} 11)
BSTP stp 0 V = {s0} * exp(-max(time - {T}, 0) / {taus})
.subckt searchacc acc q stp win vdd_lvl=1.2 cacc=1n
Cacc acc 0 {cacc}
Bacc 0 acc I = -v(win) * v(stp) * {cacc} / 1n * tanh((v(q) - {vdd_lvl} / 2) / 0.02)
.ends searchacc
xai0 ai0 qi0 stp win searchacc vdd_lvl={vdd} cacc={cacc}
xai1 ai1 qi1 stp win searchacc vdd_lvl={vdd} cacc={cacc}
xai2 ai2 qi2 stp win searchacc vdd_lvl={vdd} cacc={cacc}
xaq0 aq0 qq0 stp win searchacc vdd_lvl={vdd} cacc={cacc}
xaq1 aq1 qq1 stp win searchacc vdd_lvl={vdd} cacc={cacc}
xaq2 aq2 qq2 stp win searchacc vdd_lvl={vdd} cacc={cacc}
* the stage-2 output each comparator sees: about its ladder's middle, through 100 ohm and 10 fF a side
.subckt searchsrc tmid acc wp wn vofs=0
Ep wps 0 vol = 'v(tmid) + (vofs + v(acc)) / 2'
En wns 0 vol = 'v(tmid) - (vofs + v(acc)) / 2'
Rp wps wp 100
Rn wns wn 100
Cp wp 0 10f
Cn wn 0 10f
.ends searchsrc
xwi0 tmid_i ai0 wpi0 wni0 searchsrc vofs={-vth}
xwi1 tmid_i ai1 wpi1 wni1 searchsrc vofs=0
xwi2 tmid_i ai2 wpi2 wni2 searchsrc vofs={vth}
xwq0 tmid_q aq0 wpq0 wnq0 searchsrc vofs={-vth}
xwq1 tmid_q aq1 wpq1 wnq1 searchsrc vofs=0
xwq2 tmid_q aq2 wpq2 wnq2 searchsrc vofs={vth}

* --- DUT: stage 1 and 2 of spice/qmod.spice, and the quantizers -------------------------------------
xbias vdd 0 ibias vbn vbp vbcn vbcp vgcm vgb bias
xdec vdd 0 vrefp vrefn vcm vgcm vgb decap
xs1 vdd 0 inp inn vrefp vrefn vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ ph1 ph1b ph1d ph1db rst rstb
+ s0 s2 s3 s1 s1 s3 s0 s2
+ so se se sob seb seb se so so seb sob sob
+ sh off off shb on on off sh sh on shb shb s1net
xo1i vdd 0 vgin vgip oip oin vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
xo1q vdd 0 vgqn vgqp oqp oqn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
xs2i vdd 0 oip oin vg2ip vg2in w2ip w2in vrefp2 vrefn2 vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ sh off off shb on on off sh sh on shb shb s2net
xs2q vdd 0 oqp oqn vg2qp vg2qn w2qp w2qn vrefp2 vrefn2 vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ sh off off shb on on off sh sh on shb shb s2net
xo2i vdd 0 vg2in vg2ip w2ip w2in vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
xo2q vdd 0 vg2qn vg2qp w2qp w2qn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
* estimated wire loads as in spice/qmod.spice
cw_oip oip 0 15f
cw_oin oin 0 15f
cw_oqp oqp 0 15f
cw_oqn oqn 0 15f
cw_w2ip w2ip 0 10f
cw_w2in w2in 0 10f
cw_w2qp w2qp 0 10f
cw_w2qn w2qn 0 10f
* quantizers as in spice/qmod.spice (t0 at -vth, t1 at 0, t2 at +vth); each q drives ~30 fF
xlad_i 0 lrefp lrefn thi_i tmid_i tlo_i ladder
xlad_q 0 lrefp lrefn thi_q tmid_q tlo_q ladder
xci0 vdci0 0 wpi0 wni0 tlo_i thi_i vgcm ph1 ph1b ph2 ph2b phl phlb qi0 qbi0 comp
xci1 vdci1 0 wpi1 wni1 tmid_i tmid_i vgcm ph1 ph1b ph2 ph2b phl phlb qi1 qbi1 comp
xci2 vdci2 0 wpi2 wni2 thi_i tlo_i vgcm ph1 ph1b ph2 ph2b phl phlb qi2 qbi2 comp
xcq0 vdcq0 0 wpq0 wnq0 tlo_q thi_q vgcm ph1 ph1b ph2 ph2b phl phlb qq0 qbq0 comp
xcq1 vdcq1 0 wpq1 wnq1 tmid_q tmid_q vgcm ph1 ph1b ph2 ph2b phl phlb qq1 qbq1 comp
xcq2 vdcq2 0 wpq2 wnq2 thi_q tlo_q vgcm ph1 ph1b ph2 ph2b phl phlb qq2 qbq2 comp
cqi0 qi0 0 30f
cqi1 qi1 0 30f
cqi2 qi2 0 30f
cqq0 qq0 0 30f
cqq1 qq1 0 30f
cqq2 qq2 0 30f

* --- PROBE ------------------------------------------------------------------------------------------
.save v(oip) v(oin) v(oqp) v(oqn) v(w2ip) v(w2in) v(w2qp) v(w2qn)
+ v(ai0) v(ai1) v(ai2) v(aq0) v(aq1) v(aq2) v(thi_i) v(tlo_i) v(thi_q) v(tlo_q)

* --- CONTROL: the only analysis and figures ----------------------------------------------------------
.control
option reltol = @RELTOL@
tran 20p @TSTOP@
let w1i = v(oip) - v(oin)
let w1q = v(oqp) - v(oqn)
let w2i = v(w2ip) - v(w2in)
let w2q = v(w2qp) - v(w2qn)
let dti = v(thi_i) - v(tlo_i)
let dtq = v(thi_q) - v(tlo_q)
* the integrators after each transfer, the ladders over the last phase 2, the searches at the end, and every
* unit capacitor of the die (lines generated by tools/model_bench.py from the cycle count and the netlist)
@MEAS@
.endc
.end
