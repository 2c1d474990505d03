# DEVICES
# type, total width and length in um, fingers, then drain, gate and source, as in cells/bias.cir
set dev {
    M1  {nmos 2    0.13 1 iref pd_b bn}
    M3  {nmos 1    0.13 1 bn pd vss}
    M5  {pmos 32   0.5  8 bp bp vdd}
    M6  {pmos 1    0.13 1 bp pd_b vdd}
    M8  {nmos 1    0.13 1 bp quarter_b sink_half}
    M23 {nmos 2    0.13 1 bp half_b sink_full}
    M25 {nmos 4    0.13 1 bp double sink_double}
    M41 {nmos 1    0.13 1 nominal_sink quarter_b control_half}
    M43 {nmos 2    0.13 1 nominal_sink half_b control_full}
    M45 {nmos 4    0.13 1 nominal_sink double control_double}
    M11 {pmos 3.5  0.5  1 vctrl diode_gate vdd}
    M12 {pmos 1    0.13 1 diode_gate pd_b vdd}
    M14 {nmos 1    0.5  1 diode_gate pd_b vctrl}
    M15 {pmos 0.15 0.5  1 keeper_upper vctrl vdd}
    M16 {pmos 0.15 0.5  1 keeper_lower vctrl keeper_upper}
    M17 {pmos 0.15 0.5  1 vctrl vctrl keeper_lower}
    M18 {nmos 0.15 10   1 vctrl pd sink_upper}
    M19 {nmos 0.15 10   1 sink_upper vdd sink_lower}
    M20 {nmos 0.15 10   1 sink_lower vdd sink_end}
    M21 {nmos 8    0.13 4 vctrl pd_b nominal_sink}
    M22 {pmos 1    0.5  1 diode_gate pd vctrl}
    M28 {pmos 0.5  0.13 1 half_b half vdd}
    M29 {nmos 0.3  0.13 1 half_b half vss}
    M30 {pmos 0.5  0.13 1 quarter_b quarter vdd}
    M31 {nmos 0.3  0.13 1 quarter_b quarter vss}
    M13 {pmos 2    0.13 1 open1 pd vdd}
    M26 {pmos 2    0.13 1 open2 pd vdd}
    M27 {pmos 2    0.13 1 open3 pd vdd}
    M46 {pmos 2    0.13 1 open4 pd vdd}
    M32 {pmos 2    0.13 1 upper1 vss open1}
    M34 {pmos 2    0.13 1 upper2 quarter open2}
    M36 {pmos 2    0.13 1 upper3 half open3}
    M38 {pmos 2    0.13 1 upper4 half open4}
    M33 {nmos 1    0.13 1 lower1 vdd vss}
    M35 {nmos 1    0.13 1 lower2 quarter_b vss}
    M37 {nmos 1    0.13 1 lower3 half_b vss}
    M39 {nmos 1    0.13 1 lower4 half_b vss}
}
# The diode and its sinks on bn, one 2 um by 1 um finger each, by their drains:
# M2 bn, the mirror's M4 bp, M7 sink_half, M9 sink_full, M24 sink_double,
# the control's M10 nominal_sink, M40 control_half, M42 control_full, M44 control_double.
# M2 at the centre. M9, M42, M24 and M44 each lie symmetric about it. The single units M4 and M10,
# M7 and M40 lie in mirror pairs, crossed so that each 5 MS/s pair is half a unit from the centre.
set units {dummy M44 M24 M44 M24 M42 M9 M40 M4 M2 M2 M10 M7 M9 M42 M24 M44 M24 M44 dummy}
set drain {M2 bn M4 bp M7 sink_half M9 sink_full M24 sink_double
    M10 nominal_sink M40 control_half M42 control_full M44 control_double}
