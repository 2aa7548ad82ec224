// Self-checking bench of the inibit model against a reference memory.
`timescale 1ns/1ps

module inibit_model_tb #(
    parameter real T_WINDOW = 1.4,
    parameter real T_RDEN   = 1.0,
    parameter real T_ROW    = 1.2,
    parameter real T_CELL0  = 2.5,
    parameter real T_CELL1  = 2.5,
    parameter real T_TSB0   = 1.2,
    parameter real T_TSB1   = 1.2,
    parameter real T_OUT0   = 1.0,
    parameter real T_OUT1   = 1.0,
    parameter real T_SETUP  = 10.0,
    parameter real T_HOLD   = 2.0,
    parameter int  SEED     = 1,
    parameter int  CYCLES   = 20000,  // random cycles after the directed cases
    parameter bit  DIRECTED = 1'b1
);

    localparam real HALF  = 20.0;  // 25 MHz, 50% duty
    localparam real DRIVE = 5.0;   // inputs change this long after CLK fall
    localparam real SLACK = 0.001; // Q edges are placed to the picosecond

    logic       CLK = 1'b0;
    logic       RSTN;
    logic       CEN;
    logic       WEN;
    logic [5:0] A;
    logic [3:0] D;
    wire  [3:0] Q;

    inibit_model #(
        .T_WINDOW(T_WINDOW), .T_RDEN(T_RDEN), .T_ROW(T_ROW),
        .T_CELL0(T_CELL0), .T_CELL1(T_CELL1), .T_TSB0(T_TSB0), .T_TSB1(T_TSB1),
        .T_OUT0(T_OUT0), .T_OUT1(T_OUT1), .T_SETUP(T_SETUP), .T_HOLD(T_HOLD)
    ) dut (
        .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q)
    );

    // REFERENCE
    logic [3:0] reference [0:63];
    logic [3:0] expected_q;
    logic       armed = 1'b0;      // the controller takes accesses
    logic       loose = 1'b0;      // Q is not judged in this cycle
    realtime    due_at [0:3];      // when each Q bit must change, or -1
    logic       due_value [0:3];
    logic       due_read [0:3];    // the change due is a read's, not a reset's
    realtime    rose_at = 0.0;
    realtime    slowest [0:1] = '{0.0, 0.0};  // longest CLK rise to Q of a read, by value

    int   failures = 0;
    int   reads    = 0;
    int   writes   = 0;
    int   idles    = 0;
    int   cycles   = 0;
    int   seed     = SEED;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic real access_time(input logic value);
        if (value) return T_WINDOW + T_RDEN + T_ROW + T_CELL1 + T_TSB1 + T_OUT1;
        else       return T_WINDOW + T_RDEN + T_ROW + T_CELL0 + T_TSB0 + T_OUT0;
    endfunction

    // Q MONITOR
    // Every edge of Q must be one that a read or a reset scheduled, to the
    // picosecond and with its value.
    for (genvar b = 0; b < 4; b++) begin : monitor
        always @(Q[b]) begin
            if ($realtime > 0.0 && !loose) begin
                if (due_at[b] < 0.0)
                    fail($sformatf("Q%0d changed to %b with no read or reset due", b, Q[b]));
                else if ($realtime - due_at[b] > SLACK || due_at[b] - $realtime > SLACK)
                    fail($sformatf("Q%0d changed at %0.3f ns, due at %0.3f ns", b, $realtime, due_at[b]));
                else if (Q[b] !== due_value[b])
                    fail($sformatf("Q%0d changed to %b, %b due", b, Q[b], due_value[b]));
                else if (due_read[b] && $realtime - rose_at > slowest[Q[b]])
                    slowest[Q[b]] = $realtime - rose_at;
            end
            due_at[b] = -1.0;
        end
    end

    function automatic void expect_q(input logic [3:0] value, input realtime from, input logic reading);
        for (int b = 0; b < 4; b++) begin
            if (value[b] !== expected_q[b]) begin
                due_at[b]    = from + (reading ? access_time(value[b]) : T_OUT0);
                due_value[b] = value[b];
                due_read[b]  = reading;
            end
            else due_at[b] = -1.0;
        end
        expected_q = value;
    endfunction

    // CYCLES
    // An access is judged at CLK rise, as the controller takes it, and Q at
    // the end of the high phase.
    task automatic take_access(input logic cen, input logic wen, input logic [5:0] address, input logic [3:0] data);
        if (RSTN === 1'b1 && armed && cen === 1'b0) begin
            if (wen === 1'b0) begin
                reference[address] = data;
                writes++;
            end
            else begin
                expect_q(reference[address], rose_at, 1'b1);
                reads++;
            end
        end
        else idles++;
    endtask

    task automatic rise();
        CLK = 1'b1;
        rose_at = $realtime;
        cycles++;
    endtask

    // After a cycle that is not judged, the bench takes Q as it stands.
    task automatic fall();
        if (!loose) begin
            if (Q !== expected_q)
                fail($sformatf("Q is %b at the end of the high phase, %b expected", Q, expected_q));
            for (int b = 0; b < 4; b++)
                if (due_at[b] >= 0.0) fail($sformatf("Q%0d never changed to %b", b, due_value[b]));
        end
        else begin
            expected_q = Q;
            for (int b = 0; b < 4; b++) due_at[b] = -1.0;
        end
        CLK = 1'b0;
        if (RSTN === 1'b1) armed = 1'b1;
    endtask

    task automatic cycle(input logic cen, input logic wen, input logic [5:0] address, input logic [3:0] data);
        #(DRIVE);
        CEN = cen; WEN = wen; A = address; D = data;
        #(HALF - DRIVE);
        rise();
        take_access(cen, wen, address, data);
        #(HALF);
        fall();
    endtask

    task automatic write(input logic [5:0] address, input logic [3:0] data);
        cycle(1'b0, 1'b0, address, data);
    endtask

    task automatic read(input logic [5:0] address);
        cycle(1'b0, 1'b1, address, $random(seed));
    endtask

    task automatic idle();
        cycle(1'b1, $random(seed), $random(seed), $random(seed));
    endtask

    // RESET
    task automatic assert_reset();
        RSTN = 1'b0;
        armed = 1'b0;
        expect_q(4'b0000, $realtime, 1'b0);
    endtask

    // Released inside the low phase that follows, with CEN high through the
    // next rise.
    task automatic reset_cycle();
        #(DRIVE);
        CEN = 1'b1;
        assert_reset();
        #(DRIVE);
        RSTN = 1'b1;
        #(HALF - 2 * DRIVE);
        rise();
        take_access(1'b1, WEN, A, D);
        #(HALF);
        fall();
    endtask

    // RULE COUNTS
    // Every directed case states how many errors of each rule the model must
    // report, and the random run must report none.
    int seen [0:5] = '{0, 0, 0, 0, 0, 0};

    function automatic string rule_name(input int rule);
        case (rule)
            0: return "setup";
            1: return "hold";
            2: return "unknown";
            3: return "reset";
            4: return "clock";
            default: return "read";
        endcase
    endfunction

    task automatic expect_rules(input string case_name, input int setup = 0, input int hold = 0,
                                input int unknown = 0, input int reset = 0, input int clock = 0);
        int now [0:5];
        int wanted [0:5];
        now = '{dut.setup_errors, dut.hold_errors, dut.unknown_errors, dut.reset_errors,
                dut.clock_errors, dut.read_errors};
        wanted = '{setup, hold, unknown, reset, clock, 0};
        for (int r = 0; r < 6; r++) begin
            if (now[r] - seen[r] != wanted[r])
                fail($sformatf("%s: %0d %s errors from the model, %0d expected", case_name, now[r] - seen[r], rule_name(r), wanted[r]));
            seen[r] = now[r];
        end
    endtask

    // DIRECTED CASES
    task automatic fill_and_check();
        for (int a = 0; a < 64; a++) write(a, a[3:0] ^ {a[5:4], a[5:4]});
        for (int a = 0; a < 64; a++) read(a);
        expect_rules("fill and read back");
    endtask

    // Every bit of Q rises and falls, so each value's delays are timed.
    task automatic both_values();
        write(6'd63, 4'b1010);
        write(6'd0, 4'b0101);
        read(6'd63);
        read(6'd0);
        read(6'd63);
        write(6'd63, 4'b0000);
        read(6'd63);
        expect_rules("reads of 0 and 1 at the far word");
    endtask

    task automatic same_row();
        write(6'd29, 4'b0110);   // row 7, word column 1
        read(6'd30);             // row 7, word column 2, not written
        write(6'd28, 4'b1001);
        write(6'd29, 4'b1100);
        read(6'd28);
        write(6'd31, 4'b0011);
        read(6'd29);
        read(6'd31);
        expect_rules("write then another word of the same row");
    endtask

    // Writes and idle cycles between reads leave Q alone.
    task automatic q_held();
        write(6'd12, 4'b1111);
        read(6'd12);
        write(6'd12, 4'b0000);
        idle();
        write(6'd13, 4'b1010);
        cycle(1'b1, 1'b0, 6'd12, 4'b0101);  // WEN low without CEN writes nothing
        idle();
        read(6'd12);
        expect_rules("Q held between reads");
    endtask

    // The late input is taken by the open latch, so Q is judged again only at
    // the following read.
    task automatic late_input(input string which, input bit after_rise);
        logic [5:0] address = 6'd40;
        #(DRIVE);
        CEN = 1'b0; WEN = 1'b1; A = address; D = 4'b0000;
        if (!after_rise) begin
            #(HALF - DRIVE - T_SETUP / 2);
            if (which == "A") A = address ^ 6'd1;
            if (which == "D") D = 4'b1111;
            if (which == "CEN") begin CEN = 1'b1; #0.001 CEN = 1'b0; end
            if (which == "WEN") begin WEN = 1'b0; #0.001 WEN = 1'b1; end
            #(T_SETUP / 2 - (which == "CEN" || which == "WEN" ? 0.001 : 0.0));
            loose = 1'b1;
            rise();
            #(HALF);
        end
        else begin
            #(HALF - DRIVE);
            loose = 1'b1;
            rise();
            #(T_HOLD / 2);
            if (which == "A") A = address ^ 6'd1;
            if (which == "D") D = 4'b1111;
            if (which == "CEN") CEN = 1'b1;
            if (which == "WEN") WEN = 1'b0;
            #(HALF - T_HOLD / 2);
        end
        fall();
        loose = 1'b0;
        read(6'd41);
        read(6'd40);
    endtask

    task automatic setup_and_hold();
        late_input("A", 0);   expect_rules("A inside the setup time", .setup(1));
        late_input("D", 0);   expect_rules("D inside the setup time", .setup(1));
        late_input("WEN", 0); expect_rules("WEN inside the setup time", .setup(1));
        late_input("CEN", 0); expect_rules("CEN inside the setup time", .setup(1));
        late_input("A", 1);   expect_rules("A inside the hold time", .hold(1));
        late_input("D", 1);   expect_rules("D inside the hold time", .hold(1));
        late_input("WEN", 1); expect_rules("WEN inside the hold time", .hold(1));
        late_input("CEN", 1); expect_rules("CEN inside the hold time", .hold(1));

        // Inputs move freely while CEN is high.
        #(DRIVE);
        CEN = 1'b1;
        #(HALF - DRIVE - 1.0);
        A = 6'd3; WEN = 1'b0; D = 4'b0001;
        #1.0;
        rise();
        take_access(1'b1, WEN, A, D);
        #1.0;
        A = 6'd4; WEN = 1'b1; D = 4'b0010;
        #(HALF - 1.0);
        fall();
        read(6'd3);
        expect_rules("inputs moving with CEN high");
    endtask

    // An unknown word is written again before any read of it.
    task automatic unknown_inputs();
        loose = 1'b1;
        cycle(1'b0, 1'b1, 6'bxxxxxx, 4'b0000);
        loose = 1'b0;
        read(6'd5);
        expect_rules("A unknown in a read", .unknown(1));

        cycle(1'b0, 1'b0, 6'd7, 4'bx1x0);
        write(6'd7, 4'b0111);
        read(6'd7);
        expect_rules("D unknown in a write", .unknown(1));

        cycle(1'b0, 1'b1, 6'd7, 4'bxxxx);
        expect_rules("D unknown in a read");

        loose = 1'b1;
        cycle(1'b0, 1'bx, 6'd9, 4'b1001);
        loose = 1'b0;
        write(6'd9, 4'b1001);
        read(6'd9);
        expect_rules("WEN unknown", .unknown(1));

        loose = 1'b1;
        cycle(1'bx, 1'b0, 6'd10, 4'b0110);
        loose = 1'b0;
        write(6'd10, 4'b0110);
        read(6'd10);
        expect_rules("CEN unknown", .unknown(1));

        cycle(1'b1, 1'bx, 6'bxxxxxx, 4'bxxxx);
        read(6'd10);
        expect_rules("WEN, A and D unknown with CEN high");

        #(DRIVE);
        CEN = 1'b1;
        CLK = 1'bx;
        #1.0 CLK = 1'b0;
        #(HALF - DRIVE - 1.0);
        rise();
        take_access(1'b1, WEN, A, D);
        #(HALF);
        fall();
        read(6'd9);
        expect_rules("CLK unknown in a low phase", .unknown(1));

        #(DRIVE);
        CEN = 1'b1;
        loose = 1'b1;
        RSTN = 1'bx;
        #1.0;
        assert_reset();
        #1.0;
        RSTN = 1'b1;
        #(HALF - DRIVE - 2.0);
        rise();
        take_access(1'b1, WEN, A, D);
        #(HALF);
        fall();
        loose = 1'b0;
        read(6'd9);
        expect_rules("RSTN unknown", .unknown(1));
    endtask

    // RSTN released in each phase of CLK, once with CEN high through the
    // first rise and once with an access at the next rise. Released in the
    // low phase, the controller ignores that access. Released in the high
    // phase, a whole low phase comes first, so the access is taken.
    task automatic reset_release();
        reset_cycle();
        read(6'd7);
        expect_rules("release in the low phase");

        #(DRIVE);
        CEN = 1'b1;
        assert_reset();
        #(HALF - DRIVE);
        rise();
        take_access(1'b1, WEN, A, D);
        #(HALF / 2);
        RSTN = 1'b1;
        #(HALF / 2);
        fall();
        idle();
        read(6'd7);
        expect_rules("release in the high phase");

        #(DRIVE);
        CEN = 1'b0; WEN = 1'b0; A = 6'd7; D = 4'b1000;
        assert_reset();
        #(DRIVE);
        RSTN = 1'b1;
        #(HALF - 2 * DRIVE);
        rise();
        take_access(1'b0, 1'b0, 6'd7, 4'b1000);
        #(HALF);
        fall();
        read(6'd7);
        expect_rules("release in the low phase with a write at the next rise", .reset(1));

        #1.0;
        CEN = 1'b1;
        assert_reset();
        #1.0;
        RSTN = 1'b1;
        #(DRIVE - 2.0);
        CEN = 1'b0; WEN = 1'b0; A = 6'd7; D = 4'b1001;
        #(HALF - DRIVE);
        rise();
        take_access(1'b0, 1'b0, 6'd7, 4'b1001);
        #(HALF);
        fall();
        read(6'd7);
        expect_rules("CEN low after a release in the low phase", .reset(1));

        #(DRIVE);
        CEN = 1'b0; WEN = 1'b0; A = 6'd7; D = 4'b1011;
        assert_reset();
        #(HALF - DRIVE);
        rise();
        take_access(1'b0, 1'b0, 6'd7, 4'b1011);
        #(HALF / 2);
        RSTN = 1'b1;
        #(HALF / 2);
        fall();
        write(6'd7, 4'b1011);
        read(6'd7);
        expect_rules("release in the high phase with a write at the next rise", .reset(1));
    endtask

    // A reset in the window of a read stops it before its data reaches Q.
    task automatic reset_in_read();
        write(6'd50, 4'b1111);
        write(6'd51, 4'b0000);
        read(6'd51);
        #(DRIVE);
        CEN = 1'b0; WEN = 1'b1; A = 6'd50;
        #(HALF - DRIVE);
        rise();
        #(access_time(1'b0) / 2);
        assert_reset();
        #(HALF - access_time(1'b0) / 2);
        fall();
        #(DRIVE);
        CEN = 1'b1;
        RSTN = 1'b1;
        #(HALF - DRIVE);
        rise();
        take_access(1'b1, WEN, A, D);
        #(HALF);
        fall();
        read(6'd50);
        expect_rules("reset in the window of a read");
    endtask

    task automatic short_phases();
        #(DRIVE);
        CEN = 1'b1;
        #(HALF - DRIVE);
        rise();
        #(HALF - 5.0);
        fall();
        #(HALF);
        rise();
        #(HALF);
        fall();
        expect_rules("high phase of 15 ns", .clock(1));

        #(HALF - 5.0);
        rise();
        #(HALF);
        fall();
        read(6'd50);
        expect_rules("low phase of 15 ns", .clock(1));
    endtask

    // Inputs taken exactly at the end of the hold time belong to the next
    // access, never to the open one.
    task automatic end_of_hold();
        write(6'd20, 4'b0110);
        write(6'd43, 4'b1001);
        #(DRIVE);
        CEN = 1'b0; WEN = 1'b0; A = 6'd20; D = 4'b0011;
        #(HALF - DRIVE);
        rise();
        take_access(1'b0, 1'b0, 6'd20, 4'b0011);
        #(T_HOLD);
        A = 6'd43; D = 4'b1100; WEN = 1'b1;
        #(HALF - T_HOLD);
        fall();
        #(HALF);
        rise();
        take_access(1'b0, 1'b1, 6'd43, 4'b1100);
        #(HALF);
        fall();
        read(6'd20);
        expect_rules("inputs moved at the end of the hold time");
    endtask

    // RANDOM
    // Each access's inputs change at a random time from the end of the last
    // hold time to the start of the next setup time, high phase or low.
    typedef struct packed {
        logic       cen;
        logic       wen;
        logic [5:0] address;
        logic [3:0] data;
        int         drive;  // ps after CLK fall, negative inside the high phase before it
    } access_t;

    function automatic access_t random_access();
        access_t next;
        int choice;
        choice = {$random(seed)} % 100;
        next.cen     = (choice >= 90);
        next.wen     = (choice >= 45);
        next.address = $random(seed);
        next.data    = $random(seed);
        next.drive   = $rtoi((T_HOLD - HALF) * 1000.0) + {$random(seed)} % $rtoi((2 * HALF - T_HOLD - T_SETUP) * 1000.0 + 1.0);
        return next;
    endfunction

    task automatic apply(input access_t next);
        CEN = next.cen; WEN = next.wen; A = next.address; D = next.data;
    endtask

    task automatic random_cycles(input int count);
        access_t current;
        access_t next;
        current = random_access();
        if (current.drive < 0) current.drive = 0;
        for (int n = 0; n < count; n++) begin
            if (current.drive >= 0) begin
                #(current.drive / 1000.0);
                apply(current);
                #(HALF - current.drive / 1000.0);
            end
            else #(HALF);
            rise();
            take_access(current.cen, current.wen, current.address, current.data);

            next = random_access();
            if (next.drive < 0) begin
                #(HALF + next.drive / 1000.0);
                apply(next);
                #(-next.drive / 1000.0);
            end
            else #(HALF);
            fall();
            current = next;
        end
    endtask

    // RUN
    initial begin
        for (int b = 0; b < 4; b++) due_at[b] = -1.0;
        expected_q = 4'bxxxx;
        CEN = 1'b1; WEN = 1'b1; A = '0; D = '0;
        RSTN = 1'b0;
        armed = 1'b0;
        expect_q(4'b0000, 0.0, 1'b0);

        #(HALF);
        rise();
        #(HALF);
        fall();
        reset_cycle();
        expect_rules("reset at start");

        fill_and_check();
        if (DIRECTED) begin
            both_values();
            same_row();
            q_held();
            setup_and_hold();
            unknown_inputs();
            reset_release();
            reset_in_read();
            short_phases();
            end_of_hold();
            fill_and_check();
        end

        reads = 0; writes = 0; idles = 0;
        random_cycles(CYCLES);
        expect_rules("random reads and writes");

        $display("tb.seed = %0d", SEED);
        $display("tb.cycles = %0d", cycles);
        $display("tb.random_cycles = %0d", CYCLES);
        $display("tb.reads = %0d", reads);
        $display("tb.writes = %0d", writes);
        $display("tb.idles = %0d", idles);
        $display("tb.model_errors = %0d", dut.errors);
        $display("tb.access0_ps = %0d", $rtoi(slowest[0] * 1000.0 + 0.5));
        $display("tb.access1_ps = %0d", $rtoi(slowest[1] * 1000.0 + 0.5));
        $display("tb.failures = %0d", failures);
        $finish;
    end

endmodule
