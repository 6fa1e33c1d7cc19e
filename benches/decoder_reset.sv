`timescale 1ns/1ps
// ============================================================================
// decoder_reset.sv   Reset of seg_decoder from unknown inputs
// ============================================================================

module decoder_reset;

    localparam real PERIOD = 4.0;

    logic        clk_code = 1'bx;
    logic        rst_n    = 1'bx;
    logic [6:0]  code     = 'x;
    logic [19:0] bits;

    seg_decoder dut (.clk_code, .rst_n, .code, .bits);

    int unknowns = 0;
    int checks   = 0;

    task automatic check(input string where);
        checks++;
        for (int bit_index = 0; bit_index < 20; bit_index++) begin
            if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1) begin
                unknowns++;
                $display("%t  %s: bits[%0d] = %b", $realtime, where, bit_index, bits[bit_index]);
            end
        end
    endtask

    task automatic cycles(input int count, input string where);
        repeat (count) begin
            #(PERIOD / 2) clk_code = 1'b1;
            #0.1 check(where);
            #(PERIOD / 2 - 0.1) clk_code = 1'b0;
            #0.1 check(where);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // clock, reset and code unknown from power-up
        #10;

        // reset asserted with no clock edge, so only the asynchronous clear acts
        rst_n = 1'b0;
        #0.1 check("reset, clock unknown");

        // clock running into reset, code still unknown
        clk_code = 1'b0;
        cycles(4, "reset, code unknown");

        // release on a known code, then a ramp of known codes
        code = 7'd0;
        #(PERIOD / 4) rst_n = 1'b1;
        cycles(3, "released at code 0");
        code = 7'd127;
        cycles(6, "ramp to 127");
        code = 7'd45;
        cycles(4, "down to 45");

        // second reset while running, code unknown again
        code = 'x;
        rst_n = 1'b0;
        #0.1 check("second reset");
        cycles(2, "second reset, code unknown");

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
