// Reset test of pll_ctrl

`timescale 1ns / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       div_clk = 1'b0;
  logic       vctrl_high = 1'b0;
  logic       vctrl_low = 1'b0;
  logic [2:0] cfg_addr = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       cfg_we = 1'b0;

  wire [7:0] cfg_rdata;
  wire [6:0] band;
  wire [3:0] trim;
  wire       trim_range;
  wire [5:0] cp_code;
  wire [4:0] div_n;
  wire       hold;
  wire [1:0] hold_sel;
  wire       step_up;
  wire       step_down;
  wire       sense_short;
  wire       sense_hold;
  wire       enable;
  wire       locked;
  wire       cal_fail;

  pll_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  localparam int WIDTH = $bits(band) + $bits(trim) + $bits(trim_range) + $bits(cp_code) + $bits(div_n)
                         + $bits(hold) + $bits(hold_sel) + $bits(step_up) + $bits(step_down)
                         + $bits(sense_short) + $bits(sense_hold) + $bits(enable) + $bits(locked)
                         + $bits(cal_fail);

  wire [WIDTH - 1:0] outputs = {band, trim, trim_range, cp_code, div_n, hold, hold_sel, step_up,
                                step_down, sense_short, sense_hold, enable, locked, cal_fail};

  logic [WIDTH - 1:0] unknown_mask = '0;
  logic [7:0]         unknown_read = '0;

  // Note every bit that is X or Z, on every register address
  task automatic sample(input string phase);
    for (int address = 0; address < 8; address++) begin
      cfg_addr = address[2:0];
      #1;
      for (int i = 0; i < 8; i++)
        if (cfg_rdata[i] !== 1'b0 && cfg_rdata[i] !== 1'b1) unknown_read[i] = 1'b1;
    end
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_mask[i] = 1'b1;
    $display("reset test: sampled %s", phase);
  endtask

  initial begin
    // Hold reset with the divided clock stopped
    #105;
    sample("during reset");

    // Release and let the sequencer run a few cycles
    rst_n = 1'b1;
    repeat (10) @(negedge ref_clk);
    sample("after reset");

    $display("reset test: output bits %0d", WIDTH + 8);
    $display("unknown_outputs = %0d", $countones(unknown_mask) + $countones(unknown_read));
    $finish;
  end

endmodule
