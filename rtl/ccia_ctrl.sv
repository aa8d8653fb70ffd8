// Control logic of the amplifier: makes settle and hi from rst_n and range.
//
// We hold settle high while rst_n is low and for SETTLE_PERIODS clock periods after the last
// restart, which is the release of the synchronised reset or a change of the synchronised range.
// range passes through two synchroniser flops and one more stage (range_seen) that detects the
// change, and hi is the stage after that, so hi always moves one period after settle has risen.
// The range stages have no reset, because hi follows range during reset as well.
//
// Each row is one rising edge of clk, judged on the register values just before it:
//
// | Before the edge                          | settle after      | count after | hi after   |
// |------------------------------------------|-------------------|-------------|------------|
// | rst_n low (asynchronous, no edge needed) | 1                 | 3           | unchanged  |
// | released = 0                             | 1                 | 3           | range_seen |
// | range_sync != range_seen                 | 1                 | 3           | range_seen |
// | otherwise, count > 0                     | unchanged         | count - 1   | range_seen |
// | otherwise, count = 0                     | 0                 | 0           | range_seen |
//
// A restart edge is one of the second or third rows, and settle falls on the fourth edge after
// the last of them. rst_n rising before edge 1 makes released = 1 after edge 2, so edges 1 and 2
// restart and settle falls on edge 6 after the release. A change of range moves range_sync on
// edge 2 after it is sampled, restarts on edge 3, moves hi on edge 4 and lets settle fall on edge 7.
// hi is known after four edges with range known, whether rst_n is low or not.

module ccia_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    output logic settle,
    output logic hi
);

  localparam int SETTLE_PERIODS = 4;

  logic release_meta, released;
  logic range_meta, range_sync, range_seen;
  logic [1:0] count;
  logic restart;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      release_meta <= 1'b0;
      released     <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      released     <= release_meta;
    end

  // range synchroniser, change detector and hi
  always_ff @(posedge clk) begin
    range_meta <= range;
    range_sync <= range_meta;
    range_seen <= range_sync;
    hi         <= range_seen;
  end

  assign restart = !released || (range_sync != range_seen);

  // settle counter
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settle <= 1'b1;
      count  <= 2'(SETTLE_PERIODS - 1);
    end else if (restart) begin
      settle <= 1'b1;
      count  <= 2'(SETTLE_PERIODS - 1);
    end else if (count != 0) begin
      count <= count - 2'd1;
    end else begin
      settle <= 1'b0;
    end

endmodule
