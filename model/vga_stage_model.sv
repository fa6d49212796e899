// ------------------------------------------------------------------
// vga_stage_model.sv
// Degenerated VGA stage: gain law, pole, output limit
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module vga_stage_model #(
    parameter FILE = "stage_inner.txt"
) (
    input  logic tick,
    input  real  step_s,
    input  real  vctrl,
    input  real  vin,
    input  real  cm_in,
    output real  vout,
    output real  cm_out
);
    localparam real PI = 3.14159265358979;

    // Laws against VCTRL: gain (dB), pole, output limit, gain change per
    // volt of input common mode, and the common-mode transfer. Common modes
    // are taken from VCM. The input common mode moves the pair's sources
    // under the triode's gate, so it shifts the gain.
    real gain_db, pole_hz, limit_v, db_per_volt, cm_gain, cm_offset;
    agc_table #(.FILE(FILE), .COLUMN(1)) gain_law    (.x(vctrl), .y(gain_db));
    agc_table #(.FILE(FILE), .COLUMN(2)) pole_law    (.x(vctrl), .y(pole_hz));
    agc_table #(.FILE(FILE), .COLUMN(3)) limit_law   (.x(vctrl), .y(limit_v));
    agc_table #(.FILE(FILE), .COLUMN(4)) shift_law   (.x(vctrl), .y(db_per_volt));
    agc_table #(.FILE(FILE), .COLUMN(5)) cm_gain_law (.x(vctrl), .y(cm_gain));
    agc_table #(.FILE(FILE), .COLUMN(6)) cm_law      (.x(vctrl), .y(cm_offset));

    real gain;
    assign gain = 10.0 ** ((gain_db + db_per_volt * cm_in) / 20.0);
    assign cm_out = cm_offset + cm_gain * cm_in;

    // vout + tau dvout/dt = limit tanh(gain vin / limit)
    real target;
    initial vout = 0.0;
    always @(posedge tick) begin
        target = limit_v * $tanh(gain * vin / limit_v);
        vout <= vout + (target - vout) * (1.0 - $exp(-2.0 * PI * pole_hz * step_s));
    end
endmodule
