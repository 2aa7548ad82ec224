// Behavioural model of the input latch enable, cells/inibit_latchen.spice.
module inibit_latchen (
    input  logic CLK,
    input  logic RDENF,
    input  logic WRENF,
    output logic G,
    output logic GB
);

    assign G  = ~(CLK | RDENF | WRENF);
    assign GB = ~G;

endmodule
