# layout/lib.tcl: drawing helpers for the project's Magic cell scripts (sky130A).
# Sourced by layout/<cell>.tcl. All lengths are in um; every coordinate is snapped
# to the 5 nm grid before it reaches Magic.
# Devices come only from the kit's generators (sky130::*_draw). Each device is drawn
# in a scratch cell, placed by its drawn bounding box, and flattened into the edit cell.

namespace eval lay {
    variable top ""
    variable n 0
    namespace export max min rect clear hw vw sq cr mcon via1 via2 via3 stack12 tap ring place
}

# --- numbers -----------------------------------------------------------------

proc lay::snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc lay::um {v} { return "[format %.3f [lay::snap $v]]um" }
proc lay::max {args} { return [tcl::mathfunc::max {*}$args] }
proc lay::min {args} { return [tcl::mathfunc::min {*}$args] }

# --- painting ----------------------------------------------------------------

proc lay::setbox {x1 y1 x2 y2} {
    set xa [lay::min $x1 $x2]; set xb [lay::max $x1 $x2]
    set ya [lay::min $y1 $y2]; set yb [lay::max $y1 $y2]
    box values [lay::um $xa] [lay::um $ya] [lay::um $xb] [lay::um $yb]
}

# Paint one rectangle.
proc lay::rect {layer x1 y1 x2 y2} {
    lay::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Erase one layer in a rectangle.
proc lay::clear {layer x1 y1 x2 y2} {
    lay::setbox $x1 $y1 $x2 $y2
    erase $layer
}

# Horizontal wire on y from x1 to x2, width w; the ends are extended by e.
proc lay::hw {layer y x1 x2 w {e 0}} {
    set h [expr {$w / 2.0}]
    set xa [expr {[lay::min $x1 $x2] - $e}]; set xb [expr {[lay::max $x1 $x2] + $e}]
    lay::rect $layer $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

# Vertical wire on x from y1 to y2, width w; the ends are extended by e.
proc lay::vw {layer x y1 y2 w {e 0}} {
    set h [expr {$w / 2.0}]
    set ya [expr {[lay::min $y1 $y2] - $e}]; set yb [expr {[lay::max $y1 $y2] + $e}]
    lay::rect $layer [expr {$x - $h}] $ya [expr {$x + $h}] $yb
}

# A square of side a centred on (x, y).
proc lay::sq {layer x y a} {
    set h [expr {$a / 2.0}]
    lay::rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A rectangle a wide and b high centred on (x, y).
proc lay::cr {layer x y a b} {
    set ha [expr {$a / 2.0}]; set hb [expr {$b / 2.0}]
    lay::rect $layer [expr {$x - $ha}] [expr {$y - $hb}] [expr {$x + $ha}] [expr {$y + $hb}]
}

# --- contacts and vias ---------------------------------------------------------
# dir "v": the upper metal's extra enclosure runs north-south; "h": east-west.

# li to met1 (mcon 0.17 um; met1 encloses by 0.03 and by 0.06 on one axis).
proc lay::mcon {x y {dir v}} {
    lay::sq li $x $y 0.17
    if {$dir eq "v"} { lay::cr m1 $x $y 0.23 0.29 } else { lay::cr m1 $x $y 0.29 0.23 }
    lay::sq mcon $x $y 0.17
}

# met1 to met2 (Magic's via1 area 0.26 um; met1 and met2 get 0.05 um more on one axis).
proc lay::via1 {x y {dir1 v} {dir2 v}} {
    if {$dir1 eq "v"} { lay::cr m1 $x $y 0.26 0.36 } else { lay::cr m1 $x $y 0.36 0.26 }
    if {$dir2 eq "v"} { lay::cr m2 $x $y 0.26 0.36 } else { lay::cr m2 $x $y 0.36 0.26 }
    lay::sq via1 $x $y 0.26
}

# met2 to met3 (Magic's via2 area 0.28 um).
proc lay::via2 {x y {dir2 v}} {
    if {$dir2 eq "v"} { lay::cr m2 $x $y 0.28 0.38 } else { lay::cr m2 $x $y 0.38 0.28 }
    lay::cr m3 $x $y 0.38 0.33
    lay::sq via2 $x $y 0.28
}

# met3 to met4 (Magic's via3 area 0.32 um).
proc lay::via3 {x y} {
    lay::cr m3 $x $y 0.42 0.40
    lay::sq m4 $x $y 0.33
    lay::sq via3 $x $y 0.32
}

# li, met1 and met2 together: an mcon under a via1.
proc lay::stack12 {x y {dir v}} {
    lay::mcon $x $y $dir
    lay::via1 $x $y $dir $dir
}

# --- taps ----------------------------------------------------------------------
# A tap strip from (x1, y1) to (x2, y2): the diffusion is the whole rectangle, the
# contact row runs down its middle 0.12 um short of the ends, li covers the contacts
# and runs 0.08 um past them. kind: p (p-tap, psd/psc) or n (n-tap, nsd/nsc).
proc lay::tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    set xa [lay::min $x1 $x2]; set xb [lay::max $x1 $x2]
    set ya [lay::min $y1 $y2]; set yb [lay::max $y1 $y2]
    lay::rect $d $xa $ya $xb $yb
    if {($xb - $xa) >= ($yb - $ya)} {
        set ym [expr {($ya + $yb) / 2.0}]
        lay::rect li [expr {$xa + 0.04}] [expr {$ym - 0.085}] [expr {$xb - 0.04}] [expr {$ym + 0.085}]
        lay::rect $c [expr {$xa + 0.12}] [expr {$ym - 0.085}] [expr {$xb - 0.12}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($xa + $xb) / 2.0}]
        lay::rect li [expr {$xm - 0.085}] [expr {$ya + 0.04}] [expr {$xm + 0.085}] [expr {$yb - 0.04}]
        lay::rect $c [expr {$xm - 0.085}] [expr {$ya + 0.12}] [expr {$xm + 0.085}] [expr {$yb - 0.12}]
    }
}

# A closed tap ring whose diffusion is t wide and whose outer edge is (x1 y1 x2 y2).
# Diffusion and li are continuous all round; each side has its own row of contacts,
# kept off the corners. With m1 1 the ring also
# carries met1 over its li, tied down by mcons, except where gaps lists {side from to}
# (side: s n w e; from, to along that side) asks for room to cross on met1.
proc lay::ring {kind x1 y1 x2 y2 t {m1 1} {gaps {}}} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    # diffusion
    lay::rect $d $x1 $y1 $x2 [expr {$y1 + $t}]
    lay::rect $d $x1 [expr {$y2 - $t}] $x2 $y2
    lay::rect $d $x1 $y1 [expr {$x1 + $t}] $y2
    lay::rect $d [expr {$x2 - $t}] $y1 $x2 $y2
    # centre lines of the contact row
    set h [expr {$t / 2.0}]
    set xl [expr {$x1 + $h}]; set xr [expr {$x2 - $h}]
    set yb [expr {$y1 + $h}]; set yt [expr {$y2 - $h}]
    # li: a closed ring
    set a 0.085
    lay::rect li [expr {$xl - $a}] [expr {$yb - $a}] [expr {$xr + $a}] [expr {$yb + $a}]
    lay::rect li [expr {$xl - $a}] [expr {$yt - $a}] [expr {$xr + $a}] [expr {$yt + $a}]
    lay::rect li [expr {$xl - $a}] [expr {$yb - $a}] [expr {$xl + $a}] [expr {$yt + $a}]
    lay::rect li [expr {$xr - $a}] [expr {$yb - $a}] [expr {$xr + $a}] [expr {$yt + $a}]
    # contacts: one row per side, kept off the corners so that the tap and li
    # enclose each row's ends (licon.7, li.5)
    set k [expr {$t + 0.06}]
    lay::rect $c [expr {$x1 + $k}] [expr {$yb - $a}] [expr {$x2 - $k}] [expr {$yb + $a}]
    lay::rect $c [expr {$x1 + $k}] [expr {$yt - $a}] [expr {$x2 - $k}] [expr {$yt + $a}]
    lay::rect $c [expr {$xl - $a}] [expr {$y1 + $k}] [expr {$xl + $a}] [expr {$y2 - $k}]
    lay::rect $c [expr {$xr - $a}] [expr {$y1 + $k}] [expr {$xr + $a}] [expr {$y2 - $k}]
    if {$m1} {
        set a 0.145
        lay::rect m1 [expr {$xl - $a}] [expr {$yb - $a}] [expr {$xr + $a}] [expr {$yb + $a}]
        lay::rect m1 [expr {$xl - $a}] [expr {$yt - $a}] [expr {$xr + $a}] [expr {$yt + $a}]
        lay::rect m1 [expr {$xl - $a}] [expr {$yb - $a}] [expr {$xl + $a}] [expr {$yt + $a}]
        lay::rect m1 [expr {$xr - $a}] [expr {$yb - $a}] [expr {$xr + $a}] [expr {$yt + $a}]
        foreach g $gaps {
            lassign $g side from to
            switch $side {
                s { lay::clear m1 $from [expr {$yb - $a}] $to [expr {$yb + $a}] }
                n { lay::clear m1 $from [expr {$yt - $a}] $to [expr {$yt + $a}] }
                w { lay::clear m1 [expr {$xl - $a}] $from [expr {$xl + $a}] $to }
                e { lay::clear m1 [expr {$xr - $a}] $from [expr {$xr + $a}] $to }
            }
        }
        # mcons along every side, kept clear of the gaps
        lay::ring_mcons $xl $yb $xr $yb $gaps s
        lay::ring_mcons $xl $yt $xr $yt $gaps n
        lay::ring_mcons $xl $yb $xl $yt $gaps w
        lay::ring_mcons $xr $yb $xr $yt $gaps e
    }
}

