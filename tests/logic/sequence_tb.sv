// Code sequence testbench

`timescale 1ns / 1ps

module sequence_tb;

    localparam real PERIOD = 162.76;
    // The comparators decide and SAMPLE rises 10 and 18 ns after the CLK rise.
    // The host changes its controls at 40 ns, and the outputs are compared at
    // 60 ns, so an asynchronous reset shows in the cycle that asserts it.
    localparam real CODE_AT = 10.0;
    localparam real SAMPLE_AT = 18.0;
    localparam real CONTROL_AT = 40.0;
    localparam real CHECK_AT = 60.0;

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

    string       case_name;
    int          cycle = 0;
    int          checks = 0;
    int          failures = 0;

    nowel_tally_logic dut (
        .CLK(clk), .SAMPLE(sample), .RST_N(rst_n), .START(start), .MODE(mode), .THERM(therm),
        .DAC_SEL(dac_sel), .INT_RST(int_rst), .CM_RST(cm_rst), .DATA(data), .DATA_MODE(data_mode),
        .VALID(valid), .BUSY(busy)
    );

    function automatic logic [6:0] thermometer(input int ones);
        return 7'((1 << ones) - 1);
    endfunction

    task automatic check(input string signal, input logic [24:0] got, input logic [24:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (signal == "DAC_SEL")
                $display("FAIL %s cycle %0d %s: %07b, expected %07b", case_name, cycle, signal, got[6:0], want[6:0]);
            else
                $display("FAIL %s cycle %0d %s: %0d, expected %0d", case_name, cycle, signal, got, want);
        end
    endtask

    initial begin
        string path;
        string line;
        string rest;
        int    file;
        int    line_number;
        int    items;
        int    number;
        int    next_rst_n;
        int    next_start;
        int    next_mode;
        int    code;
        logic [6:0]  want_select;
        int          want_data;
        int          want_data_mode;
        int          want_valid;
        int          want_busy;
        int          want_int_rst;
        int          want_cm_rst;

        // open the case
        if (!$value$plusargs("case=%s", path)) begin
            $display("no case given, run with +case=FILE");
            $finish;
        end
        if (!$value$plusargs("name=%s", case_name)) case_name = path;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("case %s: cannot open %s", case_name, path);
            $finish;
        end

        // play one cycle for each line
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if (line.len() <= 1 || line[0] == "#") continue;
            rest = "";
            items = $sscanf(line, "%d %d %d %d %d %b %d %d %d %d %d %d %s", number, next_rst_n, next_start,
                            next_mode, code, want_select, want_data, want_data_mode, want_valid, want_busy,
                            want_int_rst, want_cm_rst, rest);
            if (items != 12 || number != cycle || code < 0 || code > 7) begin
                failures++;
                $display("FAIL %s line %0d not understood: %s", case_name, line_number, line);
                break;
            end

            clk = 1'b1;
            #(CODE_AT) therm = thermometer(code);
            #(SAMPLE_AT - CODE_AT) sample = 1'b1;
            #(CONTROL_AT - SAMPLE_AT);
            rst_n = next_rst_n[0];
            start = next_start[0];
            mode = next_mode[0];

            #(CHECK_AT - CONTROL_AT);
            check("DAC_SEL", 25'(dac_sel), 25'(want_select));
            check("DATA", data, 25'(want_data));
            check("DATA_MODE", 25'(data_mode), 25'(want_data_mode));
            check("VALID", 25'(valid), 25'(want_valid));
            check("BUSY", 25'(busy), 25'(want_busy));
            check("INT_RST", 25'(int_rst), 25'(want_int_rst));
            check("CM_RST", 25'(cm_rst), 25'(want_cm_rst));

            #(PERIOD / 2 - CHECK_AT);
            clk = 1'b0;
            sample = 1'b0;
            #(PERIOD / 2);
            cycle++;
        end
        $fclose(file);

        $display("case %s: cycles = %0d, checks = %0d, failures = %0d", case_name, cycle, checks, failures);
        $finish;
    end

endmodule
