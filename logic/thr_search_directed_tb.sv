// ------------------------------------------------------------------
// thr_search_directed_tb.sv
// Directed cases of thr_search with a behavioural DOUT
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module thr_search_directed_tb;

    localparam real PERIOD        = 1000.0;
    localparam int  WAIT_CYCLES   = 400;
    localparam int  SETTLE_CYCLES = 8;
    localparam int  WINDOW_CYCLES = 200;
    localparam int  CODE_CYCLES   = SETTLE_CYCLES + WINDOW_CYCLES + 2;

    // DOUT at one code, one letter for each code from 000 up:
    //   Q  low throughout
    //   N  random pulses of 50 to 300 ns
    //   M  one 50 ns pulse between two edges, mid-window
    //   F  one 50 ns pulse between the clear and the next edge
    //   L  one 50 ns pulse just before the last edge of the window
    //   H  held high from one decision to the next
    //   S  high while settling, low from 300 ns before the clear

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dout  = 1'b0;
    logic [2:0] code;
    logic       busy;
    logic       done;
    logic       no_margin;
    logic       no_quiet;

    int failures = 0;

    thr_search #(
        .WAIT_CYCLES   (WAIT_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .WINDOW_CYCLES (WINDOW_CYCLES)
    ) dut (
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

    // failure report
    task automatic fail(input string name, input string what);
        failures++;
        $display("FAIL %s: %s at %t (code=%b busy=%b done=%b no_margin=%b no_quiet=%b)",
                 name, what, $realtime, code, busy, done, no_margin, no_quiet);
    endtask

    // ------------------------------------------------------------------
    // DOUT
    // ------------------------------------------------------------------
    task automatic pulse(input real at, input real width);
        #(at - $realtime) dout = 1'b1;
        #(width) dout = 1'b0;
    endtask

    task automatic noise(input real stop);
        real at;
        at = $realtime + $urandom_range(100, 3000);
        while (at + 300 < stop) begin
            pulse(at, $urandom_range(50, 300));
            at = $realtime + $urandom_range(500, 3000);
        end
    endtask

    // called at the edge that sets the code; returns at its decision edge
    task automatic drive(input string name, input int k, input byte behaviour);
        real origin, clear, last;
        origin = $realtime;
        clear  = origin + SETTLE_CYCLES * PERIOD;
        last   = clear + WINDOW_CYCLES * PERIOD;
        fork
            case (behaviour)
                "N": noise(origin + CODE_CYCLES * PERIOD);
                "M": pulse(clear + (WINDOW_CYCLES / 2) * PERIOD + PERIOD / 2 - 25, 50);
                "F": pulse(clear + PERIOD / 2 - 25, 50);
                "L": pulse(last - PERIOD / 2 - 25, 50);
                "H": dout = 1'b1;
                "S": begin
                    dout = 1'b1;
                    #(clear - 300 - $realtime) dout = 1'b0;
                end
                default: ;
            endcase
            begin
                repeat (CODE_CYCLES - 1) @(posedge clk);
                @(negedge clk);
                if (!busy || done || code !== 3'(k)) fail(name, $sformatf("code %b left early", 3'(k)));
                @(posedge clk);
            end
        join
        dout = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------
    // One search from a start request. A start in the middle of the search
    // must be ignored.
    task automatic search(input string name, input string behaviour,
                          input bit request_while_busy = 0);
        int         quiet;
        logic [2:0] expected;
        int         failures_before;

        quiet = 8;
        for (int k = 7; k >= 0; k--)
            if (behaviour[k] == "Q" || behaviour[k] == "S") quiet = k;
        expected        = (quiet >= 7) ? 3'b111 : 3'(quiet + 1);
        failures_before = failures;

        @(negedge clk) start = 1'b1;
        @(posedge clk);
        @(negedge clk) start = 1'b0;
        if (!busy || done || code !== 3'b000) fail(name, "search not started");

        // chatter while VCTRL settles
        fork
            noise($realtime + (WAIT_CYCLES - 1) * PERIOD);
            repeat (WAIT_CYCLES) @(posedge clk);
        join

        for (int k = 0; k < 8 && k <= quiet; k++) begin
            if (code !== 3'(k)) fail(name, $sformatf("code %b under test, %b expected", code, 3'(k)));
            if (request_while_busy && k == 1) begin
                fork
                    drive(name, k, behaviour[k]);
                    begin
                        #(50 * PERIOD) start = 1'b1;
                        #(2 * PERIOD) start = 1'b0;
                    end
                join
            end else
                drive(name, k, behaviour[k]);
            #1;
            if (k < quiet && k < 7 && (done || !busy)) begin
                fail(name, $sformatf("search ended at code %b", 3'(k)));
                break;
            end
        end

        if (!done || busy) fail(name, "no result when expected");
        if (code !== expected) fail(name, $sformatf("code %b, %b expected", code, expected));
        if (no_margin !== (quiet >= 7)) fail(name, "no_margin wrong");
        if (no_quiet !== (quiet == 8)) fail(name, "no_quiet wrong");

        // let a search that ran on finish before the next case
        fork : settle_out
            wait (!busy);
            #(10000 * PERIOD) $fatal(1, "%s: busy never fell", name);
        join_any
        disable settle_out;
        repeat (3) @(posedge clk);

        $display("%s %s: code=%b no_margin=%b no_quiet=%b",
                 (failures == failures_before) ? "pass" : "FAIL", name, code, no_margin, no_quiet);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 12);
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        @(negedge clk);
        if (code !== 3'b100 || busy || done || no_margin || no_quiet) fail("reset", "outputs after reset");

        search("nominal",         "NNNQQQQQ", 1);
        search("all_noisy",       "NNNNNNNN");
        search("quiet_at_111",    "NNNNNNNQ");
        search("quiet_at_110",    "NNNNNNQQ");
        search("short_pulses",    "MMMQQQQQ");
        search("window_edges",    "FLMQQQQQ");
        search("held_high",       "HHHHHHHH");
        search("high_then_quiet", "HHQQQQQQ");
        search("settling_only",   "SQQQQQQQ");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
