// ------------------------------------------------------------------
// input_noise.sv
// Seeded white noise of a given density
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module input_noise (
    input  logic tick,
    input  real  step_s,
    input  real  density,
    input  int   seed,
    output real  noise
);
    localparam real PI = 3.14159265358979;

    // Box-Muller on the simulator's seeded generator; white up to half the
    // step rate, so sigma = density * sqrt(1 / (2 step))
    int state;
    real first, second;
    initial begin
        #0;
        state = seed;
        noise = 0.0;
    end
    always @(posedge tick) begin
        first = (($random(state) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = ($random(state) & 32'h7fffffff) / 2147483648.0;
        noise <= density * $sqrt(0.5 / step_s) * $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    end
endmodule
