qmod stage-1 settling: the largest step (array A into the I integrator, cycle 8) ending at the swing's peak, at the end of its phase 2 against the same phase held; DAC code timing
* Figures (design review R5, R6, F1, F2, F8, G6, G7):
*   error_pct: the step-dependent part d of the I integrator's differential output, at the end of cycle 8's phase 2,
*     against its values while that phase 2 is held on (the largest distance over the hold), in percent of the step;
*     reltol 1e-4. error_pct_rt3e4: the same from two more runs at reltol 3e-4 (they agree when it is resolved).
*   step_mv: the step (d at the end of the hold less d before P2 rises); w1_pre_mv and w1_end_mv: the I
*     integrator's differential output before the step and at the end of the hold (the step ends at the swing's
*     extreme, where OTA1's gain is least: design review G3, G7).
*   tail_pct: how far d moved over the last 0.8 ns of the normal phase 2, in percent of the step.
*   flat_pct: how far d moves over the last 7 ns of the hold, in percent of the step: the held value is not flat
*     once the clocks stop (the OTA's operating point relaxes; it scales with the step, so it counts, but only
*     over the hold).
*   drift_mv: the step-independent part's move over the hold (the zero-step run: offset, injection, leakage).
*   kick_pct: the largest excursion of d against the step's direction after P2 rises, from its value before, in
*     percent of the step: the array's charge kicking the virtual ground, carried to the output by CF1.
*   slew_mv_ns: d's steepest slope in the step's direction over the same phase, from one 50 ps grid point to
*     the next (the differential output's slew rate).
*   t_dac_ns: from PL's rise (50%) to array A's code bit at the switch drivers (50%), the worst of the three
*     comparators (t_dac0, t_dac1, t_dac2: each comparator's, ns), each seeing 1 mV past its nominal threshold (ladder taps: -vth, 0, +vth, vth = vref 22/72) after
*     a cycle at the highest code, through stage 2's output impedance (design review G6); dac_margin_ns: what is left of phase 1 when the worst bit arrives (P2 rises
*     at 7.5 ns).
* The step: after reset (cycles 0 to 3; at slow it leaves the I integrator at about +0.12 V, the outputs' short
* against OTA1's output current) four clocked warm-up cycles with the IF held at its -6 dBFS peak (+0.4 V
* differential) and the comparators forced to codes that bring I1 no net charge (cycle 4, state 0: highest code,
* u - vI = 0; cycle 5, state 1: code +1/3, I1 gets -vref/3; cycle 6, state 2: lowest code, -u - vI = 0; cycle 7,
* state 3: code -1/3, I1 gets +vref/3), then cycle 8 (state 0, A -> I straight) at the lowest code, so that I1
* takes 3Cu/CF1 (0.4 + 0.4) V, about 0.3 V, and ends at about +0.42 V, beyond w1's measured peak of 0.38 V at
* -6 dBFS (the mod bench's w1i_pk_v), where OTA1's gain is least (design review G3, G7). w1_pre_mv and w1_end_mv
* print where it starts and ends.
* The zero step: the same with the comparators at the highest code in cycle 8 (array A brings 3Cu (0.4 - 0.4) V):
* what the output does then does not depend on the step. Both runs are identical up to cycle 8's start, where the
* forced comparator inputs part, and d is their difference.
* One run is both the normal and the held phase: cycle 8's P2 rises and is not lowered, and up to the end of the
* normal phase 2 (135.15 ns; P2 starts to fall at 135.18 ns) every source is as in the normal clocking, so the
* run's value there is the normal run's.
* Stage 2 is present as the load of ota1 (its outputs do not feed back: the comparators' inputs are forced).
* Each run starts in phase 1 with the reset on (every switched node on a DC path): the operating point is a DC one.

* --- PARAMETERS -------------------------------------------------------------------------------------
* tp is the period; cycles 0 to 3 are reset, 4 to 7 warm-up, cycle 8 (from t8) holds the step in its phase 2
.param tp = 15.0916n
.param t4 = {4 * tp}
.param t8 = {8 * tp}
* the reset's release (2 ns into cycle 4) and the start of the forced codes (cycle 4); the timing runs move both
* to cycle 2, so that a timing run is 37.6 ns long
.param trel = {t4 + 2n}
.param tst = {t4}
.param amp = 0.2
* the forced stage-2 outputs, half the differential (w2p = vcm + w, w2n = vcm - w), from the start of each cycle:
* +0.15 the highest code (+0.3 V against thresholds of +-0.122 V), -0.03 the code -1/3, -0.15 the lowest.
* w4 to w7: the warm-up; w8: -0.15 (the step) or +0.15 (the zero step). The timing runs set w0 and all five.
.param w0 = 0.15
.param w4 = 0.15
.param w5 = 0.03
.param w6 = -0.15
.param w7 = -0.03
.param w8 = -0.15
* the ladder's nominal threshold (spice/ladder.spice: (thi - tlo) / vref = 22 / 72), for the timing runs
.csparam vth = {vref * 22 / 72}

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
* cycles 0 to 7: PULSE with 8 pulses. Cycle 8 from a second source in series: P1 and P1D fall and stay low, P2 and
* P2D rise and stay high (the hold; the normal phase 2 would end at 135.15 ns, where the figure reads it), PL
* pulses once (its eighth pulse) and stays low. PL's first pulse is in cycle 1: at t = 0 the comparators' front-end
* plates hold the operating point's charge, the same on both sides, so a decision in cycle 0 would start all six
* latches from an exact balance, where the solver stops (docs/design-notes.md, the whole modulator). The phases are the same in every run.
VP1 p1_s p1_4 PULSE({vdd} 0 6.95n 100p 100p {tp - 7.05n} {tp} 8)
VP1_4 p1_4 0 PWL(0 0 {t8 + 6.95n} 0 {t8 + 7.05n} {-vdd})
RP1 p1_s p1 50
VP1D p1d_s p1d_4 PULSE({vdd} 0 7.15n 100p 100p {tp - 7.25n} {tp} 8)
VP1D_4 p1d_4 0 PWL(0 0 {t8 + 7.15n} 0 {t8 + 7.25n} {-vdd})
RP1D p1d_s p1d 50
VP2 p2_s p2_4 PULSE(0 {vdd} 7.45n 100p 100p 6.9n {tp} 8)
VP2_4 p2_4 0 PWL(0 0 {t8 + 7.45n} 0 {t8 + 7.55n} {vdd})
RP2 p2_s p2 50
VP2D p2d_s p2d_4 PULSE(0 {vdd} 7.45n 100p 100p 7.1n {tp} 8)
VP2D_4 p2d_4 0 PWL(0 0 {t8 + 7.45n} 0 {t8 + 7.55n} {vdd})
RP2D p2d_s p2d 50
VPL pl_s 0 PULSE(0 {vdd} {tp + 2.95n} 100p 100p 3.9n {tp} 8)
RPL pl_s pl 50
VRST rstn_s 0 PWL(0 0 {trel} 0 {trel + 0.1n} {vdd})
RRST rstn_s rstn 50
* Stage-2 outputs forced (through 1 kohm, a stage-2 OTA's output impedance in hold): w0 (the highest code) until
* tst (cycle 4), then w4 to w8 from the start of each cycle (100 ps edges); the comparators, qseq and the drivers
* take each cycle's code at its PL.
VW2P w2p_s 0 PWL(0 {vcm + w0} {tst} {vcm + w0} {tst + 0.1n} {vcm + w4} {tst + tp} {vcm + w4} {tst + tp + 0.1n} {vcm + w5}
+ {tst + 2 * tp} {vcm + w5} {tst + 2 * tp + 0.1n} {vcm + w6} {tst + 3 * tp} {vcm + w6} {tst + 3 * tp + 0.1n} {vcm + w7}
+ {tst + 4 * tp} {vcm + w7} {tst + 4 * tp + 0.1n} {vcm + w8})
RW2P w2p_s w2p 1k
VW2N w2n_s 0 PWL(0 {vcm - w0} {tst} {vcm - w0} {tst + 0.1n} {vcm - w4} {tst + tp} {vcm - w4} {tst + tp + 0.1n} {vcm - w5}
+ {tst + 2 * tp} {vcm - w5} {tst + 2 * tp + 0.1n} {vcm - w6} {tst + 3 * tp} {vcm - w6} {tst + 3 * tp + 0.1n} {vcm - w7}
+ {tst + 4 * tp} {vcm - w7} {tst + 4 * tp + 0.1n} {vcm - w8})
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
.save v(oip) v(oin) v(pl) v(ca0) v(ca1) v(ca2)

* --- control: the only analyses and figures (a dot analysis or .meas line would be run again in batch mode) -----
* Three timing runs (one a comparator, to P2's rise in cycle 4), then four settling runs: the step and the zero
* step at reltol 1e-4, then both at 3e-4. `reset` restores the configuration's options, so each run sets its own
* (KLU). Each settling run is linearised on the 50 ps grid of its tran line, so a time is an index: 128.15 ns
* (k = 2563, before cycle 8's P2 rises at 128.18 ns), 134.35 ns (2687), 135.15 ns (2703, the end of the normal
* phase 2), 142.15 ns (2843) and 149.15 ns (2983, the end of the hold: P2 has been up three phase lengths).
* A run that stops short gives no figure: each checks that it reached its end.
.control
* --- the DAC code's timing (design review G6): comparator k's bit at the switch drivers (ca_k = tI_k in LO state
* 0) changes at cycle 2's PL, after cycle 1 at the other side of its threshold, with the input 1 mV past the
* ladder's nominal threshold (-vth, 0, +vth). The outer comparators are approached from the middle: comparator 0
* from the highest code, comparator 2 from the code +1/3; comparator 1 from the highest code. A search at slow
* (2 mV steps from 7 mV inside each threshold, this deck) found each bit changing first at 1 mV past the nominal
* threshold, so each comparator's own trip point lies within 1 to 3 mV of it here. Each run: reset released 2 ns
* into cycle 2 (which is so LO state 0), 37.6 ns (to P2's rise in cycle 2). A bit that does not change gives no
* figure.
let tp = 15.0916e-9
let t_dac_ns = 0
let t_arr = 0
let n_dac = 0
alterparam trel = 32.1832n
alterparam tst = 30.1832n
foreach k 0 1 2
  if $k eq 0
    let w0h = 0.15
    let wd = -vth - 1e-3
  end
  if $k eq 1
    let w0h = 0.15
    let wd = -1e-3
  end
  if $k eq 2
    let w0h = 0.03
    let wd = vth + 1e-3
  end
  let wh = wd / 2
  alterparam w0 = $&w0h
  alterparam w4 = $&wh
  alterparam w5 = $&wh
  alterparam w6 = $&wh
  alterparam w7 = $&wh
  alterparam w8 = $&wh
  reset
  option reltol = 1e-4 klu
  tran 10p 37.6n 0 0.1n
  if vecmax(time) lt 37.59e-9
    echo "Error: the timing run of comparator $k stopped short: no timing figure"
  else
    let th = vecmax(v(pl)) / 2
    let tb = 2 * tp + 2.9e-9
    let te = 2 * tp + 7.4e-9
    meas tran cb find v(ca$k) at=$&tb
    meas tran ce find v(ca$k) at=$&te
    meas tran tpl when v(pl)=th rise=2
    meas tran tca when v(ca$k)=th cross=last
    * a failed measure keeps an old value: the bit must change, and after this run's PL
    if abs(ce - cb) gt th
      if tca gt tpl
        let tk = (tca - tpl) * 1e9
        let vin_mv = 1e3 * wd
        echo "t_dac$k = $&tk"
        echo "vin_dac$k = $&vin_mv"
        let n_dac = n_dac + 1
        if tk gt t_dac_ns
          let t_dac_ns = tk
          let t_arr = tca
        end
      else
        echo "Error: comparator $k's bit changed before PL in cycle 2: no timing figure"
      end
    else
      echo "Error: comparator $k's bit did not change at 1 mV past its threshold: no timing figure"
    end
  end
end
if n_dac eq 3
  let dac_margin_ns = 7.5 - (t_arr - 2 * tp) * 1e9
  echo "t_dac_ns = $&t_dac_ns"
  echo "dac_margin_ns = $&dac_margin_ns"
end
alterparam trel = 62.3664n
alterparam tst = 60.3664n
alterparam w0 = 0.15
* --- settling
alterparam w4 = 0.15
alterparam w5 = 0.03
alterparam w6 = -0.15
alterparam w7 = -0.03
foreach rt 1e-4 3e-4
  * the step, cycle 8's phase 2 held
  alterparam w8 = -0.15
  reset
  option reltol = $rt klu
  tran 50p 149.15n 0 0.2n
  let y = v(oip) - v(oin)
  let reached = vecmax(time) gt 149.14e-9
  set reach_step = "$&reached"
  linearize y
  set ps = $curplot
  * the zero step: the comparators kept at the highest code in cycle 8
  alterparam w8 = 0.15
  reset
  option reltol = $rt klu
  tran 50p 149.15n 0 0.2n
  let y = v(oip) - v(oin)
  let reached = vecmax(time) gt 149.14e-9
  set reach_zero = "$&reached"
  linearize y
  * d: the step-dependent part, on the grid. A run that stopped short is still linearised onto the whole grid
  * (padded with zeros), and an index past a vector's end reads its last value without an error, so the
  * figures are printed only when both runs reached 149.15 ns; else none is, and the row has no figure.
  let n_ok = 0
  if $reach_step = 1
    if $reach_zero = 1
      let n_ok = 1
    end
  end
  if n_ok = 0
    echo "Error: a run stopped before 149.15 ns (step run reached: $reach_step, zero step: $reach_zero): no figures"
  else
    let d = {$ps}.y - y
    let step = d[2983] - d[2563]
    let err = 100 * vecmax(abs(d[2703,2983] - d[2703])) / abs(step)
    if $rt eq 1e-4
      let error_pct = err
      let step_mv = 1e3 * step
      let w1_pre_mv = 1e3 * {$ps}.y[2563]
      let w1_end_mv = 1e3 * {$ps}.y[2703]
      let tail_pct = 100 * abs(d[2703] - d[2687]) / abs(step)
      let flat_pct = 100 * abs(d[2983] - d[2843]) / abs(step)
      let drift_mv = 1e3 * (y[2983] - y[2703])
      * the kick and the slew: d on the grid from 128.20 ns (k = 2564) to 135.15 ns (2703), signed so that
      * the step is positive
      let sg = step / abs(step)
      let kick_pct = 100 * vecmax(-sg * (d[2564,2703] - d[2563])) / abs(step)
      let slew_mv_ns = 1e3 * vecmax(sg * (d[2565,2703] - d[2564,2702])) / 0.05
      echo "error_pct = $&error_pct"
      echo "step_mv = $&step_mv"
      echo "w1_pre_mv = $&w1_pre_mv"
      echo "w1_end_mv = $&w1_end_mv"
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
