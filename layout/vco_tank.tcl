# Magic script: draws vco_tank (pair, tail, switched bank) with the PDK's device layers.
# Run from layout/ by make layout; writes build/layout/vco_tank.mag and .gds.

if {![info exists out]} { set out [lindex $argv end] }
if {$out == "" || [string match *.tcl $out]} { set out ../build/layout }
file mkdir $out
cd $out
drc off
snap internal

# PAINT HELPERS

proc um {value} { return [expr {round($value / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc label_at {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# inner nets keep their schematic names in the extraction
proc name_at {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
}

proc place {cell x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient == ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Contact stacks; each cut region is the metal overlap the PDK's rules ask for.
proc via1 {x y} { rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
                  rect metal1 [expr {$x - 0.03}] $y [expr {$x + 0.29}] [expr {$y + 0.26}]
                  rect metal2 $x [expr {$y - 0.03}] [expr {$x + 0.26}] [expr {$y + 0.29}] }
proc via2 {x y} { rect via2 $x $y [expr {$x + 0.28}] [expr {$y + 0.28}]
                  rect metal2 [expr {$x - 0.05}] $y [expr {$x + 0.33}] [expr {$y + 0.28}]
                  rect metal3 [expr {$x - 0.025}] [expr {$y - 0.025}] [expr {$x + 0.305}] [expr {$y + 0.305}] }
proc via3 {x y} { rect via3 $x $y [expr {$x + 0.32}] [expr {$y + 0.32}]
                  rect metal3 [expr {$x - 0.03}] $y [expr {$x + 0.35}] [expr {$y + 0.32}]
                  rect metal4 [expr {$x - 0.005}] [expr {$y - 0.03}] [expr {$x + 0.325}] [expr {$y + 0.35}] }
proc via4 {x y} { rect via4 $x $y [expr {$x + 1.18}] [expr {$y + 1.18}]
                  rect metal5 [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 1.30}] [expr {$y + 1.30}] }

# NMOS, FINGERS VERTICAL
# Drawn with its diffusion from (0, 0) to (nf * (l + 0.33) + 0.33, w). Source strips are the even ones.
# Met2 bars at the heights in sources and drains join the strips; the gate bar is met1 above the diffusion.
proc nmos {cell w l nf sources drains} {
    cellname create $cell
    pushstack $cell
    set pitch [expr {$l + 0.33}]
    set xd [expr {$nf * $pitch + 0.33}]
    rect ndiff 0 0 $xd $w
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {0.33 + $i * $pitch}]
        rect poly $x -0.13 [expr {$x + $l}] [expr {$w + 0.60}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$j * $pitch + 0.165}]
        rect ndiffc [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]
        rect locali [expr {$cx - 0.085}] -0.02 [expr {$cx + 0.085}] [expr {$w + 0.02}]
        rect viali [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$w - 0.06}]
        rect metal1 [expr {$cx - 0.13}] 0 [expr {$cx + 0.13}] $w
        set bars [expr {$j % 2 == 0 ? $sources : $drains}]
        foreach y $bars { via1 [expr {$cx - 0.13}] $y }
    }
    foreach y [concat $sources $drains] { rect metal2 0 [expr {$y - 0.03}] $xd [expr {$y + 0.29}] }

    # gate bar
    set g0 0.33
    set g1 [expr {$xd - 0.33}]
    rect poly $g0 [expr {$w + 0.25}] $g1 [expr {$w + 0.60}]
    rect polycont [expr {$g0 + 0.05}] [expr {$w + 0.33}] [expr {$g1 - 0.05}] [expr {$w + 0.50}]
    rect locali [expr {$g0 - 0.03}] [expr {$w + 0.33}] [expr {$g1 + 0.03}] [expr {$w + 0.50}]
    rect viali [expr {$g0 + 0.05}] [expr {$w + 0.33}] [expr {$g1 - 0.05}] [expr {$w + 0.50}]
    rect metal1 [expr {$g0 - 0.01}] [expr {$w + 0.30}] [expr {$g1 + 0.01}] [expr {$w + 0.53}]
    popstack
    return $xd
}

# Tap strip on met1: p for the substrate or an isolated p-well, n for an n-well
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.09}] [expr {$x2 - 0.06}] [expr {$y2 - 0.09}]
}

