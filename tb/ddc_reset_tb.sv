// ddc reset test: every output checked every clock

`timescale 1ps / 1ps

module ddc_reset_tb;

    localparam int HALF = 7813;
    localparam int MAXN = 65536;
    localparam int TAPS = 46;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  therm = 7'bx;
    logic signed [15:0] i_out, q_out;
    logic        out_valid;

    ddc dut (.clk, .rst_n, .therm, .i_out, .q_out, .out_valid);

    always #HALF clk = ~clk;

    logic [6:0] codes [MAXN];
    int         mix_i [MAXN];
    int         mix_q [MAXN];
    int         h [TAPS];
    int         ncodes, checks, failures, next_code, sample, got, fin;
    bit         running;
    string      bits_path;
    logic [6:0] code;

    // CIC taps: boxcar of 16, three times
    initial begin
        int box [TAPS];
        for (int k = 0; k < TAPS; k++) h[k] = (k < 16);
        for (int r = 1; r < 3; r++) begin
            for (int k = 0; k < TAPS; k++) begin
                box[k] = 0;
                for (int j = 0; j < 16; j++)
                    if (k - j >= 0) box[k] += h[k - j];
            end
            for (int k = 0; k < TAPS; k++) h[k] = box[k];
        end
    end

    // Expected word from the samples since the last reset
    function automatic int word(input int m, input bit q_side);
        int acc = 0;
        for (int k = 0; k < TAPS; k++) begin
            int n = 16 * m + 15 - k;
            if (n >= 0) acc += h[k] * (q_side ? mix_q[n] : mix_i[n]);
        end
        return acc;
    endfunction

    function automatic int ones(input logic [6:0] c);
        int s = 0;
        for (int k = 0; k < 7; k++) s += c[k];
        return s;
    endfunction

    // Check all outputs against what they should be
    task automatic check(input bit in_reset);
        logic signed [15:0] want_i, want_q;
        logic               want_valid;
        int                 j;
        checks++;
        j = sample - 1;   // codes registered since reset, minus one
        if (in_reset || j < 19) begin
            want_valid = 1'b0;
            want_i = '0;
            want_q = '0;
        end else begin
            want_valid = ((j - 19) % 16 == 0);
            want_i = 16'(word((j - 19) / 16, 1'b0));
            want_q = 16'(word((j - 19) / 16, 1'b1));
        end
        if ((^{i_out, q_out, out_valid}) === 1'bx) begin
            failures++;
            if (failures <= 10)
                $display("ddc_reset_tb: FAIL at %0t ps: unknown output i %b q %b valid %b",
                         $time, i_out, q_out, out_valid);
        end else if (i_out !== want_i || q_out !== want_q || out_valid !== want_valid) begin
            failures++;
            if (failures <= 10)
                $display("ddc_reset_tb: FAIL at %0t ps: i %0d q %0d valid %b, want %0d %0d %b",
                         $time, i_out, q_out, out_valid, want_i, want_q, want_valid);
        end
    endtask

    // Load the codes
    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "ddc_reset_tb: +bits=FILE missing");
        fin = $fopen(bits_path, "r");
        if (fin == 0) $fatal(1, "ddc_reset_tb: cannot open %s", bits_path);
        ncodes = 0;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%b\n", code);
            if (got != 1) $fatal(1, "ddc_reset_tb: line %0d of %s is not seven bits", ncodes + 1, bits_path);
            if (ncodes == MAXN - 16) $fatal(1, "ddc_reset_tb: more than %0d codes", MAXN - 16);
            codes[ncodes] = code;
            ncodes++;
        end
        $fclose(fin);
        if (ncodes < 1024) $fatal(1, "ddc_reset_tb: %0d codes, 1024 needed", ncodes);
    end

    // Count codes taken and record their mixed values
    int v;
    always @(posedge clk) begin
        if (running) begin
            v = 2 * ones(therm) - 7;
            case (sample % 4)
                0: begin mix_i[sample] = v;  mix_q[sample] = 0;  end
                1: begin mix_i[sample] = 0;  mix_q[sample] = -v; end
                2: begin mix_i[sample] = -v; mix_q[sample] = 0;  end
                3: begin mix_i[sample] = 0;  mix_q[sample] = v;  end
            endcase
            sample++;
        end
    end

    // Run from power-up, then reset in the middle of a word
    initial begin
        int half_run;
        checks = 0;
        failures = 0;
        sample = 0;
        running = 1'b0;
        next_code = 0;
        #1;
        half_run = ncodes / 2;
        $display("ddc_reset_tb: %0d codes from %s", ncodes, bits_path);

        // Power-up: therm unknown until the modulator's first code, which comes before rst_n rises
        repeat (6) begin
            @(negedge clk);
            check(1'b1);
        end
        $display("ddc_reset_tb: power-up reset held 6 clocks, therm unknown");
        running = 1'b1;
        rst_n = 1'b1;
        while (next_code < half_run) begin
            therm = codes[next_code++];
            @(negedge clk);
            check(1'b0);
        end
        $display("ddc_reset_tb: %0d codes after power-up, %0d checks, %0d failures",
                 half_run, checks, failures);

        // Assert reset between edges, in the middle of a word
        @(posedge clk);
        #3000;
        rst_n = 1'b0;
        running = 1'b0;
        #1;
        check(1'b1);
        repeat (5) begin
            therm = codes[next_code++];
            @(negedge clk);
            check(1'b1);
        end

        // Release: the samples count from zero again
        sample = 0;
        running = 1'b1;
        rst_n = 1'b1;
        while (next_code < ncodes) begin
            therm = codes[next_code++];
            @(negedge clk);
            check(1'b0);
        end
        repeat (4) begin
            @(negedge clk);
            check(1'b0);
        end
        $display("ddc_reset_tb: reset at code %0d, %0d codes after it", half_run, ncodes - half_run - 5);
        $display("ddc_reset_tb: checks = %0d", checks);
        $display("ddc_reset_tb: failures = %0d", failures);
        $finish;
    end

endmodule
