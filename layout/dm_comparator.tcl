# Magic layout of dm_comparator (sizes from layout/params.tcl)

set ROOT $::env(ROOT)
set CELL dm_comparator
source $ROOT/layout/params.tcl
source $ROOT/layout/lib.tcl
foreach {key value} [array get dm_comparator] { set S([regsub {^dm_} $key {}]) $value }

drc off
snap internal
load $CELL -silent
set lay::top $CELL

proc nfet {w l {extra {}}} {
    set d [lay::device sky130_fd_pr__nfet_01v8 [dict merge [dict create w $w l $l guard 0] $extra]]
    return [dict set d W $w]
}
proc pfet {w l {extra {}}} {
    set d [lay::device sky130_fd_pr__pfet_01v8 [dict merge [dict create w $w l $l guard 0] $extra]]
    return [dict set d W $w]
}
namespace import lay::*
proc X {d t} { return [lay::tx $d $t] }
proc Y {d t} { return [lay::ty $d $t] }
proc mid {a b} { return [expr {($a + $b) / 2.0}] }
proc rel {d t i} { return [lindex [dict get $d $t] $i] }
proc half {d} { return [expr {[dict get $d w] / 2.0}] }
# height of a device's diffusion bottom above its box bottom
proc dlo {d} { return [expr {[rel $d dl 1] - [dict get $d W] / 2.0}] }

# Place a measured device with its box centred on x and its source/drain contacts on y.
proc put {d x y {flip 0}} {
    set r [lay::place $d [expr {$x - [half $d]}] [expr {$y - [rel $d dl 1]}] $flip]
    return [dict set r W [dict get $d W]]
}
# The same, by the bottom edge of the diffusion.
proc putb {d x yb {flip 0}} {
    return [put $d $x [expr {$yb + [dict get $d W] / 2.0}] $flip]
}
# The same, by the left edge of the box.
proc putl {d xl yb {flip 0}} {
    return [putb $d [expr {$xl + [half $d]}] $yb $flip]
}
# diffusion bottom that puts a device's bottom gate contact on y
proc ygb {d y} { return [expr {$y - [rel $d gb 1] + [dlo $d]}] }
proc dtop {d} { return [expr {[Y $d d] + [dict get $d W] / 2.0}] }
proc dbot {d} { return [expr {[Y $d d] - [dict get $d W] / 2.0}] }
# the middle of the span that two placed devices' diffusions share in y
proc ov {a b} { return [mid [max [dbot $a] [dbot $b]] [min [dtop $a] [dtop $b]]] }

# A gate line hopping over a tap ring's li on met1.
proc hop {x y1 y2} {
    mcon $x $y1; mcon $x $y2
    vw m1 $x $y1 $y2 0.23
}

# Drain drop on met2 from a device contact at y1 to y2, with a via1 at each end; the
# via's met1 at y2 runs east-west (a track) unless end is v. A short drop is drawn as
# wide as its vias, so that no notch is left between them.
proc drop {x y1 y2 {end h}} {
    via1 $x $y1; via1 $x $y2 $end v
    vw m2 $x $y1 $y2 [expr {abs($y2 - $y1) < 0.7 ? 0.26 : 0.14}]
}

# --- devices, measured -------------------------------------------------------------
set TOPG {topc 1 botc 0 viagate 0}   ;# gate contact on top, li only
set BOTG {topc 0 botc 1 viagate 0}   ;# gate contact at the bottom, li only
set BOTHG {topc 1 botc 1 viagate 0}  ;# both ends, li only

# Logic row 1: nfets at the bottom, pfets above them in the VDDD well, one gate a column.
# Each entry: pfet, its flip, nfet, its flip (flip 1 puts the drain on the right).
set row1 {
    {XA1P 1 XA1N 1}
    {XA2P 1 XA2N 1}
    {XA3P 1 XA3N 1}
    {XE1 1 XE3 1}
    {XE2 1 XE4 0}
    {XE5 1 XE6 1}
}
# Logic row 2 is mirrored: pfets at the top of the well, nfets above them. The two
# transmission gates are split across columns so that each column has one gate net:
# EN (XT2P, XT1N) and ENB (XT1P, XT2N). The delay chain sits at the right end, below
# its starved pull-down XK3.
set row2 {
    {XDP 1 XDN 1}
    {XT2P 0 XT1N 0}
    {XT1P 1 XT2N 1}
    {XQ1P 1 XQ1N 1}
    {XQ2P 1 XQ2N 1}
    {XK2P 1 XK2N 1}
    {XK1P 0 XK1N 0}
}
foreach c $row1 {
    lassign $c pn pf nn nf
    set dv($pn) [pfet $S(lgp_w) $S(lg_l) $BOTG]
    set dv($nn) [nfet $S(lgn_w) $S(lg_l) $TOPG]
}
foreach c $row2 {
    lassign $c pn pf nn nf
    set dv($pn) [pfet $S(lgp_w) $S(lg_l) $TOPG]
    set dv($nn) [nfet $S(lgn_w) $S(lg_l) $BOTG]
}
# these three also take a gate line from the top (O2, EN, ENB)
foreach nn {XDN XT1N XT2N} { set dv($nn) [nfet $S(lgn_w) $S(lg_l) $BOTHG] }