# MIM unit on a plate 0.4 um larger at (x, y); the pad is met4 over the contact
set MIM_W 3.70
set PLATE [expr {$MIM_W + 0.4}]
proc mim {x y {contact full}} {
    global MIM_W PLATE
    rect metal3 $x $y [expr {$x + $PLATE}] [expr {$y + $PLATE}]
    set cx [expr {$x + 0.2}]
    set cy [expr {$y + 0.2}]
    set c2 [expr {$MIM_W - 0.2}]
    rect mimcap $cx $cy [expr {$cx + $MIM_W}] [expr {$cy + $MIM_W}]
    if {$contact == "full"} {
        set c1 0.2
    } elseif {$contact == "left"} {
        set c2 0.85
        set c1 0.2
    } else {
        set c1 [expr {$MIM_W - 0.85}]
    }
    set top [expr {$MIM_W - 0.2}]
    rect mimcapcontact [expr {$cx + $c1}] [expr {$cy + 0.2}] [expr {$cx + $c2}] [expr {$cy + $top}]
    rect metal4 [expr {$cx + $c1 - 0.005}] [expr {$cy + 0.195}] [expr {$cx + $c2 + 0.005}] [expr {$cy + $top + 0.005}]
}

# BANK UNIT
# Cp | switch | Cn. The lines that join the units of a bit run under their own plate and cross the
# other plate's width in the channel between rows, ap above and an below, because an ap line under the
# Cn plate couples ap to an and raises the bank's off capacitance.
# The plates keep 0.6 um from the unit's edge so that every MIM is 1.34 um from a neighbour's plate.
set UW 12.4
set UH 5.25
set AP_Y 3.42
set AN_Y 1.22
set AP_LINE 4.72
set AN_LINE -0.05
set B_Y 4.535
set VSS_Y 0.19
set CP_X [expr {0.6 + $PLATE / 2}]
set CN_X [expr {$UW - $CP_X}]

proc lines {x1 x2} {
    global B_Y VSS_Y
    rect metal1 $x1 $B_Y $x2 [expr {$B_Y + 0.23}]
    rect metal1 $x1 $VSS_Y $x2 [expr {$VSS_Y + 0.24}]
}

nmos switch 3.335 0.15 3 {2.60} {0.40}
cellname create bank_unit
pushstack bank_unit
set xs [expr {$UW / 2 - 0.885}]
place switch $xs 0.87
tap p [expr {$xs - 0.3}] 0.10 [expr {$xs + 2.07}] 0.52
lines 0.1 [expr {$UW - 0.1}]
mim 0.6 0.55
rect metal3 4.7 [expr {$AP_Y - 0.02}] 5.25 [expr {$AP_Y + 0.34}]
via2 4.87 [expr {$AP_Y + 0.02}]

# ap: channel, down under Cp, through the switch, up beside it, channel again
rect metal2 0.1 $AP_LINE 1.0 [expr {$AP_LINE + 0.32}]
rect metal2 0.7 $AP_Y 1.0 [expr {$AP_LINE + 0.32}]
set jog [expr {$xs + 1.89}]
rect metal2 0.7 $AP_Y [expr {$jog + 0.3}] [expr {$AP_Y + 0.34}]
rect metal2 $jog $AP_Y [expr {$jog + 0.3}] [expr {$AP_LINE + 0.32}]
rect metal2 $jog $AP_LINE [expr {$UW - 0.1}] [expr {$AP_LINE + 0.32}]
mim [expr {$UW - 0.6 - $PLATE}] 0.55
rect metal3 [expr {$UW - 5.25}] [expr {$AN_Y - 0.02}] [expr {$UW - 4.7}] [expr {$AN_Y + 0.34}]
via2 [expr {$UW - 5.15}] [expr {$AN_Y + 0.02}]

