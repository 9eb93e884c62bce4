# The N-over-N PAM4 driver with its trim legs, drawn from the kit's device generators.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/driver.tcl
#
# writes build/layout/driver.gds (and the .mag views beside it) and prints Magic's DRC count;
# with DRIVER_PNG=doc/driver_layout.png it also draws that picture from the GDS.
# The schematic is design/driver.sp; every size here is its size.
#
# FLOORPLAN (y up, um)
#
#   vss tap ring around the whole block
#   vddq bus          met3 + met4
#   pull-up row       18 legs, each one nf-finger nfet_01v8_lvt (drains up, sources down)
#   pull-up resistors one 1.41 um res_high_po_1p41 a finger, under its leg
#   seg bus           met3 + met4, y = 0, between the two resistor rows
#   pull-down resistors
#   pull-down row     the pull-up row mirrored: drains up to the resistors, sources down
#   vss bus           met3 + met4
#   series resistor   six 5.73 um units from seg to out at the right end, then the pad wire
#
# The legs of the H, M and L segments stand side by side, bit by bit, in the order H M L for
# one bit and L M H for the next, because each level is a ratio of segment conductances: a
# gradient along the row then moves the three segments alike. Every leg reaches seg by the
# same path (its resistors straight down onto the bus), so the segments see equal wiring.
#
# CURRENT (the kit's technology LEF, average at Tj = 90 C: met1 and met2 2.8 mA/um, met3 and
# met4 6.8 mA/um, 0.29 mA a via1 cut, 0.48 mA a via2 or via3 cut). At levels 1 and 2 the 8.2
# to 11.7 mA between pull-up and pull-down flows through the rails, each finger (about 0.3 mA:
# 28 to 43 fingers carry it), the leg straps and seg. A finger's 0.26 um strips and risers take
# 0.73 mA and its via column four cuts or more; a leg's straps and rail bar are as wide as the
# leg, with a via row under each; seg and the rails are 3 um or more of met3 and met4, 40 mA.
#
# A leg of n fingers is one generator device of nf = n on a shared diffusion, which Magic
# extracts as n devices of one finger each (the schematic's m = n). Its strips alternate: the
# even ones go to the rail (vddq above the pull-ups, vss below the pull-downs) and the odd
# ones to the leg's strap, which joins the n resistors, as the schematic's shared node does.
# Gate contacts alternate top and bottom; a met1 bar on each side and a spine at the leg's
# left join them, and the spine carries the gate's label.

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out
drc off
snap internal
cellname rename (UNNAMED) driver

# GRID AND PAINT
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }   ;# the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# SIZES (design/driver.sp)
set L 0.2                 ;# every finger: l = 0.2 um
set W(p) 1.53             ;# pull-up finger width
set W(n) 1.06             ;# pull-down finger width
set FINGERS {0 12 1 1 2 2 3 4 4 8 5 16}   ;# leg: fingers (main leg 0, trim bits 1 to 5 as b0..b4)
set ORDER {0 5 4 3 2 1}   ;# legs from left to right: the main leg, then the trim bits from the largest
set PITCH 0.49            ;# the generator's finger pitch at l = 0.2
set RPITCH 1.89           ;# the generator's resistor pitch at w = 1.41
set RL 0.52               ;# finger resistor body: Magic's own rule refuses the generator's l = 0.5
set RHH 2.34              ;# half height of a 1.41 x 0.52 um resistor with its heads
set GAP 2.0               ;# between legs: the resistors' implants stay apart (rpm.1a, rpm.2)

# the generator's own extents, from its parameters
# (a transistor: its fingers and 0.145 um of end strip each side; a resistor row: the pitch
# less its 0.48 um spacing)
proc fet_hw {nf} { global PITCH; return [expr {$nf * $PITCH / 2.0 + 0.145}] }
proc res_hw {nx} { global RPITCH; return [expr {($nx * $RPITCH - 0.48) / 2.0}] }

