`timescale 1ns/1ps
// ============================================================================
// seg_decoder.sv   Ramp-limited thermometer-binary segment decoder
// ============================================================================

module seg_decoder (
    input  logic        clk_code,
    input  logic        rst_n,
    input  logic [6:0]  code,
    output logic [19:0] bits
);

    localparam int SEGMENTS = 4;
    localparam int WIDTH    = 5;
    localparam int STEP     = 32;

    logic [6:0] code_q;
    logic [6:0] level;
    logic [6:0] level_next;

    // ------------------------------------------------------------------------
    // Ramp limit
    // ------------------------------------------------------------------------

    // Compared in 8 bits, because level + 32 reaches 159.
    always_comb begin
        if ({1'b0, code_q} > {1'b0, level} + 8'(STEP))
            level_next = level + 7'(STEP);
        else if ({1'b0, code_q} + 8'(STEP) < {1'b0, level})
            level_next = level - 7'(STEP);
        else
            level_next = code_q;
    end

    // ------------------------------------------------------------------------
    // Thermometer-binary decode
    // ------------------------------------------------------------------------

    function automatic logic [19:0] decode(input logic [6:0] value);
        logic [19:0] word;
        word = '0;
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            if (segment < value[6:5])
                word[WIDTH*segment +: WIDTH] = '1;
            else if (segment == value[6:5])
                word[WIDTH*segment +: WIDTH] = value[4:0];
        end
        return word;
    endfunction

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk_code or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= '0;
            level  <= '0;
            bits   <= '0;
        end else begin
            code_q <= code;
            level  <= level_next;
            bits   <= decode(level_next);
        end
    end

endmodule
