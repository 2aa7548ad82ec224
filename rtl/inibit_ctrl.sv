// Input latches and read/write flags of the inibit timing controller.
module inibit_ctrl (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       RDENF,  // far end of the read window
    input  logic       WRENF,  // far end of the write window
    output logic [5:0] AQ,
    output logic [3:0] DQ,
    output logic       RD,
    output logic       WR
);

    logic open;
    logic cen_latched;
    logic wen_latched;
    logic armed;

    // The latches reopen only after CLK is low and both windows have closed
    // at their far ends, so a new address cannot reach the drivers while the
    // old window is still open.
    assign open = ~CLK & ~RDENF & ~WRENF;

    // INPUT LATCHES
    always_latch begin
        if (open) begin
            cen_latched <= CEN;
            wen_latched <= WEN;
            AQ          <= A;
            DQ          <= D;
        end
    end

    // RESET RELEASE
    // Set by the first CLK fall after RSTN rises, so the flags stay 0 until
    // the first whole low phase after release.
    always_ff @(negedge CLK or negedge RSTN) begin
        if (!RSTN) armed <= 1'b0;
        else       armed <= 1'b1;
    end

    // FLAGS
    assign RD = armed & ~cen_latched &  wen_latched;
    assign WR = armed & ~cen_latched & ~wen_latched;

endmodule
