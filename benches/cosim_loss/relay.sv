// Seven-bit relay

module relay (
    input  logic [6:0] therm,
    output logic [6:0] sel
);

    assign sel = therm;

endmodule