# an: channel under the Cp side, up into the switch, out under Cn, down to the channel at the edge
rect metal2 0.1 $AN_LINE [expr {$xs + 1.77}] [expr {$AN_LINE + 0.32}]
rect metal2 [expr {$xs + 1.47}] $AN_LINE [expr {$xs + 1.77}] [expr {$AN_Y + 0.2}]
rect metal2 [expr {$xs + 1.47}] $AN_Y [expr {$UW - 0.6}] [expr {$AN_Y + 0.34}]
rect metal2 [expr {$UW - 0.9}] $AN_LINE [expr {$UW - 0.6}] [expr {$AN_Y + 0.32}]
rect metal2 [expr {$UW - 0.9}] $AN_LINE [expr {$UW - 0.1}] [expr {$AN_LINE + 0.32}]
popstack

# DUMMY UNIT
# Both MIMs with top and bottom plates joined and tied to vss, since a floating plate leaves the DC
# operating point singular. The contact sits on the side toward the middle, where the real unit has
# its switch, so the outp and outn straps pass over without touching.
cellname create dummy_unit
pushstack dummy_unit
rect metal1 0.1 $VSS_Y [expr {$UW - 0.1}] [expr {$VSS_Y + 0.24}]
foreach x [list 4.85 [expr {$UW - 5.13}]] {
    rect metal1 $x $VSS_Y [expr {$x + 0.3}] 2.5
    via1 [expr {$x + 0.01}] 2.2
    via2 $x 2.19
}
mim 0.6 0.55 right
rect metal3 4.7 2.1 5.65 2.7
via3 5.2 2.24
rect metal4 3.85 2.21 5.525 2.59
mim [expr {$UW - 0.6 - $PLATE}] 0.55 left
rect metal3 [expr {$UW - 5.65}] 2.1 [expr {$UW - 4.7}] 2.7
via3 [expr {$UW - 5.52}] 2.24
rect metal4 [expr {$UW - 5.525}] 2.21 [expr {$UW - 3.85}] 2.59
popstack

# ARRAY
# Ten by twelve places with a ring of dummies. Each bit fills whole rows from the left (row, bit, units).
set BITROWS {1 5 8  2 5 8  3 5 8  4 5 8  5 4 8  6 4 8  7 3 8  8 2 4  9 1 2  10 0 1}
set COLS 10
set ROWS 12
set X1 [expr {$COLS * $UW}]

cellname create vco_tank
load vco_tank
for {set row 0} {$row < $ROWS} {incr row} {
    for {set col 0} {$col < $COLS} {incr col} {
        set cell dummy_unit
        foreach {r bit units} $BITROWS {
            if {$r == $row && $col >= 1 && $col <= $units} { set cell bank_unit }
        }
        place $cell [expr {$col * $UW}] [expr {$row * $UH}]
    }
}

# vss runs the whole of every row out to its join on the right
for {set row 0} {$row < $ROWS} {incr row} {
    set y [expr {$row * $UH + $VSS_Y}]
    rect metal1 0.1 $y [expr {$X1 + 0.8}] [expr {$y + 0.24}]
}

