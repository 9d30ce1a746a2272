# injector: the test-charge injector (cells/injector.spice) drawn in Magic from the kit's generators.
# Run from the project's root by `make layout`; writes build/layout/injector.gds and quits.
#
# Floor plan (um; x to the right, y up), read bottom to top and left to right:
#
#   y 8.93..10.5   VDDD rail (metal1) over an n-tap strip, across the block; over it, between metal2
#                  guards of VDDD, two metal2 tracks carry the PMOS phases to the transmission gates:
#                  plob (9.5) and phib (9.9)
#   y 6.3 ..10.8   n-well: the PMOS row, diffusion centres at y 7.7; the logic's gates contacted below,
#                  the transmission gates' above (risers to the rail's tracks)
#   y 2.55..6.09   nine metal2 tracks between the rows over the logic, one a net (fp's slot is the far
#                  plate's track by the transmission gates and empty over the logic); metal1 columns come
#                  down and up to them through via1
#   y 1.35         the NMOS row, diffusion centres; the logic's gates contacted above, the transmission
#                  gates' below (risers to the rail's tracks)
#   y -1.1..0.46   VSSD rail (metal1), the NMOS sources, over a p-tap strip (the NMOS row's p-well); over
#                  it, between metal2 guards of VSSD, two metal2 tracks carry the NMOS phases to the
#                  transmission gates: phi (-0.52) and plo (-0.12)
#   y -1.33..8.8   a deep n-well under both rows (x 4.87..23.43), ringed by n-well 0.4 um outside and
#                  1.03 um inside its edge, the ring joined to the PMOS row's n-well (VDDD): the p-well
#                  inside it is VSSD, so the NMOS bodies and the wiring over them are the digital return's
#                  (design review R21; the supply bench)
#   y -2.6..-2.12  VSSA strip (metal1) over a p-tap strip, the whole width: the substrate around the block,
#                  the analog return, with no current of the logic in it
#
#   x 0.2..4.2     Cinj, a 2.09 x 2.09 um MIM: top plate (metal4) on cin, led out 0.7 um to the left edge
#                  and crossing nothing else; its bottom plate (metal3, the far plate fp) led down to a
#                  via2 onto the fp track at its right-hand corner
#   x 4.4..4.7     a VSSA metal1 wall between Cinj and the switching columns, up from the VSSA strip
#   x 7.0, 8.3     the two transmission gates, k0 (vhi) and k1 (vlo), mirrored so that their far-plate
#                  strips face each other and their tester lines run on the outer sides; between the rows
#                  these two columns hold the far plate and the tester lines only
#   x 9.6..9.9     a VSSD metal1 wall from the VSSD rail up to the PMOS row, between vlo's line and the
#                  logic; another beyond the last column (x 21.99..22.2)
#   x 10.9..21.3   nine columns at a 1.3 um pitch, PMOS above NMOS:
#                  k2 plob->plo, k3 rlo->plob (the vlo gate's phase chain),
#                  k4 k5 NOR A (rlo = NOR(selb, phi), series PMOS joined by na1),
#                  k6 sel_lo->selb, k7 k8 NOR B (rhi = NOR(sel_lo, plo), joined by nb1),
#                  k9 rhi->phib, k10 phib->phi (the vhi gate's phase chain)
#
# Why (the supply bench, design review R21; doc/design.md): whatever of a sel_lo edge's charge reaches
# the tester lines, the far plate or the substrate leaves the digital supply and rings it on its bond
# wires, and the analog domain follows. In the first drawing the phases ran as tracks across vhi's line
# and beside both gates' far-plate and tester strips, and along the block's open edges. Extracted
# (signoff extract), phase to tester lines and substrate, first drawing -> this one (fF): phi 0.47 ->
# 0.15, phib 0.36 -> 0.11, plo 0.19 -> 0.04, plob 0.50 -> 0.04; phase to far plate 0.19, 0.18, 0.44,
# 0.33 -> 0.03 or less. Magic puts the fringe of a metal2 line over a metal1 plate on the substrate (a
# lone line over a 6 um plate: 39 aF/um), of one between coplanar guards hardly at all (0.8 aF/um):
# hence the guards beside the rails' tracks and the walls beside the outer columns.
#
# The far plate is the only switching net near Cinj; sel_lo enters at the right-hand end, 21 um away from
# cin, and the phases stay in the columns and over the rails. cin couples to fp (0.59 fF beside the MIM,
# 0.55 fF of it Magic's second count of the plates, make mim) and VSSA (0.22 fF) only; the far plate
# couples 0.51 fF to vhi and 0.44 fF to vlo.
#
# Devices are the kit's generators with guard 0. The logic's PMOS are contacted at the bottom of the gate
# only (topc 0), its NMOS at the top only (botc 0), so that every gate meets the track channel between the
# rows and every source strip reaches its rail without crossing a gate contact; the transmission gates the
# other way round, their contacts on the rails' side.

