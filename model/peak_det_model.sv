// ------------------------------------------------------------------
// peak_det_model.sv
// Peak detector with carrier-gated release and droop
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module peak_det_model (
    input  logic tick,
    input  real  step_s,
    input  real  time_s,
    input  real  vin,
    output real  vpk
);
    // held amplitude to VPK, and the scalar laws of the block run
    real transfer_vpk;
    real attack_s, release_s, over_v_per_s, droop_v_per_s, gate_ratio, gate_hold_s, over_vpk, lag_s;
    real hold;
    agc_table #(.FILE("peak_transfer.txt"), .COLUMN(1)) transfer (.x(hold), .y(transfer_vpk));
    agc_scalars #(.FILE("peak_scalars.txt"), .COUNT(8)) scalars ();

    initial begin
        #0;
        attack_s      = scalars.values[0];
        release_s     = scalars.values[1];
        over_v_per_s  = scalars.values[2];
        droop_v_per_s = scalars.values[3];
        gate_ratio    = scalars.values[4];
        gate_hold_s   = scalars.values[5];
        over_vpk      = scalars.values[6];
        lag_s         = scalars.values[7];
    end

    // carrier gate: a carrier peak above a share of the hold keeps it open
    real rectified, last_carrier_s;
    logic gate_open;
    initial begin
        hold = 0.0;
        vpk = 0.0;
        last_carrier_s = -1.0;
    end

    always @(posedge tick) begin
        rectified = (vin < 0.0) ? -vin : vin;
        if (rectified > gate_ratio * hold && rectified > 0.0)
            last_carrier_s = time_s;
        gate_open = (last_carrier_s >= 0.0) && (time_s - last_carrier_s < gate_hold_s);

        // charge above the hold; fast release over the level, slow with the
        // gate open, a constant droop with it shut
        if (rectified > hold)
            hold <= hold + (rectified - hold) * (1.0 - $exp(-step_s / attack_s));
        else if (vpk > over_vpk)
            hold <= (hold > over_v_per_s * step_s) ? hold - over_v_per_s * step_s : 0.0;
        else if (gate_open)
            hold <= hold * $exp(-step_s / release_s);
        else
            hold <= (hold > droop_v_per_s * step_s) ? hold - droop_v_per_s * step_s : 0.0;
    end

    // VPK lags the hold through the readout
    always @(posedge tick)
        vpk <= vpk + (transfer_vpk - vpk) * (1.0 - $exp(-step_s / lag_s));
endmodule
