# Fine bank layout: 128 split-capacitor units in 8 rows and 16 columns with a ring of dummy units.
# Run by `make layout` in Magic with the kit's magicrc, from the folder that gets the .mag files.
# Cells written: fine_unit (one unit, its column buses and the strip's ground sheet), fine_dummy
# (the same unit with every node tied off), fine_bank (the array, code tracks, straps and ports),
# and the kit's transistor cells that the unit uses.
#
# Geometry, in um. x runs across a unit and y along a column. Each unit is mirrored about its own
# vertical axis: the P half (tank node res_p) on the left and the N half (res_n) on the right see
# the same wiring. Positions inside a unit are given as d, the distance from that axis.
#
#   | res_p lane | P caps | inner_p bus | vdd | devices, code bar | vdd | inner_n bus | N caps | res_n lane |
#
# Over the caps the kit's m3 plates (tied to vss) abut into one sheet along the column, and the
# strip between the two cap columns carries the same sheet, so the code tracks on m4 are shielded
# from every tank and inner node. Only a slot at the code bar lets each unit's code stack through.
# The tank bus lies on the unit's edge in a lane with no m3 over it; columns are mirrored in
# pairs, so that each lane serves the two columns beside it. Dummy units carry no tank bus.
# Magic's extraction gives every um of m2 about 86 aF to vss (mostly its edge fringe, whatever
# the width), and a stub under the plates about 130 aF, so the tank wiring is counted in length:
# 0.14 um buses and stubs, no bus below the real rows or in the dummy columns. A unit is four caps
# a half, three to the tank and one to vss. The one to vss is turned round (centre bar on the inner
# node, corner on vss), and the inner and vdd buses are kept thin and apart, all to keep the inner
# node light, since the unit's switched part goes as C0^2 / (C0 + everything on the inner node).

set cap sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3

# Kit cap cell: fingers 1.77 um square at its origin, m3 plate 1.055 um wider on every side.
set FING 1.77                  ;# the fingers' side; the finger square's outer edge is at d = SH + OVER + FING
set OVER 1.055
set CP 3.88                    ;# plate pitch: plates abut, so the m3 is one vss sheet a column
set SH 3.9                     ;# half width of the device strip, for eight m4 code tracks and two vdd buses
# Lanes of 1.0 and 2.2 um read more tank metal or less span than 1.9.
set LANE 1.9                   ;# lane between the plates of two columns, with no m3 over the tank bus
set XC [expr {$CP + $SH + $LANE / 2}]   ;# unit axis from the unit's left edge
set UW [expr {2 * $XC}]        ;# unit width, 17.46
set ROWS 8
set COLS 16

# Cap stack of a half, bottom to top: top caps (C1 to the tank) and bottom caps (C1 to vss). One
# bottom cap, because the inner node's own wiring already does much of C1's work on extraction.
set CAPKIND {top top bottom top}
set NCAP [llength $CAPKIND]
set UH [expr {$NCAP * $CP}]    ;# unit height, 15.52

# Device rows inside a unit (y of each device cell's origin) and the code bar.
set YN 4.5                     ;# switch nfets, W 2.2 um, with their p-tap ring
set YP 13.5                    ;# off holders, W 0.42 um, in their n-well with its n-tap ring
set YCODE 9.7                  ;# m1 code bar, and the slot in the m3 sheet around it
set SLOT 0.9                   ;# half height of the slot: 0.65 um from the m3 island, over met3.3d's 0.4
set A 0.79                     ;# device centre from the axis: the two tap rings share their inner leg

# Column buses (d of their centre lines) and the eight code tracks (offset from the axis, m4).
set D_RES [expr {$XC}]         ;# res_p or res_n on the unit's edge, shared with the mirrored neighbour
set W_RES 0.14                 ;# minimum m2: its fringe, not its area, is most of its load
set D_INNER 4.53               ;# inner node, in the inner lane, 0.275 um from the fingers
set W_INNER 0.14
set D_VDD 3.35                 ;# 0.23 um from the code stacks' m2 pads
set W_VDD 0.14
set TRACKS {-2.85 -2.15 -1.45 -0.75 0.75 1.45 2.15 2.85}   ;# 0.7 um pitch: 0.35 um of m4 between pads

