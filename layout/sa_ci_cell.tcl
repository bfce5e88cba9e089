# Magic layout of sa_ci_cell (sizes from layout/params.tcl)

set ROOT $::env(ROOT)
set CELL sa_ci_cell
source $ROOT/layout/params.tcl
source $ROOT/layout/lib.tcl
array set S [array get sa_ci_cell]

drc off
snap internal
load $CELL -silent
set lay::top $CELL

proc nfet {w l {extra {}}} {
    return [lay::device sky130_fd_pr__nfet_01v8 [dict merge [dict create w $w l $l guard 0] $extra]]
}
proc pfet {w l {extra {}}} {
    return [lay::device sky130_fd_pr__pfet_01v8 [dict merge [dict create w $w l $l guard 0] $extra]]
}
namespace import lay::*
proc X {d t} { return [lay::tx $d $t] }
proc Y {d t} { return [lay::ty $d $t] }
proc mid {a b} { return [expr {($a + $b) / 2.0}] }

# --- devices, measured -----------------------------------------------------------
set TOPG {topc 1 botc 0 viagate 0}   ;# gate contact on top, li only
set BOTG {topc 0 botc 1 viagate 0}   ;# gate contact at the bottom, li only
set TOPGM {topc 1 botc 0}            ;# gate contact on top, with met1
set BOTGM {topc 0 botc 1}            ;# gate contact at the bottom, with met1

# logic: column i holds pfet P(i) over nfet N(i); flips put drains where the wiring wants them
set cols {
    {XC2 0 XC4 1 F}
    {XC1 0 XC3 0 CLKB}
    {XA1 1 XA3 1 TASY}
    {XA2 1 XA4 0 F}
    {XB2 0 XB4 1 G1}
    {XB1 0 XB3 0 CLKB}
    {XI2P 0 XI2N 0 CLKB}
    {XI1P 1 XI1N 1 CLK_CI}
}
foreach c $cols {
    lassign $c pn pf nn nf g
    set dv($pn) [pfet $S(lgp_w) $S(lg_l) $BOTG]
    set dv($nn) [nfet $S(lgn_w) $S(lg_l) $TOPG]
}
# comparator
set dv(XN2) [nfet $S(n2_w) $S(n2_l) $TOPGM]
set dv(XN1) [nfet $S(n1_w) $S(n1_l) $TOPGM]
set dv(XP2) [pfet $S(p2_w) $S(p2_l) $BOTGM]
set dv(XP1) [pfet $S(p1_w) $S(p1_l) $TOPGM]
set dv(XSAZ) [nfet $S(saz_w) $S(saz_l) $BOTG]
set dv(XSL) [nfet $S(sl_w) $S(sl_l) $BOTG]
set dv(XSC) [nfet $S(sc_w) $S(sc_l) $BOTG]
set dv(XCAZ) [lay::device sky130_fd_pr__cap_mim_m3_1 [dict create w $S(caz_w) l $S(caz_l)]]
# charge path
set dv(XMCAS) [nfet $S(mcas_w) $S(mcas_l) $TOPGM]
set dv(XSW1) [nfet $S(sw1_w) $S(sw1_l) $BOTG]
set dv(XMCI) [nfet $S(mci_w) $S(mci_l) $TOPGM]
set dv(XSW2) [nfet $S(sw2_w) $S(sw2_l) $BOTG]

# offsets of a measured device: drain and gate contacts relative to its box
proc rel {d t i} { return [lindex [dict get $d $t] $i] }
proc half {d} { return [expr {[dict get $d w] / 2.0}] }

# --- x plan ----------------------------------------------------------------------
set xT 0.35                          ;# TCI spine (met2)
set pw 0; set nw 0
foreach c $cols {
    lassign $c pn pf nn nf g
    set pw [max $pw [dict get $dv($pn) w]]
    set nw [max $nw [dict get $dv($nn) w]]
}
set P [expr {[max $pw $nw] + 0.16}]  ;# logic column pitch
set cx1 [expr {$xT + 0.65}]
for {set i 1} {$i <= 8} {incr i} { set cx($i) [expr {$cx1 + ($i - 1) * $P}] }

set rt 0.29                          ;# tap ring width
set xr0 [expr {$xT + 0.4}]           ;# p-ring, outer left
set xi0 [expr {$xr0 + $rt}]          ;# p-ring, inner left
set xmim [expr {$xi0 + 0.35}]        ;# C_az box, left
set xmimr [expr {$xmim + [dict get $dv(XCAZ) w]}]