# the divider's legs from the bottom, each 0.5 um wide
set legs {R4 upper1 R5 lower1 R6 upper2 R7 lower2 R1 upper3 R2 lower3 R8 upper4 R9 lower4}
set upper 114.0
set lower 49.8
# R3 of 220 um rhigh in four series bars
set keeper 55.0
set bars 4
# C3 side in um
set cap 25.8
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

# START
begin bias

proc part {name k} { global dev; return [lindex [dict get $dev $name] $k] }
proc terminal {name which} { return [part $name [dict get {drain 4 gate 5 source 6} $which]] }
# half the width a device takes in its row
proc span {name} {
    set l [part $name 2]
    set nf [part $name 3]
    set p [expr {$l + 2 * ([part $name 1] / $nf < 0.30 ? 0.22 : 0.19)}]
    if {$nf == 1} { return [expr {$p / 2 + 0.82}] }
    return [expr {$nf * $p / 2 + 0.15}]
}

# PINS AND CHANNELS
# Every pin is an M4 pad; a vertical on Metal4 joins it to its net's Metal3 track in the channel of its row.
proc pin {ch net x y} {
    global pins
    lappend pins($ch) [list $net $x $y]
}

# one-finger device: source left and drain right on Metal1 to stacks, gate up from its upper pad
proc single {name x y ch} {
    lassign [dict get $::dev $name] type w l nf
    if {$w < 0.16} {
        # the generator's gate contacts of a 0.15 um finger sit 0.12 um from its source and drain contacts
        # on Metal1: move them out, and the gate with them
        fet $name $type $w $l 1 $x $y {viasrc 0 viadrn 0 gate_to_polycont 0.35}
        dict set ::fet($name) gate [expr {$w / 2 + 0.35}]
    } else {
        fet $name $type $w $l 1 $x $y {viasrc 0 viadrn 0}
    }
    set hm [expr {$w < 0.4 ? 0.16 : ($w < 0.8 ? 0.3 : 0.4)}]
    foreach {k s which} {0 -1 source 1 1 drain} {
        set c [col $name $k]
        set t [expr {$c + $s * 0.62}]
        rect m1 $c [expr {$y - $hm / 2}] [expr {$t + $s * 0.2}] [expr {$y + $hm / 2}]
        stack $t $y 1 4
        pin $ch [terminal $name $which] $t $y
    }
    set yg [expr {$y + [fv $name gate] + 0.2}]
    rect m2 [expr {$x - 0.1}] [expr {$y + [fv $name gate]}] [expr {$x + 0.1}] $yg
    stack $x $yg 2 4
    pin $ch [terminal $name gate] $x $yg
}
# several fingers: sources on a Metal3 strip below the centre, drains above, gates on the upper bus
proc multi {name x y ch} {
    lassign [dict get $::dev $name] type w l nf
    fet $name $type [expr {double($w) / $nf}] $l $nf $x $y
    set h [expr {[fv $name half] - 0.15}]
    tap $name 0 -0.6
    tap $name 1 0.6
    hw m3 [expr {$y - 0.6}] [expr {$x - $h - 0.15}] [expr {$x + $h + 0.15}]
    hw m3 [expr {$y + 0.6}] [expr {$x - $h - 0.15}] [expr {$x + $h + 0.15}]
    set yg [gtap $name 1]
    hw m3 $yg [expr {$x - $h - 0.15}] [expr {$x + $h + 0.15}]
    set xs [expr {$x - $h + 0.2}]
    set xg [expr {$x + $h - 0.2}]
    foreach {xp yp which} [list $xs [expr {$y - 0.6}] source $x [expr {$y + 0.6}] drain $xg $yg gate] {
        via 3 $xp $yp
        pin $ch [terminal $name $which] $xp $yp
    }
}
# Metal3 link at the centre of a row between the drain of a and the source of b, its right neighbour
proc link {a b y} { hw m3 $y [expr {[col $a 1] + 0.62}] [expr {[col $b 0] - 0.62}] 0.4 }
# a row of devices from x, each half a gap from the next; returns the right end
proc row {names x y ch {gap 0.6}} {
    foreach name $names {
        set x [expr {$x + [span $name]}]
        if {[part $name 3] == 1} { single $name $x $y $ch } else { multi $name $x $y $ch }
        set x [expr {$x + [span $name] + $gap}]
    }
    return [expr {$x - $gap}]
}
# height above and below the centre of a row that its devices and their gate pins take
proc reach {names} {
    set r 1.6
    foreach name $names {
        set wf [expr {double([part $name 1]) / [part $name 3]}]
        set gate [expr {$wf / 2 + ($wf < 0.16 ? 0.35 : 0.295)}]
        set r [expr {max($r, $gate + 0.9)}]
    }
    return $r
}

