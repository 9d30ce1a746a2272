# mim_excess: lone generator MIMs of the drawn sizes, extracted as signoff extracts the blocks (capacitance only).
# Run by layout/mim_excess.py (make mim), from the project's root: MIM_SIZES ("w l w l ..." in um) and MIM_OUT
# (a folder) from the environment; for the n-th size writes MIM_OUT/mim_n.gds and MIM_OUT/mim_n.spice.
# Each device is written to GDS and read back flat, then extracted with signoff extract's settings.

source layout/draw.tcl
crashbackups stop
drc off
snap internal
set out [file normalize $env(MIM_OUT)]
set n 0
if {[catch {
    foreach {w l} $env(MIM_SIZES) {
        incr n
        device mim_$n sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
        gds write $out/mim_$n.gds
        cellname rename mim_$n drawn_$n     ;# the GDS's cell is read back under the drawn name
        gds read $out/mim_$n.gds
        if {[cellname list exists mim_$n] eq 0} { error "mim_$n was not read back" }
        load mim_$n
        select top cell
        expand
        cd $out
        extract do local
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        extract no resistance
        extract do aliases
        extract all
        ext2spice -o mim_$n.spice
        puts "mim_excess: extracted $w x $l um into $out/mim_$n.spice"
    }
} problem]} { puts "mim_excess: error: $problem" } else { puts "mim_excess: done, $n sizes" }
quit -noprompt