# --- logic: y plan ---------------------------------------------------------------
# bottom p-tap strip 0.13 um inside the edges, so that its implant stays in the cell
set ytap0 0.13; set ytap1 0.42
set yVSS [mid $ytap0 $ytap1]         ;# bottom VSS rail centre
# nfet row: diffusion bottom 0.32 above the tap strip
set n0 $dv([lindex $cols 0 2])
set yn0 [expr {$ytap1 + 0.32 - ([rel $n0 dl 1] - $S(lgn_w) / 2.0)}]
set ync [expr {$yn0 + [rel $n0 dl 1]}]           ;# nfet pad centre
set yn1 [expr {$yn0 + [dict get $n0 h]}]
set yT3 [expr {$yn1 + 0.40}]
set yT2 [expr {$yT3 + 0.55}]
set yT1 [expr {$yT2 + 0.55}]
set p0 $dv([lindex $cols 0 0])
set yp0 [expr {$yT1 + 0.42 - [rel $p0 gb 1] + 0.25}]
set ypc [expr {$yp0 + [rel $p0 dl 1]}]           ;# pfet pad centre
set ypdt [expr {$ypc + $S(lgp_w) / 2.0}]         ;# pfet diffusion top
set ypdb [expr {$ypc - $S(lgp_w) / 2.0}]
set yntb [expr {$ypdt + 0.34}]                   ;# VDDD n-tap strip
set ynt1 [expr {$yntb + 0.29}]
set yVDDD [mid $yntb $ynt1]

# --- comparator: x plan ----------------------------------------------------------
set xk [max [expr {$cx(8) + [half $dv(XI1P)] - [rel $dv(XI1P) dl 0]}] [expr {$xmimr + 1.1}]]  ;# CLKB line
set xi1 [expr {$xk + 0.55}]          ;# p-ring inner right
set xr1 [expr {$xi1 + $rt}]
set W [expr {$xr1 + 0.3}]
set xn0 [expr {$xi0 + 0.6}]          ;# n-ring outer left
set xp2 [expr {$xn0 + $rt + 0.3 - 0.18}]
set xp1 [expr {$xp2 + [dict get $dv(XP2) w] + 0.1}]
set xn1 [expr {$xp1 + [dict get $dv(XP1) w] - 0.18 + 0.3 + $rt}]   ;# n-ring outer right
set xsaz [expr {$xn1 + 0.18 + 0.4}]
set xsl [expr {$xsaz + [dict get $dv(XSAZ) w] + 0.35}]
set xsc [expr {$xsl + [dict get $dv(XSL) w] + 0.35}]
set xN2 [expr {$xi0 + 0.35}]
set xN1 [expr {$xN2 + [dict get $dv(XN2) w] + 0.35}]

puts "PLAN W=$W P=$P cx1=$cx1 xk=$xk"

# =================================================================================
# logic
# =================================================================================
set i 0
foreach c $cols {
    incr i
    lassign $c pn pf nn nf g
    set x [expr {$cx($i) - [half $dv($pn)]}]
    set D($pn) [place $dv($pn) $x $yp0 $pf]
    set x [expr {$cx($i) - [half $dv($nn)]}]
    set D($nn) [place $dv($nn) $x $yn0 $nf]
    # gate: li from the nfet's top contact to the pfet's bottom contact
    vw li $cx($i) [Y $D($nn) gt] [Y $D($pn) gb] 0.17
}
# supplies: sources to the rails
foreach {dev rail} {XC1 VDDD XA1 VDDD XB1 VDDD XI2P VDDD XI1P VDDD} {
    vw m1 [X $D($dev) s] [Y $D($dev) s] $yVDDD 0.23
}
foreach dev {XC4 XC3 XA3 XA4 XB4 XB3 XI2N XI1N} {
    vw m1 [X $D($dev) s] [Y $D($dev) s] $yVSS 0.23
}
# series joints of the NOR pull-ups (C1, A1, B1), on met1
hw m1 $ypc [X $D(XC2) s] [X $D(XC1) d] 0.23
hw m1 $ypc [X $D(XA1) d] [X $D(XA2) s] 0.23
hw m1 $ypc [X $D(XB2) s] [X $D(XB1) d] 0.23
# nfet drain pairs of the NORs, on met1
set xjC [mid [X $D(XC4) d] [X $D(XC3) d]]
set xjA [mid [X $D(XA3) d] [X $D(XA4) d]]
set xjB [mid [X $D(XB4) d] [X $D(XB3) d]]
hw m1 $ync [X $D(XC4) d] [X $D(XC3) d] 0.23
hw m1 $ync [X $D(XA3) d] [X $D(XA4) d] 0.23
hw m1 $ync [X $D(XB4) d] [X $D(XB3) d] 0.23

