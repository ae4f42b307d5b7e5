// Three-stage accumulator

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  count,
    input  logic        accumulate,
    input  logic        load,
    input  logic        mode_result,
    output logic [24:0] data,
    output logic        data_mode,
    output logic        valid
);

    logic [10:0] stage1;
    logic [17:0] stage2;
    logic [24:0] stage3;
    logic [10:0] next1;
    logic [17:0] next2;
    logic [24:0] next3;

    assign next1 = stage1 + 11'(count);
    assign next2 = stage2 + 18'(next1);
    assign next3 = stage3 + 25'(next2);

    // accumulate, then load and clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1    <= '0;
            stage2    <= '0;
            stage3    <= '0;
            data      <= '0;
            data_mode <= 1'b0;
            valid     <= 1'b0;
        end else begin
            valid <= load;
            if (load) begin
                data      <= stage3;
                data_mode <= mode_result;
            end
            if (accumulate) begin
                stage1 <= next1;
                stage2 <= next2;
                stage3 <= next3;
            end else begin
                stage1 <= '0;
                stage2 <= '0;
                stage3 <= '0;
            end
        end
    end

endmodule