# analog: sinks, the VDDA well's three rows, the switch row
set dv(XN2) [nfet $S(n2_w) $S(n_l) $TOPG]
set dv(XNB) [nfet $S(nb_w) $S(nb_l) $TOPG]
set dv(XK3) [nfet $S(nk_w) $S(n_l) $TOPG]
set dv(XPB) [pfet $S(pb_w) $S(pb_l) $TOPG]
set dv(XSAZ2P) [pfet $S(sazp_w) $S(saz_l) $BOTG]
set dv(XP2) [pfet $S(p2_w) $S(p2_l) $TOPG]
set dv(XPCL) [pfet $S(pcl_w) $S(pcl_l) $BOTG]
set dv(XPC) [pfet $S(pc_w) $S(pc_l) $BOTG]
set dv(XP1) [pfet $S(p1_w) $S(p1_l) $TOPG]
set dv(XSTP) [pfet $S(stp_w) $S(sw_l) $BOTG]
set dv(XPLC) [pfet $S(plc_w) $S(plc_l) $BOTG]
set dv(XN1) [nfet $S(n1_w) $S(n_l) $BOTG]
set dv(XSAZ) [nfet $S(saz_w) $S(saz_l) $TOPG]
set dv(XSTN) [nfet $S(stn_w) $S(sw_l) $TOPG]
set dv(XSR) [nfet $S(sr_w) $S(sw_l) $BOTG]
set dv(XSAZ2) [nfet $S(saz_w) $S(saz_l) $BOTG]
set dv(XCIN) [lay::device sky130_fd_pr__cap_mim_m3_1 [dict create w $S(cin_w) l $S(cin_l)]]
set dv(XCC) [lay::device sky130_fd_pr__cap_mim_m3_1 [dict create w $S(cc_w) l $S(cc_w)]]

# --- x plan --------------------------------------------------------------------------
set W 12.0
set rt 0.29                          ;# tap ring width
set xr0 0.13; set xr1 [expr {$W - 0.13}]          ;# p-ring, outer edges
set xri0 [expr {$xr0 + $rt}]; set xri1 [expr {$xr1 - $rt}]
set p0 $dv(XA1P); set n0 $dv(XA1N)
set pitch [expr {[max [dict get $p0 w] [dict get $n0 w]] + 0.16}]
set pdh [expr {[half $p0] - 0.18}]   ;# half width of a logic pfet's diffusion
set xw0 0.8                          ;# VDDD n-ring, outer left
set cx(1) [expr {$xw0 + $rt + 0.27 + $pdh}]
for {set i 2} {$i <= 7} {incr i} { set cx($i) [expr {$cx(1) + ($i - 1) * $pitch}] }
set xw1 [expr {$cx(7) + $pdh + 0.27 + $rt}]
# met3 up the right side to the input switches: AZD outside, AZDB inside
set xAZDr [expr {$W - 0.25}]
set xAZDBr [expr {$xAZDr - 0.7}]
# met3 over the well: ENB and EN up to row 2, CKD down to row 1
set xENB [expr {$cx(4) + 0.275}]
set xEN [expr {$xENB + 0.65}]
set xCKD [expr {$cx(6) + 0.875}]

# --- logic: y plan -------------------------------------------------------------------
set yr0 0.13
set yRb [expr {$yr0 + $rt / 2.0}]
set yN1b [expr {$yr0 + $rt + 0.32}]               ;# row 1 nfets, diffusion bottom
set yN1top [expr {$yN1b - [dlo $n0] + [dict get $n0 h]}]
set yt1 [expr {$yN1top + 0.4}]
set yt2 [expr {$yt1 + 0.55}]
set yt3 [expr {$yt2 + 0.55}]
# VDDD ring: the gate hops (mcons 0.36 from its centre line) clear the tracks by 0.14
set yW0 [expr {$yt3 + 0.13 + 0.14 + 0.145 + 0.36}]
# row 1 pfets: each hop lands on the pfet's bottom gate contact
set yP1b [expr {$yW0 + 0.43 - [rel $p0 gb 1] + [dlo $p0]}]
set yVDDD [expr {$yP1b + $S(lgp_w) + 0.14 + 0.15}]
set p2 $dv(XDP)
set yP2b [expr {$yVDDD + 0.15 + 0.14}]
set yW1 [expr {$yP2b - [dlo $p2] + [rel $p2 gt 1] + 0.43}]
set ys1 [expr {$yW1 + 0.36 + 0.145 + 0.14 + 0.13}]
set ys2 [expr {$ys1 + 0.55}]
set ys3 [expr {$ys2 + 0.55}]
set yN2b [expr {$ys3 + 0.13 + 0.14}]              ;# row 2 nfets, diffusion bottom
set yN2top [expr {$yN2b - [dlo $dv(XDN)] + [dict get $dv(XDN) h]}]
set yS [expr {$yN2top + 0.29 + $rt / 2.0}]        ;# VSS strip between logic and analog

# =================================================================================
# logic
# =================================================================================
set i 0
foreach c $row1 {
    incr i
    lassign $c pn pf nn nf
    set D($pn) [putb $dv($pn) $cx($i) $yP1b $pf]
    set D($nn) [putb $dv($nn) $cx($i) $yN1b $nf]
    vw li $cx($i) [Y $D($nn) gt] [expr {$yW0 - 0.36}] 0.17
    hop $cx($i) [expr {$yW0 - 0.36}] [Y $D($pn) gb]
}
set i 0
foreach c $row2 {
    incr i
    lassign $c pn pf nn nf
    set D($pn) [putb $dv($pn) $cx($i) $yP2b $pf]
    set D($nn) [putb $dv($nn) $cx($i) $yN2b $nf]
    hop $cx($i) [Y $D($pn) gt] [expr {$yW1 + 0.36}]
    vw li $cx($i) [expr {$yW1 + 0.36}] [Y $D($nn) gb] 0.17
}
set yN1c [Y $D(XA1N) d]; set yP1c [Y $D(XA1P) d]
set yP2c [Y $D(XDP) d]; set yN2c [Y $D(XDN) d]
set yN2gt [Y $D(XDN) gt]

