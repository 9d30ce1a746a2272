# csa: the charge-sensitive amplifier of cells/csa.spice, drawn from the kit's generators.
# Run from the project's root (make layout): writes build/layout/csa.gds.
#
# Floor plan, bottom to top along x = 0 (the telescopic stack), CL on the right:
#   in     pin at the bottom edge, into the gate bar under the input device: the input net stays short, at
#          the opposite end of the stack from the output
#   xmin   input NMOS, 22 fingers of w = 7, l = 1 (20 + a dummy at each end, gate and diffusions on VSSA) in a
#          substrate guard ring; VSSA bus on the lower half of its columns, n1 bus on the upper half
#   xmcn   NMOS cascode, 8 fingers of w = 10, l = 1, in its own guard ring (to VSSA); gate bar vcasn to the left
#   out    between the cascodes, and over to the top plate of CL
#   xmcp   PMOS cascode (lvt), 16 fingers of w = 10, l = 1, in an n-well with its n-tap ring (to VDDA); gate bar vcasp left
#   xmld   PMOS load, 22 fingers of w = 8, l = 2 (20 + a dummy at each end on VDDA), n-tap ring, one n-well with
#          the cascode's; n2 bus on the lower half of its columns, VDDA bus on the upper half; vbp on top
#   CL     22 x 22 um MIM right of the stack: top plate (the schematic's first terminal) on out, bottom on VSSA
#   xmsw   pre-charge switch (nfet_01v8_lvt 0.42 / 0.15) under the left end of the input's gate bar, beside
#          the input's guard ring: in straight up into the gate bar; out down the left side in metal 3, away from
#          the gate bar (the two wires meet only at the device); pre pin on its gate pad at the bottom edge
# Columns of a device are its source/drain contacts; the generator numbers them 0..nf from the left at a pitch
# of l + 0.29 um. Buses are metal 2 across a device with a via 1 on each column of their net.
# Coordinates in um.

source layout/draw.tcl          ;# rect, at, device, place: the drawing words shared with the other blocks

# A placed MOS: fingers, column pitch, origin y, and (read off the generator's output, relative to the
# origin) the y span of the columns' metal 1, the y span of the gate pads' metal 1 and their half width.
proc mos {name nf pitch y col pad hw} { set ::dev($name) [list $nf $pitch $y $col $pad $hw] }
proc colx {d i} { lassign $::dev($d) nf p; expr {($i - $nf/2.0) * $p} }
proc gatex {d f} { lassign $::dev($d) nf p; expr {[colx $d $f] + $p/2.0} }
proc ys {d which} {             ;# a local y span of device d in the cell's coordinates
    lassign $::dev($d) nf p y col pad
    set s [expr {$which eq "col" ? $col : $pad}]
    list [expr {$y + [lindex $s 0]}] [expr {$y + [lindex $s 1]}]
}
proc bus {d cols y1 y2 {xl ""} {xr ""}} {   ;# metal 2 from y1 to y2 (local), via 1 on each listed column
    lassign $::dev($d) nf p y
    set xs {}
    foreach i $cols { lappend xs [colx $d $i] }
    set xs [lsort -real $xs]
    if {$xl eq ""} { set xl [expr {[lindex $xs 0] - 0.2}] }
    if {$xr eq ""} { set xr [expr {[lindex $xs end] + 0.2}] }
    rect m2 $xl [expr {$y + $y1}] $xr [expr {$y + $y2}]
    foreach x $xs { at $x [expr {$y + ($y1 + $y2)/2.0}] 0.26 0.26; sky130::via1_draw }
}
proc gatebar {d f1 f2} {        ;# metal 1 across the gate pads of fingers f1..f2
    lassign $::dev($d) nf p y col pad hw
    lassign [ys $d pad] y1 y2
    rect m1 [expr {[gatex $d $f1] - $hw}] $y1 [expr {[gatex $d $f2] + $hw}] $y2
}
proc dummy {d f i} {            ;# the gate pad of dummy finger f tied to its outer column i
    lassign $::dev($d) nf p y col pad hw
    lassign [ys $d pad] y1 y2
    lassign [ys $d col] c1 c2
    set xc [colx $d $i]
    rect m1 [expr {min($xc - 0.115, [gatex $d $f] - $hw)}] $y1 [expr {max($xc + 0.115, [gatex $d $f] + $hw)}] $y2
    rect m1 [expr {$xc - 0.115}] [expr {min($y1, $c1)}] [expr {$xc + 0.115}] [expr {max($y2, $c2)}]
}
proc odd {a b} { set l {}; for {set i $a} {$i <= $b} {incr i 2} { lappend l $i }; return $l }

drc off
snap internal
device csa_min sky130_fd_pr__nfet_01v8 {w 7 l 1 nf 22 topc 0 botc 1 viagl 100 viagr 100}
device csa_mcn sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 8 topc 0 botc 1 viagr 100}
device csa_mcp sky130_fd_pr__pfet_01v8_lvt {w 10 l 1 nf 16 topc 1 botc 0 viagr 100}
device csa_mld sky130_fd_pr__pfet_01v8 {w 8 l 2 nf 22 topc 1 botc 0 viagl 100 viagr 100}
device csa_cl  sky130_fd_pr__cap_mim_m3_1 {w 22 l 22}
device csa_msw sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 topc 0 botc 1 guard 0}
load csa