# tracks (met1): T1 CLKB; T2 F; T3 TCI, TASY, G1, CLK_CI
set xTASY [mid $cx(2) $cx(3)]
set tw 0.26                          ;# track width: as tall as a via1's met1
hw m1 $yT1 $cx(2) [X $D(XI1P) d] $tw 0.18
hw m1 $yT2 $cx(1) $xjB $tw 0.18
hw m1 $yT3 $xT $xjC $tw 0.18
hw m1 $yT3 $xTASY $cx(3) $tw 0.18
hw m1 $yT3 $xjA $cx(5) $tw 0.18
hw m1 $yT3 [expr {$cx(8) - 0.15}] $W $tw
# gates onto their tracks
foreach {i y} [list 1 $yT2 2 $yT1 3 $yT3 4 $yT2 5 $yT3 6 $yT1 7 $yT1 8 $yT3] { mcon $cx($i) $y h }
# drains: pfet drops, nfet risers (met2) with via1 at each end and on the track
proc drop {x y1 y2} {
    via1 $x $y1; via1 $x $y2 h v; vw m2 $x $y1 $y2 0.14
}
drop [X $D(XC2) d] $ypc $yT3                    ;# TCI
drop $xjC $ync $yT3
drop [X $D(XA2) d] $ypc $yT3                    ;# G1
drop $xjA $ync $yT3
drop [X $D(XB2) d] $ypc $yT2                    ;# F
drop $xjB $ync $yT2
# inverters: pfet and nfet drains on one met2 line that goes on up
set xCLKD [X $D(XI2P) d]
set xCLKBl [X $D(XI1P) d]
via1 $xCLKD $ypc; via1 $xCLKD $ync
via1 $xCLKBl $ypc; via1 $xCLKBl $ync; via1 $xCLKBl $yT1 h v
# TCI spine foot and TASY foot on T3
via1 $xT $yT3 h v
via1 $xTASY $yT3 h v

# rails and wells
set xl0 [expr {$cx(1) - [half $p0] - 0.1}]
set xl1 [expr {$cx(8) + [half $p0] + 0.3}]
tap p 0.13 $ytap0 [expr {$W - 0.13}] $ytap1
hw m1 $yVSS 0 $W [expr {2 * $yVSS}]
tap n $xl0 $yntb $xl1 $ynt1
hw m1 $yVDDD 0 $W 0.48
set ypw0 $ypdb
foreach c $cols { set ypw0 [min $ypw0 [dict get $D([lindex $c 0]) y1]] }
rect nwell [expr {$xl0 - 0.18}] $ypw0 [expr {$xl1 + 0.18}] [expr {$ynt1 + 0.18}]
for {set x 0.3} {$x < $W - 0.3} {set x [expr {$x + 0.5}]} {
    sq mcon $x $yVSS 0.17
    if {$x > $xl0 + 0.2 && $x < $xl1 - 0.2} { sq mcon $x $yVDDD 0.17 }
}
set ylogic_top [expr {$ynt1 + 0.18}]

