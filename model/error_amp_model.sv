// ------------------------------------------------------------------
// error_amp_model.sv
// Error amplifier into the loop capacitor
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module error_amp_model (
    input  logic tick,
    input  real  step_s,
    input  real  vpk,
    input  real  vref,
    input  real  load_a,
    output real  vctrl
);
    // output current against VPK - VREF at the hold point, and its shift
    // with the output voltage (output conductance and rails)
    real error_v, law_a, shift_a, cload_f;
    agc_table #(.FILE("error_law.txt"), .COLUMN(1)) law (.x(error_v), .y(law_a));
    agc_table #(.FILE("error_output.txt"), .COLUMN(1)) shift (.x(vctrl), .y(shift_a));
    agc_scalars #(.FILE("error_scalars.txt"), .COUNT(2)) scalars ();

    // VCTRL starts where the precharge floor lets go
    initial begin
        #0;
        cload_f = scalars.values[0];
        vctrl = scalars.values[1];
    end

    // C dVCTRL/dt = I(VPK - VREF) + bias_gen's own current
    real current_a;
    always @(posedge tick) begin
        current_a = law_a + shift_a + load_a;
        vctrl <= vctrl + current_a * step_s / cload_f;
    end

    assign error_v = vpk - vref;
endmodule