# ROW LINES AND BIT JOINS
# b, ap and an leave each row on the left, vss on the right.
set top_row {}
set first {}
set last {}
foreach {row bit units} $BITROWS {
    set y [expr {$row * $UH}]
    for {set col 1} {$col < $units} {incr col} {
        set x1 [expr {($col + 1) * $UW - 0.1}]
        rect metal2 $x1 [expr {$y + $AP_LINE}] [expr {$x1 + 0.2}] [expr {$y + $AP_LINE + 0.32}]
        rect metal2 $x1 [expr {$y + $AN_LINE}] [expr {$x1 + 0.2}] [expr {$y + $AN_LINE + 0.32}]
        rect metal1 $x1 [expr {$y + $B_Y}] [expr {$x1 + 0.2}] [expr {$y + $B_Y + 0.23}]
        rect metal1 $x1 [expr {$y + $VSS_Y}] [expr {$x1 + 0.2}] [expr {$y + $VSS_Y + 0.24}]
    }
    set start [expr {$UW + 0.1}]
    rect metal1 -0.8 [expr {$y + $B_Y}] $start [expr {$y + $B_Y + 0.23}]
    rect metal2 -1.8 [expr {$y + $AP_LINE}] $start [expr {$y + $AP_LINE + 0.32}]
    via2 -1.76 [expr {$y + $AP_LINE + 0.02}]
    rect metal2 -2.8 [expr {$y + $AN_LINE}] $start [expr {$y + $AN_LINE + 0.32}]
    for {set col 1} {$col <= $units} {incr col} { dict set top_row $col $row }
    if {![dict exists $first $bit]} { dict set first $bit $row }
    dict set last $bit $row
}

set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 44 guard 0]
set XR -27.68
set XINV -54.76
set INV_Y 1.0
foreach bit {5 4 3 2 1 0} {
    set y1 [expr {[dict get $first $bit] * $UH}]
    set y2 [expr {[dict get $last $bit] * $UH}]
    rect metal1 -0.8 [expr {$y1 + $B_Y}] -0.4 [expr {$y2 + $B_Y + 0.23}]
    rect metal3 -1.8 [expr {$y1 + $AP_Y}] -1.4 [expr {$y2 + $AP_LINE + 0.32}]
    rect metal2 -2.8 [expr {$y1 + $AN_LINE}] -2.4 [expr {max($y2 + $AN_LINE, $y1 + $AN_Y) + 0.32}]

    # pull-ups, horizontal, one on the ap line and one on the an line
    place $resistor $XR [expr {$y1 + $AP_Y + 0.16}] 90
    place $resistor $XR [expr {$y1 + $AN_Y + 0.16}] 90
    via1 -4.6 [expr {$y1 + $AP_Y + 0.03}]
    via2 -4.62 [expr {$y1 + $AP_Y + 0.02}]
    rect metal3 -4.62 [expr {$y1 + $AP_Y}] -1.4 [expr {$y1 + $AP_Y + 0.32}]
    via1 -4.6 [expr {$y1 + $AN_Y + 0.03}]
    rect metal2 -4.6 [expr {$y1 + $AN_Y}] -2.4 [expr {$y1 + $AN_Y + 0.32}]
    rect metal1 -51.0 [expr {$y1 + $AN_Y + 0.035}] -50.6 [expr {$y1 + $AP_Y + 0.285}]
    name_at bb$bit metal1 -51.0 [expr {$y1 + 2.0}] -50.6 [expr {$y1 + 2.2}]
    name_at ap$bit metal3 -1.8 [expr {$y1 + $AP_Y}] -1.4 [expr {$y1 + $AP_Y + 0.32}]
    name_at an$bit metal2 -2.8 [expr {$y1 + $AN_Y}] -2.4 [expr {$y1 + $AN_Y + 0.32}]

    # bit inverter, its output on the pull-ups and its input on the gate line
    set yi [expr {$y1 + $INV_Y}]
    place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$XINV - 0.46}] $yi
    place sky130_fd_sc_hd__inv_1 $XINV $yi
    rect viali [expr {$XINV + 0.82}] [expr {$yi + 1.445}] [expr {$XINV + 0.99}] [expr {$yi + 1.615}]
    rect metal1 [expr {$XINV + 0.79}] [expr {$yi + 1.385}] -50.6 [expr {$yi + 1.675}]
    rect viali [expr {$XINV + 0.36}] [expr {$yi + 1.105}] [expr {$XINV + 0.53}] [expr {$yi + 1.275}]
    via1 [expr {$XINV + 0.315}] [expr {$yi + 1.06}]
    via1 [expr {$XINV + 0.315}] [expr {$y1 + $B_Y - 0.015}]
    rect metal2 [expr {$XINV + 0.315}] [expr {$yi + 1.06}] [expr {$XINV + 0.575}] [expr {$y1 + $B_Y + 0.245}]
    rect metal1 [expr {$XINV + 0.285}] [expr {$y1 + $B_Y}] -0.4 [expr {$y1 + $B_Y + 0.23}]
    label_at b$bit metal1 [expr {$XINV + 1.5}] [expr {$y1 + $B_Y}] [expr {$XINV + 2.0}] [expr {$y1 + $B_Y + 0.23}]

    # rails out to the supply verticals
    rect metal1 [expr {$XINV - 2.0}] [expr {$yi - 0.24}] $XINV [expr {$yi + 0.24}]
    via1 [expr {$XINV - 1.93}] [expr {$yi - 0.13}]
    rect metal1 [expr {$XINV - 3.0}] [expr {$yi + 2.48}] $XINV [expr {$yi + 2.96}]
    via1 [expr {$XINV - 2.93}] [expr {$yi + 2.59}]
    via2 [expr {$XINV - 2.94}] [expr {$yi + 2.58}]
}
set top_inverter [expr {[dict get $first 0] * $UH + $INV_Y}]

