qmod stage-1 settling: the largest step (array A into the I integrator, cycle 4) at the end of its phase 2 against the same phase held; DAC code timing
* Figures (design review R5, R6, F1, F2, F8):
*   error_pct: the step-dependent part d of the I integrator's differential output, at the end of cycle 4's phase 2,
*     against its values while that phase 2 is held on (the largest distance over the hold), in percent of the step;
*     reltol 1e-4. error_pct_rt3e4: the same from two more runs at reltol 3e-4 (they agree when it is resolved;
*     the same pair at reltol 1e-5 with the Sparse solver gave 0.0236% against 0.0242% here).
*   step_mv: the step (d at the end of the hold less d before P2 rises).
*   tail_pct: how far d moved over the last 0.8 ns of the normal phase 2, in percent of the step.
*   flat_pct: how far d moves over the last 7 ns of the hold, in percent of the step: the held value is not flat.
*     Charge is conserved on the virtual grounds while it moves (d - 1.64 x the step-dependent virtual-ground
*     difference stays within +-10 uV, 74 to 90 ns): no current flows into CF1; the OTA's gain (-d/vg about 116 at
*     the end of the phase) follows the operating point, which moves once the clocks stop (the output common mode,
*     still 0.73 V one cycle after reset against vcm 0.54 V, vbp and vgcm relax). It scales with the step, so
*     it counts, but only over the hold: held 225 ns it reaches 0.55% (design notes, the whole modulator).
*   drift_mv: the step-independent part's move over the hold (the zero-step run: offset, injection, leakage).
*   kick_pct: the largest excursion of d against the step's direction after P2 rises (67.80 to 74.80 ns),
*     from its value before (67.75 ns), in percent of the step: the array's charge kicking the virtual ground,
*     carried to the output by CF1 (negative: d never moved against the step).
*   slew_mv_ns: d's steepest slope in the step's direction over the same phase, from one 50 ps grid point to
*     the next (the differential output's slew rate).
*   t_dac_ns: from PL's rise (50%) to array A's code bit ca0 at the switch drivers (50%), on a code change;
*   dac_margin_ns: what is left of phase 1 when that bit arrives (P2 rises at 7.5 ns).
* The step: cycle 4 (LO state 0, A -> I straight), IF held at its -6 dBFS peak (+0.4 V differential) and the
* comparators forced to the lowest code (v = -vref), so I1 takes 3Cu/CF1 (0.4 + 0.4) V, about 0.3 V.
* The zero step: the same with the comparators kept at the highest code in cycle 4 (array A brings 3Cu (0.4 - 0.4) V):
* what the output does then does not depend on the step. Both runs are identical up to cycle 4's start, where the
* forced comparator inputs part, and d is their difference.
* One run is both the normal and the held phase: cycle 4's P2 rises and is not lowered, and up to the end of the
* normal phase 2 (74.80 ns, P2 would start to fall at 74.82 ns) every source is as in the normal clocking, so the
* run's value there is the normal run's (at reltol 1e-5 a run with P2 falling gave 332.08220 mV there, the held
* run 332.08219 mV).
* Stage 2 is present as the load of ota1 (its outputs do not feed back: the comparators' inputs are forced).

* --- PARAMETERS -------------------------------------------------------------------------------------
* tp is the period; cycles 0 to 3 are reset, cycle 4 (from t4) holds the step in its phase 2
.param tp = 15.0916n
.param t4 = {4 * tp}
.param amp = 0.2
* w4: the forced stage-2 outputs in cycle 4, -0.15 (lowest code: the step) or +0.15 (highest code: zero step)
.param w4 = -0.15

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
* Phases as in the mod bench (50%: P1 0 to 7.0 ns, P1D to 7.2, P2 7.5 to 14.5, P2D to 14.7, PL 3.0 to 7.0) for
* cycles 0 to 3: PULSE with 4 pulses. Cycle 4 from a second source in series: P1 and P1D fall and stay low, P2 and
* P2D rise and stay high (the hold; the normal phase 2 would end at 74.8 ns, where the figure reads it), PL
* pulses once (the fifth pulse) and stays low. The phases are the same in every run.
VP1 p1_s p1_4 PULSE({vdd} 0 6.95n 100p 100p {tp - 7.05n} {tp} 4)
VP1_4 p1_4 0 PWL(0 0 {t4 + 6.95n} 0 {t4 + 7.05n} {-vdd})
RP1 p1_s p1 50
VP1D p1d_s p1d_4 PULSE({vdd} 0 7.15n 100p 100p {tp - 7.25n} {tp} 4)
VP1D_4 p1d_4 0 PWL(0 0 {t4 + 7.15n} 0 {t4 + 7.25n} {-vdd})
RP1D p1d_s p1d 50
VP2 p2_s p2_4 PULSE(0 {vdd} 7.45n 100p 100p 6.9n {tp} 4)
VP2_4 p2_4 0 PWL(0 0 {t4 + 7.45n} 0 {t4 + 7.55n} {vdd})
RP2 p2_s p2 50
VP2D p2d_s p2d_4 PULSE(0 {vdd} 7.45n 100p 100p 7.1n {tp} 4)
VP2D_4 p2d_4 0 PWL(0 0 {t4 + 7.45n} 0 {t4 + 7.55n} {vdd})
RP2D p2d_s p2d 50
VPL pl_s 0 PULSE(0 {vdd} 2.95n 100p 100p 3.9n {tp} 5)
RPL pl_s pl 50
VRST rstn_s 0 PWL(0 0 {t4 + 2n} 0 {t4 + 2.1n} {vdd})
RRST rstn_s rstn 50
* Stage-2 outputs forced (through 1 kohm, a stage-2 OTA's output impedance in hold): highest code until
* cycle 4, then {w4}: with the lowest code the comparators, qseq and the drivers change code at cycle 4's PL.
VW2P w2p_s 0 PWL(0 {vcm + 0.15} {t4} {vcm + 0.15} {t4 + 0.1n} {vcm + w4})
RW2P w2p_s w2p 1k
VW2N w2n_s 0 PWL(0 {vcm - 0.15} {t4} {vcm - 0.15} {t4 + 0.1n} {vcm - w4})
RW2N w2n_s w2n 1k

* --- DUT: the stage-1 path of spice/qmod.spice, with stage 2 as the load --------------------------------
* the OTA levels (each joins its leaf cells: amplifier, CMFB, reset)
.include ../spice/ota1.spice
.include ../spice/ota2.spice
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
.save v(oip) v(oin) v(pl) v(ca0)

* --- control: the only analyses and figures (a dot analysis or .meas line would be run again in batch mode) -----
* Four runs: the step and the zero step at reltol 1e-4, then both at 3e-4. `reset` restores the configuration's
* options, so each run sets its own; KLU: about 10% faster here (the pair shares it; its first operating-point
* attempt reports xo1i.xcmfb.bn singular, a CMFB plate behind switches, and gmin stepping solves it, as it does
* with Sparse, which does not print it). Each run is linearised on the 50 ps grid of its tran line, so a time is
* an index: 67.75 ns (k = 1355, before cycle 4's P2 rises at 67.82 ns), 74.00 ns (1480), 74.80 ns (1496, the end
* of the normal phase 2), 81.80 ns (1636) and 88.80 ns (1776, the end of the hold: P2 has been up three phase
* lengths; the fast tail is done 6.5 ns after it rose).
.control
foreach rt 1e-4 3e-4
  * the step, cycle 4's phase 2 held
  alterparam w4 = -0.15
  reset
  option reltol = $rt klu
  tran 50p 88.8n 0 0.2n
  if $rt eq 1e-4
    * the DAC code's timing, at the 50% points (half of PL's high level)
    let th = vecmax(v(pl)) / 2
    meas tran tpl when v(pl)=th rise=5
    meas tran tca when v(ca0)=th fall=last
    let t_dac_ns = (tca - tpl) * 1e9
    let dac_margin_ns = 7.5 - (tca - 4 * 15.0916e-9) * 1e9
    echo "t_dac_ns = $&t_dac_ns"
    echo "dac_margin_ns = $&dac_margin_ns"
  end
  let y = v(oip) - v(oin)
  let reached = vecmax(time) gt 88.79e-9
  set reach_step = "$&reached"
  linearize y
  set ps = $curplot
  * the zero step: the comparators kept at the highest code in cycle 4
  alterparam w4 = 0.15
  reset
  option reltol = $rt klu
  tran 50p 88.8n 0 0.2n
  let y = v(oip) - v(oin)
  let reached = vecmax(time) gt 88.79e-9
  set reach_zero = "$&reached"
  linearize y
  * d: the step-dependent part, on the grid. A run that stopped short is still linearised onto the whole grid
  * (padded with zeros), and an index past a vector's end reads its last value without an error, so the
  * figures are printed only when both runs reached 88.8 ns; else none is, and the row has no figure.
  let n_ok = 0
  if $reach_step = 1
    if $reach_zero = 1
      let n_ok = 1
    end
  end
  if n_ok = 0
    echo "Error: a run stopped before 88.8 ns (step run reached: $reach_step, zero step: $reach_zero): no figures"
  else
    let d = {$ps}.y - y
    let step = d[1776] - d[1355]
    let err = 100 * vecmax(abs(d[1496,1776] - d[1496])) / abs(step)
    if $rt eq 1e-4
      let error_pct = err
      let step_mv = 1e3 * step
      let tail_pct = 100 * abs(d[1496] - d[1480]) / abs(step)
      let flat_pct = 100 * abs(d[1776] - d[1636]) / abs(step)
      let drift_mv = 1e3 * (y[1776] - y[1496])
      * the kick and the slew: d on the grid from 67.80 ns (k = 1356) to 74.80 ns (1496), signed so that
      * the step is positive
      let sg = step / abs(step)
      let kick_pct = 100 * vecmax(-sg * (d[1356,1496] - d[1355])) / abs(step)
      let slew_mv_ns = 1e3 * vecmax(sg * (d[1357,1496] - d[1356,1495])) / 0.05
      echo "error_pct = $&error_pct"
      echo "step_mv = $&step_mv"
      echo "tail_pct = $&tail_pct"
      echo "flat_pct = $&flat_pct"
      echo "drift_mv = $&drift_mv"
      echo "kick_pct = $&kick_pct"
      echo "slew_mv_ns = $&slew_mv_ns"
    else
      let error_pct_rt3e4 = err
      echo "error_pct_rt3e4 = $&error_pct_rt3e4"
    end
  end
end
.endc
.end