# ---------------------------------------------------------------------------------------------
proc um {v} { return "[format %.3f $v]um" }
proc R {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# Rectangle of one half: side -1 is P (left), +1 is N (right); d1 < d2 are distances from the axis.
proc H {layer ox side d1 d2 y1 y2} {
    global XC
    set xa [expr {$ox + $XC + $side * $d1}]
    set xb [expr {$ox + $XC + $side * $d2}]
    if {$xa > $xb} { set t $xa; set xa $xb; set xb $t }
    R $layer $xa $y1 $xb $y2
}
# Square of side s centred on (d, y) in one half.
proc HSQ {layer ox side d y s} {
    set h [expr {$s / 2.0}]
    H $layer $ox $side [expr {$d - $h}] [expr {$d + $h}] [expr {$y - $h}] [expr {$y + $h}]
}
proc place {cell ox oy {flip ""}} {
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [um $ox] [um $oy]
    } else {
        getcell $cell $flip child 0 0 parent [um $ox] [um $oy]
    }
}
proc labelport {name layer x1 y1 x2 y2 index} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------------------------------------
# Transistors from the kit's own generator, once each. nf 1 keeps each device symmetric about
# its centre, with the gate contact on the centre line.
load fine_scratch -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 scratch_n w 2.2 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1
set NFET [instance list celldef scratch_n]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 scratch_p w 0.42 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1
set PFET [instance list celldef scratch_p]

# Offsets inside the kit cells (from their origin), read from the generated layout:
#   nfet: drain and source contacts at x -0.22 and +0.22, y -1.195 to 0.885; gate contact at
#         y 1.22; ring legs at x +-0.79 and y +-1.73, 0.17 um wide.
#   pfet: contacts at x +-0.22, y 0.03 to 0.33; gate contact at y -0.35; ring top leg at y 0.865.

