model bench, nominal point: the largest stage-1 step's settling (a cross-check of the sample deck's fractions)
* Cycle 0 resets (released 2 ns into cycle 1); cycle 1, LO state 0: array A (code -vref, every bit 0) into the I
* integrator with the IF held at +0.4 V differential, array B (code +vref) into Q, stage 2's DACs at code -vref;
* stage 2 samples w1 = 0 in cycle 1's phase 1, so its step is its DAC's. Steps: w1i +0.30 V (the largest one),
* w1q -0.15 V, w2 +0.17 V. Cycle 1's phase 2 is held one phase longer (P2 and P2D stay high, P1 stays low), and
* every source is as in normal clocking up to the end of the normal phase 2, so the run's value there is the
* normal one. Figures, each integrator's differential output (V): _old before P2 rises, _e at the end of the normal
* phase 2 (14.4 ns), _h1 and _h2 3.5 and 7 ns into the hold. tools/model_bench.py prints, as the sample deck
* takes its own fractions,
*   settle = (w_t - w_e) / (w_t - w_old),  w_t = 2 w_h1 - w_h2
* (the model's contract: w_new = w_target - settle (w_target - w_old); the hold's slow drift, design review F2 and
* F8, taken as linear and taken out), and beside it the fraction without that correction.
* At tt (nominal), reltol 1e-4 and 3e-4 gave stage 1 2.41e-5 and 2.48e-5 (1.172e-4 both uncorrected), stage 2
* -1.608e-4 and -1.614e-4 (an overshoot at the end of its phase); the deck runs at 3e-4. What this leaves out, against
* benches/settle.sp (the settle row, at slow): the zero-step run (the hold is short and its drift extrapolated),
* the step from the swing's far end (design review G7: here it starts from reset), and the comparator-to-DAC path
* (the code selects come from sources, set before P2 rises; dac_in_time covers that path).
* Fixtures (the bench's): phase rails and selects from sources through 50 ohm with 100 ps edges. The circuit
* starts in phase 1 and in reset: every switched node has a DC path at the operating point (design review G5).

* --- OPTIONS ---------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

* --- PARAMETERS ------------------------------------------------------------------------------------
.param T = 15.0916n
.param tr = 100p
.param t2 = {@STEPCYCLE@ * T}
.param amp = 0.2

* --- FORCE -----------------------------------------------------------------------------------------
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
VREFP vrefp_s 0 {vcm + vref / 2}
RVREFP vrefp_s vrefp 10
VREFN vrefn_s 0 {vcm - vref / 2}
RVREFN vrefn_s vrefn 10
VCM vcm_s 0 {vcm}
RVCM vcm_s vcm 10
IIB 0 ibias 10u
RIB ibias 0 10meg
VINP inp_s 0 {vcm + amp}
RINP inp_s inp 500
VINN inn_s 0 {vcm - amp}
RINN inn_s inn 500
* phases: the clocked rails, and in series a second source that holds cycle 2's phase 2 (P1 low from 3T on,
* P2 and P2D high past their normal fall); the run ends before the clocked rails' next edge (3T + 6.95 ns)
VPH1 ph1_s ph1_x PULSE({vdd} 0 6.95n {tr} {tr} {T - 7.05n} {T})
VPH1X ph1_x 0 PWL(0 0 {t2 + T} 0 {t2 + T + 0.1n} {-vdd})
RPH1 ph1_s ph1 50
VPH1B ph1b_s ph1b_x PULSE(0 {vdd} 6.95n {tr} {tr} {T - 7.05n} {T})
VPH1BX ph1b_x 0 PWL(0 0 {t2 + T} 0 {t2 + T + 0.1n} {vdd})
RPH1B ph1b_s ph1b 50
VPH1D ph1d_s ph1d_x PULSE({vdd} 0 7.15n {tr} {tr} {T - 7.25n} {T})
VPH1DX ph1d_x 0 PWL(0 0 {t2 + T} 0 {t2 + T + 0.1n} {-vdd})
RPH1D ph1d_s ph1d 50
VPH1DB ph1db_s ph1db_x PULSE(0 {vdd} 7.15n {tr} {tr} {T - 7.25n} {T})
VPH1DBX ph1db_x 0 PWL(0 0 {t2 + T} 0 {t2 + T + 0.1n} {vdd})
RPH1DB ph1db_s ph1db 50
VPH2 ph2_s ph2_x PULSE(0 {vdd} 7.45n {tr} {tr} 6.9n {T})
VPH2X ph2_x 0 PWL(0 0 {t2 + 14.45n} 0 {t2 + 14.55n} {vdd})
RPH2 ph2_s ph2 50
VPH2B ph2b_s ph2b_x PULSE({vdd} 0 7.45n {tr} {tr} 6.9n {T})
VPH2BX ph2b_x 0 PWL(0 0 {t2 + 14.45n} 0 {t2 + 14.55n} {-vdd})
RPH2B ph2b_s ph2b 50
VPH2D ph2d_s ph2d_x PULSE(0 {vdd} 7.45n {tr} {tr} 7.1n {T})
VPH2DX ph2d_x 0 PWL(0 0 {t2 + 14.65n} 0 {t2 + 14.75n} {vdd})
RPH2D ph2d_s ph2d 50
VPH2DB ph2db_s ph2db_x PULSE({vdd} 0 7.45n {tr} {tr} 7.1n {T})
VPH2DBX ph2db_x 0 PWL(0 0 {t2 + 14.65n} 0 {t2 + 14.75n} {-vdd})
RPH2DB ph2db_s ph2db 50
VRST rst_s 0 PWL(0 {vdd} {t2 + 2n} {vdd} {t2 + 2.1n} 0)
RRST rst_s rst 50
VRSTB rstb_s 0 PWL(0 0 {t2 + 2n} 0 {t2 + 2.1n} {vdd})
RRSTB rstb_s rstb 50
* selects of cycle 2's phase 2 (steering gated with P2, code selects with P2D, as swdrv gates them), held
VSEL sel_s 0 PWL(0 0 {t2 + 7.45n} 0 {t2 + 7.55n} {vdd})
RSEL sel_s sel 50
VSELB selb_s 0 PWL(0 {vdd} {t2 + 7.45n} {vdd} {t2 + 7.55n} 0)
RSELB selb_s selb 50
VOFF off_s 0 0
ROFF off_s off 50
VON on_s 0 {vdd}
RON on_s on 50

