// ------------------------------------------------------------------
// vga_chain_model.sv
// Six VGA stages with the coupling filter
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module vga_chain_model (
    input  logic tick,
    input  real  step_s,
    input  real  vctrl,
    input  real  vin,
    output real  vout
);
    real s1, s2, s3, h3, s4, s5;
    real c1, c2, c3, c4, c5, c6;

    // the source and the filter's resistors hold their common mode at VCM
    real at_vcm = 0.0;

    vga_stage_model #(.FILE("stage_first.txt"))  stage1 (.tick, .step_s, .vctrl, .vin(vin), .cm_in(at_vcm), .vout(s1), .cm_out(c1));
    vga_stage_model #(.FILE("stage_inner.txt"))  stage2 (.tick, .step_s, .vctrl, .vin(s1),  .cm_in(c1),     .vout(s2), .cm_out(c2));
    vga_stage_model #(.FILE("stage_filter.txt")) stage3 (.tick, .step_s, .vctrl, .vin(s2),  .cm_in(c2),     .vout(s3), .cm_out(c3));
    hpf_model       #(.FILE("hpf_chain.txt"))    filter (.tick, .step_s, .vctrl, .vin(s3),  .vout(h3));
    vga_stage_model #(.FILE("stage_inner.txt"))  stage4 (.tick, .step_s, .vctrl, .vin(h3),  .cm_in(at_vcm), .vout(s4), .cm_out(c4));
    vga_stage_model #(.FILE("stage_inner.txt"))  stage5 (.tick, .step_s, .vctrl, .vin(s4),  .cm_in(c4),     .vout(s5), .cm_out(c5));
    vga_stage_model #(.FILE("stage_last.txt"))   stage6 (.tick, .step_s, .vctrl, .vin(s5),  .cm_in(c5),     .vout(vout), .cm_out(c6));
endmodule