# ---------------------------------------------------------------------------------------------
# One half of a unit (or of a dummy) at origin (ox, oy).
proc half {ox oy side dummy} {
    global cap CP SH OVER FING UH CAPKIND NCAP YN YP YCODE SLOT A D_RES W_RES D_INNER W_INNER D_VDD W_VDD NFET PFET XC
    set dout [expr {$SH + $OVER + $FING}]   ;# outer edge of the fingers, 6.725 from the axis

    # CAPACITORS
    # P half: fingers at x = ox + OVER; N half mirrored about the unit's axis.
    for {set k 0} {$k < $NCAP} {incr k} {
        set yc [expr {$oy + $k * $CP + $OVER}]
        if {$side < 0} {
            place $cap [expr {$ox + $XC - $dout}] $yc
        } else {
            place $cap [expr {$ox + $XC + $dout}] $yc h
        }
        # C1 leaves through its centre bar (d 5.705 to 5.975) at the top of the fingers, C0 from
        # the corner nearest the axis.
        set kind [lindex $CAPKIND $k]
        if {$kind eq "bottom" && !$dummy} {
            # Turned round: C1 to the inner bus and C0 to vss through a via2 into the plate, because
            # C0's own 0.55 fF to the plate and shield would otherwise load the inner node.
            H metal2 $ox $side 5.705 5.975 [expr {$yc + 1.77}] [expr {$yc + 2.14}]
            H metal2 $ox $side $D_INNER 5.975 [expr {$yc + 2.0}] [expr {$yc + 2.14}]
            H metal2 $ox $side 4.75 5.2 [expr {$yc + 1.45}] [expr {$yc + 1.85}]
            H via2 $ox $side 4.81 5.09 [expr {$yc + 1.51}] [expr {$yc + 1.79}]
            continue
        }
        # C0 to the inner bus
        H metal2 $ox $side [expr {$D_INNER - 0.15}] 5.2 [expr {$yc + 1.45}] [expr {$yc + 1.77}]
        if {$kind eq "top" && !$dummy} {
            H metal2 $ox $side 5.705 5.975 [expr {$yc + 1.77}] [expr {$yc + 2.14}]
            H metal2 $ox $side 5.705 $D_RES [expr {$yc + 2.0}] [expr {$yc + 2.14}]
        } else {
            H metal2 $ox $side 5.705 5.975 [expr {$yc + 1.77}] [expr {$yc + 2.3}]
            # C1 to vss: via2 up into the plate over it.
            H metal2 $ox $side 5.64 6.04 [expr {$yc + 1.95}] [expr {$yc + 2.35}]
            H via2 $ox $side 5.70 5.98 [expr {$yc + 2.01}] [expr {$yc + 2.29}]
        }
    }

    # COLUMN BUSES (whole unit height, so that units abut into one bus a column)
    # tank bus centred on the unit's edge: the mirrored unit beside draws the other half
    if {!$dummy} {
        H metal2 $ox $side [expr {$D_RES - $W_RES / 2}] [expr {$D_RES + $W_RES / 2}] $oy [expr {$oy + $UH}]
    }
    H metal2 $ox $side [expr {$D_VDD - $W_VDD / 2}] [expr {$D_VDD + $W_VDD / 2}] $oy [expr {$oy + $UH}]
    # inner bus, from the lowest cap's stub to the highest
    H metal2 $ox $side [expr {$D_INNER - $W_INNER / 2}] [expr {$D_INNER + $W_INNER / 2}] \
        [expr {$oy + $OVER + 1.45}] [expr {$oy + ($NCAP - 1) * $CP + $OVER + 1.77}]
    if {$dummy} {
        # dummy inner node to vss through the plate
        HSQ metal2 $ox $side $D_INNER [expr {$oy + 6.0}] 0.4
        HSQ via2 $ox $side $D_INNER [expr {$oy + 6.0}] 0.28
    }

    # SWITCH (nfet): drain on the outer contact, source and body on the shared tap ring
    set yn [expr {$oy + $YN}]
    if {$side < 0} { place $NFET [expr {$ox + $XC - $A}] $yn } else { place $NFET [expr {$ox + $XC + $A}] $yn h }
    # drain to the inner bus on m1
    H metal1 $ox $side 0.895 [expr {$D_INNER + 0.2}] [expr {$yn - 0.2}] [expr {$yn + 0.2}]
    HSQ via1 $ox $side $D_INNER $yn 0.26
    HSQ metal2 $ox $side $D_INNER $yn 0.32
    # source to the ring's shared leg on li
    H locali $ox $side 0.0 0.6 [expr {$yn - 0.5}] [expr {$yn + 0.1}]
    # ring (vss) up to the m3 sheet from its bottom leg
    set yb [expr {$yn - 1.73}]
    HSQ viali $ox $side $A $yb 0.17
    HSQ metal1 $ox $side $A $yb 0.34
    HSQ via1 $ox $side $A $yb 0.26
    HSQ metal2 $ox $side $A $yb 0.4
    HSQ via2 $ox $side $A $yb 0.28
    # gate up to the code bar
    H metal1 $ox $side [expr {$A - 0.145}] [expr {$A + 0.145}] [expr {$yn + 1.22}] [expr {$oy + $YCODE}]

    # OFF HOLDER (pfet): drain on the outer contact, source on vbank
    set yp [expr {$oy + $YP}]
    if {$side < 0} { place $PFET [expr {$ox + $XC - $A}] $yp } else { place $PFET [expr {$ox + $XC + $A}] $yp h }
    set ypd [expr {$yp + 0.18}]
    H metal1 $ox $side 0.895 [expr {$D_INNER + 0.2}] [expr {$ypd - 0.18}] [expr {$ypd + 0.18}]
    HSQ via1 $ox $side $D_INNER $ypd 0.26
    HSQ metal2 $ox $side $D_INNER $ypd 0.32
    if {$dummy} {
        # source, drain and gate of the dummy holder all on the tied inner node
        H metal1 $ox $side 0.0 1.0 [expr {$ypd - 0.18}] [expr {$ypd + 0.18}]
    } else {
        H metal1 $ox $side 0.0 0.685 [expr {$ypd - 0.18}] [expr {$ypd + 0.18}]
    }
    # n-tap ring to the vdd bus from its top leg. The strap runs 0.5 um above the leg, because
    # beside the holder's drain strap it coupled the inner node to vdd.
    set yt [expr {$yp + 0.865}]
    set yv [expr {$yt + 0.515}]
    HSQ viali $ox $side $A $yt 0.17
    H metal1 $ox $side [expr {$A - 0.17}] [expr {$A + 0.17}] [expr {$yt - 0.165}] [expr {$yv + 0.165}]
    H metal1 $ox $side [expr {$A - 0.17}] [expr {$D_VDD + 0.2}] [expr {$yv - 0.165}] [expr {$yv + 0.165}]
    HSQ via1 $ox $side $D_VDD $yv 0.26
    HSQ metal2 $ox $side $D_VDD $yv 0.32
    # gate down to the code bar
    H metal1 $ox $side [expr {$A - 0.145}] [expr {$A + 0.145}] [expr {$oy + $YCODE}] [expr {$yp - 0.35}]

    # M3 SHEET OVER THE STRIP, with the slot at the code bar
    H metal3 $ox $side 0.0 $SH $oy [expr {$oy + $YCODE - $SLOT}]
    H metal3 $ox $side 0.0 $SH [expr {$oy + $YCODE + $SLOT}] [expr {$oy + $UH}]
}

