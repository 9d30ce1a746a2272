// tm_cosim: tm_sequencer for ngspice's d_cosim (XSPICE), Icarus path (simulation="ivlng").
//
// d_cosim joins the top module's input ports, in declaration order and each MSB first, into the
// instance's one input list; the outputs likewise. The ivlng shim carries at most 32 bits a port (one
// VPI vecval word): a single 34-bit input port maps its upper bits onto the wrong ones (seen here with
// ngspice 45), so the 34 input bits are declared as two ports. From ngspice's side this is the same
// as one vector i[33:0] = {i_ctl, i_par}:
//
//   instance input list, first to last (34 bits):
//     i[33]     clk
//     i[32]     rst_n
//     i[31]     start
//     i[30]     hit
//     i[29:20]  n_inj[9:0]   (n_inj[9] first)
//     i[19:10]  t_high[9:0]  (t_high[9] first)
//     i[9:0]    t_low[9:0]   (t_low[9] first, t_low[0] last)
//
//   instance output list, first to last (14 bits): o[13:0] = {sel_lo, busy, done, err_hit_open, count}
//     o[13]     sel_lo
//     o[12]     busy
//     o[11]     done
//     o[10]     err_hit_open
//     o[9:0]    count[9:0]   (count[9] first, count[0] last)
//
// Example instance line (nets named by the bit they carry):
//   acos [clk rst_n start hit n9 .. n0 th9 .. th0 tl9 .. tl0] [sel_lo busy done err c9 .. c0] tm
//   .model tm d_cosim simulation="ivlng" sim_args=["build/rtl/tm_cosim.vvp"]
// Build: iverilog -g2012 -o build/rtl/tm_cosim.vvp rtl/tm_cosim.sv rtl/tm_sequencer.sv
// (ngspice takes the .vvp path in sim_args lower-case: keep the path lower-case).

`timescale 1ns/1ps

module tm_cosim (
    input  logic [3:0]  i_ctl,   // i[33:30] = {clk, rst_n, start, hit}
    input  logic [29:0] i_par,   // i[29:0]  = {n_inj, t_high, t_low}
    output logic [13:0] o        // {sel_lo, busy, done, err_hit_open, count}
);

    tm_sequencer u_seq (
        .clk          (i_ctl[3]),
        .rst_n        (i_ctl[2]),
        .start        (i_ctl[1]),
        .hit          (i_ctl[0]),
        .n_inj        (i_par[29:20]),
        .t_high       (i_par[19:10]),
        .t_low        (i_par[9:0]),
        .sel_lo       (o[13]),
        .busy         (o[12]),
        .done         (o[11]),
        .err_hit_open (o[10]),
        .count        (o[9:0])
    );

endmodule