# OUTP AND OUTN
# Met4 straps over the Cp and Cn columns. The outp bus (met4) runs below the outn bus (met5), which the
# outn straps reach through a via4 at their ends.
set OUTP_Y1 -5.0
set OUTP_Y2 -4.0
set OUTN_Y1 -3.2
set OUTN_Y2 -1.6
set straps {}
dict for {col row} $top_row {
    set x [expr {$col * $UW + $CP_X}]
    lappend straps $x
    rect metal4 [expr {$x - 0.3}] $OUTP_Y1 [expr {$x + 0.3}] [expr {$row * $UH + 4.0}]
    set x [expr {$col * $UW + $CN_X}]
    rect metal4 [expr {$x - 0.3}] $OUTN_Y1 [expr {$x + 0.3}] [expr {$row * $UH + 4.0}]
    rect metal4 [expr {$x - 0.78}] [expr {$OUTN_Y1 + 0.01}] [expr {$x + 0.78}] [expr {$OUTN_Y1 + 1.57}]
    via4 [expr {$x - 0.59}] [expr {$OUTN_Y1 + 0.2}]
}
rect metal4 3.0 $OUTP_Y1 [expr {$X1 - 10.0}] $OUTP_Y2
rect metal5 3.0 $OUTN_Y1 [expr {$X1 - 10.0}] $OUTN_Y2
label_at outp metal4 60.0 $OUTP_Y1 61.0 $OUTP_Y2
label_at outn metal5 60.0 $OUTN_Y1 61.0 $OUTN_Y2

proc clear_of_straps {x} {
    global straps
    foreach s $straps {
        if {$x > $s - 1.57 && $x < $s + 1.19} { return 0 }
    }
    return 1
}

# met3 riser from y up to the outp bus
proc to_outp {x y} {
    global OUTP_Y1
    rect metal3 $x $y [expr {$x + 0.3}] [expr {$OUTP_Y1 + 0.66}]
    via3 $x [expr {$OUTP_Y1 + 0.34}]
}

# met3 riser from y through the outp bus to a via4 on the outn bus
proc to_outn {x y} {
    global OUTN_Y1
    rect metal3 $x $y [expr {$x + 0.3}] [expr {$OUTN_Y1 + 0.62}]
    via3 $x [expr {$OUTN_Y1 + 0.3}]
    set xv [expr {$x - 0.4}]
    set yv [expr {$OUTN_Y1 + 0.2}]
    rect metal4 [expr {$xv - 0.19}] [expr {$yv - 0.19}] [expr {$xv + 1.37}] [expr {$yv + 1.37}]
    via4 $xv $yv
}