set out build/layout/injector.gds
drc off
snap internal
load injector
box values 0 0 0 0

# ---- small drawing words: a rectangle in um, a via on a track, a device by its diffusion centre ----
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
# Each device is a cell drawn by the kit's generator (one cell for each set of sizes) and placed by its
# origin, which the generator puts at the centre of the device's bounding box. With one gate contact left
# off, the diffusion's centre sits 0.155 um beside (NMOS) or 0.18 um beside (PMOS) that origin, away
# from the contact.
proc place {name device params x y} {
    global made
    set key "$device $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$device {*}$params]
        load injector
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $made($key) child 0 0 parent ${x}um ${y}um
    identify $name
}
proc nmos {name x yc w} {
    place $name sky130_fd_pr__nfet_01v8 [list w $w l 0.15 nf 1 guard 0 botc 0 topc 1] $x [expr {$yc + 0.155}]
}
proc pmos {name x yc w} {
    place $name sky130_fd_pr__pfet_01v8 [list w $w l 0.15 nf 1 guard 0 botc 1 topc 0] $x [expr {$yc - 0.18}]
}
# The transmission gates' halves, contacted on the rails' side: the NMOS (lvt) below, the PMOS above.
proc nmos_down {name x yc w} {
    place $name sky130_fd_pr__nfet_01v8_lvt [list w $w l 0.15 nf 1 guard 0 botc 1 topc 0] $x [expr {$yc - 0.155}]
}
proc pmos_up {name x yc w} {
    place $name sky130_fd_pr__pfet_01v8 [list w $w l 0.15 nf 1 guard 0 botc 0 topc 1] $x [expr {$yc + 0.18}]
}

# ---- rows and tracks ----
set yN 1.35                       ;# NMOS diffusion centres
set yP 7.7                        ;# PMOS diffusion centres
set vss {-1.1 0.46}               ;# VSSD rail, metal1
set sub {-2.6 -2.12}              ;# VSSA strip over the p-tap, metal1
set vdd {8.93 10.5}               ;# VDDD rail, metal1
set pitch 1.3
set k0 7.0
proc col {k} {
    global k0 pitch
    return [expr {$k0 + $k * $pitch + ($k >= 2 ? 1.3 : 0)}]
}
# Track centres, 0.41 um apart, each 0.26 um of metal2.
set t 0
foreach net {fp phi plo rlo selb sel_lo rhi plob phib} {
    set track($net) [expr {2.68 + 0.41 * $t}]
    incr t
}
proc track {net x1 x2} {
    global track
    rect metal2 $x1 [expr {$track($net) - 0.13}] $x2 [expr {$track($net) + 0.13}]
}
# The phases' tracks over the rails (centres): the NMOS phases over VSSD, the PMOS phases over VDDD. The
# longer of each pair runs on the outer track, so that neither crosses the other's rise to its gate. Each
# pair runs between metal2 guards of its rail (slots g0, g2 below, g3, g5 above), and guards fill the
# phases' slots where no phase runs, save for the rises: beside the track on its own layer, a guard takes
# the fringe that the rail under the track does not.
array set rail {g0 -0.92 phi -0.52 plo -0.12 g2 0.28 g3 9.1 plob 9.5 phib 9.9 g5 10.3}
proc rail_track {net x1 x2} {
    global rail
    rect metal2 $x1 [expr {$rail($net) - 0.13}] $x2 [expr {$rail($net) + 0.13}]
}
# A rise in metal2 from a rail's track to a via at a point (on a gate contact or a drain strip's end),
# 0.06 um of metal2 beyond the via.
proc rise {net x y} {
    global rail
    via1 $x $y
    set r $rail($net)
    if {$y < $r} {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$r + 0.13}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$r - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    }
}
# Gate contacts: NMOS above its diffusion by 0.275 um, PMOS below by 0.32 um (pad centres); the
# transmission gates' on the other side by as much.
proc ngate {w} { global yN; return [expr {$yN + $w / 2.0 + 0.275}] }
proc pgate {w} { global yP; return [expr {$yP - $w / 2.0 - 0.32}] }
proc ngate_down {w} { global yN; return [expr {$yN - $w / 2.0 - 0.275}] }
proc pgate_up {w} { global yP; return [expr {$yP + $w / 2.0 + 0.32}] }

