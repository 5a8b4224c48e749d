// Reset test of micora_ctrl: unknown inputs, then en low, and no output may stay X or Z
`timescale 1ns / 1ps

module micora_ctrl_reset_tb;

  localparam real REF_HALF = 250.0;
  localparam real VCO_HALF = 243.0;
  localparam int PIN_SEED = 31;

  logic ref_clk;
  logic vco_clk;
  logic en;
  logic [3:0] trim_pins;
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

  int pin_seed = PIN_SEED;
  int checked = 0;
  int unknown = 0;
  bit ref_running = 1'b0;
  bit vco_running = 1'b0;

  always #(REF_HALF) if (ref_running) ref_clk = (ref_clk === 1'b1) ? 1'b0 : 1'b1;
  always #(VCO_HALF) if (vco_running) vco_clk = (vco_clk === 1'b1) ? 1'b0 : 1'b1;

  task automatic expect_known(input bit with_trim, input string when);
    logic [4:0] outputs;
    int bits;
    outputs = {trim, lock};
    bits = with_trim ? 5 : 1;
    for (int i = 0; i < bits; i++) begin
      checked++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d (%b) at %0.3f us: %s", i, outputs[i], $realtime / 1000.0, when);
      end
    end
  endtask

  task automatic random_pins();
    trim_pins = $dist_uniform(pin_seed, 0, 15);
  endtask

  initial begin
    // every input unknown, then en low with the clocks still unknown
    ref_clk = 1'bx;
    vco_clk = 1'bx;
    en = 1'bx;
    trim_pins = 4'bxxxx;
    #100;
    en = 1'b0;
    #1;
    expect_known(1'b0, "en low, clocks unknown");
    random_pins();

    // the reference runs, the master is still unknown
    #200;
    ref_running = 1'b1;
    repeat (3) @(posedge ref_clk);
    #1;
    expect_known(1'b1, "three reference edges into the reset");

    // release with the master running, then unknown pins
    en = 1'b1;
    vco_running = 1'b1;
    vco_clk = 1'b0;
    repeat (4) @(posedge ref_clk);
    trim_pins = 4'bxxxx;
    repeat (100) begin
      @(posedge ref_clk);
      #1;
      expect_known(1'b1, "running after the release");
    end

    // a second reset with the master unknown, then new pins
    en = 1'b0;
    vco_running = 1'b0;
    vco_clk = 1'bx;
    #1;
    expect_known(1'b0, "second reset, master unknown");
    random_pins();
    repeat (3) @(posedge ref_clk);
    #1;
    expect_known(1'b1, "three reference edges into the second reset");
    en = 1'b1;
    vco_running = 1'b1;
    repeat (40) begin
      @(posedge ref_clk);
      #1;
      expect_known(1'b1, "running after the second release");
    end

    // the reference stops with the master running
    ref_running = 1'b0;
    repeat (20) begin
      @(posedge vco_clk);
      #1;
      expect_known(1'b1, "reference stopped");
    end

    $display("reset test: %0d output bits checked, %0d unknown", checked, unknown);
    $finish;
  end

  initial begin
    #1_000_000;
    $display("reset test: stopped by its time limit at %0.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
