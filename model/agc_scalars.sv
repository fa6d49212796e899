// ------------------------------------------------------------------
// agc_scalars.sv
// Scalar parameters of one block run
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module agc_scalars #(
    parameter FILE      = "",
    parameter int COUNT = 1
);
    real values [0:COUNT-1];

    // one number a line, in the order the block's model reads them
    initial begin
        string folder, path;
        int handle;
        if (!$value$plusargs("params=%s", folder)) begin
            $fatal(1, "agc_scalars: no +params folder");
        end
        path = {folder, "/", FILE};
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "agc_scalars: cannot open %s", path);
        end
        for (int index = 0; index < COUNT; index++)
            if ($fscanf(handle, "%f", values[index]) != 1) begin
                $fatal(1, "agc_scalars: %s holds fewer than %0d numbers", path, COUNT);
            end
        $fclose(handle);
    end
endmodule
