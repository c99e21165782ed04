* clkbuf: buffers the bench phases into true and complement rails, and the reset into rst/rstb
*
* Ports: VDD VSS; P1 P1D P2 P2D PL RSTN, the bench's phases and reset (each through 50 ohm,
* 100 ps edges); ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db pl plb, the rails (x = the bench phase's
* polarity, xb = its complement); rst (active high, = NOT RSTN), rstb (= RSTN).
*
* Each rail pair is one "clkpair": the true rail through two inverters, the complement through
* three, the true path's first inverter made small (fanout ~8) so that its two stages take as
* long as the complement's three (fanout ~4 each): the pair crosses within a few ps. Every path
* has the same number of inversions for each phase, so ph1 and ph2 are delayed alike and the bench's
* non-overlap (0.5 ns) is kept; P-to-N ratio 2 keeps rise and fall delays alike at slow.
* Budget (slow, 1.08 V, -40 C): 10-90% edges <= 100 ps into the loads of the floor plan:
* ph1/ph1b and ph1d/ph1db 0.3 pF each, ph2/ph2b 0.2 pF (0.15 pF plus the comparators' tap-switch
* clocks), ph2d/ph2db, pl/plb and rst/rstb 0.1 pF. 60 devices.
* Ports pl plb of the plan are named phl phlb (see below).

* inverter: the one gate of this cell; fingers of at most 10 um (a single wide PMOS finger loses
* most of its drive in the kit's model: 50 um in one finger gave 1.7 mA against 6.2 mA in five)
.subckt clkinv VDD VSS a y wn=1u wp=2u
XMN y a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={floor(wn/10u+0.999)}
XMP y a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={floor(wp/10u+0.999)}
.ends clkinv

* one rail pair: the final inverters of size wf (NMOS; PMOS 2.5 wf, for equal rise and fall at
* slow) drive the rail's load; true path wf/6 then wf, complement path wf/8, wf/2.5, wf. The bench
* source (50 ohm) drives the first stages' ~0.1 pF in ~5 ps, so they can be large.
.subckt clkpair VDD VSS in x xb wf=4u
* true path: first stage fanout ~6
XT1 VDD VSS in xt1 clkinv wn={wf/6} wp={2.5*wf/6}
XT2 VDD VSS xt1 x clkinv wn={wf} wp={2.5*wf}
* complement path: fanouts ~3 and ~2.5, together as slow as the true path's first stage plus one
XC1 VDD VSS in xc1 clkinv wn={wf/8} wp={2.5*wf/8}
XC2 VDD VSS xc1 xc2 clkinv wn={wf/2.5} wp={wf}
XC3 VDD VSS xc2 xb clkinv wn={wf} wp={2.5*wf}
.ends clkpair

* The latch rails are named phl/phlb here: ngspice reads names without case, so "pl" would be the
* same node as the input "PL" (the top level must name these nets phl/phlb as well).
.subckt clkbuf VDD VSS P1 P1D P2 P2D PL RSTN ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phl phlb rst rstb
* ph1/ph1b: 0.3 pF each (s1net and s2net switches, OTA CMFB, comparators, qseq clock)
XP1 VDD VSS P1 ph1 ph1b clkpair wf=20u
* ph1d/ph1db: 0.3 pF each (IF bootstrap)
XP1D VDD VSS P1D ph1d ph1db clkpair wf=20u
* ph2/ph2b: 0.2 pF each (steering and stage-2 switches, swdrv selects, comparator taps)
XP2 VDD VSS P2 ph2 ph2b clkpair wf=14u
* ph2d/ph2db: 0.1 pF each (swdrv reference gates)
XP2D VDD VSS P2D ph2d ph2db clkpair wf=8u
* phl/phlb (the latch clock pl, plb): 0.1 pF each (the six double-tail comparators: plb gates each one's 8 um
* first-stage tail and its two 1 um integrating-node resets, pl its latch's three 1 um resets)
XPL VDD VSS PL phl phlb clkpair wf=8u
* rst/rstb: 0.1 pF each (integrator resets); rst is the complement of RSTN
XRS VDD VSS RSTN rstb rst clkpair wf=8u
.ends clkbuf