# mcons every 0.5 um along a ring side, 0.4 um clear of the corners, skipping
# 0.4 um round every gap.
proc lay::ring_mcons {xa ya xb yb gaps side} {
    set len [expr {hypot($xb - $xa, $yb - $ya)}]
    set k [expr {int(($len - 0.8) / 0.5)}]
    for {set i 0} {$i <= $k} {incr i} {
        set f [expr {0.4 + $i * 0.5}]
        if {$xa == $xb} { set x $xa; set y [expr {$ya + $f}]; set p $y } else { set x [expr {$xa + $f}]; set y $ya; set p $x }
        set skip 0
        foreach g $gaps {
            lassign $g s from to
            if {$s eq $side && $p > $from - 0.4 && $p < $to + 0.4} { set skip 1 }
        }
        if {!$skip} { lay::sq mcon $x $y 0.17 }
    }
}

# --- devices -------------------------------------------------------------------

# Draw a device with a kit generator in a scratch cell and measure it.
# Returns a dict: model, w h (drawn bounding box, um), and for a MOSFET the centres
# of the contacts relative to the box's lower left corner: dl (drain, left side),
# sr (source, right side), gt (top gate contact), gb (bottom gate contact); for a MIM,
# capm (the capm rectangle). The generator centres a one-finger device on x = 0, so
# the probes split the box there.
proc lay::device {model params} {
    variable top
    variable n
    incr n
    set cell "lay_dev$n"
    load $cell -silent
    box values 0 0 0 0
    set all [dict merge [sky130::${model}_defaults] $params]
    sky130::${model}_draw $all
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set r [dict create cell $cell model $model \
        x0 [magic::i2u $bx1] y0 [magic::i2u $by1] \
        w [magic::i2u [expr {$bx2 - $bx1}]] h [magic::i2u [expr {$by2 - $by1}]]]
    if {[string match *fet* $model]} {
        set dc [expr {[string match *pfet* $model] ? "pdc" : "ndc"}]
        set probes [list dl $dc $bx1 $by1 0 $by2 sr $dc 0 $by1 $bx2 $by2 \
                         gt pc $bx1 0 $bx2 $by2 gb pc $bx1 $by1 $bx2 0]
        foreach {key type px1 py1 px2 py2} $probes {
            select clear
            box values $px1 $py1 $px2 $py2
            select area $type
            set sb [select bbox]
            if {[llength $sb] == 4 && [magic::i2u [expr {[lindex $sb 2] - [lindex $sb 0]}]] >= 0.1} {
                lassign $sb a b c d
                dict set r $key [list [expr {[magic::i2u [expr {($a + $c) / 2.0}]] - [dict get $r x0]}] \
                                      [expr {[magic::i2u [expr {($b + $d) / 2.0}]] - [dict get $r y0]}]]
                dict set r ${key}_box [list [magic::i2u $a] [magic::i2u $b] [magic::i2u $c] [magic::i2u $d]]
            }
        }
        select clear
    } elseif {[string match *cap_mim* $model]} {
        select clear
        box values $bx1 $by1 $bx2 $by2
        select area mimcap
        lassign [select bbox] a b c d
        dict set r capm [list [expr {[magic::i2u $a] - [dict get $r x0]}] [expr {[magic::i2u $b] - [dict get $r y0]}] \
                              [expr {[magic::i2u $c] - [dict get $r x0]}] [expr {[magic::i2u $d] - [dict get $r y0]}]]
        select clear
    }
    load $top
    return $r
}

