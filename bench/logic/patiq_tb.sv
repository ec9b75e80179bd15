// ===========================================================================
// patiq_tb.sv: patiq_ctrl with its outputs packed for the plant
// ===========================================================================
module patiq_tb;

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

  // codes, as the plant reads them in one access
  logic [21:0] codes;
  assign codes = {lol, lock, settle, preset, pump_en, osc_en, amp, icp, tail, band};

  patiq_ctrl dut (.*);

endmodule