# LEG ORDER: bit by bit, H M L then L M H
set legs {}
set flip 0
foreach b $ORDER {
    set segs [expr {$flip ? {l m h} : {h m l}}]
    foreach s $segs { lappend legs [list $s $b [dict get $FINGERS $b]] }
    set flip [expr {!$flip}]
}

# x of each leg: wide enough for its resistors and for its transistor with the gate spine
set x 0.0
set legx {}
foreach leg $legs {
    set n [lindex $leg 2]
    set w [expr {max(2 * [res_hw $n], 2 * [fet_hw $n] + 1.0)}]
    lappend legx [expr {$x + $w / 2.0}]
    set x [expr {$x + $w + $GAP}]
}
set xrow [expr {$x - $GAP}]

# VERTICAL PLACES (s = +1 pull-up row, -1 pull-down row, mirrored about seg at y = 0)
# resistor centre: 1 um off the bus's middle, which keeps the implants of the two rows apart as
# between legs; transistor centre: past the resistor's top, a 0.55 um gap, the inner gate bar
# and half the finger
set YR [expr {1.0 + $RHH}]
foreach side {p n} s {1 -1} {
    set S($side) $s
    set wh($side) [expr {$W($side) / 2.0}]
    set yr($side) [expr {$s * $YR}]
    set yf($side) [expr {$s * ($YR + $RHH + 0.55 + 0.39 + $wh($side))}]
}

# ONE LEG
# side p: drains (even strips) to vddq above, sources (odd strips) to the resistors below;
# side n: mirrored, drains (odd strips) to the resistors above, sources (even strips) to vss.
proc leg {side seg bit n cx} {
    global S wh yf yr W L PITCH RPITCH RHH RL
    set s $S($side)
    set h $wh($side)
    set cy $yf($side)
    set fhw [fet_hw $n]
    set rhw [res_hw $n]
    set name ${seg}${side}${bit}

    # transistor: n fingers on one diffusion
    box [g [expr {$cx - $fhw}]]um [g [expr {$cy - $h - 0.44}]]um [g [expr {$cx - $fhw}]]um [g [expr {$cy - $h - 0.44}]]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt f$name w $W($side) l $L nf $n guard 0

    # gate: bars over the contacts on both sides, joined by a spine at the left
    foreach d {1 -1} {
        rect metal1 [expr {$cx - $fhw - 0.45}] [expr {$cy + $d * ($h + 0.16)}] [expr {$cx + $fhw}] [expr {$cy + $d * ($h + 0.39)}]
    }
    pin $name metal1 [expr {$cx - $fhw - 0.45}] [expr {$cy - $h - 0.39}] [expr {$cx - $fhw - 0.2}] [expr {$cy + $h + 0.39}]

    # strips: a via column on each, a met2 riser to the rail bar or to the strap
    set ytop [expr {$cy + $s * ($h + 1.2)}]       ;# outer edge of the rail bar
    set ystrap [expr {$yr($side) + $s * 2.2}]     ;# inner end of the strap's vias
    for {set k 0} {$k <= $n} {incr k} {
        set xc [expr {$cx + ($k - $n / 2.0) * $PITCH}]
        rect metal1 [expr {$xc - 0.13}] [expr {$cy - $h + 0.05}] [expr {$xc + 0.13}] [expr {$cy + $h - 0.05}]
        rect via1 [expr {$xc - 0.13}] [expr {$cy - $h + 0.1}] [expr {$xc + 0.13}] [expr {$cy + $h - 0.1}]
        if {$k % 2 == 0} { set yend $ytop } else { set yend $ystrap }
        set ystart [expr {$yend > $cy ? $cy - $h + 0.065 : $cy + $h - 0.065}]
        rect metal2 [expr {$xc - 0.13}] $ystart [expr {$xc + 0.13}] $yend
    }
    # rail bar, met2, with via2 up to the met3 rail
    rect metal2 [expr {$cx - $fhw}] [expr {$cy + $s * ($h + 0.6)}] [expr {$cx + $fhw}] $ytop
    rect via2 [expr {$cx - $fhw + 0.1}] [expr {$cy + $s * ($h + 0.7)}] [expr {$cx + $fhw - 0.1}] [expr {$cy + $s * ($h + 1.1)}]

    # resistors: one a finger, in a row under the leg
    set ry $yr($side)
    box [g [expr {$cx - $rhw}]]um [g [expr {$ry - $RHH}]]um [g [expr {$cx - $rhw}]]um [g [expr {$ry - $RHH}]]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 r$name w 1.41 l $RL nx $n guard 0
    set xa [expr {min($cx - $rhw, $cx - $fhw) }]
    set xb [expr {max($cx + $rhw, $cx + $fhw) }]
    # strap at the transistor's end of the resistors: met1 over the heads, met2 bar, vias
    rect metal1 [expr {$cx - $rhw + 0.05}] [expr {$ry + $s * 0.9}] [expr {$cx + $rhw - 0.05}] [expr {$ry + $s * 2.3}]
    rect metal2 $xa [expr {$ry + $s * 0.9}] $xb [expr {$ry + $s * 2.3}]
    rect via1 [expr {$cx - $rhw + 0.15}] [expr {$ry + $s * 1.0}] [expr {$cx + $rhw - 0.15}] [expr {$ry + $s * 2.2}]
    # seg's end: met1, met2 and vias down to the met3 bus
    rect metal1 [expr {$cx - $rhw + 0.05}] [expr {$ry - $s * 0.9}] [expr {$cx + $rhw - 0.05}] [expr {$ry - $s * 2.3}]
    rect metal2 [expr {$cx - $rhw + 0.05}] [expr {$ry - $s * 0.9}] [expr {$cx + $rhw - 0.05}] [expr {$ry - $s * 2.3}]
    rect via1 [expr {$cx - $rhw + 0.15}] [expr {$ry - $s * 1.0}] [expr {$cx + $rhw - 0.15}] [expr {$ry - $s * 2.2}]
    rect via2 [expr {$cx - $rhw + 0.15}] [expr {$ry - $s * 1.0}] [expr {$cx + $rhw - 0.15}] [expr {$ry - $s * 2.2}]
}

