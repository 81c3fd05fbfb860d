// Wake-up sequencer and bitstream register of the nelka-sigma modulator.
module nelka_seq (
    input  logic CLK,
    input  logic PD,        // power-down, high active, asynchronous
    input  logic DL,        // comparator bit on VDDL
    output logic BIAS_EN_L,
    output logic RST_L,     // integrator reset, high active
    output logic ACLK,
    output logic DOUT,
    output logic DVALID
);

  localparam int RESET_CLOCKS = 64;

  // FREE-RUNNING CLOCK
  // PD stops the clock ahead of the synchroniser and the clock gate, so that no flop or latch toggles
  // in power-down and ACLK stops at once. A release while CLK is high raises sync_clock before the
  // flops leave reset, so the synchroniser takes its first edge from CLK (see CLEAR).
  logic sync_clock;

  assign sync_clock = CLK & ~PD;

  // CLEAR
  // The flops take PD 1 ps late in simulation only. In the netlist the RESET_B inverter drives all
  // eleven flops and releases them 31 to 52 ps after sync_clock rises (transistor level, three corners),
  // so a release while CLK is high clocks no flop. The delay also gives PD held high from time zero an
  // edge, since the kit cells clear on the level. Synthesis reads PD itself, because even an alias wire
  // changes the mapped netlist that the transistor-level benches use.
`ifdef SYNTHESIS
  `define NELKA_SEQ_CLEAR PD
`else
  `define NELKA_SEQ_CLEAR clear
  logic clear;

  assign #1ps clear = PD;
`endif

  // RELEASE SYNCHRONISER
  logic [1:0] release_sync;

  always_ff @(posedge sync_clock or posedge `NELKA_SEQ_CLEAR)
    if (`NELKA_SEQ_CLEAR) release_sync <= 2'b00;
    else                  release_sync <= {release_sync[0], 1'b1};

  assign BIAS_EN_L = release_sync[1];

  // CLOCK GATE
  logic gated_clock;

  sg13g2_lgcp_1 clock_gate (
      .GCLK(gated_clock),
      .CLK (sync_clock),
      .GATE(release_sync[1])
  );

  // CLOCK BUFFER
  // ACLK drives nine flops and the analog clock generator, more than the gate's X1 output can switch
  // sharply.
  sg13g2_buf_4 clock_buffer (
      .X(ACLK),
      .A(gated_clock)
  );

  // RESET COUNT
  logic [5:0] count;
  logic       released;

  always_ff @(posedge ACLK or posedge `NELKA_SEQ_CLEAR)
    if (`NELKA_SEQ_CLEAR) begin
      count    <= '0;
      released <= 1'b0;
    end else if (!released) begin
      count    <= count + 6'd1;
      released <= (count == 6'(RESET_CLOCKS - 1));
    end

  assign RST_L = ~released;

  // DATA VALID
  always_ff @(posedge ACLK or posedge `NELKA_SEQ_CLEAR)
    if (`NELKA_SEQ_CLEAR) DVALID <= 1'b0;
    else if (released)    DVALID <= 1'b1;

  // BITSTREAM REGISTER
  always_ff @(posedge ACLK or posedge `NELKA_SEQ_CLEAR)
    if (`NELKA_SEQ_CLEAR) DOUT <= 1'b0;
    else                  DOUT <= DL;

`undef NELKA_SEQ_CLEAR

endmodule
