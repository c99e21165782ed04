model bench, nominal point: input memory of arrays A and B (eps_a, eps_b)
* eps is the fraction of a unit's previous phase-2 left-plate voltage still on it when its charge is taken, at
* P1's fall (the right plates open there: bottom-plate sampling). Array A tracks the IF in phase 1; array B is
* reset to VREFN. The code bits of both arrays alternate from cycle to cycle (1 in even cycles: the p side on
* VREFP, the n side on VREFN; 0 in odd cycles), so two consecutive samples of the same IF differ only by what
* the left plates remember:
*   eps = (vs3 - vs2) / (vp3 - vp2), vs_k the differential left-plate voltage (mean of the three units, p - n)
*   at P1's fall in cycle k, vp_k the same at the end of phase 2 of cycle k - 1.
* Figures vsa2, vsa3, vpa2, vpa3 (array A) and vsb2, vsb3, vpb2, vpb3 (array B), V. Cycle 0 charges the
* bootstrap capacitors; cycles 1 to 3 run as in operation. The IF is held at its -6 dBFS peak (vcm +- 0.2 V)
* through 500 ohm a side. reltol 1e-5 (a residue of 1e-4 of 0.8 V is 80 uV on a 0.6 V node): at tt, 1e-5 and 1e-6
* gave eps_a 1.32e-5 and 1.29e-5, eps_b -1.3e-6 and -1.4e-6 (a measure keeps 7 digits: 0.1 uV of the 10 uV read).
* Fixtures (the bench's, ideal), as benches/s1net_track.sp: phase rails and selects from sources through 50 ohm
* with 100 ps edges; the virtual grounds and integrator outputs held by sources at vgcm and vcm (the OTAs'
* place); vgcm and vgb from the bias cell, decoupled as in the modulator. The circuit starts in phase 1 (P1, P1D
* high): every switched node has a DC path at the operating point (design review G5).

* --- OPTIONS ---------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* --- PARAMETERS ------------------------------------------------------------------------------------
.param T = 15.0916n
.param tr = 100p
.param vif = 0.2

* --- FORCE -----------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RDD vdd_s vdd 1
VRP vrp_s 0 {vcm + vref / 2}
RRP vrp_s vrefp 10
VRN vrn_s 0 {vcm - vref / 2}
RRN vrn_s vrefn 10
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 10
IIB 0 ibias 10u
RIB ibias 0 10meg
VIP ifp_s 0 {vcm + vif}
VIN ifn_s 0 {vcm - vif}
RIP ifp_s inp 500
RIN ifn_s inn 500
* virtual grounds and integrator outputs held (fixture in place of the OTAs)
VVGIP vgip vgcm 0
VVGIN vgin vgcm 0
VVGQP vgqp vgcm 0
VVGQN vgqn vgcm 0
VOIP oip vcm 0
VOIN oin vcm 0
VOQP oqp vcm 0
VOQN oqn vcm 0
* phase rails through 50 ohm, 100 ps edges: P1 0 to 7.0 ns, P1D to 7.2 ns, P2 7.5 to 14.5 ns, P2D to 14.7 ns
VPH1 ph1_s 0 PULSE({vdd} 0 6.95n {tr} {tr} {T - 7.05n} {T})
VPH1B ph1b_s 0 PULSE(0 {vdd} 6.95n {tr} {tr} {T - 7.05n} {T})
VPH1D ph1d_s 0 PULSE({vdd} 0 7.15n {tr} {tr} {T - 7.25n} {T})
VPH1DB ph1db_s 0 PULSE(0 {vdd} 7.15n {tr} {tr} {T - 7.25n} {T})
RPH1 ph1_s ph1 50
RPH1B ph1b_s ph1b 50
RPH1D ph1d_s ph1d 50
RPH1DB ph1db_s ph1db 50
VRST rst_s 0 0
VRSTB rstb_s 0 {vdd}
RRST rst_s rst 50
RRSTB rstb_s rstb 50
* steering in phase 2 (gated with ph2 as swdrv gates it): A -> I straight, B -> Q straight, every cycle
VST st_s 0 PULSE(0 {vdd} 7.45n {tr} {tr} 6.9n {T})
RST st_s st 50
* code selects gated with ph2d: bit 1 in even cycles (hi high, hib low), bit 0 in odd cycles (lo high, lob low)
VHI hi_s 0 PULSE(0 {vdd} 7.45n {tr} {tr} 7.1n {2 * T})
VHIB hib_s 0 PULSE({vdd} 0 7.45n {tr} {tr} 7.1n {2 * T})
VLO lo_s 0 PULSE(0 {vdd} {T + 7.45n} {tr} {tr} 7.1n {2 * T})
VLOB lob_s 0 PULSE({vdd} 0 {T + 7.45n} {tr} {tr} 7.1n {2 * T})
RHI hi_s hi 50
RHIB hib_s hib 50
RLO lo_s lo 50
RLOB lob_s lob 50
VOFF off_s 0 0
ROFF off_s off 50

* --- DUT -------------------------------------------------------------------------------------------
xbias vdd 0 ibias vbn vbp vbcn vbcp vgcm vgb bias
xdec vdd 0 vrefp vrefn vcm vgcm vgb decap
xs1 vdd 0 inp inn vrefp vrefn vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ ph1 ph1b ph1d ph1db rst rstb
+ st off off off off off st off
+ hi hi hi hib hib hib lo lo lo lob lob lob
+ hi hi hi hib hib hib lo lo lo lob lob lob s1net

* --- PROBE -----------------------------------------------------------------------------------------
.save v(xs1.lap0) v(xs1.lap1) v(xs1.lap2) v(xs1.lan0) v(xs1.lan1) v(xs1.lan2)
+ v(xs1.lbp0) v(xs1.lbp1) v(xs1.lbp2) v(xs1.lbn0) v(xs1.lbn1) v(xs1.lbn2)

* --- CONTROL ---------------------------------------------------------------------------------------
.control
option reltol = @RELTOL@
tran 10p 52.5n
let da = (v(xs1.lap0) + v(xs1.lap1) + v(xs1.lap2) - v(xs1.lan0) - v(xs1.lan1) - v(xs1.lan2)) / 3
let db = (v(xs1.lbp0) + v(xs1.lbp1) + v(xs1.lbp2) - v(xs1.lbn0) - v(xs1.lbn1) - v(xs1.lbn2)) / 3
* samples at P1's fall (7.0 ns into cycles 2 and 3); previous levels 14.4 ns into cycles 1 and 2
meas tran vsa2 find da at=37.1832n
meas tran vsa3 find da at=52.2748n
meas tran vpa2 find da at=29.4916n
meas tran vpa3 find da at=44.5832n
meas tran vsb2 find db at=37.1832n
meas tran vsb3 find db at=52.2748n
meas tran vpb2 find db at=29.4916n
meas tran vpb3 find db at=44.5832n
let eps_a = (vsa3 - vsa2) / (vpa3 - vpa2)
let eps_b = (vsb3 - vsb2) / (vpb3 - vpb2)
print vsa2 vsa3 vpa2 vpa3 vsb2 vsb3 vpb2 vpb3
print eps_a
print eps_b
.endc
.end
