// sbq_clkdiv reset test from power-up
`timescale 1ns / 1ps

module sbq_clkdiv_reset_tb;

    localparam realtime MCLK_PERIOD = 15625.0;
    localparam int RESET_PERIODS = 4;
    localparam int RUN_PERIODS = 200;

    logic mclk = 1'b0;
    logic rst = 1'b0;
    logic [4:0] div;
    wire clk_b;

    int code;
    bit late;
    bit watching = 1'b0;
    int unknown_outputs = 0;
    int failures = 0;
    int rising = 0;

    sbq_clkdiv dut (.mclk(mclk), .rst(rst), .div(div), .clk_b(clk_b));

    always #(MCLK_PERIOD / 2) mclk = ~mclk;

    // count every unknown on the output once rst has had 100 ns to clear the flops
    always @(clk_b or posedge mclk or negedge mclk) begin
        if (watching && clk_b !== 1'b0 && clk_b !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= 10) $display("unknown clk_b (%b) at %0.3f us", clk_b, $realtime / 1000.0);
        end
    end

    always @(posedge clk_b) if (watching) rising++;

    initial begin
        if (!$value$plusargs("code=%d", code)) $fatal(1, "give +code=N");
        late = $test$plusargs("late");
        div = code[4:0];

        // hold rst from power-up, or let the flops start unknown and assert it later
        if (late) begin
            repeat (3) @(posedge mclk);
            #(MCLK_PERIOD / 3);
        end
        rst = 1'b1;
        $display("code %0d: rst asserted at %0.3f us%s", code, $realtime / 1000.0, late ? ", after 3 mclk periods" : "");
        #100 watching = 1'b1;

        repeat (RESET_PERIODS) @(posedge mclk);
        if (clk_b !== 1'b0) begin
            failures++;
            $display("clk_b is %b while rst is asserted", clk_b);
        end

        #(MCLK_PERIOD / 4) rst = 1'b0;
        repeat (RUN_PERIODS) @(posedge mclk);

        // a running code must have toggled, and code 0 must have held the output low
        if (code == 0 ? rising != 0 : rising < RUN_PERIODS / (2 * (code + 1)) - 2) begin
            failures++;
            $display("code %0d: %0d rising edges of clk_b in %0d mclk periods", code, rising, RUN_PERIODS);
        end
        $display("code %0d: %0d rising edges of clk_b in %0d mclk periods after rst", code, rising, RUN_PERIODS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
