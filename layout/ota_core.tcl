# DEVICES
# w is the total width in um, ng the number of fingers, as in cells/ota_core.cir
set dev {
    M1  {pmos 60   0.5  12}
    M2  {pmos 60   0.5  12}
    M5  {pmos 320  0.5  40}
    M3  {nmos 9.3  0.3  2}
    M4  {nmos 9.3  0.3  2}
    M19 {nmos 0.56 0.3  1}
    M20 {nmos 0.56 0.3  1}
    M21 {nmos 8    1    4}
    M22 {pmos 8    0.5  2}
    M23 {nmos 2    0.5  1}
    M24 {pmos 4    0.5  1}
    M6  {nmos 30   0.3  10}
    M8  {nmos 30   0.3  10}
    M7  {pmos 15   0.5  3}
    M9  {pmos 15   0.5  3}
    M10 {pmos 45   0.5  9}
    M11 {pmos 45   0.5  9}
    M12 {pmos 200  0.3  40}
    M13 {pmos 200  0.3  40}
    M14 {pmos 64   0.5  16}
    M15 {nmos 3    0.3  1}
    M16 {pmos 20   0.3  4}
    M17 {nmos 40   1    8}
    M18 {nmos 1    0.13 1}
    M25 {nmos 3    0.3  1}
    M26 {pmos 1.5  0.5  1}
    M27 {pmos 4.5  0.5  1}
    M28 {pmos 1    0.13 1}
    M29 {pmos 16   0.5  4}
    M30 {nmos 40   1    8}
    M31 {nmos 1    0.13 1}
}
# cap_cmim sides in um, rhigh width and length in um
set cap {C5 40.8 C6 40.8 C9 23.1 C10 23.1}
lappend cap C11 11.5 C12 11.5
set res {R1 {0.5 60} R2 {0.5 60}}
set segments 4
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

# START
begin ota_core

proc hf {name {nf {}}} {
    set wf [fingerw $name]
    set l [length $name]
    if {$nf eq ""} { set nf [fingers $name] }
    set g2dc [expr {$wf < 0.30 ? 0.22 : 0.19}]
    return [expr {$nf * ($l + 2 * $g2dc) / 2 + 0.15}]
}
proc pitch {name} { return [expr {2 * [hf $name 1] - 0.3}] }
proc put {inst name x y {nf {}} {extra {}}} {
    if {$nf eq ""} { set nf [fingers $name] }
    fet $inst [model $name] [fingerw $name] [length $name] $nf $x $y $extra
}

proc gy {args} {
    set m 0
    foreach name $args { set m [expr {max($m, [fingerw $name] / 2 + 0.22)}] }
    return $m
}
set gateE [expr {[gy M7 M10 M14 M22 M24] + 0.9}]
set gateD [expr {[gy M1 M5] + 0.9}]
set gateC [expr {[gy M12 M16] + 0.9}]
set gateB [gy M6 M15 M17 M18 M30 M31]
set gateA [gy M3 M19 M21 M23 M25]

# ROW E: SECOND-STAGE LOADS, N1 SWITCHES, REPLICA SOURCE (one n-well on vdd)
set gap 1.5
set yE 0.0
set sw [expr {max([hf M22], [hf M24])}]
set x22 [expr {-([hf M14] + $gap + $sw)}]
set x10 [expr {$x22 - $sw - $gap - [hf M10]}]
set x7 [expr {$x10 - [hf M10] - $gap - [hf M7]}]
put M14 M14 0 $yE
put M22 M22 $x22 $yE
put M24 M24 [expr {-$x22}] $yE
put M10 M10 $x10 $yE
put M11 M11 [expr {-$x10}] $yE
put M7 M7 $x7 $yE
put M9 M9 [expr {-$x7}] $yE
set edgeE [expr {-$x7 + [hf M7] + 0.9}]
ring n -$edgeE [expr {$yE - $gateE}] $edgeE [expr {$yE + $gateE}]
set ringE [expr {$edgeE + 0.25}]
# vertical trunks
set xn1 $x22
set xo [expr {($x10 + [hf M10] + $x22 - $sw) / 2}]
set xs 0.6
set xg -0.6

