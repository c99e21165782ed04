# ota1: the stage-1 integrator OTA (spice/ota1.spice), its three leaf cells drawn in Magic from the
# kit's device generators (sg13g2::*) with straight wires placed here. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota1.tcl
# writes build/layout/ota1_amp.gds, build/layout/ota1_cmfb.gds and build/layout/ota1_rst.gds.
#
# Every cell is a stack of device rows (finger width W, gate contact on top) with a channel on the right:
#   row     the pieces of a row side by side (each a generator cell of nf fingers); over the diffusion one
#           Metal3 track for each source/drain net of the row, from that net's first contact in the row to
#           the channel, with a Via2 on every contact of that net; above the gates one Metal3 track for each
#           gate net (a Metal2 stub up from each piece's gate strap); above those the row's tap (substrate to
#           VSS, n-well to its net). In ota1_amp every row ends at the channel, so that the short rows' tracks
#           are short, and the folding nodes f1 and f2 (whose capacitance sets the second pole) have
#           minimum-width tracks, in Metal3 only over their own pieces and in Metal4 between them and on to
#           the channel; the sink rows have their VSS sources strapped down to the tap below in Metal1
#           (no VSS track or source Metal2 beside f1 and f2), and the input pair's source Metal2 is cut to
#           the middle of the finger, the drains' to the end under their track. Extracted wiring on f1/f2 went from 424/399 fF to under 200 fF.
#   channel one vertical Metal4 trunk for each net; every track of every row runs on into the channel
#           to its trunk. Ports are labelled on their trunks.
#   caps    cap_cmim right of the channel: the top plate by a TopMetal1 tab and TopVia1 onto a Metal5
#           line, the bottom plate by a Metal5 line, both to their trunks.
# Matching: pieces in the order A B B A (the source halves A B C D D C B A; the input pair's twelve units
# A B B A three times), the sinks over four rows in a 2-D centroid (rows A B B A, B A A B, A B B A, B A A B). No dummies.
#
# All sizes are those of spice/ota1.spice: the finger counts and widths are the variables below; a device
# split into pieces must keep its sum (the sign-off's LVS merges the parallel pieces).

# ---------------------------------------------------------------------------------------------
# Sizes (um; nf fingers of W each)
# ---------------------------------------------------------------------------------------------
set W        2.0                 ;# finger width of every device but the pair and the reset switches
set NF_TAIL  140; set L_TAIL 0.5 ;# XM0 280u/0.5
set NF_PAIR  60;  set L_PAIR 0.3; set W_PAIR 10.0 ;# XM1_1..6 XM2_1..6: six units of 100u/0.3 a side
set NU_PAIR  6                   ;# units a side, each its own piece (its own instance in the schematic)
set NF_SINK  195; set L_SINK 1.5 ;# XM3 XM4 390u/1.5, eight pieces each over four rows
set NF_CASN  60;  set L_CASN 0.3 ;# XM5 XM6 120u/0.3
set NF_SRC   24;  set L_SRC  0.5 ;# XM7..XM10 48u/0.5
set NF_CASP  120; set L_CASP 0.4; set W_CASP 4.0 ;# XM11 XM12 480u/0.4 in 4 um fingers
set NF_RF    2;   set L_RF   0.4 ;# XM13 4u/0.4
set NF_RS    3;   set L_RS   1.5 ;# XM14 6u/1.5
set NF_BT    40;  set L_BT   0.5 ;# XM15 XM20 80u/0.5
set NF_BIN   6;   set L_BIN  0.5 ;# XM16 XM17 XM21 XM22 12u/0.5
set NF_MIR   16;  set L_MIR  1.0 ;# XM18 XM19 XM23 XM24 32u/1
set C_CC     16.3                ;# XCC1 XCC2 cap_cmim 16.3 x 16.3
set C_CD     11.5                ;# XCD (outp to outn) cap_cmim 11.5 x 11.5
set C_CMFB   8.1                 ;# XCcp XCcn XCsp XCsn cap_cmim 8.1 x 8.1
set W_TG     2.0;  set L_SW 0.13 ;# CMFB transmission gates 2u/0.13
set W_RC     1.0                 ;# XRN XRP 1u/0.13
set W_RO     4.0                 ;# XROPN XROPP XRONN XRONP 4u/0.13

