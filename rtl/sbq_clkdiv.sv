// sbq_clkdiv channel B clock divider

module sbq_clkdiv (
    input  logic       mclk,
    input  logic       rst,
    input  logic [4:0] div,
    output logic       clk_b
);

    logic [1:0] release_sync;
    logic       running;
    logic [4:0] div_meta;
    logic [4:0] div_sync;
    logic [4:0] div_last;
    logic [4:0] code;
    logic [4:0] count;
    logic       boundary;
    logic       agreed;
    logic [4:0] next_code;

    // release rst through two flops, assert it at once
    always_ff @(posedge mclk or posedge rst) begin
        if (rst)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // sample the code twice, then keep the last sample to compare
    always_ff @(posedge mclk or negedge running) begin
        if (!running) begin
            div_meta <= '0;
            div_sync <= '0;
            div_last <= '0;
        end else begin
            div_meta <= div;
            div_sync <= div_meta;
            div_last <= div_sync;
        end
    end

    // take a new code only where two synchronised samples agree
    assign agreed    = div_sync == div_last;
    assign next_code = agreed ? div_sync : code;
    assign boundary  = count == '0;

    // count each half period down from its code, so it lasts code + 1 periods of mclk
    always_ff @(posedge mclk or negedge running) begin
        if (!running) begin
            code  <= '0;
            count <= '0;
            clk_b <= 1'b0;
        end else if (boundary) begin
            code  <= next_code;
            count <= next_code;

            // hold low on code 0, and after it start with a whole low half period
            if (code == '0 || next_code == '0)
                clk_b <= 1'b0;
            else
                clk_b <= ~clk_b;
        end else begin
            count <= count - 1'b1;
        end
    end

endmodule
