// ddc testbench: bitstream in, words out

`timescale 1ps / 1ps

module ddc_stream;

    localparam int HALF = 7813;   // 64 MHz, rounded to 1 ps

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [6:0]  therm = '0;
    logic signed [15:0] i_out, q_out;
    logic        out_valid;

    ddc dut (.clk, .rst_n, .therm, .i_out, .q_out, .out_valid);

    always #HALF clk = ~clk;

    string  bits_path, out_path;
    int     fin, fout, got, samples, words;
    logic [6:0] code;

    // Open the files
    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "ddc_stream: +bits=FILE missing");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "ddc_stream: +out=FILE missing");
        fin = $fopen(bits_path, "r");
        if (fin == 0) $fatal(1, "ddc_stream: cannot open %s", bits_path);
        fout = $fopen(out_path, "w");
        if (fout == 0) $fatal(1, "ddc_stream: cannot open %s", out_path);
    end

    // Drive one code a clock, on the falling edge
    initial begin
        samples = 0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        while (!$feof(fin)) begin
            got = $fscanf(fin, "%b\n", code);
            if (got != 1) $fatal(1, "ddc_stream: line %0d of %s is not seven bits", samples + 1, bits_path);
            therm = code;
            samples++;
            @(negedge clk);
        end
        if (samples == 0) $fatal(1, "ddc_stream: %s holds no codes", bits_path);

        // Flush the last word out of the pipeline
        repeat (8) @(negedge clk);
        $fclose(fout);
        $display("ddc_stream: %0d codes in, %0d words out", samples, words);
        $finish;
    end

    // Write each word
    initial words = 0;
    always @(posedge clk) begin
        #1;
        if (out_valid) begin
            $fdisplay(fout, "%0d %0d", i_out, q_out);
            words++;
        end
    end

endmodule