proc unit {ox oy dummy} {
    global XC UH YCODE YP
    half $ox $oy -1 $dummy
    half $ox $oy 1 $dummy
    set x [expr {$ox + $XC}]
    # vbank bus on the axis, and the code bar across the strip
    R metal2 [expr {$x - 0.15}] $oy [expr {$x + 0.15}] [expr {$oy + $UH}]
    R metal1 [expr {$x - 3.1}] [expr {$oy + $YCODE - 0.2}] [expr {$x + 3.1}] [expr {$oy + $YCODE + 0.2}]
    set ypd [expr {$oy + $YP + 0.18}]
    if {$dummy} {
        # code bar to vss: through the gate lines it also ties the dummy's gates
        R via1 [expr {$x - 2.98}] [expr {$oy + $YCODE - 0.13}] [expr {$x - 2.72}] [expr {$oy + $YCODE + 0.13}]
        R metal2 [expr {$x - 3.05}] [expr {$oy + 7.94}] [expr {$x - 2.65}] [expr {$oy + $YCODE + 0.2}]
        R via2 [expr {$x - 2.99}] [expr {$oy + 8.0}] [expr {$x - 2.71}] [expr {$oy + 8.28}]
    } else {
        # holders' sources to the vbank bus
        R via1 [expr {$x - 0.13}] [expr {$ypd - 0.13}] [expr {$x + 0.13}] [expr {$ypd + 0.13}]
    }
}

# ---------------------------------------------------------------------------------------------
# The unit cell, with its own ports, so that its extraction stands for the unit copies of the
# fine benches (port order of fine_unit in cells/fine_unit.spice).
load fine_unit -force
unit 0 0 0
labelport vdd metal2 [expr {$XC - $D_VDD - $W_VDD / 2}] 0.5 [expr {$XC - $D_VDD + $W_VDD / 2}] 1.5 1
labelport vss metal3 [expr {$XC - 2.0}] 0.5 [expr {$XC - 1.0}] 1.5 2
labelport res_p metal2 [expr {$XC - $D_RES}] 0.5 [expr {$XC - $D_RES + $W_RES / 2}] 1.5 3
labelport res_n metal2 [expr {$XC + $D_RES - $W_RES / 2}] 0.5 [expr {$XC + $D_RES}] 1.5 4
labelport vbank metal2 [expr {$XC - 0.15}] 0.5 [expr {$XC + 0.15}] 1.5 5
labelport code metal1 [expr {$XC - 3.1}] [expr {$YCODE - 0.2}] [expr {$XC - 2.6}] [expr {$YCODE + 0.2}] 6
save fine_unit