# =================================================================================
# comparator
# =================================================================================
set yr0 [expr {$ylogic_top + 0.6}]      ;# p-ring outer bottom
set yri0 [expr {$yr0 + $rt}]
# N row (gates on top: VBN)
set n2 $dv(XN2); set n1 $dv(XN1)
# pad centre yNc: the lower of the two boxes sits 0.35 above the ring
set yNc [expr {$yri0 + 0.35 + [max [rel $n2 dl 1] [rel $n1 dl 1]]}]
set D(XN2) [place $n2 $xN2 [expr {$yNc - [rel $n2 dl 1]}] 0]
set D(XN1) [place $n1 $xN1 [expr {$yNc - [rel $n1 dl 1]}] 1]
set yN [min [dict get $D(XN2) y1] [dict get $D(XN1) y1]]
set yVBN [max [Y $D(XN2) gt] [Y $D(XN1) gt]]
set yNtop [max [dict get $D(XN2) y2] [dict get $D(XN1) y2]]
# n-well block: n-ring bottom 0.34 + 0.18 above the N row's diffusion, P row inside
set yn_r0 [expr {$yNtop + 0.34 + 0.18 + 0.1}]
set p2 $dv(XP2); set p1 $dv(XP1)
# O1's met1 line runs under the P row; the lower of the two boxes clears it by 0.25
set yO1 [expr {$yn_r0 + $rt + 0.3}]
set yPc [expr {$yO1 + 0.115 + 0.25 + [max [rel $p2 dl 1] [rel $p1 dl 1]]}]
set D(XP2) [place $p2 $xp2 [expr {$yPc - [rel $p2 dl 1]}] 0]
set D(XP1) [place $p1 $xp1 [expr {$yPc - [rel $p1 dl 1]}] 1]
set yPtop [max [dict get $D(XP2) y2] [dict get $D(XP1) y2]]
set yn_r1 [expr {$yPtop + 0.25 + $rt}]   ;# n-ring outer top
# switches, diffusion centres level with the P row
foreach {dev x f} [list XSAZ $xsaz 0 XSL $xsl 1 XSC $xsc 0] {
    set y [expr {$yPc - [rel $dv($dev) dl 1]}]
    set D($dev) [place $dv($dev) $x $y $f]
}
set ysw_gb [min [Y $D(XSAZ) gb] [Y $D(XSL) gb] [Y $D(XSC) gb]]
set yCLKBh [expr {$ysw_gb - 0.55}]

# n-ring (VDDA) and its well; met1 only on the top side
ring n $xn0 $yn_r0 $xn1 $yn_r1 $rt 0
set ynr_top [expr {$yn_r1 - $rt / 2.0}]
hw m1 $ynr_top [expr {$xn0 + 0.1}] [expr {$xn1 - 0.1}] 0.29
for {set x [expr {$xn0 + 0.35}]} {$x < $xn1 - 0.3} {set x [expr {$x + 0.5}]} { sq mcon $x $ynr_top 0.17 }
rect nwell [expr {$xn0 - 0.18}] [expr {$yn_r0 - 0.18}] [expr {$xn1 + 0.18}] [expr {$yn_r1 + 0.18}]
# P sources (VDDA) to the ring top
set xVDDA [mid [X $D(XP2) s] [X $D(XP1) s]]
hw m1 $yPc [X $D(XP2) s] [X $D(XP1) s] 0.23
vw m1 $xVDDA $yPc $ynr_top 0.23
# VDDA out to the left edge on met1, above the n-ring
set yVDDA [expr {$yn_r1 + 0.3}]
vw m1 [expr {$xn0 + 0.2}] $ynr_top $yVDDA 0.23
hw m1 $yVDDA 0 [expr {$xn0 + 0.315}] 0.23

# N sources (VSS) joined and taken down to the ring
set nsw [min $S(n1_w) $S(n2_w)]
rect m1 [expr {[X $D(XN2) s] - 0.115}] [expr {$yr0 + $rt / 2.0}] [expr {[X $D(XN1) s] + 0.115}] [expr {$yNc + $nsw / 2.0}]
# VBN: both top gate contacts on one met1 line, out to the left edge
hw m1 $yVBN 0 [X $D(XN1) gt] 0.23
foreach dev {XN2 XN1} { vw m1 [X $D($dev) gt] [Y $D($dev) gt] $yVBN 0.23 }

# O1: P1 drain down to a met1 line under the P row, which takes P2's bottom gate;
# on met2 down to N1's drain; across on met1 to SAZ's drain
vw m1 [X $D(XP1) d] $yPc $yO1 0.23
hw m1 $yO1 [X $D(XP2) gb] [X $D(XP1) d] 0.23
vw m1 [X $D(XP2) gb] [Y $D(XP2) gb] $yO1 0.23
via1 [X $D(XP1) d] $yO1
via1 [X $D(XN1) d] [Y $D(XN1) d]
vw m2 [X $D(XP1) d] $yO1 [expr {$yNtop + 0.25}] 0.14
hw m2 [expr {$yNtop + 0.25}] [X $D(XP1) d] [X $D(XN1) d] 0.14 0.07
vw m2 [X $D(XN1) d] [Y $D(XN1) d] [expr {$yNtop + 0.25}] 0.14
hw m1 $yPc [X $D(XP1) d] [X $D(XSAZ) d] 0.23

