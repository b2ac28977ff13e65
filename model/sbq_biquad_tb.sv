// sbq_biquad model testbench
`timescale 1ns / 1ps

module sbq_biquad_tb;

    `include "sbq_biquad_parameters.svh"

    localparam int PERIOD_NS = 125000;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real vh = 0.0;
    real vh_slope = 0.0;
    real v1;
    real vout;

    sbq_biquad_model #(
        `SBQ_BIQUAD_PARAMETERS
    ) dut (
        .clk(clk), .rst(rst), .vh(vh), .vh_slope(vh_slope), .v1(v1), .vout(vout)
    );

    string stimulus_path;
    string response_path;
    int stimulus;
    int response;
    int flag;
    int count;
    int fields;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
            $fatal(1, "give +stimulus=FILE and +response=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) $fatal(1, "can't read %s", stimulus_path);
        response = $fopen(response_path, "w");
        if (response == 0) $fatal(1, "can't write %s", response_path);

        // one line a period: reset flag, input and its slope at the end of p1, then vout read in p2
        count = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %f %f\n", flag, vh, vh_slope);
            if (fields != 3) $fatal(1, "%s: line %0d unparsed", stimulus_path, count + 1);
            rst = flag[0];
            clk = 1'b1;
            #(PERIOD_NS / 2) clk = 1'b0;
            #(PERIOD_NS / 4) $fwrite(response, "%.12e %.12e\n", v1, vout);
            #(PERIOD_NS / 4);
            count = count + 1;
        end
        $fclose(stimulus);
        $fclose(response);
        $finish;
    end

endmodule