load fine_dummy -force
unit 0 0 1
save fine_dummy

# ---------------------------------------------------------------------------------------------
# Thermometer order spread over the array. Code K belongs to group K / 8, which fills one column;
# the groups take the columns from the centre outwards, alternating sides, so that a gradient
# across the array cancels in each pair of groups. Inside a group the rows follow a bit-reversed
# order, reversed in every other group, so that a gradient along the columns cancels too.
set COLSEQ {7 8 6 9 5 10 4 11 3 12 2 13 1 14 0 15}
set ROWSEQ {0 4 2 6 1 5 3 7}
proc code_place {k} {
    global COLSEQ ROWSEQ
    set g [expr {$k / 8}]
    set m [expr {$k % 8}]
    set row [lindex $ROWSEQ $m]
    if {$g % 2} { set row [expr {7 - $row}] }
    return [list $row [lindex $COLSEQ $g]]
}

load fine_bank -force
set NX [expr {$COLS + 2}]
set NY [expr {$ROWS + 2}]
set WTOT [expr {$NX * $UW}]
set HTOT [expr {$NY * $UH}]
for {set j 0} {$j < $NX} {incr j} {
    for {set i 0} {$i < $NY} {incr i} {
        set real [expr {$i >= 1 && $i <= $ROWS && $j >= 1 && $j <= $COLS}]
        set cell [expr {$real ? "fine_unit" : "fine_dummy"}]
        # even columns are mirrored, so that two columns share each tank bus
        if {$j % 2} { place $cell [expr {$j * $UW}] [expr {$i * $UH}] } else { place $cell [expr {($j + 1) * $UW}] [expr {$i * $UH}] h }
    }
}

# STRAPS: vbank and vdd below the array, res_n and res_p above it, all m3 across the whole width.
set Y_VBANK {-1.4 -0.8}
set Y_VDD {-2.6 -2.0}
set Y_RESN [list [expr {$HTOT + 2.4}] [expr {$HTOT + 3.4}]]
set Y_RESP [list [expr {$HTOT + 5.4}] [expr {$HTOT + 6.4}]]
set YPORT -3.4
R metal3 -0.5 [lindex $Y_VBANK 0] [expr {$WTOT + 0.5}] [lindex $Y_VBANK 1]
R metal3 -0.5 [lindex $Y_VDD 0] [expr {$WTOT + 0.5}] [lindex $Y_VDD 1]
R metal3 -0.5 [lindex $Y_RESN 0] [expr {$WTOT + 0.5}] [lindex $Y_RESN 1]
R metal3 -0.5 [lindex $Y_RESP 0] [expr {$WTOT + 0.5}] [lindex $Y_RESP 1]

