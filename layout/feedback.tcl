# feedback: the CSA's Rf-Cf network of cells/feedback.spice, drawn from the kit's generators.
# Run from the project's root (make layout): writes build/layout/feedback.gds.
#
# Floor plan, left to right, on one row of 82 poly fingers (l = 33.44 um each) in one guard ring:
#   finger 0        dummy leg, both ends on the guard ring (VSSA)
#   fingers 1..10   section 1: one res_xhigh_po_0p35 device, a snake of 10 fingers bent in poly
#                   (the generator's snake), heads at the bottom of fingers 1 and 10; MIM Cb1 over it
#   ...
#   fingers 71..80  section 8, MIM Cb8 over it
#   finger 81       dummy leg
# The guard ring and the two dummy legs are one generator call (two straight legs 81 pitches apart), the
# sections one generator cell placed 8 times. A section has contact heads at its two ends only, both at
# the bottom (local interconnect, no contact to metal); node n_k is the local interconnect join of the
# heads of sections k and k+1.
# Below the row, each node n_k has a contact and via stack to metal 3, which runs up to the bottom plate of
# MIM k+1, and a via 3 to metal 4, which runs up to the top plate of MIM k (the schematic's c0 toward the
# output).
# The guard ring is the substrate tap and the only VSSA.
# The sizes keep the ladder's nodes light (every fF from a node to the substrate takes from the bridging,
# design review R1): one device a section, so no heads or metal along it; fingers spaced so that a section
# is as wide as a MIM needs (11.9 um: plate, contact and the 1.2 um bottom plate spacing), and the MIMs
# low over their sections so that the straps to the joins are short.
# Coordinates in um; the row is centred on (0, 0).

set W     0.35                  ;# finger width (the kit's 0p35 device)
set LF    33.44                 ;# finger length: Magic reads a 10-finger snake of these as l = 340.01 um,
                                #  the schematic's segment (each of the 9 bends reads ~0.62 um of length)
set NF    10                    ;# fingers a section
set SPACE 0.84                  ;# finger to finger (the generator's minimum is 0.48): a section 10 x 1.19 um wide
set PITCH [expr {$W + $SPACE}]
set NLEG  [expr {8*$NF + 2}]    ;# 8 sections, and one dummy leg at each end
set CTOP  [list [expr {$LF/2 - 0.055}] [expr {$LF/2 + 2.05}]]  ;# metal 1 of a dummy's top head (y); the bottom one is mirrored
set HEADY [expr {-$LF/2 - 2.08}]  ;# bottom edge of the bottom heads' local interconnect
set HEADH  2.16                  ;# a head's local interconnect, high
set YBUS  [expr {-$LF/2 - 0.775}]  ;# centre of the via stacks on the bottom joins
set YM    [expr {$YBUS + 6.275}]   ;# centre of the MIMs: over the lower part of the section, near the joins
set CBOFF 0.73                  ;# the MIM generator's capacitor sits 0.73 um left of its origin (contact on the right)
set RING  [expr {($NLEG - 1)/2.0*$PITCH + $W/2 + 0.48 + 0.17}]  ;# guard ring's outer edge, x (the generator's spacing)
set RINGY [expr {-$LF/2 - 2.645}]  ;# centre of the guard ring's bottom side, y

source layout/draw.tcl          ;# rect, at, device, place: the drawing words shared with the other blocks
proc legx {j} { global NLEG PITCH; expr {($j - ($NLEG - 1)/2.0) * $PITCH} }
proc secx {k} { global NF; expr {([legx [expr {$NF*$k - $NF + 1}]] + [legx [expr {$NF*$k}]]) / 2.0} }

drc off
snap internal
device feedback_frame sky130_fd_pr__res_xhigh_po_0p35 [list w $W l $LF nx 2 \
    res_spacing [expr {($NLEG - 1)*$PITCH - $W}] guard 1 viagb 100]
device feedback_sec sky130_fd_pr__res_xhigh_po_0p35 [list w $W l $LF nx $NF snake 1 res_spacing $SPACE guard 0]
select top cell
set SECB [lindex [sky130::getbox] 1]  ;# a section's lowest edge: the bottom of its heads
device feedback_cb sky130_fd_pr__cap_mim_m3_1 {w 8.8 l 8.8}
load feedback

# ---- the dummy legs and the guard ring, metal 1 on the ring's bottom side for VSSA
place feedback_frame 0 0

# ---- the 8 sections between the dummies, their heads level with the dummies' bottom heads
for {set k 1} {$k <= 8} {incr k} {
    place feedback_sec [secx $k] [expr {$HEADY - $SECB}]
}

# ---- the joins between sections in local interconnect, on the bottom heads: fingers (10, 11) ... (70, 71)
lassign $CTOP y1 y2
for {set k 1} {$k < 8} {incr k} {
    set j [expr {$NF*$k}]
    rect li [expr {[legx $j] - $W/2}] $HEADY [expr {[legx [expr {$j + 1}]] + $W/2}] [expr {$HEADY + $HEADH}]
}

# ---- dummy legs: both ends on the guard ring in local interconnect
foreach j [list 0 [expr {$NLEG - 1}]] {
    set xr [expr {$j == 0 ? -$RING : $RING}]
    set xc [legx $j]
    foreach {ya yb} [list $y1 $y2 -$y2 -$y1] {
        if {$j == 0} { rect li $xr $ya $xc $yb } else { rect li $xc $ya $xr $yb }
    }
}

# ---- the bridge MIMs, one over each section (capacitor centred on the section's fingers)
for {set k 1} {$k <= 8} {incr k} {
    place feedback_cb [expr {[secx $k] + $CBOFF}] $YM
}

# ---- nodes n0 (in) .. n8 (out) on the bottom joins: contact and via stack to metal 3, metal 3 up to the
# bottom plate of MIM k+1, via 3 and metal 4 up to the top plate of MIM k
for {set k 0} {$k <= 8} {incr k} {
    if {$k == 0} {
        set x [legx 1]
    } elseif {$k == 8} {
        set x [legx [expr {8*$NF}]]
    } else {
        set x [expr {([legx [expr {$NF*$k}]] + [legx [expr {$NF*$k + 1}]]) / 2.0}]
    }
    at $x $YBUS 0.17 0.17; sky130::mcon_draw vert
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

# ---- VSSA: the guard ring's bottom side (metal 1)
at 0 $RINGY 0.2 0.1
label VSSA c m1

file mkdir build/layout
select top cell
port makeall
gds write build/layout/feedback.gds
quit -noprompt