# Place a measured device with its bounding box's lower left corner at (x, y),
# optionally mirrored left-right (flip 1: drain on the right), and flatten it into
# the edit cell. Returns the device dict with absolute coordinates: x1 y1 x2 y2
# (box), d s (drain and source contact centres), gt gb (gate contacts, if drawn).
proc lay::place {dev x y {flip 0}} {
    set cell [dict get $dev cell]
    lay::setbox $x $y $x $y
    getcell $cell
    if {$flip} { sideways }
    flatten -doinplace
    select clear
    set w [dict get $dev w]; set h [dict get $dev h]
    set r [dict create x1 [lay::snap $x] y1 [lay::snap $y] x2 [lay::snap [expr {$x + $w}]] y2 [lay::snap [expr {$y + $h}]] w $w h $h]
    if {[dict exists $dev capm]} {
        lassign [dict get $dev capm] a b c d
        if {$flip} { set a2 [expr {$w - $c}]; set c [expr {$w - $a}]; set a $a2 }
        dict set r capm [list [lay::snap [expr {$x + $a}]] [lay::snap [expr {$y + $b}]] [lay::snap [expr {$x + $c}]] [lay::snap [expr {$y + $d}]]]
    }
    foreach {key name} {dl d sr s gt gt gb gb} {
        if {![dict exists $dev $key]} continue
        lassign [dict get $dev $key] dx dy
        if {$flip} { set dx [expr {$w - $dx}] }
        dict set r $name [list [lay::snap [expr {$x + $dx}]] [lay::snap [expr {$y + $dy}]]]
    }
    return $r
}

