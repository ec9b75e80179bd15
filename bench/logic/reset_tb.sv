// ===========================================================================
// reset_tb.sv: patiq_ctrl outputs known during and after reset
// ===========================================================================
`timescale 1ns / 1ps

module reset_tb;

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b1;
  logic       fbclk      = 1'b0;
  logic       amp_hi     = 1'b0;
  logic       vctrl_lo   = 1'b0;
  logic       vctrl_hi   = 1'b0;
  logic       phase_wide = 1'b0;
  logic       cfg_req    = 1'b0;
  logic       cfg_we     = 1'b0;
  logic [3:0] cfg_addr   = 4'd0;
  logic [7:0] cfg_wdata  = 8'd0;

  logic       cfg_ack;
  logic [7:0] cfg_rdata;
  logic [3:0] band;
  logic [4:0] tail;
  logic [2:0] icp;
  logic [3:0] amp;
  logic       osc_en;
  logic       pump_en;
  logic       preset;
  logic       settle;
  logic       lock;
  logic       lol;

  logic       clk_on   = 1'b0;
  logic       fbclk_on = 1'b0;
  int         unknown  = 0;
  int         samples  = 0;

  patiq_ctrl dut (.*);

  // clocks 62.5 MHz, fbclk slightly slower so its edges walk past clk
  always #8    if (clk_on)   clk   = ~clk;
  always #8.05 if (fbclk_on) fbclk = ~fbclk;

  task automatic sample(input string where);
    logic [43:0] outputs;
    outputs = {cfg_ack, cfg_rdata, band, tail, icp, amp, osc_en, pump_en, preset, settle, lock, lol};
    samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("unknown output %s at %0t ns: %b", where, $time, outputs);
    end
  endtask

  task automatic run(input int cycles, input string where);
    repeat (cycles) begin
      @(negedge clk);
      sample(where);
    end
  endtask

  initial begin
    // reset asserted with no clock running
    #1 rst_n = 1'b0;
    #2 sample("in reset, no clocks");

    // release with clk alone, no fbclk
    clk_on = 1'b1;
    run(4, "in reset, clk alone");
    rst_n = 1'b1;
    run(400, "after reset, clk alone");

    // both clocks, and a register read
    fbclk_on = 1'b1;
    run(200, "both clocks");
    cfg_addr = 4'd5;
    cfg_req  = 1'b1;
    run(8, "register read");
    cfg_req  = 1'b0;
    run(8, "register read");

    // asynchronous assertion between edges, then release with both clocks
    #3 rst_n = 1'b0;
    #1 sample("asserted between edges");
    run(4, "in reset, both clocks");
    rst_n = 1'b1;
    run(2000, "after reset, both clocks");

    // clk stops: the fbclk watchdog acts alone
    clk_on = 1'b0;
    #400 sample("clk stopped");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("reset test done");
    $finish;
  end

endmodule
