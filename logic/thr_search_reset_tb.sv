// ------------------------------------------------------------------
// thr_search_reset_tb.sv
// Reset test of thr_search for unknown outputs
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module thr_search_reset_tb;

    localparam real PERIOD       = 1000.0;
    localparam int  RESET_CYCLES = 5;
    localparam int  RUN_CYCLES   = 2500;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dout  = 1'b0;
    logic [2:0] code;
    logic       busy;
    logic       done;
    logic       no_margin;
    logic       no_quiet;

    int unknown  = 0;
    int instants = 0;

    thr_search dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .dout      (dout),
        .code      (code),
        .busy      (busy),
        .done      (done),
        .no_margin (no_margin),
        .no_quiet  (no_quiet)
    );

    always #(PERIOD / 2) clk = ~clk;

    // DOUT chatter, unrelated to clk
    initial forever begin
        #($urandom_range(40, 3000));
        dout = 1'b1;
        #($urandom_range(50, 400));
        dout = 1'b0;
    end

    task automatic check(input string when);
        logic [6:0] outputs;
        outputs = {code, busy, done, no_margin, no_quiet};
        instants++;
        for (int i = 0; i < 7; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
        if ($isunknown(outputs))
            $display("%t  %s: code=%b busy=%b done=%b no_margin=%b no_quiet=%b",
                     $realtime, when, code, busy, done, no_margin, no_quiet);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 12);

        // start requests while reset is held
        repeat (RESET_CYCLES) begin
            @(negedge clk) start = ~start;
        end
        @(negedge clk);
        start = 1'b0;
        check("in reset");

        #(PERIOD / 4) rst_n = 1'b1;
        #1 check("at release");

        // one search, with a second request while busy
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk);
            start = (cycle == 3 || cycle == 700);
            check("running");
        end

        $display("checked %0d instants, %0d output bits each", instants, 7);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
