// ------------------------------------------------------------------
// agc_table.sv
// Piecewise-linear law read from a block run
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module agc_table #(
    parameter FILE          = "",
    parameter int    COLUMN = 1
) (
    input  real x,
    output real y
);
    localparam int ROWS = 1024;
    localparam int COLUMNS = 12;

    real xs [0:ROWS-1];
    real ys [0:ROWS-1];
    int  count;
    bit  loaded = 0;

    // table file: a count line, then rows of numbers, x first
    initial begin
        string folder, path;
        int handle, columns, found;
        real value;
        if (!$value$plusargs("params=%s", folder)) begin
            $fatal(1, "agc_table: no +params folder");
        end
        path = {folder, "/", FILE};
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "agc_table: cannot open %s", path);
        end
        found = $fscanf(handle, "%d %d", count, columns);
        if (found != 2 || count < 2 || count > ROWS || columns <= COLUMN || columns > COLUMNS) begin
            $fatal(1, "agc_table: bad header in %s", path);
        end
        for (int row = 0; row < count; row++)
            for (int column = 0; column < columns; column++) begin
                if ($fscanf(handle, "%f", value) != 1) begin
                    $fatal(1, "agc_table: short row %0d in %s", row, path);
                end
                if (column == 0) xs[row] = value;
                if (column == COLUMN) ys[row] = value;
            end
        $fclose(handle);
        for (int row = 1; row < count; row++)
            if (xs[row] <= xs[row-1]) begin
                $fatal(1, "agc_table: x not rising at row %0d in %s", row, path);
            end
        loaded = 1;
    end

    // held at the ends, linear between rows
    function automatic real value(real at);
        int low, high, middle;
        if (at <= xs[0]) return ys[0];
        if (at >= xs[count-1]) return ys[count-1];
        low = 0;
        high = count - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (xs[middle] <= at) low = middle;
            else high = middle;
        end
        return ys[low] + (ys[high] - ys[low]) * (at - xs[low]) / (xs[high] - xs[low]);
    endfunction

    initial y = 0.0;
    always @(x, loaded)
        if (loaded) y = value(x);
endmodule
