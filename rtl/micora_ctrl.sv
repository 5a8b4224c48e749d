// micora_ctrl holds the master's trim code and drives the lock pin. The trim register loads the trim
// pins on reference edges while en holds the logic in reset, and keeps that code from the release on.
// The reference domain counts the master's edges, through a Gray counter and a two-flop synchroniser,
// over windows of 16 reference cycles and raises lock after two windows in a row within one count of
// 16. The VCO domain clears lock after eight of its edges with no reference edge, because the
// reference domain stands still when the reference stops.

module micora_ctrl (
    input  logic       ref_clk,
    input  logic       vco_clk,
    input  logic       en,
    input  logic [3:0] trim_pins,
    output logic [3:0] trim,
    output logic       lock
);

  // A window reads up to 63 edges (7.9 MHz), well above the fastest master.
  localparam int WINDOW_CYCLES = 16;
  localparam int COUNT_BITS = 6;
  localparam int CLEAR_EDGES = 8;

  localparam logic [COUNT_BITS-1:0] LOW_COUNT = COUNT_BITS'(WINDOW_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] HIGH_COUNT = COUNT_BITS'(WINDOW_CYCLES + 1);

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] binary;
    binary[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // Reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] vco_reset_sync;
  logic [1:0] lock_reset_sync;
  logic ref_run;
  logic vco_run;
  logic lock_run;
  logic ref_lost;

  always_ff @(posedge ref_clk or negedge en)
    if (!en) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge vco_clk or negedge en)
    if (!en) vco_reset_sync <= 2'b00;
    else vco_reset_sync <= {vco_reset_sync[0], 1'b1};

  // The lock detector is also held in reset while the VCO domain sees no reference, so that a
  // returning reference starts it from scratch.
  wire lock_clear_n = en & ~ref_lost;

  always_ff @(posedge ref_clk or negedge lock_clear_n)
    if (!lock_clear_n) lock_reset_sync <= 2'b00;
    else lock_reset_sync <= {lock_reset_sync[0], 1'b1};

  assign ref_run = ref_reset_sync[1];
  assign vco_run = vco_reset_sync[1];
  assign lock_run = lock_reset_sync[1];

  // Trim register
  // No reset: it loads on every reference edge while the logic is in reset, so it is known before
  // en rises whenever the reference runs.
  always_ff @(posedge ref_clk)
    if (!ref_run) trim <= trim_pins;

  // VCO edge counter, Gray coded
  logic [COUNT_BITS-1:0] vco_binary;
  logic [COUNT_BITS-1:0] vco_gray;

  always_ff @(posedge vco_clk or negedge vco_run)
    if (!vco_run) begin
      vco_binary <= '0;
      vco_gray <= '0;
    end else begin
      vco_binary <= vco_binary + 1'b1;
      vco_gray <= (vco_binary + 1'b1) ^ ((vco_binary + 1'b1) >> 1);
    end

  // Gray count into the reference domain
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;

  always_ff @(posedge ref_clk or negedge ref_run)
    if (!ref_run) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= vco_gray;
      gray_sync <= gray_meta;
    end

  wire [COUNT_BITS-1:0] vco_count = gray_to_binary(gray_sync);

  // Windows of 16 reference cycles
  // The phase starts at the window's last cycle, so the first edge after the release takes the
  // starting count and the first judgement comes exactly one window later.
  logic [3:0] window_phase;
  logic window_started;
  logic [COUNT_BITS-1:0] window_start;
  logic good_window;

  wire [COUNT_BITS-1:0] window_edges = vco_count - window_start;
  wire within_one = (window_edges >= LOW_COUNT) && (window_edges <= HIGH_COUNT);

  always_ff @(posedge ref_clk or negedge lock_run)
    if (!lock_run) begin
      window_phase <= 4'(WINDOW_CYCLES - 1);
      window_started <= 1'b0;
      window_start <= '0;
      good_window <= 1'b0;
      lock <= 1'b0;
    end else begin
      window_phase <= window_phase + 1'b1;
      if (window_phase == 4'(WINDOW_CYCLES - 1)) begin
        window_start <= vco_count;
        window_started <= 1'b1;
        if (window_started) begin
          good_window <= within_one;
          lock <= within_one && good_window;
        end
      end
    end

  // Reference toggle into the VCO domain
  // The toggle moves on the reference's falling edge. Once the loop is locked the PFD lines up the
  // rising edges of ref and fb, and a toggle moving on the rising edge would be sampled in its own
  // transition on every cycle.
  logic ref_toggle;
  logic toggle_meta;
  logic toggle_sync;
  logic toggle_seen;

  always_ff @(negedge ref_clk or negedge ref_run)
    if (!ref_run) ref_toggle <= 1'b0;
    else ref_toggle <= ~ref_toggle;

  always_ff @(posedge vco_clk or negedge vco_run)
    if (!vco_run) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_seen <= 1'b0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
    end

  // VCO edges since the last synchronised reference edge
  // The edge that finds a new synchronised toggle is the first edge after it, so it counts one.
  logic [3:0] idle_edges;

  always_ff @(posedge vco_clk or negedge vco_run)
    if (!vco_run) begin
      idle_edges <= '0;
      ref_lost <= 1'b0;
    end else if (toggle_sync != toggle_seen) begin
      idle_edges <= 4'd1;
      ref_lost <= 1'b0;
    end else if (idle_edges != 4'(CLEAR_EDGES)) begin
      idle_edges <= idle_edges + 1'b1;
      ref_lost <= idle_edges == 4'(CLEAR_EDGES - 1);
    end

endmodule
