// Conversion control

module nowel_tally_logic (
    input  logic        CLK,
    input  logic        SAMPLE,
    input  logic        RST_N,
    input  logic        START,
    input  logic        MODE,
    input  logic [6:0]  THERM,
    output logic [6:0]  DAC_SEL,
    output logic        INT_RST,
    output logic        CM_RST,
    output logic [24:0] DATA,
    output logic        DATA_MODE,
    output logic        VALID,
    output logic        BUSY
);

    logic       rst_n_sync;
    logic       integrating;
    logic       last_cycle;
    logic       finishing;
    logic       mode_result;
    logic [2:0] count;

    // Hold the integrators' common-mode control at its replica level while the
    // logic is in reset, which is how the converter powers up.
    assign CM_RST = !rst_n_sync;

    sequencer sequencer (
        .clk         (CLK),
        .rst_n       (RST_N),
        .rst_n_sync  (rst_n_sync),
        .start       (START),
        .mode        (MODE),
        .int_rst     (INT_RST),
        .busy        (BUSY),
        .integrating (integrating),
        .last_cycle  (last_cycle),
        .finishing   (finishing),
        .mode_result (mode_result)
    );

    dwa dwa (
        .clk     (CLK),
        .sample  (SAMPLE),
        .rst_n   (rst_n_sync),
        .therm   (THERM),
        .advance (integrating && !last_cycle),
        .dac_sel (DAC_SEL),
        .count   (count)
    );

    decimator decimator (
        .clk         (CLK),
        .rst_n       (rst_n_sync),
        .count       (count),
        .accumulate  (integrating),
        .load        (finishing),
        .mode_result (mode_result),
        .data        (DATA),
        .data_mode   (DATA_MODE),
        .valid       (VALID)
    );

endmodule
