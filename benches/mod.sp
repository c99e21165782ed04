qmod whole modulator on transistors: -6 dBFS IF tone at 0.257169 fs, 8 warm-up and 256 recorded cycles
* Figures (locked rows function_tt, function, power; project row vg_cm):
*   sign_db, amplitude_v, mirror_v, offset_mv, amplitude_dbfs: tools/spectrum.py (through tools/mod_bench.py, which runs this deck), the
*     tone fit of the 256-cycle record at +0.007169 fs;
*   power_mw: every supply and reference input (VDD, VREFP, VREFN, VCM, IBIAS), averaged over the record;
*   vg_shift_mv: the worst of the four integrators' virtual-ground common mode against vgcm over the last
*     16 cycles (design-review case C1), with each integrator's shift printed beside it;
*   w1i_pk_v, w1q_pk_v, w2i_pk_v, w2q_pk_v: the peak differential swing of each integrator output over the
*     record, for headroom.
* One simulation: the transient runs in the control block only (no dot analysis, no dot measure).

* --- OPTIONS ----------------------------------------------------------------------------------------
* Integration and tolerances come from the sign-off configuration (signoff/qmod.toml, [spice]); the solver
* (KLU with cshunt) from the shared fixture, mod_fixture.inc: one solver, no retry (design review G8).

* --- PARAMETERS (the tone and the length; the rest is the shared fixture) ----------------------------
.param fin = 0.257169
.param ncyc = 264
.include mod_fixture.inc

* --- CONTROL ----------------------------------------------------------------------------------------
.control
tran 1n $&tstop 0 1n
* One solver a deck (KLU with cshunt, from the fixture), no retry: the sign-off voids a run whose log holds
* 'Timestep too small' whatever a retry in the same log would do (design review G8). A run that stops short of
* the record gives no figure at all (never the zeros of a short record).
let t_end = time[length(time) - 1]
if t_end lt 0.999 * $&tstop
  echo "solver: the run stopped at $&t_end s; no figures"
  quit
end
* power delivered by every supply and reference input, averaged over the record
let pw = -(v(vdd_s) * i(vdd) + v(vrefp_s) * i(vrefp) + v(vrefn_s) * i(vrefn) + v(vcm_s) * i(vcm)) + v(ibias) * 10e-6
meas tran power_w avg pw from=$&rec0 to=$&rec1
let power_mw = 1e3 * power_w
echo "power_mw = $&power_mw"
* each integrator's virtual-ground common mode against vgcm, over the last 16 cycles
let cm_i1 = 1e3 * ((v(xq.vgip) + v(xq.vgin)) / 2 - v(xq.vgcm))
let cm_q1 = 1e3 * ((v(xq.vgqp) + v(xq.vgqn)) / 2 - v(xq.vgcm))
let cm_i2 = 1e3 * ((v(xq.vg2ip) + v(xq.vg2in)) / 2 - v(xq.vgcm))
let cm_q2 = 1e3 * ((v(xq.vg2qp) + v(xq.vg2qn)) / 2 - v(xq.vgcm))
meas tran vg_i1_mv avg cm_i1 from=$&tail0 to=$&rec1
meas tran vg_q1_mv avg cm_q1 from=$&tail0 to=$&rec1
meas tran vg_i2_mv avg cm_i2 from=$&tail0 to=$&rec1
meas tran vg_q2_mv avg cm_q2 from=$&tail0 to=$&rec1
let vg_shift_mv = max(max(abs(vg_i1_mv), abs(vg_q1_mv)), max(abs(vg_i2_mv), abs(vg_q2_mv)))
echo "vg_shift_mv = $&vg_shift_mv"
* peak differential swing of each integrator output over the record
let rec = time ge rec0
let w1i_pk_v = vecmax(abs(v(xq.oip) - v(xq.oin)) * rec)
let w1q_pk_v = vecmax(abs(v(xq.oqp) - v(xq.oqn)) * rec)
let w2i_pk_v = vecmax(abs(v(xq.w2ip) - v(xq.w2in)) * rec)
let w2q_pk_v = vecmax(abs(v(xq.w2qp) - v(xq.w2qn)) * rec)
echo "w1i_pk_v = $&w1i_pk_v"
echo "w1q_pk_v = $&w1q_pk_v"
echo "w2i_pk_v = $&w2i_pk_v"
echo "w2q_pk_v = $&w2q_pk_v"
* the output bits for tools/mod_bench.py (tools/spectrum.py samples them once a cycle)
wrdata mod_codes_wave.txt v(di1) v(di0) v(dq1) v(dq0)
.endc
.end