# TASY: P2 drain down to N2 drain (met2), then down to the logic's T3
set xP2d [X $D(XP2) d]; set xN2d [X $D(XN2) d]
via1 $xP2d $yPc; via1 $xN2d $yNc
set yTj [expr {$yNtop + 0.25}]
vw m2 $xP2d $yPc $yTj 0.14
hw m2 $yTj $xP2d $xN2d 0.14 0.07
vw m2 $xN2d $yTj $yNc 0.14
set yTb [expr {$yN - 0.3}]
vw m2 $xN2d $yNc $yTb 0.14
hw m2 $yTb $xN2d $xTASY 0.14 0.07
vw m2 $xTASY $yTb $yT3 0.14

# CLKB: from the inverter's drain line (met2) up through the ring to the charge path
set yk0 [expr {$ylogic_top + 0.3}]
vw m2 $xCLKBl $ync $yk0 0.14
hw m2 $yk0 $xCLKBl $xk 0.14 0.07
# switch gates: SAZ and SL on CLKB (met1 line below the row), SC on CLKD
foreach dev {XSAZ XSL} { mcon [X $D($dev) gb] [Y $D($dev) gb] h; vw m1 [X $D($dev) gb] [Y $D($dev) gb] $yCLKBh 0.23 }
hw m1 $yCLKBh [X $D(XSAZ) gb] $xk 0.23 0.115
via1 $xk $yCLKBh h v
stack12 [X $D(XSC) gb] [Y $D(XSC) gb] h
set yd0 [expr {$yCLKBh - 0.5}]
vw m2 $xCLKD $ync $yd0 0.14
hw m2 $yd0 $xCLKD [X $D(XSC) gb] 0.14 0.07
vw m2 [X $D(XSC) gb] $yd0 [Y $D(XSC) gb] 0.14

# AZL: SL and SC drains joined; via2 from C_az's bottom plate comes down onto it
set xAZL [mid [X $D(XSL) d] [X $D(XSC) d]]
hw m1 $yPc [X $D(XSL) d] [X $D(XSC) d] [min $S(sl_w) $S(sc_w)]
via1 $xAZL $yPc

# channel above the n-ring: AZR stack, VLSBC line
set yVL [expr {$yVDDA + 0.45}]
set yAZR [expr {$yVL + 0.55}]
set xAZR [X $D(XSAZ) s]
# AZR: P1's top gate contact and SAZ's source, up to the stack
set yP1g [Y $D(XP1) gt]
hw m1 $yP1g [X $D(XP1) gt] $xAZR 0.23
vw m1 $xAZR [Y $D(XSAZ) s] $yAZR 0.23
# VLSBC: SL's source up and out to the right edge
vw m1 [X $D(XSL) s] [Y $D(XSL) s] $yVL 0.23
hw m1 $yVL [X $D(XSL) s] $W 0.23

# C_az above the channel: its box sits so that capm is 1.34 um above the AZR island
set cz $dv(XCAZ)
set capm_b [lindex [dict get $cz capm] 1]
set ymim [expr {$yAZR + 0.25 + 1.34 + 0.05 - $capm_b}]
set D(XCAZ) [place $cz $xmim $ymim 0]
lassign [dict get $D(XCAZ) capm] cx0 cy0 cx1_ cy1
# AZR: via1, via2, via3 stack on an m3 island; met4 strap up into the top plate
via1 $xAZR $yAZR v v
via2 $xAZR $yAZR v
via3 $xAZR $yAZR
cr m3 $xAZR $yAZR 0.6 0.5                ;# island: met3 area >= 0.24 um2
# (if the island lies beside capm, the strap jogs in under the plate's edge first)
set xin [max [expr {$cx0 + 0.4}] [min $xAZR [expr {$cx1_ - 0.4}]]]
set yj [expr {$yAZR + 0.6}]
vw m4 $xAZR $yAZR $yj 0.4 0.2
hw m4 $yj $xAZR $xin 0.4 0.2
vw m4 $xin $yj [expr {$cy0 + 0.5}] 0.4 0.2
# AZL: via2 on the bottom plate, at least 0.25 um right of capm; met2 down to the switch drains
set yAZLv [expr {$ymim + 0.35}]
# (on the plate between capm and its right edge; off the straight line by 0.45 um or more)
set xv_lo [expr {$cx1_ + 0.25}]; set xv_hi [expr {$xmimr - 0.25}]
if {$xAZL >= $xv_lo && $xAZL <= $xv_hi} {
    set xAZLv $xAZL
} elseif {$xAZL < $xv_lo} {
    set xAZLv [max [expr {$xv_lo + 0.1}] [expr {$xAZL + 0.45}]]
} else {
    set xAZLv [min [expr {$xv_hi - 0.05}] [expr {$xAZL - 0.45}]]
}
via2 $xAZLv $yAZLv v
vw m2 $xAZL $yPc $yAZLv 0.14
hw m2 $yAZLv $xAZL $xAZLv 0.14 0.07
set ymim_top [dict get $D(XCAZ) y2]

