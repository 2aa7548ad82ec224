// Read access of the real-number model at the far word, with stage delays given by -P.
`timescale 1ns / 1ps

module model_read_tb #(
    parameter real T_WINDOW = -1.0,
    parameter real T_RDEN = -1.0,
    parameter real T_ROW = -1.0,
    parameter real T_CELL0 = -1.0,
    parameter real T_CELL1 = -1.0,
    parameter real T_TSB0 = -1.0,
    parameter real T_TSB1 = -1.0,
    parameter real T_OUT0 = -1.0,
    parameter real T_OUT1 = -1.0
) ();

  localparam real PERIOD = 40.0;
  localparam logic [5:0] FAR_WORD = 6'd63;  // row 15, word column 3

  logic CLK = 1'b0;
  logic RSTN = 1'b0;
  logic CEN = 1'b1;
  logic WEN = 1'b1;
  logic [5:0] A = 6'd0;
  logic [3:0] D = 4'd0;
  wire [3:0] Q;

  real clock_rise;
  real last_change;

  inibit_model #(
      .T_WINDOW(T_WINDOW), .T_RDEN(T_RDEN), .T_ROW(T_ROW),
      .T_CELL0(T_CELL0), .T_CELL1(T_CELL1), .T_TSB0(T_TSB0), .T_TSB1(T_TSB1),
      .T_OUT0(T_OUT0), .T_OUT1(T_OUT1)
  ) dut (
      .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .A(A), .D(D), .Q(Q)
  );

  // CLOCK
  // first rise at 20 ns, then every 40 ns
  initial begin
    #(PERIOD / 2);
    forever begin
      CLK = 1'b1;
      clock_rise = $realtime;
      #(PERIOD / 2) CLK = 1'b0;
      #(PERIOD / 2);
    end
  end

  always @(Q) last_change = $realtime;

  task automatic check_read(input logic [3:0] expected, input string name);
    real start;
    start = clock_rise;
    if (Q !== expected)
      $fatal(1, "read at %0.3f ns gave Q = %b where %b was written", start, Q, expected);
    if (last_change <= start)
      $fatal(1, "Q did not change in the read at %0.3f ns", start);
    $display("%s = %0.4f", name, last_change - start);
  endtask

  // STIMULUS
  // Inputs change 10 ns after a rise, inside the setup and hold rules, and each read is
  // checked 35 ns after its rise.
  initial begin
    if (T_WINDOW < 0 || T_RDEN < 0 || T_ROW < 0 || T_CELL0 < 0 || T_CELL1 < 0 ||
        T_TSB0 < 0 || T_TSB1 < 0 || T_OUT0 < 0 || T_OUT1 < 0)
      $fatal(1, "every stage delay must be given with -P and be at least 0");

    #30 RSTN = 1'b1;  // released while CLK is high, with CEN high

    #40 CEN = 1'b0;  // write 1111 at 100 ns
    WEN = 1'b0;
    A = FAR_WORD;
    D = 4'b1111;
    #40 WEN = 1'b1;  // read at 140 ns
    #40 WEN = 1'b0;  // write 0000 at 180 ns
    D = 4'b0000;
    #25 check_read(4'b1111, "read1_ns");
    #15 WEN = 1'b1;  // read at 220 ns
    #40 CEN = 1'b1;
    #25 check_read(4'b0000, "read0_ns");
    $finish;
  end

endmodule