#   name  nf pitch y      columns' m1      gate pads' m1      pad half width
mos min  22 1.29  0.0    {-3.345 3.655}   {-3.735 -3.505}    0.48
mos mcn   8 1.29  10.93  {-4.845 5.155}   {-5.235 -5.005}    0.48
mos mcp  16 1.29  23.6   {-5.18 4.82}     {5.025 5.255}      0.48
mos mld  22 2.29  35.0   {-4.18 3.82}     {4.025 4.255}      0.98

# ---- input device: in at the bottom; VSSA on the lower half of the columns, n1 on the upper
place csa_min 0 0
gatebar min 1 20
rect m1 -0.5 -5.5 0.5 -3.505
at 0 -5.2 0.2 0.2; label in c m1
dummy min 0 0
dummy min 21 22
bus min [concat 0 [odd 1 21] 22] -2.1 -1.1 -14.9 14.9
foreach x {-14.76 14.76} { at $x -1.6 0.26 0.26; sky130::via1_draw }
bus min [odd 2 20] 1.9 2.9
at -14.76 0 0.2 0.2; label VSSA c m1

# ---- NMOS cascode: n1 from the input's drains, out on top; vcasn to the left
place csa_mcn 0 10.93
bus mcn {0 2 4 6 8} -4.0 -3.0
rect m2 -0.4 1.9 0.4 7.93                     ;# n1: the input's drain bus up to this source bus
bus mcn {1 3 5 7} 3.5 4.5
gatebar mcn 0 7
rect m1 -8.0 5.695 -4.5 5.925
at -7.8 5.81 0.2 0.2; label vcasn c m1
at 5.73 6.5 0.26 0.26; sky130::via1_draw      ;# its guard ring to the VSSA bus, in metal 3 over the n1 bus
at 5.73 6.5 0.28 0.28; sky130::via2_draw
rect m3 5.53 -1.8 5.93 6.7
at 5.73 -1.6 0.28 0.28; sky130::via2_draw

# ---- PMOS cascode: out at the bottom, n2 on top; vcasp to the left
place csa_mcp 0 23.6
bus mcp [odd 1 15] -4.4 -3.4
rect m2 -0.4 14.43 0.4 20.2                   ;# out: the NMOS cascode's drain bus up to this drain bus
bus mcp [odd 0 16] 3.0 4.0
gatebar mcp 0 15
rect m1 -8.0 28.625 -4.5 28.855
at -7.8 28.74 0.2 0.2; label vcasp c m1
at 10.89 28.0 0.26 0.26; sky130::via1_draw    ;# its n-tap ring to the VDDA bus, in metal 3 over the n2 bus
at 10.89 28.0 0.28 0.28; sky130::via2_draw
rect m3 10.69 27.8 11.09 38.1
at 10.89 37.9 0.28 0.28; sky130::via2_draw

# ---- PMOS load: n2 on the lower half of the columns, VDDA on the upper; vbp out at the top
place csa_mld 0 35.0
rect nwell -11.155 29.0 11.155 30.5             ;# one n-well with the PMOS cascode's
bus mld [odd 2 20] -3.9 -3.1
rect m2 -0.4 26.6 0.4 31.9                    ;# n2: the PMOS cascode's source bus up to this drain bus
bus mld [concat 0 [odd 1 21] 22] 2.4 3.4 -25.9 25.9
foreach x {-25.76 25.76} { at $x 37.9 0.26 0.26; sky130::via1_draw }
gatebar mld 1 20
dummy mld 0 0
dummy mld 21 22
rect m1 -0.5 39.025 0.5 40.5
at 0 40.2 0.2 0.2; label vbp c m1
at -25.76 35.0 0.2 0.2; label VDDA c m1

# ---- CL right of the stack: top plate on out (metal 4), bottom plate on VSSA (metal 3 down to the VSSA bus)
place csa_cl 28.5 9.0
rect m2 -0.4 17.0 14.8 17.8                   ;# out, from the strap between the cascodes
at 14.4 17.4 0.28 0.28; sky130::via2_draw
at 14.4 17.4 0.32 0.32; sky130::via3_draw
rect m3 14.1 17.1 14.7 17.7
rect m4 14.1 16.9 18.0 17.9
at 8.0 17.4 0.2 0.2; label out c m2
rect m2 14.6 -3.3 17.6 -1.1
rect m3 16.57 -3.5 17.9 -2.0
at 17.2 -2.9 0.28 0.28; sky130::via2_draw

# ---- pre-charge switch under the left end of the input's gate bar, in the substrate that the input's guard
# ring taps (VSSA): columns at x -12.72 (out) and -12.28 (in), gate pad at y -5.39 on the block's bottom edge
place csa_msw -12.5 -4.9
rect m1 -12.395 -4.8 -12.165 -3.6             ;# in: right column up into the gate bar
rect m1 -12.85 -5.5 -12.15 -5.27              ;# pre: the gate pad widened (metal 1 area)
at -12.5 -5.385 0.2 0.2; label pre c m1
at -12.72 -4.78 0.26 0.26; sky130::via1_draw  ;# out: left column up to metal 2, over to the left side
rect m2 -16.9 -4.93 -12.59 -4.63
at -16.6 -4.78 0.28 0.28; sky130::via2_draw
rect m3 -16.8 -5.1 -16.4 17.6                 ;# metal 3 up the left side to the out strap
at -16.6 17.4 0.28 0.28; sky130::via2_draw
rect m2 -16.9 17.0 -0.4 17.8

file mkdir build/layout
select top cell
port makeall
gds write build/layout/csa.gds
quit -noprompt