# PAIR
# Common centroid A B B A in deep n-well, 16 fingers of 8 um each half. The p-well is tied to the
# sources (cs) by its own tap ring.
set HALF_NF 16
set XD [nmos pair_half 8 0.15 $HALF_NF {1.0 3.0} {5.0 7.0}]
set HALF_PITCH [expr {$XD + 1.6}]
set YP -18.0
set xp 40.0
for {set step 0} {$step < 400} {incr step} {
    set candidate [expr {40.0 + ($step % 2 ? 1 : -1) * ($step / 2) * 0.05}]
    set ok 1
    foreach x [list [expr {$candidate + $XD / 2 - 0.14}] [expr {$candidate + 3 * $HALF_PITCH + $XD / 2 - 0.14}] \
                    [expr {$candidate + $HALF_PITCH + $XD + 0.2}] [expr {$candidate + 2 * $HALF_PITCH - 0.6}]] {
        if {![clear_of_straps $x]} { set ok 0 }
    }
    if {$ok} { set xp $candidate; break }
}
if {!$ok} { error "no pair position clears the outp straps" }

foreach half {0 1 2 3} role {A B B A} {
    set x [expr {$xp + $half * $HALF_PITCH}]
    place pair_half $x $YP
    if {$half < 2} {
        set source_x [expr {$x - 0.6}]
        set drain_x [expr {$x + $XD + 0.2}]
        foreach yb {1.0 3.0} { rect metal2 $source_x [expr {$YP + $yb - 0.03}] $x [expr {$YP + $yb + 0.29}] }
        foreach yb {5.0 7.0} { rect metal2 [expr {$x + $XD}] [expr {$YP + $yb - 0.03}] [expr {$drain_x + 0.4}] [expr {$YP + $yb + 0.29}] }
    } else {
        set source_x [expr {$x + $XD + 0.2}]
        set drain_x [expr {$x - 0.6}]
        foreach yb {1.0 3.0} { rect metal2 [expr {$x + $XD}] [expr {$YP + $yb - 0.03}] [expr {$source_x + 0.4}] [expr {$YP + $yb + 0.29}] }
        foreach yb {5.0 7.0} { rect metal2 $drain_x [expr {$YP + $yb - 0.03}] $x [expr {$YP + $yb + 0.29}] }
    }
    rect metal2 $source_x [expr {$YP - 1.2}] [expr {$source_x + 0.4}] [expr {$YP + 3.32}]
    rect metal2 $drain_x [expr {$YP + 4.97}] [expr {$drain_x + 0.4}] [expr {$YP + 9.3}]
    via2 [expr {$drain_x + 0.06}] [expr {$YP + 8.95}]

    # gate up from the middle of its bar
    set gate_x [expr {$x + $XD / 2 - 0.14}]
    via1 [expr {$gate_x + 0.01}] [expr {$YP + 8.285}]
    rect metal2 [expr {$gate_x - 0.05}] [expr {$YP + 8.255}] [expr {$gate_x + 0.33}] [expr {$YP + 8.9}]
    via2 $gate_x [expr {$YP + 8.6}]
    if {$role == "A"} {
        to_outp [expr {$drain_x + 0.05}] [expr {$YP + 8.95}]
        to_outn $gate_x [expr {$YP + 8.6}]
    } else {
        to_outn [expr {$drain_x + 0.05}] [expr {$YP + 8.95}]
        to_outp $gate_x [expr {$YP + 8.6}]
    }
}
set pair_x2 [expr {$xp + 3 * $HALF_PITCH + $XD}]
rect metal2 [expr {$xp - 0.6}] [expr {$YP - 1.2}] [expr {$pair_x2 + 8.0}] [expr {$YP - 0.8}]
name_at cs metal2 [expr {$pair_x2 + 3.0}] [expr {$YP - 1.2}] [expr {$pair_x2 + 3.5}] [expr {$YP - 0.8}]

