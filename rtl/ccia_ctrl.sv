// Control logic of the amplifier: makes settle, hi and lo from rst_n and the range pins, and
// freeze and clear for the integrator of the ripple-reduction loop (RRL).
//
// We synchronise range and mid in two flops each, decode the selected range from them and compare
// it straight with the hi and lo registers, so that any difference restarts settle for
// SETTLE_PERIODS clock periods, as the release of the synchronised reset does. hi and lo load the
// decoded range on the edge after a restart, where settle is high and the counter still holds its
// reload value, and the comparison is ignored on that edge. A second change or the end of a
// one-period pulse on that edge therefore goes straight into hi and lo, which still have three
// periods of settle after them as after a single change. During reset every edge is a load edge,
// so hi and lo follow the pins.
//
// freeze holds the RRL integrator while the amplifier settles and for FREEZE_TAIL_PERIODS more.
// When settle falls the counter reloads and counts the tail, and the freeze flop stays set while
// settle is high or the count is not zero. freeze is a flop of its own, so it is glitch-free and
// rises on the restart edge together with settle. clear empties the integrator and is a plain
// gate of rst_n and rrl with no flop.
//
// | Range | range | mid | hi | lo |
// |-------|-------|-----|----|----|
// | high  | 1     | x   | 1  | 0  |
// | mid   | 0     | 1   | 0  | 0  |
// | low   | 0     | 0   | 0  | 1  |
//
// | RRL     | rst_n | rrl | clear |
// |---------|-------|-----|-------|
// | reset   | 0     | x   | 1     |
// | held    | 1     | 0   | 1     |
// | running | 1     | 1   | 0     |
//
// Each row is one rising edge of clk, judged on the register values just before it, where
// selected is the range decoded from range_sync and mid_sync:
//
// | Before the edge                              | settle after | count after | freeze after | hi, lo after |
// |----------------------------------------------|--------------|-------------|--------------|--------------|
// | rst_n low (asynchronous, no edge needed)     | 1            | 3           | 1            | unchanged    |
// | released = 0                                 | 1            | 3           | 1            | selected     |
// | settle = 1 and count = 3 (load edge)         | 1            | 2           | 1            | selected     |
// | selected != {hi, lo}                         | 1            | 3           | 1            | unchanged    |
// | otherwise, count > 0                         | unchanged    | count - 1   | 1            | unchanged    |
// | otherwise, settle = 1                        | 0            | 1           | 1            | unchanged    |
// | otherwise                                    | 0            | 0           | 0            | unchanged    |
//
// A restart edge is one of the second or fourth rows, and settle falls on the fourth edge after
// the last of them. rst_n rising before edge 1 makes released = 1 after edge 2, so edges 1 and 2
// restart, edge 3 is the last load edge and settle falls on edge 6 after the release. A pin change
// sampled on edge 1 reaches its synchroniser output after edge 2, restarts on edge 3, moves hi and
// lo on edge 4 and lets settle fall on edge 7. freeze falls on the second edge after settle, so
// on edge 8 after the release. During reset hi and lo are known three edges after the pins are.

module ccia_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    input  logic mid,
    input  logic rrl,
    output logic settle,
    output logic hi,
    output logic lo,
    output logic freeze,
    output logic clear
);

  localparam int SETTLE_PERIODS = 4;
  localparam int FREEZE_TAIL_PERIODS = 2;
  localparam logic [1:0] RELOAD = 2'(SETTLE_PERIODS - 1);
  localparam logic [1:0] TAIL = 2'(FREEZE_TAIL_PERIODS - 1);

  logic release_meta, released;
  logic range_meta, range_sync, mid_meta, mid_sync;
  logic [1:0] selected;
  logic [1:0] count;
  logic load, restart;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      release_meta <= 1'b0;
      released     <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      released     <= release_meta;
    end

  // range synchronisers, without reset so that hi and lo follow the pins during reset
  always_ff @(posedge clk) begin
    range_meta <= range;
    range_sync <= range_meta;
    mid_meta   <= mid;
    mid_sync   <= mid_meta;
  end

  assign selected = {range_sync, !range_sync && !mid_sync};
  assign load     = settle && (count == RELOAD);
  assign restart  = !released || (!load && (selected != {hi, lo}));

  // range outputs
  always_ff @(posedge clk)
    if (load) {hi, lo} <= selected;

  // settle counter and freeze tail
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settle <= 1'b1;
      count  <= RELOAD;
      freeze <= 1'b1;
    end else if (restart) begin
      settle <= 1'b1;
      count  <= RELOAD;
      freeze <= 1'b1;
    end else if (count != 0) begin
      count  <= count - 2'd1;
      freeze <= 1'b1;
    end else if (settle) begin
      settle <= 1'b0;
      count  <= TAIL;
      freeze <= 1'b1;
    end else begin
      freeze <= 1'b0;
    end

  // RRL integrator reset
  assign clear = !rst_n || !rrl;

endmodule