foreach {m s d} {M7 vdd outp M10 vdd outp M14 vdd s M11 vdd outn M9 vdd outn} {
    tap $m 0 1.5
    tap $m 1 -1.5
}
tap M22 0 0.5
tap M22 1 -0.5
tap M24 0 -0.5
tap M24 1 0.5
hw m3 [expr {$yE + 1.5}] -$ringE $ringE
hw m3 [expr {$yE + 0.5}] [expr {$x22 - $sw}] [expr {-$x22 + $sw}]
hw m3 [expr {$yE - 0.5}] [expr {$x22 - $sw}] [expr {-$x22 + $sw}]
hw m3 [expr {$yE - 1.5}] [expr {$x7 - [hf M7]}] [expr {$xo + 0.25}]
hw m3 [expr {$yE - 1.5}] [expr {-$x7 + [hf M7]}] [expr {-$xo - 0.25}]
hw m3 [expr {$yE - 1.5}] [expr {-[hf M14]}] [hf M14]
tie -$ringE [expr {$yE + 1.5}]
tie $ringE [expr {$yE + 1.5}]

# channel above row E
set ybp7 [expr {$yE + $gateE + 1.7}]
set yctrl [expr {$ybp7 + 0.8}]
set ybp [expr {$yctrl + 0.8}]
set yvdd [expr {$ybp + 1.2}]
foreach {m y} [list M7 $ybp7 M9 $ybp7 M10 $yctrl M11 $yctrl M14 $ybp] {
    set yg [gtap $m 1]
    via 3 [fv $m x] $yg
    vw m4 [fv $m x] $yg $y
    via 3 [fv $m x] $y
}
set yph1b [gtap M22 1]
set yresetb [gtap M24 1]
hw m3 $ybp7 [expr {$x7 - 0.3}] [expr {-$x7 + 0.3}]
hw m3 $yctrl [expr {$x10 - 0.3}] [expr {-$x10 + 0.3}]

# ROW D: INPUT PAIR, COMMON CENTROID WITH END DUMMIES, TAIL HALVES ON BOTH SIDES
set yD [expr {$yE - $gateE - $gateD - 3.4}]
set units [expr {[fingers M1] / 2}]
set slots [expr {2 * $units + 2}]
set upitch [expr {2 * [hf M1 2] + 0.8}]
set pattern {}
for {set i 0} {$i < 2 * $units} {incr i} { lappend pattern [expr {($i % 4 == 0 || $i % 4 == 3) ? "M1" : "M2"}] }
set pattern [concat D $pattern D]
set i 0
foreach m $pattern {
    set x [expr {($i - ($slots - 1) / 2.0) * $upitch}]
    set u P$i
    put $u M1 $x $yD 2
    if {$m eq "D"} {
        tap $u 2 1.5
        set yg [gtap $u 1]
        vw m3 $x [expr {$yD + 1.5}] $yg 0.3
    } elseif {$m eq "M1"} {
        tap $u 0 0.5
        tap $u 1 1.5
        set yinp [gtap $u 1 0]
    } else {
        tap $u 0 -0.5
        tap $u 1 1.5
        set yinn [gtap $u -1 0]
    }
    incr i
}
set first [expr {[fv P1 x] - [hf M1 2]}]
set last [expr {[fv P[expr {$slots - 2}] x] + [hf M1 2]}]
hw m3 $yinp $first $last
hw m3 $yinn $first $last
hw m3 [expr {$yD + 0.5}] $first $last
hw m3 [expr {$yD - 0.5}] $first $last
set edgeP [expr {[fv P[expr {$slots - 1}] x] + [hf M1 2] + 0.9}]
ring n -$edgeP [expr {$yD - $gateD}] $edgeP [expr {$yD + $gateD}]
set ringP [expr {$edgeP + 0.25}]
tie -$ringP [expr {$yD + 1.5}]
tie $ringP [expr {$yD + 1.5}]

