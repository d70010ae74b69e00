// Tuning loop sequencer and SAR

`timescale 1ns / 1ps

module tune (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decision,
  output logic [2:0] code,
  output logic       done,
  output logic       enable,
  output logic       discharge,
  output logic       integrate,
  output logic       strobe
);

  // Phase lengths in cycles of the 32 MHz clock
  // The integration is the plan's N = 32 cycles, 1 us, for which the threshold a is set.
  // The settle phase gives the analog part 3 us to power up, which the V-to-I converter's
  // loop needs to settle within 0.1%, and each discharge 0.5 us.
  localparam int unsigned SettleCycles = 96;
  localparam int unsigned DischargeCycles = 16;
  localparam int unsigned IntegrateCycles = 32;

  // Widths of the phase count and the trim word
  localparam int unsigned CountWidth = 7;
  localparam int unsigned CodeWidth = 3;

  localparam logic [CountWidth-1:0] SettleLast = CountWidth'(SettleCycles - 1);
  localparam logic [CountWidth-1:0] DischargeLast = CountWidth'(DischargeCycles - 1);
  localparam logic [CountWidth-1:0] IntegrateLast = CountWidth'(IntegrateCycles - 1);
  localparam logic [CodeWidth-1:0] FirstTrial = CodeWidth'(1) << (CodeWidth - 1);

  // States, encoded as {done, enable, discharge, integrate, strobe}
  // Each state is its own output word, so the outputs come straight from the state
  // flip-flops. The settle phase is the discharge state before the first trial.
  typedef enum logic [4:0] {
    StateIdle      = 5'b00000,
    StateDischarge = 5'b01100,
    StateIntegrate = 5'b01010,
    StateStrobe    = 5'b01001,
    StateDone      = 5'b10000
  } state_e;

  logic synchroniser_clock;
  logic core_clock;
  logic released_first_q;
  logic released_q;

  state_e state_q, state_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic [CodeWidth-1:0] trial_q, trial_d;
  logic [CodeWidth-1:0] code_q, code_d;
  logic last_trial;

  // Gate the synchroniser's clock
  // This gate closes once the release has passed, so both flip-flops hold 1 unclocked
  // until rst_n falls again. It is open in reset, where the system holds clk static.
  sg13g2_slgcp_1 u_synchroniser_gate (
    .GCLK(synchroniser_clock),
    .GATE(~released_q),
    .CLK (clk),
    .SCE (1'b0)
  );

  // Synchronise the reset release
  always_ff @(posedge synchroniser_clock or negedge rst_n) begin
    if (!rst_n) begin
      released_first_q <= 1'b0;
      released_q <= 1'b0;
    end else begin
      released_first_q <= 1'b1;
      released_q <= released_first_q;
    end
  end

  // Gate the core clock from release until done
  // The core leaves reset at the release edge, a cycle before its first clock edge, so
  // no core flip-flop is clocked near the removal of its reset.
  sg13g2_slgcp_1 u_core_gate (
    .GCLK(core_clock),
    .GATE(released_q & ~done),
    .CLK (clk),
    .SCE (1'b0)
  );

  // Step the sequence and the SAR
  // Each state is decoded from its own output bit, which the encoding allows, and
  // every phase ends when the count reaches zero.
  assign last_trial = trial_q[0];

  always_comb begin
    state_d = state_q;
    count_d = count_q - 1'b1;
    trial_d = trial_q;
    code_d = code_q;

    // Keep the trial bit while the replica's RC is below target
    // decision has had the whole strobe cycle to resolve, and the comparator's SR latch
    // holds it.
    if (strobe) begin
      code_d = (code_q & ~trial_q) | (decision ? trial_q : '0) | (trial_q >> 1);
      trial_d = trial_q >> 1;
      count_d = DischargeLast;
      if (last_trial) begin
        state_d = StateDone;
      end else begin
        state_d = StateDischarge;
      end

    // End the integration
    end else if (integrate) begin
      if (count_q == '0) begin
        state_d = StateStrobe;
      end

    // End the settle phase with the first trial bit, or the discharge
    end else if (discharge) begin
      if (count_q == '0 && trial_q == '0) begin
        count_d = DischargeLast;
        trial_d = FirstTrial;
        code_d = FirstTrial;
      end else if (count_q == '0) begin
        state_d = StateIntegrate;
        count_d = IntegrateLast;
      end

    // Start the settle phase
    end else if (!done) begin
      state_d = StateDischarge;
      count_d = SettleLast;
    end
  end

  // Hold the core registers in reset until release
  always_ff @(posedge core_clock or negedge released_q) begin
    if (!released_q) begin
      state_q <= StateIdle;
      count_q <= '0;
      trial_q <= '0;
      code_q <= '0;
    end else begin
      state_q <= state_d;
      count_q <= count_d;
      trial_q <= trial_d;
      code_q <= code_d;
    end
  end

  // Drive the outputs from flip-flops
  assign {done, enable, discharge, integrate, strobe} = state_q;
  assign code = code_q;

endmodule
