// Unknown outputs after reset

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 162.76;
    localparam int  OUTPUT_BITS = 37;

    logic        clk = 1'b0;
    logic        sample = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        mode = 1'b0;
    logic [6:0]  therm = '0;
    logic [6:0]  dac_sel;
    logic        int_rst;
    logic        cm_rst;
    logic [24:0] data;
    logic        data_mode;
    logic        valid;
    logic        busy;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    bit          watching = 1'b0;
    int          scans = 0;
    int          results = 0;

    nowel_tally_logic dut (
        .CLK(clk), .SAMPLE(sample), .RST_N(rst_n), .START(start), .MODE(mode), .THERM(therm),
        .DAC_SEL(dac_sel), .INT_RST(int_rst), .CM_RST(cm_rst), .DATA(data), .DATA_MODE(data_mode),
        .VALID(valid), .BUSY(busy)
    );

    assign outputs = {cm_rst, busy, valid, data_mode, data, int_rst, dac_sel};

    function automatic string bit_name(input int index);
        if (index < 7)  return $sformatf("DAC_SEL[%0d]", index);
        if (index == 7) return "INT_RST";
        if (index < 33) return $sformatf("DATA[%0d]", index - 8);
        if (index == 33) return "DATA_MODE";
        if (index == 34) return "VALID";
        if (index == 35) return "BUSY";
        return "CM_RST";
    endfunction

    // Scan every output bit each nanosecond, half a nanosecond off the
    // testbench's own edges so that no scan races an input change.
    initial begin
        #0.5;
        forever begin
            if (watching) begin
                scans++;
                for (int index = 0; index < OUTPUT_BITS; index++) begin
                    if (!unknown[index] && $isunknown(outputs[index])) begin
                        unknown[index] = 1'b1;
                        $display("unknown %s at %0.1f ns", bit_name(index), $realtime);
                    end
                end
            end
            #1;
        end
    end

    // Run one clock cycle with a comparator code, and the controls changed 40 ns in.
    task automatic clock_cycle(input int code, input logic next_rst_n, input logic next_start);
        clk = 1'b1;
        #10 therm = 7'((1 << code) - 1);
        #8 sample = 1'b1;
        #22;
        rst_n = next_rst_n;
        start = next_start;
        #(PERIOD / 2 - 40);
        clk = 1'b0;
        sample = 1'b0;
        #(PERIOD / 2);
    endtask

    always @(posedge valid) results++;

    initial begin
        int cycle;

        // assert reset with the clock stopped, then run the clock in reset
        #1 rst_n = 1'b0;
        #0.2 watching = 1'b1;
        #(3 * PERIOD);
        for (cycle = 0; cycle < 4; cycle++) clock_cycle(cycle + 3, 1'b0, 1'b0);

        // release, idle, and convert once in fast mode
        clock_cycle(5, 1'b1, 1'b0);
        for (cycle = 0; cycle < 6; cycle++) clock_cycle(cycle % 8, 1'b1, 1'b0);
        for (cycle = 0; cycle < 100 && results == 0; cycle++) clock_cycle(cycle % 8, 1'b1, !busy);

        // assert reset in the middle of a second conversion, and convert again
        for (cycle = 0; cycle < 40; cycle++) clock_cycle(7 - cycle % 8, 1'b1, !busy);
        clock_cycle(2, 1'b0, 1'b0);
        clock_cycle(6, 1'b0, 1'b0);
        for (cycle = 0; cycle < 100 && results < 2; cycle++) clock_cycle(cycle % 8, 1'b1, !busy && cycle < 20);
        for (cycle = 0; cycle < 3; cycle++) clock_cycle(4, 1'b1, 1'b0);
        watching = 1'b0;

        if (results != 2) begin
            $display("reset: %0d results where 2 were due, so the test did not cover a conversion", results);
            $finish;
        end
        $display("reset: scans = %0d, unknown_outputs = %0d", scans, $countones(unknown));
        $finish;
    end

endmodule
