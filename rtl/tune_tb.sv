// Tuning loop logic bench

`timescale 1ns / 1ps

module tune_tb;

  // Clock, phases and limits of the plan
  localparam real ClockPeriod = 31.25;
  localparam real NominalIntegration = 1000.0;
  localparam int SettleCycles = 96;
  localparam int DischargeCycles = 16;
  localparam int IntegrateCycles = 32;
  localparam int Trials = 3;

  // Rising edges from the release of rst_n to enable, two in the synchroniser and
  // the core's first
  localparam int ReleaseEdges = 3;
  localparam real DoneLimit = 20000.0;
  localparam int DoneLimitCycles = int'(DoneLimit / ClockPeriod);

  // Trim grid of section 1 (spice/pole1.sp), in pF
  localparam real BaseCapacitance = 2.143;
  localparam real StepCapacitance = 0.165;
  localparam int NominalCode = 3;
  localparam real NominalCapacitance = BaseCapacitance + NominalCode * StepCapacitance;

  // Sweep of the RC need, 0.78 to 1.24 of nominal in 0.5 % steps
  localparam int NeedCases = 93;
  localparam int NeedFirstPermille = 780;
  localparam int NeedStepPermille = 5;

  // Reset tests
  // The comparator resolves 3 ns after the strobe, well inside the 31.25 ns strobe cycle.
  localparam real DecisionDelay = 3.0;
  localparam int ReleasePhases = 64;
  localparam int AssertionCases = 26;
  localparam int AssertionStride = 7;
  localparam int ResetCycles = 4;
  localparam int HoldCycles = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic decision = 1'bx;
  logic [2:0] code;
  logic done;
  logic enable;
  logic discharge;
  logic integrate;
  logic strobe;
  logic [7:0] outputs;
  logic [3:0] analog_controls;

  int failures = 0;
  real need = 1.0;
  real release_time = 0.0;
  real done_time = 0.0;
  real integrate_start = 0.0;
  real integrate_time = 0.0;
  int release_edges = 0;
  bit armed = 1'b0;

  tune dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .decision (decision),
    .code     (code),
    .done     (done),
    .enable   (enable),
    .discharge(discharge),
    .integrate(integrate),
    .strobe   (strobe)
  );

  // Gather the outputs for the checks
  // Each check tests a packed vector, because Icarus reports any concatenation
  // passed to $isunknown as unknown.
  assign outputs = {code, done, enable, discharge, integrate, strobe};
  assign analog_controls = {enable, discharge, integrate, strobe};

  // Count a failed check
  task automatic fail(input string message);
    failures++;
    $display("  FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Run the clock throughout, in reset too
  always #(ClockPeriod / 2) clk = ~clk;

  // Model the replica and the comparator
  // The replica bank carries half a trim step less than the filter's bank at the
  // same code, and Vc grows with the integration time, so a longer or shorter
  // integrate pulse moves the threshold as it would on the chip.
  always @(posedge integrate) integrate_start = $realtime;
  always @(negedge integrate) integrate_time = $realtime - integrate_start;

  always @(posedge strobe) begin
    real replica;
    real target;

    // Decide after the resolution time, when integrate has surely fallen
    // integrate and strobe change at the same clock edge, so the bench reads neither
    // that edge's integration time nor integrate itself before the delay.
    #DecisionDelay;
    replica = BaseCapacitance + (code - 0.5) * StepCapacitance;
    target = need * NominalCapacitance * integrate_time / NominalIntegration;
    if (enable !== 1'b1 || integrate !== 1'b0 || strobe !== 1'b1) begin
      fail("strobe while the analog part is off or still integrating");
      decision = 1'bx;
    end else begin
      decision = replica < target;
    end
  end

  // Lose the comparator's state when the analog part powers down
  always @(negedge enable) decision = 1'bx;

  // Time the end of each run
  always @(posedge done) done_time = $realtime;

  // Count the clock edges from the release to enable
  always @(posedge clk) begin
    if (rst_n === 1'b1 && $realtime > release_time) release_edges++;
  end

  always @(posedge enable) begin
    if (release_edges != ReleaseEdges) begin
      fail($sformatf("enable rises at clock edge %0d after the release, not %0d", release_edges,
                     ReleaseEdges));
    end
  end

  // Check that the gated clocks stop in reset and after done
  always @(posedge dut.core_clock) begin
    if (rst_n !== 1'b1) fail("core clock rises while rst_n is low");
    if (done === 1'b1) fail("core clock rises after done");
  end

  always @(posedge dut.synchroniser_clock) begin
    if (done === 1'b1) fail("synchroniser clock rises after done");
  end

  // Check the outputs at every clock edge
  always @(clk) begin
    if (armed) begin
      if ($isunknown(outputs)) begin
        fail($sformatf("unknown output, code %b done %b enable %b discharge %b integrate %b strobe %b",
                       code, done, enable, discharge, integrate, strobe));
      end
      if (rst_n === 1'b0 && outputs !== '0) begin
        fail("outputs not low in reset");
      end
      if (done === 1'b1 && analog_controls !== '0) begin
        fail("analog part not off after done");
      end
    end
  end

  // Check the phases at every rising clock edge
  // Each count holds the rising edges at which its condition has held without a break.
  int settle_edges = 0;
  int discharge_edges = 0;
  int integrate_edges = 0;
  int trials = 0;
  logic [2:0] previous_code = '0;
  logic previous_integrate = 1'b0;
  logic previous_strobe = 1'b0;

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      settle_edges = 0;
      discharge_edges = 0;
      integrate_edges = 0;
      previous_code = '0;
      previous_integrate = 1'b0;
      previous_strobe = 1'b0;
    end else if (armed && !$isunknown(outputs)) begin

      // Count the settle phase before the first trial
      if (enable && discharge && code == '0) begin
        settle_edges++;
      end else if (settle_edges > 0) begin
        if (settle_edges != SettleCycles) begin
          fail($sformatf("settle phase of %0d cycles", settle_edges));
        end
        settle_edges = 0;
      end

      // Count the discharge at the trial code
      if (discharge && code == previous_code && code != '0) discharge_edges++;
      else if (discharge) discharge_edges = 1;
      else if (!integrate) discharge_edges = 0;

      // Check the integrate pulse and its code
      if (integrate && !previous_integrate) begin
        trials++;
        if (discharge_edges != DischargeCycles) begin
          fail($sformatf("discharge of %0d cycles at code %0d", discharge_edges, code));
        end
        discharge_edges = 0;
      end
      if (integrate) begin
        integrate_edges++;
        if (previous_integrate && code != previous_code) fail("code changes while integrating");
      end else if (previous_integrate) begin
        if (integrate_edges != IntegrateCycles) begin
          fail($sformatf("integrate pulse of %0d cycles", integrate_edges));
        end
        integrate_edges = 0;
      end

      // Check the strobe cycle after the integration
      if (strobe && !previous_integrate) fail("strobe not right after the integration");
      if (strobe && previous_strobe) fail("strobe longer than one cycle");
      if (strobe && discharge) fail("strobe during the discharge");

      previous_code = code;
      previous_integrate = integrate;
      previous_strobe = strobe;
    end
  end

  // Return the real-valued code of a need
  function automatic real code_position(input real relative_need);
    return (relative_need * NominalCapacitance - BaseCapacitance) / StepCapacitance;
  endfunction

  // Return the nearest code to a need, clamped to the trim range
  function automatic int nearest_code(input real relative_need);
    int rounded;
    rounded = int'($floor(code_position(relative_need) + 0.5));
    if (rounded < 0) rounded = 0;
    if (rounded > 7) rounded = 7;
    return rounded;
  endfunction

  // Return the need whose real-valued code lies on a whole code
  function automatic real need_at_code(input int whole_code);
    return (BaseCapacitance + whole_code * StepCapacitance) / NominalCapacitance;
  endfunction

  // Assert rst_n between two clock edges
  task automatic assert_reset();
    @(posedge clk);
    #(ClockPeriod / 4) rst_n = 1'b0;
    if (!armed) begin
      @(posedge clk);
      armed = 1'b1;
    end
    repeat (ResetCycles) @(posedge clk);
  endtask

  // Release rst_n at a phase after a rising clock edge
  task automatic release_reset(input real phase);
    @(posedge clk);
    #(phase) rst_n = 1'b1;
    release_time = $realtime;
    release_edges = 0;
  endtask

  // Wait for done and check the run that led to it
  task automatic finish_run(input string label);
    int cycles;
    int expected;
    cycles = 0;
    while (done !== 1'b1 && cycles < DoneLimitCycles) begin
      @(posedge clk);
      cycles++;
    end
    expected = nearest_code(need);
    if (done !== 1'b1) begin
      fail($sformatf("%s: no done within %0d cycles", label, DoneLimitCycles));
      return;
    end
    if (done_time - release_time > DoneLimit) begin
      fail($sformatf("%s: done %0.1f ns after rst_n rose", label, done_time - release_time));
    end
    if (trials != Trials) fail($sformatf("%s: %0d trials", label, trials));

    // Hold the code with the analog part off
    repeat (HoldCycles) begin
      @(posedge clk);
      if (code !== 3'(expected) || done !== 1'b1) begin
        fail($sformatf("%s: code %0d done %b, expected code %0d held", label, code, done, expected));
        break;
      end
    end
    $display("  %s: need %0.3f (code %0.3f), code %0d, expected %0d, done %0.1f ns after release",
             label, need, code_position(need), code, expected, done_time - release_time);
  endtask

  // Start a run from reset and check it
  task automatic run_case(input real relative_need, input real phase, input string label);
    assert_reset();
    need = relative_need;
    trials = 0;
    release_reset(phase);
    finish_run(label);
  endtask

  initial begin
    real phase;

    // Sweep the RC need across the trim range
    $display("tune_tb: sweep of %0d RC needs", NeedCases);
    for (int index = 0; index < NeedCases; index++) begin
      run_case((NeedFirstPermille + NeedStepPermille * index) / 1000.0, ClockPeriod / 3,
               $sformatf("sweep %0d", index));
    end

    // Release rst_n at every phase of the clock
    $display("tune_tb: release at %0d phases of the clock", ReleasePhases);
    for (int step = 0; step < ReleasePhases; step++) begin
      phase = step * ClockPeriod / ReleasePhases;
      run_case(need_at_code(step % 8), phase, $sformatf("release phase %0d", step));
    end

    // Assert rst_n in the middle of a run
    $display("tune_tb: reset asserted during %0d runs", AssertionCases);
    for (int index = 0; index < AssertionCases; index++) begin
      assert_reset();
      need = need_at_code(index % 8);
      trials = 0;
      release_reset(ClockPeriod / 3);
      repeat (3 + AssertionStride * index) @(posedge clk);
      #(ClockPeriod * 0.3) rst_n = 1'b0;
      #(ClockPeriod * 0.1);
      if (outputs !== '0) begin
        fail($sformatf("outputs not low right after rst_n fell %0d cycles into a run",
                       3 + AssertionStride * index));
      end
      run_case(need_at_code(7 - index % 8), ClockPeriod / 3,
               $sformatf("after reset at cycle %0d", 3 + AssertionStride * index));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
