// sbq_clkdiv self-checking testbench
`timescale 1ns / 1ps

module sbq_clkdiv_tb;

    `include "sbq_biquad_parameters.svh"

    localparam realtime MCLK_PERIOD = 15625.0;
    localparam realtime CLK_HALF = 62500.0;
    localparam real PI = 3.14159265358979323846;
    localparam real F0_OVER_FS = 0.20413;
    localparam real F0_TOLERANCE = 1.0e-3;
    localparam real STEP = 0.5;
    localparam int RINGDOWN_SAMPLES = 50;
    localparam int MAX_CHANGES = 256;
    localparam int MAX_REPORTS = 20;
    localparam realtime TIME_LIMIT = 200.0e6;

    logic mclk = 1'b0;
    logic clk = 1'b0;
    logic rst = 1'b1;
    logic rst_a = 1'b1;
    logic [4:0] div = 5'd7;
    wire clk_b;

    real vh_a = -STEP / 2;
    real vh_b = -STEP / 2;
    real slope = 0.0;
    real v1_a;
    real vout_a;
    real v1_b;
    real vout_b;

    sbq_clkdiv dut (.mclk(mclk), .rst(rst), .div(div), .clk_b(clk_b));

    sbq_biquad_model #(
        `SBQ_BIQUAD_PARAMETERS
    ) model_a (
        .clk(clk), .rst(rst_a), .vh(vh_a), .vh_slope(slope), .v1(v1_a), .vout(vout_a)
    );

    sbq_biquad_model #(
        `SBQ_BIQUAD_PARAMETERS
    ) model_b (
        .clk(clk_b), .rst(rst), .vh(vh_b), .vh_slope(slope), .v1(v1_b), .vout(vout_b)
    );

    int failures = 0;
    int checked_edges = 0;
    int checked_half_periods = 0;
    bit done_a = 1'b0;
    bit done_b = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // one time base: mclk = 8 fclk, its rising edges half an mclk period from the edges of clk
    initial begin
        #(MCLK_PERIOD / 2);
        forever begin
            mclk = 1'b1;
            #(MCLK_PERIOD / 2) mclk = 1'b0;
            #(MCLK_PERIOD / 2);
        end
    end

    always #(CLK_HALF) clk = ~clk;

    // count the rising edges of mclk
    int rises = 0;
    always @(posedge mclk) rises = rises + 1;

    // codes on div: the first rising edge that samples each whole code
    int change_value [0:MAX_CHANGES - 1];
    int change_edge [0:MAX_CHANGES - 1];
    int changes = 0;
    bit legal_code [0:31];

    task automatic note_change(input int value, input int first_edge);
        if (changes == MAX_CHANGES) $fatal(1, "more than %0d code changes", MAX_CHANGES);
        change_value[changes] = value;
        change_edge[changes] = first_edge;
        changes++;
        legal_code[value] = 1'b1;
    endtask

    // code that two agreeing synchronised samples give at edge k
    function automatic int settled_code(input int k);
        settled_code = 0;
        for (int j = 0; j < changes; j++)
            if (change_edge[j] + 3 <= k) settled_code = change_value[j];
    endfunction

    // reference: boundaries, hold and restart as the divider's rules state them
    bit ref_running = 1'b0;
    bit ref_clk = 1'b0;
    int ref_code = 0;
    int ref_boundary = 0;
    int first_running_edge = 0;

    always @(posedge mclk) begin
        #1;
        if (ref_running && rises >= first_running_edge) begin
            if (ref_code == 0) begin
                ref_code = settled_code(rises);
                ref_boundary = rises;
                ref_clk = 1'b0;
            end else if (rises == ref_boundary + ref_code + 1) begin
                ref_clk = settled_code(rises) == 0 ? 1'b0 : ~ref_clk;
                ref_code = settled_code(rises);
                ref_boundary = rises;
            end
        end
    end

    // compare the output with the reference in the middle of every mclk period
    always @(negedge mclk) begin
        checked_edges++;
        if (!ref_running && clk_b !== 1'b0)
            fail($sformatf("clk_b is %b after edge %0d while rst holds it low", clk_b, rises));
        else if (ref_running && clk_b !== ref_clk)
            fail($sformatf("clk_b is %b after edge %0d, expected %b (code %0d from edge %0d)",
                           clk_b, rises, ref_clk, ref_code, ref_boundary));
    end

    // every completed half period lasts a whole code given on div, plus one
    int last_toggle_edge = -1;
    realtime last_toggle_time = 0.0;
    bit length_known = 1'b0;
    bit held = 1'b0;
    realtime high_time = 0.0;
    realtime low_time = 0.0;
    int length;

    always @(clk_b) begin
        #2;
        if (clk_b === 1'b0 || clk_b === 1'b1) begin
            // a low half period that ends a hold has no length to check
            if (clk_b && held) begin
                held = 1'b0;
            end else if (length_known) begin
                length = rises - last_toggle_edge;
                checked_half_periods++;
                if ($realtime - last_toggle_time != length * MCLK_PERIOD)
                    fail($sformatf("half period of %0.3f ns is not %0d mclk periods",
                                   $realtime - last_toggle_time, length));
                if (length < 2 || length > 32 || !legal_code[length - 1])
                    fail($sformatf("half period of %0d mclk periods matches no code given on div", length));
                if (clk_b) low_time = $realtime - last_toggle_time;
                else high_time = $realtime - last_toggle_time;
            end
            last_toggle_edge = rises;
            last_toggle_time = $realtime;
            length_known = 1'b1;
        end
    end

    // wait for n rising edges of mclk
    task automatic edges(input int n);
        repeat (n) @(posedge mclk);
    endtask

    // change the code at a fraction of the mclk period after a rising edge
    task automatic change_code(input int value, input real phase);
        @(posedge mclk);
        #(phase * MCLK_PERIOD);
        div = value[4:0];
        note_change(value, rises + 1);
        if (value == 0) held = 1'b1;
    endtask

    // split a code change across a rising edge, two edges ahead of the boundary that clk_b shows
    task automatic change_across_edge(input int value, input int running_code);
        @(clk_b);
        wait (rises == last_toggle_edge + running_code - 2);
        #(MCLK_PERIOD - 1.0);
        div[4:3] = value[4:3];
        #2.0;
        div[2:0] = value[2:0];
        note_change(value, rises + 1);
    endtask

    task automatic release_reset;
        @(negedge mclk);
        #(MCLK_PERIOD / 8);
        rst = 1'b0;
        note_change(div, rises + 3);
        first_running_edge = rises + 3;
        ref_code = 0;
        ref_clk = 1'b0;
        ref_running = 1'b1;
        length_known = 1'b0;
    endtask

    task automatic assert_reset;
        #(MCLK_PERIOD * 3 / 8);
        length_known = 1'b0;
        rst = 1'b1;
        ref_running = 1'b0;
        changes = 0;
        #100;
        if (clk_b !== 1'b0) fail($sformatf("clk_b is %b 100 ns after rst, before any mclk edge", clk_b));
    endtask

    // wait until the reference has run the code for n whole periods
    task automatic settle_on(input int value, input int periods);
        wait (ref_running && ref_code == value && settled_code(rises) == value);
        repeat (periods) @(posedge clk_b);
    endtask

    // least-squares fit of v[n] = a1 v[n-1] + a2 v[n-2] + k, from two samples after the step
    real fit_samples [0:RINGDOWN_SAMPLES - 1];

    function automatic real fitted_ratio();
        real m [0:2][0:3];
        real x [0:2];
        real pivot;
        real factor;
        real a1;
        real a2;
        for (int r = 0; r < 3; r++)
            for (int c = 0; c < 4; c++) m[r][c] = 0.0;
        for (int n = 2; n < RINGDOWN_SAMPLES; n++) begin
            x[0] = fit_samples[n - 1];
            x[1] = fit_samples[n - 2];
            x[2] = 1.0;
            for (int r = 0; r < 3; r++) begin
                for (int c = 0; c < 3; c++) m[r][c] += x[r] * x[c];
                m[r][3] += x[r] * fit_samples[n];
            end
        end

        // solve the normal equations by elimination
        for (int p = 0; p < 3; p++) begin
            pivot = m[p][p];
            if (pivot == 0.0) return -1.0;
            for (int c = p; c < 4; c++) m[p][c] /= pivot;
            for (int r = 0; r < 3; r++)
                if (r != p) begin
                    factor = m[r][p];
                    for (int c = p; c < 4; c++) m[r][c] -= factor * m[p][c];
                end
        end
        a1 = m[0][3];
        a2 = m[1][3];

        // poles of z^2 - a1 z - a2 must be a complex pair inside the unit circle
        if (a1 * a1 + 4.0 * a2 >= 0.0 || -a2 >= 1.0) return -1.0;
        return $acos(a1 / (2.0 * $sqrt(-a2))) / (2.0 * PI);
    endfunction

    // step the input in p2 and fit the pole frequency of the samples taken in each later p2
    task automatic ringdown_b(input int code);
        real samples [0:RINGDOWN_SAMPLES - 1];
        realtime first_rise;
        real fs;
        real f0;
        real expected;
        real ratio;

        settle_on(code, 4);
        @(negedge clk_b);
        #((code + 1) * MCLK_PERIOD / 2);
        vh_b = -vh_b;
        for (int n = 0; n < RINGDOWN_SAMPLES; n++) begin
            @(negedge clk_b);
            #(MCLK_PERIOD / 4);
            samples[n] = vout_b;
        end
        for (int n = 0; n < RINGDOWN_SAMPLES; n++) fit_samples[n] = samples[n];
        ratio = fitted_ratio();

        // measure fs_b on the last two rising edges
        @(posedge clk_b) first_rise = $realtime;
        @(posedge clk_b) fs = 1.0e9 / ($realtime - first_rise);

        f0 = ratio * fs;
        expected = F0_OVER_FS * 32000.0 / (code + 1);
        $display("model B at code %0d: fs_b %0.3f Hz, f0 %0.4f Hz against %0.4f Hz (%+0.4f %%), duty %0.4f",
                 code, fs, f0, expected, 100.0 * (f0 / expected - 1.0), high_time / (high_time + low_time));
        $display("f0_b_code%0d_hz = %0.4f", code, f0);
        if (ratio < 0.0 || f0 / expected - 1.0 > F0_TOLERANCE || 1.0 - f0 / expected > F0_TOLERANCE)
            fail($sformatf("model B's f0 at code %0d is %0.4f Hz, expected %0.4f Hz within 0.1 %%", code, f0, expected));
        if (high_time != (code + 1) * MCLK_PERIOD || low_time != (code + 1) * MCLK_PERIOD)
            fail($sformatf("code %0d: high %0.3f ns and low %0.3f ns, expected %0.3f ns each",
                           code, high_time, low_time, (code + 1) * MCLK_PERIOD));
    endtask

    // channel A on clk: reset for two periods, four quiet periods, then the step
    initial begin : channel_a
        real samples [0:RINGDOWN_SAMPLES - 1];
        real ratio;
        repeat (2) @(posedge clk);
        rst_a = 1'b0;
        repeat (4) @(posedge clk);
        #(CLK_HALF * 3 / 2);
        vh_a = STEP / 2;
        for (int n = 0; n < RINGDOWN_SAMPLES; n++) begin
            @(negedge clk);
            #(CLK_HALF / 2);
            samples[n] = vout_a;
        end
        for (int n = 0; n < RINGDOWN_SAMPLES; n++) fit_samples[n] = samples[n];
        ratio = fitted_ratio();
        $display("model A on clk: f0 %0.4f Hz against %0.4f Hz (%+0.4f %%)", ratio * 8000.0, F0_OVER_FS * 8000.0,
                 100.0 * (ratio / F0_OVER_FS - 1.0));
        $display("f0_a_hz = %0.4f", ratio * 8000.0);
        if (ratio < 0.0 || ratio / F0_OVER_FS - 1.0 > F0_TOLERANCE || 1.0 - ratio / F0_OVER_FS > F0_TOLERANCE)
            fail($sformatf("model A's f0 is %0.4f Hz, expected %0.4f Hz within 0.1 %%", ratio * 8000.0,
                           F0_OVER_FS * 8000.0));
        done_a = 1'b1;
    end

    // channel B on clk_b: reset, ring-downs, code changes at every phase of mclk, hold and restart
    initial begin : channel_b
        $display("power-up with rst asserted and code 7");
        edges(5);
        release_reset();
        $display("ring-down of model B at code 7");
        ringdown_b(7);

        $display("code changes at each eighth of the mclk period");
        change_code(1, 0.125);
        ringdown_b(1);
        change_code(2, 0.25);
        settle_on(2, 3);
        change_code(5, 0.375);
        settle_on(5, 3);
        change_code(3, 0.5);
        settle_on(3, 3);
        change_code(11, 0.625);
        settle_on(11, 2);
        change_code(4, 0.75);
        settle_on(4, 3);
        change_code(6, 0.875);
        settle_on(6, 3);

        $display("code change split across an mclk edge, 7 to 24");
        change_code(7, 0.5);
        settle_on(7, 2);
        change_across_edge(24, 7);
        settle_on(24, 2);

        $display("hold from the high half period, then restart");
        change_code(7, 0.3);
        settle_on(7, 2);
        @(posedge clk_b);
        change_code(0, 0.6);
        edges(40);
        change_code(7, 0.2);
        settle_on(7, 2);

        $display("hold from the low half period, then restart at code 1");
        @(negedge clk_b);
        change_code(0, 0.4);
        edges(40);
        change_code(1, 0.7);
        settle_on(1, 3);

        $display("rst asserted while clk_b is high, mid mclk period");
        change_code(7, 0.45);
        settle_on(7, 2);
        @(posedge clk_b);
        @(posedge mclk);
        assert_reset();
        edges(6);
        release_reset();
        settle_on(7, 2);

        $display("ring-down of model B at code 31");
        change_code(31, 0.55);
        ringdown_b(31);
        done_b = 1'b1;
    end

    // stop a run that hangs, counting it as a failure
    initial begin
        #(TIME_LIMIT);
        fail("the sequence did not finish in 200 ms of simulated time");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        wait (done_a && done_b);
        if (checked_half_periods < 100) fail($sformatf("only %0d half periods checked", checked_half_periods));
        $display("checked %0d mclk periods and %0d half periods of clk_b", checked_edges, checked_half_periods);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
