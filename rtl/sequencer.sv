// Conversion sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    output logic       rst_n_sync,
    input  logic       start,
    input  logic       mode,
    output logic       int_rst,
    output logic       busy,
    output logic       integrating,
    output logic       last_cycle,
    output logic       finishing,
    output logic       mode_result
);

    typedef enum logic [2:0] {IDLE, RESET1, RESET2, INTEGRATE, TAIL1, TAIL2} state_t;

    logic [1:0] reset_sync;
    logic [1:0] start_sync;
    logic [1:0] mode_sync;
    state_t     state;
    logic [7:0] cycle;
    logic       mode_conversion;

    // release reset through two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_n_sync = reset_sync[1];

    // synchronise the controls
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            start_sync <= 2'b00;
            mode_sync  <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            mode_sync  <= {mode_sync[0], mode};
        end
    end

    assign last_cycle = (state == INTEGRATE) &&
                        (cycle == (mode_conversion ? 8'd255 : 8'd63));

    // step the states
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            state           <= IDLE;
            cycle           <= '0;
            mode_conversion <= 1'b0;
            mode_result     <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start_sync[1]) begin
                    state           <= RESET1;
                    mode_conversion <= mode_sync[1];
                end
                RESET1: state <= RESET2;
                RESET2: begin
                    state <= INTEGRATE;
                    cycle <= '0;
                end
                INTEGRATE: if (last_cycle) begin
                    mode_result <= mode_conversion;
                    if (start_sync[1]) begin
                        state           <= RESET1;
                        mode_conversion <= mode_sync[1];
                    end else begin
                        state <= TAIL1;
                    end
                end else begin
                    cycle <= cycle + 8'd1;
                end
                TAIL1:   state <= TAIL2;
                default: state <= IDLE;
            endcase
        end
    end

    // the cycle after a conversion's last one loads its result next
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) finishing <= 1'b0;
        else             finishing <= last_cycle;
    end

    assign integrating = (state == INTEGRATE);
    assign int_rst     = (state != INTEGRATE);
    // Hold BUSY through the tail cycle that counts the last code, so it falls
    // at the rise that loads DATA.
    assign busy        = (state == RESET1) || (state == RESET2) || (state == INTEGRATE) ||
                         (state == TAIL1);

endmodule