# Metal1 strips of a column at x: the gate (0.29 wide, on the device's axis), the right strip (drain side,
# 0.26 wide, 0.14 from the gate), the left strip (source side, mirrored), and a source pad to its rail.
proc gate_strip {x y1 y2} { rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2 }
proc right_strip {x y1 y2} { rect metal1 [expr {$x + 0.285}] $y1 [expr {$x + 0.545}] $y2 }
proc left_strip {x y1 y2} { rect metal1 [expr {$x - 0.545}] $y1 [expr {$x - 0.285}] $y2 }
proc to_vss {x w} { global yN vss; rect metal1 [expr {$x - 0.335}] [lindex $vss 0] [expr {$x - 0.105}] [expr {$yN + $w / 2.0}] }
proc to_vdd {x w} { global yP vdd; rect metal1 [expr {$x - 0.335}] [expr {$yP - $w / 2.0}] [expr {$x - 0.105}] [lindex $vdd 1] }

# An inverter column: PMOS wp over NMOS wn, gate on track `in`, drains on track `out`.
proc inverter {k pname nname wp wn in out} {
    global yN yP track
    set x [col $k]
    pmos $pname $x $yP $wp
    nmos $nname $x $yN $wn
    to_vdd $x $wp
    to_vss $x $wn
    gate_strip $x [expr {[ngate $wn] - 0.115}] [expr {[pgate $wp] + 0.115}]
    via1 $x $track($in)
    right_strip $x [expr {$yN - $wn / 2.0}] [expr {$yP + $wp / 2.0}]
    via1 [expr {$x + 0.415}] $track($out)
}

# A NOR gate in columns k and k+1: series PMOS (1.68 um) over parallel NMOS (0.42 um); the first column's gate
# on track `a`, the second's on `b`, the NMOS drains and the second PMOS's drain on track `out`; the first
# PMOS's drain joins the second's source across the diffusion row.
proc nor {k p1 n1 p2 n2 a b out} {
    global yN yP track
    set x1 [col $k]
    set x2 [col [expr {$k + 1}]]
    pmos $p1 $x1 $yP 1.68
    nmos $n1 $x1 $yN 0.42
    to_vdd $x1 1.68
    to_vss $x1 0.42
    gate_strip $x1 [expr {[ngate 0.42] - 0.115}] [expr {[pgate 1.68] + 0.115}]
    via1 $x1 $track($a)
    right_strip $x1 [expr {$yN - 0.21}] [expr {$track($out) + 0.18}]
    via1 [expr {$x1 + 0.415}] $track($out)
    pmos $p2 $x2 $yP 1.68
    nmos $n2 $x2 $yN 0.42
    to_vss $x2 0.42
    gate_strip $x2 [expr {[ngate 0.42] - 0.115}] [expr {[pgate 1.68] + 0.115}]
    via1 $x2 $track($b)
    right_strip $x2 [expr {$yN - 0.21}] [expr {$yP + 0.84}]
    via1 [expr {$x2 + 0.415}] $track($out)
    rect metal1 [expr {$x1 + 0.105}] [expr {$yP - 0.3}] [expr {$x2 - 0.105}] [expr {$yP + 0.3}]
}

