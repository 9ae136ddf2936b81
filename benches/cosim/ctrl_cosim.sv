// Controller wrapper for the transistor lock deck, with the preset codes written over APB
module ctrl_cosim (
    input  logic [19:0] inputs,
    output logic [13:0] outputs
);

  logic       preset_n;
  logic       pclk;
  logic       ref_clk;
  logic       div_clk;
  logic       phase_ok;
  logic       ref_missing;
  logic [4:0] n_preset;
  logic [4:0] band_preset;
  logic [3:0] icp_preset;

  logic [3:0] cycle;
  logic [1:0] write_index;
  logic       psel;
  logic [2:0] paddr;
  logic [7:0] pwdata;
  logic [4:0] band;
  logic [3:0] icp;
  logic [3:0] ndiv_p;
  logic       lock;

  assign {preset_n, pclk, ref_clk, div_clk, phase_ok, ref_missing,
          n_preset, band_preset, icp_preset} = inputs;
  assign outputs = {lock, ndiv_p, icp, band};

  // NDIV, BAND, PUMP, then CTRL with enable and both overrides, a setup and an access
  // cycle each, after four idle cycles for the controller's own reset synchroniser
  always_ff @(posedge pclk or negedge preset_n)
    if (!preset_n) cycle <= '0;
    else if (cycle != 4'd12) cycle <= cycle + 4'd1;

  assign write_index = 2'(cycle - 4'd4 >> 1);
  assign psel = cycle >= 4'd4 && cycle < 4'd12;

  always_comb
    case (write_index)
      2'd0: {paddr, pwdata} = {3'd1, 3'd0, n_preset};
      2'd1: {paddr, pwdata} = {3'd2, 3'd0, band_preset};
      2'd2: {paddr, pwdata} = {3'd3, 4'd0, icp_preset};
      default: {paddr, pwdata} = {3'd0, 8'b0000_1101};
    endcase

  /* verilator lint_off PINCONNECTEMPTY */
  vilka_ctrl controller (
      .pclk       (pclk),
      .preset_n   (preset_n),
      .psel       (psel),
      .penable    (psel && cycle[0]),
      .pwrite     (1'b1),
      .paddr      (paddr),
      .pwdata     (pwdata),
      .prdata     (),
      .pready     (),
      .ref_clk    (ref_clk),
      .div_clk    (div_clk),
      .phase_ok   (phase_ok),
      .ref_missing(ref_missing),
      .band       (band),
      .icp        (icp),
      .ndiv_p     (ndiv_p),
      .park_sel   (),
      .pump_en    (),
      .pfd_rst    (),
      .lock       (lock),
      .lor        (),
      .cal_busy   (),
      .cal_fail   ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
