module ullsi_ec (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [6:0]  therm,
    input  logic signed [7:0]  m1,
    input  logic signed [7:0]  m2,
    // 13 bits hold +-2048, the extreme of w for any Q2.6 coefficients
    output logic signed [12:0] w
);

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input register
    logic [6:0] therm_q;
    logic       valid;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            therm_q <= '0;
            valid   <= 1'b0;
        end else begin
            therm_q <= therm;
            valid   <= 1'b1;
        end

    // code count
    logic [2:0] count;

    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 7; i++)
            count = count + {2'b00, therm_q[i]};
    end

    // msb and lsb error of the current sample
    // Both are held at zero until the first sample is registered, because the cleared input
    // register reads as code 0 and the delay line must start from zero as the model does.
    // The lsb error y - d equals 2 (c mod 4) - 3.
    logic signed [3:0] d_now;
    logic signed [2:0] e_now;

    assign d_now = !valid ? 4'sd0 : count[2] ? 4'sd4 : -4'sd4;
    assign e_now = !valid ? 3'sd0 : $signed({1'b0, count[1:0], 1'b1}) - 4'sd4;

    // delay line
    logic signed [3:0] d_1, d_2;
    logic signed [2:0] e_1, e_2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            d_1 <= '0;
            d_2 <= '0;
            e_1 <= '0;
            e_2 <= '0;
        end else begin
            d_1 <= d_now;
            d_2 <= d_1;
            e_1 <= e_now;
            e_2 <= e_1;
        end

    // hm on the msb, hl on the lsb error
    logic signed [12:0] msb_path, lsb_path;

    assign msb_path = 13'sd64 * d_now + m1 * d_1 + m2 * d_2;
    assign lsb_path = 13'sd64 * (e_now - 13'sd2 * e_1 + e_2);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            w <= '0;
        else
            w <= msb_path + lsb_path;

endmodule
