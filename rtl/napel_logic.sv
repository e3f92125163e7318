// Napel correction logic
`timescale 1ns / 1ps

// The port force of the plan is force_enable here, because force is a keyword.
module napel_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic [2:0]  test_stage,
    input  logic [5:0]  hi,
    input  logic [5:0]  lo,
    input  logic [2:0]  flash,
    output logic [7:0]  dout,
    output logic [13:0] raw,
    output logic [8:0]  test_diff_lo,
    output logic [8:0]  test_diff_hi,
    output logic        test_done,
    output logic [5:0]  force_enable,
    output logic [5:0]  fplus,
    output logic [5:0]  fminus
);

    // Stage code c = d + 1 from the comparator pair
    // (hi, lo) = (0,0) is d = -1, (0,1) is 0, (1,1) is +1. The invalid (1,0)
    // reads as +1, which is what the DAC decode applies in that case.
    function automatic logic [1:0] stage_code(input logic upper, input logic lower);
        return upper ? 2'd2 : (lower ? 2'd1 : 2'd0);
    endfunction

    // Flash code as the count of ones, so a bubble costs at most one code
    function automatic logic [1:0] flash_code(input logic [2:0] thermometer);
        return 2'(thermometer[0]) + 2'(thermometer[1]) + 2'(thermometer[2]);
    endfunction

    // Redundant-signed-digit sum
    // With u = Vin_diff / Vref and r_k = 2 r_(k-1) - d_k, u = sum(d_k 2^-k) + r_6 2^-6.
    // The flash gives f = floor(2 r_6) + 2 for r_6 in [-1, 1), so the ideal code
    // floor(128 u + 128) = 126 + sum(d_k 2^(7-k)) + f. Writing d_k = c_k - 1 cancels
    // the 126: dout = sum(c_k 2^(7-k)) + f, which spans exactly 0 (all c_k and f
    // zero) to 2 * 126 + 3 = 255, so no clamp is needed.
    function automatic logic [7:0] corrected(input logic [1:0] c1, input logic [1:0] c2,
                                             input logic [1:0] c3, input logic [1:0] c4,
                                             input logic [1:0] c5, input logic [1:0] c6,
                                             input logic [1:0] f);
        return (8'(c1) << 6) + (8'(c2) << 5) + (8'(c3) << 4) + (8'(c4) << 3)
             + (8'(c5) << 2) + (8'(c6) << 1) + 8'(f);
    endfunction

    // Alignment registers
    // Stage 1 of a sample resolves as CLK falls at t0, stage k half a period
    // later than stage k-1, and the flash at t0 + 3T. Odd stages and the flash
    // are taken on the rising edge and even stages on the falling edge, each in
    // the middle of its stable window, and all meet at the rising edge t0 + 3.5T.
    logic [1:0] stage1_q0, stage1_q1, stage1_q2;
    logic [1:0] stage2_n1, stage2_q1, stage2_q2;
    logic [1:0] stage3_q1, stage3_q2;
    logic [1:0] stage4_n2, stage4_q2;
    logic [1:0] stage5_q2;
    logic [1:0] stage6_n3;

    // Capture even stages on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage2_n1 <= '0;
            stage4_n2 <= '0;
            stage6_n3 <= '0;
        end else begin
            stage2_n1 <= stage_code(hi[1], lo[1]);
            stage4_n2 <= stage_code(hi[3], lo[3]);
            stage6_n3 <= stage_code(hi[5], lo[5]);
        end
    end

    // Capture odd stages and shift the delay lines on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1_q0 <= '0;
            stage1_q1 <= '0;
            stage1_q2 <= '0;
            stage2_q1 <= '0;
            stage2_q2 <= '0;
            stage3_q1 <= '0;
            stage3_q2 <= '0;
            stage4_q2 <= '0;
            stage5_q2 <= '0;
        end else begin
            stage1_q0 <= stage_code(hi[0], lo[0]);
            stage1_q1 <= stage1_q0;
            stage1_q2 <= stage1_q1;
            stage2_q1 <= stage2_n1;
            stage2_q2 <= stage2_q1;
            stage3_q1 <= stage_code(hi[2], lo[2]);
            stage3_q2 <= stage3_q1;
            stage4_q2 <= stage4_n2;
            stage5_q2 <= stage_code(hi[4], lo[4]);
        end
    end

    // Output registers
    // Take the flash code as it arrives and register the aligned sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout <= '0;
            raw  <= '0;
        end else begin
            dout <= corrected(stage1_q2, stage2_q2, stage3_q2, stage4_q2, stage5_q2,
                              stage6_n3, flash_code(flash));
            raw  <= {stage1_q2, stage2_q2, stage3_q2, stage4_q2, stage5_q2, stage6_n3,
                     flash_code(flash)};
        end
    end

    // Test mode
    // Hold every force line low and the readout at zero in this release.
    assign force_enable = '0;
    assign fplus        = '0;
    assign fminus       = '0;
    assign test_diff_lo = '0;
    assign test_diff_hi = '0;
    assign test_done    = 1'b0;

endmodule
