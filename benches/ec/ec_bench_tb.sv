`timescale 1ns / 1ps

module ec_bench_tb;

    localparam real PERIOD = 24.414;
    localparam real CODE_VALID = 3.0;
    localparam int SAMPLES = 4096;

    // the third rising edge after release takes the first sample, and w follows one edge later
    localparam int FIRST_SAMPLE_EDGE = 3;
    localparam int LATENCY = 1;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic        [6:0]  therm = '0;
    logic signed [7:0]  m1 = -8'sd64;
    logic signed [7:0]  m2 = 8'sd32;
    logic signed [12:0] w;

    logic [6:0] record [SAMPLES];
    string      record_file, output_file;
    int         out;

    ullsi_ec dut (.clk, .rst_n, .therm, .m1, .m2, .w);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("record=%s", record_file) || !$value$plusargs("out=%s", output_file))
            $fatal(1, "usage: +record=FILE +out=FILE");
        $readmemh(record_file, record);
        out = $fopen(output_file, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", output_file);

        // reset, released on a falling edge
        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        // each code changes when phi1 falls and settles CODE_VALID later
        for (int edge_count = 1; edge_count < FIRST_SAMPLE_EDGE + SAMPLES + LATENCY; edge_count++) begin
            @(negedge clk);
            if (edge_count >= FIRST_SAMPLE_EDGE + LATENCY)
                $fdisplay(out, "%h", w);
            if (edge_count >= FIRST_SAMPLE_EDGE - 1 && edge_count < FIRST_SAMPLE_EDGE - 1 + SAMPLES) begin
                therm = 'x;
                #(CODE_VALID) therm = record[edge_count - FIRST_SAMPLE_EDGE + 1];
            end
        end

        $fclose(out);
        $display("ec_bench_tb done");
        $finish;
    end

endmodule
