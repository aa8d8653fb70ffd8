// Self-checking testbench of ccia_ctrl, with its reset test
`timescale 1ns / 1ps

module ccia_ctrl_tb;

  localparam int PERIOD = 5000;
  localparam int HALF = PERIOD / 2;
  localparam int SETTLE_PERIODS = 4;
  localparam int FREEZE_TAIL_PERIODS = 2;
  localparam int RELEASE_EDGES = 2;
  localparam int SYNC_EDGES = 2;
  localparam int EVENTS = 800;
  localparam int MAX_EDGES = 65536;
  localparam int REPORT_LIMIT = 20;

  // ranges as {hi, lo}
  localparam logic [1:0] HIGH = 2'b10;
  localparam logic [1:0] MID = 2'b00;
  localparam logic [1:0] LOW = 2'b01;

  logic clk, rst_n, range, mid, rrl;
  wire settle, hi, lo, freeze, clear;

  ccia_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .range(range),
      .mid(mid),
      .rrl(rrl),
      .settle(settle),
      .hi(hi),
      .lo(lo),
      .freeze(freeze),
      .clear(clear)
  );

  integer failures = 0;
  integer unknown_outputs = 0;
  integer seed = 20240611;
  integer rrl_seed = 20240917;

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

  // Range coding
  function automatic logic [1:0] decode(input logic range_pin, input logic mid_pin);
    if (range_pin === 1'b1) decode = HIGH;
    else if (range_pin === 1'b0 && mid_pin === 1'b1) decode = MID;
    else if (range_pin === 1'b0 && mid_pin === 1'b0) decode = LOW;
    else decode = 2'bxx;
  endfunction

  function automatic integer range_number(input logic [1:0] code);
    range_number = (code == HIGH) ? 0 : (code == MID) ? 1 : 2;
  endfunction

  function automatic string range_name(input integer number);
    range_name = (number == 0) ? "high" : (number == 1) ? "mid" : "low";
  endfunction

  // Reference model
  //
  // Each rising edge gets an index. The model keeps the pins sampled at every edge and the edge of
  // the last restart. A sample reaches the comparison SYNC_EDGES edges after its own. A restart is
  // the release of rst_n or a difference between the synchronised range and the range the outputs
  // show, and the outputs take the synchronised range on the edge after a restart (or after rst_n
  // fell), where no difference is looked for. freeze stays high for FREEZE_TAIL_PERIODS edges after
  // settle falls, and clear is a function of the pins alone.
  logic range_at[0:MAX_EDGES-1];
  logic mid_at[0:MAX_EDGES-1];
  integer edge_index = 0;
  integer edges_released = 0;
  integer last_restart = -1000;
  logic reset_fell = 1'b0;
  logic expected_settle = 1'bx;
  logic expected_freeze = 1'bx;
  logic [1:0] expected_range = 2'bxx;
  logic reset_test_done = 1'b0;
  logic quiet_edge = 1'b0;

  // coverage of the stimulus
  integer moves[0:8];
  integer both_in_one_period = 0;
  integer one_period_apart = 0;
  integer quiet_mid_toggles = 0;
  integer short_pulses = 0;
  integer restarts_in_settle = 0;
  integer close_changes = 0;
  integer resets_in_settle = 0;
  integer resets_running = 0;
  integer restarts_in_tail = 0;
  integer rrl_lows_running = 0;
  integer rrl_lows_frozen = 0;
  integer rrl_lows_in_reset = 0;

  initial for (int index = 0; index < 9; index++) moves[index] = 0;

  function automatic logic [1:0] selected_at(input integer index);
    selected_at = (index >= 0) ? decode(range_at[index], mid_at[index]) : 2'bxx;
  endfunction

  function automatic logic range_moved(input integer index);
    range_moved = index >= 1 && range_at[index] !== range_at[index-1];
  endfunction

  function automatic logic mid_moved(input integer index);
    mid_moved = index >= 1 && mid_at[index] !== mid_at[index-1];
  endfunction

  always @(posedge clk) begin
    logic [1:0] selected;
    logic load, restart, running;
    range_at[edge_index] = range;
    mid_at[edge_index] = mid;
    selected = selected_at(edge_index - SYNC_EDGES);

    if (rst_n !== 1'b1) edges_released = 0;
    else edges_released = edges_released + 1;
    running = rst_n === 1'b1 && edges_released > RELEASE_EDGES;

    load = (edge_index - last_restart == 1) || reset_fell;
    reset_fell = 1'b0;
    restart = !running || (!load && selected !== expected_range);

    if (running && restart && expected_settle === 1'b1) restarts_in_settle = restarts_in_settle + 1;
    if (running && restart && expected_settle === 1'b0 && expected_freeze === 1'b1)
      restarts_in_tail = restarts_in_tail + 1;

    // mid toggling in the high range reaches the comparison while settle is low
    quiet_edge = 1'b0;
    if (running && !restart && !load && expected_settle === 1'b0 &&
        mid_moved(edge_index - SYNC_EDGES) &&
        range_at[edge_index-SYNC_EDGES] === 1'b1 && range_at[edge_index-SYNC_EDGES-1] === 1'b1) begin
      quiet_mid_toggles = quiet_mid_toggles + 1;
      quiet_edge = 1'b1;
    end

    if (load) begin
      if (!$isunknown(expected_range) && !$isunknown(selected) && selected != expected_range)
        moves[3 * range_number(expected_range) + range_number(selected)] += 1;
      expected_range = selected;
    end
    if (restart) last_restart = edge_index;
    expected_settle = (rst_n !== 1'b1) || (edge_index - last_restart < SETTLE_PERIODS);
    expected_freeze = (rst_n !== 1'b1) || (edge_index - last_restart < SETTLE_PERIODS + FREEZE_TAIL_PERIODS);

    // both pins moving between two edges, or one period apart with the range changing each time
    if (reset_test_done && rst_n === 1'b1) begin
      if (range_moved(edge_index) && mid_moved(edge_index))
        both_in_one_period = both_in_one_period + 1;
      if (range_moved(edge_index) != mid_moved(edge_index) &&
          range_moved(edge_index - 1) != mid_moved(edge_index - 1) &&
          range_moved(edge_index) != range_moved(edge_index - 1) &&
          selected_at(edge_index) !== selected_at(edge_index - 1) &&
          selected_at(edge_index - 1) !== selected_at(edge_index - 2))
        one_period_apart = one_period_apart + 1;
    end

    edge_index = edge_index + 1;
  end

  always @(negedge rst_n) begin
    if (reset_test_done) begin
      if (expected_settle === 1'b1) resets_in_settle = resets_in_settle + 1;
      else resets_running = resets_running + 1;
      if (rrl === 1'b0) rrl_lows_in_reset = rrl_lows_in_reset + 1;
    end
    edges_released = 0;
    reset_fell = 1'b1;
    expected_settle = 1'b1;
    expected_freeze = 1'b1;

    // Inputs stay 50 ns away from clock edges, so this check still sees the asynchronous set
    // alone, with room for the cell delays of the routed netlist.
    #20 check("rst_n fell");
  end

  // Comparison
  function automatic logic expected_clear;
    if (rst_n === 1'b0 || rrl === 1'b0) expected_clear = 1'b1;
    else if (rst_n === 1'b1 && rrl === 1'b1) expected_clear = 1'b0;
    else expected_clear = 1'bx;
  endfunction

  task automatic check(input string when);
    logic clear_wanted;
    clear_wanted = expected_clear();
    if (settle !== expected_settle || freeze !== expected_freeze ||
        (clear_wanted !== 1'bx && clear !== clear_wanted) ||
        (!$isunknown(expected_range) && {hi, lo} !== expected_range)) begin
      failures = failures + 1;
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0d ns (%s): settle %b hi %b lo %b freeze %b clear %b, expected %b %b %b %b %b",
                 $time, when, settle, hi, lo, freeze, clear, expected_settle, expected_range[1],
                 expected_range[0], expected_freeze, clear_wanted);
    end
  endtask

  always @(negedge clk) begin
    check(quiet_edge ? "mid toggled in the high range" : "mid-period");
    if (reset_test_done && ($isunknown(settle) || $isunknown(hi) || $isunknown(lo) || $isunknown(freeze) ||
                            $isunknown(clear)))
      unknown_outputs = unknown_outputs + 1;
    else if (rst_n === 1'b0 && ($isunknown(settle) || $isunknown(freeze) || $isunknown(clear)))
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

  task automatic note_change;
    if (expected_settle === 1'b1 && edges_released > RELEASE_EDGES) close_changes = close_changes + 1;
  endtask

  // Moves to another range picked at random. Where both pins change, they change together for a
  // gap of 0 and otherwise in random order, gap ns apart (at least 150 ns).
  task automatic change_range(input integer gap);
    logic [1:0] target;
    logic new_range, new_mid;
    target = decode(range, mid);
    case (target)
      HIGH: target = random_between(0, 1) ? MID : LOW;
      MID: target = random_between(0, 1) ? HIGH : LOW;
      default: target = random_between(0, 1) ? HIGH : MID;
    endcase
    new_range = target == HIGH;
    new_mid = (target == HIGH) ? random_between(0, 1) : target == MID;

    note_change();
    if (gap == 0 || new_range === range || new_mid === mid) begin
      range = new_range;
      mid = new_mid;
    end else if (random_between(0, 1)) begin
      range = new_range;
      wait_ns(gap);
      mid = new_mid;
    end else begin
      mid = new_mid;
      wait_ns(gap);
      range = new_range;
    end
  endtask

  // rrl draws from its own seed, so that the range and reset events keep their sequence
  function automatic integer rrl_random_between(input integer low, input integer high);
    rrl_random_between = low + ({$random(rrl_seed)} % (high - low + 1));
  endfunction

  function automatic integer random_gap;
    case (random_between(0, 2))
      0: random_gap = 0;
      1: random_gap = random_between(150, PERIOD / 2);
      default: random_gap = random_between(PERIOD - PERIOD / 4, PERIOD + PERIOD / 4);
    endcase
  endfunction

  initial begin
    integer event_index, kind;
    rst_n = 1'bx;
    range = 1'bx;
    mid = 1'bx;
    rrl = 1'bx;

    // reset test: unknown inputs, then reset with known range pins and a running clock, where
    // rrl stays unknown because rst_n alone must set clear
    #1000;
    rst_n = 1'b0;
    range = 1'b1;
    mid = 1'b0;
    #(5 * PERIOD);
    rrl = 1'b1;
    rst_n = 1'b1;
    reset_test_done = 1'b1;
    #(20 * PERIOD);

    // random range changes, pulses and resets
    for (event_index = 0; event_index < EVENTS; event_index = event_index + 1) begin
      kind = random_between(0, 11);
      case (kind)
        0, 1, 2, 3: begin
          wait_ns(random_between(PERIOD / 5, 12 * PERIOD));
          change_range(random_gap());
        end
        4, 5: begin
          wait_ns(random_between(PERIOD / 5, 4 * PERIOD));
          change_range(random_gap());
        end
        6: begin
          // mid toggled in the high range, once settle is low
          if (range !== 1'b1) begin
            wait_ns(random_between(PERIOD / 5, 4 * PERIOD));
            note_change();
            range = 1'b1;
            wait_ns(random_between(8 * PERIOD, 10 * PERIOD));
          end
          wait_ns(random_between(PERIOD / 5, 4 * PERIOD));
          note_change();
          mid = !mid;
        end
        7, 8: begin
          wait_ns(random_between(PERIOD, 8 * PERIOD));
          note_change();
          if (kind == 7) begin
            range = !range;
            wait_ns(random_between(PERIOD / 20, PERIOD - PERIOD / 20));
            range = !range;
          end else begin
            mid = !mid;
            wait_ns(random_between(PERIOD / 20, PERIOD - PERIOD / 20));
            mid = !mid;
          end
          short_pulses = short_pulses + 1;
        end
        9: begin
          // two changes of range one period apart, one on each pin
          wait_ns(random_between(PERIOD, 8 * PERIOD));
          note_change();
          if (range === 1'b1) begin
            range = 1'b0;
            wait_ns(random_between(PERIOD - PERIOD / 4, PERIOD + PERIOD / 4));
            note_change();
            mid = !mid;
          end else begin
            mid = !mid;
            wait_ns(random_between(PERIOD - PERIOD / 4, PERIOD + PERIOD / 4));
            note_change();
            range = 1'b1;
          end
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
    for (int from = 0; from < 3; from++)
      for (int to = 0; to < 3; to++)
        if (from != to && moves[3 * from + to] == 0) begin
          failures = failures + 1;
          $display("stimulus incomplete: no move from the %s range to the %s range", range_name(from),
                   range_name(to));
        end
    if (both_in_one_period == 0 || one_period_apart == 0 || quiet_mid_toggles == 0 || short_pulses == 0 ||
        restarts_in_settle == 0 || close_changes == 0 || resets_in_settle == 0 || resets_running == 0 ||
        restarts_in_tail == 0 || rrl_lows_running == 0 || rrl_lows_frozen == 0 || rrl_lows_in_reset == 0) begin
      failures = failures + 1;
      $display("stimulus incomplete: a count below is 0");
    end

    $display("edges %0d, moves high-mid %0d, high-low %0d, mid-high %0d, mid-low %0d, low-high %0d, low-mid %0d",
             edge_index, moves[1], moves[2], moves[3], moves[5], moves[6], moves[7]);
    $display("both pins in one period %0d, one period apart %0d, mid toggles in the high range %0d, short pulses %0d",
             both_in_one_period, one_period_apart, quiet_mid_toggles, short_pulses);
    $display("restarts in settle %0d, close changes %0d, resets in settle %0d, resets running %0d",
             restarts_in_settle, close_changes, resets_in_settle, resets_running);
    $display("rrl low running %0d, while frozen %0d, across a reset %0d, restarts in the freeze tail %0d",
             rrl_lows_running, rrl_lows_frozen, rrl_lows_in_reset, restarts_in_tail);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // rrl low for up to six periods at a time, beside the events above
  initial begin
    wait (reset_test_done);
    forever begin
      wait_ns(rrl_random_between(5 * PERIOD, 40 * PERIOD));
      if (rst_n !== 1'b1) rrl_lows_in_reset = rrl_lows_in_reset + 1;
      else if (expected_freeze === 1'b1) rrl_lows_frozen = rrl_lows_frozen + 1;
      else rrl_lows_running = rrl_lows_running + 1;
      rrl = 1'b0;
      #20 check("rrl fell");
      wait_ns(rrl_random_between(PERIOD / 5, 6 * PERIOD));
      rrl = 1'b1;
      #20 check("rrl rose");
    end
  end

endmodule
