// Cosimulation wrapper

// vlnggen reorders ports, so the logic is reached through one vector each way.
// d_cosim lists the bits of a vector MSB first.
module nowel_tally_cosim (
    input  logic [11:0] pins_in,
    output logic [36:0] pins_out
);

    nowel_tally_logic logic_core (
        .SAMPLE    (pins_in[11]),
        .CLK       (pins_in[10]),
        .RST_N     (pins_in[9]),
        .START     (pins_in[8]),
        .MODE      (pins_in[7]),
        .THERM     (pins_in[6:0]),
        .DAC_SEL   (pins_out[6:0]),
        .INT_RST   (pins_out[7]),
        .DATA      (pins_out[32:8]),
        .DATA_MODE (pins_out[33]),
        .VALID     (pins_out[34]),
        .BUSY      (pins_out[35]),
        .CM_RST    (pins_out[36])
    );

endmodule