# p-well tap ring on cs, n-well ring on vdd, deep n-well under both
set px1 [expr {$xp - 2.0}]
set px2 [expr {$pair_x2 + 2.0}]
set py1 [expr {$YP - 2.4}]
set py2 [expr {$YP + 10.0}]
tap p $px1 $py1 $px2 [expr {$py1 + 0.42}]
tap p $px1 [expr {$py2 - 0.42}] $px2 $py2
tap p $px1 $py1 [expr {$px1 + 0.42}] $py2
tap p [expr {$px2 - 0.42}] $py1 $px2 $py2
via1 [expr {$px2 - 0.34}] [expr {$YP - 1.13}]
rect pwell [expr {$px1 - 0.5}] [expr {$py1 - 0.5}] [expr {$px2 + 0.5}] [expr {$py2 + 0.5}]
set nx1 [expr {$px1 - 2.0}]
set nx2 [expr {$px2 + 2.0}]
set ny1 [expr {$py1 - 2.0}]
set ny2 [expr {$py2 + 2.0}]
foreach {x1 y1 x2 y2} [list $nx1 $ny1 $nx2 [expr {$ny1 + 1.5}]  $nx1 [expr {$ny2 - 1.5}] $nx2 $ny2 \
                            $nx1 $ny1 [expr {$nx1 + 1.5}] $ny2  [expr {$nx2 - 1.5}] $ny1 $nx2 $ny2] {
    rect nwell $x1 $y1 $x2 $y2
}
tap n [expr {$nx1 + 0.54}] [expr {$ny1 + 0.54}] [expr {$nx2 - 0.54}] [expr {$ny1 + 0.96}]
tap n [expr {$nx1 + 0.54}] [expr {$ny2 - 0.96}] [expr {$nx2 - 0.54}] [expr {$ny2 - 0.54}]
tap n [expr {$nx1 + 0.54}] [expr {$ny1 + 0.54}] [expr {$nx1 + 0.96}] [expr {$ny2 - 0.54}]
tap n [expr {$nx2 - 0.96}] [expr {$ny1 + 0.54}] [expr {$nx2 - 0.54}] [expr {$ny2 - 0.54}]
rect dnwell [expr {$nx1 + 0.4}] [expr {$ny1 + 0.4}] [expr {$nx2 - 0.4}] [expr {$ny2 - 0.4}]
set ring_vdd_x [expr {($nx1 + $nx2) / 2}]
via1 $ring_vdd_x [expr {$ny1 + 0.62}]
via2 [expr {$ring_vdd_x + 0.01}] [expr {$ny1 + 0.61}]

# TAIL
# 16 fingers of 8 um at 2 x Lmin, drain on cs from the left, source on vss to the right.
set XT [nmos tail 8 0.3 16 {1.0 3.0} {5.0 7.0}]
set xt [expr {$nx2 + 6.0}]
place tail $xt $YP
foreach yb {5.0 7.0} { rect metal2 [expr {$xt - 0.6}] [expr {$YP + $yb - 0.03}] $xt [expr {$YP + $yb + 0.29}] }
foreach yb {1.0 3.0} { rect metal2 [expr {$xt + $XT}] [expr {$YP + $yb - 0.03}] [expr {$xt + $XT + 0.6}] [expr {$YP + $yb + 0.29}] }
rect metal2 [expr {$xt - 0.6}] [expr {$YP - 1.2}] [expr {$xt - 0.2}] [expr {$YP + 7.32}]
rect metal2 [expr {$pair_x2 + 8.0}] [expr {$YP - 1.2}] [expr {$xt - 0.2}] [expr {$YP - 0.8}]
set tail_source_x [expr {$xt + $XT + 0.2}]
tap p [expr {$xt - 0.3}] [expr {$YP - 2.4}] [expr {$xt + $XT + 0.3}] [expr {$YP - 1.98}]
via1 [expr {$tail_source_x + 0.07}] [expr {$YP - 2.32}]
label_at vtail metal1 [expr {$xt + 1.0}] [expr {$YP + 8.3}] [expr {$xt + 1.5}] [expr {$YP + 8.53}]

