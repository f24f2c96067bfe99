#-------------------------------------------------------------------------------
# vco.tcl  oscillator cell drawn by hand in Magic
#-------------------------------------------------------------------------------
# Run from build/layout: writes the cells as .mag files and vco.gds there.
# Units are um on the 5 nm grid; every coordinate below is hand-placed.

#-------------------------------------------------------------------------------
# painting procs
#-------------------------------------------------------------------------------
proc u {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc p {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc lbl {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name FreeSans 0.1um 0 0 0 c $layer
}
proc pin {name layer x1 y1 x2 y2} {
    p $layer $x1 $y1 $x2 $y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
# via stacks centred at x y: m1-m2, m2-m3, m3-m4
proc v1 {x y} { p m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
                p m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
                p via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
proc v2 {x y} { p m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
                p m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
                p via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc v3 {x y} { p m3 [expr {$x-0.16}] [expr {$y-0.2}] [expr {$x+0.16}] [expr {$y+0.2}]
                p m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
                p via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
# li-m1 contact on a li pad
proc vl {x y} { p li [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
                p m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
                p mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }

#-------------------------------------------------------------------------------
# transistor: horizontal diffusion, vertical fingers
#-------------------------------------------------------------------------------
# kind nfet|pfet|pfetlvt; lower-left of the diffusion at x0 y0; w per finger,
# l; nf fingers. S/D strip j centred at sx(j); m1 on each strip, y0..y0+w.
# gates: a list of {side f1 f2}: poly bar over fingers f1..f2 on side t|b.
proc sx {x0 l j} { return [expr {$x0 + 0.145 + $j*($l + 0.29)}] }
proc gx {x0 l j} { return [expr {$x0 + 0.29 + $j*($l + 0.29)}] }
proc mos {kind x0 y0 w l nf gates} {
    set d  [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set dc [expr {$kind eq "nfet" ? "ndc" : "pdc"}]
    set x1 [expr {$x0 + $nf*($l + 0.29) + 0.29}]
    p $d $x0 $y0 $x1 [expr {$y0+$w}]
    for {set j 0} {$j < $nf} {incr j} {
        set g [gx $x0 $l $j]
        p $kind $g $y0 [expr {$g+$l}] [expr {$y0+$w}]
        p poly $g [expr {$y0-0.13}] [expr {$g+$l}] $y0
        p poly $g [expr {$y0+$w}] [expr {$g+$l}] [expr {$y0+$w+0.13}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set c [sx $x0 $l $j]
        p li [expr {$c-0.085}] [expr {$y0-0.02}] [expr {$c+0.085}] [expr {$y0+$w+0.02}]
        p $dc [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y0+$w-0.06}]
        p m1 [expr {$c-0.115}] $y0 [expr {$c+0.115}] [expr {$y0+$w}]
        p mcon [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y0+$w-0.06}]
    }
    foreach gb $gates {
        lassign $gb side f1 f2
        set xa [gx $x0 $l $f1]
        set xb [expr {[gx $x0 $l $f2] + $l}]
        if {$side eq "t"} { set yb [expr {$y0+$w+0.2}] } else { set yb [expr {$y0-0.53}] }
        for {set j $f1} {$j <= $f2} {incr j} {
            set g [gx $x0 $l $j]
            if {$side eq "t"} { p poly $g [expr {$y0+$w}] [expr {$g+$l}] $yb
            } else { p poly $g [expr {$yb+0.33}] [expr {$g+$l}] $y0 }
        }
        # a narrow lone finger gets a pad
        if {$xb - $xa < 0.37} {
            set xm [expr {($xa+$xb)/2}]; set xa [expr {$xm-0.185}]; set xb [expr {$xm+0.185}]
        }
        p poly $xa $yb $xb [expr {$yb+0.33}]
        p li $xa [expr {$yb+0.05}] $xb [expr {$yb+0.28}]
        p pc [expr {$xa+0.08}] [expr {$yb+0.05}] [expr {$xb-0.08}] [expr {$yb+0.28}]
        set ml [expr {max($xb-$xa+0.02, 0.3)}]
        set xm [expr {($xa+$xb)/2}]
        p m1 [expr {$xm-$ml/2}] [expr {$yb+0.02}] [expr {$xm+$ml/2}] [expr {$yb+0.31}]
        p mcon [expr {$xa+0.08}] [expr {$yb+0.05}] [expr {$xb-0.08}] [expr {$yb+0.28}]
    }
    return $x1
}
# substrate or well tap strip: psd/psc or nsd/nsc, with li and m1
proc tap {kind x1 y1 x2 y2} {
    set d  [expr {$kind eq "p" ? "psd" : "nsd"}]
    set dc [expr {$kind eq "p" ? "psc" : "nsc"}]
    p $d $x1 $y1 $x2 $y2
    p li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    p $dc [expr {$x1+0.12}] [expr {$y1+0.06}] [expr {$x2-0.12}] [expr {$y2-0.06}]
    p m1 $x1 $y1 $x2 $y2
    p mcon [expr {$x1+0.12}] [expr {$y1+0.06}] [expr {$x2-0.12}] [expr {$y2-0.06}]
}
# MIM unit w x w, lower-left of capm at x y: m3 bottom, m4 top
proc mim {x y w} {
    p m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$w+0.2}] [expr {$y+$w+0.2}]
    p mimcap $x $y [expr {$x+$w}] [expr {$y+$w}]
    p mimcc [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$w-0.2}]
    p m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$w-0.195}] [expr {$y+$w-0.195}]
}
# poly resistor, vertical: body L from y, heads 0.35 x 2.16 (kind xpres|ppres)
proc res {kind x y L} {
    p xpc $x [expr {$y-2.16}] [expr {$x+0.35}] $y
    p $kind $x $y [expr {$x+0.35}] [expr {$y+$L}]
    p xpc $x [expr {$y+$L}] [expr {$x+0.35}] [expr {$y+$L+2.16}]
    foreach yc [list [expr {$y-1.08}] [expr {$y+$L+1.08}]] {
        p li $x [expr {$yc-1.0}] [expr {$x+0.35}] [expr {$yc+1.0}]
        p m1 [expr {$x+0.02}] [expr {$yc-1.0}] [expr {$x+0.33}] [expr {$yc+1.0}]
        p mcon [expr {$x+0.09}] [expr {$yc-0.9}] [expr {$x+0.26}] [expr {$yc+0.9}]
    }
}

#-------------------------------------------------------------------------------
# phase-buffer driver
#-------------------------------------------------------------------------------
# inverter on one vertical gate: pfet (wp) at yp, nfet (wn) at yn, left edge x0;
# gate pad to the left at the middle, drains joined on m1 to the right
proc inv_tap {x0 yp wp yn wn} {
    set g [expr {$x0+0.29}]
    p pdiff $x0 $yp [expr {$x0+0.73}] [expr {$yp+$wp}]
    p pfet  $g  $yp [expr {$g+0.15}]  [expr {$yp+$wp}]
    p ndiff $x0 $yn [expr {$x0+0.73}] [expr {$yn+$wn}]
    p nfet  $g  $yn [expr {$g+0.15}]  [expr {$yn+$wn}]
    p poly  $g  [expr {$yp-0.13}] [expr {$g+0.15}] [expr {$yn+$wn+0.13}]
    foreach {y0 w dc} [list $yp $wp pdc $yn $wn ndc] {
        foreach c [list [expr {$x0+0.145}] [expr {$x0+0.585}]] {
            p li   [expr {$c-0.085}] [expr {$y0-0.02}] [expr {$c+0.085}] [expr {$y0+$w+0.02}]
            p $dc  [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y0+$w-0.06}]
            p m1   [expr {$c-0.115}] $y0 [expr {$c+0.115}] [expr {$y0+$w}]
            p mcon [expr {$c-0.085}] [expr {$y0+0.06}] [expr {$c+0.085}] [expr {$y0+$w-0.06}]
        }
    }
    # drains
    set d [expr {$x0+0.585}]
    p m1 [expr {$d-0.115}] $yp [expr {$d+0.115}] [expr {$yn+$wn}]
    # gate pad
    set ym [expr {($yp+$wp+$yn)/2}]
    set xa [expr {$x0-0.58}]
    p poly $xa [expr {$ym-0.185}] $g [expr {$ym+0.185}]
    p li   $xa [expr {$ym-0.1}] [expr {$xa+0.37}] [expr {$ym+0.1}]
    p pc   [expr {$xa+0.08}] [expr {$ym-0.1}] [expr {$xa+0.29}] [expr {$ym+0.1}]
    p m1   [expr {$xa+0.02}] [expr {$ym-0.145}] [expr {$xa+0.35}] [expr {$ym+0.145}]
    p mcon [expr {$xa+0.1}] [expr {$ym-0.085}] [expr {$xa+0.27}] [expr {$ym+0.085}]
    return $ym
}

proc draw_drv {} {
    # rails and wells
    p nwell -0.2 -0.2 11.7 7.2
    tap n 0.3 0.15 11.2 0.45
    p m1 0 0 11.5 0.5
    tap p 0.3 13.65 11.2 13.95
    p m1 0 13.6 11.5 14.1
    # M2 5.7/0.15, M1 3.3/0.15: first inverter
    mos pfet 1.0 1.0 5.7 0.15 1 {{t 0 0}}
    mos nfet 1.0 8.0 3.3 0.15 1 {{b 0 0}}
    p poly 1.18 7.23 1.55 7.47
    p m1 [expr {1.145-0.115}] 0.5 [expr {1.145+0.115}] 1.0
    p m1 [expr {1.145-0.115}] 11.3 [expr {1.145+0.115}] 13.6
    # M4 20/0.15 nf4, M3 10/0.15 nf2: second inverter
    mos pfet 4.5 1.0 5.0 0.15 4 {{t 0 3}}
    mos nfet 4.94 8.0 5.0 0.15 2 {{b 0 1}}
    p poly 5.23 6.53 5.82 7.47
    foreach x {4.645 5.525 6.405} { p m1 [expr {$x-0.115}] 0.5 [expr {$x+0.115}] 1.0 }
    foreach x {5.085 5.965} { p m1 [expr {$x-0.115}] 13.0 [expr {$x+0.115}] 13.6 }
    # IN: m2 from the bottom edge to the first gate
    p m1 0.84 6.92 1.56 7.21
    v1 1.0 7.065
    p m2 0.86 0 1.14 7.065
    # A: first drains to the second gate
    v1 1.585 6.4
    v1 1.585 8.3
    p m2 1.425 6.4 1.745 8.3
    v1 4.9 6.365
    p m2 1.585 6.27 4.9 6.53
    # PH: second drains, m2 to the top edge
    v1 5.085 5.6
    v1 5.965 5.6
    p m2 4.925 5.47 6.125 5.73
    v1 5.525 8.5
    p m2 5.385 5.47 5.665 14.1
    # divider tap: 1/0.15 over 0.5/0.15 on one vertical gate, input on m3
    set ym [inv_tap 9.0 3.2 1.0 9.0 0.5]
    p m1 9.03 0.5 9.26 3.2
    p m1 9.03 9.5 9.26 13.6
    v2 1.0 2.5
    p m3 0.83 2.33 8.77 2.67
    v2 8.6 2.5
    p m2 8.46 2.5 8.74 $ym
    v1 8.6 $ym

    pin IN  m2 0.86 0 1.14 0.3
    pin PH  m2 5.385 13.8 5.665 14.1
    pin TAP m1 9.47 5.0 9.7 5.3
    pin VDD m1 0 0 11.5 0.5
    pin VSS m1 0 13.6 11.5 14.1
}

#-------------------------------------------------------------------------------
# converter: resistor with heads that tuck under the rails
#-------------------------------------------------------------------------------
# As res, but y is the lower end of the foot. The heads may run under the
# rails: their m1 stops 0.44 um short of the outer end to clear the rail m1.
proc conv_res {x y L} {
    set b [expr {$y + 2.16}]
    set t [expr {$b + $L}]
    p xpc   $x $y [expr {$x+0.35}] $b
    p xpres $x $b [expr {$x+0.35}] $t
    p xpc   $x $t [expr {$x+0.35}] [expr {$t+2.16}]
    foreach {y1 y2 m1 m2} [list \
            [expr {$y+0.08}] [expr {$b-0.08}] [expr {$y+0.44}] [expr {$b-0.08}] \
            [expr {$t+0.08}] [expr {$t+2.08}] [expr {$t+0.08}] [expr {$t+1.72}]] {
        p li   $x               $y1              [expr {$x+0.35}] $y2
        p m1   [expr {$x+0.02}] $m1              [expr {$x+0.33}] $m2
        p mcon [expr {$x+0.09}] [expr {$m1+0.1}] [expr {$x+0.26}] [expr {$m2-0.1}]
    }
}

#-------------------------------------------------------------------------------
# one half: MIM and resistor, the three inverters above the MIM
#-------------------------------------------------------------------------------
# X is the left edge of the half: 4.5 for side N, 23.5 for side P.
# Vertical wiring is m2, horizontal tracks are m1.
proc conv_half {X H side} {
    set l  0.15
    set a  [expr {$X + 0.855}]
    set c  [expr {$X + 2.6}]
    set b  [expr {$X + 4.2}]
    set i  [expr {$X + 7.5}]
    set r  [expr {$X + 17.525}]
    set yn 12.5
    set yp [expr {$H - 1.0}]
    set yd [expr {$yp - 0.3}]

    # MIM over bare substrate, plate widened down to the input
    mim  [expr {$X+3.2}]   0.9   10
    p m3 [expr {$X+3.0}]   0.2   [expr {$X+13.4}]  0.7

    # input stub onto the bottom plate
    p m4 [expr {$X+11.3}]  0     [expr {$X+11.7}]  0.65
    v3   [expr {$X+11.5}]  0.45

    # Top plate to the resistor foot. The m4 tab is 3.2 um tall so that the
    # KLayout deck counts it as part of the wide plate (m4.5ab).
    p m4 [expr {$X+12.5}]  1.095 [expr {$X+17.9}]  4.295
    v1   [expr {$X+17.7}]  1.2
    p m2 [expr {$X+17.56}] 1.2   [expr {$X+17.84}] 1.8
    v2   [expr {$X+17.7}]  1.8
    p m3 [expr {$X+17.54}] 1.8   [expr {$X+17.86}] 2.5
    v3   [expr {$X+17.7}]  2.5

    # top plate up to the AP spine, via3 1.4 um off the capm
    set y1 [expr {$yn + 4.365}]
    set y2 [expr {$yp - 4.365}]
    p m4 [expr {$i-1.6}]   10.5  [expr {$i+1.6}]   12.7
    v3   $i                12.5
    p m3 [expr {$i-0.16}]  12.5  [expr {$i+0.16}]  12.9
    v2   $i                12.9
    p m2 [expr {$i-0.14}]  12.9  [expr {$i+0.14}]  $y2

    # VSS strap and tap under the n row
    p m1  [expr {$X+0.2}]  0.5   [expr {$X+0.7}]   11.6
    p m1  [expr {$X+0.2}]  11.6  [expr {$X+6.2}]   12.1
    tap p [expr {$X+0.4}]  11.7  [expr {$X+6.0}]   12.0

    # M9 3/0.15, M5 0.5/0.15, M1 8/0.15 nf2
    mos nfet $a                $yn 3   $l 1 {{t 0 0}}
    mos nfet $c                $yn 0.5 $l 1 {{t 0 0}}
    mos nfet [expr {$b+0.44}]  $yn 4   $l 2 {{t 0 1}}
    foreach s [list [sx $a $l 1] [sx $c $l 0] [sx $b $l 1] [sx $b $l 3]] {
        p m1 [expr {$s-0.115}] 12.1 [expr {$s+0.115}] $yn
    }

    # M10 6/0.15 nf2, M6 1/0.15, M2 16/0.15 nf4
    mos pfet $a [expr {$yp-3}] 3 $l 2 {{b 0 1}}
    mos pfet $c [expr {$yp-1}] 1 $l 1 {{b 0 0}}
    mos pfet $b [expr {$yp-4}] 4 $l 4 {{b 0 3}}
    foreach s [list [sx $a $l 1] [sx $c $l 0] [sx $b $l 0] [sx $b $l 2] [sx $b $l 4]] {
        p m1 [expr {$s-0.115}] $yp [expr {$s+0.115}] [expr {$H-0.5}]
    }

    # output drains, m2 to the top edge
    set o0 [sx $a $l 0]
    set o2 [sx $a $l 2]
    v1 $o0 15.2
    v1 $o0 $yd
    v1 $o2 $yd
    p m2 [expr {$o0-0.14}] 15.2               [expr {$o0+0.14}] $H
    p m2 [expr {$o0-0.16}] [expr {$yd-0.13}]  [expr {$o2+0.16}] [expr {$yd+0.13}]

    # output gates
    set g   [expr {$a + 0.745}]
    set y9  [expr {$yn + 3.365}]
    set y10 [expr {$yp - 3.365}]
    p m1 [expr {$a+0.17}] [expr {$y9-0.145}] [expr {$g+0.16}] [expr {$y9+0.145}]
    v1 $g $y9
    v1 $g $y10
    p m2 [expr {$g-0.14}] $y9 [expr {$g+0.14}] $y10

    # latch gates and drains
    set g [expr {$c + 0.365}]
    set d [sx $c $l 1]
    v1 $g [expr {$yn + 0.865}]
    v1 $g [expr {$yp - 1.365}]
    p m2 [expr {$g-0.14}] [expr {$yn+0.865}] [expr {$g+0.14}] [expr {$yp-1.365}]
    v1 $d [expr {$yn + 0.25}]
    v1 $d $yd

    # main gates onto the AP spine
    p m1 [expr {$b+1.3}]  [expr {$y1-0.145}] [expr {$i+0.16}] [expr {$y1+0.145}]
    p m1 [expr {$b+1.75}] [expr {$y2-0.145}] [expr {$i+0.16}] [expr {$y2+0.145}]
    v1 $i $y1
    v1 $i $y2

    # main drains: bars at the row ends, one m2 spine
    set s [sx $b $l 2]
    v1 $s           [expr {$yn + 0.25}]
    v1 [sx $b $l 1] $yd
    v1 [sx $b $l 3] $yd
    p m2 [expr {$d-0.16}] [expr {$yn+0.12}] [expr {$s+0.16}]   [expr {$yn+0.38}]
    p m2 [expr {$s-0.14}] [expr {$yn+0.25}] [expr {$s+0.14}]   $yd
    p m2 [expr {$d-0.16}] [expr {$yd-0.13}] [expr {$r+0.335}]  [expr {$yd+0.13}]

    # resistor: gate node at the foot, drain node at the head
    conv_res $r 0.2 19.84
    v1 [expr {$r+0.175}] $yd

    # internal node names
    lbl A$side m2 $i 15.0
    lbl B$side m2 $s 15.0
}

#-------------------------------------------------------------------------------
# conv: AC-coupled differential to CMOS converter, 46.0 x 24.8
#-------------------------------------------------------------------------------
proc draw_conv {} {
    set H  24.8
    set rn 22.025
    set rp 41.025

    # Notch the nwell at each resistor so that its body extracts on VSS.
    p nwell -0.2                18.3 [expr {$rn-0.475}] [expr {$H+0.2}]
    p nwell [expr {$rn+0.825}]  18.3 [expr {$rp-0.475}] [expr {$H+0.2}]
    p nwell [expr {$rp+0.825}]  18.3 46.2               [expr {$H+0.2}]

    # Taps stay 0.3 um tall to hold their implants inside the rail band.
    # They break at the resistor heads; the n-tap gap is the wider one, as
    # the resistor's URPM grows to 1.27 um and must clear the tap nsdm.
    set y1 [expr {$H-0.43}]
    set y2 [expr {$H-0.13}]
    tap p 0.7                   0.13 [expr {$rn-0.5}]   0.43
    tap p [expr {$rn+0.85}]     0.13 [expr {$rp-0.5}]   0.43
    tap p [expr {$rp+0.85}]     0.13 45.3               0.43
    tap n 0.7                   $y1  [expr {$rn-0.825}] $y2
    tap n [expr {$rn+1.175}]    $y1  [expr {$rp-0.825}] $y2
    tap n [expr {$rp+1.175}]    $y1  45.3               $y2
    p m1  0                     0    46.0               0.5
    p m1  0                     [expr {$H-0.5}] 46.0    $H

    # N and P halves
    conv_half 4.5  $H N
    conv_half 23.5 $H P

    # BP to the N-side latch gates
    p m1 7.305 17.32 28.885 17.58
    foreach x {7.465 25.1 28.725} { v1 $x 17.45 }

    # BN to the P-side latch gates
    p m1 5.94  18.52 26.625 18.78
    foreach x {6.1 9.725 26.465} { v1 $x 18.65 }

    # ports
    pin INN  m4 15.8  0               16.2  0.3
    pin INP  m4 34.8  0               35.2  0.3
    pin OUTN m2 5.36  [expr {$H-0.3}] 5.64  $H
    pin OUTP m2 24.36 [expr {$H-0.3}] 24.64 $H
    pin VDD  m1 0     [expr {$H-0.5}] 46.0  $H
    pin VSS  m1 0     0               46.0  0.5
}

#-------------------------------------------------------------------------------
# ring stage column
#-------------------------------------------------------------------------------
proc strip_vias {x0 l js y} {
    foreach j $js { v1 [sx $x0 $l $j] $y }
}
proc hbus {layer x1 x2 y {h 0.4}} { p $layer $x1 [expr {$y-$h/2}] $x2 [expr {$y+$h/2}] }
proc seq {a b {step 1}} { set r {}; for {set i $a} {$i <= $b} {incr i $step} { lappend r $i }; return $r }

proc draw_stage {} {
    set W 46.0

    # rails and bias tracks; the VSS rail's tap is the bias block's
    p m1 0 0 $W 0.5
    p m1 0 0.99 $W 1.28
    p m1 0 11.62 $W 11.91
    p m1 0 19.29 $W 19.58

    # tail M7: 28 x 8/1, sources at even strips
    set x7 5.0
    mos nfet $x7 1.5 8.0 1.0 28 {{b 0 27}}
    strip_vias $x7 1.0 [seq 0 28 2] 2.0
    hbus m2 0.84 [expr {[sx $x7 1.0 28]+0.16}] 2.0
    strip_vias $x7 1.0 [seq 1 27 2] 9.0
    hbus m2 [expr {[sx $x7 1.0 1]-0.16}] [expr {[sx $x7 1.0 27]+0.16}] 9.0

    # tail M8: 24 x 1/0.5
    set x8 13.375
    mos nfet $x8 10.4 1.0 0.5 24 {{t 0 23}}
    strip_vias $x8 0.5 [seq 0 24 2] 10.65
    hbus m2 0.84 [expr {[sx $x8 0.5 24]+0.16}] 10.65 0.26
    strip_vias $x8 0.5 [seq 1 23 2] 11.15
    hbus m2 [expr {[sx $x8 0.5 1]-0.16}] 34.16 11.15 0.26

    # VSS and T verticals
    v1 1.0 0.25
    p m2 0.86 0.25 1.14 10.65
    p m2 33.86 9.0 34.14 13.3

    # pair A A B B B B A A, common source T
    set xp 20.5
    mos nfet $xp 12.8 5.0 0.3 8 {{t 0 1} {b 2 5} {t 6 7}}
    p m1 [gx $xp 0.3 0] 18.02 [expr {[gx $xp 0.3 7]+0.3}] 18.31
    strip_vias $xp 0.3 {0 2 4 6 8} 13.3
    hbus m2 [expr {[sx $xp 0.3 0]-0.16}] 34.16 13.3
    strip_vias $xp 0.3 {1 7} 15.3
    hbus m2 [expr {[sx $xp 0.3 1]-0.16}] [expr {[sx $xp 0.3 7]+0.16}] 15.3
    strip_vias $xp 0.3 {3 5} 17.3
    hbus m2 [expr {[sx $xp 0.3 3]-0.16}] 24.67 17.3

    # tap beside the pair
    tap p 18.5 12.8 19.0 17.8
    v1 18.75 14.3
    p m2 0.86 14.17 18.75 14.43
    p m2 0.86 10.65 1.14 14.43

    # inputs: A bar to the left margin, B bar to the right
    p m1 1.64 18.02 [gx $xp 0.3 0] 18.31
    v1 1.8 18.165
    p m2 1.66 18.165 1.94 52.6
    p m1 [gx $xp 0.3 5] 12.29 44.36 12.58
    v1 44.2 12.435
    p m2 44.06 12.435 44.34 52.6

    # loads M4 M3 M5 M6 M6 M5 M3 M4, lvt 23/0.4 nf4 each
    p nwell 0 18.9 $W 28.5
    set xl 17.335
    mos pfetlvt $xl 19.8 5.75 0.4 16 {{b 0 1} {t 2 3} {t 4 5} {b 6 9} {t 10 11} {t 12 13} {b 14 15}}
    # diodes: drain strip into its own bar
    foreach j {3 5 11 13} {
        set c [sx $xl 0.4 $j]
        p m1 [expr {$c-0.115}] 25.55 [expr {$c+0.115}] 25.8
    }
    # ON drains 1 3 13 15, OP drains 5 7 9 11, VDD even
    strip_vias $xl 0.4 {1 3 13 15} 20.4
    hbus m2 15.84 [expr {[sx $xl 0.4 15]+0.16}] 20.4
    strip_vias $xl 0.4 {5 7 9 11} 21.8
    hbus m2 [expr {[sx $xl 0.4 5]-0.16}] 35.16 21.8
    strip_vias $xl 0.4 [seq 0 16 2] 25.05
    hbus m2 [expr {[sx $xl 0.4 0]-0.16}] [expr {[sx $xl 0.4 16]+0.16}] 25.05
    foreach j {0 4 8 12 16} {
        set c [sx $xl 0.4 $j]
        v1 $c 26.65
        p m2 [expr {$c-0.16}] 25.05 [expr {$c+0.16}] 26.65
    }
    tap n 0.3 26.45 45.7 26.85
    p m1 0 26.4 $W 26.9

    # pair drains to loads on m3
    v2 21.5 15.3
    v2 21.5 20.4
    p m3 21.33 15.3 21.67 20.4
    v2 24.5 17.3
    v2 24.5 21.8
    p m3 24.33 17.3 24.67 21.8

    # band banks, B0..B3 tracks and node trunks
    foreach y {29.05 29.65 30.25 30.85} { p m1 0 [expr {$y-0.15}] $W [expr {$y+0.15}] }
    p m1 0 33.3 $W 33.8
    bank 4.2
    bank 23.2
    v2 16.0 20.4
    v3 16.0 20.4
    p m3 15.75 20.15 16.25 20.65
    p m4 15.8 20.4 16.2 52.6
    v2 35.0 21.8
    v3 35.0 21.8
    p m3 34.75 21.55 35.25 22.05
    p m4 34.8 21.8 35.2 52.6
}

#-------------------------------------------------------------------------------
# band bank of one node: switches, pull-ups, MIM units
#-------------------------------------------------------------------------------
# bits 3 2 0 1 left to right; bit b has 2^b units and 2^b switch fingers
proc bank {xn} {
    # pull-ups 0.42/2, sources to the VDD rail
    foreach {x0 ga gb} {0.6 B3 B2 10.5 B0 B1} {
        set x0 [expr {$xn+$x0}]
        mos pfet $x0 27.5 0.42 2.0 2 {{t 0 0} {t 1 1}}
        set c [sx $x0 2.0 1]
        p m1 [expr {$c-0.115}] 26.9 [expr {$c+0.115}] 27.5
    }

    # switches 1/0.15, gate bars below
    foreach {x0 nf} {0.6 8 5.4 4 10.5 1 14.5 2} {
        set x0 [expr {$xn+$x0}]
        mos nfet $x0 31.9 1.0 0.15 $nf [list [list b 0 [expr {$nf-1}]]]
    }
    # sources up to the VSS line
    foreach {x0 js} {0.6 {0 2 4 6 8} 5.4 {0 2 4} 10.5 {1} 14.5 {0 2}} {
        foreach j $js {
            set c [sx [expr {$xn+$x0}] 0.15 $j]
            p m1 [expr {$c-0.115}] 32.9 [expr {$c+0.115}] 33.3
        }
    }
    tap p [expr {$xn+0.3}] 33.35 [expr {$xn+18.5}] 33.75

    # gate bars to tracks on li: {x y_from y_track}
    foreach {x y1 y2} {3.6 31.42 30.85  1.5 28.4 30.85  6.4 31.42 30.25  4.0 28.4 30.25
                       10.865 31.42 29.05  12.0 28.4 29.05  15.1 31.42 29.65  13.6 28.4 29.65} {
        set x [expr {$xn+$x}]
        p li [expr {$x-0.085}] [expr {min($y1,$y2)-0.085}] [expr {$x+0.085}] [expr {max($y1,$y2)+0.085}]
        p mcon [expr {$x-0.085}] [expr {$y2-0.085}] [expr {$x+0.085}] [expr {$y2+0.085}]
    }

    # BB nodes: pull-up drain, switch drains, plate
    # bit 3
    v1 [expr {$xn+0.745}] 27.71
    foreach j {1 3 5 7} { v1 [sx [expr {$xn+0.6}] 0.15 $j] 32.4 }
    p m2 [expr {$xn+0.585}] 27.71 [expr {$xn+0.905}] 32.4
    hbus m2 [expr {$xn+0.585}] [expr {$xn+3.985}] 32.4 0.26
    p m2 [expr {$xn+1.86}] 32.4 [expr {$xn+2.14}] 34.5
    v2 [expr {$xn+2.0}] 34.5
    # bit 2
    v1 [expr {$xn+5.325}] 27.71
    foreach j {1 3} { v1 [sx [expr {$xn+5.4}] 0.15 $j] 32.4 }
    p m2 [expr {$xn+5.165}] 27.71 [expr {$xn+5.485}] 32.4
    hbus m2 [expr {$xn+5.165}] [expr {$xn+10.11}] 32.4 0.26
    p m2 [expr {$xn+9.83}] 32.4 [expr {$xn+10.11}] 34.5
    v2 [expr {$xn+9.97}] 34.5
    # bit 0
    v1 [expr {$xn+10.645}] 27.71
    v1 [expr {$xn+10.645}] 32.4
    p m2 [expr {$xn+10.485}] 27.71 [expr {$xn+10.805}] 49.5
    hbus m2 [expr {$xn+10.485}] [expr {$xn+16.14}] 49.5 0.37
    v2 [expr {$xn+16.0}] 49.5
    p m3 [expr {$xn+14.5}] 47.5 [expr {$xn+18.0}] 50.0
    # bit 1
    v1 [expr {$xn+15.225}] 27.71
    v1 [expr {$xn+15.085}] 32.4
    p m2 [expr {$xn+15.065}] 27.71 [expr {$xn+15.385}] 34.5
    hbus m2 [expr {$xn+14.925}] [expr {$xn+15.385}] 32.4 0.26
    v2 [expr {$xn+15.225}] 34.5

    # MIM units 3.1, pitch 4.7: plates by bit
    foreach c {0 1 2 3} {
        foreach r {0 1 2 3} {
            if {$c == 3 && $r == 3} continue
            mim [expr {$xn+0.6+$c*4.7}] [expr {34.8+$r*4.7}] 3.1
        }
    }
    p m3 [expr {$xn+0.4}] 34.25 [expr {$xn+8.6}] 52.1
    p m3 [expr {$xn+9.8}] 34.25 [expr {$xn+13.3}] 52.1
    p m3 [expr {$xn+14.5}] 34.25 [expr {$xn+18.0}] 42.8
    # top plates: one m4 strap a row, joined by the node's trunk
    foreach r {0 1 2 3} {
        set yc [expr {34.8+$r*4.7+1.55}]
        p m4 [expr {$xn+0.6}] [expr {$yc-0.4}] [expr {$xn+17.8}] [expr {$yc+0.4}]
    }
}

#-------------------------------------------------------------------------------
# ring bias and control
#-------------------------------------------------------------------------------
# poly pad with contact, li and m1: lower-left x1 y1, right edge x2, 0.33 high
proc bias_pc {x1 y1 x2} {
    set y2 [expr {$y1 + 0.33}]
    p poly $x1 $y1 $x2 $y2
    p li   $x1 [expr {$y1+0.05}] $x2 [expr {$y1+0.28}]
    p pc   [expr {$x1+0.08}] [expr {$y1+0.05}] [expr {$x2-0.08}] [expr {$y1+0.28}]
    set xm [expr {($x1+$x2)/2}]
    set ml [expr {max($x2-$x1+0.02, 0.3)/2}]
    p m1   [expr {$xm-$ml}] [expr {$y1+0.02}] [expr {$xm+$ml}] [expr {$y1+0.31}]
    p mcon [expr {$x1+0.08}] [expr {$y1+0.05}] [expr {$x2-0.08}] [expr {$y1+0.28}]
}

# MOS capacitor: two rows of nf fingers w x l around one shared gate bar.
# The bar is contacted along every finger and strapped on m2, so each S/D
# strip can run on m1 straight through both rows up to ytop.
proc bias_cap {x0 y0 w l nf ytop} {
    set ya $y0
    set yg [expr {$y0 + $w + 0.2}]
    set yb [expr {$y0 + $w + 0.73}]
    set x1 [expr {$x0 + $nf*($l + 0.29) + 0.29}]
    foreach yr [list $ya $yb] { p ndiff $x0 $yr $x1 [expr {$yr+$w}] }
    for {set j 0} {$j < $nf} {incr j} {
        set g [gx $x0 $l $j]
        set h [expr {$g + $l}]
        foreach yr [list $ya $yb] { p nfet $g $yr $h [expr {$yr+$w}] }
        p poly $g [expr {$ya-0.13}] $h $ya
        p poly $g [expr {$ya+$w}] $h $yb
        p poly $g [expr {$yb+$w}] $h [expr {$yb+$w+0.13}]
        bias_pc [expr {$g+0.5}] $yg [expr {$h-0.5}]
        foreach f {0.25 0.5 0.75} { v1 [expr {$g + $f*$l}] [expr {$yg+0.165}] }
    }
    set xa [gx $x0 $l 0]
    set xb [expr {[gx $x0 $l [expr {$nf-1}]] + $l}]
    p poly $xa $yg $xb [expr {$yg+0.33}]
    p m2   $xa [expr {$yg+0.035}] $xb [expr {$yg+0.295}]
    for {set j 0} {$j <= $nf} {incr j} {
        set c [sx $x0 $l $j]
        foreach yr [list $ya $yb] {
            p li   [expr {$c-0.085}] [expr {$yr-0.02}] [expr {$c+0.085}] [expr {$yr+$w+0.02}]
            p ndc  [expr {$c-0.085}] [expr {$yr+0.06}] [expr {$c+0.085}] [expr {$yr+$w-0.06}]
            p mcon [expr {$c-0.085}] [expr {$yr+0.06}] [expr {$c+0.085}] [expr {$yr+$w-0.06}]
        }
        p m1 [expr {$c-0.115}] $ya [expr {$c+0.115}] $ytop
    }
    return $x1
}

# m1 strip of S/D strip j from y1 to y2
proc bias_strip {x0 l j y1 y2} {
    set c [sx $x0 $l $j]
    p m1 [expr {$c-0.115}] $y1 [expr {$c+0.115}] $y2
}

proc draw_bias {} {
    #---------------------------------------------------------------------------
    # rails, cell 184 x 27
    #---------------------------------------------------------------------------
    p m1       0       0       184     0.5
    p m1       0       26.5    184     27.0
    tap p      0.5     26.55   183.5   26.95

    #---------------------------------------------------------------------------
    # MCF: 2 rows of 10 units 10/10, gate VBNF
    #---------------------------------------------------------------------------
    bias_cap   80.2    5.47    10 10 10 26.5
    p m2       79.8    15.705  80.49   15.965
    v2         79.95   15.835

    # The lower row is over 15 um from the rail tap, so it gets its own
    # p-tap strip below it to meet the latch-up rule (LU.2).
    tap p      80.3    4.6     183.3   5.0
    for {set j 0} {$j <= 10} {incr j} { bias_strip 80.2 10 $j 4.8 5.47 }

    #---------------------------------------------------------------------------
    # RF: four 20 um segments in series
    #---------------------------------------------------------------------------
    foreach x {5.0 6.0 7.0 8.0} { res xpres $x 3.0 19.84 }
    p m1       5.02    22.92   6.33    24.92
    p m1       6.02    0.92    7.33    2.92
    p m1       7.02    22.92   8.33    24.92
    v1         5.175   1.92
    v2         5.175   1.92
    v1         8.175   2.75
    v2         8.175   2.75

    #---------------------------------------------------------------------------
    # MH, MHD: isolated p-well on IB_RING
    #---------------------------------------------------------------------------
    # The deep n-well sits 4.8 um above the bottom edge: a parent nwell
    # along the VDD rail then stays 4.5 um clear of it (nwell.7).
    # Its nwell ring reaches 0.4 um outside and 1.03 um inside the edge.
    p dnwell   10.4    4.8     15.83   11.53
    p nwell    10.0    4.4     16.23   5.83
    p nwell    10.0    10.5    16.23   11.93
    p nwell    10.0    5.83    11.43   10.5
    p nwell    14.8    5.83    16.23   10.5
    tap n      10.6    4.7     15.6    5.1
    p m1       10.6    0.5     10.9    4.7
    tap p      11.8    6.05    14.4    6.45

    # strips VBNF VBNF IB_RING VBNF: MHD on finger 0, MH on fingers 1-2.
    # MHD's gate pad is shifted left of its finger to keep 0.21 um poly
    # spacing from MH's end cap.
    mos nfet   12.05   7.4     2 0.15 3 {{t 1 2}}
    p poly     12.34   7.2     12.49   7.27
    bias_pc    12.12   6.87    12.49
    p m1       12.96   6.45    13.19   7.4

    # VBNF
    p m1       12.035  8.27    12.795  8.53
    v1         12.415  8.4
    v1         13.515  8.4
    p m2       12.06   8.27    13.675  8.53
    p m2       12.06   8.27    12.34   15.9
    v2         12.2    15.835

    # TAIL_HOLD
    v1         13.075  9.765
    p m2       12.915  9.635   14.64   9.895
    p m2       14.36   1.015   14.64   9.895
    v2         14.5    1.2

    # HOLDB
    v1         12.305  7.035
    p m2       11.36   6.905   12.465  7.165
    p m2       11.36   4.115   11.64   7.165
    v2         11.5    4.3

    # IB_RING
    v1         13.8    6.25
    p m2       13.64   2.815   13.96   6.38
    v2         13.8    3.0

    #---------------------------------------------------------------------------
    # MHP, MHN: TAIL_HOLD -> HOLDB, under MCF
    #---------------------------------------------------------------------------
    p nwell    120.8   -0.2    122.8   2.2
    tap n      121.0   0.05    122.6   0.45
    mos pfet   121.36  1.0     0.84 0.15 1 {{t 0 0}}
    mos nfet   121.36  2.57    0.42 0.15 1 {{b 0 0}}
    bias_strip 121.36  0.15 0  0.5     1.0
    bias_strip 121.36  0.15 0  2.99    5.47

    # HOLDB
    v1         121.945 1.42
    v1         121.945 2.78
    p m2       121.785 1.29    122.105 4.485
    v2         121.945 4.3

    # TAIL_HOLD
    p m1       119.84  2.06    121.53  2.35
    v1         120.0   2.205
    p m2       119.8   0       120.2   2.335
    v2         120.0   1.2

    #---------------------------------------------------------------------------
    # MDV | MR5: 12 units 1/0.5, gate VBNV
    #---------------------------------------------------------------------------
    # strips VSS VBNV VSS VBNV VSS VBNV VSS TR VSS TR VSS TR VSS
    set x 20.0
    mos nfet   $x      25.2    1 0.5 12 {{b 0 11}}
    foreach j {0 2 4 6 8 10 12} { bias_strip $x 0.5 $j 26.2 26.5 }
    foreach j {1 3 5}           { bias_strip $x 0.5 $j 24.98 25.2 }
    foreach j {7 9 11}          { v1 [sx $x 0.5 $j] 25.7 }
    v1         21.0    24.835
    p m2       20.86   16.715  21.14   24.965
    v2         21.0    16.9

    #---------------------------------------------------------------------------
    # MR4 | MB1: 7 + 1 units 8/1
    #---------------------------------------------------------------------------
    # strips TR VSS TR VSS TR VSS TR VSS IB_RING
    set x 31.0
    mos nfet   $x      18.2    8 1 8 {{b 0 6} {b 7 7}}
    foreach j {1 3 5 7} { bias_strip $x 1 $j 26.2 26.5 }
    foreach j {0 2 4 6} { v1 [sx $x 1 $j] 25.7 }

    # IB_RING
    p m1       41.0    17.69   41.58   18.2
    v1         41.465  18.5
    p m2       41.305  2.815   41.625  18.63
    v2         41.465  3.0

    # VBNF
    v1         35.5    17.835
    p m2       35.36   15.65   35.64   17.965
    v2         35.5    15.835

    #---------------------------------------------------------------------------
    # MR1: 5/0.3, gate VDD
    #---------------------------------------------------------------------------
    mos nfet   43.0    21.2    5 0.3 1 {{b 0 0}}
    v1         43.145  25.7
    v1         43.735  22.0
    p m1       42.35   20.69   43.3    20.98
    p m1       42.35   0.5     42.65   20.98

    # TR
    p m2       25.515  25.57   43.305  25.83

    #---------------------------------------------------------------------------
    # MR2, MR3 and MV: lvt pfets on VDD
    #---------------------------------------------------------------------------
    p nwell    42.4    -0.2    69.6    7.0
    tap n      42.6    0.05    69.4    0.45

    # MR2 | MR3: strips VDD VBP VDD
    set x 42.9
    mos pfetlvt $x     1.0     5.75 0.4 2 {{t 0 1}}
    foreach j {0 2} { bias_strip $x 0.4 $j 0.5 1.0 }
    bias_strip $x      0.4 1   6.75    6.97
    v1         43.735  7.115
    p m2       43.575  6.985   43.895  22.13
    v2         43.735  17.9

    # MV: strips VS VBNV VS VBNV VS VBNV VS
    set x 61.0
    mos pfetlvt $x     1.0     5 1 6 {{t 0 5}}
    foreach j {0 2 4 6} { v1 [sx $x 1 $j] 2.0 }
    foreach j {1 3 5}   { v1 [sx $x 1 $j] 5.0 }
    p m2       60.985  1.87    72.335  2.13
    p m2       62.275  4.87    67.755  5.13
    p m2       64.875  4.87    65.155  17.085
    v2         65.015  16.9

    # VCTRL
    p m1       59.84   6.22    61.28   6.51
    v1         60.0    6.365
    p m2       59.8    0       60.2    6.495

    # RV: VDD at the bottom head, VS at the top
    res ppres  72.0    3.0     3.44
    p m1       72.02   0.5     72.33   0.92
    v1         72.175  8.12
    p m2       72.015  1.87    72.335  8.25

    #---------------------------------------------------------------------------
    # m3 trunks and output stubs
    #---------------------------------------------------------------------------
    # VBNF
    p m3       1.8     1.72    2.2     27.0
    p m3       1.8     1.72    5.345   2.12
    p m3       1.8     15.635  80.12   16.035

    # VBNV
    p m3       2.6     16.7    3.0     27.0
    p m3       2.6     16.7    65.185  17.1

    # VBP
    p m3       3.4     17.7    3.8     27.0
    p m3       3.4     17.7    43.905  18.1

    # IB_RING
    p m3       8.005   2.8     90.17   3.2
    p m2       89.8    0       90.2    3.185
    v2         90.0    3.0

    # TAIL_HOLD, HOLDB
    p m3       14.33   1.0     120.17  1.4
    p m3       11.33   4.1     122.115 4.5

    #---------------------------------------------------------------------------
    # pins
    #---------------------------------------------------------------------------
    pin VDD       m1   0       0       184     0.5
    pin VSS       m1   0       26.5    184     27.0
    pin VBNF      m3   1.8     26.6    2.2     27.0
    pin VBNV      m3   2.6     26.6    3.0     27.0
    pin VBP       m3   3.4     26.6    3.8     27.0
    pin VCTRL     m2   59.8    0       60.2    0.3
    pin IB_RING   m2   89.8    0       90.2    0.3
    pin TAIL_HOLD m2   119.8   0       120.2   0.3
}

#-------------------------------------------------------------------------------
# ring bus
#-------------------------------------------------------------------------------
# One m3 track for each node, carrying it to the next stage's input.
# P and N tracks alternate by stage, so that neighbours sit 45 degrees apart
# rather than in antiphase, and every track is cut to the same length.
set bus_nodes {O0P O1P O2P O3P O0N O1N O2N O3N}
set bus_len   154.0
set conv_h    24.8

proc track_y {ys i} { return [expr {$ys + 54.0 + 1.6*$i}] }

# trunk x of node OkP/OkN, input x of stage k's A and B gates
proc trunk_x {node} {
    set k [string index $node 1]
    return [expr {46.0*$k + ([string index $node 2] eq "P" ? 35.0 : 16.0)}]
}
proc input_of {node} {
    # stage k+1 takes OkP on A and OkN on B; stage 0 takes O3N on A and O3P on B
    set k [string index $node 1]
    set side [string index $node 2]
    if {$k == 3} {
        return [expr {$side eq "N" ? 1.8 : 44.2}]
    }
    return [expr {46.0*($k+1) + ($side eq "P" ? 1.8 : 44.2)}]
}

proc draw_ring_bus {ys} {
    global bus_nodes bus_len
    set i 0
    foreach node $bus_nodes {
        set y  [track_y $ys $i]
        set xt [trunk_x $node]
        set xi [input_of $node]
        # the window holds both ends and stays inside 1..183
        set x1 [expr {max(max($xt,$xi) + 0.5 - $bus_len, min(min($xt,$xi) - 0.5, 183.0 - $bus_len))}]
        set x2 [expr {$x1 + $bus_len}]
        p m3 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
        v3 $xt $y
        p m2 [expr {$xi-0.14}] [expr {$ys+52.6}] [expr {$xi+0.14}] $y
        v2 $xi $y
        incr i
    }
}

proc place {cell x y} {
    box [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

#-------------------------------------------------------------------------------
# converters and drivers over the ring bus
#-------------------------------------------------------------------------------
proc draw_outputs {ys yc yd} {
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {46.0*$k}]
        place conv $x $yc
        place pbuf_drv [expr {$x+4.5}] $yd
        place pbuf_drv [expr {$x+23.5}] $yd
        # node trunks straight up into the converter's inputs
        foreach dx {16.0 35.0} {
            p m4 [expr {$x+$dx-0.2}] [expr {$ys+52.6}] [expr {$x+$dx+0.2}] $yc
        }
    }
    # driver VSS line across the gaps
    p m1 0 [expr {$yd+13.6}] 184.0 [expr {$yd+14.1}]

    # divider clock: PH0's converter output, tap, one inverter
    p nwell 37.0 [expr {$yd-0.2}] 40.0 [expr {$yd+7.2}]
    set ym [inv_tap 38.0 [expr {$yd+3.2}] 2.0 [expr {$yd+9.0}] 1.0]
    p m1 38.03 $yd 38.26 [expr {$yd+3.2}]
    p m1 38.03 [expr {$yd+10.0}] 38.26 [expr {$yd+13.6}]
    p m1 33.2 [expr {$ym-0.145}] 37.5 [expr {$ym+0.145}]
    p m1 38.47 [expr {$yd+10.0}] 38.7 [expr {$yd+11.63}]
    v1 38.585 [expr {$yd+11.5}]
    p m2 38.445 [expr {$yd+11.5}] 38.725 [expr {$yd+14.1}]
}

#-------------------------------------------------------------------------------
# vco: bias, stages, outputs, supply straps and pins
#-------------------------------------------------------------------------------
proc draw_vco {} {
    global conv_h
    set hb  27.0
    set ys  [expr {$hb - 0.5}]
    set yc  [expr {$ys + 66.8}]
    set yd  [expr {$yc + $conv_h}]
    set top [expr {$yd + 14.1}]

    place ring_bias 0 0
    for {set k 0} {$k < 4} {incr k} { place ring_stage [expr {46.0*$k}] $ys }
    draw_ring_bus $ys
    draw_outputs $ys $yc $yd

    # bias lines up into stage 0's tracks
    foreach {x dy} {2.0 1.135 2.8 11.765 3.6 19.435} {
        set y [expr {$ys+$dy}]
        p m3 [expr {$x-0.2}] [expr {$hb-0.3}] [expr {$x+0.2}] $y
        v2 $x $y
        v1 $x $y
    }

    # straps: VSS on m2 and VDDR on m3, both sides
    foreach x {-3.1 186.5} { p m2 [expr {$x-0.5}] 0 [expr {$x+0.5}] $top }
    foreach x {-1.7 185.1} { p m3 [expr {$x-0.5}] 0 [expr {$x+0.5}] [expr {$ys+26.9}] }
    foreach y [list [expr {$ys+0.25}] [expr {$ys+33.55}] [expr {$yc+0.25}] [expr {$yd+13.85}]] {
        p m1 -3.6 [expr {$y-0.25}] 187.0 [expr {$y+0.25}]
        foreach x {-3.1 186.5} { v1 $x $y }
    }
    foreach y [list 0.25 [expr {$ys+26.65}]] {
        p m1 -2.2 [expr {$y-0.25}] 185.6 [expr {$y+0.25}]
        foreach x {-1.7 185.1} { v1 $x $y; v2 $x $y }
    }

    # pins
    pin VSS       m2 -3.6  0 -2.6  1.0
    pin VDDR      m3 -2.2  0 -1.2  1.0
    pin VDD       m1 -1.0  [expr {$yd-0.5}] 0 $yd
    pin VCTRL     m2 59.8  0 60.2  0.4
    pin IB_RING   m2 89.8  0 90.2  0.4
    pin TAIL_HOLD m2 119.8 0 120.2 0.4
    foreach b {0 1 2 3} y {29.05 29.65 30.25 30.85} {
        pin B$b m1 0 [expr {$ys+$y-0.15}] 0.4 [expr {$ys+$y+0.15}]
    }
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {46.0*$k + 23.5 + 5.385}]
        pin PH$k m2 $x [expr {$top-0.3}] [expr {$x+0.28}] $top
        set x [expr {46.0*$k + 4.5 + 5.385}]
        pin PH[expr {$k+4}] m2 $x [expr {$top-0.3}] [expr {$x+0.28}] $top
    }
    pin DIVCLK m2 38.445 [expr {$top-0.3}] 38.725 $top
}

#-------------------------------------------------------------------------------
# build
#-------------------------------------------------------------------------------
foreach {cell draw} {pbuf_drv draw_drv conv draw_conv ring_stage draw_stage
                     ring_bias draw_bias vco draw_vco} {
    file delete -force $cell.mag
    load $cell
    $draw
    save $cell
}
gds write vco.gds
quit -noprompt