set half5 [expr {[fingers M5] / 2}]
set in5 [expr {$edgeP + 0.9 + 2.0 + 0.9 + 0.9}]
set x5 [expr {$in5 + [hf M5 $half5]}]
set out5 [expr {$x5 + [hf M5 $half5] + 0.9}]
foreach {u s} [list M5a -1 M5b 1] {
    put $u M5 [expr {$s * $x5}] $yD $half5
    tap $u 0 -1.5
    tap $u 1 1.5
    set yg5 [gtap $u 1]
    ring n [expr {$s > 0 ? $in5 - 0.9 : -$out5}] [expr {$yD - $gateD}] [expr {$s > 0 ? $out5 : -$in5 + 0.9}] [expr {$yD + $gateD}]
    hw m3 [expr {$yD - 1.5}] [expr {$s * ($in5 - 1.15)}] [expr {$s * ($out5 + 0.25)}]
    tie [expr {$s * ($in5 - 1.15)}] [expr {$yD - 1.5}]
    tie [expr {$s * ($out5 + 0.25)}] [expr {$yD - 1.5}]
    set xb [expr {$s * ($x5 - 2.0)}]
    via 3 $xb $yg5
    vw m4 $xb $yg5 $ybp
    via 3 $xb $ybp
    set xv [expr {$s * ($out5 - 2.0)}]
    via 3 $xv [expr {$yD - 1.5}]
    vw m4 $xv [expr {$yD - 1.5}] $yvdd
    via 3 $xv $yvdd
}
hw m3 [expr {$yD + 1.5}] [expr {-$out5 - 0.25}] [expr {$out5 + 0.25}]
hw m3 $ybp [expr {-$x5 + 1.7}] [expr {$x5 - 1.7}]
hw m3 $yvdd [expr {-$out5 + 1.5}] [expr {$out5 - 1.5}] 0.8
foreach s {-1 1} {
    set xv [expr {$s * ($edgeE - 0.5)}]
    via 3 $xv [expr {$yE + 1.5}]
    vw m4 $xv [expr {$yE + 1.5}] $yvdd
    via 3 $xv $yvdd
}

# ROW F: LOADS OF THE SECOND-STAGE SLICE, ABOVE THE CHANNEL (own n-well on vdd)
set gateF [expr {[gy M26 M27 M28 M29] + 0.9}]
set yF [expr {$yvdd + 1.0 + 0.5 + $gateF}]
set x25 [expr {-[hf M21] - [hf M23] - [hf M25] - 1.0 + 2 * [hf M21] + 2 * [hf M23] + 2.0 + [hf M25]}]
set x26 [expr {$x25 - [pitch M25] / 2}]
set x27 [expr {$x26 + [hf M26] + 1.2 + [hf M27]}]
set x28 [expr {$x27 + [hf M27] + 1.2 + [hf M28]}]
put M26 M26 $x26 $yF
put M27 M27 $x27 $yF
put M28 M28 $x28 $yF
set xsk -3.0
set x29 [expr {$xsk + [pitch M29] * ([fingers M29] / 2.0 - 1)}]
put M29 M29 $x29 $yF
tap M29 0 0.21
tap M29 1 -0.21
hw m3 [expr {$yF - 0.21}] [expr {$x29 - [hf M29]}] [expr {$x29 + [hf M29]}] 0.2
set yb29 [gtap M29 1]
set xb29 [col M29 3]
via 3 $xb29 $yb29
vw m4 $xb29 $ybp $yb29
via 3 $xb29 $ybp
via 3 $xsk [expr {$yF - 0.21}] 0.2
set f1 [expr {$x29 - [hf M29] - 0.9}]
set f2 [expr {$x28 + [hf M28] + 0.9}]
ring n $f1 [expr {$yF - $gateF}] $f2 [expr {$yF + $gateF}]
foreach m {M26 M27 M28} {
    tap $m 0 -0.21
    tap $m 1 0.21
}
hw m3 [expr {$yF + 0.21}] [expr {$x29 - [hf M29]}] [expr {$f2 + 0.25}] 0.2
hw m3 [expr {$yF - 0.21}] [expr {$x26 - [hf M26]}] [expr {$x28 + [hf M28]}] 0.2
tie [expr {$f2 + 0.25}] [expr {$yF + 0.21}]
via 3 [expr {$f2 + 0.25}] [expr {$yF + 0.21}]
vw m4 [expr {$f2 + 0.25}] $yvdd [expr {$yF + 0.21}]
via 3 [expr {$f2 + 0.25}] $yvdd
set y26 [gtap M26 1]
via 3 $x26 $y26
via 3 $x26 [expr {$yF - 0.21}] 0.2
vw m4 $x26 $ybp7 $y26
set yvctrl [gtap M27 1]
set ypdb [gtap M28 1]