# supplies
foreach dev {XA1N XA2N XA3N XE3 XE4 XE6} { vw m1 [X $D($dev) s] $yN1c $yRb 0.23 }
foreach dev {XA1P XA2P XA3P XE1 XE5} { vw m1 [X $D($dev) s] $yP1c $yVDDD 0.23 }
foreach dev {XDP XQ1P XQ2P XK2P XK1P} { vw m1 [X $D($dev) s] $yP2c $yVDDD 0.23 }
foreach dev {XQ1N XQ2N XK1N} { vw m1 [X $D($dev) s] $yN2c $yS 0.23 }
# XDN's source steps aside first: its top gate contact is in the straight path
set xDs [expr {[X $D(XDN) s] - 0.4}]
hw m1 $yN2c $xDs [X $D(XDN) s] 0.23
vw m1 $xDs $yN2c $yS 0.23

# row 1 tracks (met1): t1 AZ, AZD, ENB; t2 AZB, SS_EN; t3 CKD
set tw 0.26
set xENBn [mid [X $D(XE3) d] [X $D(XE4) d]]
hw m1 $yt1 0 [expr {$cx(1) + 0.18}] $tw
hw m1 $yt1 [X $D(XA2N) d] $cx(3) $tw 0.18
hw m1 $yt1 $xENBn $cx(6) $tw 0.18
hw m1 $yt2 [X $D(XA1N) d] $cx(2) $tw 0.18
hw m1 $yt2 $cx(5) $W $tw
hw m1 $yt3 $cx(4) $xCKD $tw 0.18
foreach {i y} [list 1 $yt1 2 $yt2 3 $yt1 4 $yt3 5 $yt2 6 $yt1] { mcon $cx($i) $y h }
# inverter outputs: AZB, AZD, AZDB, EN
drop [X $D(XA1P) d] $yP1c $yN1c v; via1 [X $D(XA1P) d] $yt2 h v
drop [X $D(XA2P) d] $yP1c $yN1c v; via1 [X $D(XA2P) d] $yt1 h v
drop [X $D(XA3P) d] $yP1c $yN1c v
drop [X $D(XE5) d] $yP1c $yN1c v
# NOR: E1 joint, ENB pair, ENB's pfet drain down to t1
hw m1 $yP1c [X $D(XE1) d] [X $D(XE2) s] 0.23
hw m1 $yN1c [X $D(XE3) d] [X $D(XE4) d] 0.23
drop $xENBn $yN1c $yt1
drop [X $D(XE2) d] $yP1c $yt1

# Row 1 outputs onto met3. AZD and AZDB run both ways from their drops: west to the
# stage 2 switches, east to the input switches. The lower run has the outer risers on
# both sides, so that no run crosses a riser. AZ rises on the left from the port.
set yAZh [expr {$yN1c + 0.02}]
set yAZDh [mid $yN1c $yt1]
set yAZDBh [expr {$yt1 + 0.46}]
set yAZBh [expr {$yt2 + 0.56}]
set yENBh [expr {$yAZBh + 0.65}]
set yENh [expr {$yENBh + 0.65}]
set xAZp 0.3
set xAZDl 0.95
set xAZDBl 2.2
via2 $xAZp $yt1
foreach {x y xw xe} [list [X $D(XA3P) d] $yAZDBh $xAZDBl $xAZDBr [X $D(XA2P) d] $yAZDh $xAZDl $xAZDr] {
    via2 $x $y h
    hw m3 $y $xw $xe 0.3 0.15
}
# ENB and EN run west to their risers over the well
foreach {x y xe} [list [X $D(XE2) d] $yENBh $xENB [X $D(XE5) d] $yENh $xEN] {
    via2 $x $y h
    hw m3 $y $xe $x 0.3 0.15
}

