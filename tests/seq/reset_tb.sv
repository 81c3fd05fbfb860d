`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime PERIOD = 195.3125;         // 5.12 MHz
  localparam realtime HALF   = PERIOD / 2;
  localparam realtime SETTLE = 1.0;              // sample point after an edge
  localparam int      CLOCKS = 80;               // after each release, past DVALID
  localparam int      MESSAGES = 20;

  logic CLK = 1'b0;
  logic PD;                                      // X until the first assertion, so the RTL clear sees an edge
  logic DL  = 1'b0;
  wire  BIAS_EN_L, RST_L, ACLK, DOUT, DVALID;

  // DESIGN
`ifdef GATE_LEVEL
  // The co-simulated netlist leaves out the ACLK buffer and takes ACLK back as an input, so the
  // buffer is placed here as the same kit cell.
  wire gated_clock;

  nelka_seq_gl dut (CLK, PD, DL, BIAS_EN_L, RST_L, ACLK, DOUT, DVALID, gated_clock);
  sg13g2_buf_4 clock_buffer (.X(ACLK), .A(gated_clock));
`else
  nelka_seq dut (.*);
`endif

  always #(HALF) CLK = ~CLK;

  // COMPARATOR BIT
  int unsigned noise = 32'h5eed_0002;            // fixed seed

  always @(negedge CLK) begin
    noise = noise ^ (noise << 13);
    noise = noise ^ (noise >> 17);
    noise = noise ^ (noise << 5);
    DL = noise[0];
  end

  // WAKE-UP COUNT
  // Printed, not checked, because the edge that a release in the high phase lands on depends on the
  // order of simultaneous events in the gate-level netlist.
  int edges       = 0;
  int valid_edge  = -1;

  always @(negedge PD) begin
    edges      = 0;
    valid_edge = -1;
  end

  always @(posedge CLK) begin
    edges++;
    #(SETTLE);
    if (PD === 1'b0 && DVALID === 1'b1 && valid_edge < 0) valid_edge = edges;
  end

  // SAMPLES
  int samples  = 0;
  int unknown  = 0;
  int failures = 0;

  task automatic sample(string when);
    samples++;
    // Reduction XOR, because $isunknown of a concatenation of nets is wrong in Icarus 13.
    if ((^{BIAS_EN_L, RST_L, ACLK, DOUT, DVALID}) === 1'bx) begin
      unknown++;
      if (unknown <= MESSAGES)
        $display("FAIL at %.3f ns, %s: BIAS_EN_L %b RST_L %b ACLK %b DOUT %b DVALID %b",
                 $realtime, when, BIAS_EN_L, RST_L, ACLK, DOUT, DVALID);
    end
  endtask

  task automatic run(int clocks, string when);
    repeat (clocks) begin
      @(posedge CLK);
      #(SETTLE);
      sample(when);
      @(negedge CLK);
      #(SETTLE);
      sample(when);
    end
  endtask

  // Checks that a release reaches DVALID, so a netlist stuck in reset does not pass.
  task automatic expect_valid(string when);
    $display("%s: DVALID at CLK edge %0d", when, valid_edge);
    if (DVALID !== 1'b1) begin
      failures++;
      $display("FAIL at %.3f ns: DVALID not high %0d clocks after %s", $realtime, CLOCKS, when);
    end
  endtask

  // SEQUENCE
  initial begin
    #(SETTLE);
    PD = 1'b1;
    #(SETTLE);
    sample("at the start in power-down");
    run(6, "in power-down");

    @(negedge CLK);
    #(0.4 * HALF);
    PD = 1'b0;
    #(SETTLE);
    sample("at the release in the low phase");
    run(CLOCKS, "after the release in the low phase");
    expect_valid("the release in the low phase");

    @(posedge CLK);
    #(0.3 * HALF);
    PD = 1'b1;
    #(SETTLE);
    sample("at PD in a conversion");
    run(4, "in power-down");

    @(posedge CLK);
    #(0.5 * HALF);
    PD = 1'b0;
    #(SETTLE);
    sample("at the release in the high phase");
    run(CLOCKS, "after the release in the high phase");
    expect_valid("the release in the high phase");

    failures += unknown;
    $display("samples = %0d", samples);
    $display("unknown samples = %0d", unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