# ROW C: RC DEVICES AND MRCR, THREE N-WELLS TIED TO THEIR SOURCES
set yC [expr {$yD - $gateD - $gateC - 3.4}]
set e16 [expr {[hf M16] + 0.9}]
set in12 [expr {$e16 + 0.9 + 2.0 + 0.9 + 0.9}]
set x12 [expr {$in12 + [hf M12]}]
set out12 [expr {$x12 + [hf M12] + 0.9}]
put M16 M16 0 $yC
ring n -$e16 [expr {$yC - $gateC}] $e16 [expr {$yC + $gateC}]
tap M16 0 1.5
tap M16 1 -1.5
hw m3 [expr {$yC + 1.5}] [expr {-$e16 - 0.25}] [expr {$e16 + 0.25}]
hw m3 [expr {$yC - 1.5}] [expr {-[hf M16]}] [hf M16]
tie [expr {-$e16 - 0.25}] [expr {$yC + 1.5}]
tie [expr {$e16 + 0.25}] [expr {$yC + 1.5}]
foreach {u s} {M12 -1 M13 1} {
    put $u $u [expr {$s * $x12}] $yC
    tap $u 0 1.5
    tap $u 1 -1.5
    gtap $u 1 0
    ring n [expr {$s > 0 ? $in12 - 0.9 : -$out12}] [expr {$yC - $gateC}] [expr {$s > 0 ? $out12 : -$in12 + 0.9}] [expr {$yC + $gateC}]
    hw m3 [expr {$yC + 1.5}] [expr {$s * ($in12 - 1.15)}] [expr {$s * ($out12 + 0.25)}]
    hw m3 [expr {$yC - 1.5}] [expr {$s * $in12}] [expr {$s * ($out12 - 0.9)}]
    tie [expr {$s * ($in12 - 1.15)}] [expr {$yC + 1.5}]
    tie [expr {$s * ($out12 + 0.25)}] [expr {$yC + 1.5}]
}
gtap M16 1 0
set ygC [expr {$yC + [fv M16 gate]}]
hw m3 $ygC [expr {-$out12 + 0.9}] [expr {$out12 - 0.9}]
via 3 $xg [expr {$yC - 1.5}]
vw m4 $xg [expr {$yC - 1.5}] $ygC
via 3 $xg $ygC
set xz [expr {-$x12 + 3.0}]

# ROW B: M6 AND M8 INTERDIGITATED, M6R AT THE CENTRE (inside the substrate ring)
set nwC [expr {$yC - $gateC - 0.9}]
set ptop [expr {$nwC - 2.0}]
set yB [expr {$ptop - $gateB - 1.3}]
set n6 [expr {[fingers M6] / 2}]
set bpitch [expr {2 * [hf M6 2] + 0.7}]
set order {}
for {set i 0} {$i < $n6} {incr i} { lappend order [expr {$i % 2 ? "M8" : "M6"}] }
set order [concat $order M15 [lmap m [lreverse $order] {expr {$m eq "M6" ? "M8" : "M6"}}]]
set i 0
foreach m $order {
    set x [expr {($i - $n6) * $bpitch}]
    if {$m eq "M15"} {
        put M15 M15 $x $yB
        tap M15 1 0
        set c0 [col M15 0]
        set ys [expr {$yB + [fv M15 gate] + 0.6}]
        rect m2 [expr {$c0 - 0.1}] [expr {$yB + 0.5}] [expr {$c0 + 0.1}] [expr {$ys + 0.15}]
        rect m2 [expr {$c0 - 0.1}] [expr {$yB + [fv M15 gate] - 0.145}] [expr {$x + 0.1}] [expr {$ys + 0.15}]
        pad via2 $c0 $ys 0.2
        hw m3 $ys [expr {$c0 - 0.15}] [expr {$xs + 0.2}]
        via 3 $xs $ys 0.3
    } else {
        set u B$i
        put $u $m $x $yB 2
        tap $u 1 0
        if {$m eq "M6"} {
            tap $u 0 0.6
            gtap $u 1 0
        } else {
            tap $u 0 -0.6
            gtap $u -1 0
        }
    }
    incr i
}
set edgeB [expr {$n6 * $bpitch + [hf M6 2]}]
set ygB [expr {$yB + [fv B0 gate]}]
hw m3 $ygB -$edgeB $edgeB
hw m3 [expr {$yB - [fv B0 gate]}] -$edgeB $edgeB
set lo [expr {min($xo, -$edgeB) - 0.25}]
hw m3 [expr {$yB + 0.6}] $lo $edgeB 0.24
hw m3 [expr {$yB - 0.6}] -$edgeB [expr {-$lo}] 0.24