# row 2 tracks (met1): s1 D, QB, CK1; s2 X, CLK_CI; s3 COMP
set xX [mid [X $D(XT2P) s] [X $D(XT1P) s]]
hw m1 $ys1 [X $D(XDP) d] [X $D(XT1P) d] $tw 0.18
hw m1 $ys1 [X $D(XQ1P) d] $cx(5) $tw 0.18
hw m1 $ys1 $cx(6) [X $D(XK1P) d] $tw 0.18
hw m1 $ys2 $xX $cx(4) $tw 0.18
hw m1 $ys2 [expr {$cx(7) - 0.18}] $W $tw
hw m1 $ys3 [X $D(XT2P) d] $W $tw
foreach {i y} [list 4 $ys2 5 $ys1 6 $ys1 7 $ys2] { mcon $cx($i) $y h }
# D
drop [X $D(XDP) d] $yP2c $yN2c v; via1 [X $D(XDP) d] $ys1 h v
hw m1 $yN2c [X $D(XDN) d] [X $D(XT1N) d] 0.23
drop [X $D(XT1P) d] $yP2c $ys1
# X: the transmission gates' inner pairs
hw m1 $yP2c [X $D(XT2P) s] [X $D(XT1P) s] 0.23
hw m1 $yN2c [X $D(XT1N) s] [X $D(XT2N) s] 0.23
drop $xX $yP2c $yN2c v; via1 $xX $ys2 h v
# COMP
drop [X $D(XT2P) d] $yP2c $ys3
drop [X $D(XT2N) d] $yN2c $ys3
drop [X $D(XQ2P) d] $yP2c $yN2c v; via1 [X $D(XQ2P) d] $ys3 h v
vw m2 [X $D(XQ2P) d] $ys3 $yN2c 0.26
# QB, CK1
drop [X $D(XQ1P) d] $yP2c $yN2c v; via1 [X $D(XQ1P) d] $ys1 h v
drop [X $D(XK1P) d] $yP2c $yN2c v; via1 [X $D(XK1P) d] $ys1 h v
# CKD: K2's drain, east on met3 and down to t3 in row 1
set xCKDd [X $D(XK2P) d]
drop $xCKDd $yP2c $yN2c v
via2 $xCKDd $ys2 h
hw m3 $ys2 $xCKDd $xCKD 0.3 0.15
set yCKDv $yENBh
vw m3 $xCKD $yCKDv $ys2 0.3
via2 $xCKD $yCKDv
vw m2 $xCKD $yt3 $yCKDv 0.26
via1 $xCKD $yt3 h v

# EN and ENB: up over the well on met3, in to the top gate contacts on met2
set yENg [expr {$yS - 0.05}]
via2 $xENB $yN2gt h
vw m3 $xENB $yENBh $yN2gt 0.3
hw m2 $yN2gt $cx(3) $xENB 0.14 0.07
via1 $cx(3) $yN2gt h h; mcon $cx(3) $yN2gt h
via2 $xEN $yENg h
vw m3 $xEN $yENh $yENg 0.3
hw m2 $yENg $cx(2) $xEN 0.14 0.07
vw m2 $cx(2) $yN2gt $yENg 0.14
via1 $cx(2) $yN2gt h h; mcon $cx(2) $yN2gt h

# VDDD well, ring and rail
set yw0 [expr {$yW0 - $rt / 2.0}]; set yw1 [expr {$yW1 + $rt / 2.0}]
ring n $xw0 $yw0 $xw1 $yw1 $rt 0
rect nwell [expr {$xw0 - 0.18}] [expr {$yw0 - 0.18}] [expr {$xw1 + 0.18}] [expr {$yw1 + 0.18}]
hw m1 $yVDDD 0 [expr {$xw1 - $rt / 2.0}] 0.3
mcon [expr {$xw0 + $rt / 2.0}] $yVDDD
mcon [expr {$xw1 - $rt / 2.0}] $yVDDD

# VSS strip, joined to the p-ring's sides
tap p $xr0 [expr {$yS - $rt / 2.0}] $xr1 [expr {$yS + $rt / 2.0}]
hw m1 $yS $xr0 $xr1 $rt
for {set x [expr {$xr0 + 0.75}]} {$x < $xr1 - 0.7} {set x [expr {$x + 0.5}]} { sq mcon $x $yS 0.17 }

# =================================================================================
# analog
# =================================================================================
set xa0 0.75; set xa1 [expr {$W - 0.75}]          ;# VDDA n-ring, outer edges
set xw2 [expr {$xa0 + $rt + 0.27 - 0.18}]         ;# first pfet box in the well

# --- sinks -----------------------------------------------------------------------
# XNB and XK3 (both 0.42 um wide) share their source diffusion
set yAN [expr {$yS + $rt / 2.0 + 0.32}]
set n2 $dv(XN2); set nb $dv(XNB); set k3 $dv(XK3)
set D(XN2) [putl $n2 0.7 $yAN]
set D(XNB) [putl $nb [expr {[dict get $D(XN2) x2] + 0.27}] $yAN]
set xVSSa [X $D(XNB) s]
set D(XK3) [putl $k3 [expr {$xVSSa - ([dict get $k3 w] - [rel $k3 sr 0])}] $yAN 1]
set yVBN [expr {[max [Y $D(XN2) gt] [Y $D(XNB) gt] [Y $D(XK3) gt]] + 0.3}]
foreach dev {XN2 XNB XK3} {
    mcon [X $D($dev) gt] [Y $D($dev) gt] v
    vw m1 [X $D($dev) gt] [Y $D($dev) gt] $yVBN 0.23
}
hw m1 $yVBN 0 [X $D(XK3) gt] 0.23
foreach dev {XN2 XNB} { vw m1 [X $D($dev) s] [Y $D($dev) s] $yS 0.23 }

# KS: XK3's drain down across the strip to XK2N's source
set xKS [X $D(XK3) d]; set xK2s [X $D(XK2N) s]
via1 $xKS [Y $D(XK3) d]
vw m2 $xKS [Y $D(XK3) d] $yS 0.14
hw m2 $yS $xK2s $xKS 0.14 0.07
vw m2 $xK2s $yS $yN2c 0.14
via1 $xK2s $yN2c

# VDDA ring, bottom side: 0.34 from the sinks' diffusion, 0.19 from the VBN line
set yA0 [max [expr {[max [dtop $D(XN2)] [dtop $D(XNB)] [dtop $D(XK3)]] + 0.34 + 0.18 + $rt / 2.0}] \
             [expr {$yVBN + 0.115 + 0.2 + $rt / 2.0}]]
set yA0t [expr {$yA0 + $rt / 2.0}]