# A transmission gate column: PMOS (1 um) over an lvt NMOS (0.42 um), contacted on the rails' side; the PMOS
# gate rises from rail track `pg`, the NMOS gate from `ng`. The drains (far plate) take the strip on side
# `fp` (right: +1, left: -1), next to the other gate's far-plate strip; the sources (the tester level) take
# a strip on the other side, 0.74 um out from the device's axis and joined to the two source pads by short
# bars across the rows. Between the rows the column holds the far plate and the tester line only.
proc tgate {k pname nname pg ng fp} {
    global yN yP track
    set x [col $k]
    pmos_up $pname $x $yP 1
    nmos_down $nname $x $yN 0.42
    # each gate contact's metal1 lengthened 0.135 um towards its rail for the via
    set yg [expr {[pgate_up 1] - 0.115}]
    gate_strip $x $yg [expr {$yg + 0.365}]
    rise $pg $x [expr {$yg + 0.1825}]
    set yg [expr {[ngate_down 0.42] + 0.115}]
    gate_strip $x [expr {$yg - 0.36}] $yg
    rise $ng $x [expr {$yg - 0.18}]
    set near [expr {$x + $fp * 0.285}]
    set far [expr {$x + $fp * 0.545}]
    rect metal1 [expr {min($near, $far)}] [expr {$yN - 0.21}] [expr {max($near, $far)}] [expr {$yP + 0.5}]
    via1 [expr {$x + $fp * 0.415}] $track(fp)
    set inner [expr {$x - $fp * 0.105}]
    set near [expr {$x - $fp * 0.74}]
    set far [expr {$x - $fp * 1.0}]
    rect metal1 [expr {min($near, $far)}] [expr {$yN - 0.21}] [expr {max($near, $far)}] [expr {$yP + 0.5}]
    foreach y [list $yN $yP] {
        rect metal1 [expr {min($inner, $near)}] [expr {$y - 0.15}] [expr {max($inner, $near)}] [expr {$y + 0.15}]
    }
}

# ---- rails with their ties: VSSD over the p-well's p-tap strip, the p-tap strip under VSSA (whole width),
# the n-tap strip under VDDD ----
set xr [expr {[col 10] + 0.9}]
rect metal1 5.9 [lindex $vss 0] $xr [lindex $vss 1]
rect psubdiff 6.3 0.07 [expr {$xr - 0.2}] 0.41
rect psubdiffcont 6.42 0.155 [expr {$xr - 0.32}] 0.325
rect locali 6.34 0.155 [expr {$xr - 0.24}] 0.325
rect viali 6.42 0.155 [expr {$xr - 0.32}] 0.325
# The deep n-well and its n-well ring (left, right and bottom bands; the top band is the PMOS row's n-well).
set dnw {4.87 -1.33 23.43 8.8}
rect dnwell {*}$dnw
set wl [expr {[lindex $dnw 0] - 0.4}]
set wr [expr {[lindex $dnw 2] + 0.4}]
set wb [expr {[lindex $dnw 1] - 0.4}]
rect nwell $wl $wb [expr {[lindex $dnw 0] + 1.03}] 6.3
rect nwell [expr {[lindex $dnw 2] - 1.03}] $wb $wr 6.3
rect nwell $wl $wb $wr [expr {[lindex $dnw 1] + 1.03}]
set xs [expr {$wr + 0.4}]
rect metal1 0 [lindex $sub 0] $xs [lindex $sub 1]
rect psubdiff 0.1 -2.53 [expr {$xs - 0.1}] -2.19
rect psubdiffcont 0.22 -2.445 [expr {$xs - 0.22}] -2.275
rect locali 0.14 -2.445 [expr {$xs - 0.14}] -2.275
rect viali 0.22 -2.445 [expr {$xs - 0.22}] -2.275
set xl [expr {[col 0] - 0.9}]
rect nwell $wl 6.3 $wr 10.8
rect metal1 $xl [lindex $vdd 0] $xr [lindex $vdd 1]
rect nsubdiff [expr {$xl + 0.3}] 9.0 [expr {$xr - 0.3}] 9.34
rect nsubdiffcont [expr {$xl + 0.42}] 9.085 [expr {$xr - 0.42}] 9.255
rect locali [expr {$xl + 0.34}] 9.085 [expr {$xr - 0.34}] 9.255
rect viali [expr {$xl + 0.42}] 9.085 [expr {$xr - 0.42}] 9.255