# Ir sink mirror: M17 on the left, its diode M30 on the right, then the power-down switches
set x17 [expr {$lo - 0.6 - [hf M17]}]
set x30 [expr {-$lo + 0.6 + [hf M30]}]
put M17 M17 $x17 $yB
put M30 M30 $x30 $yB
tap M17 0 0
tap M17 1 0.6
tap M30 0 0
tap M30 1 -0.6
hw m3 [expr {$yB + 0.6}] [expr {$x17 - [hf M17]}] [expr {$x17 + [hf M17]}] 0.24
hw m3 [expr {$yB - 0.6}] [expr {$x30 - [hf M30]}] [expr {$x30 + [hf M30]}] 0.24
set ysk [gtap M17 1]
gtap M30 1
via 3 $x30 $ysk
vw m4 $x30 [expr {$yB - 0.6}] $ysk
via 3 $x30 [expr {$yB - 0.6}] 0.3
set xg17 [expr {$x17 + 2.0}]
via 3 $xg17 [expr {$yB + 0.6}] 0.3
vw m4 $xg17 [expr {$yB + 0.6}] $ygC
via 3 $xg17 $ygC
stack [expr {$x17 - 2.0}] $ysk 3 5
stack [expr {$x30 + 2.0}] $ysk 3 5
set x31 [expr {$x30 + [hf M30] + 1.5 + [hf M31]}]
set x18 [expr {$x31 + [hf M31] + 1.8 + [hf M18]}]
put M31 M31 $x31 $yB {} {viasrc 0 viadrn 0}
put M18 M18 $x18 $yB {} {viasrc 0 viadrn 0}
hw m3 $yB [expr {$x17 - [hf M17]}] [expr {[col M18 0] - 0.62}] 0.24
# narrow switches: source and drain leave on Metal1
foreach u {M31 M18} {
    set c0 [col $u 0]
    rect m1 [expr {$c0 - 0.82}] [expr {$yB - 0.2}] $c0 [expr {$yB + 0.2}]
    stack [expr {$c0 - 0.62}] $yB 1 3
    set c1 [col $u 1]
    set xd [expr {$c1 + 0.62}]
    rect m1 $c1 [expr {$yB - 0.2}] [expr {$xd + 0.2}] [expr {$yB + 0.2}]
    rect m1 [expr {$xd - 0.2}] [expr {$yB - 1.1}] [expr {$xd + 0.2}] [expr {$yB + 0.2}]
    stack $xd [expr {$yB - 0.9}] 1 4
    set yd [expr {$u eq "M31" ? $ysk : $ygC}]
    vw m4 $xd [expr {$yB - 0.9}] $yd
    if {$u eq "M31"} { via 4 $xd $yd } else { via 3 $xd $yd 0.3 }
}
set ypd [gtap M31 1]
gtap M18 1
hw m3 $ypd [fv M31 x] [fv M18 x]
hw m3 $ygC [expr {-$out12 + 0.9}] [expr {[col M18 1] + 0.82}]
hw m5 $ysk [expr {$x17 - 2.2}] [expr {[col M31 1] + 0.82}] 0.4
vw m4 $xsk $ysk [expr {$yF - 0.21}]
via 4 $xsk $ysk
# vss of row B up to the substrate ring
set xj [expr {-[hf M21] - [hf M23] - [hf M25] - 1.0 - 0.6}]
via 3 $xj $yB 0.3
vw m4 $xj $yB [expr {$ptop + 0.25}]
stack $xj [expr {$ptop + 0.25}] 1 4

