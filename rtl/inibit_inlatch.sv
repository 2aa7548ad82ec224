// Behavioural model of one input latch, cells/inibit_inlatch.spice.
module inibit_inlatch (
    input  logic D,
    input  logic G,
    input  logic GB,
    output logic Q
);

    // GB is the complement of G, so the model follows G alone.
    always_latch begin
        if (G) Q <= D;
    end

endmodule
