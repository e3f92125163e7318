// Correction logic testbench
`timescale 1ns / 1ps

module napel_logic_tb;

    localparam real PERIOD = 100.0;
    localparam real DECISION = 2.0;
    localparam int  SAMPLES = 2000;
    localparam int  LATENCY = 4;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        test = 1'b0;
    logic [2:0]  test_stage = 3'd1;
    logic [5:0]  hi, lo;
    logic [2:0]  flash;
    logic [7:0]  dout;
    logic [13:0] raw;
    logic [8:0]  test_diff_lo, test_diff_hi;
    logic        test_done;
    logic [5:0]  force_enable, fplus, fminus;

    napel_logic dut (.*);

    // Ideal pipeline codes of every sample
    logic [5:0] hi_of [SAMPLES];
    logic [5:0] lo_of [SAMPLES];
    logic [2:0] flash_of [SAMPLES];
    int         code_of [SAMPLES];
    logic [13:0] raw_of [SAMPLES];
    real        input_of [SAMPLES];

    int failures = 0;
    int passes = 0;
    int reset_unknowns = 0;

    // Quantize an input ideally: floor((Vin_diff / 1.0 V + 0.5) * 256), clamped
    function automatic int ideal_code(input real u);
        real scaled;
        int code;
        scaled = (u * 0.5 / 1.0 + 0.5) * 256.0;
        code = $floor(scaled);
        if (code < 0) code = 0;
        if (code > 255) code = 255;
        return code;
    endfunction

    // Resolve one sample through six ideal 1.5-bit stages and the flash
    // Ties at a flash threshold count as above it, as floor() does.
    task automatic resolve(input int n, input real u);
        real residue;
        int digit;
        logic [1:0] code;
        residue = u;
        raw_of[n] = '0;
        for (int k = 0; k < 6; k++) begin
            hi_of[n][k] = residue > 0.25;
            lo_of[n][k] = residue > -0.25;
            digit = hi_of[n][k] ? 1 : (lo_of[n][k] ? 0 : -1);
            code = 2'(digit + 1);
            raw_of[n][13 - 2 * k -: 2] = code;
            residue = 2.0 * residue - digit;
        end
        flash_of[n] = {residue >= 0.5, residue >= 0.0, residue >= -0.5};
        raw_of[n][1:0] = 2'(flash_of[n][0]) + 2'(flash_of[n][1]) + 2'(flash_of[n][2]);
        input_of[n] = u;
        code_of[n] = ideal_code(u);
    endtask

    // Choose the inputs: ends of the range, code edges, comparator edges, random
    real comparator_edges[8] = '{0.25, -0.25, 0.2500001, -0.2500001, 0.2499999, -0.2499999, 0.5, -0.5};
    initial begin
        int n;
        int seed;
        seed = 20261222;
        n = 0;
        resolve(n++, -1.0);
        resolve(n++, 1.0);
        resolve(n++, -1.2);
        resolve(n++, 1.2);
        for (int k = 0; k <= 256; k++) resolve(n++, (k - 128) / 128.0);
        for (int k = 0; k < 256; k++) resolve(n++, (k - 127.5) / 128.0);
        foreach (comparator_edges[i]) resolve(n++, comparator_edges[i]);
        while (n < SAMPLES) resolve(n++, 2.2 * ($itor($urandom(seed) % 1000000) / 1000000.0) - 1.1);
    end

    // Clock
    always #(PERIOD / 2) clk = ~clk;

    // Check and drive the codes as CLK falls
    // Sample m is the m-th fall after reset. Its stage 1 resolves just after
    // that fall, stage k half a period per stage later, and the flash three
    // periods later. Its corrected code is due at the fall LATENCY periods on.
    int sample_index = 0;
    always @(negedge clk) begin
        int m, n;
        if (rst_n) begin
            m = sample_index;
            sample_index++;
            n = m - LATENCY;
            if (n >= 0 && n < SAMPLES) begin
                if (dout === 8'(code_of[n]) && raw === raw_of[n]) begin
                    passes++;
                end else begin
                    failures++;
                    if (failures <= 10)
                        $display("  sample %0d, input %f: dout %0d raw %b, expected %0d raw %b",
                                 n, input_of[n], dout, raw, code_of[n], raw_of[n]);
                end
                if ((n + 1) % 500 == 0)
                    $display("  %0d samples checked, %0d failed", n + 1, failures);
            end
            #(DECISION);
            if (m < SAMPLES) begin
                hi[0] = hi_of[m][0];
                lo[0] = lo_of[m][0];
            end
            if (m >= 1 && m - 1 < SAMPLES) begin
                hi[2] = hi_of[m - 1][2];
                lo[2] = lo_of[m - 1][2];
            end
            if (m >= 2 && m - 2 < SAMPLES) begin
                hi[4] = hi_of[m - 2][4];
                lo[4] = lo_of[m - 2][4];
            end
            if (m >= 3 && m - 3 < SAMPLES) flash = flash_of[m - 3];
        end
    end

    // Drive the even stages as CLK rises
    always @(posedge clk) begin
        int m;
        m = sample_index - 1;
        #(DECISION);
        if (rst_n && m >= 0) begin
            if (m < SAMPLES) begin
                hi[1] = hi_of[m][1];
                lo[1] = lo_of[m][1];
            end
            if (m >= 1 && m - 1 < SAMPLES) begin
                hi[3] = hi_of[m - 1][3];
                lo[3] = lo_of[m - 1][3];
            end
            if (m >= 2 && m - 2 < SAMPLES) begin
                hi[5] = hi_of[m - 2][5];
                lo[5] = lo_of[m - 2][5];
            end
        end
    end

    // Count unknown output bits
    function automatic int count_unknowns();
        logic [58:0] outputs;
        int count;
        outputs = {dout, raw, test_diff_lo, test_diff_hi, test_done, force_enable, fplus, fminus};
        count = 0;
        foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // Reset with unknown inputs, then count outputs that stay unknown
    initial begin
        hi = 'x;
        lo = 'x;
        flash = 'x;
        $display("Reset test");
        #(3 * PERIOD);
        reset_unknowns = count_unknowns();
        $display("  %0d output bits unknown in reset", reset_unknowns);
        hi = '0;
        lo = '0;
        flash = '0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 2);
        reset_unknowns += count_unknowns();
        $display("  %0d output bits unknown in all", reset_unknowns);
        $display("Conversion test, %0d samples against the ideal quantizer", SAMPLES);
    end

    // Finish once every sample has left the pipeline
    initial begin
        wait (sample_index > SAMPLES + LATENCY);
        #(PERIOD);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("%0d passed, %0d failed", passes + (reset_unknowns == 0), failures + (reset_unknowns > 0));
        $finish;
    end

endmodule
