// ------------------------------------------------------------------
// ask_demod_model.sv
// Double-differential demodulator and slicer
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module ask_demod_model (
    input  logic       tick,
    input  real        step_s,
    input  real        vin,
    input  logic [2:0] code,
    output logic       dout
);
    // rectified pull-up current against the input, and the code's sink
    real pull_a;
    agc_table #(.FILE("demod_pull.txt"), .COLUMN(1)) pull (.x(vin), .y(pull_a));

    real trip_v, node_f, kick_f, vdd;
    real sink_a [0:7];
    agc_scalars #(.FILE("demod_scalars.txt"), .COUNT(12)) scalars ();
    initial begin
        #0;
        trip_v = scalars.values[0];
        node_f = scalars.values[1];
        kick_f = scalars.values[2];
        vdd    = scalars.values[3];
        for (int index = 0; index < 8; index++) sink_a[index] = scalars.values[4 + index];
    end

    // C dV/dt = Ipull(vin) - Isink(code); the output edge kicks the node
    // through its capacitor
    real node_v, next_v;
    logic next_out;
    initial begin
        node_v = 0.0;
        dout = 1'b0;
    end
    always @(posedge tick) begin
        next_v = node_v + (pull_a - sink_a[code]) * step_s / node_f;
        next_out = next_v > trip_v;
        if (next_out != dout)
            next_v = next_v + (next_out ? vdd : -vdd) * kick_f / node_f;
        if (next_v > vdd) next_v = vdd;
        if (next_v < 0.0) next_v = 0.0;
        node_v <= next_v;
        dout <= next_out;
    end
endmodule
