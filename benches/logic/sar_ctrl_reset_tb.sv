`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real PERIOD = 390.625;

  logic       CLK, PD, CMP;
  logic       LAT, TRK, DV;
  logic [5:0] PEN, NEN, D;

  sar_ctrl dut (.*);

  int unknown = 0;
  int failures = 0;
  int seed = 2718;

  // count output bits at x or z; in power-down every output must also be 0
  task automatic audit(string when);
    logic [20:0] outputs = {LAT, TRK, PEN, NEN, D, DV};
    int count = 0;
    for (int k = 0; k < 21; k++) if ($isunknown(outputs[k])) count++;
    if (count > 0) begin
      unknown += count;
      $display("miss: %0d unknown outputs %b %s", count, outputs, when);
    end
    if (PD === 1'b1 && count == 0 && outputs !== '0) begin
      failures++;
      $display("miss: outputs %b not cleared %s", outputs, when);
    end
  endtask

  task automatic half_periods(int count, bit audit_each, string when);
    repeat (count) begin
      #(PERIOD / 4);
      if (audit_each) audit(when);
      #(PERIOD / 4);
      CLK = !CLK;
      CMP = $random(seed);
    end
  endtask

  initial begin
    // unknown state, clock and comparator unknown, then power-down with the clock never run
    #5 PD = 1'b1;
    #1 audit("in power-down from unknown state, clock unknown");
    CLK = 1'b0;
    #10 audit("in power-down, clock stopped low");

    // release and run three frames with a known comparator
    #(0.3 * PERIOD) PD = 1'b0;
    CMP = 1'b0;
    half_periods(4, 1'b1, "during the wake-up");
    half_periods(96, 1'b1, "after the release");

    // power-down with the clock stopped high, mid-conversion
    half_periods(11, 1'b1, "converting");
    CMP = 1'bx;
    #(0.1 * PERIOD) PD = 1'b1;
    #1 audit("in power-down, clock stopped high");
    #(3 * PERIOD) audit("in power-down, clock stopped high, later");

    // release, then power-down with the clock stopped low
    PD = 1'b0;
    CMP = 1'b1;
    half_periods(53, 1'b1, "after the second release");
    CMP = 1'bx;
    #(0.1 * PERIOD) PD = 1'b1;
    #1 audit("in power-down, clock stopped low");
    #(3 * PERIOD) audit("in power-down, clock stopped low, later");

    // power-down with the clock running
    half_periods(40, 1'b1, "in power-down, clock running");

    $display("unknown_outputs = %0d", unknown);
    $display("reset_failures = %0d", failures);
    $finish(0);
  end

endmodule