# x or y of a terminal of a placed device.
proc lay::tx {d t} { return [lindex [dict get $d $t] 0] }
proc lay::ty {d t} { return [lindex [dict get $d $t] 1] }

# --- labels and ports ----------------------------------------------------------

# A port: a label on metal at (x1 y1 x2 y2), numbered n in the .subckt order.
proc lay::pin {name n layer x1 y1 x2 y2} {
    lay::setbox $x1 $y1 $x2 $y2
    set full [dict get {m1 metal1 m2 metal2 metal1 metal1 metal2 metal2} $layer]
    # Magic's port command fails when called from inside a namespace: run both at level #0.
    uplevel #0 [list label $name FreeSans 0.1 0 0 0 c $full]
    uplevel #0 [list port make $n]
}

# Cell size to the log, then the GDS
proc lay::finish {root cell} {
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    puts [format "SIZE %.3f x %.3f um (box %.3f %.3f %.3f %.3f)" [magic::i2u [expr {$bx1 - $bx0}]] \
        [magic::i2u [expr {$by1 - $by0}]] [magic::i2u $bx0] [magic::i2u $by0] [magic::i2u $bx1] [magic::i2u $by1]]
    file mkdir $root/build/gds
    gds write $root/build/gds/$cell.gds
    quit -noprompt
}