# ROW 1: THE COMMON-CENTROID ROW, ITS SWITCHES BESIDE IT
set pitch 2.2
set y1 0.0
set i 0
foreach unit $units {
    set x [expr {$i * $pitch}]
    fet U$i nmos 2.0 1.0 1 $x $y1
    if {$unit eq "dummy"} {
        tap U$i 2 -0.6
        pad via2 $x [expr {$y1 + [fv U$i gate]}] 0.2
        vw m3 $x [expr {$y1 - 0.6}] [expr {$y1 + [fv U$i gate] + 0.15}] 0.3
    } else {
        tap U$i 0 -0.6
        pad via2 [col U$i 1] [expr {$y1 + 0.6}] 0.2
        via 3 [col U$i 1] [expr {$y1 + 0.6}]
        pin 1 [dict get $drain $unit] [col U$i 1] [expr {$y1 + 0.6}]
        gtap U$i -1 0
    }
    incr i
}
set last [expr {($i - 1) * $pitch}]
set gateU [fv U0 gate]
set ring1 -2.0
# sources on vss, tied to the ring at the left and up to the channel at the right
hw m3 [expr {$y1 - 0.6}] [expr {$ring1 - 0.4}] [expr {$last + 1.6}]
tie [expr {$ring1 - 0.25}] [expr {$y1 - 0.6}]
via 3 [expr {$last + 1.4}] [expr {$y1 - 0.6}]
pin 1 vss [expr {$last + 1.4}] [expr {$y1 - 0.6}]
# gates on bn, up to the channel at the left
hw m3 [expr {$y1 - $gateU}] -1.6 [expr {$last - $pitch + 0.15}]
via 3 -1.4 [expr {$y1 - $gateU}]
pin 1 bn -1.4 [expr {$y1 - $gateU}]
set names1 {M8 M23 M25 M41 M43 M45 M3 M1 M21}
set end1 [row $names1 [expr {$last + 2.4}] $y1 1]
set r1 [reach $names1]
ring p $ring1 [expr {$y1 - $r1}] [expr {$end1 + 0.6}] [expr {$y1 + $r1}]
set top1 [expr {$y1 + $r1 + 0.5}]

# CHANNELS
# tracks 0.3 um wide at a pitch of 0.6 um, in the order given from the bottom
set trackPitch 0.6
proc channel {ch bottom nets} {
    global tracks trackPitch
    set y [expr {$bottom + 0.6}]
    foreach net $nets {
        dict set tracks($ch) $net $y
        set y [expr {$y + $trackPitch}]
    }
    return [expr {$y - $trackPitch + 0.75}]
}
set top1 [channel 1 $top1 {vss iref bn bp sink_half sink_full sink_double nominal_sink control_half control_full
    control_double vctrl pd_b pd quarter_b half_b double}]

