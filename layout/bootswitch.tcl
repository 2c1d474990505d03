# DEVICES
# w is the total width in um, ng the number of fingers, as in cells/bootswitch.cir
set dev {
    M1  {nmos 20   0.13 8}
    M2  {nmos 4    0.13 2}
    M3  {pmos 4    0.13 2}
    M4  {pmos 4.5  0.26 2}
    M5  {pmos 1    0.13 1}
    M6  {nmos 1.2  0.13 1}
    M7  {nmos 0.15 0.13 1}
    M8  {nmos 2    0.13 2}
    M9  {nmos 6    0.13 2}
    M10 {nmos 2    0.13 1}
}
set boost 17.0
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# START
begin bootswitch

proc hf {name} {
    set wf [fingerw $name]
    set g2dc [expr {$wf < 0.30 ? 0.22 : 0.19}]
    return [expr {[fingers $name] * ([length $name] + 2 * $g2dc) / 2 + 0.15}]
}
proc put {name x y} { fet $name [model $name] [fingerw $name] [length $name] [fingers $name] $x $y }

# TRUNKS: one vertical Metal4 line a net, right of the devices; every track runs right to its trunk
# link and gate on their own, 2 um from any other trunk, near the devices
set nets {link gate bottom top close release open cascode vss vdd}
set trunk0 9.8
set k 0
foreach net [lrange $nets 2 end] {
    set trunk($net) [expr {$trunk0 + 0.8 * $k}]
    incr k
}
set trunk(link) 5.0
set trunk(gate) 7.4
foreach net $nets { set reach($net) {} }
# Metal3 track from x to the trunk of net at y
proc track {net x y {w 0.3}} {
    global trunk reach
    hw m3 $y [expr {$x - 0.15}] [expr {$trunk($net) + 0.2}] $w
    via 3 $trunk($net) $y [expr {$w < 0.3 ? $w : 0.4}]
    lappend reach($net) $y
}
# via2 off past the middle line of the gate contacts, with its track
proc gvia {inst side off net} {
    set y [expr {[fv $inst y] + $side * ([fv $inst gate] + $off)}]
    pad via2 [fv $inst x] $y 0.2
    track $net [expr {[fv $inst x] - 0.15}] $y
}
# source and drain columns of one parity to a track at dy
# one-micron fingers take 0.2 um tracks at 0.21 um, which keep Via2 inside the columns
proc sd {inst parity dy net {w 0.3}} {
    tap $inst $parity $dy
    set x [lindex [cols $inst $parity] 0]
    track $net $x [expr {[fv $inst y] + $dy}] $w
}
proc gate {inst net} {
    set y [gtap $inst 1 0]
    track $net [expr {[fv $inst x] - [fv $inst half] + 0.15}] $y
}

