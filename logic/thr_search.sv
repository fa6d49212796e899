// ------------------------------------------------------------------
// thr_search.sv
// Start-up search of the demodulator threshold code
// ------------------------------------------------------------------
module thr_search #(
    parameter int WAIT_CYCLES   = 400,
    parameter int SETTLE_CYCLES = 8,
    parameter int WINDOW_CYCLES = 200
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic [2:0] code,
    output logic       busy,
    output logic       done,
    output logic       no_margin,
    output logic       no_quiet
);

    // ------------------------------------------------------------------
    // Counter and states
    // ------------------------------------------------------------------
    // The decision waits two cycles after the window, the latency of the
    // catch synchroniser, so that an event before the last edge is counted.
    localparam int FLUSH_CYCLES = 2;
    localparam int LONGEST      = (WAIT_CYCLES > WINDOW_CYCLES) ?
                                  ((WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES) :
                                  ((WINDOW_CYCLES > SETTLE_CYCLES) ? WINDOW_CYCLES : SETTLE_CYCLES);
    localparam int WIDTH        = (LONGEST > FLUSH_CYCLES) ? $clog2(LONGEST) : 1;

    localparam logic [WIDTH-1:0] WAIT_LOAD   = WAIT_CYCLES - 1;
    localparam logic [WIDTH-1:0] SETTLE_LOAD = SETTLE_CYCLES - 1;
    localparam logic [WIDTH-1:0] WINDOW_LOAD = WINDOW_CYCLES - 1;
    localparam logic [WIDTH-1:0] FLUSH_LOAD  = FLUSH_CYCLES - 1;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] WAIT   = 3'd1;
    localparam logic [2:0] SETTLE = 3'd2;
    localparam logic [2:0] WATCH  = 3'd3;
    localparam logic [2:0] FLUSH  = 3'd4;

    localparam logic [2:0] DEFAULT_CODE = 3'b100;
    localparam logic [2:0] TOP_CODE     = 3'b111;

    logic [2:0]       state;
    logic [WIDTH-1:0] count;
    logic             count_end;
    logic             clear;

    assign count_end = (count == '0);
    assign clear     = (state == SETTLE) && count_end;

    // ------------------------------------------------------------------
    // DOUT catch
    // ------------------------------------------------------------------
    // DOUT drives the asynchronous set, so a pulse between two clock edges
    // is kept. The set wins over the clear, and a DOUT held high across the
    // start of a window leaves the catch set.
    logic catch_set;
    logic caught;
    logic caught_meta;
    logic caught_sync;

    assign catch_set = dout | ~rst_n;

    always_ff @(posedge clk or posedge catch_set)
        if (catch_set)  caught <= 1'b1;
        else if (clear) caught <= 1'b0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {caught_sync, caught_meta} <= 2'b11;
        else        {caught_sync, caught_meta} <= {caught_meta, caught};

    // ------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            code      <= DEFAULT_CODE;
            busy      <= 1'b0;
            done      <= 1'b0;
            no_margin <= 1'b0;
            no_quiet  <= 1'b0;
        end else if (state == IDLE) begin
            if (start) begin
                state     <= WAIT;
                count     <= WAIT_LOAD;
                code      <= 3'b000;
                busy      <= 1'b1;
                done      <= 1'b0;
                no_margin <= 1'b0;
                no_quiet  <= 1'b0;
            end
        end else if (!count_end) begin
            count <= count - 1'b1;
        end else begin
            case (state)
                WAIT: begin
                    state <= SETTLE;
                    count <= SETTLE_LOAD;
                end
                SETTLE: begin
                    state <= WATCH;
                    count <= WINDOW_LOAD;
                end
                WATCH: begin
                    state <= FLUSH;
                    count <= FLUSH_LOAD;
                end
                default: begin
                    // decision, still at the code under test
                    if (caught_sync && code != TOP_CODE) begin
                        state <= SETTLE;
                        count <= SETTLE_LOAD;
                        code  <= code + 1'b1;
                    end else begin
                        state     <= IDLE;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        code      <= (code == TOP_CODE) ? TOP_CODE : code + 1'b1;
                        no_margin <= (code == TOP_CODE);
                        no_quiet  <= caught_sync;
                    end
                end
            endcase
        end

endmodule