# ROW 2: PMOS MIRROR DIODE, CMFB CONTROL AND INVERTERS; NMOS OF THE INVERTERS AND M14
set pmos2 {M5 M6 M12 M22 M11 M28 M30}
set nmos2 {M14 M29 M31}
set r2 [reach [concat $pmos2 $nmos2]]
set y2 [expr {$top1 + 0.9 + $r2}]
set end [row $pmos2 0.0 $y2 2]
ring n -0.3 [expr {$y2 - $r2}] [expr {$end + 0.3}] [expr {$y2 + $r2}]
set start [expr {$end + 3.2}]
set end [row $nmos2 [expr {$start + 0.3}] $y2 2]
ring p $start [expr {$y2 - $r2}] [expr {$end + 0.3}] [expr {$y2 + $r2}]
set right2 [expr {$end + 0.3}]
foreach {x net} [list -0.55 vdd [expr {$start - 0.25}] vss] {
    tie $x [expr {$y2 + $r2 + 0.25}]
    via 3 $x [expr {$y2 + $r2 + 0.25}]
    pin 2 $net $x [expr {$y2 + $r2 + 0.25}]
}
set top2 [channel 2 [expr {$y2 + $r2 + 0.9}] {vss vdd bp pd_b pd diode_gate vctrl half half_b quarter quarter_b}]

# ROW 3: DIVIDER SWITCHES, KEEPER
# each divider unit's power-down switch beside its rate switch
set pmos3 {M13 M32 M26 M34 M27 M36 M46 M38 M15 M16 M17}
set nmos3 {M20 M19 M18 M33 M35 M37 M39}
set r3 [reach [concat $pmos3 $nmos3]]
set y3 [expr {$top2 + 0.9 + $r3}]
set end [row $pmos3 0.0 $y3 3]
ring n -0.3 [expr {$y3 - $r3}] [expr {$end + 0.3}] [expr {$y3 + $r3}]
set start [expr {$end + 3.2}]
set end [row $nmos3 [expr {$start + 0.3}] $y3 3]
ring p $start [expr {$y3 - $r3}] [expr {$end + 0.3}] [expr {$y3 + $r3}]
set right3 [expr {$end + 0.3}]
foreach {x net} [list -0.55 vdd [expr {$right3 + 0.25}] vss] {
    tie $x [expr {$y3 + $r3 + 0.25}]
    via 3 $x [expr {$y3 + $r3 + 0.25}]
    pin 3 $net $x [expr {$y3 + $r3 + 0.25}]
}
foreach {a b} {M13 M32 M26 M34 M27 M36 M46 M38 M15 M16 M16 M17 M20 M19 M19 M18} { link $a $b $y3 }
set linked {open1 open2 open3 open4 keeper_upper keeper_lower sink_upper sink_lower}
set top3 [channel 3 [expr {$y3 + $r3 + 0.9}] {vdd pd half quarter half_b quarter_b vctrl upper1 upper2 upper3 upper4 lower1 lower2 lower3 lower4 sink_end vss}]