# ISOLATED P-WELL: p-well over nBuLay inside an n-well ring (Magic's dnwell)
# box x1 y1 x2 y2 holds the devices; a p tap ring around it ties the well, an n tap ring outside that
# n tap ring without the n-well fill of ring
proc ntaps {x1 y1 x2 y2} {
    set b 0.5
    set s 0.15
    foreach {a1 b1 a2 b2} [list [expr {$x1-$b}] [expr {$y1-$b}] [expr {$x2+$b}] $y1 \
            [expr {$x1-$b}] $y2 [expr {$x2+$b}] [expr {$y2+$b}] \
            [expr {$x1-$b}] $y1 $x1 $y2 $x2 $y1 [expr {$x2+$b}] $y2] {
        rect nsd $a1 $b1 $a2 $b2
    }
    foreach {a1 b1 a2 b2} [list [expr {$x1-$b+$s}] [expr {$y1-$b+$s}] [expr {$x2+$b-$s}] [expr {$y1-$s}] \
            [expr {$x1-$b+$s}] [expr {$y2+$s}] [expr {$x2+$b-$s}] [expr {$y2+$b-$s}] \
            [expr {$x1-$b+$s}] [expr {$y1-$b+$s}] [expr {$x1-$s}] [expr {$y2+$b-$s}] \
            [expr {$x2+$s}] [expr {$y1-$b+$s}] [expr {$x2+$b-$s}] [expr {$y2+$b-$s}]] {
        rect m1 [expr {$a1-0.05}] [expr {$b1-0.05}] [expr {$a2+0.05}] [expr {$b2+0.05}]
        rect nsc $a1 $b1 $a2 $b2
    }
}
proc isowell {x1 y1 x2 y2} {
    ring p $x1 $y1 $x2 $y2
    set n1 [expr {$x1 - 0.5 - 0.8}]
    set m1 [expr {$y1 - 0.5 - 0.8}]
    set n2 [expr {$x2 + 0.5 + 0.8}]
    set m2 [expr {$y2 + 0.5 + 0.8}]
    set d 0.3
    foreach {a1 b1 a2 b2} [list [expr {$n1-0.5-$d}] [expr {$m1-0.5-$d}] [expr {$n2+0.5+$d}] [expr {$m1+$d}] \
            [expr {$n1-0.5-$d}] [expr {$m2-$d}] [expr {$n2+0.5+$d}] [expr {$m2+0.5+$d}] \
            [expr {$n1-0.5-$d}] [expr {$m1-0.5-$d}] [expr {$n1+$d}] [expr {$m2+0.5+$d}] \
            [expr {$n2-$d}] [expr {$m1-0.5-$d}] [expr {$n2+0.5+$d}] [expr {$m2+0.5+$d}]] {
        rect nwell $a1 $b1 $a2 $b2
    }
    ntaps $n1 $m1 $n2 $m2
    rect pwell [expr {$n1+$d}] [expr {$m1+$d}] [expr {$n2-$d}] [expr {$m2-$d}]
    rect dnwell [expr {$n1-0.7}] [expr {$m1-0.7}] [expr {$n2+0.7}] [expr {$m2+0.7}]
    return [list [expr {$x2 + 0.25}] [expr {$n2 + 0.25}]]
}

# ISOLATED WELL OF CASCODE: M9, BELOW THE WELL OF BOTTOM
# both wells are as wide as M1 and M2 side by side and share a side of their n rings
set xW [expr {2 * [hf M1] + 0.6 + 2 * [hf M2] + 0.9}]
set y9 0.0
put M9 [expr {[hf M9] + 1.0}] $y9
sd M9 0 -0.6 cascode
sd M9 1 0.6 gate
gate M9 vdd
set wellC [isowell -0.9 [expr {$y9 - 1.72 - 0.5}] $xW [expr {$y9 + 1.72 + 0.6}]]
lassign $wellC pC nC
tie $pC [expr {$y9 - 0.6}]
tie $nC [expr {$y9 + 1.72}]

# ISOLATED WELL OF BOTTOM: M1 AND M2 SIDE BY SIDE, M7 ABOVE, NEXT TO THE N-WELL
set topC [expr {$y9 + 1.72 + 0.6}]
set yB [expr {$topC + 3.1 + [fingerw M1] / 2 + 0.22 + 0.6}]
put M1 [hf M1] $yB
put M2 [expr {2 * [hf M1] + 0.6 + [hf M2]}] $yB
tap M1 0 0.6
tap M1 1 -0.6
tap M2 0 0.6
hw m3 [expr {$yB + 0.6}] [expr {[col M1 0] - 0.15}] [expr {[col M2 2] + 0.15}]
hw m3 [expr {$yB - 0.6}] [expr {[col M1 1] - 0.15}] [expr {[col M1 7] + 0.15}]
sd M2 1 -0.6 bottom
set yg [gtap M1 1]
gtap M2 1
rect m3 [fv M1 x] [expr {$yg - 0.4}] [fv M2 x] [expr {$yg + 0.15}]
track gate [fv M2 x] $yg
set y7 [expr {$yB + [fv M1 gate] + 1.3}]
fet M7 nmos [fingerw M7] [length M7] 1 1.0 $y7 {viasrc 0 viadrn 0}
# M7 is 0.15 um wide: drain and source leave on Metal1, the drain up to its own track
set c0 [expr {[col M7 0] - 0.62}]
set c1 [expr {[col M7 1] + 0.62}]
# Metal1 no taller than the contacts, clear of the gate pads
rect m1 [expr {$c0 - 0.2}] [expr {$y7 - 0.08}] [col M7 0] [expr {$y7 + 0.08}]
rect m1 [col M7 1] [expr {$y7 - 0.08}] [expr {$c1 + 0.2}] [expr {$y7 + 0.08}]
stack $c0 $y7 1 3
stack $c1 $y7 1 3
vw m3 $c0 $y7 [expr {$y7 + 0.6}] 0.3
track link $c0 [expr {$y7 + 0.6}]
track bottom $c1 $y7
gvia M7 -1 0.2 gate
set wellB [isowell -0.9 [expr {$yB - [fv M1 gate] - 0.6}] $xW [expr {$y7 + 1.4}]]
lassign $wellB pB nB
tie $pB [expr {$yB - 0.6}]
set topB [expr {$y7 + 1.4}]

