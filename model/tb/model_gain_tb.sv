// ------------------------------------------------------------------
// model_gain_tb.sv
// Chain gain at 6 MHz at given VCTRL points
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module model_gain_tb;
    localparam real PI        = 3.14159265358979;
    localparam real CARRIER   = 6e6;
    localparam real AMPLITUDE = 1e-5;
    localparam int  SETTLE    = 24;
    localparam int  MEASURE   = 12;

    logic tick = 1'b0;
    real step_s = 1e-9;
    real vctrl, vin, vout, time_s;
    always #0.5 tick = ~tick;

    vga_chain_model chain (.tick, .step_s, .vctrl, .vin, .vout);

    // carrier
    initial time_s = 0.0;
    always @(posedge tick) begin
        time_s <= time_s + step_s;
        vin <= AMPLITUDE * $sin(2.0 * PI * CARRIER * time_s);
    end

    // lock-in over whole cycles at each point of the list
    initial begin
        string folder;
        int handle, points;
        real sine, cosine, phase, gain_db;
        if (!$value$plusargs("params=%s", folder)) $fatal(1, "no +params folder");
        handle = $fopen({folder, "/compare.txt"}, "r");
        if (handle == 0) $fatal(1, "no compare.txt");
        void'($fscanf(handle, "%d", points));
        for (int point = 0; point < points; point++) begin
            if ($fscanf(handle, "%f", vctrl) != 1) $fatal(1, "short compare.txt");
            repeat (int'(SETTLE / CARRIER / step_s)) @(posedge tick);
            sine = 0.0;
            cosine = 0.0;
            repeat (int'(MEASURE / CARRIER / step_s)) begin
                @(posedge tick);
                phase = 2.0 * PI * CARRIER * (time_s - step_s);
                sine += vout * $sin(phase);
                cosine += vout * $cos(phase);
            end
            sine = 2.0 * sine / (MEASURE / CARRIER / step_s);
            cosine = 2.0 * cosine / (MEASURE / CARRIER / step_s);
            gain_db = 20.0 * $log10($sqrt(sine * sine + cosine * cosine) / AMPLITUDE);
            $display("model %.6f %.6f", vctrl, gain_db);
        end
        $fclose(handle);
        $finish;
    end
endmodule
