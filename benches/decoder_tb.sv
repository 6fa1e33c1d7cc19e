`timescale 1ns/1ps
// ============================================================================
// decoder_tb.sv   Self-checking testbench of seg_decoder
// ============================================================================

module decoder_tb;

    localparam real PERIOD       = 4.0;
    localparam int  LIMIT        = 32;
    localparam int  RANDOM_STEPS = 4000;

    logic        clk_code = 1'b0;
    logic        rst_n    = 1'b0;
    logic [6:0]  code     = '0;
    logic [19:0] bits;

    seg_decoder dut (.clk_code, .rst_n, .code, .bits);

    always #(PERIOD / 2) clk_code = ~clk_code;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // The code is sampled on one edge and the level moves toward it on the
    // next, by at most LIMIT codes. The word shows the level that was reached.
    int          sampled;
    int          level;
    logic [19:0] expected;

    function automatic logic [19:0] word_of(input int value);
        logic [19:0] word;
        for (int segment = 0; segment < 4; segment++) begin
            int fill;
            fill = value - LIMIT * segment;
            if (fill >= LIMIT)
                word[5*segment +: 5] = 5'b11111;
            else if (fill > 0)
                word[5*segment +: 5] = fill[4:0];
            else
                word[5*segment +: 5] = 5'b00000;
        end
        return word;
    endfunction

    function automatic int moved(input int from, input int target);
        int step;
        step = target - from;
        if (step > LIMIT)
            step = LIMIT;
        if (step < -LIMIT)
            step = -LIMIT;
        return from + step;
    endfunction

    always @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            sampled  = 0;
            level    = 0;
            expected = '0;
        end else begin
            level    = moved(level, sampled);
            expected = word_of(level);
            sampled  = code;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int errors  = 0;
    int words   = 0;
    int codes   = 0;
    bit checked [128];

    task automatic compare(input string where);
        words++;
        if (bits !== expected) begin
            errors++;
            if (errors <= 20)
                $display("%0t  %s: bits %b, expected %b (level %0d)",
                         $realtime, where, bits, expected, level);
        end else if (rst_n) begin
            checked[level] = 1'b1;
        end
    endtask

    // every word, in the middle of each period, ahead of the next input change
    always @(negedge clk_code)
        compare("cycle");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic apply(input int value, input int periods = 1);
        code = 7'(value);
        repeat (periods) @(negedge clk_code);
    endtask

    // two periods of latency and four limited moves reach any code
    task automatic settle(input int value);
        apply(value, 8);
    endtask

    function automatic int clip(input int value);
        return value < 0 ? 0 : (value > 127 ? 127 : value);
    endfunction

    // Reset is asserted a quarter period after an edge, away from both clock
    // edges, and the clear is checked before the next edge.
    task automatic reset_now(input int periods);
        @(posedge clk_code);
        #(PERIOD / 4) rst_n = 1'b0;
        #0.1 compare("reset asserted");
        repeat (periods) @(negedge clk_code);
        rst_n = 1'b1;
    endtask

    int seed = 17;
    int starts [8] = '{0, 31, 32, 63, 64, 95, 96, 127};
    int steps  [14] = '{1, 31, 32, 33, 34, 63, 64, 65, 96, 127, -1, -32, -33, -127};

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up reset with the code moving underneath
        repeat (3) begin
            code = 7'($urandom(seed));
            @(negedge clk_code);
        end
        rst_n = 1'b1;

        // every code, up then down
        for (int value = 0; value < 128; value++)
            apply(value);
        for (int value = 127; value >= 0; value--)
            apply(value);

        // steps from every segment edge, each direction, across the limit
        foreach (starts[i]) begin
            foreach (steps[j]) begin
                settle(starts[i]);
                settle(clip(starts[i] + steps[j]));
                settle(starts[i]);
                settle(clip(starts[i] - steps[j]));
            end
        end

        // full-scale steps, and reversals while the limit acts
        settle(0);
        settle(127);
        settle(0);
        apply(127, 2);
        apply(0, 3);
        apply(100, 1);
        settle(20);

        // reset in mid-ramp, then the ramp again from zero
        settle(0);
        apply(127, 3);
        reset_now(2);
        settle(127);
        apply(0, 2);
        reset_now(1);
        settle(90);

        // random codes and jumps with a fixed seed
        for (int n = 0; n < RANDOM_STEPS; n++) begin
            if (n % 997 == 500)
                reset_now(1 + n % 3);
            else if ($urandom(seed) % 4 == 0)
                apply(clip(level + int'($urandom(seed) % 67) - 33), 1 + $urandom(seed) % 3);
            else
                apply($urandom(seed) % 128, 1 + $urandom(seed) % 2);
        end
        settle(0);

        foreach (checked[value])
            codes += checked[value];
        $display("words_compared = %0d", words);
        $display("errors = %0d", errors);
        $display("codes_checked = %0d", codes);
        $finish;
    end

endmodule