# FIXED CAPACITOR
# Square between outp (top plate) and outn (bottom plate), left of the pair.
set cf_x2 [expr {$nx1 - 3.0}]
set CF_W 20.06
set cf_x1 [expr {$cf_x2 - $CF_W - 0.4}]
set cf_y2 -7.0
set cf_y1 [expr {$cf_y2 - $CF_W - 0.4}]
rect metal3 $cf_x1 $cf_y1 $cf_x2 $cf_y2
rect mimcap [expr {$cf_x1 + 0.2}] [expr {$cf_y1 + 0.2}] [expr {$cf_x2 - 0.2}] [expr {$cf_y2 - 0.2}]
rect mimcapcontact [expr {$cf_x1 + 0.4}] [expr {$cf_y1 + 0.4}] [expr {$cf_x2 - 0.4}] [expr {$cf_y2 - 0.4}]
rect metal4 [expr {$cf_x1 + 0.395}] [expr {$cf_y1 + 0.395}] [expr {$cf_x2 - 0.395}] [expr {$cf_y2 - 0.395}]
set stub_x [expr {$cf_x1 + 8.0}]
rect metal4 $stub_x [expr {$cf_y2 - 1.0}] [expr {$stub_x + 3.0}] $OUTP_Y2
set riser [expr {$cf_x1 + 16.0}]
while {![clear_of_straps $riser]} { set riser [expr {$riser + 0.1}] }
rect metal3 $riser [expr {$cf_y2 - 0.5}] [expr {$riser + 0.3}] [expr {$cf_y2 + 0.1}]
to_outn $riser [expr {$cf_y2 - 0.5}]

# SUPPLIES
set VSS_Y1 [expr {$cf_y1 - 2.0}]
set VDD_Y1 [expr {$VSS_Y1 - 1.0}]
rect metal2 [expr {$XINV - 2.0}] $VSS_Y1 [expr {$X1 + 0.8}] [expr {$VSS_Y1 + 0.6}]
rect metal3 [expr {$XINV - 3.0}] $VDD_Y1 [expr {$ring_vdd_x + 0.3}] [expr {$VDD_Y1 + 0.6}]
rect metal2 [expr {$XINV - 2.0}] $VSS_Y1 [expr {$XINV - 1.6}] [expr {$top_inverter + 0.2}]
rect metal3 [expr {$XINV - 3.0}] $VDD_Y1 [expr {$XINV - 2.6}] [expr {$top_inverter + 2.9}]
rect metal3 $ring_vdd_x $VDD_Y1 [expr {$ring_vdd_x + 0.3}] [expr {$ny1 + 0.915}]
rect metal2 $tail_source_x $VSS_Y1 [expr {$tail_source_x + 0.4}] [expr {$YP + 3.32}]
rect metal1 [expr {$X1 + 0.4}] [expr {$VSS_Y1 + 0.1}] [expr {$X1 + 0.8}] [expr {($ROWS - 1) * $UH + $VSS_Y + 0.24}]
via1 [expr {$X1 + 0.47}] [expr {$VSS_Y1 + 0.17}]
label_at vss metal2 0.0 $VSS_Y1 1.0 [expr {$VSS_Y1 + 0.6}]
label_at vdd metal3 0.0 $VDD_Y1 1.0 [expr {$VDD_Y1 + 0.6}]

# WRITE
# The GDS is what DRC and LVS read. The capacitance-only extraction is written flat beside it, for the
# netlist that the benches simulate.
select top cell
gds write vco_tank.gds
flatten vco_tank_flat
load vco_tank_flat
extract do local
extract do aliases
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o vco_tank.ext.spice
if {![info exists keep_open]} { quit -noprompt }