# RESISTORS
# horizontal bars from the bottom: R3 in four, a dummy, the eight legs of the divider, a dummy
set barPitch 1.5
# the fallers of the upper legs and the dummies lie left of the rows
set xb [expr {$upper / 2 + 0.28 - 1.5}]
set yb [expr {$top3 + 1.5}]
set hk [expr {$keeper / 2 + 0.28}]
set hu [expr {$upper / 2 + 0.28}]
set hl [expr {$lower / 2 + 0.28}]
# R3 right of the lower legs' fallers
set xk [expr {$xb + 4.0}]
set kcell [gen rhigh w 0.5 l $keeper bar 0 guard 0 vias 0 doports 0]
set ucell [gen rppd w 0.5 l $upper bar 0 guard 0 vias 0 doports 0]
set lcell [gen rppd w 0.5 l $lower bar 0 guard 0 vias 0 doports 0]
# R3: sink_end at the left of the lowest bar, vss at the left of the highest
for {set k 0} {$k < $bars} {incr k} {
    set y [expr {$yb + $k * $barPitch}]
    place $kcell $xk $y 90
    if {$k > 0} {
        set xl [expr {$k % 2 ? $xk + $hk : $xk - $hk}]
        rect m1 [expr {$xl - 0.15}] [expr {$y - $barPitch}] [expr {$xl + 0.15}] $y
    }
}
set keeperBox [list [expr {$xk - $hk - 0.5}] [expr {$yb - 0.5}] [expr {$xk + $hk + 0.5}] [expr {$yb + ($bars - 1) * $barPitch + 0.5}]]
stack [expr {$xk - $hk}] $yb 1 4
pin 3 sink_end [expr {$xk - $hk}] $yb
set y [expr {$yb + ($bars - 1) * $barPitch}]
stack [expr {$xk - $hk}] $y 1 3
hw m3 $y [expr {$xk - $hk - 1.2}] [expr {$xk - $hk}] 0.4
via 3 [expr {$xk - $hk - 1.0}] $y
pin 3 vss [expr {$xk - $hk - 1.0}] $y
# dummies: both ends joined on Metal2 and tied to vss at the left
proc dummy {y} {
    global xb hu ucell
    place $ucell $xb $y 90
    foreach s {-1 1} { stack [expr {$xb + $s * $hu}] $y 1 2 }
    hw m2 $y [expr {$xb - $hu}] [expr {$xb + $hu}] 0.4
}
set yd [expr {$yb + $bars * $barPitch}]
dummy $yd
stack [expr {$xb - $hu}] $yd 2 4
pin 3 vss [expr {$xb - $hu}] $yd
# legs: upper ends at the left jog out to fallers, lower legs' left ends likewise, vcmin at the right
set k 0
set u 0
set l 0
foreach {name net} $legs {
    incr k
    set y [expr {$yd + $k * $barPitch}]
    if {[string match upper* $net]} {
        place $ucell $xb $y 90
        incr u
        set xe [expr {$xb - $hu}]
        set xf [expr {$xe - $u * 0.8}]
        stack [expr {$xb + $hu}] $y 1 3
    } else {
        place $lcell $xb $y 90
        incr l
        set xe [expr {$xb - $hl}]
        set xf [expr {$xe - $l * 0.8}]
        stack [expr {$xb + $hl}] $y 1 2
        hw m2 $y [expr {$xb + $hl}] [expr {$xb + $hu}] 0.4
        via 2 [expr {$xb + $hu}] $y
    }
    stack $xe $y 1 3
    hw m3 $y [expr {$xf - 0.2}] $xe 0.4
    via 3 $xf $y
    pin 3 $net $xf $y
}
set ylast [expr {$yd + $k * $barPitch}]
set ytop [expr {$ylast + $barPitch}]
dummy $ytop
stack [expr {$xb - $hu}] $ytop 2 3
set xf [expr {$xb - $hu - 5 * 0.8}]
hw m3 $ytop [expr {$xf - 0.2}] [expr {$xb - $hu}] 0.4
via 3 $xf $ytop
pin 3 vss $xf $ytop

# TRUNKS: one Metal4 line a net right of the rows, for the nets of more than one channel
set trunkNets {bp vctrl pd_b pd half quarter half_b quarter_b vdd vss}
set xT [expr {max($end1 + 0.6, $right2, $right3) + 1.5}]
set k 0
foreach net $trunkNets {
    set trunk($net) [expr {$xT + $k * 0.8}]
    incr k
}

# C3: bottom plate on vss over the trunks, top plate to an island on vcmin at its right
set hc [expr {$cap / 2 + 0.6}]
set xspine [expr {$xb + $hu}]
set xc [expr {$xspine - 1.2 - 1.0 - $hc}]
set yc [expr {$y1 - $r1 + $hc}]
place [gen cap_cmim w $cap l $cap doports 0] $xc $yc
rect m6 [expr {$xc + $hc - 0.6 - 3.0}] [expr {$yc - 1.0}] [expr {$xspine + 1.0}] [expr {$yc + 1.0}]
rect m5 [expr {$xspine - 1.2}] [expr {$yc - 1.2}] [expr {$xspine + 1.2}] [expr {$yc + 1.2}]
pad via5 $xspine $yc 0.9
# down on Metal5 from the lowest leg, clear of the channels' tracks
set yfirst [expr {$yd + $barPitch}]
vw m3 $xspine $yfirst $ylast
stack $xspine $yfirst 3 5
vw m5 $xspine $yc $yfirst
set ytab [expr {$yc - $hc - 1.2}]
set xtab [expr {$xc + $hc - 2.0}]
rect m5 [expr {min($xtab, $trunk(vss) - 0.5)}] $ytab [expr {max($xtab, $trunk(vss) + 0.5)}] [expr {$yc - $hc + 0.5}]
via 4 $trunk(vss) [expr {$ytab + 0.4}]

