// ------------------------------------------------------------------
// model_run_tb.sv
// One run of the channel model: carrier, steps, pattern, noise
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module model_run_tb;
    localparam real PI      = 3.14159265358979;
    localparam real CARRIER = 6e6;
    localparam real VREF    = 0.185;
    localparam real BIT_S   = 1e-6;
    localparam int  BITS    = 4096;

    // Stimulus from plusargs. The carrier's peak amplitude is multiplied
    // by factor from step to back, and stops at off. With a pattern, the
    // carrier is keyed by its bits from pattern_at on.
    real amplitude = 0.0, factor = 1.0, step_at = 1.0, back_at = 1.0, off_at = 1.0;
    real end_at, record_s = 2e-9, density = 0.0, pattern_at = 1.0;
    int  seed = 1, code_number = 4, bit_count = 0;
    logic bits [0:BITS-1];

    real vin, vout, vctrl, vpk, time_s, level, noise;
    logic [2:0] code;
    logic dout;

    agc_model model (.vin, .vref(VREF), .code, .vout, .vctrl, .vpk, .dout, .time_s);
    input_noise source (.tick(model.tick), .step_s(model.step_s), .density, .seed, .noise);

    function automatic logic keyed(real at);
        int index;
        if (bit_count == 0 || at < pattern_at) return 1'b1;
        index = int'($floor((at - pattern_at) / BIT_S));
        return (index < bit_count) ? bits[index] : 1'b1;
    endfunction

    always @(time_s) begin
        level = (time_s >= step_at && time_s < back_at) ? amplitude * factor : amplitude;
        if (time_s >= off_at || !keyed(time_s)) level = 0.0;
        vin = level * $sin(2.0 * PI * CARRIER * time_s) + noise;
    end

    initial begin
        int handle, pattern;
        string name, path;
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("factor=%f", factor));
        void'($value$plusargs("step=%f", step_at));
        void'($value$plusargs("back=%f", back_at));
        void'($value$plusargs("off=%f", off_at));
        void'($value$plusargs("noise=%f", density));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("code=%d", code_number));
        void'($value$plusargs("record=%f", record_s));
        code = code_number[2:0];
        if ($value$plusargs("pattern=%s", path)) begin
            if (!$value$plusargs("pattern_at=%f", pattern_at)) $fatal(1, "no +pattern_at");
            pattern = $fopen(path, "r");
            if (pattern == 0) $fatal(1, "cannot open %s", path);
            while (bit_count < BITS && $fscanf(pattern, "%d", bits[bit_count]) == 1)
                bit_count++;
            $fclose(pattern);
            if (bit_count == 0) $fatal(1, "no bits in %s", path);
        end
        if (!$value$plusargs("end=%f", end_at)) $fatal(1, "no +end");
        if (!$value$plusargs("out=%s", name)) $fatal(1, "no +out");

        handle = $fopen(name, "w");
        $fdisplay(handle, "time vout vctrl vpk dout");
        while (time_s < end_at) begin
            #(record_s * 1e9);
            $fdisplay(handle, "%.9e %.6e %.6e %.6e %0d", time_s, vout, vctrl, vpk, dout);
        end
        $fclose(handle);
        $finish;
    end
endmodule
