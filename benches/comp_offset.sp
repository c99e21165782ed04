comp_offset: input-referred offset of the three quantizer comparators of one channel, through their front ends (design review R4)
* One run is one mismatch sample (signoff draws it from the seed when a row has samples = N). The
* three comparators of a channel (thresholds -vth, 0 and +vth, wired to the ladder as in qmod) share
* one ladder; each has its own stage-2 source (OTA2's output: 100 ohm and 10 fF a side, common mode at
* the ladder's middle) and its own search for the differential input at which its decision flips:
*   w2p - w2n = vnom + acc, where vnom is the nominal threshold (0 or +-vth from the ladder's ratio)
*   and acc starts at 0. Once a cycle, in phase 2 (9.0 to 10.0 ns into the cycle, where the left plates
*   hold the taps and the decision of that cycle's PL is held on q), acc moves by s(n) against the
*   decision: down if q = 1, up if q = 0. s(n) = s0 r^n, s0 = 12 mV, r = 0.75: the steps still to
*   come add up to three times the last one, so a wrong early decision (noise of the search, the
*   front end's memory of the last decision) is taken back; the reach is s0 / (1 - r) = 48 mV, 4.8
*   times the plan's 10 mV sigma. After 22 steps s = 0.02 mV.
* The comparator has a memory of about +-0.5 mV (its SR latch's state loads o1/o2 while their common
* mode dips in the decision: held at a constant input, sample 3's zero comparator toggled at 2.0 and
* 2.5 mV and held at 1.5 and 3.0 mV; with the latch replaced by equal loads it flipped once, between 2.0
* and 2.5 mV). Inside that band the decisions alternate whatever the step, so the search stops at a
* point of its own lattice (such as 2.108 or 5.705 mV, which recur): each figure is the threshold to
* within that memory.
* The figure is the input at the flip less the actual tap difference of that sample (mean over the
* last phase 2): the comparator's offset, front end and kickback included, the ladder's own mismatch
* not (it is the ladder's threshold error):
*   off_lo_mv, off_mid_mv, off_hi_mv: signed offsets, mV, input-referred (differential at w2);
*   offset_mv: the largest magnitude of the three, printed positive.
*   reach_mv: the largest |acc| (a figure near 48 mV would mean the search hit its reach).
* Every matched device is its own instance in comp.spice (no m=), so each draws its own mismatch.
* Fixtures (ideal, the bench's own): supplies, references, vgcm, the stage-2 sources and the search
* (B-sources and 1 nF accumulators), the rail and output loads.

* --- OPTIONS ---
* reltol 1e-4: an offset read to 0.03 mV at the 0.3 V of the comparator's inputs
.options method=gear reltol=1e-4
* the sparse solver, as the configuration's (asked here too): with KLU the operating point of mismatch sample 5 at slow failed
* ('timestep too small' on vdd at the initial point); with Sparse it converges and every sample reads as before
.options sparse

* --- PARAMETERS ---
.param T=15.0916n
.param vgc=0.3
* the ladder's nominal threshold: (thi - tlo) / vref = 22 / 72 (spice/ladder.spice)
.param vth={vref*22/72}
* the search: first step, ratio a cycle (as a time constant), accumulator capacitance
.param s0=12m
.param taus={T/ln(1/0.75)}
.param cacc=1n
.csparam tstop={23*T}
.csparam tlast={22*T}
.csparam vthc={vref*22/72}

* --- FORCE ---
* supplies: VDD for the clock buffer, VDDC for the comparators, each comparator through its own 1 ohm
* (through one shared 1 ohm, two comparators that sat within ~0.5 mV of their thresholds in the same
* cycle decided alike in every cycle of a search: each one's supply kick moved the other's decision)
VDD vdds 0 {vdd}
RDD vdds vdd 1
VDDC vddcs 0 {vdd}
RDDL vddcs vddl 1
RDDM vddcs vddm 1
RDDH vddcs vddh 1
* references through 10 ohm, vgcm through 10 ohm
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
* rail loads of the rest of the modulator (gates and wire), as in the comp bench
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
* the search: window (1 in 9.0 to 10.0 ns of every cycle from cycle 1 on; cycle 0's decision starts
* from the operating point and is not used) and step s(n) = s0 r^n
VWIN win 0 PULSE(0 1 {T+9n} 100p 100p 0.9n {T})
BSTP stp 0 V={s0}*exp(-max(time-{T},0)/{taus})
* accumulators: 1 nF each; over the 1 ns window a current of s(n) * 1 nF / 1 ns moves acc by s(n)
Cacl acl 0 {cacc}
Cacm acm 0 {cacc}
Cach ach 0 {cacc}
Bacl 0 acl I=-v(win)*v(stp)*{cacc}/1n*tanh((v(ql)-{vdd}/2)/0.02)
Bacm 0 acm I=-v(win)*v(stp)*{cacc}/1n*tanh((v(qm)-{vdd}/2)/0.02)
Bach 0 ach I=-v(win)*v(stp)*{cacc}/1n*tanh((v(qh)-{vdd}/2)/0.02)
* stage-2 outputs about the ladder's middle, through OTA2's ~100 ohm and 10 fF of wire a side
EWPL wpls 0 vol='v(tmid)+(-vth+v(acl))/2'
EWNL wnls 0 vol='v(tmid)-(-vth+v(acl))/2'
EWPM wpms 0 vol='v(tmid)+v(acm)/2'
EWNM wnms 0 vol='v(tmid)-v(acm)/2'
EWPH wphs 0 vol='v(tmid)+(vth+v(ach))/2'
EWNH wnhs 0 vol='v(tmid)-(vth+v(ach))/2'
RWPL wpls w2pl 100
RWNL wnls w2nl 100
RWPM wpms w2pm 100
RWNM wnms w2nm 100
RWPH wphs w2ph 100
RWNH wnhs w2nh 100
CWPL w2pl 0 10f
CWNL w2nl 0 10f
CWPM w2pm 0 10f
CWNM w2nm 0 10f
CWPH w2ph 0 10f
CWNH w2nh 0 10f
* each q drives ~30 fF (wire to qseq and swdrv, gates)
CQL ql 0 30f
CQM qm 0 30f
CQH qh 0 30f
CQBL qbl 0 5f
CQBM qbm 0 5f
CQBH qbh 0 5f

* --- DUT ---
Xclk vdd 0 P1 P1D P2 P2D PL RSTN ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phl phlb rst rstb clkbuf
Xlad 0 refp refn thi tmid tlo ladder
* as xci0, xci1, xci2 in spice/qmod.spice: thresholds -vth, 0, +vth
Xcl vddl 0 w2pl w2nl tlo thi vgcm ph1 ph1b ph2 ph2b phl phlb ql qbl comp
Xcm vddm 0 w2pm w2nm tmid tmid vgcm ph1 ph1b ph2 ph2b phl phlb qm qbm comp
Xch vddh 0 w2ph w2nh thi tlo vgcm ph1 ph1b ph2 ph2b phl phlb qh qbh comp

* --- PROBE ---
.save v(acl) v(acm) v(ach) v(thi) v(tlo)

* --- control: the only analysis and figures (a dot analysis or .meas would run again in batch mode) ---
.control
tran 20p $&tstop
* the actual threshold of the +vth comparator: thi - tlo over the last phase 2 (7.6 to 14.4 ns)
let dtap = v(thi) - v(tlo)
let ta = tlast + 7.6e-9
let tb = tlast + 14.4e-9
meas tran tapd AVG dtap FROM=$&ta TO=$&tb
meas tran accl FIND v(acl) AT=$&tstop
meas tran accm FIND v(acm) AT=$&tstop
meas tran acch FIND v(ach) AT=$&tstop
let off_lo_mv = 1e3 * (-vthc + accl + tapd)
let off_mid_mv = 1e3 * accm
let off_hi_mv = 1e3 * (vthc + acch - tapd)
* the larger of two numbers: (a + b + |a - b|) / 2
let m1 = (abs(off_lo_mv) + abs(off_mid_mv) + abs(abs(off_lo_mv) - abs(off_mid_mv))) / 2
let offset_mv = (m1 + abs(off_hi_mv) + abs(m1 - abs(off_hi_mv))) / 2
let m2 = (abs(accl) + abs(accm) + abs(abs(accl) - abs(accm))) / 2
let reach_mv = 1e3 * (m2 + abs(acch) + abs(m2 - abs(acch))) / 2
echo "off_lo_mv = $&off_lo_mv"
echo "off_mid_mv = $&off_mid_mv"
echo "off_hi_mv = $&off_hi_mv"
echo "offset_mv = $&offset_mv"
echo "reach_mv = $&reach_mv"
.endc
.end