# ---- Cinj at the left end, and the VSSA wall between it and the switching columns ----
set xm 2.2
set ym 4.5
place xcinj sky130_fd_pr__cap_mim_m3_1 {w 2.09 l 2.09} $xm $ym
# cin: the top plate's metal4 led straight out to the left edge (1.1 um), crossing nothing.
rect metal4 0 [expr {$ym - 0.2}] [expr {$xm - 1.5}] [expr {$ym + 0.2}]
# fp: the bottom plate's metal3 led down to a via2 onto the fp track, left of the wall, so that the far
# plate's metal3 and via stay off the vlo line.
rect metal3 [expr {$xm + 1.2}] [expr {$track(fp) - 0.2}] [expr {$xm + 1.8}] [expr {$ym - 1.0}]
rect via2 [expr {$xm + 1.36}] [expr {$track(fp) - 0.14}] [expr {$xm + 1.64}] [expr {$track(fp) + 0.14}]
rect metal2 [expr {$xm + 1.27}] [expr {$track(fp) - 0.185}] [expr {$xm + 1.73}] [expr {$track(fp) + 0.185}]
# The wall: VSSA metal1 from the substrate strip up past the tracks.
rect metal1 4.4 [lindex $sub 0] 4.7 6.4

# ---- the two transmission gates: vhi's at k0 (its line on the block's left edge), vlo's at k1 ----
tgate 0 xthip xthin phib phi 1
tgate 1 xtlop xtlon plob plo -1
track fp [expr {$xm + 1.3}] [expr {[col 1] - 0.2}]

# ---- the VSSD walls, from the rail up to the PMOS row: between vlo's line and the logic, and beyond the
# last column (phi's drain strip) at the right-hand end ----
rect metal1 9.6 [lindex $vss 0] 9.9 8.6
rect metal1 [expr {[col 10] + 0.69}] [lindex $vss 0] [expr {[col 10] + 0.9}] 8.6

# ---- the vlo gate's phase chain: rlo -> plob -> plo ----
inverter 3 xi2p xi2n 0.84 0.42 rlo plob
inverter 2 xi3p xi3n 0.84 0.42 plob plo

# ---- NOR A: rlo = NOR(selb, phi), its series PMOS joined by na1 ----
nor 4 xnap1 xnan1 xnap2 xnan2 selb phi rlo

# ---- sel_lo -> selb ----
inverter 6 xi1p xi1n 0.84 0.42 sel_lo selb

# ---- NOR B: rhi = NOR(sel_lo, plo), joined by nb1 ----
nor 7 xnbp1 xnbn1 xnbp2 xnbn2 sel_lo plo rhi

# ---- the vhi gate's phase chain: rhi -> phib -> phi ----
inverter 9 xi4p xi4n 0.84 0.42 rhi phib
inverter 10 xi5p xi5n 0.84 0.42 phib phi

# ---- the tracks between the rows, each from its first via to its last (the logic's only) ----
track phi [expr {[col 5] - 0.2}] [expr {[col 10] + 0.6}]
track plo [expr {[col 2] + 0.2}] [expr {[col 8] + 0.2}]
track rlo [expr {[col 3] - 0.2}] [expr {[col 5] + 0.6}]
track selb [expr {[col 4] - 0.2}] [expr {[col 6] + 0.6}]
track sel_lo [expr {[col 6] - 0.2}] $xr
track rhi [expr {[col 7] + 0.2}] [expr {[col 9] + 0.2}]
track plob [expr {[col 2] - 0.2}] [expr {[col 3] + 0.6}]
track phib [expr {[col 9] + 0.2}] [expr {[col 10] + 0.2}]