# p-ring (VSS): met1 all round, with gaps where VBN, VDDA (left) and VLSBC (right) leave
set yr1 [expr {$ymim_top + 0.45}]
ring p $xr0 $yr0 $xr1 $yr1 $rt 1 [list \
    [list w [expr {$yVBN - 0.4}] [expr {$yVBN + 0.4}]] \
    [list w [expr {$yVDDA - 0.4}] [expr {$yVDDA + 0.4}]] \
    [list e [expr {$yVL - 0.4}] [expr {$yVL + 0.4}]]]
# the ring's gaps cleared met1: paint the crossing lines again
hw m1 $yVBN 0 [X $D(XN1) gt] 0.23
hw m1 $yVDDA 0 [expr {$xn0 + 0.315}] 0.23
hw m1 $yVL [X $D(XSL) s] $W 0.23
# ring to the bottom VSS rail: met2 down the right side
set xrv [expr {$xr1 - $rt / 2.0}]
via1 $xrv [expr {$yr0 + $rt / 2.0}] v v
via1 $xrv $yVSS v v
vw m2 $xrv $yVSS [expr {$yr0 + $rt / 2.0}] 0.14

# =================================================================================
# charge path
# =================================================================================
set ych [expr {$yr1 + 0.75}]            ;# TCI line
set sw2 $dv(XSW2)
set ycp [expr {$ych + 0.55 - [rel $sw2 gb 1]}]
set xsw2 [expr {$xk - [rel $sw2 gb 0]}]
set D(XSW2) [place $sw2 $xsw2 $ycp 0]
set ycpc [Y $D(XSW2) d]
set xr [expr {$xsw2 - 0.3}]
foreach dev {XMCI XSW1 XMCAS} {
    set w [dict get $dv($dev) w]
    set y [expr {$ycpc - [rel $dv($dev) dl 1]}]
    set D($dev) [place $dv($dev) [expr {$xr - $w}] $y 0]
    set xr [expr {$xr - $w - 0.3}]
}
set ycptop 0
foreach dev {XMCAS XSW1 XMCI XSW2} { set ycptop [max $ycptop [dict get $D($dev) y2]] }
# series straps on met1: X (MCAS-SW1), Y (SW1-MCI)
hw m1 $ycpc [X $D(XMCAS) s] [X $D(XSW1) d] 0.23
hw m1 $ycpc [X $D(XSW1) s] [X $D(XMCI) d] 0.23
# fault hook: SW2 drain to VCI (the only wire from XSW2's drain to the VCI net)
hw m1 $ycpc [X $D(XMCI) s] [X $D(XSW2) d] 0.23
# met1-free box across MCAS's channel (VTOP via to the X pad), where a planted short can go
set mcas_gap [list [lay::snap [expr {[X $D(XMCAS) d] + 0.13}]] [lay::snap [expr {$ycpc - 0.1}]] \
                   [lay::snap [expr {[X $D(XMCAS) s] - 0.115}]] [lay::snap [expr {$ycpc + 0.1}]]]
puts "MCAS_GAP $mcas_gap"

# top p-tap strip and VSS rail
set yVSSt [expr {$ycptop + 0.55}]
tap p [expr {$xr0}] [expr {$yVSSt - 0.145}] [expr {$W - 0.13}] [expr {$yVSSt + 0.145}]
hw m1 $yVSSt 0 $W 0.48
for {set x [expr {$xr0 + 0.3}]} {$x < $W - 0.3} {set x [expr {$x + 0.5}]} { sq mcon $x $yVSSt 0.17 }
vw m1 [X $D(XSW2) s] [Y $D(XSW2) s] $yVSSt 0.23
# top rail to the p-ring: met1 down the right edge
vw m1 $xrv [expr {$yr1 - $rt / 2.0}] $yVSSt 0.29
set H [expr {$yVSSt + 0.6}]