# --- pfet row: XSAZ2P, XP2 at the left; XPCL, XPC, XP1, XSTP from the right ---------
set sr $dv(XSR); set stn $dv(XSTN); set stp $dv(XSTP)
set xSR [expr {$xri1 - 0.5 - [half $sr]}]
set xSW [expr {$xSR - [half $sr] - 0.27 - [half $stn]}]
set xSAZ2P [expr {$xw2 + [half $dv(XSAZ2P)]}]
set xP2 [expr {$xw2 + [dict get $dv(XSAZ2P) w] + 0.1 + [half $dv(XP2)]}]
set xP1 [expr {$xSW - [half $stp] + 0.08 - [half $dv(XP1)]}]
set xPC [expr {$xP1 - [half $dv(XP1)] - 0.1 - [half $dv(XPC)]}]
set xPCL [expr {$xPC - [half $dv(XPC)] - 0.1 - [half $dv(XPCL)]}]

# XPB under the row. Its top gate contact is the VPC line, which takes the bottom gates
# of XPCL and XPC; it stays clear of XSTP on the right. It is mirrored so that its source
# (VDDA) is the end that meets XP2's.
set pb $dv(XPB)
set gtb [expr {([lindex [dict get $pb gt_box] 2] - [lindex [dict get $pb gt_box] 0]) / 2.0}]
set xg0 [expr {$xPCL - 0.25}]
set xPB [min [expr {$xg0 + $gtb}] [expr {$xSW - [half $stp] - 0.1 - [half $pb]}]]
set D(XPB) [putb $pb $xPB [expr {$yA0t + 0.27}] 1]
set yVPC [Y $D(XPB) gt]
set yPb [expr {$yVPC - [rel $dv(XPC) gb 1] + [dlo $dv(XPC)]}]
set yPt [expr {$yVPC + 0.085 + 0.08 + 0.21 + 0.13}]
set D(XSAZ2P) [putb $dv(XSAZ2P) $xSAZ2P $yPt]
set D(XP2) [putb $dv(XP2) $xP2 $yPt 1]
set D(XPCL) [putb $dv(XPCL) $xPCL $yPb]
set D(XPC) [putb $dv(XPC) $xPC $yPb]
set D(XP1) [putb $dv(XP1) $xP1 $yPt]
set ySTPb [expr {$yA0t + 0.19 + 0.085 - [rel $stp gb 1] + [dlo $stp]}]
set D(XSTP) [putb $stp $xSW $ySTPb 1]
set yPgt [Y $D(XP1) gt]

# XPLC above the row, right-aligned 0.45 um short of XP1's gate line
set plc $dv(XPLC)
set ybar [max [expr {$yPgt + 0.085 + 0.3}] [expr {[max [dtop $D(XPCL)] [dtop $D(XPC)]] + 0.6}]]
set xPLCr [expr {[X $D(XP1) gt] - 0.45}]
set xPLC [max [expr {$xPLCr - [half $plc]}] [expr {$xw2 + [half $plc]}]]
set D(XPLC) [putb $plc $xPLC [ygb $plc $ybar]]

# VDDA ring, top side
set yA1t 0
foreach dev {XP2 XP1} { set yA1t [max $yA1t [expr {[Y $D($dev) gt] + 0.085 + 0.19}]] }
foreach dev {XPLC XSTP XP1 XP2 XPC XPCL} { set yA1t [max $yA1t [expr {[dtop $D($dev)] + 0.27}]] }
set yA1 [expr {$yA1t + $rt / 2.0}]
set ya0 [expr {$yA0 - $rt / 2.0}]; set ya1 [expr {$yA1 + $rt / 2.0}]
ring n $xa0 $ya0 $xa1 $ya1 $rt 0
rect nwell [expr {$xa0 - 0.18}] [expr {$ya0 - 0.18}] [expr {$xa1 + 0.18}] [expr {$ya1 + 0.18}]

# --- switch row --------------------------------------------------------------------
set n1 $dv(XN1)
set yAS [max [expr {$ya1 + 0.18 + 0.34}] [expr {$ya1 + 0.19 + 0.085 - [rel $n1 gb 1] + [dlo $n1]}] \
             [expr {$ya1 + 0.19 + 0.085 - [rel $dv(XSAZ2) gb 1] + [dlo $dv(XSAZ2)]}]]
# XN1's drain sits on the O1 column between XPCL and XPC; XSAZ's source over XP1's gate
set xO1c [mid [X $D(XPCL) s] [X $D(XPC) d]]
set D(XN1) [putb $n1 [expr {$xO1c + [rel $n1 dl 0] - [half $n1]}] $yAS 1]
set D(XSAZ) [putb $dv(XSAZ) [expr {[X $D(XP1) gt] - [rel $dv(XSAZ) sr 0] + [half $dv(XSAZ)]}] $yAS]
set D(XSTN) [putb $stn $xSW $yAS 1]
set D(XSR) [putb $sr $xSR $yAS]
# XSAZ2 over XSAZ2P: drain (O2) and source (G2) straight above
set D(XSAZ2) [putb $dv(XSAZ2) [expr {[X $D(XSAZ2P) d] - [rel $dv(XSAZ2) dl 0] + [half $dv(XSAZ2)]}] $yAS]
set yASs [expr {$yAS + 0.21}]
set yG $yASs
set yAZ [max [Y $D(XSAZ) gt] [expr {[dtop $D(XN1)] + 0.14 + 0.115}]]

