# DEVICES
# type, width and length in um, as in cells/cmfb.cir, one finger each
set dev {
    M1 {nmos 2.0 0.5}
    M2 {pmos 2.0 0.5}
    M3 {pmos 1.0 0.13}
    M4 {nmos 2.0 0.5}
    M5 {pmos 2.0 0.5}
    switch {1.0 0.5}
}
# transmission gates of each half from the axis outwards: distance, p half, n half, inner net, outer net, clock
set gates {
    8  {M8 M9}   {M20 M21} sense b     ph1
    11 {M12 M13} {M24 M25} b     vctrl ph2
    14 {M16 M17} {M28 M29} vctrl b     reset
    17 {M6 M7}   {M18 M19} out   a     ph1
    20 {M10 M11} {M22 M23} a     vcm   ph2
    23 {M14 M15} {M26 M27} vcm   a     reset
}
# cap_cmim sides in um
set cap {C1 16.3 C4 8.2}
set out build/layout

source [file join [file dirname [info script]] draw.tcl]

# START
begin cmfb

# ROWS AND TRACKS
# NMOS row at 0, PMOS row at yP, the channel of net tracks between them, clock lines outside both rows
set yP 11.0
set level {pd_b 3.0 vcm 3.7 a 4.4 ctrl 4.4 vctrl 5.1 b 5.8 sense 6.5 pd 7.2}
set lower {ph1 -3.2 ph2 -3.9 reset -4.6}
set upper {ph1 14.5 ph2 15.2 reset 15.9}
set box 25.0
set yCap 20.0
set yIsland 18.0

# net of a half: a, b and out take the half's letter
proc net {name s} {
    if {$name in {a b out}} { return $name[expr {$s < 0 ? "p" : "n"}] }
    return $name
}
proc lv {name} { global level; return [dict get $level $name] }

# one-finger device whose source and drain leave on Metal1 to a stack at each side
proc single {inst type w l x y} {
    fet $inst $type $w $l 1 $x $y {viasrc 0 viadrn 0}
    foreach {k s} {0 -1 1 1} {
        set c [col $inst $k]
        set t [expr {$c + $s * 0.62}]
        rect m1 $c [expr {$y - 0.2}] [expr {$t + $s * 0.2}] [expr {$y + 0.2}]
        stack $t $y 1 4
    }
}
# x of the source or drain stack on side -1 (left) or 1 (right)
proc side {inst s} { return [expr {[col $inst [expr {$s < 0 ? 0 : 1}]] + $s * 0.62}] }
# gate of a one-finger device down (-1) or up (1) on Metal2 to a Metal3 line at y
proc gate {inst s y} {
    set x [fv $inst x]
    set yg [expr {[fv $inst y] + $s * [fv $inst gate]}]
    rect m2 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] $y
    via 2 $x $y
}
# Metal4 riser at x from y1 to y2 with a via to the Metal3 track at yt
proc riser {x y1 y2 yt} {
    vw m4 $x [expr {min($y1, $y2, $yt)}] [expr {max($y1, $y2, $yt)}]
    via 3 $x $yt
}
# Metal4 from y up to a tab under the edge of a bottom plate
proc plate {x y} {
    global yCap
    vw m4 $x $y [expr {$yCap - 0.4}]
    rect m5 [expr {$x - 0.3}] [expr {$yCap - 0.7}] [expr {$x + 0.3}] [expr {$yCap + 0.2}]
    via 4 $x [expr {$yCap - 0.4}]
}

# TRANSMISSION GATES, MIRRORED ABOUT THE AXIS
lassign [dict get $dev switch] ws ls
set span {}
foreach {d p n inner outer clock} $gates {
    foreach s {-1 1} names [list $p $n] {
        lassign $names mn mp
        set x [expr {$s * $d}]
        single $mn nmos $ws $ls $x 0
        single $mp pmos $ws $ls $x $yP
        gate $mn -1 [dict get $lower $clock]
        gate $mp 1 [dict get $upper $clock]
        foreach which {inner outer} name [list $inner $outer] {
            set k [expr {$which eq "inner" ? -$s : $s}]
            set xt [side $mn $k]
            if {$name eq "out"} {
                # output straight up to the bottom plate of C1 or C2
                plate $xt 0
                continue
            }
            riser $xt 0 $yP [lv $name]
            dict lappend span [net $name $s] $xt
            if {$name eq "a" && $which eq "outer" && $d == [lindex $gates end-5]} {
                # outermost a up to the bottom plate of C4 or C5
                plate $xt $yP
            }
        }
        foreach row {lower upper} { dict lappend span $clock$row [expr {$x - 0.3}] [expr {$x + 0.3}] }
    }
}

