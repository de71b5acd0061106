// Release sequencer testbench

`timescale 1ns / 100ps

module seq_tb;

  localparam int HALF = 15625;
  localparam int PERIOD = 2 * HALF;
  localparam int RELEASE_EDGES = 4;
  localparam int RANDOM_PULSES = 3000;
  localparam int REPORT_LIMIT = 20;

  logic CLK = 1'b0;
  logic PG;
  wire RDY;

  integer seed = 32'h0b0a_5e9d;
  int edges = 0;
  bit cleared = 1'b0;
  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int releases = 0;
  int pulses = 0;

  bor_seq dut (.CLK(CLK), .PG(PG), .RDY(RDY));

  // 32 kHz clock, rising edges at HALF + k * PERIOD
  always #HALF CLK = ~CLK;

  // Reference model. When PG falls on a rising CLK edge, the count ends at zero in either order
  // of these two blocks, as the RTL's flops do.
  always @(posedge CLK)
    if (PG === 1'b1) begin
      if (edges < RELEASE_EDGES) begin
        edges++;
        if (edges == RELEASE_EDGES && cleared)
          releases++;
      end
    end else
      edges = 0;

  always @(negedge PG) begin
    edges = 0;
    cleared = 1'b1;
  end

  function automatic bit expected();
    return edges >= RELEASE_EDGES;
  endfunction

  // Compare half a nanosecond after every change. The stimulus moves on whole nanoseconds, so a
  // check never shares a time step with a change of CLK or PG.
  always @(CLK or PG or RDY) begin
    #0.5;
    check_rdy();
  end

  // Count an unknown RDY as a mismatch as well, because it never equals the reference.
  task automatic check_rdy();
    if (!cleared)
      return;
    checks++;
    if ($isunknown(RDY))
      unknowns++;
    if (RDY !== expected()) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("%t  RDY is %b, expected %b after %0d edges, PG %b",
                 $realtime, RDY, expected(), edges, PG);
      if (failures == REPORT_LIMIT)
        $display("further mismatches are counted but not listed");
    end
  endtask

  // Stimulus helpers
  function automatic int phase();
    return ($time + HALF) % PERIOD;
  endfunction

  function automatic int pick(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // Refuse PG rising on a CLK rising edge because the RTL leaves that order undefined.
  task automatic drive(logic value);
    if (value === 1'b1 && phase() == 0)
      $fatal(1, "bench drives PG high on a CLK rising edge at %t", $time);
    if (value === 1'b1 && PG !== 1'b1)
      pulses++;
    PG = value;
  endtask

  task automatic rise_at(int ns);
    @(posedge CLK);
    #ns;
    drive(1'b1);
  endtask

  task automatic fall_on_rise(int count);
    repeat (count) @(posedge CLK);
    drive(1'b0);
  endtask

  task automatic fall_on_fall(int count);
    repeat (count) @(posedge CLK);
    @(negedge CLK);
    drive(1'b0);
  endtask

  task automatic rest(int periods = 2);
    drive(1'b0);
    repeat (periods) @(posedge CLK);
    #(HALF / 2);
  endtask

  // Directed cases
  task automatic power_up();
    $display("power-up with PG high and the flops unknown");
    drive(1'b1);
    #(2 * PERIOD + HALF / 2);
    rest();
  endtask

  task automatic rise_offsets();
    int offsets[] = '{1, 2, 1000, HALF - 1, HALF, HALF + 1, PERIOD - 2, PERIOD - 1};
    $display("release with PG rising at %0d offsets from the CLK rising edge", offsets.size());
    foreach (offsets[i]) begin
      rise_at(offsets[i]);
      #(6 * PERIOD);
      rest();
    end
  endtask

  task automatic falls_on_rising_edge();
    $display("PG falling exactly on a CLK rising edge after 1 to 6 edges");
    for (int count = 1; count <= RELEASE_EDGES + 2; count++) begin
      rise_at(HALF / 3);
      fall_on_rise(count);
      rest();
    end
  endtask

  task automatic falls_on_falling_edge();
    $display("PG falling exactly on a CLK falling edge after 0 to 6 edges");
    for (int count = 0; count <= RELEASE_EDGES + 2; count++) begin
      rise_at(HALF / 3);
      fall_on_fall(count);
      rest();
    end
  endtask

  task automatic falls_between_edges();
    int offsets[] = '{1, 2, HALF - 1, HALF + 1, PERIOD - 2, PERIOD - 1};
    $display("PG falling between edges after 1 to 6 edges");
    for (int count = 1; count <= RELEASE_EDGES + 2; count++)
      foreach (offsets[i]) begin
        rise_at(HALF / 3);
        repeat (count) @(posedge CLK);
        #(offsets[i]);
        drive(1'b0);
        rest();
      end
  endtask

  task automatic short_pulses();
    int widths[] = '{1, 2, 100, HALF - 1, HALF, HALF + 1, PERIOD - 2, PERIOD - 1};
    int starts[] = '{1, HALF, PERIOD - 1, PERIOD - 200};
    $display("PG pulses shorter than one clock period");
    foreach (starts[s])
      foreach (widths[w]) begin
        rise_at(starts[s]);
        #(widths[w]);
        drive(1'b0);
        rest(RELEASE_EDGES + 2);
      end
  endtask

  task automatic long_pulses();
    $display("PG pulses that span 1 to 3 rising edges");
    for (int count = 1; count < RELEASE_EDGES; count++) begin
      rise_at(HALF);
      repeat (count) @(posedge CLK);
      #(PERIOD - 1);
      drive(1'b0);
      rest(RELEASE_EDGES + 2);
    end
  endtask

  task automatic dropouts();
    int widths[] = '{1, 2, HALF, PERIOD - 1};
    $display("PG dropouts while RDY is high");
    foreach (widths[i]) begin
      rise_at(HALF);
      repeat (RELEASE_EDGES + 1) @(posedge CLK);
      #(HALF / 2);
      drive(1'b0);
      #(widths[i]);

      // Keep the rise off a rising edge
      if (phase() == 0)
        #1;
      drive(1'b1);
      #(6 * PERIOD);
      rest();
    end
  endtask

  task automatic restart_on_edge();
    $display("PG falling on a rising edge and rising 1 ns later");
    rise_at(HALF);
    fall_on_rise(RELEASE_EDGES + 1);
    #1;
    drive(1'b1);
    #(6 * PERIOD);
    fall_on_rise(1);
    #1;
    drive(1'b1);
    fall_on_rise(RELEASE_EDGES);
    rest();
  endtask

  // Fixed-seed random run
  task automatic random_run();
    int high;
    int low;
    int snap;
    $display("random run of %0d PG pulses, seed %0h", RANDOM_PULSES, seed);
    repeat (RANDOM_PULSES) begin
      case (pick(0, 3))
        0: high = pick(1, PERIOD);
        1: high = pick(PERIOD, RELEASE_EDGES * PERIOD);
        default: high = pick(1, 2 * RELEASE_EDGES * PERIOD);
      endcase
      low = pick(1, 3 * PERIOD);
      snap = pick(0, 7);

      // Keep the rise off a rising edge
      if (phase() == 0)
        #1;
      drive(1'b1);
      #high;

      // Move some falls onto a CLK edge
      if (snap < 2)
        @(posedge CLK);
      else if (snap == 2)
        @(negedge CLK);
      drive(1'b0);

      #low;
    end
    rest();
  endtask

  // Stop a hung run
  initial begin
    #(64'd20_000_000_000);
    $fatal(1, "seq_tb timed out at %t", $time);
  end

  initial begin
    $timeformat(-9, 1, " ns", 14);

    // Run the directed cases, then the random run
    power_up();
    rise_offsets();
    falls_on_rising_edge();
    falls_on_falling_edge();
    falls_between_edges();
    short_pulses();
    long_pulses();
    dropouts();
    restart_on_edge();
    random_run();

    // Count a bench that never saw a release as failing
    if (releases == 0) begin
      failures++;
      $display("no release was checked");
    end

    // Print the figures
    $display("%0d checks over %0d PG pulses and %0d releases", checks, pulses, releases);
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
