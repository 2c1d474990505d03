set out build/layout

source [file join [file dirname [info script]] draw.tcl]

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# KIT CELLS
# width, then the Metal1 point where each pin takes a Via1, in the cell's own um
set kit {
    inv_1         {1.44 A {0.4675 1.685} Y {0.97 2.6}}
    inv_4         {2.88 A {1.2 1.71} Y {2.3925 1.7}}
    buf_4         {3.84 A {2.925 1.68} X {0.875 2.6}}
    nor2b_1       {2.4 A {1.895 1.685} B_N {0.445 1.685} Y {1.4925 0.9}}
    nand3_1       {2.4 A {1.95 1.6975} B {1.03 1.6975} C {0.475 1.6975} Y {0.92 2.9}}
    dlygate4sd2_1 {3.84 A {0.52 1.685} X {3.5575 2.7}}
    and2_1        {2.4 A {0.44 0.68} B {0.975 1.65} X {2.025 2.65}}
    fill_1        {0.48}
    fill_2        {0.96}
    fill_4        {1.92}
    fill_8        {3.84}
}
set height 3.78

# START
begin clkgen

# one kit cell whose left side is at x; row 1 is turned upside down on row 0, mirrored cells read right to left
proc put {inst type x row {mirror 0}} {
    global kit height cells
    set w [lindex [dict get $kit $type] 0]
    set orient [lindex {{} h v 180} [expr {$mirror + 2 * $row}]]
    place sg13g2_$type [expr {$mirror ? $x + $w : $x}] [expr {$row ? 2 * $height : 0}] $orient
    set cells($inst) [list $type $x $row $mirror]
    return [expr {$x + $w}]
}
# x and y of a pin; a pin on a long Metal1 bar can take its Via1 at another height y
proc pin {inst name {y {}}} {
    global kit height cells
    lassign $cells($inst) type x row mirror
    set w [lindex [dict get $kit $type] 0]
    lassign [dict get [lrange [dict get $kit $type] 1 end] $name] px py
    if {$y eq {}} { set y [expr {$row ? 2 * $height - $py : $py}] }
    # on a 10 nm grid, so that a via 0.2 um wide stays 0.2 um wide on Magic's 5 nm grid
    set x [expr {$mirror ? $x + $w - $px : $x + $px}]
    return [list [expr {round($x * 100) / 100.0}] [expr {round($y * 100) / 100.0}]]
}

# WIRES: Metal2 up and down, Metal3 across
proc v1 {x y} { pad via1 $x $y 0.2 }
proc v2 {x y} { pad via2 $x $y 0.2 }
# Metal2 at x from y1 to y2, at least 0.8 um long (M2.d)
proc m2 {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1, $y2) + 0.15}]
    if {$hi - $lo < 0.8} { set hi [expr {$lo + 0.8}] }
    vw m2 $x $lo $hi 0.2
}
# a pin down or up to a track at y
proc drop {xy y} {
    lassign $xy x py
    v1 $x $py
    m2 $x $py $y
    v2 $x $y
    return $x
}
# a net on a track at y: every pin drops to it; a lone pin gets a stub to its left
proc net {y args} {
    set xs {}
    foreach xy $args { lappend xs [drop $xy $y] }
    set x2 [tcl::mathfunc::max {*}$xs]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], $x2 - 0.5)}]
    hw m3 $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] 0.2
}
# two pins joined on Metal2 alone: across at the first pin's height, then up or down
proc join2 {a b} {
    lassign $a x1 y1
    lassign $b x2 y2
    v1 $x1 $y1
    v1 $x2 $y2
    hw m2 $y1 [expr {min($x1, $x2) - 0.15}] [expr {max($x1, $x2) + 0.15}] 0.2
    m2 $x2 $y1 $y2
}

# ROW 0: THE LOGIC, X2 TO X4 MIRRORED IN X1, X11 AND X12 ABOUT THE MIDDLE
set x 0
set x [put F1 fill_2 $x 0]
set x [put X7 dlygate4sd2_1 $x 0 1]
set x [put X8 and2_1 $x 0 1]
set x [put X4 nand3_1 $x 0 1]
set x [put X3 nor2b_1 $x 0 1]
set x [put X2 inv_1 $x 0 1]
set middle $x
set x [put X1 inv_1 $x 0]
set x [put X11 nor2b_1 $x 0]
set x [put X12 nand3_1 $x 0]
set x [put F2 fill_8 $x 0]
set x [put F3 fill_4 $x 0]
set x [put F4 fill_2 $x 0]
set x [put F5 fill_1 $x 0]

# ROW 1: THE DRIVERS, ph1 MIRRORED IN ph2 ABOUT THE MIDDLE
set x 0
set x [put X6 buf_4 $x 1 1]
set x [put X5 inv_4 $x 1 1]
set x [put X10 buf_4 $x 1 1]
set x [put X9 inv_4 $x 1 1]
set x [put X13 inv_4 $x 1]
set x [put X14 buf_4 $x 1]
set x [put X15 inv_4 $x 1]
set x [put X16 buf_4 $x 1]
set right $x

# TRACKS BELOW THE LOGIC
net 0.35 [pin X4 B] [pin X12 B] [pin X15 A] [pin X16 A]
net 0.8 [pin X2 Y 0.8] [pin X4 A]
net 1.25 [pin X1 Y 1.25] [pin X2 A] [pin X12 A]
net 0.8 [pin X1 A]
join2 [pin X3 Y] [pin X4 C]
join2 [pin X11 Y] [pin X12 C]

# TRACKS BETWEEN THE ROWS
# ph1 and ph2 and their complements cross the middle on tracks of equal length
net 3.2 [pin X8 X] [pin X10 A] [pin X9 A]
net 3.2 [pin X12 Y] [pin X13 A] [pin X14 A]
net 3.65 [pin X7 X] [pin X8 B]
net 3.65 [pin X9 Y] [pin X11 A]
net 4.1 [pin X13 Y] [pin X3 A]
net 4.6 [pin X4 Y] [pin X5 A] [pin X6 A] [pin X7 A] [pin X8 A]
net 4.6 [pin X10 X 4.6] [pin X11 B_N]
net 5.05 [pin X14 X 5.05] [pin X3 B_N]

# OUTPUTS ABOVE THE DRIVERS
set top 6.7
net $top [pin X6 X $top]
net $top [pin X5 Y]
net $top [pin X15 Y]
net $top [pin X16 X $top]

# SUPPLIES: the two vss rails joined at both ends on Metal2
foreach xs [list 0.25 [expr {$right - 0.25}]] {
    vw m2 $xs -0.2 [expr {2 * $height + 0.2}] 0.3
    foreach y [list 0 [expr {2 * $height}]] { v1 $xs $y }
}

# PORTS, in the order of the .subckt line, clear of the vias
proc left {xy} { return [expr {[lindex $xy 0] - 0.4}] }
set ports [list \
    clk m3 [left [pin X1 A]] 0.8 \
    run m3 [expr {[lindex [pin X15 A] 0] - 1.0}] 0.35 \
    ph1 m3 $middle 3.65 \
    ph1_b m3 $middle 4.6 \
    ph1e m3 [left [pin X5 Y]] $top \
    ph1e_b m3 [left [pin X6 X]] $top \
    ph2 m3 $middle 4.1 \
    ph2_b m3 $middle 5.05 \
    reset m3 [left [pin X15 Y]] $top \
    reset_b m3 [left [pin X16 X]] $top \
    vdd m1 $middle $height \
    vss m2 0.25 [expr {$height / 2}]]

# OUTPUT
finish clkgen $ports $out
quit -noprompt
