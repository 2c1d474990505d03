# DEVICES
# w is the total width in um, ng the number of fingers, as in cells/sampler.cir
set dev {
    M1  {nmos 12 0.13 6}
    M2  {nmos 12 0.13 6}
    M3  {nmos 2  0.13 1}
    M4  {nmos 2  0.13 1}
    M5  {nmos 16 1    8}
    M6  {pmos 16 0.5  4}
    M7  {nmos 16 1    8}
    M8  {pmos 16 0.5  4}
    M9  {nmos 16 1    8}
    M10 {pmos 16 0.5  4}
    M11 {nmos 4  1    2}
    M12 {pmos 4  0.5  2}
    M13 {nmos 4  1    2}
    M14 {pmos 4  0.5  2}
}
# Each Cs is 16 units of cap_cmim, side in um, in eight columns of four
set unit 11.14
set pitch 13.0
set rows 4
set columns {p n n p n p p n}
# dummy ring units are narrow: only the etch of the outer units' edges needs a neighbour
set narrow 4.0
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

# START
begin sampler

proc put {inst x y} {
    set wf [fingerw $inst]
    fet $inst [model $inst] $wf [length $inst] [fingers $inst] $x $y
}
proc hf {inst} { return [fv $inst half] }
# m4 line through via3 at every y of ys
proc drop {x ys} {
    foreach y $ys { via 3 $x $y }
    vw m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
# Metal3 up to TopMetal2
proc topstack {x y} {
    via 3 $x $y
    via 4 $x $y 0.4 0.9
    pad via5 $x $y 0.62
    pad m6 $x $y 2.0
    pad via6 $x $y 1.9
    pad m7 $x $y 2.0
}

# SAMPLING ARRAY
# The upper plate (MIM top, TopMetal1) is the summing node: the Metal5 lower plate lies under it and
# shields it from the substrate, so the bottom plate, driven by a switch or the output, takes that parasitic.
set half [expr {$unit / 2 + 0.6}]
set tm [expr {$unit / 2 - 0.2}]
set ncol [llength $columns]
set ucell [gen cap_cmim w $unit l $unit doports 0]
set xs {}
for {set k 0} {$k < $ncol} {incr k} { lappend xs [expr {($k - ($ncol - 1) / 2.0) * $pitch}] }
set ys {}
for {set r 0} {$r < $rows} {incr r} { lappend ys [expr {($r - ($rows - 1) / 2.0) * $pitch}] }
foreach x $xs {
    foreach y $ys { place $ucell $x $y }
    for {set r 1} {$r < $rows} {incr r} {
        set y0 [lindex $ys [expr {$r - 1}]]
        set y1 [lindex $ys $r]
        rect m5 [expr {$x - $half}] [expr {$y0 + $half}] [expr {$x + $half}] [expr {$y1 - $half}]
        rect m6 [expr {$x - $tm}] [expr {$y0 + $tm}] [expr {$x + $tm}] [expr {$y1 - $tm}]
    }
}
# gaps between rows that carry the buses
set ytopp [expr {([lindex $ys 1] + [lindex $ys 2]) / 2}]
set ytopn [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
set ybotp $ytopn
set ybotn $ytopp

# DUMMY RING, both plates on vss
set gap [expr {$pitch - $unit}]
set off [expr {$unit / 2 + $gap + $narrow / 2}]
set xring [expr {[lindex $xs end] + $off}]
set yring [expr {[lindex $ys end] + $off}]
set dhalf [expr {$narrow / 2 + 0.6}]
set dtm [expr {$narrow / 2 - 0.2}]
set rowcell [gen cap_cmim w $unit l $narrow doports 0]
set colcell [gen cap_cmim w $narrow l $unit doports 0]
set corner [gen cap_cmim w $narrow l $narrow doports 0]
foreach s {-1 1} {
    foreach x $xs { place $rowcell $x [expr {$s * $yring}] }
    foreach y $ys { place $colcell [expr {$s * $xring}] $y }
    foreach t {-1 1} { place $corner [expr {$t * $xring}] [expr {$s * $yring}] }
    # bridges along the ring
    set line [concat [expr {-$xring}] $xs $xring]
    for {set i 1} {$i < [llength $line]} {incr i} {
        set a [lindex $line [expr {$i - 1}]]
        set b [lindex $line $i]
        set wa [expr {$i == 1 ? $narrow : $unit}]
        set wb [expr {$i == [llength $line] - 1 ? $narrow : $unit}]
        set y [expr {$s * $yring}]
        rect m5 [expr {$a + $wa / 2 + 0.6}] [expr {$y - $dhalf}] [expr {$b - $wb / 2 - 0.6}] [expr {$y + $dhalf}]
        rect m6 [expr {$a + $wa / 2 - 0.2}] [expr {$y - $dtm}] [expr {$b - $wb / 2 + 0.2}] [expr {$y + $dtm}]
    }
    set line [concat [expr {-$yring}] $ys $yring]
    for {set i 1} {$i < [llength $line]} {incr i} {
        set a [lindex $line [expr {$i - 1}]]
        set b [lindex $line $i]
        set wa [expr {$i == 1 ? $narrow : $unit}]
        set wb [expr {$i == [llength $line] - 1 ? $narrow : $unit}]
        set x [expr {$s * $xring}]
        rect m5 [expr {$x - $dhalf}] [expr {$a + $wa / 2 + 0.6}] [expr {$x + $dhalf}] [expr {$b - $wb / 2 - 0.6}]
        rect m6 [expr {$x - $dtm}] [expr {$a + $wa / 2 - 0.2}] [expr {$x + $dtm}] [expr {$b - $wb / 2 + 0.2}]
    }
}
# upper plates of the ring down to its lower plates, below the corners
set ytab [expr {-$yring - $narrow / 2 - 2.6}]
foreach s {-1 1} {
    set x [expr {$s * $xring}]
    rect m5 [expr {$x - 1.5}] [expr {$ytab - 1.0}] [expr {$x + 1.5}] [expr {-$yring - $dhalf}]
    rect m6 [expr {$x - 1.5}] [expr {$ytab - 1.0}] [expr {$x + 1.5}] [expr {-$yring - $dtm}]
    pad via5 $x $ytab 0.62
}

# TOP PLATES ON TOPMETAL2, BOTTOM PLATES ON METAL4
set xleg [expr {$xring + $narrow / 2 + 0.6 + 4.0}]
set pcols {}
set ncols {}
foreach x $xs c $columns { if {$c eq "p"} { lappend pcols $x } else { lappend ncols $x } }
foreach x $pcols {
    pad via6 $x $ytopp 1.9
    via 4 $x $ybotp
}
foreach x $ncols {
    pad via6 $x $ytopn 1.9
    via 4 $x $ybotn
}
hw m7 $ytopp [expr {-$xleg - 1.0}] [expr {[lindex $pcols end] + 1.0}] 2.0
hw m7 $ytopn [expr {[lindex $ncols 0] - 1.0}] [expr {$xleg + 1.0}] 2.0
set xbot [expr {[lindex $xs 0] - 4.5}]
hw m4 $ybotp [expr {$xbot - 0.3}] [expr {[lindex $pcols end] + 0.3}] 0.6
hw m4 $ybotn [expr {[lindex $ncols 0] - 0.3}] [expr {-$xbot + 0.3}] 0.6

# SWITCH ROWS
# NMOS row under the array in one substrate ring, PMOS row below it in one n-well, clock and signal buses between.
# Distances from the axis: every device on the left has its mirror on the right.
set yN [expr {-$yring - $dhalf - 6.0}]
set a3 [expr {$xring + 3.5}]
set a1 [expr {$a3 - 4.0}]
set a11 [expr {-$xbot}]
set a7 15.0
foreach {m n a} [list M3 M4 $a3 M1 M2 $a1 M11 M13 $a11 M7 M9 $a7] {
    put $m -$a $yN
    put $n $a $yN
}
put M5 0 $yN
set gN [fv M5 gate]
# drains on the inner columns, the smaller junction, as the schematic's ad
foreach m {M1 M2 M3 M4 M5 M7 M9 M11 M13} {
    tap $m 1 0.5
    tap $m 0 -0.5
    gtap $m -1
}
set yD [expr {$yN + 0.5}]
set yS [expr {$yN - 0.5}]
set yG [expr {$yN - $gN}]
set pN [expr {$a3 + [hf M3] + 0.9}]
ring p -$pN [expr {$yN - $gN - 0.9}] $pN [expr {$yN + $gN + 0.9}]
set ypN [expr {$yN + $gN + 0.9 + 0.25}]

set gP [expr {[fingerw M6] / 2 + 0.22}]
set yP [expr {$yN - $gN - 0.9 - 0.5 - 1.3 - 7 * 0.8 - 1.5 - 0.4 - 0.5 - 0.9 - $gP}]
foreach {m n a} [list M12 M14 $a11 M8 M10 $a7] {
    put $m -$a $yP
    put $n $a $yP
}
put M6 0 $yP
foreach m {M6 M8 M10 M12 M14} {
    tap $m 1 0.5
    tap $m 0 -0.5
    gtap $m 1
}
set pD [expr {$yP + 0.5}]
set pS [expr {$yP - 0.5}]
set nP [expr {$a11 + [hf M12] + 0.9}]
ring n -$nP [expr {$yP - $gP - 0.9}] $nP [expr {$yP + $gP + 0.9}]
set ynP [expr {$yP - $gP - 0.9 - 0.25}]

# device tracks
foreach s {-1 1} {
    hw m3 $yD [expr {$s * $xleg}] [expr {$s * ($a1 - [hf M1])}]
    hw m3 $yS [expr {$s * ($a3 + [hf M3])}] [expr {$s * ($a1 - [hf M1])}]
    foreach {m a y1 y2} [list M11 $a11 $yD $yS M7 $a7 $yD $yS M12 $a11 $pD $pS M8 $a7 $pD $pS] {
        set x [expr {$s * $a}]
        foreach y [list $y1 $y2] { hw m3 $y [expr {$x - [hf $m]}] [expr {$x + [hf $m]}] }
    }
}
foreach {m y} [list M5 $yD M5 $yS M6 $pD M6 $pS] {
    hw m3 $y [expr {-[hf $m]}] [expr {[hf $m]}]
}

# BUSES
# outp and outn share one track, each on its own side, between two quiet lines
set names {reset ph1e ph1 vcmin out vcm ph1_b reset_b}
set bus [dict create]
set y [expr {$yN - $gN - 0.9 - 0.5 - 1.3}]
foreach name $names {
    dict set bus $name $y
    set y [expr {$y - 0.8}]
}
dict set bus outp [dict get $bus out]
dict set bus outn [dict get $bus out]
proc b {name} { global bus; return [dict get $bus $name] }
set xb [expr {$a3 + 0.5}]
foreach name $names {
    if {$name eq "out"} {
        hw m3 [b out] [expr {-$a7 - 2.5}] -0.4
        hw m3 [b out] 0.4 [expr {$a7 + 2.5}]
    } else {
        hw m3 [b $name] -$xb $xb
    }
}

# VERTICALS
set yGP [expr {$yP + $gP}]
set yGP12 [expr {$yP + [fv M12 gate]}]
foreach s {-1 1} {
    drop [expr {$s * $a3}] [list $yG [b reset]]
    drop [expr {$s * $a1}] [list $yG [b ph1e]]
    drop [expr {$s * ($a1 + 1.5)}] [list $yS [b vcmin]]
    # bottom-plate leg
    set x [expr {$s * $a11}]
    drop $x [list [expr {$s < 0 ? $ybotp : $ybotn}] $yD $pD]
    drop [expr {$x - $s * 0.7}] [list $yS [b vcm] $pS]
    drop [expr {$x + $s * 0.7}] [list $yG [b reset]]
    drop [expr {$x + $s * 0.7}] [list $yGP12 [b reset_b]]
    set x [expr {$s * $a7}]
    drop $x [list $yD [b [expr {$s < 0 ? "outp" : "outn"}]] $pD]
    drop [expr {$x - $s * 0.7}] [list $yS [b vcm] $pS]
    drop [expr {$x + $s * 0.7}] [list $yG [b reset]]
    drop [expr {$x + $s * 0.7}] [list $yGP [b reset_b]]
}
drop -0.7 [list $yD [b outp] $pD]
drop 0.7 [list $yS [b outn] $pS]
drop 0 [list $yG [b ph1]]
drop 0 [list $yGP [b ph1_b]]

# TOP-PLATE LEGS
foreach s {-1 1} {
    set x [expr {$s * $xleg}]
    topstack $x $yD
    vw m7 $x $yD [expr {$s < 0 ? $ytopp : $ytopn}] 2.0
}

# SUPPLIES
# dummy ring to the substrate ring
foreach s {-1 1} {
    set x [expr {$s * $xring}]
    via 4 $x $ytab
    tie $x $ypN
    drop $x [list $ypN $ytab]
}
tie 0 $ypN
tie 0 $ynP

# PORTS, in the order of the .subckt line
set ports [list \
    vdd m3 0 $ynP \
    vss m3 0 $ypN \
    topp m3 [expr {-$xleg + 1.5}] $yD \
    topn m3 [expr {$xleg - 1.5}] $yD \
    botp m4 -$a11 [expr {($yD + $ybotp) / 2}] \
    botn m4 $a11 [expr {($yD + $ybotn) / 2}] \
    outp m3 [expr {-$a7 - 2.0}] [b outp] \
    outn m3 [expr {$a7 + 2.0}] [b outn] \
    vcmin m3 -$xb [b vcmin] \
    vcm m3 -$xb [b vcm] \
    ph1 m3 -$xb [b ph1] \
    ph1_b m3 -$xb [b ph1_b] \
    ph1e m3 -$xb [b ph1e] \
    reset m3 -$xb [b reset] \
    reset_b m3 -$xb [b reset_b]]

# OUTPUT
finish sampler $ports $out
quit -noprompt