# ---- the phases over the rails: from each driver's drain strip (its NMOS end for the NMOS phases, its
# PMOS end for the PMOS phases) to the gate it drives ----
foreach {net k} {phi 10 plo 2} {
    set x [expr {[col $k] + 0.415}]
    rise $net $x [expr {$yN - 0.21 + 0.19}]
}
foreach {net k} {phib 9 plob 3} {
    set x [expr {[col $k] + 0.415}]
    rise $net $x [expr {$yP + 0.42 - 0.19}]
}
rail_track phi [expr {[col 0] - 0.13}] [expr {[col 10] + 0.545}]
rail_track plo [expr {[col 1] - 0.13}] [expr {[col 2] + 0.545}]
rail_track phib [expr {[col 0] - 0.13}] [expr {[col 9] + 0.545}]
rail_track plob [expr {[col 1] - 0.13}] [expr {[col 3] + 0.545}]

# ---- the rails' guards: each slot from x0 to x1 less 0.27 um around each rise that crosses it and the
# stretch its own phase holds, each piece on a via to its rail ----
proc guard {slot x0 x1 gaps} {
    global rail
    set pieces {}
    set a $x0
    foreach {g1 g2} [lsort -real $gaps] {
        lappend pieces $a $g1
        set a $g2
    }
    lappend pieces $a $x1
    foreach {a b} $pieces {
        if {$b - $a < 0.4} continue
        rail_track $slot $a $b
        via1 [expr {($a + $b) / 2.0}] $rail($slot)
    }
}
proc around {x} { return [list [expr {$x - 0.27}] [expr {$x + 0.27}]] }
set gx0 6.2
set gx1 [expr {$xr - 0.05}]
set x_phi_n [expr {[col 10] + 0.415}]
set x_plo_n [expr {[col 2] + 0.415}]
set x_phib_p [expr {[col 9] + 0.415}]
set x_plob_p [expr {[col 3] + 0.415}]
guard g0 $gx0 $gx1 {}
guard plo $gx0 $gx1 [concat [around [col 0]] [list [expr {[col 1] - 0.27}] [expr {$x_plo_n + 0.27}]] [around $x_phi_n]]
guard g2 $gx0 $gx1 [concat [around [col 0]] [around [col 1]] [around $x_plo_n] [around $x_phi_n]]
guard g3 $gx0 $gx1 [concat [around [col 0]] [around [col 1]] [around $x_plob_p] [around $x_phib_p]]
guard plob $gx0 $gx1 [concat [around [col 0]] [list [expr {[col 1] - 0.27}] [expr {$x_plob_p + 0.27}]] [around $x_phib_p]]
guard g5 $gx0 $gx1 {}

# ---- ports, on metal in this cell, in the subcircuit's order ----
set n 0
foreach {name layer x y} [list \
        VDDD metal1 [expr {$xr - 0.5}] [expr {[lindex $vdd 0] + 0.24}] \
        VSSD metal1 [expr {$xr - 0.5}] 0.24 \
        VSSA metal1 [expr {$xr - 0.5}] [expr {[lindex $sub 0] + 0.24}] \
        cin metal4 0.3 $ym \
        vhi metal1 [expr {[col 0] - 0.87}] [expr {$yN + 1.0}] \
        vlo metal1 [expr {[col 1] + 0.87}] [expr {$yN + 1.0}] \
        sel_lo metal2 [expr {$xr - 0.2}] $track(sel_lo)] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr n]
}

# ---- check and write ----
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "injector: Magic DRC (full) errors: $errors"
if {$errors > 0} { puts [drc listall why] }
file mkdir build/layout
gds write $out
puts "injector: wrote $out"
quit -noprompt
