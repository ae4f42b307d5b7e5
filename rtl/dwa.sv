// Data-weighted averaging

module dwa (
    input  logic       clk,
    input  logic       sample,
    input  logic       rst_n,
    input  logic [6:0] therm,
    input  logic       advance,
    output logic [6:0] dac_sel,
    output logic [2:0] count
);

    logic [6:0] code_q;
    logic [6:0] rotated;
    logic [2:0] pointer;
    logic [3:0] sum;

    // rotate the live code by the pointer
    always_comb begin
        for (int i = 0; i < 7; i++) rotated[i] = therm[(i + 7 - int'(pointer)) % 7];
    end

    // The DAC selects and the counted code are loaded from the same
    // comparator sample, so the DAC applies exactly the code that is counted.
    // sample rises after every comparator has decided and falls with phi1.
    always_ff @(posedge sample or negedge rst_n) begin
        if (!rst_n) begin
            code_q  <= '0;
            dac_sel <= '0;
        end else begin
            code_q  <= therm;
            dac_sel <= rotated;
        end
    end

    // count the ones
    always_comb begin
        count = '0;
        for (int i = 0; i < 7; i++) count = count + {2'b00, code_q[i]};
    end

    // move the pointer modulo 7
    assign sum = {1'b0, pointer} + {1'b0, count};
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       pointer <= '0;
        else if (advance) pointer <= (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
        else              pointer <= '0;
    end

endmodule
