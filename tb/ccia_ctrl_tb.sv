// Self-checking testbench of ccia_ctrl, with its reset test
`timescale 1ns / 1ps

module ccia_ctrl_tb;

  localparam int PERIOD = 5000;
  localparam int HALF = PERIOD / 2;
  localparam int SETTLE_PERIODS = 4;
  localparam int RELEASE_EDGES = 2;
  localparam int HI_DELAY = 3;
  localparam int EVENTS = 600;
  localparam int MAX_EDGES = 65536;
  localparam int REPORT_LIMIT = 20;

  logic clk, rst_n, range;
  wire settle, hi;

  ccia_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .range(range),
      .settle(settle),
      .hi(hi)
  );

  integer failures = 0;
  integer unknown_outputs = 0;
  integer seed = 20240611;

  // clock: unknown at first, then rising at 2.5 us + n x 5 us as in the analog benches
  initial begin
    clk = 1'bx;
    #500 clk = 1'b0;
    #(HALF - 500) forever begin
      clk = 1'b1;
      #HALF clk = 1'b0;
      #HALF;
    end
  end

  // Reference model
  //
  // Each rising edge gets an index. The model keeps the range sampled at every edge and the edge
  // of the last restart, and derives settle and hi from them, so it shares no register with the
  // design.
  logic range_at[0:MAX_EDGES-1];
  integer edge_index = 0;
  integer edges_released = 0;
  integer last_restart = -1000;
  logic expected_settle = 1'bx;
  logic expected_hi = 1'bx;
  logic reset_test_done = 1'b0;

  // coverage of the stimulus
  integer restarts_in_settle = 0;
  integer short_pulses = 0;
  integer close_changes = 0;
  integer resets_in_settle = 0;
  integer resets_running = 0;

  function automatic logic sample(input integer index);
    sample = (index >= 0) ? range_at[index] : 1'bx;
  endfunction

  always @(posedge clk) begin
    logic changed;
    range_at[edge_index] = range;
    changed = sample(edge_index - 2) !== sample(edge_index - 3);

    if (rst_n !== 1'b1) edges_released = 0;
    else edges_released = edges_released + 1;

    if (rst_n !== 1'b1 || edges_released <= RELEASE_EDGES) begin
      last_restart = edge_index;
    end else if (changed) begin
      if (expected_settle === 1'b1) restarts_in_settle = restarts_in_settle + 1;
      last_restart = edge_index;
    end

    expected_settle = (rst_n !== 1'b1) || (edge_index - last_restart < SETTLE_PERIODS);
    expected_hi = sample(edge_index - HI_DELAY);
    edge_index = edge_index + 1;
  end

  always @(negedge rst_n) begin
    if (reset_test_done) begin
      if (expected_settle === 1'b1) resets_in_settle = resets_in_settle + 1;
      else resets_running = resets_running + 1;
    end
    edges_released = 0;
    expected_settle = 1'b1;

    // Inputs stay 50 ns away from clock edges, so this check still sees the asynchronous set
    // alone, with room for the cell delays of the routed netlist.
    #20 check("rst_n fell");
  end

  // Comparison
  task automatic check(input string when);
    if (settle !== expected_settle || (expected_hi !== 1'bx && hi !== expected_hi)) begin
      failures = failures + 1;
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0t ns (%s): settle %b hi %b, expected settle %b hi %b",
                 $time, when, settle, hi, expected_settle, expected_hi);
    end
  endtask

  always @(negedge clk) begin
    check("mid-period");
    if (reset_test_done && ($isunknown(settle) || $isunknown(hi)))
      unknown_outputs = unknown_outputs + 1;
    else if (rst_n === 1'b0 && $isunknown(settle))
      unknown_outputs = unknown_outputs + 1;
  end

  // Stimulus
  //
  // Inputs change only away from clock edges (more than 50 ns), because the model samples them
  // at the edge and an input changing with the edge would be a race in the simulator.
  function automatic integer away_from_edges(input integer delay);
    integer moment;
    moment = $time + delay;
    if (moment % HALF < 50) delay = delay + 100;
    else if (moment % HALF > HALF - 50) delay = delay - 100;
    away_from_edges = delay;
  endfunction

  function automatic integer random_between(input integer low, input integer high);
    random_between = low + ({$random(seed)} % (high - low + 1));
  endfunction

  task automatic wait_ns(input integer delay);
    #(away_from_edges(delay));
  endtask

  task automatic toggle_range;
    if (expected_settle === 1'b1 && edges_released > RELEASE_EDGES) close_changes = close_changes + 1;
    range = !range;
  endtask

  initial begin
    integer event_index, kind;
    rst_n = 1'bx;
    range = 1'bx;

    // reset test: unknown inputs, then reset with known inputs and a running clock
    #1000;
    rst_n = 1'b0;
    range = 1'b1;
    #(5 * PERIOD);
    rst_n = 1'b1;
    reset_test_done = 1'b1;
    #(20 * PERIOD);

    // random range changes and resets
    for (event_index = 0; event_index < EVENTS; event_index = event_index + 1) begin
      kind = random_between(0, 9);
      case (kind)
        0, 1, 2, 3: begin
          wait_ns(random_between(PERIOD / 5, 12 * PERIOD));
          toggle_range();
        end
        4, 5: begin
          wait_ns(random_between(PERIOD / 5, 4 * PERIOD));
          toggle_range();
        end
        6, 7: begin
          wait_ns(random_between(PERIOD, 8 * PERIOD));
          toggle_range();
          wait_ns(random_between(PERIOD / 20, PERIOD - PERIOD / 20));
          range = !range;
          short_pulses = short_pulses + 1;
        end
        default: begin
          wait_ns(random_between(PERIOD / 5, 10 * PERIOD));
          rst_n = 1'b0;
          wait_ns(random_between(PERIOD / 10, 3 * PERIOD));
          rst_n = 1'b1;
        end
      endcase
    end
    #(12 * PERIOD);

    // every kind of stimulus must have happened
    if (restarts_in_settle == 0 || short_pulses == 0 || close_changes == 0 ||
        resets_in_settle == 0 || resets_running == 0) begin
      failures = failures + 1;
      $display("stimulus incomplete: restarts in settle %0d, short pulses %0d, close changes %0d, resets in settle %0d, resets running %0d",
               restarts_in_settle, short_pulses, close_changes, resets_in_settle, resets_running);
    end
    $display("edges %0d, restarts in settle %0d, short pulses %0d, close changes %0d, resets in settle %0d, resets running %0d",
             edge_index, restarts_in_settle, short_pulses, close_changes, resets_in_settle, resets_running);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