* --- DUT: stage 1 and 2 of spice/qmod.spice ----------------------------------------------------------
xbias vdd 0 ibias vbn vbp vbcn vbcp vgcm vgb bias
xdec vdd 0 vrefp vrefn vcm vgcm vgb decap
* A -> I straight on code -vref (lo, lob); B -> Q straight on code +vref (hi, hib)
xs1 vdd 0 inp inn vrefp vrefn vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ ph1 ph1b ph1d ph1db rst rstb
+ sel off off off off off sel off
+ off off off on on on sel sel sel selb selb selb
+ sel sel sel selb selb selb off off off on on on s1net
xo1i vdd 0 vgin vgip oip oin vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
xo1q vdd 0 vgqn vgqp oqp oqn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
* stage-2 DACs on code -vref (dl, dlb)
xs2i vdd 0 oip oin vg2ip vg2in w2ip w2in vrefp vrefn vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ off off off on on on sel sel sel selb selb selb s2net
xs2q vdd 0 oqp oqn vg2qp vg2qn w2qp w2qn vrefp vrefn vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ off off off on on on sel sel sel selb selb selb s2net
xo2i vdd 0 vg2in vg2ip w2ip w2in vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
xo2q vdd 0 vg2qn vg2qp w2qp w2qn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
cw_oip oip 0 15f
cw_oin oin 0 15f
cw_oqp oqp 0 15f
cw_oqn oqn 0 15f
cw_w2ip w2ip 0 10f
cw_w2in w2in 0 10f
cw_w2qp w2qp 0 10f
cw_w2qn w2qn 0 10f

* --- PROBE -----------------------------------------------------------------------------------------
.save v(oip) v(oin) v(oqp) v(oqn) v(w2ip) v(w2in) v(w2qp) v(w2qn)

* --- CONTROL ---------------------------------------------------------------------------------------
.control
option reltol = @RELTOL@
tran 10p @TSTOP@
let w1i = v(oip) - v(oin)
let w1q = v(oqp) - v(oqn)
let w2i = v(w2ip) - v(w2in)
let w2q = v(w2qp) - v(w2qn)
* before P2 rises (7.4 ns into the step's cycle), the end of the normal phase 2 (14.4 ns), 3.5 and 7 ns into the
* hold (lines generated by tools/model_bench.py from the step's cycle)
@MEAS@
.endc
.end