# =================================================================================
# analog wiring
# =================================================================================
# VDDA: sources to the ring
foreach dev {XP2 XPB} { vw m1 [X $D($dev) s] [Y $D($dev) s] $yA0 0.23 }
mcon [X $D(XP2) s] $yA0
# a long XPB brings its source within an mcon pitch of XP2's, and their wires merge
if {abs([X $D(XPB) s] - [X $D(XP2) s]) >= 0.4} { mcon [X $D(XPB) s] $yA0 }
foreach dev {XP1 XPLC} { vw m1 [X $D($dev) s] [Y $D($dev) s] $yA1 0.23; mcon [X $D($dev) s] $yA1 }

# VSS: XPCL's drain and XN1's source
set xVSSd [X $D(XPCL) d]
set yVSSn [expr {$yAS + [dict get $n1 W] - 0.2}]
set yVSSj [Y $D(XNB) s]
via1 $xVSSd [Y $D(XPCL) d]
via1 [X $D(XN1) s] $yVSSn
hw m2 $yVSSn [X $D(XN1) s] $xVSSd 0.14 0.07
vw m2 $xVSSd $yVSSn $yVSSj 0.14
hw m2 $yVSSj $xVSSd $xVSSa 0.14 0.07
via1 $xVSSa $yVSSj

# VBN: up on met2 between XP2 and XPCL to XN1's bottom gate
set yASg [Y $D(XN1) gb]
set xN1g [expr {[dict get $D(XN1) x1] + [lindex [dict get $n1 gb_box] 0] - [dict get $n1 x0] + 0.5}]
via1 $xN1g $yVBN h v
vw m2 $xN1g $yVBN $yASg 0.14
stack12 $xN1g $yASg h

# VPC: XPB's gate and drain, the cascode and clamp gates, XNB's drain
hw m1 $yVPC [min [X $D(XPCL) gb] [X $D(XNB) d]] [max [X $D(XPB) gt] [X $D(XNB) d] [X $D(XPC) gb] [X $D(XPB) d]] 0.23
foreach dev {XPCL XPC} { mcon [X $D($dev) gb] $yVPC h }
mcon [X $D(XPB) gt] $yVPC h
vw m1 [X $D(XPB) d] [Y $D(XPB) d] $yVPC 0.23
via1 [X $D(XNB) d] [Y $D(XNB) d]
via1 [X $D(XNB) d] $yVPC h v
vw m2 [X $D(XNB) d] [Y $D(XNB) d] $yVPC 0.14

# Y1
hw m1 [ov $D(XPC) $D(XP1)] [X $D(XPC) s] [X $D(XP1) d] 0.23
# O1: the clamp and cascode, XPLC's gate and drain, XN1 and XSAZ in the switch row
hw m1 [ov $D(XPCL) $D(XPC)] [X $D(XPCL) s] [X $D(XPC) d] 0.23
vw m1 $xO1c [ov $D(XPCL) $D(XPC)] $ybar 0.23
hw m1 $ybar $xO1c [X $D(XPLC) d] 0.23
mcon $xO1c $ybar h
vw m1 [X $D(XPLC) d] $ybar [Y $D(XPLC) d] 0.23
# a short XPLC puts its drain next to the O1 line: fill the gap between them
if {$xO1c - [X $D(XPLC) d] < 0.6} {
    rect m1 [expr {[X $D(XPLC) d] - 0.115}] [expr {$ybar - 0.115}] [expr {$xO1c + 0.115}] [Y $D(XPLC) d]
}
set xO1 [X $D(XN1) d]
via1 $xO1c $ybar
vw m2 $xO1c $ybar $yASs 0.14
via1 $xO1c $yASs
hw m1 $yASs $xO1c [X $D(XSAZ) d] 0.23

# G: XP1's top gate straight up to XSAZ's source
set xG [expr {[X $D(XP1) gt] + 0.45}]
vw m1 [X $D(XP1) gt] $yPgt $yG 0.23
mcon [X $D(XP1) gt] $yPgt
hw m1 $yG [X $D(XSAZ) s] $xG 0.23

# O2: XSAZ2P and XP2 drains joined under the row, down the left to XN2 and the logic
set xO2 [X $D(XSAZ2P) d]
set yO2h [expr {[Y $D(XSAZ2P) gb] - 0.45}]
foreach dev {XSAZ2P XP2} {
    via1 [X $D($dev) d] [Y $D($dev) d]
    vw m2 [X $D($dev) d] [Y $D($dev) d] $yO2h 0.14
}
hw m2 $yO2h $xO2 [X $D(XP2) d] 0.14 0.07
set xO2v [X $D(XN2) d]
vw m2 $xO2 $yO2h [expr {$yVBN + 0.3}] 0.14
hw m2 [expr {$yVBN + 0.3}] $xO2v $xO2 0.14 0.07
vw m2 $xO2v [expr {$yVBN + 0.3}] $yN2gt 0.14
via1 $xO2v [Y $D(XN2) d]
hw m2 $yN2gt $xO2v $cx(1) 0.26
via1 $cx(1) $yN2gt h h; mcon $cx(1) $yN2gt h
# O2 up to XSAZ2's drain
via1 [X $D(XSAZ2) d] [Y $D(XSAZ2) d]
vw m2 [X $D(XSAZ2) d] [Y $D(XSAZ2P) d] [Y $D(XSAZ2) d] 0.14