# ROW A: N1 LOADS, CROSS-COUPLED PAIR, N1 SWITCHES, SENSE RESISTORS
set yA [expr {$yB - $gateB - $gateA - 1.2}]
set x19 [expr {$xn1 + [pitch M19] / 2 + 0.42}]
put M19 M19 $x19 $yA {} {viasrc 0 viadrn 0}
put M20 M20 [expr {-$x19}] $yA {} {viasrc 0 viadrn 0}
set avail [expr {-$x19 - [hf M19] - 0.8}]
set x3 [expr {-$avail + [hf M3]}]
put M3 M3 $x3 $yA
put M4 M4 [expr {-$x3}] $yA
set start [expr {-([hf M21] + [hf M23] + [hf M25] + 1.0)}]
set x21 [expr {$start + [hf M21]}]
set x23 [expr {$start + 2 * [hf M21] + 1.0 + [hf M23]}]
set x25 [expr {$x23 + [hf M23] + 1.0 + [hf M25]}]
put M21 M21 $x21 $yA
put M23 M23 $x23 $yA
put M25 M25 $x25 $yA
# n1p on top, vss in the middle, n1n below
tap M3 0 0.6
tap M3 1 0
tap M4 0 -0.6
tap M4 1 0
tap M21 0 -0.6
tap M21 1 0.6
tap M23 0 0.6
tap M23 1 -0.6
set ycm [gtap M3 1]
gtap M4 1
set yph1 [gtap M21 1]
set yreset [gtap M23 1]
# slice of the second stage: cm1 gate from below, bp7 drain up its own trunk
tap M25 1 0
set y25 [gtap M25 -1]
stack $x25 $y25 3 5
rect m5 [expr {$x25 - 0.2}] $y25 [expr {$x25 + 0.2}] $ycm
set xb7 [col M25 0]
pad via2 $xb7 [expr {$yA + 1.1}] 0.2
rect m3 [expr {$xb7 - 0.15}] [expr {$yA + 0.93}] [expr {$xb7 + 0.15}] [expr {$yA + 1.6}]
via 3 $xb7 [expr {$yA + 1.3}]
vw m4 $xb7 [expr {$yA + 1.3}] $ybp7
via 3 $xb7 $ybp7
# M19 and M20 (one narrow finger each)
foreach {u s} {M19 -1 M20 1} {
    set xu [fv $u x]
    set yg [expr {$yA + $s * [fv $u gate]}]
    rect m2 [expr {$xu - 0.1}] $yg [expr {$xu + 0.1}] [expr {$yA + $s * 0.8}]
    pad via2 $xu [expr {$yA + $s * 0.6}] 0.2
    # vss column inwards, n1 column outwards to its trunk, both on Metal1
    set cv [col $u [expr {$s < 0 ? 1 : 0}]]
    set xv [expr {$cv - $s * 0.42}]
    set hm [expr {min(0.4, 2 * ([fv $u gate] - 0.31))}]
    rect m1 $cv [expr {$yA - $hm / 2}] [expr {$xv - $s * 0.2}] [expr {$yA + $hm / 2}]
    via 1 $xv $yA $hm 0.4
    pad via2 $xv $yA 0.2
    set ct [col $u [expr {$s < 0 ? 0 : 1}]]
    set xt [expr {$ct + $s * 0.42}]
    rect m1 $ct [expr {$yA - $hm / 2}] [expr {$xt + $s * 0.2}] [expr {$yA + $hm / 2}]
    via 1 $xt $yA $hm 0.4
    via 2 $xt $yA
    rect m3 [expr {$xt - 0.2}] $yA [expr {$xt + 0.2}] [expr {$yA - $s * 0.6}]
}
hw m3 $yA [expr {[col M19 1] + 0.22}] [expr {[col M20 0] - 0.22}] 0.24
hw m3 [expr {$yA - 0.6}] [expr {$x19 - 0.2}] [expr {-$xn1 + 0.2}] 0.24
lassign [dict get $res R1] rw rl
set lseg [expr {double($rl) / $segments}]
set hx [expr {$lseg / 2 + 0.28}]
set xR [expr {-max(-$x17 + [hf M17], [col M18 1] + 0.82) - 1.5 - $hx - 0.2}]
hw m3 [expr {$yA + 0.6}] [expr {$xR + $hx - 0.15}] [expr {-$x19 + 0.2}] 0.24
via 3 $xj $yA
vw m4 $xj $yA $yB
via 3 $xj $yB

# SENSE RESISTORS: four series bars each, R1 left and R2 right
set rcell [gen rhigh w $rw l $lseg bar 0 guard 0 vias 0 doports 0]
foreach s {-1 1} {
    set xc [expr {-$s * $xR}]
    for {set k 0} {$k < $segments} {incr k} {
        set y [expr {$yA + 1.5 * $k}]
        place $rcell $xc $y 90
        if {$k > 0} {
            set xl [expr {($k % 2) ? $xc + $s * $hx : $xc - $s * $hx}]
            rect m1 [expr {$xl - 0.15}] [expr {$y - 1.5}] [expr {$xl + 0.15}] $y
        }
    }
    set xt [expr {$xc - $s * $hx}]
    # n1 end at the bottom bar, cm1 end at the top bar
    stack $xt $yA 1 3
    rect m3 [expr {$xt - 0.15}] [expr {$yA - 0.15}] [expr {$xt + 0.15}] [expr {$yA - $s * 0.6}]
    set ytop [expr {$yA + 1.5 * ($segments - 1)}]
    stack $xt $ytop 1 5
}
hw m5 $ytop [expr {$xR + $hx - 0.2}] [expr {-$xR - $hx + 0.2}] 0.4
hw m3 [expr {$yA - 0.6}] [expr {-$xR - $hx + 0.15}] [expr {-$xn1 + 0.2}] 0.24
stack $x3 $ycm 3 5
stack [expr {-$x3}] $ycm 3 5
hw m5 $ycm [expr {$x3 - 0.2}] [expr {-$x3 + 0.2}] 0.4

