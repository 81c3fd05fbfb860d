`timescale 1ns / 1ps

module seq_tb;

  // TIMING
  localparam realtime PERIOD = 195.3125;         // 5.12 MHz
  localparam realtime HALF   = PERIOD / 2;
  localparam realtime SETTLE = 0.05;             // sample point after an event

  // DESIGNED COUNTS
  // A release in the high phase of CLK raises the synchroniser clock (CLK & ~PD) while the flops are
  // still in reset, so it counts from the next CLK edge, as a release in the low phase does.
  localparam int RESET_CLOCKS = 64;
  localparam int VALID_EDGE   = 67;              // CLK rising edges from a release to DVALID

  // LOOP
  localparam real K1        = 1.0 / 8.0;
  localparam real K2        = 1.0 / 2.0;
  localparam real AMPLITUDE = 0.5;               // of full scale
  localparam real FREQUENCY = 7.0 / 1024.0;      // cycles a sample
  localparam real PI        = 3.14159265358979;

  logic CLK = 1'b0;
  logic PD  = 1'b0;                               // raised at 1 ns over the random initial state
  logic DL  = 1'b0;
  wire  BIAS_EN_L, RST_L, ACLK, DOUT, DVALID;

  nelka_seq dut (.*);

  always #(HALF) CLK = ~CLK;

  // CHECKS
  localparam int MESSAGES = 20;                  // failure lines printed

  int checks   = 0;
  int failures = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MESSAGES) $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endfunction

  function automatic void check_cleared(string when);
    check(BIAS_EN_L === 1'b0, {"BIAS_EN_L not low ", when});
    check(ACLK === 1'b0, {"ACLK not low ", when});
    check(RST_L === 1'b1, {"RST_L not high ", when});
    check(DVALID === 1'b0, {"DVALID not low ", when});
  endfunction

  function automatic void check_state_clear(string when);
    check(dut.release_sync === 2'b00, {"synchroniser not clear ", when});
    check(dut.count === 6'd0 && dut.released === 1'b0, {"reset count not clear ", when});
  endfunction

  // NOISE
  int unsigned noise = 32'h5eed_0001;            // fixed seed

  function automatic bit noise_bit();
    noise ^= noise << 13;
    noise ^= noise >> 17;
    noise ^= noise << 5;
    return noise[0];
  endfunction

  // DELTA-SIGMA LOOP
  // The comparator decides on the falling edge of ACLK. While the loop is in reset, DL takes a random
  // level at each ACLK fall, so the register is checked through the reset count as well.
  real w1 = 0.0;
  real w2 = 0.0;
  bit  decisions[$];                              // since the loop left reset

  always @(negedge ACLK) begin : comparator
    real u, y;
    bit  v;
    if (RST_L !== 1'b0 || PD) begin
      w1 = 0.0;
      w2 = 0.0;
      decisions.delete();
      DL = noise_bit();
    end else begin
      u = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * decisions.size());
      y = u + 16.0 * w1 + 16.0 * w2;
      v = (y >= 0.0);
      w2 = w2 + K2 * w1;
      w1 = w1 + K1 * (u - (v ? 1.0 : -1.0));
      decisions.push_back(v);
      DL = v;
    end
  end

  // BITSTREAM REGISTER
  int valid_bits = 0;                             // since the last release
  int bits_checked = 0;

  always @(posedge PD) valid_bits = 0;

  always @(posedge ACLK) begin : bitstream
    bit sampled;
    sampled = DL;
    #(SETTLE);
    if (!PD) begin
      check(DOUT === sampled, "DOUT does not take DL at the ACLK edge");
      if (DVALID === 1'b1) begin
        if (valid_bits == 0)
          check(decisions.size() == 1, $sformatf("DVALID rises with %0d loop decisions made, not 1", decisions.size()));
        check(valid_bits < decisions.size() && DOUT === decisions[valid_bits],
              $sformatf("valid bit %0d differs from the loop", valid_bits));
        valid_bits++;
        bits_checked++;
      end
    end
  end

  // GATED CLOCK
  // ACLK may rise only with CLK, and fall only with CLK or PD, so that it carries no runt pulse.
  realtime clk_rise = -1.0;
  realtime clk_fall = -1.0;
  realtime pd_rise  = -1.0;
  int      aclk_edges = 0;

  always @(posedge CLK) clk_rise = $realtime;
  always @(negedge CLK) clk_fall = $realtime;
  always @(posedge PD) pd_rise = $realtime;

  always @(posedge ACLK) begin : aclk_rise
    realtime at;
    at = $realtime;
    aclk_edges++;
    #(SETTLE);
    check(at == clk_rise && pd_rise < at, $sformatf("ACLK rises at %.3f ns without a CLK edge", at));
  end

  always @(negedge ACLK) begin : aclk_fall
    realtime at;
    at = $realtime;
    #(SETTLE);
    check(at == clk_fall || at == pd_rise, $sformatf("ACLK falls at %.3f ns without CLK or PD", at));
  end

  // POWER-DOWN
  always @(CLK) begin : held
    #(SETTLE);
    if (PD) check_cleared("in power-down");
  end

  // Asserts PD a fraction of a half period into the chosen phase and checks the clear before any
  // further clock edge.
  task automatic assert_pd(bit high_phase, real fraction, string when);
    if (high_phase) @(posedge CLK);
    else            @(negedge CLK);
    #(fraction * HALF);
    PD = 1'b1;
    #(SETTLE);
    check_cleared(when);
  endtask

  task automatic release_pd(bit high_phase, real fraction);
    if (high_phase) @(posedge CLK);
    else            @(negedge CLK);
    #(fraction * HALF);
    PD = 1'b0;
  endtask

  // WAKE-UP
  // Samples the outputs after each CLK rising edge from the release on, and checks each event edge
  // and the number of ACLK clocks with RST_L high.
  task automatic watch_wakeup(int valid_edge, string name);
    int  bias_edge, aclk_edge, reset_edge, dvalid_edge, reset_clocks;
    bit  last_bias, last_aclk, last_reset, last_valid;

    bias_edge    = -1;
    aclk_edge    = -1;
    reset_edge   = -1;
    dvalid_edge  = -1;
    reset_clocks = 0;
    last_bias    = BIAS_EN_L;
    last_aclk    = 1'b0;
    last_reset   = RST_L;
    last_valid   = DVALID;
    check(!last_bias && last_reset && !last_valid, {name, ": outputs not clear at release"});

    for (int edge_number = 1; edge_number <= valid_edge + 4; edge_number++) begin
      @(posedge CLK);
      #(SETTLE);
      if (ACLK && last_reset) reset_clocks++;
      if (BIAS_EN_L && bias_edge < 0) bias_edge = edge_number;
      if (ACLK && aclk_edge < 0) aclk_edge = edge_number;
      if (!RST_L && reset_edge < 0) reset_edge = edge_number;
      if (DVALID && dvalid_edge < 0) dvalid_edge = edge_number;
      check(!(last_bias && !BIAS_EN_L), {name, ": BIAS_EN_L falls"});
      check(!(last_aclk && !ACLK), {name, ": ACLK misses a CLK edge"});
      check(!(!last_reset && RST_L), {name, ": RST_L rises again"});
      check(!(last_valid && !DVALID), {name, ": DVALID falls"});
      last_bias  = BIAS_EN_L;
      last_aclk  = ACLK;
      last_reset = RST_L;
      last_valid = DVALID;
    end

    check(bias_edge == valid_edge - 65, $sformatf("%s: BIAS_EN_L rises at edge %0d, not %0d", name, bias_edge, valid_edge - 65));
    check(aclk_edge == valid_edge - 64, $sformatf("%s: ACLK starts at edge %0d, not %0d", name, aclk_edge, valid_edge - 64));
    check(reset_clocks == RESET_CLOCKS, $sformatf("%s: RST_L held for %0d ACLK clocks, not %0d", name, reset_clocks, RESET_CLOCKS));
    check(reset_edge == valid_edge - 1, $sformatf("%s: RST_L falls at edge %0d, not %0d", name, reset_edge, valid_edge - 1));
    check(dvalid_edge == valid_edge, $sformatf("%s: DVALID rises at edge %0d, not %0d", name, dvalid_edge, valid_edge));
    $display("%-28s BIAS_EN_L at edge %0d, ACLK from edge %0d, RST_L for %0d ACLK clocks, DVALID at edge %0d",
             {name, ":"}, bias_edge, aclk_edge, reset_clocks, dvalid_edge);
  endtask

  task automatic convert(int clocks);
    repeat (clocks) @(posedge CLK);
  endtask

  // SHORT RELEASE
  // PD low for less than a clock period. Nothing may remain of it once PD is high again, and ACLK
  // must not pulse in between.
  task automatic short_release(bit high_phase, real fraction, real width, string name);
    int edges_before;
    if (high_phase) @(posedge CLK);
    else            @(negedge CLK);
    #(fraction * HALF);
    edges_before = aclk_edges;
    PD = 1'b0;
    #(width * HALF);
    PD = 1'b1;
    #(SETTLE);
    check_cleared({"after ", name});
    check_state_clear({"after ", name});
    check(aclk_edges == edges_before, {"ACLK pulses during ", name});
    convert(3);
    check_state_clear({"three clocks after ", name});
  endtask

  // SEQUENCE
  initial begin
    #1 PD = 1'b1;
    #(SETTLE);
    check_cleared("at the first PD");
    check_state_clear("at the first PD");
    convert(5);

    release_pd(0, 0.4);
    watch_wakeup(VALID_EDGE, "release in the low phase");
    convert(256);

    assert_pd(1, 0.3, "PD in the high phase of a conversion");
    convert(4);
    release_pd(0, 0.8);
    watch_wakeup(VALID_EDGE, "second release");
    convert(32);

    assert_pd(0, 0.5, "PD in the low phase of a conversion");
    convert(3);
    release_pd(1, 0.5);
    watch_wakeup(VALID_EDGE, "release in the high phase");
    convert(16);

    assert_pd(0, 0.6, "PD in a conversion");
    convert(2);
    release_pd(0, 0.2);
    convert(30);
    assert_pd(0, 0.7, "PD during the reset count");
    check_state_clear("after PD during the reset count");
    convert(2);
    release_pd(0, 0.3);
    watch_wakeup(VALID_EDGE, "release after a cut count");
    convert(16);

    assert_pd(1, 0.6, "PD before the short releases");
    convert(3);
    short_release(0, 0.2, 0.6, "a release pulse in the low phase");
    short_release(1, 0.2, 0.6, "a release pulse in the high phase");
    short_release(0, 0.5, 1.0, "a release pulse over a CLK edge");
    short_release(1, 0.25, 1.8, "a release pulse from the high phase over a CLK edge");
    convert(2);
    release_pd(0, 0.5);
    watch_wakeup(VALID_EDGE, "release after the pulses");
    convert(16);

    assert_pd(0, 0.5, "PD at the end");
    convert(2);

    $display("bits checked = %0d", bits_checked);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