# G2: XSAZ2P's source, XP2's top gate, XSAZ2's source, on up to C_cc's plate
set xG2 [X $D(XSAZ2P) s]
set yP2g [Y $D(XP2) gt]
mcon [X $D(XP2) gt] $yP2g h
hw m1 $yP2g $xG2 [X $D(XP2) gt] 0.23
vw m1 $xG2 [Y $D(XSAZ2P) s] $yP2g 0.23
via1 $xG2 $yP2g h v
vw m2 $xG2 $yP2g [Y $D(XSAZ2) s] 0.14
via1 $xG2 [Y $D(XSAZ2) s]

# AZ: up the left side on met3, across on met1 to XSAZ's top gate
set yAZv [expr {$yAZ - 0.45}]
set xAZi 0.8
vw m3 $xAZp $yt1 $yAZv 0.3
via2 $xAZp $yAZv h
hw m2 $yAZv $xAZp $xAZi 0.28
vw m2 $xAZi $yAZv $yAZ 0.28
via1 $xAZi $yAZ h h
hw m1 $yAZ $xAZi [X $D(XSAZ) gt] 0.23
vw m1 [X $D(XSAZ) gt] [Y $D(XSAZ) gt] $yAZ 0.23
mcon [X $D(XSAZ) gt] [Y $D(XSAZ) gt] h

# AZDB (left): XSAZ2P's bottom gate
set yZ2Pg [Y $D(XSAZ2P) gb]
vw m3 $xAZDBl $yAZDBh $yZ2Pg 0.3
via2 $xAZDBl $yZ2Pg h; via1 $xAZDBl $yZ2Pg h h
hw m1 $yZ2Pg [X $D(XSAZ2P) gb] $xAZDBl 0.23
mcon [X $D(XSAZ2P) gb] $yZ2Pg h
# AZD (left): XSAZ2's bottom gate
set yZ2g [Y $D(XSAZ2) gb]
vw m3 $xAZDl $yAZDh $yZ2g 0.3
via2 $xAZDl $yZ2g h; via1 $xAZDl $yZ2g h h
hw m1 $yZ2g $xAZDl [X $D(XSAZ2) gb] 0.23
mcon [X $D(XSAZ2) gb] $yZ2g h

# P and VTOP: XSTN over XSTP on met2, XSR's drain on the P strap
set xP [X $D(XSTN) d]; set xVTOP [X $D(XSTN) s]
foreach dev {XSTN XSTP} { via1 $xP [Y $D($dev) d]; via1 $xVTOP [Y $D($dev) s] }
hw m1 $yASs $xP [X $D(XSR) d] 0.23

# AZD (right): XSTP's and XSR's bottom gates
set yAZDg [Y $D(XSTP) gb]
vw m3 $xAZDr $yAZDh [Y $D(XSR) gb] 0.3
via2 $xAZDr $yAZDg h
hw m2 $yAZDg [X $D(XSTP) gb] $xAZDr 0.14 0.07
stack12 [X $D(XSTP) gb] $yAZDg h
via2 $xAZDr [Y $D(XSR) gb] h
hw m2 [Y $D(XSR) gb] [X $D(XSR) gb] $xAZDr 0.14 0.07
stack12 [X $D(XSR) gb] [Y $D(XSR) gb] h
# AZDB (right): met3 up past XSR, in on met1 to XSTN's top gate
set yAZDBg [max [Y $D(XSTN) gt] [expr {[dtop $D(XSR)] + 0.14 + 0.13}]]
vw m3 $xAZDBr $yAZDBh $yAZDBg 0.3
via2 $xAZDBr $yAZDBg h; via1 $xAZDBr $yAZDBg h h
hw m1 $yAZDBg [X $D(XSTN) gt] $xAZDBr 0.23
vw m1 [X $D(XSTN) gt] [Y $D(XSTN) gt] $yAZDBg 0.23
mcon [X $D(XSTN) gt] [Y $D(XSTN) gt] h

# --- C_cc and C_in -----------------------------------------------------------------
# C_cc is mirrored so that its bottom plate's free strip lies over the G2 line; capm
# keeps 1.34 um (capm.11) from the O1 island below and from AZ's met3
set cc $dv(XCC)
set ccb [lindex [dict get $cc capm] 1]
set yO1i $yASs
set xO1i $xO1c
set ycc [expr {[max [expr {$yO1i + 0.25}] [expr {$yAZv + 0.165}] [expr {$yZ2g + 0.165}]] + 1.35 - $ccb}]
set D(XCC) [lay::place $cc $xr0 $ycc 1]
lassign [dict get $D(XCC) capm] ccx0 ccy0 ccx1 ccy1
# O1 stack, met4 into the top plate
via1 $xO1i $yO1i; via2 $xO1i $yO1i; via3 $xO1i $yO1i
cr m3 $xO1i $yO1i 0.6 0.5
set xO1s [min $xO1i [expr {$ccx1 - 0.6}]]
vw m4 $xO1i $yO1i [expr {$yO1i + 0.6}] 0.4 0.2
hw m4 [expr {$yO1i + 0.6}] $xO1s $xO1i 0.4 0.2
vw m4 $xO1s [expr {$yO1i + 0.6}] [expr {$ccy0 + 0.5}] 0.4 0.2
# G2: via2 on the strip, left of capm
set yG2v [expr {$ycc + 0.35}]
set xG2v [min $xG2 [expr {$ccx0 - 0.1 - 0.14}]]
vw m2 $xG2 [Y $D(XSAZ2) s] $yG2v 0.14
hw m2 $yG2v $xG2v $xG2 0.28 0.07
via2 $xG2v $yG2v h