# SUBSTRATE RING
set pbot [expr {$yA - $gateA - 1.05}]
set pin [expr {-$xR + $hx + 1.2}]
ring p -$pin $pbot $pin $ptop
set ringB [expr {$pin + 0.25}]
hw m3 $yB -$ringB [expr {[col M18 0] + 0.1}] 0.24
tie -$ringB $yB

# FEEDFORWARD CAPACITORS: C11 over R1 and C12 over R2, n1 on the Metal5 plate, cm1 on the top plate
set side [dict get $cap C11]
set lcell [gen cap_cmim w $side l $side doports 0]
set plate [expr {$side / 2 + 0.6}]
set yL [expr {$pbot + 0.3 + $plate}]
foreach s {-1 1} {
    set xc [expr {-$s * $xR}]
    set xt [expr {$xc - $s * $hx}]
    place $lcell $xc $yL
    # n1 end of the resistor up to the plate
    stack $xt $yA 3 5
    rect m5 [expr {$xc - $s * ($plate - 0.1)}] [expr {$yA - 0.3}] [expr {$xt - $s * 0.2}] [expr {$yA + 0.3}]
    # top plate across to the cm1 strip
    set xv [expr {$xt - $s * 0.9}]
    pad m5 $xv $ytop 1.1
    pad via5 $xv $ytop 0.9
    rect m6 $xc [expr {$ytop - 1.0}] [expr {$xv - $s * 1.0}] [expr {$ytop + 1.0}]
}