proc via2_at {x y} {
    R metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
for {set j 0} {$j < $NX} {incr j} {
    set ox [expr {$j * $UW}]
    set x [expr {$ox + $XC}]
    set real [expr {$j >= 1 && $j <= $COLS}]
    # vdd buses of every column reach the vdd strap, since every n-well is on vdd
    foreach s {-1 1} {
        set xv [expr {$x + $s * $D_VDD}]
        R metal2 [expr {$xv - 0.15}] [lindex $Y_VDD 0] [expr {$xv + 0.15}] 0
        via2_at $xv [expr {([lindex $Y_VDD 0] + [lindex $Y_VDD 1]) / 2.0}]
    }
    if {$real} {
        R metal2 [expr {$x - 0.15}] [lindex $Y_VBANK 0] [expr {$x + 0.15}] 0
        via2_at $x [expr {([lindex $Y_VBANK 0] + [lindex $Y_VBANK 1]) / 2.0}]
    } else {
        # dummy columns: vbank bus tied to the sheet
        via2_at $x 1.0
    }
}

# TANK LANES: lane k lies on the edge between columns k-1 and k. Odd columns are upright (P on
# the left), so odd lanes carry res_p and even lanes res_n: nine res_p lanes, two of them at the
# array's edges with one column each, and eight res_n lanes. Dummy units carry no tank bus, so
# each lane runs along the real rows only and on through the top dummy row to its strap. The
# two nodes come out within a few fF of each other without a ninth res_n lane, which only added
# its own 20 fF to res_n.
set YTOP [expr {($ROWS + 1) * $UH}]
for {set k 1} {$k < $NX} {incr k} {
    set xl [expr {$k * $UW}]
    set strap [expr {$k % 2 ? $Y_RESP : $Y_RESN}]
    R metal2 [expr {$xl - $W_RES / 2}] $YTOP [expr {$xl + $W_RES / 2}] [lindex $strap 1]
    via2_at $xl [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
}
# vss: a plate beside the left dummy column, as far out as a column's, and the sheet of each
# column joined along the top edge. Magic's extraction of the array moves res_p by about 25 fF
# and res_n by 17 fF the other way without that plate, although no tank wire lies within 17 um
# of it, so it stays where the balance was measured.
set SHOULDER [expr {$LANE / 2}]
R metal3 [expr {-$SHOULDER - $CP}] 0 [expr {-$SHOULDER}] $HTOT
R metal3 [expr {-$SHOULDER - $CP}] $HTOT [expr {$WTOT + 0.5}] [expr {$HTOT + 0.4}]

# CODE TRACKS AND STACKS: track t of column j serves the unit in row t of that column.
for {set k 0} {$k < $ROWS * $COLS} {incr k} {
    lassign [code_place $k] r c
    set j [expr {$c + 1}]
    set i [expr {$r + 1}]
    set xt [expr {$j * $UW + $XC + [lindex $TRACKS $r]}]
    set yc [expr {$i * $UH + $YCODE}]
    # m4 track over the whole column, from the port at the bottom edge
    R metal4 [expr {$xt - 0.15}] $YPORT [expr {$xt + 0.15}] $HTOT
    # stack from the m1 code bar up to the track
    R via1 [expr {$xt - 0.13}] [expr {$yc - 0.13}] [expr {$xt + 0.13}] [expr {$yc + 0.13}]
    R metal2 [expr {$xt - 0.2}] [expr {$yc - 0.2}] [expr {$xt + 0.2}] [expr {$yc + 0.2}]
    R via2 [expr {$xt - 0.14}] [expr {$yc - 0.14}] [expr {$xt + 0.14}] [expr {$yc + 0.14}]
    R metal3 [expr {$xt - 0.25}] [expr {$yc - 0.25}] [expr {$xt + 0.25}] [expr {$yc + 0.25}]
    R via3 [expr {$xt - 0.16}] [expr {$yc - 0.16}] [expr {$xt + 0.16}] [expr {$yc + 0.16}]
    R metal4 [expr {$xt - 0.2}] [expr {$yc - 0.2}] [expr {$xt + 0.2}] [expr {$yc + 0.2}]
}

# PORTS, in the order of cells/fine_bank.spice
labelport vdd metal3 0 [lindex $Y_VDD 0] 2.0 [lindex $Y_VDD 1] 1
labelport vss metal3 0.5 0.5 2.5 2.5 2
labelport res_p metal3 0 [lindex $Y_RESP 0] 2.0 [lindex $Y_RESP 1] 3
labelport res_n metal3 0 [lindex $Y_RESN 0] 2.0 [lindex $Y_RESN 1] 4
labelport vbank metal3 0 [lindex $Y_VBANK 0] 2.0 [lindex $Y_VBANK 1] 5
for {set k 0} {$k < $ROWS * $COLS} {incr k} {
    lassign [code_place $k] r c
    set xt [expr {($c + 1) * $UW + $XC + [lindex $TRACKS $r]}]
    labelport fine$k metal4 [expr {$xt - 0.15}] $YPORT [expr {$xt + 0.15}] [expr {$YPORT + 0.4}] [expr {6 + $k}]
}
save fine_bank
# the scratch cell only held the generated transistors
cellname delete fine_scratch
writeall force
gds write fine_bank.gds
quit -noprompt