# N-WELL OF TOP: M3, M4 AND M5
set topN [expr {$topB + 0.5 + 0.8 + 0.5 + 0.3}]
set y3 [expr {$topN + 2.6 + 0.4 + 0.5 + 0.9 + 1.22 + 0.2}]
put M3 [expr {[hf M3] + 1.0}] $y3
sd M3 0 0.6 top
sd M3 1 -0.6 vdd
gate M3 gate
set y4 [expr {$y3 + 1.22 + 0.5 + 1.345 + 0.2}]
put M4 [expr {[hf M4] + 1.0}] $y4
sd M4 0 0.6 top
sd M4 1 -0.6 gate
gate M4 link
set y5 [expr {$y4 + 1.345 + 0.5 + 0.72 + 0.5}]
put M5 [expr {[hf M5] + 1.0}] $y5
sd M5 0 0.21 link 0.2
sd M5 1 -0.21 top 0.2
gvia M5 1 0.15 gate
set w1 [expr {$y3 - 1.22 - 0.5}]
set w2 [expr {$y5 + 0.72 + 0.35 + 0.5}]
ring n 0.2 $w1 4.0 $w2
tie 4.25 [expr {$y3 + 0.6}]

# SUBSTRATE: M6, M8 AND M10 INSIDE A TAP RING ON VSS
set y6 [expr {$w2 + 0.9 + 2.0 + 1.2 + 0.82 + 0.3}]
put M6 [expr {[hf M6] + 1.0}] $y6
sd M6 0 0.3 link
sd M6 1 -0.3 bottom
gvia M6 1 0.15 close
set y8 [expr {$y6 + 0.82 + 0.5 + 0.72 + 0.5}]
put M8 [expr {[hf M8] + 1.0}] $y8
sd M8 0 0.21 vss 0.2
sd M8 1 -0.21 bottom 0.2
gvia M8 1 0 release
set y10 [expr {$y8 + 0.72 + 0.5 + 1.22 + 0.5}]
put M10 [expr {[hf M10] + 1.0}] $y10
sd M10 0 0.6 cascode
sd M10 1 -0.6 vss
gvia M10 1 0 open
set s1 [expr {$y6 - 0.82 - 0.7}]
set s2 [expr {$y10 + 1.22 + 0.7}]
ring p 0.2 $s1 4.0 $s2
tie 4.25 [expr {$y10 - 0.6}]

# LOGIC: X1 X3 X2 X4 in one row of kit cells, outputs on the right
set yS [expr {$s2 + 0.5 + 1.0}]
set xX1 0.0
set xX3 1.92
set xX2 4.32
set xX4 6.72
place sg13g2_nor2_1 $xX1 $yS
place sg13g2_nand2b_1 $xX3 $yS
place sg13g2_and2_1 $xX2 $yS
place sg13g2_inv_1 $xX4 $yS
# a pin from Metal1 to a Metal3 pad, upright where a neighbour is close
proc pin {x y {upright 0}} {
    pad via1 $x $y 0.2
    pad m2 $x $y 0.4
    pad via2 $x $y 0.2
    set a [expr {$upright ? 0.15 : 0.25}]
    set b [expr {$upright ? 0.25 : 0.15}]
    rect m3 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}