# TRUNKS
foreach {x ys} [list $xn1 [list $yA [expr {$yA + 0.6}] $ygB [expr {$yC + 1.5}] [expr {$yD + 0.5}] [expr {$yE - 0.5}]] \
        [expr {-$xn1}] [list $yA [expr {$yA - 0.6}] [expr {$yB - [fv B0 gate]}] [expr {$yC + 1.5}] [expr {$yD - 0.5}] [expr {$yE + 0.5}]] \
        $xs [list [expr {$yB + [fv M15 gate] + 0.6}] [expr {$yC + 1.5}] [expr {$yE - 1.5}]]] {
    foreach y $ys { via 3 $x $y 0.3 }
    vw m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# CAPACITORS: Cc and output capacitor pairs below the substrate ring
set yCap [expr {$pbot - 0.5 - 6.0}]
set ystrip [expr {$yCap + 1.5}]
set yisl [expr {$yCap + 4.0}]
foreach {cc co s} {C5 C9 -1 C6 C10 1} {
    set side [dict get $cap $cc]
    set n [expr {int(ceil($side / 30.0))}]
    set us [expr {$side / $n}]
    set ucell [gen cap_cmim w $us l $us doports 0]
    set cs [expr {$us + 1.2}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            place $ucell [expr {$s * (1.2 + ($i + 0.5) * $cs)}] [expr {$yCap - ($j + 0.5) * $cs}]
        }
    }
    # join the top plates between units
    set xa [expr {$s * 1.2}]
    set xb [expr {$s * (1.2 + $n * $cs)}]
    for {set i 1} {$i < $n} {incr i} {
        set xm [expr {$s * (1.2 + $i * $cs)}]
        rect m6 [expr {$xm - $cs / 2 + $us / 2 - 0.2}] [expr {$yCap - 0.8}] [expr {$xm + $cs / 2 - $us / 2 + 0.2}] [expr {$yCap - $n * $cs + 0.8}]
        set ym [expr {$yCap - $i * $cs}]
        rect m6 [expr {$xa + $s * 0.8}] [expr {$ym - $cs / 2 + $us / 2 - 0.2}] [expr {$xb - $s * 0.8}] [expr {$ym + $cs / 2 - $us / 2 + 0.2}]
    }
    # Cc top plate (z) up to its island, bottom plate (out) up to the strip
    set xzs [expr {$s * $xz}]
    rect m6 [expr {$xzs - 1.0}] [expr {$yCap - 0.8}] [expr {$xzs + 1.0}] [expr {$yisl + 1.2}]
    rect m5 [expr {$xzs - 1.2}] [expr {$yisl - 1.2}] [expr {$xzs + 1.2}] [expr {$yisl + 1.2}]
    pad via5 $xzs $yisl 0.9
    via 4 $xzs [expr {$yisl + 0.8}]
    set xos [expr {$s * -$xo}]
    rect m5 [expr {$xos - 1.0}] [expr {$yCap - 0.3}] [expr {$xos + 1.0}] $ystrip
    via 4 $xos $ystrip
    # output capacitor
    set side9 [dict get $cap $co]
    set cs9 [expr {$side9 + 1.2}]
    set x9 [expr {$s * (1.2 + $n * $cs + 3.0 + $cs9 / 2)}]
    place [gen cap_cmim w $side9 l $side9 doports 0] $x9 [expr {$yCap - $cs9 / 2}]
    set x9t [expr {$x9 - $s * ($cs9 / 2 - 2.5)}]
    rect m6 [expr {$x9t - 1.0}] [expr {$yCap - 0.8}] [expr {$x9t + 1.0}] [expr {$ystrip + 0.8}]
    pad via5 $x9t $ystrip 0.9
    rect m5 [expr {$x9t + $s * 1.2}] [expr {$ystrip - 0.8}] [expr {$xos + $s * 1.0}] [expr {$ystrip + 0.8}]
    # bottom plate to the substrate ring
    set xv [expr {$x9 + $s * ($cs9 / 2 + 0.8)}]
    rect m5 [expr {$x9 + $s * ($cs9 / 2 - 0.3)}] [expr {$yCap - 2.0}] [expr {$xv + $s * 0.5}] [expr {$yCap - 0.4}]
    via 4 $xv [expr {$yCap - 1.2}]
    vw m4 $xv [expr {$yCap - 1.2}] [expr {$yCap + 5.5}]
    via 3 $xv [expr {$yCap + 5.5}]
    hw m3 [expr {$yCap + 5.5}] $xv [expr {$s * $ringB}] 0.4
    vw m3 [expr {$s * $ringB}] [expr {$yCap + 5.5}] [expr {$pbot - 0.25}]
    tie [expr {$s * $ringB}] [expr {$pbot - 0.25}]
    # trunks
    vw m4 [expr {$s * -$xo}] $ystrip [expr {$yB + 0.6 * -$s}]
    foreach y [list [expr {$yB - 0.6 * $s}] [expr {$yE - 1.5}]] { via 3 [expr {$s * -$xo}] $y }
    vw m4 [expr {$s * -$xo}] [expr {$yB - 0.6 * $s}] [expr {$yE - 1.5}]
    vw m4 $xzs [expr {$yisl + 0.8}] [expr {$yC - 1.5}]
    via 3 $xzs [expr {$yC - 1.5}]
}

# PORTS, in the order of the .subckt line
set ports [list \
    vdd m3 0 $yvdd \
    vss m3 [expr {-$ringB + 1.0}] $yB \
    inp m3 0 $yinp \
    inn m3 0 $yinn \
    outp m4 $xo [expr {($yB + $yC) / 2}] \
    outn m4 [expr {-$xo}] [expr {($yB + $yC) / 2}] \
    ctrl m3 0 $yctrl \
    bp m3 [expr {$x5 - 4.0}] $ybp \
    vctrl m3 [expr {[fv M27 x] + 0.15}] $yvctrl \
    pd m3 [expr {$x18 + 0.15}] $ypd \
    pd_b m3 [expr {[fv M28 x] + 0.15}] $ypdb \
    ph1 m3 [expr {$x21 + 0.35}] $yph1 \
    ph1_b m3 [expr {$x22 + 0.35}] $yph1b \
    reset m3 [expr {$x23 + 0.15}] $yreset \
    reset_b m3 [expr {-$x22 + 0.15}] $yresetb \
    cm1 m3 [expr {$xR + $hx + 0.15}] [expr {$yA + 1.5 * ($segments - 1)}] \
    loadgate m3 [expr {$x3 + 0.35}] $ycm]

# OUTPUT
finish ota_core $ports $out
cover_resistors $out/ota_core.gds
quit -noprompt
