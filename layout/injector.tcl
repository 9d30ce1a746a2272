# injector: the test-charge injector (cells/injector.spice) drawn in Magic from the kit's generators.
# Run from the project's root by `make layout`; writes build/layout/injector.gds and quits.
#
# Floor plan (um; x to the right, y up), read bottom to top and left to right:
#
#   y 8.93..9.41   VDDD rail (metal1) over an n-tap strip, across the logic
#   y 6.3 ..9.6    n-well: the PMOS row, diffusion centres at y 7.7, gates contacted below
#   y 2.55..6.09   nine metal2 tracks, one a net (fp phi plo rlo selb sel_lo rhi plob phib, bottom up);
#                  metal1 columns come down and up to them through via1
#   y 1.35         the NMOS row, diffusion centres, gates contacted above
#   y 0   ..0.48   VSSD rail (metal1), the NMOS sources, from the wall to the right-hand end, over a p-tap
#                  strip: the NMOS row's p-well
#   y -1.33..8.8   a deep n-well under both rows (x 4.87..22.53), ringed by n-well 0.4 um outside and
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
#   x 7.0, 8.3     the two transmission gates, k0 (vlo) and k1 (vhi), mirrored so that their far-plate
#                  strips face each other and their tester lines run on the outer sides
#   x 10.0..20.4   nine columns at a 1.3 um pitch, PMOS above NMOS:
#                  k2 plob->plo, k3 rlo->plob (the vlo gate's phase chain),
#                  k4 k5 NOR A (rlo = NOR(selb, phi), series PMOS joined by na1),
#                  k6 sel_lo->selb, k7 k8 NOR B (rhi = NOR(sel_lo, plo), joined by nb1),
#                  k9 rhi->phib, k10 phib->phi (the vhi gate's phase chain)
#
# The far plate is the only switching net near Cinj; sel_lo enters at the right-hand end, 15 um away from
# cin, and the phases stay in the columns. Extracted (signoff extract): cin couples to fp (0.59 fF beside the
# MIM, 0.55 fF of it Magic's second count of the plates, make mim) and VSSA (0.22 fF) only; the far plate couples 0.44 fF to vhi and 0.48 fF to vlo, most of it
# (0.17 fF a device) between the source and drain pads inside the 1 um transmission-gate devices.
#
# Devices are the kit's generators with guard 0: PMOS contacted at the bottom of the gate only (topc 0),
# NMOS at the top only (botc 0), so that every gate meets the track channel between the rows and every
# source strip reaches its rail without crossing a gate contact.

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
# off, the diffusion's centre sits 0.155 um above (NMOS) or 0.18 um below (PMOS) that origin.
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

# ---- rows and tracks ----
set yN 1.35                       ;# NMOS diffusion centres
set yP 7.7                        ;# PMOS diffusion centres
set vss {0 0.48}                  ;# VSSD rail, metal1
set sub {-2.6 -2.12}              ;# VSSA strip over the p-tap, metal1
set vdd {8.93 9.41}               ;# VDDD rail, metal1
set pitch 1.3
set k0 7.0
proc col {k} {
    global k0 pitch
    return [expr {$k0 + $k * $pitch + ($k >= 2 ? 0.4 : 0)}]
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
# Gate contacts: NMOS above its diffusion by 0.275 um, PMOS below by 0.32 um (pad centres).
proc ngate {w} { global yN; return [expr {$yN + $w / 2.0 + 0.275}] }
proc pgate {w} { global yP; return [expr {$yP - $w / 2.0 - 0.32}] }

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

# A transmission gate column: PMOS gate on track `pg`, NMOS gate on track `ng`. The drains (far plate) take
# the strip on side `fp` (right: +1, left: -1), next to the other gate's far-plate strip; the sources (the
# tester level) take a strip on the other side, 0.74 um out from the device's axis and joined to the two
# source pads by short bars across the rows, so that the line runs with the gate strip and 0.66 um of space
# between it and the far plate.
proc tgate {k pname nname pg ng fp} {
    global yN yP track
    set x [col $k]
    pmos $pname $x $yP 1
    nmos $nname $x $yN 1
    gate_strip $x [expr {$track($pg) - 0.18}] [expr {[pgate 1] + 0.115}]
    via1 $x $track($pg)
    gate_strip $x [expr {[ngate 1] - 0.115}] [expr {$track($ng) + 0.18}]
    via1 $x $track($ng)
    set near [expr {$x + $fp * 0.285}]
    set far [expr {$x + $fp * 0.545}]
    rect metal1 [expr {min($near, $far)}] [expr {$yN - 0.5}] [expr {max($near, $far)}] [expr {$yP + 0.5}]
    via1 [expr {$x + $fp * 0.415}] $track(fp)
    set inner [expr {$x - $fp * 0.105}]
    set near [expr {$x - $fp * 0.74}]
    set far [expr {$x - $fp * 1.0}]
    rect metal1 [expr {min($near, $far)}] [expr {$yN - 0.5}] [expr {max($near, $far)}] [expr {$yP + 0.5}]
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
set dnw {4.87 -1.33 22.53 8.8}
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
rect nwell $wl 6.3 $wr 9.6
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

# ---- the two transmission gates ----
tgate 0 xtlop xtlon plob plo 1
tgate 1 xthip xthin phib phi -1
track fp [expr {$xm + 1.3}] [expr {[col 1] - 0.2}]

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

# ---- the tracks, each from its first via to its last ----
track phi [expr {[col 1] - 0.2}] [expr {[col 10] + 0.6}]
track plo [expr {[col 0] - 0.2}] [expr {[col 8] + 0.2}]
track rlo [expr {[col 3] - 0.2}] [expr {[col 5] + 0.6}]
track selb [expr {[col 4] - 0.2}] [expr {[col 6] + 0.6}]
track sel_lo [expr {[col 6] - 0.2}] $xr
track rhi [expr {[col 7] + 0.2}] [expr {[col 9] + 0.2}]
track plob [expr {[col 0] - 0.2}] [expr {[col 3] + 0.6}]
track phib [expr {[col 1] - 0.2}] [expr {[col 10] + 0.2}]

# ---- ports, on metal in this cell, in the subcircuit's order ----
set n 0
foreach {name layer x y} [list \
        VDDD metal1 [expr {$xr - 0.5}] [expr {[lindex $vdd 0] + 0.24}] \
        VSSD metal1 [expr {$xr - 0.5}] 0.24 \
        VSSA metal1 [expr {$xr - 0.5}] [expr {[lindex $sub 0] + 0.24}] \
        cin metal4 0.3 $ym \
        vhi metal1 [expr {[col 1] + 0.87}] [expr {$yN + 1.0}] \
        vlo metal1 [expr {[col 0] - 0.87}] [expr {$yN + 1.0}] \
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
