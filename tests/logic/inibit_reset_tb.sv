// Reset test of the inibit model and controller, failing on any unknown output.
`timescale 1ns/1ps

module inibit_reset_tb #(
    parameter int SEED       = 1,
    parameter int CYCLES     = 4000,
    parameter bit START_HIGH = 1'b0  // CLK high when the reset is first asserted
);

    localparam real HALF  = 20.0;
    localparam real DRIVE = 5.0;   // inputs change this long after CLK fall
    localparam real SETTLE = 0.001; // outputs are judged once their time step has settled

    logic       CLK;
    logic       RSTN;
    logic       CEN;
    logic       WEN;
    logic [5:0] A;
    logic [3:0] D;
    wire  [3:0] Q;

    inibit_model dut (
        .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q)
    );

    int   failures = 0;
    int   checks   = 0;
    int   resets   = 0;
    int   cycles   = 0;
    int   seed     = SEED;
    logic watching = 1'b0;  // from the first CLK edge after reset
    logic hold_cen = 1'b1;  // CEN kept high from a reset to the first rise after its release
    logic released = 1'b0;
    logic written [0:63];

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // CHECKS
    task automatic check(input string where);
        checks++;
        if ($isunknown(Q))       fail($sformatf("Q is %b after %s", Q, where));
        if ($isunknown(dut.aq))  fail($sformatf("AQ is %b after %s", dut.aq, where));
        if ($isunknown(dut.dq))  fail($sformatf("DQ is %b after %s", dut.dq, where));
        if ($isunknown(dut.rd))  fail($sformatf("RD is %b after %s", dut.rd, where));
        if ($isunknown(dut.wr))  fail($sformatf("WR is %b after %s", dut.wr, where));
    endtask

    always @(CLK) begin
        if ($realtime > 0.0 && (RSTN === 1'b0 || watching)) begin
            watching = 1'b1;
            #(SETTLE);
            check("a CLK edge");
        end
    end

    always @(Q or dut.aq or dut.dq or dut.rd or dut.wr) begin
        if (watching) begin
            #(SETTLE);
            check("an output change");
        end
    end

    // RESET AGENT
    // Asserted at any moment, released at any moment once CEN is high.
    initial begin
        RSTN = 1'b0;
        forever begin
            #(100.0 + ({$random(seed)} % 60000) / 1000.0);
            wait (CEN === 1'b1);
            #(({$random(seed)} % 30000) / 1000.0);
            RSTN = 1'b1;
            released = 1'b1;
            #(200.0 + ({$random(seed)} % 4000000) / 1000.0);
            hold_cen = 1'b1;
            RSTN = 1'b0;
            resets++;
        end
    end

    // STIMULUS
    // Reads go only to words that a window has written, since an unwritten
    // cell is unknown in the model and a reset can stop a write.
    always @(posedge dut.write_open) written[dut.write_address] = 1'b1;

    initial begin
        for (int a = 0; a < 64; a++) written[a] = 1'b0;
        CLK = START_HIGH;
        CEN = 1'b1; WEN = 1'b1; A = $random(seed); D = $random(seed);
        if (START_HIGH) #(HALF) CLK = 1'b0;

        repeat (CYCLES) begin
            int choice;
            logic [5:0] address;
            #(DRIVE);
            choice = {$random(seed)} % 100;
            address = $random(seed);
            WEN = 1'b1; A = address; D = $random(seed);
            if (hold_cen) CEN = 1'b1;
            else if (choice < 45) begin
                CEN = 1'b0; WEN = 1'b0;
            end
            else if (choice < 90 && written[address]) CEN = 1'b0;
            else CEN = 1'b1;
            #(HALF - DRIVE);
            CLK = 1'b1;
            cycles++;
            if (released) begin
                hold_cen = 1'b0;
                released = 1'b0;
            end
            #(HALF);
            CLK = 1'b0;
        end

        if (dut.errors != 0) fail($sformatf("the model reported %0d broken rules", dut.errors));
        $display("tb.seed = %0d", SEED);
        $display("tb.cycles = %0d", cycles);
        $display("tb.resets = %0d", resets + 1);
        $display("tb.checks = %0d", checks);
        $display("tb.failures = %0d", failures);
        $finish;
    end

endmodule