# TRACKS, RISERS AND TRUNKS
set verticals {}
foreach ch {1 2 3} {
    set byNet {}
    foreach p $pins($ch) {
        lassign $p net x y
        if {$net in $linked} { continue }
        if {![dict exists $tracks($ch) $net]} { error "channel $ch has no track for $net" }
        dict lappend byNet $net [list $x $y]
    }
    foreach {net yt} $tracks($ch) {
        if {![dict exists $byNet $net]} { error "track $net of channel $ch has no pin" }
        set xs {}
        foreach p [dict get $byNet $net] {
            lassign $p x y
            vw m4 $x $y $yt
            via 3 $x $yt
            lappend verticals [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
            lappend xs $x
        }
        if {$net in $trunkNets} {
            lappend xs $trunk($net)
            via 3 $trunk($net) $yt
            lappend reachT($net) $yt
        }
        hw m3 $yt [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }
}
lappend reachT(vss) [expr {$ytab + 0.4}]
foreach net $trunkNets {
    set lo [tcl::mathfunc::min {*}$reachT($net)]
    set hi [tcl::mathfunc::max {*}$reachT($net)]
    vw m4 $trunk($net) $lo $hi
    lappend verticals [list $net $trunk($net) $lo $hi]
}
# no two Metal4 verticals of different nets closer than the rule
foreach a $verticals {
    foreach b $verticals {
        lassign $a na xa la ha
        lassign $b nb xo lb hb
        if {$na ne $nb && abs($xa - $xo) < 0.61 && $la < $hb + 0.41 && $lb < $ha + 0.41} {
            error "Metal4 of $na at $xa ($la to $ha) meets $nb at $xo ($lb to $hb)"
        }
    }
}

# PORTS, in the order of the .subckt line
proc track {ch net} { global tracks; return [dict get $tracks($ch) $net] }
set ports [list \
    vdd m4 $trunk(vdd) [track 2 vdd] \
    vss m4 $trunk(vss) [track 2 vss] \
    iref m3 [expr {[col M1 1] + 0.62}] [track 1 iref] \
    pd m4 $trunk(pd) [track 2 pd] \
    pd_b m4 $trunk(pd_b) [track 2 pd_b] \
    half m4 $trunk(half) [track 2 half] \
    quarter m4 $trunk(quarter) [track 2 quarter] \
    double m3 [fv M25 x] [track 1 double] \
    bp m4 $trunk(bp) [track 2 bp] \
    vctrl m4 $trunk(vctrl) [track 2 vctrl] \
    vcmin m3 $xspine [expr {$yfirst + 0.75}]]

# OUTPUT
finish bias $ports $out
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0): EXTBlock over every
# resistor body, nSD over those of R3 only
proc cover {gds box} {
    global env
    set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $py -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
x1, y1, x2, y2 = (round(float(v) * 1000) for v in sys.argv[2:6])
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
cover = (poly.interacting(body) + body).merged().sized(180)
top.shapes(layout.layer(111, 0)).insert(cover)
top.shapes(layout.layer(7, 0)).insert(cover & db.Region(db.Box(x1, y1, x2, y2)))
layout.write(sys.argv[1])
} $gds {*}$box
}
cover $out/bias.gds $keeperBox
quit -noprompt