# C_in above C_cc, 1.34 um clear of the G stack's island and of C_cc's plate
set cin $dv(XCIN)
set xmim [expr {$xr0 + 0.1}]
set ymim [expr {[max [expr {$yG + 0.25}] [dict get $D(XCC) y2]] + 1.35 - [lindex [dict get $cin capm] 1]}]
set D(XCIN) [lay::place $cin $xmim $ymim 0]
set ycapm [lindex [dict get $D(XCIN) capm] 1]
via1 $xG $yG; via2 $xG $yG; via3 $xG $yG
cr m3 $xG $yG 0.6 0.5
set xGs [min $xG [expr {[lindex [dict get $D(XCIN) capm] 2] - 0.5}]]
vw m4 $xG $yG [expr {$yG + 0.6}] 0.4 0.2
hw m4 [expr {$yG + 0.6}] $xGs $xG 0.4 0.2
vw m4 $xGs [expr {$yG + 0.6}] [expr {$ycapm + 0.5}] 0.4 0.2
# P: met2 on up to a via2 on the bottom plate, right of capm
set yPv [expr {$ymim + 0.35}]
set xPv [max $xP [expr {[lindex [dict get $D(XCIN) capm] 2] + 0.1 + 0.14}]]
vw m2 $xP [Y $D(XSTP) d] $yPv 0.14
hw m2 $yPv $xP $xPv 0.28 0.07
via2 $xPv $yPv h
set H [expr {[dict get $D(XCIN) y2] + 0.13 + $rt}]

# --- port lines ----------------------------------------------------------------------
set yVTj [expr {$ymim - 0.45}]
set xVTOPe [expr {[dict get $D(XCIN) x2] + 0.5}]
vw m2 $xVTOP [Y $D(XSTP) s] $yVTj 0.14
via1 $xVTOP $yVTj h v; via1 $xVTOPe $yVTj h v
hw m1 $yVTj $xVTOP $xVTOPe 0.23
vw m2 $xVTOPe $yVTj $H 0.14
set yVREF [Y $D(XSR) s]
set yVDDA $yVPC
set xa0c [expr {$xa0 + $rt / 2.0}]

# p-ring (VSS), met1 all round with gaps where the ports leave, and a rail on each end
set gaps {}
foreach y [list $yt1 $yVDDD $yVBN $yVDDA] { lappend gaps [list w [expr {$y - 0.4}] [expr {$y + 0.4}]] }
foreach y [list $yt2 $ys2 $ys3 $yVREF] { lappend gaps [list e [expr {$y - 0.4}] [expr {$y + 0.4}]] }
ring p $xr0 $yr0 $xr1 [expr {$H - $yr0}] $rt 1 $gaps
rect m1 0 0 $W [expr {$yr0 + $rt}]
rect m1 0 [expr {$H - $yr0 - $rt}] $W $H
# the ring's gaps cleared met1: the port lines again
hw m1 $yt1 0 [expr {$cx(1) + 0.18}] $tw
hw m1 $yVDDD 0 [expr {$xw1 - $rt / 2.0}] 0.3
hw m1 $yVBN 0 [X $D(XK3) gt] 0.23
hw m1 $yVDDA 0 $xa0c 0.23
mcon $xa0c $yVDDA
hw m1 $yt2 $cx(5) $W $tw
hw m1 $ys2 [expr {$cx(7) - 0.18}] $W $tw
hw m1 $ys3 [X $D(XT2P) d] $W $tw
hw m1 $yVREF [X $D(XSR) s] $W 0.23
# Clearing a gap also erases a via1 in it, so AZ's via1 at the foot of its riser comes last.
via1 $xAZp $yt1 h v

# =================================================================================
# ports (order of the .subckt line)
# =================================================================================
set e 0.14
lay::pin VDDA 1 m1 0 [expr {$yVDDA - 0.1}] $e [expr {$yVDDA + 0.1}]
lay::pin VDDD 2 m1 0 [expr {$yVDDD - 0.12}] $e [expr {$yVDDD + 0.12}]
lay::pin VSS 3 m1 0 0.05 $e [expr {$yr0 + $rt - 0.05}]
lay::pin VTOP 4 m2 [expr {$xVTOPe - 0.07}] [expr {$H - $e}] [expr {$xVTOPe + 0.07}] $H
lay::pin VREF 5 m1 [expr {$W - $e}] [expr {$yVREF - 0.1}] $W [expr {$yVREF + 0.1}]
lay::pin VBN 6 m1 0 [expr {$yVBN - 0.1}] $e [expr {$yVBN + 0.1}]
lay::pin AZ 7 m1 0 [expr {$yt1 - 0.1}] $e [expr {$yt1 + 0.1}]
lay::pin CLK_CI 8 m1 [expr {$W - $e}] [expr {$ys2 - 0.1}] $W [expr {$ys2 + 0.1}]
lay::pin SS_EN 9 m1 [expr {$W - $e}] [expr {$yt2 - 0.1}] $W [expr {$yt2 + 0.1}]
lay::pin COMP 10 m1 [expr {$W - $e}] [expr {$ys3 - 0.1}] $W [expr {$ys3 + 0.1}]

set plan {}
foreach v {yt1 yW0 yVDDD yW1 ys3 yS yVBN yA0 yVPC yPgt ybar yA1 yAS yAZ ycc ymim H} { lappend plan $v [format %.3f [set $v]] }
puts "Y $plan"
lay::finish $ROOT $CELL
