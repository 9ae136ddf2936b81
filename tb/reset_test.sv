// Reset test: every output must be known once preset_n is released
`timescale 1ps / 1fs
module reset_test;

  localparam realtime PCLK_HALF = 5000;
  localparam realtime REF_HALF = 1600;
  localparam realtime DIV_HALF = 1790;
  localparam int CHECK_STEPS = 20000;

  logic       pclk = 1'b0;
  logic       preset_n = 1'b1;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [2:0] paddr = 3'd0;
  logic [7:0] pwdata = 8'd0;
  logic       ref_clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       phase_ok = 1'b0;
  logic       ref_missing = 1'b0;

  wire [7:0] prdata;
  wire       pready;
  wire [4:0] band;
  wire [3:0] icp;
  wire [3:0] ndiv_p;
  wire [1:0] park_sel;
  wire       pump_en;
  wire       pfd_rst;
  wire       lock;
  wire       lor;
  wire       cal_busy;
  wire       cal_fail;

  vilka_ctrl dut (.*);

  always #(PCLK_HALF) pclk = ~pclk;
  always #(REF_HALF) ref_clk = ~ref_clk;
  always #(DIV_HALF) div_clk = ~div_clk;

  // reads of every index while the check runs
  always @(posedge pclk)
    if (preset_n) begin
      psel    <= 1'b1;
      penable <= psel && !penable;
      if (psel && penable) begin
        psel  <= 1'b0;
        paddr <= paddr + 3'd1;
      end
    end

  int unknown = 0;

  initial begin
    #1000 preset_n = 1'b0;
    #50000 preset_n = 1'b1;
    repeat (CHECK_STEPS) begin
      #100;
      if ($isunknown({prdata, pready, band, icp, ndiv_p, park_sel, pump_en, pfd_rst,
                      lock, lor, cal_busy, cal_fail})) begin
        if (unknown < 10)
          $display("unknown output at %0t ps: prdata %b pready %b band %b icp %b ndiv_p %b park_sel %b pump_en %b pfd_rst %b lock %b lor %b cal_busy %b cal_fail %b",
                   $realtime, prdata, pready, band, icp, ndiv_p, park_sel, pump_en, pfd_rst,
                   lock, lor, cal_busy, cal_fail);
        unknown++;
      end
    end
    if (unknown != 0) $fatal(1, "reset test failed: %0d samples with an unknown output", unknown);
    $display("reset test passed: no unknown output in %0d samples after reset", CHECK_STEPS);
    $finish;
  end

endmodule
