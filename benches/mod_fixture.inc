* The whole-modulator fixture, included by benches/mod.sp and benches/mod_short.sp: parameters, sources,
* the circuit, its loads and the saved vectors. Each deck sets, before including it, the tone's frequency
* `fin` (in fs) and the cycle count `ncyc` (8 warm-up cycles and the record), and keeps its own `.control`
* block, which reads tstop, rec0 and rec1 through .csparam (a control block sees no .param).
* Bench conditions: architecture.md section 6.

* --- OPTIONS ----------------------------------------------------------------------------------------
* KLU and 0.01 fF from every node to ground (cshunt): under KLU alone the run at slow stopped at the first
* comparator decision (3.8 ns, 'timestep too small' on vdd), and under the sparse solver alone the run at fast
* stopped at 169 ns; with both, the three corners ran to the end. 0.01 fF is far below any node's own device
* and wire capacitance (docs/design-notes.md, "The whole-modulator run stopped short").
.options klu cshunt=1e-17

* --- PARAMETERS -------------------------------------------------------------------------------------
.param T = 15.0916n
.param amp = 0.2
.param rec0 = {8 * T}
.param rec1 = {ncyc * T}
.csparam tstop = {ncyc * T}
.csparam rec0 = {8 * T}
.csparam rec1 = {ncyc * T}
* the last 16 cycles, over which the virtual grounds' common mode is averaged
.csparam tail0 = {(ncyc - 16) * T}

* --- FORCE ------------------------------------------------------------------------------------------
* Supply through 1 ohm; references and common mode through 10 ohm each.
VDD vdd_s 0 {vdd}
RVDD vdd_s vdd 1
VREFP vrefp_s 0 {vcm + vref / 2}
RVREFP vrefp_s vrefp 10
VREFN vrefn_s 0 {vcm - vref / 2}
RVREFN vrefn_s vrefn 10
VCM vcm_s 0 {vcm}
RVCM vcm_s vcm 10
* 10 uA bias current from a source with 10 Mohm across it (Norton form: its power is V(ibias) x 10 uA).
IIB 0 ibias 10u
RIB ibias 0 10meg
* The IF: -6 dBFS is 0.2 V on each side about vcm (0.4 V differential peak), through 500 ohm a side.
VINP inp_s 0 SIN({vcm} {amp} {fin / T} 0 0 0)
RINP inp_s inp 500
VINN inn_s 0 SIN({vcm} {-amp} {fin / T} 0 0 0)
RINN inn_s inn 500
* Phases, 0 to vdd, 100 ps edges, through 50 ohm; 50% points: P1 0 to 7.0 ns, P1D to 7.2 ns,
* P2 7.5 to 14.5 ns, P2D to 14.7 ns, PL 3.0 to 7.0 ns. P1 and P1D start high, so that at t = 0 the circuit
* is in phase 1 and reset, and every switched-capacitor node has a DC path for the operating point. PL's first
* pulse is in cycle 1: at t = 0 the comparators' front-end plates hold the operating point's charge, the same on
* both sides, so a decision in cycle 0 starts all six latches from an exact balance, where the solver stopped
* ('timestep too small' on vdd at 3.7 to 3.8 ns at slow, under KLU and the sparse solver, with 0.01 or 0.1 fF
* cshunt: docs/design-notes.md, the whole modulator). From cycle 1 on the front ends have sampled their taps.
VP1 p1_s 0 PULSE({vdd} 0 6.95n 100p 100p {T - 7.05n} {T})
RP1 p1_s p1 50
VP1D p1d_s 0 PULSE({vdd} 0 7.15n 100p 100p {T - 7.25n} {T})
RP1D p1d_s p1d 50
VP2 p2_s 0 PULSE(0 {vdd} 7.45n 100p 100p 6.9n {T})
RP2 p2_s p2 50
VP2D p2d_s 0 PULSE(0 {vdd} 7.45n 100p 100p 7.1n {T})
RP2D p2d_s p2d 50
VPL pl_s 0 PULSE(0 {vdd} {T + 2.95n} 100p 100p 3.9n {T})
RPL pl_s pl 50
* RSTN low for the first 4 cycles, released 2 ns into phase 1 of cycle 4 (away from the clock edge).
VRST rstn_s 0 PWL(0 0 {4 * T + 2n} 0 {4 * T + 2.1n} {vdd})
RRST rstn_s rstn 50

* --- DUT --------------------------------------------------------------------------------------------
.include ../spice/qmod.spice
* the OTA levels (each joins its leaf cells: amplifier, CMFB, reset)
.include ../spice/ota1.spice
.include ../spice/ota2.spice
XQ vdd 0 inp inn vrefp vrefn vcm ibias p1 p1d p2 p2d pl rstn di1 di0 dq1 dq0 qmod
* Each output loaded with 20 fF.
CDI1 di1 0 20f
CDI0 di0 0 20f
CDQ1 dq1 0 20f
CDQ0 dq0 0 20f

* --- PROBE ------------------------------------------------------------------------------------------
* Codes, integrator outputs, every supply and reference input (source voltage and current), and the
* virtual grounds.
.save v(di1) v(di0) v(dq1) v(dq0) v(xq.oip) v(xq.oin) v(xq.oqp) v(xq.oqn) v(xq.w2ip) v(xq.w2in)
+ v(xq.w2qp) v(xq.w2qn) i(VDD) i(VREFP) i(VREFN) i(VCM) v(vdd_s) v(vrefp_s) v(vrefn_s) v(vcm_s) v(ibias)
+ v(xq.vgip) v(xq.vgin) v(xq.vgqp) v(xq.vgqn) v(xq.vg2ip) v(xq.vg2in) v(xq.vg2qp) v(xq.vg2qn) v(xq.vgcm)
