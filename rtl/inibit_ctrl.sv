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

    logic gate;
    logic gate_n;
    logic cen_latched;
    logic wen_latched;
    logic armed;

    // LATCH ENABLE
    // The latches reopen only after CLK is low and both windows have closed
    // at their far ends, so a new address cannot reach the drivers while the
    // old window is still open.
    inibit_latchen enable (
        .CLK(CLK), .RDENF(RDENF), .WRENF(WRENF), .G(gate), .GB(gate_n)
    );

    // INPUT LATCHES
    // Hand-written standard-Vt cells. The kit's latches have high-Vt
    // pull-ups and miss the low phase at ss and 1.0 V.
    inibit_inlatch latch_cen (.D(CEN), .G(gate), .GB(gate_n), .Q(cen_latched));
    inibit_inlatch latch_wen (.D(WEN), .G(gate), .GB(gate_n), .Q(wen_latched));
    inibit_inlatch latch_a0  (.D(A[0]), .G(gate), .GB(gate_n), .Q(AQ[0]));
    inibit_inlatch latch_a1  (.D(A[1]), .G(gate), .GB(gate_n), .Q(AQ[1]));
    inibit_inlatch latch_a2  (.D(A[2]), .G(gate), .GB(gate_n), .Q(AQ[2]));
    inibit_inlatch latch_a3  (.D(A[3]), .G(gate), .GB(gate_n), .Q(AQ[3]));
    inibit_inlatch latch_a4  (.D(A[4]), .G(gate), .GB(gate_n), .Q(AQ[4]));
    inibit_inlatch latch_a5  (.D(A[5]), .G(gate), .GB(gate_n), .Q(AQ[5]));
    inibit_inlatch latch_d0  (.D(D[0]), .G(gate), .GB(gate_n), .Q(DQ[0]));
    inibit_inlatch latch_d1  (.D(D[1]), .G(gate), .GB(gate_n), .Q(DQ[1]));
    inibit_inlatch latch_d2  (.D(D[2]), .G(gate), .GB(gate_n), .Q(DQ[2]));
    inibit_inlatch latch_d3  (.D(D[3]), .G(gate), .GB(gate_n), .Q(DQ[3]));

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
