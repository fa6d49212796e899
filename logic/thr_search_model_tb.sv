// ------------------------------------------------------------------
// thr_search_model_tb.sv
// thr_search around the channel model, with seeded noise
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module thr_search_model_tb;
    localparam real PI            = 3.14159265358979;
    localparam real CARRIER       = 6e6;
    localparam real VREF          = 0.185;
    localparam real PERIOD_NS     = 1000.0;
    localparam int  SETTLE_CYCLES = 8;
    localparam int  WINDOW_CYCLES = 200;
    localparam int  LIMIT_CYCLES  = 6000;
    localparam real PULSE_NS      = 50.0;
    localparam real IDLE_BAND     = 10e-3;

    // ------------------------------------------------------------------
    // Case from plusargs
    // ------------------------------------------------------------------
    // case:    nominal, low_high, all_high, pulses, climbing, pattern
    // noise:   input-referred density in V/rtHz, seed: its seed
    // carrier: peak amplitude before the search (climbing) or after it (pattern)
    string name;
    logic  low_high = 1'b0, all_high = 1'b0, pulses = 1'b0;
    real   density = 0.0, carrier = 0.0, climb_s = 40e-6;
    int    seed = 1;
    string out_name;

    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [2:0] code;
    logic       busy, done, no_margin, no_quiet;
    logic       model_dout, forced, pulse, dout;

    real vin, vout, vctrl, vpk, time_s, noise, level = 0.0, vctrl_off;

    agc_model model (.vin, .vref(VREF), .code, .vout, .vctrl, .vpk, .dout(model_dout), .time_s);
    input_noise source (.tick(model.tick), .step_s(model.step_s), .density, .seed, .noise);
    thr_search #(.SETTLE_CYCLES(SETTLE_CYCLES), .WINDOW_CYCLES(WINDOW_CYCLES)) dut (
        .clk, .rst_n, .start, .dout, .code, .busy, .done, .no_margin, .no_quiet);

    always #(PERIOD_NS / 2.0) clk = ~clk;
    always @(time_s) vin = level * $sin(2.0 * PI * CARRIER * time_s) + noise;
    assign dout = model_dout | forced | pulse;

    // ------------------------------------------------------------------
    // DOUT overrides
    // ------------------------------------------------------------------
    // low_high holds DOUT high at codes 000 to 010, all_high at every code.
    // pulses adds 50 ns pulses 300 ns after every fourth clock edge at codes
    // 000 to 010, always between two edges.
    assign forced = (low_high && code < 3'd3 && busy) || (all_high && busy);
    initial pulse = 1'b0;
    always @(posedge clk) begin : pulser
        int edges;
        edges++;
        if (pulses && busy && code < 3'd3 && edges % 4 == 0) begin
            #300 pulse = 1'b1;
            #(PULSE_NS) pulse = 1'b0;
        end
    end

    // ------------------------------------------------------------------
    // Reference: DOUT watched over each code's window
    // ------------------------------------------------------------------
    // The first window opens WAIT_CYCLES and SETTLE_CYCLES after the
    // request is taken, each later one SETTLE_CYCLES after its code is set,
    // and each lasts WINDOW_CYCLES. Any high level of DOUT in it makes that
    // code noisy.
    logic       seen = 1'b0;
    int         first_quiet = 8;
    int         windows = 0;
    real        window_vctrl;

    always @(posedge dout) seen = 1'b1;

    initial begin : reference
        logic [2:0] under_test;
        forever begin
            @(posedge busy);
            repeat (dut.WAIT_CYCLES) @(posedge clk);
            while (busy) begin
                under_test = code;
                repeat (SETTLE_CYCLES) @(posedge clk);
                if (windows == 0) window_vctrl = vctrl;
                seen = dout;
                repeat (WINDOW_CYCLES) begin
                    @(posedge clk);
                    if (dout) seen = 1'b1;
                end
                windows++;
                if (!seen && first_quiet == 8) first_quiet = under_test;
                @(code or negedge busy);
            end
        end
    end

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------
    int failures = 0;
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s (code=%b no_margin=%b no_quiet=%b)", name, what, code, no_margin, no_quiet);
    endtask

    initial begin
        int handle, cycles;
        logic [2:0] expected;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
        low_high = (name == "low_high");
        all_high = (name == "all_high");
        pulses = (name == "pulses");
        void'($value$plusargs("noise=%f", density));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("carrier=%f", carrier));
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out");

        // reset, and for the climbing case a carrier that the loop settles on
        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        if (name == "climbing") begin
            level = carrier;
            #(climb_s * 1e9);
            level = 0.0;
            vctrl_off = vctrl;
            #1000;
            $display("climbing: carrier off at VCTRL %.1f mV, rising %.2f mV/us", 1e3 * vctrl_off, 1e3 * (vctrl - vctrl_off));
        end
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        cycles = 0;
        while (!done && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            cycles++;
            if ((^{code, busy, done, no_margin, no_quiet}) === 1'bx) fail("unknown output");
        end
        if (!done) fail("search did not end");

        // result against the reference
        expected = (first_quiet >= 7) ? 3'b111 : first_quiet[2:0] + 3'd1;
        if (code != expected) fail($sformatf("code %b, reference %b", code, expected));
        if (no_quiet != (first_quiet == 8)) fail("no_quiet flag");
        if (no_margin != (first_quiet >= 7)) fail("no_margin flag");
        $display("%s: first quiet %0d, chosen %b, windows %0d, VCTRL %.1f mV at the first window, %.1f mV at the end",
                 name, first_quiet, code, windows, 1e3 * window_vctrl, 1e3 * vctrl);

        // the wait must cover the climb, so VCTRL is idle by the first window
        if (window_vctrl < vctrl - IDLE_BAND) fail("first window opened while VCTRL still climbed");
        $display("search_end_us = %.3f", time_s * 1e6);

        // The chosen code receives a keyed carrier. Times are written from
        // the carrier's start, so the bit decision reads them as the channel
        // bench's.
        if (name == "pattern") begin
            int bits [0:63];
            int count, pattern;
            real origin, bits_at;
            string path;
            if (!$value$plusargs("pattern=%s", path)) $fatal(1, "no +pattern");
            if (!$value$plusargs("pattern_at=%f", bits_at)) $fatal(1, "no +pattern_at");
            pattern = $fopen(path, "r");
            if (pattern == 0) $fatal(1, "cannot open %s", path);
            count = 0;
            while (count < 64 && $fscanf(pattern, "%d", bits[count]) == 1) count++;
            $fclose(pattern);
            if (count == 0) $fatal(1, "no bits in %s", path);

            handle = $fopen(out_name, "w");
            $fdisplay(handle, "time dout vctrl");
            #10000;
            origin = time_s;
            level = carrier;
            fork
                begin : keying
                    #((bits_at - 1e-9) * 1e9);
                    for (int index = 0; index < count; index++) begin
                        level = bits[index] ? carrier : 0.0;
                        #1000;
                    end
                    level = carrier;
                end
                begin : record
                    while (time_s - origin < bits_at + (count + 5) * 1e-6) begin
                        #10;
                        $fdisplay(handle, "%.9e %0d %.6e", time_s - origin, model_dout, vctrl);
                    end
                end
            join
            $fclose(handle);
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
