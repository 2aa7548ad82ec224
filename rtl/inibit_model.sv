// Real-number model of the inibit macro around the controller's own RTL.
`timescale 1ns/1ps

module inibit_model #(
    // READ PATH STAGES (ns)
    // The defaults are the read access budget of the plan, a placeholder until
    // the block runs of a corner pass measured figures.
    parameter real T_WINDOW = 1.4,  // CLK buffer 0.6 and window gate 0.8
    parameter real T_RDEN   = 1.0,
    parameter real T_ROW    = 1.2,
    parameter real T_CELL0  = 2.5,
    parameter real T_CELL1  = 2.5,
    parameter real T_TSB0   = 1.2,
    parameter real T_TSB1   = 1.2,
    parameter real T_OUT0   = 1.0,
    parameter real T_OUT1   = 1.0,

    // TIMING RULES (ns)
    parameter real T_SETUP  = 10.0,
    parameter real T_HOLD   = 2.0,
    parameter real T_PHASE  = 20.0  // shortest CLK high or low phase
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);

    logic [5:0] aq;
    logic [3:0] dq;
    logic       rd;
    logic       wr;
    logic       rden;        // read window at the window gate
    logic       wren;        // write window at the window gate
    logic       rdenf;       // read window at the far row driver and the tristate buffers
    logic       wrenf;       // write window at the far row driver and the column drivers
    logic       read_open;   // RWL and RWLB of the addressed row
    logic       write_open;  // WWL of the addressed row with its word's CWLs
    logic [5:0] write_address;
    logic [3:0] write_data;  // WBL of the written word
    logic [3:0] data_line;   // DL, held by the keeper between reads

    logic [15:0] cells [0:15];  // cells[row][4 * bit + word column]

    wire [3:0] row    = aq[5:2];
    wire [1:0] column = aq[1:0];

    // CONTROLLER
    inibit_ctrl controller (
        .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .A(A), .D(D),
        .RDENF(rdenf), .WRENF(wrenf), .AQ(aq), .DQ(dq), .RD(rd), .WR(wr)
    );

    // WINDOW GATE
    // RSTN is the third input of both NANDs in the cell, so reset closes
    // either window at once.
    assign #(T_WINDOW) rden = CLK & rd & RSTN;
    assign #(T_WINDOW) wren = CLK & wr & RSTN;

    // WINDOW DISTRIBUTION
    // The write window runs beside the read window across the decoder, so it
    // takes the same delay.
    assign #(T_RDEN) rdenf = rden;
    assign #(T_RDEN) wrenf = wren;

    // ROW DRIVERS
    // The write window and the decoded address pass the same drivers, so the
    // word lines see both after one delay. The latches reopen as the window
    // closes at the drivers' inputs, and the new address never opens a row.
    assign #(T_ROW) read_open = rdenf;
    assign #(T_ROW) {write_open, write_address, write_data} = (wrenf !== 1'b0) ? {wrenf, aq, dq} : 11'b0;

    // WRITE
    // The series write path is open while the window is, so the addressed word
    // follows the write bitlines for the whole window. An unknown window writes
    // an unknown word.
    always @(write_open or write_address or write_data) begin
        if (write_open !== 1'b0) begin
            for (int b = 0; b < 4; b++)
                cells[write_address[5:2]][4 * b + write_address[1:0]] = (write_open === 1'b1) ? write_data[b] : 1'bx;
        end
    end

    // READ
    // Each bit reaches DL after the delays of its own value. A reset while a
    // read is under way cancels it, and data that arrives after the window
    // has closed never passes the tristate buffer.
    function automatic real cell_to_line(input logic value);
        if (value === 1'b1)      return T_CELL1 + T_TSB1;
        else if (value === 1'b0) return T_CELL0 + T_TSB0;
        else                     return (T_CELL1 + T_TSB1 > T_CELL0 + T_TSB0) ? T_CELL1 + T_TSB1 : T_CELL0 + T_TSB0;
    endfunction

    int resets = 0;
    logic [3:0] in_flight = '0;

    always @(negedge RSTN) resets++;

    for (genvar b = 0; b < 4; b++) begin : read_bit
        always @(posedge read_open) begin : path
            logic value;
            int   ticket;
            value  = (read_open === 1'b1) ? cells[row][4 * b + column] : 1'bx;
            ticket = resets;
            in_flight[b] = 1'b1;
            #(cell_to_line(value));
            in_flight[b] = 1'b0;
            if (ticket == resets && rdenf === 1'b1) data_line[b] = value;
        end
    end

    // DATA OUT
    // The reset device pulls DL to 0 while RSTN is low, and Q follows DL. The
    // level is applied before the first wait, so a reset that is already low
    // at time 0 clears DL too.
    always begin
        if (RSTN === 1'b0)       data_line = 4'b0000;
        else if (RSTN !== 1'b1) data_line = 4'bxxxx;
        @(RSTN);
    end

    for (genvar b = 0; b < 4; b++) begin : out_bit
        assign #(T_OUT1, T_OUT0) Q[b] = data_line[b];
    end

`ifndef SYNTHESIS
    // CHECKS
    // Every broken rule prints an error and counts in errors, by rule below.
    int errors;
    int setup_errors   = 0;
    int hold_errors    = 0;
    int unknown_errors = 0;
    int reset_errors   = 0;
    int clock_errors   = 0;
    int read_errors    = 0;

    // Times are compared to half a picosecond, since the differences of
    // $realtime values carry rounding.
    localparam real EPSILON = 0.0005;

    realtime rose_at    = -1.0e9;
    realtime fell_at    = -1.0e9;
    realtime cen_at     = -1.0e9;
    realtime wen_at     = -1.0e9;
    realtime a_at       = -1.0e9;
    realtime d_at       = -1.0e9;
    logic    access     = 1'b0;  // CEN was not high at the last CLK rise
    logic    releasing  = 1'b0;  // RSTN released, first CLK rise still to come

    // Events at time 0 are the bench's own start and are not judged.
    function automatic logic started();
        return $realtime > 0.0;
    endfunction

    // The setup and hold rules cover the four inputs of every access, and CEN
    // at every rise because it decides whether there is an access at all.
    always @(posedge CLK) if (CLK === 1'b1) begin
        rose_at = $realtime;
        access  = (CEN !== 1'b1);
        if (started() && RSTN === 1'b1) begin
            if (rose_at - cen_at < T_SETUP - EPSILON) begin
                setup_errors++;
                $error("inibit_model: CEN changed %0.3f ns before CLK rise, setup is %0.3f ns", rose_at - cen_at, T_SETUP);
            end
            if (access) begin
                if (rose_at - wen_at < T_SETUP - EPSILON) begin
                    setup_errors++;
                    $error("inibit_model: WEN changed %0.3f ns before CLK rise, setup is %0.3f ns", rose_at - wen_at, T_SETUP);
                end
                if (rose_at - a_at < T_SETUP - EPSILON) begin
                    setup_errors++;
                    $error("inibit_model: A changed %0.3f ns before CLK rise, setup is %0.3f ns", rose_at - a_at, T_SETUP);
                end
                if (rose_at - d_at < T_SETUP - EPSILON) begin
                    setup_errors++;
                    $error("inibit_model: D changed %0.3f ns before CLK rise, setup is %0.3f ns", rose_at - d_at, T_SETUP);
                end
            end
            if ($isunknown(CEN)) begin
                unknown_errors++;
                $error("inibit_model: CEN is %b at CLK rise", CEN);
            end
            else if (access) begin
                if ($isunknown(WEN)) begin
                    unknown_errors++;
                    $error("inibit_model: WEN is %b at CLK rise of an access", WEN);
                end
                if ($isunknown(A)) begin
                    unknown_errors++;
                    $error("inibit_model: A is %b at CLK rise of an access", A);
                end
                if (WEN === 1'b0 && $isunknown(D)) begin
                    unknown_errors++;
                    $error("inibit_model: D is %b at CLK rise of a write", D);
                end
            end
        end
    end

    function automatic logic in_hold();
        return started() && RSTN === 1'b1 && $realtime - rose_at < T_HOLD - EPSILON;
    endfunction

    always @(CEN) begin
        cen_at = $realtime;
        if (in_hold()) begin
            hold_errors++;
            $error("inibit_model: CEN changed %0.3f ns after CLK rise, hold is %0.3f ns", cen_at - rose_at, T_HOLD);
        end
    end

    always @(WEN) begin
        wen_at = $realtime;
        if (in_hold() && access) begin
            hold_errors++;
            $error("inibit_model: WEN changed %0.3f ns after CLK rise, hold is %0.3f ns", wen_at - rose_at, T_HOLD);
        end
    end

    always @(A) begin
        a_at = $realtime;
        if (in_hold() && access) begin
            hold_errors++;
            $error("inibit_model: A changed %0.3f ns after CLK rise, hold is %0.3f ns", a_at - rose_at, T_HOLD);
        end
    end

    always @(D) begin
        d_at = $realtime;
        if (in_hold() && access) begin
            hold_errors++;
            $error("inibit_model: D changed %0.3f ns after CLK rise, hold is %0.3f ns", d_at - rose_at, T_HOLD);
        end
    end

    // CLK and RSTN matter at every moment.
    always @(CLK or RSTN) begin
        if (started() && ($isunknown(CLK) || $isunknown(RSTN))) begin
            unknown_errors++;
            $error("inibit_model: CLK is %b and RSTN is %b", CLK, RSTN);
        end
    end

    // The phases are timed out of reset, where they open windows, and only
    // between clean edges, so an unknown CLK counts once above.
    logic clk_was = 1'bx;

    always @(CLK) begin
        if (started() && RSTN === 1'b1) begin
            if (clk_was === 1'b0 && CLK === 1'b1 && $realtime - fell_at < T_PHASE - EPSILON) begin
                clock_errors++;
                $error("inibit_model: CLK low phase of %0.3f ns, at least %0.3f ns", $realtime - fell_at, T_PHASE);
            end
            if (clk_was === 1'b1 && CLK === 1'b0 && $realtime - rose_at < T_PHASE - EPSILON) begin
                clock_errors++;
                $error("inibit_model: CLK high phase of %0.3f ns, at least %0.3f ns", $realtime - rose_at, T_PHASE);
            end
        end
        if (clk_was === 1'b1 && CLK === 1'b0) fell_at = $realtime;
        clk_was = CLK;
    end

    // RSTN is released with CEN high, and CEN stays high through the first
    // CLK rise after the release. One release counts once.
    always @(posedge RSTN) begin
        if (started() && RSTN === 1'b1) begin
            if (CEN !== 1'b1) begin
                reset_errors++;
                $error("inibit_model: RSTN released with CEN %b", CEN);
            end
            else releasing = 1'b1;
        end
    end

    always @(CEN) begin
        if (releasing && CEN !== 1'b1) begin
            reset_errors++;
            releasing = 1'b0;
            $error("inibit_model: CEN fell before the first CLK rise after RSTN release");
        end
    end

    always @(posedge CLK or negedge RSTN) releasing = 1'b0;

    // A stage delay longer than the window leaves the data off DL.
    for (genvar b = 0; b < 4; b++) begin : late_bit
        always @(negedge rdenf) begin
            if (in_flight[b] && RSTN === 1'b1) begin
                read_errors++;
                $error("inibit_model: Q%0d of a read reached DL after the window closed", b);
            end
        end
    end

    always_comb errors = setup_errors + hold_errors + unknown_errors + reset_errors + clock_errors + read_errors;
`endif

endmodule
