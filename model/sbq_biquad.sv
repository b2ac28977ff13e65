// sbq_biquad real-number model
`timescale 1ns / 1ps

module sbq_biquad_model #(
    // capacitor ratios: CC, Cg over CA; CD, CF, Ci over CB; fixed load at each virtual ground over CA, CB
    parameter real C = 0.0,
    parameter real G = 0.0,
    parameter real D = 0.0,
    parameter real F = 0.0,
    parameter real I = 0.0,
    parameter real P1 = 0.0,
    parameter real P2 = 0.0,

    // OTA1 and OTA2: DC gain (V/V) and unity-gain frequency (Hz)
    parameter real GAIN1 = 0.0,
    parameter real GBW1 = 0.0,
    parameter real GAIN2 = 0.0,
    parameter real GBW2 = 0.0,

    // OTA1 and OTA2: unity-gain frequency of the -20 dB/decade part, gm1 / (2 pi Cm) (Hz)
    parameter real UNITY1 = 0.0,
    parameter real UNITY2 = 0.0,

    // time lost from p1 to the non-overlap gaps and early edges (s)
    parameter real GAP = 0.0
) (
    input logic clk,
    input logic rst,
    input real vh,
    input real vh_slope,
    output real v1,
    output real vout
);

    localparam real PI = 3.14159265358979323846;

    // feedback factor of each integrator in p1
    localparam real BETA1 = 1.0 / (1.0 + C + G + P1);
    localparam real BETA2 = 1.0 / (1.0 + D + F + I + P2);

    real vh_held;
    real v1_target;
    real vout_target;
    real v1_next;
    real v1_seen;
    real lag1;
    real lag2;
    realtime p1_start;
    real settle;
    real left1;
    real left2;

    initial begin
        if (C <= 0.0 || G <= 0.0 || D <= 0.0 || F <= 0.0 || I <= 0.0 || P1 < 0.0 || P2 < 0.0)
            $fatal(1, "capacitor ratios are not set");
        if (GAIN1 <= 1.0 || GAIN2 <= 1.0 || GBW1 <= 0.0 || GBW2 <= 0.0 || UNITY1 <= 0.0 || UNITY2 <= 0.0
            || GAP < 0.0)
            $fatal(1, "OTA parameters are not set");
        v1 = 0.0;
        vout = 0.0;
        vh_held = 0.0;
        p1_start = -1.0;
    end

    // p1 starts at the rising clock edge, so the settling time follows whatever clock drives the model
    always @(posedge clk) p1_start = $realtime;

    // end of p1, at the falling clock edge: both integrators take their charge
    always @(negedge clk) begin
        if (rst) begin
            v1 = 0.0;
            vout = 0.0;
        end else begin
            // error left by single-pole settling at the end of p1
            if (p1_start < 0.0) $fatal(1, "p1 ended before it started");
            settle = ($realtime - p1_start) * 1.0e-9 - GAP;
            if (settle <= 0.0) $fatal(1, "p1 of %0.3f us leaves no time to settle", ($realtime - p1_start) * 1.0e-3);
            left1 = $exp(-2.0 * PI * GBW1 * BETA1 * settle);
            left2 = $exp(-2.0 * PI * GBW2 * BETA2 * settle);

            // virtual-ground errors while the input moves: each OTA output's slope over 2 pi UNITY
            lag1 = G * vh_slope / (2.0 * PI * UNITY1);
            lag2 = -(D * G - I) / (1.0 + F) * vh_slope / (2.0 * PI * UNITY2);

            // int1: CA(e1 - v1) + CC e1 + Cg(e1 - vh) = CA(e1' - v1') + Cg(e1' - vh') - CC vout', e1 = -v1 / GAIN1
            v1_target = ((1.0 + (1.0 + G + P1) / GAIN1) * v1 + C * vout - G * (vh - vh_held))
                        / (1.0 + (1.0 + C + G + P1) / GAIN1);
            v1_next = v1_target + (v1 - v1_target) * left1;

            // CC opens at lag1, so v1 keeps C lag1 once OTA1 recovers in p2
            v1_next = v1_next + C * lag1;

            // CD samples v1 before OTA1 has recovered lag1
            v1_seen = v1_next + (1.0 + G + P1) * lag1;

            // int2: (CB + CF)(e2 - vout) + CD(e2 - v1) + Ci(e2 - vh) = CB(e2' - vout') + Ci(e2' - vh'), e2 = -vout / GAIN2
            vout_target = ((1.0 + (1.0 + I + P2) / GAIN2) * vout - D * v1_seen - I * (vh - vh_held))
                          / ((1.0 + F) + (1.0 + D + F + I + P2) / GAIN2);
            vout = vout_target + (vout - vout_target) * left2;

            // CD and CF leave with lag2 on their plates, and OTA2 recovers the rest in p2
            vout = vout + (D - F * (I + P2)) / (1.0 + F) * lag2;
            v1 = v1_next;
        end
        vh_held = vh;
    end

endmodule
