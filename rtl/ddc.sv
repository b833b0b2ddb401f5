// fs/4 down-converter and CIC decimator

module ddc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [6:0]  therm,
    output logic signed [15:0] i_out,
    output logic signed [15:0] q_out,
    output logic               out_valid
);

    localparam int W = 16;   // 4-bit level + 3*log2(16) bits of CIC growth

    // Sample the modulator code
    // The top drives clk with the modulator clock inverted, so this rising edge is the modulator
    // clock's falling edge, mid-window of the retimed q[6:0].
    logic [6:0] therm_r;
    logic       primed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm_r <= '0;
            primed  <= 1'b0;
        end else begin
            therm_r <= therm;
            primed  <= 1'b1;
        end
    end

    // Count bits: level = 2*popcount - 7
    logic [2:0]        ones;
    logic signed [4:0] level;

    always_comb begin
        ones = '0;
        for (int k = 0; k < 7; k++)
            ones = ones + 3'(therm_r[k]);
        level = $signed({1'b0, ones, 1'b0}) - 5'sd7;
    end

    // Sample counter: mixer phase and decimation phase
    logic [3:0] count;
    logic       warm;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            warm  <= 1'b0;
        end else if (primed) begin
            count <= count + 4'd1;
            if (count == 4'd15)
                warm <= 1'b1;
        end
    end

    // Mix by fs/4: I = v, 0, -v, 0 and Q = 0, -v, 0, v
    logic [1:0]        phase;
    logic signed [4:0] mix_i, mix_q;

    assign phase = count[1:0];

    always_comb begin
        mix_i = '0;
        mix_q = '0;
        case (phase)
            2'd0: mix_i = level;
            2'd1: mix_q = -level;
            2'd2: mix_i = -level;
            2'd3: mix_q = level;
        endcase
    end

    // Integrate at the input rate
    // Wrap-around is intended: the combs recover the output modulo 2^W.
    logic signed [W-1:0] int1_i, int2_i, int3_i;
    logic signed [W-1:0] int1_q, int2_q, int3_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            int1_i <= '0; int2_i <= '0; int3_i <= '0;
            int1_q <= '0; int2_q <= '0; int3_q <= '0;
        end else if (primed) begin
            int1_i <= int1_i + W'(mix_i);
            int2_i <= int2_i + int1_i;
            int3_i <= int3_i + int2_i;
            int1_q <= int1_q + W'(mix_q);
            int2_q <= int2_q + int1_q;
            int3_q <= int3_q + int2_q;
        end
    end

    // Decimate by 16
    // int3 lags the sample in therm_r by three clocks, so at count 2 it holds the block that
    // ended on count 15. The first block's word comes after warm is set.
    logic strobe;
    assign strobe = warm && (count == 4'd2);

    // Combs of delay 1 at the output rate
    logic signed [W-1:0] dly1_i, dly2_i, dly3_i, comb1_i, comb2_i, comb3_i;
    logic signed [W-1:0] dly1_q, dly2_q, dly3_q, comb1_q, comb2_q, comb3_q;

    always_comb begin
        comb1_i = int3_i - dly1_i;
        comb2_i = comb1_i - dly2_i;
        comb3_i = comb2_i - dly3_i;
        comb1_q = int3_q - dly1_q;
        comb2_q = comb1_q - dly2_q;
        comb3_q = comb2_q - dly3_q;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dly1_i <= '0; dly2_i <= '0; dly3_i <= '0;
            dly1_q <= '0; dly2_q <= '0; dly3_q <= '0;
            i_out     <= '0;
            q_out     <= '0;
            out_valid <= 1'b0;
        end else begin
            out_valid <= strobe;
            if (strobe) begin
                dly1_i <= int3_i; dly2_i <= comb1_i; dly3_i <= comb2_i;
                dly1_q <= int3_q; dly2_q <= comb1_q; dly3_q <= comb2_q;
                i_out  <= comb3_i;
                q_out  <= comb3_q;
            end
        end
    end

endmodule