foreach {x y upright} [list [expr {$xX1 + 0.515}] 1.685 0 [expr {$xX1 + 1.41}] 1.685 0 [expr {$xX1 + 1.41}] 2.8 0 \
        [expr {$xX3 + 0.4}] 1.68 1 [expr {$xX3 + 1.02}] 1.68 1 [expr {$xX3 + 1.95}] 1.1 0 \
        [expr {$xX2 + 0.44}] 0.52 0 [expr {$xX2 + 0.975}] 1.65 0 [expr {$xX2 + 2.157}] 2.0 0 \
        [expr {$xX4 + 0.47}] 1.685 0 [expr {$xX4 + 0.97}] 2.9 0] {
    pin $x [expr {$yS + $y}] $upright
}
# enable from X1 to X3 and X2
hw m3 [expr {$yS + 2.8}] [expr {$xX1 + 1.41}] [expr {$xX2 + 0.975}]
vw m3 [expr {$xX3 + 1.02}] [expr {$yS + 1.68}] [expr {$yS + 2.8}] 0.3
vw m3 [expr {$xX2 + 0.975}] [expr {$yS + 1.65}] [expr {$yS + 2.8}] 0.3
# close to X4 and on to M6
vw m3 [expr {$xX4 + 0.47}] [expr {$yS + 1.685}] [expr {$yS + 2.0}] 0.5
track close [expr {$xX2 + 2.157}] [expr {$yS + 2.0}]
track open [expr {$xX3 + 1.95}] [expr {$yS + 1.1}]
track release [expr {$xX4 + 0.97}] [expr {$yS + 2.9}]
# rails
hw m1 $yS $xX4 [expr {$trunk(vss) + 0.2}] 0.3
stack $trunk(vss) $yS 1 4
lappend reach(vss) $yS
hw m1 [expr {$yS + 3.78}] $xX4 [expr {$trunk(vdd) + 0.2}] 0.3
stack $trunk(vdd) [expr {$yS + 3.78}] 1 4
lappend reach(vdd) [expr {$yS + 3.78}]

# BOOST CAPACITOR: bottom plate on Metal5, top plate on TopMetal1
set half [expr {$boost / 2 + 0.6}]
set xC [expr {$trunk(vdd) + 2.4 + $half}]
set yC [expr {$y4 - $half + 3.0}]
place [gen cap_cmim w $boost l $boost doports 0] $xC $yC
set yb [expr {$yC - $half + 2.0}]
rect m5 $trunk(bottom) [expr {$yb - 0.8}] [expr {$xC - $half + 0.5}] [expr {$yb + 0.8}]
via 4 $trunk(bottom) $yb
lappend reach(bottom) $yb
set yt [expr {$yC + $half - 3.0}]
rect m6 [expr {$trunk(top) - 1.0}] [expr {$yt - 1.0}] [expr {$xC - $half + 2.0}] [expr {$yt + 1.0}]
rect m5 [expr {$trunk(top) - 1.2}] [expr {$yt - 1.2}] [expr {$trunk(top) + 1.2}] [expr {$yt + 1.2}]
pad via5 $trunk(top) $yt 0.9
via 4 $trunk(top) $yt
lappend reach(top) $yt

# TRUNKS
foreach net $nets {
    set ys $reach($net)
    vw m4 $trunk($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# PORTS, in the order of the .subckt line
set ports [list \
    a m3 [col M1 0] [expr {$yB + 0.6}] \
    b m3 [col M1 1] [expr {$yB - 0.6}] \
    on m3 [expr {$xX2 + 0.44}] [expr {$yS + 0.52}] \
    on_b m3 [expr {$xX3 + 0.4}] [expr {$yS + 1.68}] \
    precharge m3 [expr {$xX1 + 1.41}] [expr {$yS + 1.685}] \
    pd m3 [expr {$xX1 + 0.515}] [expr {$yS + 1.685}] \
    vdd m4 $trunk(vdd) [expr {$yS + 3.78}] \
    vss m4 $trunk(vss) $yS]

# OUTPUT
finish bootswitch $ports $out
quit -noprompt
