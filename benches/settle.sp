qmod stage-1 settling: the largest step through array A into the I integrator, ota1 + s1net + swdrv + qseq + comparators
* Figures (design-review R5, R6):
*   error_pct: the I integrator's differential output step at the end of phase 2 against its final value (the
*     same step with phase 2 held 65 ns), in percent of the step;
*   t_dac_ns: from PL's rise (50%) to array A's code bit ca0 at the switch drivers (50%), on a code change;
*   dac_margin_ns: what is left of phase 1 when that bit arrives (P2 rises at 7.5 ns).
* The step: cycle 4 (LO state 0, A -> I straight), IF held at its -6 dBFS peak (+0.4 V differential) and the
* comparators forced to the lowest code (v = -vref), so I1 takes 3Cu/CF1 (0.4 + 0.4) V, about 0.3 V.
* Stage 2 is present as the load of ota1 (its outputs do not feed back: the comparators' inputs are forced).

* --- PARAMETERS -------------------------------------------------------------------------------------
.param T = 15.0916n
* tp is the period; wp2 is how long P2 is high (alterparam makes both longer for the final value)
.param tp = 15.0916n
.param wp2 = 6.9n
.param amp = 0.2

* --- FORCE ------------------------------------------------------------------------------------------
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
* The IF held at its peak: +0.2 V on INP, -0.2 V on INN about vcm, through 500 ohm a side.
VINP inp_s 0 {vcm + amp}
RINP inp_s inp 500
VINN inn_s 0 {vcm - amp}
RINN inn_s inn 500
* Phases as in the mod bench; P2 and P2D are {wp2} wide.
VP1 p1_s 0 PULSE({vdd} 0 6.95n 100p 100p {tp - 7.05n} {tp})
RP1 p1_s p1 50
VP1D p1d_s 0 PULSE({vdd} 0 7.15n 100p 100p {tp - 7.25n} {tp})
RP1D p1d_s p1d 50
VP2 p2_s 0 PULSE(0 {vdd} 7.45n 100p 100p {wp2} {tp})
RP2 p2_s p2 50
VP2D p2d_s 0 PULSE(0 {vdd} 7.45n 100p 100p {wp2 + 0.2n} {tp})
RP2D p2d_s p2d 50
VPL pl_s 0 PULSE(0 {vdd} 2.95n 100p 100p 3.9n {tp})
RPL pl_s pl 50
VRST rstn_s 0 PWL(0 0 {4 * tp + 2n} 0 {4 * tp + 2.1n} {vdd})
RRST rstn_s rstn 50
* Stage-2 outputs forced (through 1 kohm, a stage-2 OTA's output impedance in hold): highest code until
* cycle 4, lowest code from cycle 4 on, so the comparators, qseq and the drivers change code at cycle 4's PL.
VW2P w2p_s 0 PWL(0 {vcm + 0.15} {4 * tp} {vcm + 0.15} {4 * tp + 0.1n} {vcm - 0.15})
RW2P w2p_s w2p 1k
VW2N w2n_s 0 PWL(0 {vcm - 0.15} {4 * tp} {vcm - 0.15} {4 * tp + 0.1n} {vcm + 0.15})
RW2N w2n_s w2n 1k

* --- DUT: the stage-1 path of spice/qmod.spice, with stage 2 as the load --------------------------------
xclk vdd 0 p1 p1d p2 p2d pl rstn ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phl phlb rst rstb clkbuf
xbias vdd 0 ibias vbn vbp vbcn vbcp vgcm vgb bias
xdec vdd 0 vrefp vrefn vcm vgcm vgb decap
xs1 vdd 0 inp inn vrefp vrefn vgcm vgb vgip vgin oip oin vgqp vgqn oqp oqn
+ ph1 ph1b ph1d ph1db rst rstb
+ a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn
+ a_hi0 a_hi1 a_hi2 a_hib0 a_hib1 a_hib2 a_lo0 a_lo1 a_lo2 a_lob0 a_lob1 a_lob2
+ b_hi0 b_hi1 b_hi2 b_hib0 b_hib1 b_hib2 b_lo0 b_lo1 b_lo2 b_lob0 b_lob1 b_lob2 s1net
xo1i vdd 0 vgin vgip oip oin vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
xo1q vdd 0 vgqn vgqp oqp oqn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota1
xs2i vdd 0 oip oin vg2ip vg2in w2ip w2in vrefp vrefn vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ dih0 dih1 dih2 dihb0 dihb1 dihb2 dil0 dil1 dil2 dilb0 dilb1 dilb2 s2net
xs2q vdd 0 oqp oqn vg2qp vg2qn w2qp w2qn vrefp vrefn vgcm vgb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db rst rstb
+ dqh0 dqh1 dqh2 dqhb0 dqhb1 dqhb2 dql0 dql1 dql2 dqlb0 dqlb1 dqlb2 s2net
xo2i vdd 0 vg2in vg2ip w2ip w2in vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
xo2q vdd 0 vg2qn vg2qp w2qp w2qn vcm vbn vbp vbcn vbcp ph1 ph1b ph2 ph2b rst rstb ota2
xlad_i 0 vrefp vrefn thi tmid tlo ladder
xci0 vdd 0 w2p w2n tlo thi vgcm ph1 ph1b ph2 ph2b phl phlb ti0 ti0b comp
xci1 vdd 0 w2p w2n tmid tmid vgcm ph1 ph1b ph2 ph2b phl phlb ti1 ti1b comp
xci2 vdd 0 w2p w2n thi tlo vgcm ph1 ph1b ph2 ph2b phl phlb ti2 ti2b comp
xcq0 vdd 0 w2p w2n tlo thi vgcm ph1 ph1b ph2 ph2b phl phlb tq0 tq0b comp
xcq1 vdd 0 w2p w2n tmid tmid vgcm ph1 ph1b ph2 ph2b phl phlb tq1 tq1b comp
xcq2 vdd 0 w2p w2n thi tlo vgcm ph1 ph1b ph2 ph2b phl phlb tq2 tq2b comp
xseq vdd 0 ph1 rstn ti0 ti1 ti2 tq0 tq1 tq2
+ s0 s1 s2 s3 ca0 ca1 ca2 cb0 cb1 cb2 di1 di0 dq1 dq0 qseq
xdrv vdd 0 ph2 ph2b ph2d ph2db
+ s0 s1 s2 s3 ca0 ca1 ca2 cb0 cb1 cb2
+ ti0 ti1 ti2 tq0 tq1 tq2
+ a_ip a_in a_qp a_qn b_ip b_in b_qp b_qn
+ a_hi0 a_hi1 a_hi2 a_hib0 a_hib1 a_hib2 a_lo0 a_lo1 a_lo2 a_lob0 a_lob1 a_lob2
+ b_hi0 b_hi1 b_hi2 b_hib0 b_hib1 b_hib2 b_lo0 b_lo1 b_lo2 b_lob0 b_lob1 b_lob2
+ dih0 dih1 dih2 dihb0 dihb1 dihb2 dil0 dil1 dil2 dilb0 dilb1 dilb2
+ dqh0 dqh1 dqh2 dqhb0 dqhb1 dqhb2 dql0 dql1 dql2 dqlb0 dqlb1 dqlb2 swdrv
* Estimated wire loads as in spice/qmod.spice.
cw_oip oip 0 15f
cw_oin oin 0 15f
cw_ti0 ti0 0 20f
cw_ti1 ti1 0 20f
cw_ti2 ti2 0 20f
CDI1 di1 0 20f
CDI0 di0 0 20f
CDQ1 dq1 0 20f
CDQ0 dq0 0 20f

* --- PROBE ------------------------------------------------------------------------------------------
.save v(oip) v(oin) v(pl) v(ca0) v(p2)
.tran 0.1n {4 * tp + 16n} 0 0.2n

.control
run
let w1 = v(oip) - v(oin)
* before the step (cycle 4, phase 1, reset released), and at the end of cycle 4's phase 2
meas tran vpre find w1 at=67.77e-9
meas tran vend find w1 at=74.80e-9
meas tran tpl when v(pl)=0.6 rise=5
meas tran tca when v(ca0)=0.6 fall=last
let t_dac_ns = (tca - tpl) * 1e9
let dac_margin_ns = 7.5 - (tca - 4 * 15.0916e-9) * 1e9
echo "t_dac_ns = $&t_dac_ns"
echo "dac_margin_ns = $&dac_margin_ns"
set vpre_s = "$&vpre"
set vend_s = "$&vend"
* the same step with phase 2 held 65 ns (period 80 ns): its end is the final value
alterparam wp2 = 65n
alterparam tp = 80n
reset
tran 0.1n 400n 0 0.2n
let w1 = v(oip) - v(oin)
meas tran vpre2 find w1 at=327.4e-9
meas tran vfin find w1 at=392.5e-9
* the step of each run from its own value before it (the runs' reset cycles differ in length)
let step_v = vfin - vpre2
let error_pct = 100 * abs(($vend_s - $vpre_s) - step_v) / abs(step_v)
echo "step_v = $&step_v"
echo "error_pct = $&error_pct"
.endc
.end