# CENTRE: RESET HOLD, JOINING GATE AND POWER-DOWN SWITCH
foreach {mn mp x} {M4 M5 -2.0 M1 M2 2.0} {
    lassign [dict get $dev $mn] type w l
    single $mn nmos $w $l $x 0
    single $mp pmos $w $l $x $yP
}
lassign [dict get $dev M3] type w l
single M3 pmos $w $l -5.0 $yP
# reset hold: sense at the inner side, vctrl at the outer
riser [side M4 1] 0 $yP [lv sense]
riser [side M4 -1] 0 $yP [lv vctrl]
dict lappend span sense [side M4 1]
dict lappend span vctrl [side M4 -1]
gate M4 -1 [dict get $lower reset]
gate M5 1 [dict get $upper reset]
dict lappend span resetlower -2.3 -1.7
dict lappend span resetupper -2.3 -1.7
# joining gate: sense at the inner side, ctrl at the outer
riser [side M1 -1] 0 $yP [lv sense]
riser [side M1 1] 0 $yP [lv ctrl]
dict lappend span sense [side M1 -1]
dict lappend span ctrl [side M1 1]
gate M1 1 [lv pd_b]
gate M2 -1 [lv pd]
dict lappend span pd_b [fv M1 x]
dict lappend span pd [expr {[fv M2 x] - 0.4}] [expr {[fv M2 x] + 0.4}]
# power-down switch: ctrl at the right, vdd at the left up to the ring
riser [side M3 1] $yP $yP [lv ctrl]
dict lappend span ctrl [side M3 1]
gate M3 -1 [lv pd_b]
dict lappend span pd_b [fv M3 x]
set ringTop [expr {$yP + 2.25}]
vw m4 [side M3 -1] $yP $ringTop
stack [side M3 -1] $ringTop 1 4
# substrate ring up to Metal3 at its corner, for the vss label
stack [expr {-$box - 0.25}] -2.25 1 3

# SENSE UP TO THE TOP PLATES, THROUGH THE AXIS
riser 0 [lv sense] [expr {$yIsland - 0.6}] [lv sense]
dict lappend span sense 0

# b: each top plate of C4 and C5 down to its own island at the outer side, then to its track
set s4 [dict get $cap C4]
set h1 [expr {[dict get $cap C1] / 2 + 0.6}]
set h4 [expr {$s4 / 2 + 0.6}]
set x4 [expr {2 * $h1 + 0.75 + 1.0 + $h4}]
set xb [expr {$x4 + $s4 / 2 - 0.2 - 1.0}]
foreach s {-1 1} {
    set x [expr {$s * $xb}]
    rect m6 [expr {$x - 1.0}] [expr {$yIsland - 0.8}] [expr {$x + 1.0}] [expr {$yCap + 1.5}]
    rect m5 [expr {$x - 1.2}] [expr {$yIsland - 1.2}] [expr {$x + 1.2}] [expr {$yIsland + 1.2}]
    pad via5 $x [expr {$yIsland + 0.4}] 0.9
    via 4 $x [expr {$yIsland - 0.6}]
    riser $x [expr {$yIsland - 0.6}] [lv b] [lv b]
    dict lappend span [net b $s] $x
}

# NET TRACKS AND CLOCK LINES
foreach {name xs} $span {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[regexp {^(ph1|ph2|reset)(lower|upper)$} $name -> clock row]} {
        set y [dict get [set $row] $clock]
        set x1 [expr {min($x1, -$x2)}]
        set x2 [expr {-$x1}]
    } else {
        set y [lv [expr {$name in {ap an bp bn} ? [string index $name 0] : $name}]]
    }
    hw m3 $y $x1 $x2
}

# RINGS
ring p -$box -2.0 $box 2.0
ring n -$box [expr {$yP - 2.0}] $box [expr {$yP + 2.0}]

# CAPACITORS
# C1 and C2 beside the axis, C4 and C5 outside them, bottom plates at yCap
set s1 [dict get $cap C1]
set x1 [expr {0.75 + $h1}]
set c1 [gen cap_cmim w $s1 l $s1 doports 0]
set c4 [gen cap_cmim w $s4 l $s4 doports 0]
foreach s {-1 1} {
    place $c1 [expr {$s * $x1}] [expr {$yCap + $h1}]
    place $c4 [expr {$s * $x4}] [expr {$yCap + $h4}]
}
# sense: one TopMetal1 bridge over both top plates, down to an island on Metal5 at the axis
rect m6 -3.0 [expr {$yIsland - 0.8}] 3.0 [expr {$yCap + 3.0}]
rect m5 -1.2 [expr {$yIsland - 1.2}] 1.2 [expr {$yIsland + 1.2}]
pad via5 0 [expr {$yIsland + 0.4}] 0.9
via 4 0 [expr {$yIsland - 0.6}]

# PORTS, in the order of the .subckt line
set xo [side M6 1]
set ports [list \
    vdd m4 [side M3 -1] [expr {$yP + 1.2}] \
    vss m3 [expr {-$box - 0.25}] -2.1 \
    outp m4 $xo 2.5 \
    outn m4 [expr {-$xo}] 2.5 \
    ctrl m3 -1.5 [lv ctrl] \
    vcm m3 -1.5 [lv vcm] \
    vctrl m3 -1.5 [lv vctrl] \
    ph1 m3 -1.5 [dict get $lower ph1] \
    ph1_b m3 -1.5 [dict get $upper ph1] \
    ph2 m3 -1.5 [dict get $lower ph2] \
    ph2_b m3 -1.5 [dict get $upper ph2] \
    reset m3 -1.0 [dict get $lower reset] \
    reset_b m3 -1.0 [dict get $upper reset] \
    pd m3 2.3 [lv pd] \
    pd_b m3 -1.5 [lv pd_b]]

# OUTPUT
finish cmfb $ports $out
quit -noprompt
