// Conversion weight and handshake test

`timescale 1ns / 1ps

module conversion_tb;

    localparam real PERIOD = 162.76;

    logic        clk = 1'b0;
    logic        sample = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        mode = 1'b0;
    logic [6:0]  therm = '0;
    logic [6:0]  dac_sel;
    logic        int_rst;
    logic [24:0] data;
    logic        data_mode;
    logic        valid;
    logic        busy;

    int          first_code;
    int          other_code;
    int          reset_code;
    int          cycle_in_conversion;
    int          passed = 0;
    int          failed = 0;

    nowel_tally_logic dut (
        .CLK(clk), .SAMPLE(sample), .RST_N(rst_n), .START(start), .MODE(mode), .THERM(therm),
        .DAC_SEL(dac_sel), .INT_RST(int_rst), .DATA(data), .DATA_MODE(data_mode),
        .VALID(valid), .BUSY(busy)
    );

    always #(PERIOD / 2) clk = ~clk;

    // sample after the comparators decide, low again with phi1
    always @(posedge clk) begin
        #20 sample = 1'b1;
        #(PERIOD / 2 - 20) sample = 1'b0;
    end

    function automatic logic [6:0] thermometer(input int ones);
        return 7'((1 << ones) - 1);
    endfunction

    // play the comparators: a new code a few ns after each rise
    always @(posedge clk) begin
        #5;
        if (int_rst) begin
            cycle_in_conversion = 0;
            therm = thermometer(reset_code);
        end else begin
            therm = thermometer(cycle_in_conversion == 0 ? first_code : other_code);
            cycle_in_conversion++;
        end
    end

    task automatic convert(input logic precise, input int first, input int other,
                           input int in_reset, output int result);
        first_code = first;
        other_code = other;
        reset_code = in_reset;
        mode = precise;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 start = 1'b1;
        @(posedge valid);
        #1 start = 1'b0;
        result = data;
        if (data_mode !== precise) begin
            $display("FAIL data_mode %0d for mode %0d", data_mode, precise);
            failed++;
        end
    endtask

    // START high for one cycle only: the result must still load, with
    // VALID, and BUSY must stay high until that load
    task automatic single_start(input logic precise, input int code, output int result,
                                output int busy_early);
        first_code = code;
        other_code = code;
        reset_code = code;
        mode = precise;
        rst_n = 1'b0;
        start = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 start = 1'b1;
        @(posedge busy);
        #1 start = 1'b0;
        busy_early = 0;
        fork
            @(posedge valid);
            forever begin
                @(negedge busy);
                if (!valid) busy_early++;
            end
        join_any
        disable fork;
        result = data;
        #1;
        if (busy) busy_early++;
    endtask

    task automatic check(input string name, input int got, input int want);
        if (got === want) begin
            $display("PASS %s: %0d", name, got);
            passed++;
        end else begin
            $display("FAIL %s: %0d, expected %0d", name, got, want);
            failed++;
        end
    endtask

    initial begin
        int cycles;
        int base;
        int raised;
        for (int precise = 0; precise < 2; precise++) begin
            cycles = precise ? 256 : 64;
            $display("mode %s, N = %0d", precise ? "precise" : "fast", cycles);

            // constant code 3, then the first code one count higher
            convert(precise[0], 3, 3, 3, base);
            check("constant code 3", base, 3 * cycles * (cycles + 1) * (cycles + 2) / 6);
            convert(precise[0], 4, 3, 7, raised);
            check("first code raised", raised - base, cycles * (cycles + 1) / 2);
        end
        for (int precise = 0; precise < 2; precise++) begin
            int result;
            int early;
            cycles = precise ? 256 : 64;
            single_start(precise[0], 5, result, early);
            check("single START result", result, 5 * cycles * (cycles + 1) * (cycles + 2) / 6);
            check("BUSY falls before the load", early, 0);
        end
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
