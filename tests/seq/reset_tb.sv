`timescale 1ns / 1ps

module seq_reset_tb;

  localparam realtime PERIOD = 195.3125;         // 5.12 MHz
  localparam realtime HALF   = PERIOD / 2;
  localparam realtime SETTLE = 1.0;              // sample point after an edge
  localparam int      CLOCKS = 80;               // after each release, past DVALID
  localparam int      VALID_EDGE = 67;           // CLK rising edges from a release to DVALID
  localparam int      MESSAGES = 20;

  logic CLK = 1'b0;
  logic PD  = 1'b1;                              // high from time zero with no edge, as at power-up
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
  // A release in the high phase raises the synchroniser clock while the flops are still in reset. The
  // gate-level netlist has zero delays here, so Icarus takes that order from its event queue, which
  // agrees with the netlist at transistor level.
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

  // Checks that a release reaches DVALID on the designed edge, so a netlist stuck in reset does not pass.
  task automatic expect_valid(string when);
    $display("%s: DVALID at CLK edge %0d", when, valid_edge);
    if (DVALID !== 1'b1) begin
      failures++;
      $display("FAIL at %.3f ns: DVALID not high %0d clocks after %s", $realtime, CLOCKS, when);
    end else if (valid_edge != VALID_EDGE) begin
      failures++;
      $display("FAIL at %.3f ns: DVALID rises at CLK edge %0d after %s, not %0d", $realtime, valid_edge, when,
               VALID_EDGE);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Every output change from the first sample on is checked as well, so an unknown between samples
  // fails too. The check waits to the end of the time step, past zero-delay glitches.
  always @(BIAS_EN_L or RST_L or ACLK or DOUT or DVALID) begin
    #0;
    if ($realtime >= SETTLE) sample("at an output change");
  end

  // SEQUENCE
  initial begin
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
