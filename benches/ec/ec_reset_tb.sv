`timescale 1ns / 1ps

module ec_reset_tb;

    localparam real PERIOD = 24.414;
    localparam int RESETS = 2;
    localparam int RESET_CYCLES = 5;
    localparam int RUN_CYCLES = 20;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic        [6:0]  therm = 'x;
    logic signed [7:0]  m1 = 'x;
    logic signed [7:0]  m2 = 'x;
    logic signed [12:0] w;

    logic [12:0] unknown = '0;
    int          checks = 0;
    int          code = 0;

    ullsi_ec dut (.clk, .rst_n, .therm, .m1, .m2, .w);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check_output;
        for (int i = 0; i < 13; i++)
            if (w[i] !== 1'b0 && w[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    task automatic unknown_inputs;
        therm = 'x;
        m1 = 'x;
        m2 = 'x;
    endtask

    task automatic next_code;
        therm = 7'((8'd1 << code) - 8'd1);
        code = (code + 3) % 8;
    endtask

    initial begin
        // power-up with unknown inputs and no reset
        repeat (3) @(negedge clk);

        for (int reset = 0; reset < RESETS; reset++) begin
            // assertion away from any clock edge, then every edge in reset
            #5 rst_n = 1'b0;
            unknown_inputs();
            #1 check_output();
            for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
                @(posedge clk) #1 check_output();
                @(negedge clk) check_output();
                therm = ~therm;
            end

            // release on a falling edge with known inputs from there on
            rst_n = 1'b1;
            m1 = -8'sd64;
            m2 = 8'sd32;
            next_code();
            for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
                @(posedge clk) #1 check_output();
                @(negedge clk) check_output();
                next_code();
            end
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
