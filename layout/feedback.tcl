# feedback: the CSA's Rf-Cf network of cells/feedback.spice, drawn from the kit's generators.
# Run from the project's root (make layout): writes build/layout/feedback.gds.
#
# Floor plan, left to right: one row of 82 res_xhigh_po_0p35 legs (l = 34 um each) in one guard ring,
#   leg 0          dummy, both ends on the guard ring (VSS)
#   legs 1..10     section 1 (Rs1 = 10 legs in series = 340 um), MIM Cb1 over the lower half of them
#   ...
#   legs 71..80    section 8, MIM Cb8 over them
#   leg 81         dummy
# Legs are joined in metal 1, alternately at the top and the bottom, so the chain runs in at the bottom of
# leg 1 and every section starts and ends at the bottom; node n_k is the bottom join of legs 10k, 10k+1.
# Below the row, each node n_k has a via stack to metal 3, which runs up to the bottom plate of MIM k+1,
# and a via 3 to metal 4, which runs up to the top plate of MIM k (the schematic's c0 toward the output).
# The guard ring is the substrate tap and the only VSS.
# The sizes keep the ladder's nodes light (every fF from a node to the substrate takes from the bridging,
# design review R1): 10 legs a section rather than 16 (each leg's two contact heads are ~0.18 fF each in
# Magic's extraction), spaced so that a section is as wide as a MIM needs (11.9 um: plate, contact and the
# 1.2 um bottom plate spacing), and the MIMs low over their legs so that the straps to the joins are short.
# Coordinates in um; the row is centred on (0, 0).

set W     0.35                  ;# leg width (the kit's 0p35 device)
set L     34                    ;# leg length: 10 legs = 340 um, the schematic's segment
set SPACE 0.84                  ;# leg to leg (the generator's minimum is 0.48): a section 10 x 1.19 um wide
set PITCH [expr {$W + $SPACE}]
set NSEC  10                    ;# legs per section
set NLEG  [expr {8*$NSEC + 2}]  ;# 8 sections, and one dummy leg at each end
set CTOP  [list [expr {$L/2 - 0.055}] [expr {$L/2 + 2.05}]]  ;# metal 1 of a leg's top contact (y); the bottom one is mirrored
set YBUS  [expr {-$L/2 - 0.775}]  ;# centre of the via stacks on the bottom joins
set YM    -11.5                 ;# centre of the MIMs: over the lower half of the legs, near the joins
set CBOFF 0.73                  ;# the MIM generator's capacitor sits 0.73 um left of its origin (contact on the right)
set RING  [expr {($NLEG - 1)/2.0*$PITCH + $W/2 + 0.48 + 0.17}]  ;# guard ring's outer edge, x (the generator's spacing)
set RINGY [expr {-$L/2 - 2.645}]  ;# centre of the guard ring's bottom side, y

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc at {x y w h} {             ;# a box of w x h centred on (x, y), for the kit's via procedures
    box values [expr {$x - $w/2.0}]um [expr {$y - $h/2.0}]um [expr {$x + $w/2.0}]um [expr {$y + $h/2.0}]um
}
proc device {cell gen params} {  ;# a kit generator drawn into a cell of its own, origin at its centre
    load $cell
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
}
proc place {cell x y} { getcell $cell child 0 0 parent ${x}um ${y}um }
proc legx {j} { global NLEG PITCH; expr {($j - ($NLEG - 1)/2.0) * $PITCH} }
proc secx {k} { global NSEC; expr {([legx [expr {$NSEC*$k - $NSEC + 1}]] + [legx [expr {$NSEC*$k}]]) / 2.0} }

drc off
snap internal
device feedback_row sky130_fd_pr__res_xhigh_po_0p35 [list w $W l $L nx $NLEG res_spacing $SPACE guard 1 viagb 100]
device feedback_cb sky130_fd_pr__cap_mim_m3_1 {w 8.8 l 8.8}
load feedback

# ---- the resistor row and its guard ring, metal 1 on the ring's bottom side for VSS
place feedback_row 0 0

# ---- the series joins in metal 1: top joins (1,2) (3,4) ... ; bottom joins (2,3) (4,5) ...
lassign $CTOP y1 y2
for {set j 1} {$j < $NLEG - 2} {incr j} {
    set xa [expr {[legx $j] - 0.125}]
    set xb [expr {[legx [expr {$j + 1}]] + 0.125}]
    if {$j % 2} { rect m1 $xa $y1 $xb $y2 } else { rect m1 $xa -$y2 $xb -$y1 }
}

# ---- dummy legs: both ends on the guard ring in local interconnect
foreach j [list 0 [expr {$NLEG - 1}]] {
    set xr [expr {$j == 0 ? -$RING : $RING}]
    set xc [legx $j]
    foreach {ya yb} [list $y1 $y2 -$y2 -$y1] {
        if {$j == 0} { rect li $xr $ya $xc $yb } else { rect li $xc $ya $xr $yb }
    }
}

# ---- the bridge MIMs, one over each section (capacitor centred on the section's legs)
for {set k 1} {$k <= 8} {incr k} {
    place feedback_cb [expr {[secx $k] + $CBOFF}] $YM
}

# ---- nodes n0 (in) .. n8 (out) on the bottom joins: via stack to metal 3, metal 3 up to the bottom plate
# of MIM k+1, via 3 and metal 4 up to the top plate of MIM k
for {set k 0} {$k <= 8} {incr k} {
    if {$k == 0} {
        set x [legx 1]
    } elseif {$k == 8} {
        set x [legx [expr {8*$NSEC}]]
    } else {
        set x [expr {([legx [expr {$NSEC*$k}]] + [legx [expr {$NSEC*$k + 1}]]) / 2.0}]
    }
    at $x $YBUS 0.26 0.26; sky130::via1_draw
    at $x $YBUS 0.28 0.28; sky130::via2_draw
    rect m3 [expr {$x - 0.2}] [expr {$YBUS - 0.4}] [expr {$x + 0.2}] [expr {$YBUS + 0.4}]
    if {$k < 8} {
        set s [secx [expr {$k + 1}]]
        rect m3 [expr {$x - 0.2}] [expr {$YBUS - 0.4}] [expr {$s - 3.6}] [expr {$YBUS + 0.4}]
        rect m3 [expr {$s - 4.6}] [expr {$YBUS - 0.4}] [expr {$s - 3.6}] [expr {$YM - 4.3}]
    }
    if {$k > 0} {
        set s [secx $k]
        at $x $YBUS 0.32 0.32; sky130::via3_draw
        rect m4 [expr {$s + 2.6}] [expr {$YBUS - 0.4}] [expr {$x + 0.2}] [expr {$YBUS + 0.4}]
        rect m4 [expr {$s + 2.6}] [expr {$YBUS - 0.4}] [expr {$s + 3.6}] [expr {$YM - 3.5}]
    }
    if {$k == 0} { at $x $YBUS 0.2 0.2; label in c m3 }
    if {$k == 8} { at $x $YBUS 0.2 0.2; label out c m4 }
}

# ---- VSS: the guard ring's bottom side (metal 1)
at 0 $RINGY 0.2 0.1
label VSS c m1

file mkdir build/layout
select top cell
port makeall
gds write build/layout/feedback.gds
quit -noprompt