# ---------------------------------------------------------------------------------------------
# Drawing helpers: layout/draw.tcl (rect, via, pad, pin, stack, gen, place, paint_vias)
# ---------------------------------------------------------------------------------------------
source layout/draw.tcl

# ---------------------------------------------------------------------------------------------
# Rows and the channel
# ---------------------------------------------------------------------------------------------
# start a cell: its nets in channel order (the trunks left to right)
proc begin {name nets} {
    set ::drawn_cell $name
    cellname create $name
    load $name
    set ::vias {}
    set ::Y 0.0
    set ::X0 0.0
    set ::nets $nets
    set ::XR {}
    set ::thin {}
    set ::strap {}
    set ::tapfrom {}
    array unset ::span
    array unset ::rowend
}
proc trunk {net} { return [expr {$::XC + 0.9 * [lsearch -exact $::nets $net]}] }
proc reach {net y} { lappend ::span($net) $y }

# A row of pieces {nf l d g s} (d on the even contacts, s on the odd) of one device type and finger
# width w, its tap tied to tapnet. gap: the space below the row's diffusion. The tracks are drawn by
# finish, once the channel's place is known.
proc row {type w pieces tapnet {gap 0.9} {order {}} {edge 0.28}} {
    set yb [expr {$::Y + $gap}]
    set sd {}; set gn {}; set width -0.6
    foreach p $pieces {
        lassign $p nf l d g s
        foreach n [list $d $s] { if {[lsearch -exact $sd $n] < 0 && $n ne $::strap} { lappend sd $n } }
        if {[lsearch -exact $gn $g] < 0} { lappend gn $g }
        set width [expr {$width + $nf * ($l + 0.38) + 0.3 + 0.6}]
    }
    # order: the source/drain tracks bottom to top, when the pieces' order would put a signal net
    # between two others on one side only (the outputs are kept symmetric)
    if {$order ne {}} { set sd $order }
    # rows end at ::XR when it is set (the short rows then sit next to the channel, their tracks short)
    set x0 [expr {$::XR ne {} ? $::XR - $width : $::X0}]
    # source/drain tracks over the diffusion: a Via2 at least 0.28 from its ends (the generator's
    # Metal2 strips stop 0.03 to 0.135 short of them), Metal3 spaced 0.22
    set n [llength $sd]
    if {$n == 1} {
        set ys [list [expr {$yb + $w / 2.0}]]; set tw 0.3; set pitch $w
    } else {
        set pitch [expr {($w - 2 * $edge) / ($n - 1)}]
        set tw [expr {min(0.3, $pitch - 0.22)}]
        set ys {}
        for {set k 0} {$k < $n} {incr k} { lappend ys [expr {$yb + $edge + $k * $pitch}] }
    }
    foreach net $sd y $ys { set ty($net) $y; set tws($net) [expr {[lsearch -exact $::thin $net] >= 0 ? 0.2 : $tw}] }
    # gate tracks above the gate straps
    set k 0
    foreach net $gn { set gy($net) [expr {$yb + $w + 0.85 + 0.65 * $k}]; incr k }
    set x $x0
    foreach p $pieces {
        lassign $p nf l d g s extra
        set pc [expr {$l + 0.38}]
        set wd [expr {$nf * $pc + 0.3}]
        set xc [expr {$x + $wd / 2.0}]
        # at L >= 0.5 um the generator's Metal2 strips come within 0.15 of the gate strap (M2.b):
        # 90% via coverage shortens them to 0.24
        set cov [expr {$l >= 0.5 ? {viasrc 90 viadrn 90} : {}}]
        set cell [gen $type w $w l $l nf $nf conn_gates [expr {$nf > 1 ? 1 : 0}] topc 1 botc 0 {*}$cov {*}$extra]
        place $cell $xc [expr {$yb + $w / 2.0 + 0.095}]
        foreach net [list $d $s] i0 {0 1} {
            if {$net eq $::strap} continue
            set i1 [expr {$nf - ($nf - $i0) % 2}]
            lappend seg($net) [list [expr {$xc + ($i0 - $nf / 2.0) * $pc}] [expr {$xc + ($i1 - $nf / 2.0) * $pc}]]
        }
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? $s : $d}]
            set xv [expr {$xc + ($i - $nf / 2.0) * $pc}]
            if {$net eq $::strap} {
                # a Metal1 strap from the contact's strip down to the tap of the row below
                rect m1 [expr {$xv - 0.15}] [expr {$yb - $gap - 0.2}] [expr {$xv + 0.15}] [expr {$yb + 0.3}]
                continue
            }
            via via2 $xv $ty($net)
            if {![info exists tx($net)]} { set tx($net) $xv }
        }
        # the gate stub over a finger (odd nf: the middle one), wide enough to cover the strap's
        # Metal2 over that finger (a narrower stub leaves notches under 0.21 um)
        set xg [expr {$nf % 2 ? $xc : $xc + $pc / 2.0}]
        set hw [expr {$nf > 1 ? max(0.15, $l / 2.0 + 0.05) : 0.1}]
        rect m2 [expr {$xg - $hw}] [expr {$yb + $w + 0.22}] [expr {$xg + $hw}] [expr {$gy($g) + 0.15}]
        via via2 $xg $gy($g)
        if {![info exists gx($g)]} { set gx($g) $xg }
        set x [expr {$x + $wd + 0.6}]
    }
    set xe [expr {$x - 0.6}]
    # the tap may start left of the row (::tapfrom), under a wider row above that straps down to it
    set x0 [expr {$::tapfrom ne {} ? min($x0, $::tapfrom) : $x0}]
    set top [expr {$yb + $w + 0.85 + 0.65 * ([llength $gn] - 1) + 0.15}]
    # the tap: p+ in the substrate, or n+ (1 um) in the n-well
    if {$type eq "sg13_lv_pmos"} {
        set yt [expr {$top + 1.2}]
        rect nsd $x0 [expr {$yt - 0.5}] $xe [expr {$yt + 0.5}]
        rect nsc [expr {$x0 + 0.2}] [expr {$yt - 0.15}] [expr {$xe - 0.2}] [expr {$yt + 0.15}]
        set ::Y [expr {$yt + 0.5}]
        lappend ::wells [list [expr {$yb - 0.7}] [expr {$yt + 0.9}] $xe $x0]
    } else {
        set yt [expr {$top + 0.9}]
        rect psd $x0 [expr {$yt - 0.22}] $xe [expr {$yt + 0.22}]
        rect psc [expr {$x0 + 0.2}] [expr {$yt - 0.15}] [expr {$xe - 0.2}] [expr {$yt + 0.15}]
        set ::Y [expr {$yt + 0.22}]
    }
    rect m1 [expr {$x0 + 0.15}] [expr {$yt - 0.2}] [expr {$xe - 0.15}] [expr {$yt + 0.2}]
    lappend ::rows [list $xe [array get ty] [array get tws] [array get gy] $tapnet $yt [array get tx] [array get gx] [array get seg] $pitch]
    return $yb
}
# an n-well over the PMOS rows drawn since the last call (rows in ::wells)
proc well {} {
    set lo [lindex $::wells 0 0]; set hi [lindex $::wells end 1]; set xe 0; set x0 1e9
    foreach r $::wells { set xe [expr {max($xe, [lindex $r 2])}]; set x0 [expr {min($x0, [lindex $r 3])}] }
    rect nwell [expr {$x0 - 0.9}] $lo [expr {$xe + 0.9}] $hi
    set ::wells {}
    set ::Y [expr {$hi + 0.6}]
}
# the channel: every row's tracks and tap into their trunks, trunks, and ports
proc channel {} {
    set xe 0
    foreach r $::rows { set xe [expr {max($xe, [lindex $r 0])}] }
    set ::XC [expr {$xe + 2.0}]
    foreach r $::rows {
        lassign $r xr tys tws gys tapnet yt txs gxs segs pitch
        array set tw $tws; array set tx $txs; array set gx $gxs; array unset seg; array set seg $segs
        # each track from the first contact of its net in the row to its trunk
        foreach {net y} $tys {
            set h [expr {$tw($net) / 2}]
            if {[lsearch -exact $::thin $net] < 0 || $pitch < 0.7} {
                rect m3 [expr {$tx($net) - 0.2}] [expr {$y - $h}] [expr {[trunk $net] + 0.2}] [expr {$y + $h}]
            } else {
                # a folding node: Metal3 over its own pieces, Metal4 (further from the other nets'
                # strips and the substrate) over the pieces between them and on to the channel
                set pcs [concat [lsort -real -index 0 $seg($net)] [list [list [expr {$::XC - 0.8}] [trunk $net]]]]
                set prev {}
                foreach sg $pcs {
                    lassign $sg a b
                    rect m3 [expr {$a - 0.2}] [expr {$y - $h}] [expr {$b + 0.2}] [expr {$y + $h}]
                    if {$prev ne {}} {
                        if {$a - $prev > 4.0} {
                            stack [expr {$prev + 0.1}] $y 3 4; stack [expr {$a - 0.1}] $y 3 4
                            rect m4 [expr {$prev + 0.1}] [expr {$y - 0.1}] [expr {$a - 0.1}] [expr {$y + 0.1}]
                        } else {
                            rect m3 [expr {$prev - 0.2}] [expr {$y - $h}] [expr {$a + 0.2}] [expr {$y + $h}]
                        }
                    }
                    set prev $b
                }
            }
            via via3 [trunk $net] $y; reach $net $y
        }
        foreach {net y} $gys {
            rect m3 [expr {$gx($net) - 0.3}] [expr {$y - 0.15}] [expr {[trunk $net] + 0.2}] [expr {$y + 0.15}]
            via via3 [trunk $net] $y; reach $net $y
        }
        rect m1 [expr {$xr - 0.3}] [expr {$yt - 0.2}] [trunk $tapnet] [expr {$yt + 0.2}]
        stack [trunk $tapnet] $yt 1 4; reach $tapnet $yt
    }
}
# a cap_cmim of side c centred at (x, y) right of the channel: top plate and bottom plate to their trunks
proc cap {c x y topnet botnet} {
    place [gen cap_cmim w $c l $c doports 0] $x $y
    set h5 [expr {$c / 2.0 + 0.6}]      ;# half the Metal5 bottom plate
    set ht [expr {$c / 2.0 - 0.2}]      ;# half the TopMetal1 top plate
    set xv [expr {$x - $h5 - 1.35}]
    rect m6 [expr {$xv - 0.85}] [expr {$y - 1.0}] [expr {$x - $ht + 1.0}] [expr {$y + 1.0}]
    stack $xv $y 5 6
    rect m5 [trunk $topnet] [expr {$y - 0.3}] $xv [expr {$y + 0.3}]
    stack [trunk $topnet] $y 4 5; reach $topnet $y
    set yb [expr {$y - $h5 + 1.0}]
    rect m5 [trunk $botnet] [expr {$yb - 0.4}] [expr {$x - $h5 + 0.5}] [expr {$yb + 0.4}]
    stack [trunk $botnet] $yb 4 5; reach $botnet $yb
}
proc finish {ports out} {
    foreach net $::nets {
        if {![info exists ::span($net)]} continue
        set ys [lsort -real $::span($net)]
        set x [trunk $net]
        rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.3}]
        if {[lsearch -exact $ports $net] >= 0} { pin $net m4 $x [expr {[lindex $ys 0] - 0.2}] }
    }
    paint_vias
    select top cell
    puts "$::drawn_cell: [box values]"
    file mkdir [file dirname $out]
    gds write $out
}

