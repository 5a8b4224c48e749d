// Self-checking testbench of micora_ctrl around a behavioural master VCO and reference
`timescale 1ns / 1ps

module micora_ctrl_tb;

  // Reference and windows
  localparam real REF_HALF = 250.0;
  localparam real WINDOW = 16 * 2 * REF_HALF;

  // Master VCO model at tt: 2 MHz at the locked V_TUNE, slope from the K_vco table, no
  // oscillation below the triode turn-on
  localparam real F_LOCK_MHZ = 2.0;
  localparam real V_LOCK = 1.32;
  localparam real K_VCO_MHZ_PER_V = 3.5;
  localparam real V_STOP = 1.0;
  // The loop's precharge puts the master near 2 MHz. The model starts it 7 counts slow instead,
  // so that it settles over more than a window.
  localparam real V_START = 1.07;
  localparam real START_UP = 5000.0;
  localparam real SETTLE_TAU = 2000.0;
  // With the reference gone the pump drains V_TUNE against its floor, about 0.27 V in 12 us.
  localparam real DRAIN_V_PER_NS = 0.0225e-3;
  localparam real LOCKED_DELAY = 3.0;
  localparam int JITTER_NS = 2;
  localparam int JITTER_SEED = 2024;

  // Eight VCO edges after the synchroniser's two: the tenth VCO edge after the reference's last
  // falling edge clears lock.
  localparam int CLEAR_EDGE = 10;

  // Lock after en with the master locked from the start: the reset is released on the second
  // reference edge and the third takes the first count. The first window reads 14, because the
  // VCO domain's own reset holds the counter for its first edges, and two good windows end on
  // edge 51.
  localparam int FIRST_LOCK_EDGE = 51;

  localparam int MODEL_HELD = 0;
  localparam int MODEL_LOCKED = 1;
  localparam int MODEL_SETTLING = 2;
  localparam int MODEL_DRAINING = 3;

  logic ref_clk = 1'b0;
  logic vco_clk = 1'b0;
  logic en;
  logic [3:0] trim_pins = 4'd9;
  logic [3:0] trim;
  logic lock;

  micora_ctrl dut (
      .ref_clk(ref_clk),
      .vco_clk(vco_clk),
      .en(en),
      .trim_pins(trim_pins),
      .trim(trim),
      .lock(lock)
  );

  // Checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // Reference
  bit ref_running = 1'b1;
  real ref_rose_at = 0.0;

  // The edge's time is set before any process that waits on the edge runs.
  always #(REF_HALF)
    if (ref_running) begin
      ref_clk = ~ref_clk;
      if (ref_clk) ref_rose_at = $realtime;
    end

  // Master VCO model
  real vtune = V_START;
  int mode = MODEL_HELD;
  real master_start = 0.0;
  real settle_from = V_START;
  real settle_start = 0.0;
  int jitter_seed = JITTER_SEED;
  real last_jitter = 0.0;
  real half_period;
  real jitter;
  event model_changed;

  function automatic real vco_mhz(input real v);
    return (v < V_STOP) ? 0.0 : F_LOCK_MHZ + K_VCO_MHZ_PER_V * (v - V_LOCK);
  endfunction

  function automatic real vtune_for(input real counts);
    return V_LOCK + (counts / 16.0 * F_LOCK_MHZ - F_LOCK_MHZ) / K_VCO_MHZ_PER_V;
  endfunction

  // Edges per window away from 16 at V_TUNE v
  function automatic real count_error(input real v);
    return 16.0 * K_VCO_MHZ_PER_V * (v - V_LOCK) / F_LOCK_MHZ;
  endfunction

  always #50 begin
    if (mode == MODEL_SETTLING && $realtime >= settle_start)
      vtune = V_LOCK + (settle_from - V_LOCK) * $exp(-($realtime - settle_start) / SETTLE_TAU);
    else if (mode == MODEL_DRAINING) vtune = vtune - DRAIN_V_PER_NS * 50.0;
  end

  // Locked, the master's rising edge follows the reference's by 3 to 5 ns. Otherwise it runs free at
  // the frequency of its V_TUNE, every edge moved by its own jitter.
  always begin
    if (!en || $realtime < master_start || vco_mhz(vtune) <= 0.0) begin
      vco_clk = 1'b0;
      last_jitter = 0.0;
      #10;
    end else if (mode == MODEL_LOCKED && ref_running) begin
      @(posedge ref_clk or model_changed or negedge en);
      if (ref_rose_at == $realtime && mode == MODEL_LOCKED && en) begin
        #(LOCKED_DELAY + $dist_uniform(jitter_seed, 0, JITTER_NS)) vco_clk = 1'b1;
        #(REF_HALF) vco_clk = 1'b0;
      end
    end else begin
      half_period = 500.0 / vco_mhz(vtune);
      jitter = $dist_uniform(jitter_seed, -JITTER_NS, JITTER_NS);
      #(half_period + jitter - last_jitter) vco_clk = ~vco_clk;
      last_jitter = jitter;
    end
  end

  task automatic hold_counts(input real counts);
    mode = MODEL_HELD;
    vtune = vtune_for(counts);
    ->model_changed;
  endtask

  task automatic lock_master();
    mode = MODEL_LOCKED;
    vtune = V_LOCK;
    ->model_changed;
  endtask

  task automatic settle_master(input real start);
    settle_from = vtune;
    settle_start = start;
    mode = MODEL_SETTLING;
    ->model_changed;
  endtask

  // Monitors
  int lock_rises = 0;
  int lock_falls = 0;
  real lock_rose_at = 0.0;
  real lock_fell_at = 0.0;
  int ref_edges_since_en = 0;
  int lock_rise_edge = 0;
  int vco_edges_since_ref_fall = 0;
  int vco_edges_at_fall = 0;
  real vco_rose_at = 0.0;

  always @(posedge ref_clk) ref_edges_since_en++;
  always @(posedge en) ref_edges_since_en = 0;
  always @(negedge ref_clk) vco_edges_since_ref_fall = 0;

  always @(posedge vco_clk) begin
    vco_edges_since_ref_fall++;
    vco_rose_at = $realtime;
  end

  always @(posedge lock) begin
    lock_rises++;
    lock_rose_at = $realtime;
    lock_rise_edge = ref_edges_since_en;
  end

  always @(negedge lock) begin
    lock_falls++;
    lock_fell_at = $realtime;
    vco_edges_at_fall = vco_edges_since_ref_fall;
  end

  // Steps
  task automatic stay_locked(input real duration, input string what);
    int falls;
    falls = lock_falls;
    check(lock === 1'b1, {what, ": lock high at the start"});
    #(duration);
    check(lock === 1'b1 && lock_falls == falls, {what, ": lock stays high"});
  endtask

  task automatic stay_unlocked(input real duration, input string what);
    int rises;
    rises = lock_rises;
    #(duration);
    check(lock === 1'b0 && lock_rises == rises, {what, ": lock stays low"});
  endtask

  task automatic wait_for_lock(input real limit);
    real deadline;
    deadline = $realtime + limit;
    while (lock !== 1'b1 && $realtime < deadline) #10;
  endtask

  task automatic wait_for_unlock(input real limit);
    real deadline;
    deadline = $realtime + limit;
    while (lock !== 1'b0 && $realtime < deadline) #10;
  endtask

  // A window off by more than one count clears lock, and a locked master qualifies again
  task automatic off_and_back(input real counts, input string what);
    real changed;
    changed = $realtime;
    hold_counts(counts);
    wait_for_unlock(2 * WINDOW + 1500.0);
    check(lock === 1'b0, {what, ": lock falls within two windows"});
    stay_unlocked(4 * WINDOW - ($realtime - changed), what);
    changed = $realtime;
    lock_master();
    wait_for_lock(3 * WINDOW + 1500.0);
    check(lock === 1'b1, {what, ": lock rises again within three windows"});
    check(lock_rose_at - changed >= WINDOW, {what, ": lock waits for a whole good window"});
    #(WINDOW);
  endtask

  // A change of the trim code and an en pulse, then the master's start-up and settling
  // Each window's reading is good to one count, so a window can pass while the master is still two
  // counts slow, and the earliest lock is a window after that.
  task automatic reset_with_code(input logic [3:0] code, input real low_time, input real start_up);
    real within_two;
    real settled;
    trim_pins = code;
    #(100.0);
    en = 1'b0;
    #1;
    check(lock === 1'b0, "en low clears lock at once");
    #(low_time);
    if (low_time > 4 * REF_HALF) check(trim === code, "trim loads the new code while en is low");
    mode = MODEL_HELD;
    vtune = V_START;
    en = 1'b1;
    master_start = $realtime + start_up;
    fork
      begin
        repeat (3) @(posedge ref_clk);
        check(trim === code, "trim holds the new code after the release");
      end
    join_none
    if (start_up == 0.0) begin
      lock_master();
      wait_for_lock(30 * WINDOW);
      check(lock === 1'b1, "lock rises after the reset with the master locked");
      check(lock_rise_edge >= FIRST_LOCK_EDGE - 1 && lock_rise_edge <= FIRST_LOCK_EDGE + 1,
            $sformatf("lock rises on reference edge %0d after en, not %0d", FIRST_LOCK_EDGE,
                      lock_rise_edge));
    end else begin
      settle_master(master_start);
      within_two = master_start + SETTLE_TAU * $ln(count_error(V_START) / -2.0);
      settled = master_start + SETTLE_TAU * $ln(count_error(V_START) / -0.5);
      wait_for_lock(settled + 3 * WINDOW + 1500.0 - $realtime);
      check(lock === 1'b1, "lock rises within three windows of the master settling");
      check(lock_rose_at >= within_two + WINDOW, "lock waits for two good windows");
      $display("lock %0.2f us after en, %0.2f us after the master settled",
               (lock_rose_at - master_start + start_up) / 1000.0, (lock_rose_at - settled) / 1000.0);
      lock_master();
    end
    trim_pins = ~code;
    #(WINDOW);
    check(trim === code, "trim holds its code when the pins change after the release");
  endtask

  // The reference stops after a rising edge (stuck high) or a falling one, and returns after outage
  task automatic lose_reference(input bit stuck_high, input real outage, input string what);
    real stopped;
    real returned;
    real within_two;
    real settled;
    if (stuck_high) @(posedge ref_clk);
    else @(negedge ref_clk);
    ref_running = 1'b0;
    stopped = $realtime;
    mode = MODEL_DRAINING;
    ->model_changed;

    wait_for_unlock(outage);
    check(lock === 1'b0, {what, ": lock falls with the reference gone"});
    check(vco_edges_at_fall == CLEAR_EDGE,
          $sformatf("%s: lock falls on VCO edge %0d after the reference's last falling edge, not %0d",
                    what, CLEAR_EDGE, vco_edges_at_fall));
    check(vco_mhz(vtune) > 0.0, {what, ": the clear fires while the master still runs"});
    $display("%s: lock falls %0.2f us after the reference stops, the master at %0.2f MHz", what,
             (lock_fell_at - stopped) / 1000.0, vco_mhz(vtune));
    stay_unlocked(stopped + outage - $realtime, what);

    ref_running = 1'b1;
    returned = $realtime;
    settle_master(returned);
    if (vtune < V_STOP) check(returned - vco_rose_at > 1000.0, {what, ": the master has stopped"});
    within_two = returned + SETTLE_TAU * $ln(count_error(vtune) / -2.0);
    settled = returned + SETTLE_TAU * $ln(count_error(vtune) / -0.5);
    wait_for_lock(settled + 3 * WINDOW + 3000.0 - $realtime);
    check(lock === 1'b1, {what, ": lock rises after the reference returns"});
    check(lock_rose_at >= returned + 2 * WINDOW && lock_rose_at >= within_two + WINDOW,
          {what, ": lock qualifies again with two fresh windows"});
    lock_master();
    #(WINDOW);
  endtask

  initial begin
    // reset with the reference running and the master stopped
    // en starts unknown and falls, so that the asynchronous resets see an edge.
    #1 en = 1'b0;
    repeat (3) @(posedge ref_clk);
    check(trim === 4'd9, "trim loaded before en rises");
    check(lock === 1'b0, "lock low in reset");
    lock_rises = 0;
    lock_falls = 0;

    // master locked from the start
    #(100.0);
    en = 1'b1;
    master_start = $realtime;
    lock_master();
    wait_for_lock(30 * WINDOW);
    check(lock === 1'b1, "lock rises after power-up");
    check(lock_rise_edge >= FIRST_LOCK_EDGE - 1 && lock_rise_edge <= FIRST_LOCK_EDGE + 1,
          $sformatf("lock rises on reference edge %0d after en, not %0d", FIRST_LOCK_EDGE,
                    lock_rise_edge));
    check(trim === 4'd9, "trim holds the code loaded at the release");
    stay_locked(10 * WINDOW, "locked with jitter");

    // within one count
    hold_counts(16.9);
    stay_locked(6 * WINDOW, "0.9 count fast");
    hold_counts(15.1);
    stay_locked(6 * WINDOW, "0.9 count slow");
    lock_master();
    stay_locked(2 * WINDOW, "back to 2 MHz");

    // two or more counts off, and far off
    off_and_back(18.1, "2.1 counts fast");
    off_and_back(13.9, "2.1 counts slow");
    off_and_back(20.5, "4.5 counts fast");
    off_and_back(11.5, "4.5 counts slow");
    off_and_back(57.6, "3.6 times fast");
    off_and_back(8.0, "half the frequency");
    off_and_back(0.0, "master stopped");

    // resets
    reset_with_code(4'd5, 2000.0, START_UP);
    reset_with_code(4'd3, 100.0, 0.0);
    reset_with_code(4'd12, 2000.0, START_UP);

    // reference loss
    lose_reference(1'b1, 20000.0, "reference stuck high for 20 us");
    lose_reference(1'b0, 6000.0, "reference stuck low for 6 us");
    check(trim === 4'd12, "trim keeps its code through the reference loss");

    $display("logic bench: %0d checks, %0d failed", checks, failures);
    $finish;
  end

  // Limit on simulated time, well past the sequence's end
  initial begin
    #(250 * WINDOW);
    $display("logic bench: stopped by its time limit at %0.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
