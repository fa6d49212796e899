// ------------------------------------------------------------------
// agc_model.sv
// Real-number model of the AGC channel
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module agc_model #(
    parameter real STEP_NS = 2.0
) (
    input  real        vin,
    input  real        vref,
    input  logic [2:0] code,
    output real        vout,
    output real        vctrl,
    output real        vpk,
    output logic       dout,
    output real        time_s
);
    // model clock
    logic tick = 1'b0;
    real step_s = STEP_NS * 1e-9;
    always #(STEP_NS / 2.0) tick = ~tick;
    initial time_s = 0.0;
    always @(posedge tick) time_s <= time_s + step_s;

    // The chain's laws are looked up again only when VCTRL has moved by
    // 0.2 mV (0.013 dB a stage at the steepest), which keeps the run fast.
    real vctrl_held = 0.0;
    always @(vctrl)
        if (vctrl - vctrl_held > 0.2e-3 || vctrl_held - vctrl > 0.2e-3) vctrl_held = vctrl;

    // gain chain and detector filter
    real detector, load_a;
    vga_chain_model chain (.tick, .step_s, .vctrl(vctrl_held), .vin, .vout);
    hpf_model #(.FILE("hpf_detector.txt")) detector_filter (.tick, .step_s, .vctrl(vctrl_held), .vin(vout), .vout(detector));

    // loop
    peak_det_model peak (.tick, .step_s, .time_s, .vin(detector), .vpk);
    bias_gen_model bias (.vctrl, .load_a);
    error_amp_model error (.tick, .step_s, .vpk, .vref, .load_a, .vctrl);

    // data path
    ask_demod_model demod (.tick, .step_s, .vin(detector), .code, .dout);
endmodule
