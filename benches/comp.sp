comp: decision time and power of one quantizer comparator through its front end (design review R4)
* The zero-threshold comparator (both taps on the ladder's middle, where a transmission gate is
* weakest at slow) sees, through 100 ohm of OTA2 output and 10 fF of wire a side:
*   cycle 0: +0.3 V, 1: -1 mV, 2: -0.3 V, 3: +1 mV, 4: +0.3 V, 5: -1 mV (differential, beyond
*   its threshold), so each 1 mV decision follows a full-scale one of the other sign (the front
*   end's memory works against it) and q toggles.
* t_dec_ns: the worst time from pl's rise (50%) to q (50%) over cycles 1, 3 and 5.
* p_uw: the comparator's average supply power over cycles 1 to 5 (its rail drivers are clkbuf's).
* cfe_ff: the front end's load on a stage-2 output: the charge that w2p gives the comparator's inp in
*   the first 2.9 ns of phase 1 (before PL's kick), where the left plate moves from the tap (tmid) to
*   w2p = tmid + 0.15 V (cycle 4) and to tmid - 0.15 V (cycle 2); the difference of the two charges
*   over 0.3 V, so that the input switch's own turn-on charge drops out.
* Fixtures (ideal, the bench's own): the supplies, references and vgcm sources with their series
* resistors, the stage-2 output sources, and the rail and output load capacitors.

* --- OPTIONS ---
.options method=gear reltol=1e-4

* --- PARAMETERS ---
.param T=15.0916n
.param vgc=0.3

* --- FORCE ---
* supplies: VDD for the clock buffer, VDDC for the comparator alone (its power), each through 1 ohm
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDC vddcs 0 {vdd}
RDDC vddcs vddc 1
* references through 10 ohm, vgcm (the bias block's, decoupled) through 10 ohm
VRP refps 0 {vcm+vref/2}
RRP refps refp 10
VRN refns 0 {vcm-vref/2}
RRN refns refn 10
VVG vgs 0 {vgc}
RVG vgs vgcm 10
* bench phases: 0 to vdd, 100 ps edges, through 50 ohm; the run starts in phase 1 (P1 and P1D high), where
* every switched node of the front end is on a DC path, so the operating point is a DC one (design review G5)
VP1 p1s 0 PULSE({vdd} 0 7.0n 100p 100p {T-7.1n} {T})
VP1D p1ds 0 PULSE({vdd} 0 7.2n 100p 100p {T-7.3n} {T})
VP2 p2s 0 PULSE(0 {vdd} 7.5n 100p 100p 6.9n {T})
VP2D p2ds 0 PULSE(0 {vdd} 7.5n 100p 100p 7.1n {T})
VPL pls 0 PULSE(0 {vdd} 3n 100p 100p 3.9n {T})
RP1 p1s P1 50
RP1D p1ds P1D 50
RP2 p2s P2 50
RP2D p2ds P2D 50
RPL pls PL 50
VRS RSTN 0 {vdd}
* rail loads of the rest of the modulator (gates and wire), less this comparator's own
CL1 ph1 0 0.3p
CL1B ph1b 0 0.3p
CL1D ph1d 0 0.3p
CL1DB ph1db 0 0.3p
CL2 ph2 0 0.15p
CL2B ph2b 0 0.15p
CL2D ph2d 0 0.1p
CL2DB ph2db 0 0.1p
CLL phl 0 0.1p
CLLB phlb 0 0.1p
CLR rst 0 0.1p
CLRB rstb 0 0.1p
* differential input beyond the threshold, changed in phase 2 (10 ns into a cycle)
Vd d 0 PWL(0 0.3 10n 0.3 10.1n -1m 25.09n -1m 25.19n -0.3 40.18n -0.3 40.28n 1m 55.27n 1m 55.37n 0.3 70.37n 0.3 70.47n -1m)
* stage-2 outputs about the ladder's middle, through OTA2's ~100 ohm and 10 fF of wire a side
EWP wps 0 vol='v(tmid)+v(d)/2'
EWN wns 0 vol='v(tmid)-v(d)/2'
RWP wps w2p 100
RWN wns w2n 100
CWP w2p 0 10f
CWN w2n 0 10f
* the comparator's inp current, for cfe_ff
VIWP w2p w2pc 0
* q drives ~30 fF (wire to qseq and swdrv, gates)
CQ q 0 30f
CQB qb 0 5f

* --- DUT ---
Xclk vdd 0 P1 P1D P2 P2D PL RSTN ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phl phlb rst rstb clkbuf
Xlad 0 refp refn thi tmid tlo ladder
Xc vddc 0 w2pc w2n tmid tmid vgcm ph1 ph1b ph2 ph2b phl phlb q qb comp

* --- PROBE ---
.save v(phl) v(q) i(VDDC) i(VIWP)
.tran 10p 91n
.meas tran td1 TRIG v(phl) VAL={vdd/2} RISE=1 TD={T} TARG v(q) VAL={vdd/2} FALL=1 TD={T}
.meas tran td3 TRIG v(phl) VAL={vdd/2} RISE=1 TD={3*T} TARG v(q) VAL={vdd/2} RISE=1 TD={3*T}
.meas tran td5 TRIG v(phl) VAL={vdd/2} RISE=1 TD={5*T} TARG v(q) VAL={vdd/2} FALL=1 TD={5*T}
.meas tran ivddc AVG i(VDDC) FROM={T} TO={6*T}
.meas tran t_dec_ns param='max(max(td1,td3),td5)*1e9'
.meas tran p_uw param='-ivddc*vdd*1e6'
.meas tran qfe2 INTEG i(VIWP) FROM={2*T} TO={2*T+2.9n}
.meas tran qfe4 INTEG i(VIWP) FROM={4*T} TO={4*T+2.9n}
.meas tran cfe_ff param='(qfe4-qfe2)/0.3*1e15'
.end