foreach leg $legs cx $legx {
    lassign $leg seg bit n
    leg p $seg $bit $n $cx
    leg n $seg $bit $n $cx
}

# BUSES: met3 with met4 over it, joined by via3 along their length
proc bus {name y1 y2 x1 x2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set ydp [expr {$yf(p) + $wh(p)}]
set ydn [expr {$yf(n) - $wh(n)}]
# rails: 3 um of met3 and met4 carry the 11.7 mA of level 1 along the row
bus vddq [expr {$ydp + 0.55}] [expr {$ydp + 3.55}] -1.0 [expr {$xrow + 1.0}]
bus vss  [expr {$ydn - 3.55}] [expr {$ydn - 0.55}] -1.0 [expr {$xrow + 1.0}]
# seg: 5 um of met3 and met4 between the resistor rows
set ysg [expr {$YR - 0.85}]

# SERIES RESISTOR: six 5.73 x 0.65 um units in parallel, seg at the top, out at the bottom
set RSW 5.73
set xs [expr {$xrow + 3.0}]
box [g $xs]um -2.4um [g $xs]um -2.4um
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 rseries w $RSW l 0.65 nx 6 guard 0
select cell rseries
set bb [box values]
set scale [expr {1.0 / 200.0}]
set xs2 [expr {[lindex $bb 2] * $scale}]
set ysb [expr {[lindex $bb 1] * $scale}]
set yst [expr {[lindex $bb 3] * $scale}]
set ysc [expr {($ysb + $yst) / 2.0}]
select clear
# heads: met1 straps, via1, met2, via2 onto met3
foreach d {1 -1} {
    set ya [expr {$ysc + $d * 0.9}]
    set yb [expr {$ysc + $d * (($yst - $ysb) / 2.0 - 0.1)}]
    rect metal1 [expr {$xs + 0.05}] $ya [expr {$xs2 - 0.05}] $yb
    rect metal2 [expr {$xs + 0.05}] $ya [expr {$xs2 - 0.05}] $yb
    rect via1 [expr {$xs + 0.2}] [expr {$ya + $d * 0.1}] [expr {$xs2 - 0.2}] [expr {$yb - $d * 0.1}]
    rect via2 [expr {$xs + 0.2}] [expr {$ya + $d * 0.1}] [expr {$xs2 - 0.2}] [expr {$yb - $d * 0.1}]
}
# seg bus: the full band along the row, then over the series resistor's top heads
bus seg [expr {-$ysg}] $ysg -1.0 [expr {$xs - 0.5}]
bus seg [expr {$ysc + 0.9}] [expr {$ysc + ($yst - $ysb) / 2.0 - 0.1}] [expr {$xs + 0.05}] [expr {$xs2 - 0.05}]
rect metal3 [expr {$xs - 0.6}] [expr {$ysc + 0.9}] [expr {$xs + 0.1}] $ysg
rect metal4 [expr {$xs - 0.6}] [expr {$ysc + 0.9}] [expr {$xs + 0.1}] $ysg
# pad wire: out from the bottom heads to the block's right edge, 6 um of met3 and met4; the
# ESD current stays in the pad's diodes at the bump, and this wire carries what the series
# resistor lets through
set ypb [expr {$ysc - ($yst - $ysb) / 2.0 + 0.1}]
bus out $ypb [expr {$ysc - 0.9}] [expr {$xs + 0.05}] [expr {$xs2 - 0.05}]
set xe [expr {$xs2 + 4.0}]
bus out [expr {$ysc - 0.9 - 6.0}] [expr {$ysc - 0.9}] [expr {$xs2 - 0.05}] $xe

# TAP RING: p tap, li and met1 around the block, tied to vss at the bottom
set rx1 -2.5
set rx2 [expr {$xs2 + 1.5}]
set ry1 [expr {$ydn - 2.1}]
set ry2 [expr {$ydp + 2.1}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect viali [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}
ring_side $rx1 $ry1 $rx2 [expr {$ry1 + 0.5}]
ring_side $rx1 [expr {$ry2 - 0.5}] $rx2 $ry2
ring_side $rx1 $ry1 [expr {$rx1 + 0.5}] $ry2
ring_side [expr {$rx2 - 0.5}] $ry1 $rx2 $ry2
# the bottom side under the vss bus: met2 and vias up to it
rect metal2 -1.0 $ry1 [expr {$xrow + 1.0}] [expr {$ry1 + 0.5}]
rect via1 -0.9 [expr {$ry1 + 0.1}] [expr {$xrow + 0.9}] [expr {$ry1 + 0.4}]
rect via2 -0.9 [expr {$ry1 + 0.05}] [expr {$xrow + 0.9}] [expr {$ry1 + 0.45}]

# PORTS
box -1.0um [g [expr {$ydp + 0.55}]]um 0um [g [expr {$ydp + 3.55}]]um
label vddq c metal3
box -1.0um [g [expr {$ydn - 3.55}]]um 0um [g [expr {$ydn - 0.55}]]um
label vss c metal3
box [g [expr {$xe - 1.0}]]um [g [expr {$ysc - 6.9}]]um [g $xe]um [g [expr {$ysc - 0.9}]]um
label out c metal3

# WRITE, THEN CHECK
# The GDS is written first: after Magic loads its full DRC style, its GDS writer leaves out the
# high-resistance implant (RPM), and the resistors read back as generic poly.
save driver
gds write driver.gds
select top cell
puts "driver_bbox_um = [lmap v [box values] {expr {$v / 200.0}}]"
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "driver_drc_count = $n"
foreach {why boxes} [drc listall why] { puts "drc: [llength $boxes] x $why (first at [lindex $boxes 0])" }

# PICTURE: doc's PNG of the block, when DRIVER_PNG names it
if {[info exists env(DRIVER_PNG)]} {
    puts [exec $env(PYTHON_EXE) [file join $root layout plot.py] [file join $out driver.gds] $env(DRIVER_PNG)]
}
quit -noprompt