# ---------------------------------------------------------------------------------------------
# ota1_amp
# ---------------------------------------------------------------------------------------------
set ::rows {}; set ::wells {}
begin ota1_amp {VDD VSS inp inn outp outn cmc vbn vbp vbcn vbcp f1 tail f2 s1 s2 g1 g2 ref bt1 bt2 d1 d2}
set N sg13_lv_nmos; set P sg13_lv_pmos
set ::XR 195.0       ;# right edge of every row: the widest (the first sink row) is 194.8 um
set ::thin {f1 f2}   ;# the folding nodes' tracks at Metal3's minimum width: their wiring sets the second pole
# replica follower and sink
row $N $W [list [list $NF_RF $L_RF VDD vbcn ref] [list $NF_RS $L_RS ref vbn VSS]] VSS 0.0
# booster mirrors, A B B A
foreach side {1 2} d {d1 d2} g {g1 g2} {
    set h [expr {$NF_MIR / 2}]
    set a [list $h $L_MIR $d $d VSS]; set b [list $h $L_MIR $g $d VSS]
    # the second row's tap runs the width of the first sink row, whose sources are strapped down to it
    set ::tapfrom [expr {$side == 2 ? $::X0 : ""}]
    row $N $W [list $a $b $b $a] VSS
}
set ::tapfrom {}
# folding sinks: 195 fingers each over four rows of A B B A / B A A B (one row of 25 + 26, then three of
# 24 + 24). The wide row goes first, so that each of the other three sits over a tap at least as long as
# itself: every row's sources are strapped down in Metal1 to the tap below and the row carries only the
# f1 and f2 tracks (no VSS track alongside the folding nodes)
set s0 [expr {($NF_SINK - 3) / 8}]
foreach r {0 1 2 3} {
    set n1 $s0; set n2 $s0
    if {$r == 0} { set n1 [expr {$s0 + 1}]; set n2 [expr {$NF_SINK - 7 * $s0 - 1}] }
    # (no Via1 and Metal2 on the sources, which the straps take in Metal1: none beside f1's and f2's strips)
    set a1 [list $n1 $L_SINK f1 vbn VSS {viasrc 0}]; set a2 [list $n2 $L_SINK f1 vbn VSS {viasrc 0}]
    set b1 [list $n1 $L_SINK f2 vbn VSS {viasrc 0}]; set b2 [list $n2 $L_SINK f2 vbn VSS {viasrc 0}]
    set ::strap VSS
    if {$r % 2 == 0} { row $N $W [list $a1 $b2 $b1 $a2] VSS } else { row $N $W [list $b1 $a2 $a1 $b2] VSS }
}
set ::strap {}
# NMOS cascodes, B A A B: outp's track here spans the row, outn's does in the PMOS cascode row (A B B A),
# so that the two outputs carry the same length of track
set h [expr {$NF_CASN / 2}]
set a [list $h $L_CASN outn g1 f1]; set b [list $h $L_CASN outp g2 f2]
row $N $W [list $b $a $a $b] VSS 0.9 {f1 outn outp f2}
# input pair in its own n-well, tied to the tail (3 um from the other wells)
set ::Y [expr {$::Y + 2.0}]
set h [expr {$NF_PAIR / $NU_PAIR}]
# the generator's Metal2 strips cut short (via coverage) where no track lands: the sources' 2 um at the
# middle under the tail track, the drains' 2 um at the end under their own track (f1 at the bottom, f2 at
# the top), so that drain and source strips face each other only in Metal1. The f1 and f2 tracks sit
# 0.6 um from the ends (at 0.28 the Via2 lacked its Metal2 endcap on the cut strip: V2.c1)
# Each unit is a piece of its own, interdigitated A B B A A B B A A B B A (both sides centred on the row's middle),
# so that the extraction keeps the units that the schematic has (tools/merge_fingers.py --schematic)
set a [list $h $L_PAIR f1 inp tail {viasrc 20 viadrn +20}]; set b [list $h $L_PAIR f2 inn tail {viasrc 20 viadrn -20}]
set pieces {}
for {set k 0} {$k < $NU_PAIR / 2} {incr k} { lappend pieces $a $b $b $a }
row $P $W_PAIR $pieces tail 0.9 {} 0.6
well
set ::Y [expr {$::Y + 2.4}]
# booster inputs, A B B A a side
foreach bt {bt1 bt2} g {g1 g2} d {d1 d2} f {f1 f2} {
    set h [expr {$NF_BIN / 2}]
    set a [list $h $L_BIN $g $f $bt]; set b [list $h $L_BIN $d ref $bt]
    row $P $W [list $a $b $b $a] VDD
}
# booster tails, A B B A
set h [expr {$NF_BT / 2}]
set a [list $h $L_BT bt1 vbp VDD]; set b [list $h $L_BT bt2 vbp VDD]
row $P $W [list $a $b $b $a] VDD
# PMOS source halves: XM7 XM8 XM9 XM10 as A B C D D C B A
set h [expr {$NF_SRC / 2}]
set a [list $h $L_SRC s1 vbp VDD]; set b [list $h $L_SRC s2 vbp VDD]
set c [list $h $L_SRC s1 cmc VDD]; set d [list $h $L_SRC s2 cmc VDD]
row $P $W [list $a $b $c $d $d $c $b $a] VDD
# tail
row $P $W [list [list $NF_TAIL $L_TAIL tail vbp VDD]] VDD
# PMOS cascodes, A B B A
set h [expr {$NF_CASP / 2}]
set a [list $h $L_CASP outn vbcp s1]; set b [list $h $L_CASP outp vbcp s2]
row $P $W_CASP [list $a $b $b $a] VDD 0.9 {outn s1 s2 outp}
well
channel
# Cc on g1 and g2, right of the channel
# (placed by their sizes: each Metal5 bottom plate is the side plus 1.2 um, 2.7 um apart, the lowest from 4.35 um)
set xcap [expr {$::XC + 0.9 * [llength $::nets] + 12.0}]
set ycc1 [expr {4.35 + $C_CC / 2.0 + 0.6}]
set ycc2 [expr {$ycc1 + $C_CC + 1.2 + 2.7}]
cap $C_CC $xcap $ycc1 g1 VSS
cap $C_CC $xcap $ycc2 g2 VSS
# the outputs' differential capacitor above them, its plates on the two output trunks
cap $C_CD $xcap [expr {$ycc2 + ($C_CC + $C_CD) / 2.0 + 1.2 + 2.7}] outp outn
finish {VDD VSS inp inn outp outn cmc vbn vbp vbcn vbcp} build/layout/ota1_amp.gds

