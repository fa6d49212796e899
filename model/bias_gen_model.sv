// ------------------------------------------------------------------
// bias_gen_model.sv
// Precharge floor and clamp of bias_gen on VCTRL
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module bias_gen_model (
    input  real vctrl,
    output real load_a
);
    // Current that the one-way precharge source and the clamp sink push
    // into VCTRL, tabled from the operating points of the stage runs.
    // The gain law itself is tabled in each stage model.
    agc_table #(.FILE("bias_load.txt"), .COLUMN(1)) load (.x(vctrl), .y(load_a));
endmodule
