// ------------------------------------------------------------------
// hpf_model.sv
// Coupling high-pass filter into its next stage
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module hpf_model #(
    parameter FILE        = "hpf_chain.txt"
) (
    input  logic tick,
    input  real  step_s,
    input  real  vctrl,
    input  real  vin,
    output real  vout
);
    localparam real PI = 3.14159265358979;

    // The next stage's input capacitance follows its gain, so the
    // pass-band transmission is tabled against VCTRL.
    real transmission, corner_hz;
    agc_table #(.FILE(FILE), .COLUMN(1)) pass_law (.x(vctrl), .y(transmission));
    agc_table #(.FILE(FILE), .COLUMN(2)) corner_law (.x(vctrl), .y(corner_hz));

    // vout = k (vin - lowpass(vin))
    real lowpass;
    initial begin
        lowpass = 0.0;
        vout = 0.0;
    end
    always @(posedge tick) begin
        lowpass <= lowpass + (vin - lowpass) * (1.0 - $exp(-2.0 * PI * corner_hz * step_s));
        vout <= transmission * (vin - lowpass);
    end
endmodule