# ---------------------------------------------------------------------------------------------
# ota1_cmfb: eight transmission gates, two switches a row, and the four capacitors
# ---------------------------------------------------------------------------------------------
set ::rows {}; set ::wells {}
begin ota1_cmfb {VDD VSS outp outn cmc vcm vbp ph1 ph1b ph2 ph2b ap bp an bn}
# NMOS halves: S1N S3N, S2N S4N, S5N S7N, S6N S8N
set gap 0.0
foreach {a x y} {ap outp vcm bp cmc vbp an outn vcm bn cmc vbp} {
    row $N $W_TG [list [list 1 $L_SW $x ph1 $a] [list 1 $L_SW $y ph2 $a]] VSS $gap
    set gap 0.9
}
set ::Y [expr {$::Y + 1.5}]
foreach {a x y} {ap outp vcm bp cmc vbp an outn vcm bn cmc vbp} {
    row $P $W_TG [list [list 1 $L_SW $x ph1b $a] [list 1 $L_SW $y ph2b $a]] VDD
}
well
channel
set xcap [expr {$::XC + 0.9 * [llength $::nets] + 8.0}]
cap $C_CMFB $xcap 5.0  outp cmc
cap $C_CMFB $xcap 17.0 ap bp
cap $C_CMFB $xcap 29.0 an bn
cap $C_CMFB $xcap 41.0 outn cmc
finish {VDD VSS outp outn cmc vcm vbp ph1 ph1b ph2 ph2b} build/layout/ota1_cmfb.gds

# ---------------------------------------------------------------------------------------------
# ota1_rst: the reset transmission gates
# ---------------------------------------------------------------------------------------------
set ::rows {}; set ::wells {}
begin ota1_rst {VDD VSS outp outn cmc vcm vbp rst rstb}
row $N $W_RO [list [list 1 $L_SW outp rst vcm] [list 1 $L_SW outn rst vcm]] VSS 0.0
row $N $W_RC [list [list 1 $L_SW cmc rst vbp]] VSS
set ::Y [expr {$::Y + 1.5}]
row $P $W_RC [list [list 1 $L_SW cmc rstb vbp]] VDD
row $P $W_RO [list [list 1 $L_SW outp rstb vcm] [list 1 $L_SW outn rstb vcm]] VDD
well
channel
finish {VDD VSS outp outn cmc vcm vbp rst rstb} build/layout/ota1_rst.gds
quit -noprompt
