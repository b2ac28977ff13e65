// sbq_biquad model parameters of a testbench

parameter real C = 0.0;
parameter real G = 0.0;
parameter real D = 0.0;
parameter real F = 0.0;
parameter real I = 0.0;
parameter real P1 = 0.0;
parameter real P2 = 0.0;
parameter real GAIN1 = 0.0;
parameter real GBW1 = 0.0;
parameter real GAIN2 = 0.0;
parameter real GBW2 = 0.0;
parameter real UNITY1 = 0.0;
parameter real UNITY2 = 0.0;
parameter real GAP = 0.0;

`define SBQ_BIQUAD_PARAMETERS \
    .C(C), .G(G), .D(D), .F(F), .I(I), .P1(P1), .P2(P2), \
    .GAIN1(GAIN1), .GBW1(GBW1), .GAIN2(GAIN2), .GBW2(GBW2), \
    .UNITY1(UNITY1), .UNITY2(UNITY2), .GAP(GAP)
