* wireloads: estimated wire loads of the routes between the blocks (routing over the substrate, VSSA, at ~0.05..0.1 fF/um
* for the lengths the floor plan implies). Kept out of the leaf cells; the channel top level and the loop
* bench place this one subcircuit. The CSA, the feedback and the injector are drawn: their own wiring comes
* from their extraction (on `in` about 21 fF to VSSA inside the CSA and the feedback, on `out` ~6.5 fF beside CL's
* plates; `signoff extract`), and none of it was in these estimates, which stand for the routes that no
* layout draws yet (no top level is drawn): pad to CSA, CSA to feedback row and discriminator, bias lines.
* The input node is kept short (bump pad to CSA gate, ~150 um); the output runs to the feedback row and
* the discriminator (~200 um); bias lines cross the pixel (~300 um). The digital lines (hit, sel_lo) run over a
* VSSD strip, so their edges' return current stays in the digital supply (design review R21; the supply bench).
.subckt wireloads in out vbp vcasp vcasn vbd hit sel_lo VSSA VSSD
cw_in in VSSA 15f
cw_out out VSSA 20f
cw_vbp vbp VSSA 20f
cw_vcasp vcasp VSSA 20f
cw_vcasn vcasn VSSA 20f
cw_vbd vbd VSSA 20f
cw_hit hit VSSD 5f
cw_sel sel_lo VSSD 5f
.ends wireloads
