# Drawing helpers shared by the block scripts. They draw what they are asked to and place or route nothing by themselves.
# Lengths are in um. Every script starts its cell with `begin NAME` and ends with `finish NAME PORTS FOLDER`.

# CELL
proc begin {name} {
    global build
    set build ${name}_build
    cellname rename (UNNAMED) $build
    load $build
    box values 0 0 0 0
}
# a generator or library cell with its origin at x y, turned by orient (90, 180, 270, h, v)
proc place {cell x y {orient {}}} {
    global build
    load $build
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [g $x]um [g $y]um
}
# a kit generator cell: place {gen cap_cmim w 10 l 10 doports 0} x y
proc gen {device args} { return [magic::gencell_makecell sg13g2::$device {*}$args] }

# GEOMETRY HELPERS
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hw {layer y x1 x2 {w 0.3}} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
proc vw {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc pad {layer x y {s 0.4}} { rect $layer [expr {$x-$s/2}] [expr {$y-$s/2}] [expr {$x+$s/2}] [expr {$y+$s/2}] }
# via from metal n to metal n+1
proc via {n x y {a 0.4} {b 0.4}} {
    set lo m$n
    set hi m[expr {$n+1}]
    pad $lo $x $y $a
    pad $hi $x $y $b
    pad via$n $x $y 0.2
}
proc stack {x y from to} { for {set n $from} {$n < $to} {incr n} { via $n $x $y } }

# DEVICE PLACEMENT
proc fingerw {name} { global dev; lassign [dict get $dev $name] t w l ng; return [expr {$w / double($ng)}] }
proc length {name} { global dev; return [lindex [dict get $dev $name] 2] }
proc fingers {name} { global dev; return [lindex [dict get $dev $name] 3] }
proc model {name} { global dev; return [lindex [dict get $dev $name] 0] }

# one generator cell: wf finger width, nf fingers
proc fet {inst type wf l nf x y {extra {}}} {
    global fet
    # shorter source and drain vias clear the gate bus on Metal2
    set cover [expr {$l >= 0.42 ? 85 : 100}]
    set p [dict merge [list w $wf l $l nf $nf guard 0 doports 0 conn_gates 1 topc 1 botc 1 \
        viasrc $cover viadrn $cover] $extra]
    place [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$p] $x $y
    identify $inst
    set g2dc [expr {$wf < 0.30 ? 0.22 : 0.19}]
    set g2pc [expr {($wf < 0.30 && $l < 0.30) ? 0.22 + (0.30 - $wf) / 2 : 0.22}]
    if {$nf == 1} {
        foreach side {1 -1} {
            set yg [expr {$y + $side * (double($wf) / 2 + $g2pc)}]
            rect m2 [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$yg + $side * 0.35}]
        }
    }
    set fet($inst) [dict create x $x y $y w $wf l $l nf $nf p [expr {$l + 2 * $g2dc}] \
        gate [expr {double($wf) / 2 + $g2pc}] half [expr {$nf * ($l + 2 * $g2dc) / 2 + 0.15}]]
}
proc fv {inst key} { global fet; return [dict get $fet($inst) $key] }
# x of source/drain column k (0 at the left)
proc col {inst k} { return [expr {[fv $inst x] + ($k - [fv $inst nf] / 2.0) * [fv $inst p]}] }
proc cols {inst parity} {
    set r {}
    for {set k $parity} {$k <= [fv $inst nf]} {incr k 2} { lappend r [col $inst $k] }
    return $r
}
# via2 from every column of one parity (0 even, 1 odd, 2 all) to the m3 track at dy
proc tap {inst parity dy} {
    set y [expr {[fv $inst y] + $dy}]
    if {$parity == 2} {
        set xs [concat [cols $inst 0] [cols $inst 1]]
    } else {
        set xs [cols $inst $parity]
    }
    foreach x $xs { pad via2 $x $y 0.2 }
}
# via2 on the gate bus, top (1) or bottom (-1), with an m3 track over the device
proc gtap {inst side {track 1}} {
    set y [expr {[fv $inst y] + $side * [fv $inst gate]}]
    set x [fv $inst x]
    set h [expr {[fv $inst half] - 0.15}]
    if {[fv $inst nf] == 1} {
        pad via2 $x $y 0.2
        if {$track} { hw m3 $y [expr {$x - 0.3}] [expr {$x + 0.3}] 0.3 }
    } else {
        set dxs [expr {$h >= 0.65 ? [list [expr {-$h + 0.2}] 0 [expr {$h - 0.2}]] : 0}]
        foreach dx $dxs { pad via2 [expr {$x + $dx}] $y 0.2 }
        if {$track} { hw m3 $y [expr {$x - $h}] [expr {$x + $h}] 0.3 }
    }
    return $y
}

# RINGS
# ring of tap diffusion outside the box x1 y1 x2 y2
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    set b 0.5
    foreach {a1 b1 a2 b2} [list [expr {$x1-$b}] [expr {$y1-$b}] [expr {$x2+$b}] $y1 \
            [expr {$x1-$b}] $y2 [expr {$x2+$b}] [expr {$y2+$b}] \
            [expr {$x1-$b}] $y1 $x1 $y2 $x2 $y1 [expr {$x2+$b}] $y2] {
        rect $d $a1 $b1 $a2 $b2
    }
    set s 0.15
    foreach {a1 b1 a2 b2} [list [expr {$x1-$b+$s}] [expr {$y1-$b+$s}] [expr {$x2+$b-$s}] [expr {$y1-$s}] \
            [expr {$x1-$b+$s}] [expr {$y2+$s}] [expr {$x2+$b-$s}] [expr {$y2+$b-$s}] \
            [expr {$x1-$b+$s}] [expr {$y1-$b+$s}] [expr {$x1-$s}] [expr {$y2+$b-$s}] \
            [expr {$x2+$s}] [expr {$y1-$b+$s}] [expr {$x2+$b-$s}] [expr {$y2+$b-$s}]] {
        rect m1 [expr {$a1-0.05}] [expr {$b1-0.05}] [expr {$a2+0.05}] [expr {$b2+0.05}]
        rect $c $a1 $b1 $a2 $b2
    }
    if {$kind eq "n"} { rect nwell [expr {$x1-$b-0.4}] [expr {$y1-$b-0.4}] [expr {$x2+$b+0.4}] [expr {$y2+$b+0.4}] }
}
# tie a ring side at x (its centre line) to the m3 track at y
proc tie {x y} { stack $x $y 1 3 }

# OUTPUT
# flatten, label the ports (name layer x y, in the order of the .subckt line), check and write GDS and .mag
proc finish {name ports out} {
    global build
    file mkdir $out
    load $build
    select top cell
    flatten $name
    load $name
    set i 1
    foreach {port layer x y} $ports {
        box values [g $x]um [g $y]um [g $x]um [g $y]um
        label $port c $layer
        port make $i
        incr i
    }
    select clear
    drc check
    drc catchup
    puts "magic drc: [drc listall count total]"
    gds write $out/$name.gds
    save $out/$name
}
# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0): add both over every resistor body
proc cover_resistors {gds} {
    global env
    set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $py -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
cover = (poly.interacting(body) + body).merged().sized(180)
for number, datatype in ((111, 0), (7, 0)):
    top.shapes(layout.layer(number, datatype)).insert(cover)
layout.write(sys.argv[1])
} $gds
}