# TCI: the spine up the left edge to the top; a met1 line to SW1's bottom gate
vw m2 $xT $yT3 $H 0.14
via1 $xT $ych h v
hw m1 $ych $xT [X $D(XSW1) gb] 0.23
mcon [X $D(XSW1) gb] [Y $D(XSW1) gb] h
vw m1 [X $D(XSW1) gb] $ych [Y $D(XSW1) gb] 0.23
# CLKB: up the right line to SW2's bottom gate
vw m2 $xk $yk0 [Y $D(XSW2) gb] 0.14
stack12 [X $D(XSW2) gb] [Y $D(XSW2) gb] h
# VCI: SC's source across to a met2 line that runs up to MCI's source and the top edge
set xVCI [X $D(XMCI) s]
via1 [X $D(XSC) s] [Y $D(XSC) s]
hw m2 [Y $D(XSC) s] [X $D(XSC) s] $xVCI 0.14 0.07
vw m2 $xVCI [Y $D(XSC) s] $H 0.14
via1 $xVCI $ycpc
# a VSS shield on met2 between the VCI and CLKB lines where they run side by side,
# tied to the p-ring's top side (only where there is room for it)
if {$xk - $xVCI >= 0.8} {
    set xsh [mid $xVCI $xk]
    vw m2 $xsh [expr {$yPc - 0.3}] $ych 0.14
    via1 $xsh [expr {$yr1 - $rt / 2.0}] v v
}
# top ports on met2: VTOP (MCAS drain), VCAS (MCAS gate), VBIAS (MCI gate)
# (VCAS's via keeps 0.14 um of met2 from the VTOP line, VBIAS's from the VCI line)
set xVTOP [X $D(XMCAS) d]
set xVCAS [max [X $D(XMCAS) gt] [expr {$xVTOP + 0.34}]]
set xVBIAS [min [X $D(XMCI) gt] [expr {$xVCI - 0.34}]]
via1 $xVTOP [Y $D(XMCAS) d]
vw m2 $xVTOP [Y $D(XMCAS) d] $H 0.14
foreach {dev x} [list XMCAS $xVCAS XMCI $xVBIAS] {
    set y [Y $D($dev) gt]
    hw m1 $y [X $D($dev) gt] $x 0.23
    via1 $x $y h v
    vw m2 $x $y $H 0.14
}

# =================================================================================
# ports (order of the .subckt line)
# =================================================================================
set e 0.14
lay::pin VDDA 1 m1 0 [expr {$yVDDA - 0.1}] $e [expr {$yVDDA + 0.1}]
lay::pin VDDD 2 m1 0 [expr {$yVDDD - 0.2}] $e [expr {$yVDDD + 0.2}]
lay::pin VSS 3 m1 0 [expr {$yVSS - 0.2}] $e [expr {$yVSS + 0.2}]
lay::pin VTOP 4 m2 [expr {$xVTOP - 0.07}] [expr {$H - $e}] [expr {$xVTOP + 0.07}] $H
lay::pin VCI 5 m2 [expr {$xVCI - 0.07}] [expr {$H - $e}] [expr {$xVCI + 0.07}] $H
lay::pin TCI 6 m2 [expr {$xT - 0.07}] [expr {$H - $e}] [expr {$xT + 0.07}] $H
lay::pin VCAS 7 m2 [expr {$xVCAS - 0.07}] [expr {$H - $e}] [expr {$xVCAS + 0.07}] $H
lay::pin VBIAS 8 m2 [expr {$xVBIAS - 0.07}] [expr {$H - $e}] [expr {$xVBIAS + 0.07}] $H
lay::pin VLSBC 9 m1 [expr {$W - $e}] [expr {$yVL - 0.1}] $W [expr {$yVL + 0.1}]
lay::pin VBN 10 m1 0 [expr {$yVBN - 0.1}] $e [expr {$yVBN + 0.1}]
lay::pin CLK_CI 11 m1 [expr {$W - $e}] [expr {$yT3 - 0.1}] $W [expr {$yT3 + 0.1}]

set plan {}
foreach v {yVSS ync yT3 yT2 yT1 ypc yVDDD yr0 yNc yVBN yn_r0 yPc yn_r1 yVDDA yVL yAZR ymim yr1 ych ycpc yVSSt H} { lappend plan $v [format %.3f [set $v]] }
puts "Y $plan"
lay::finish $ROOT $CELL
