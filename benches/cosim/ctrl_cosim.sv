// Controller wrapper for the transistor lock deck, with the preset codes written over APB
module ctrl_cosim (
    input  logic [19:0] inputs,
    output logic [13:0] outputs
);

  localparam logic [4:0] N_RESET = 5'd20;
  localparam logic [3:0] IDLE_CYCLES = 4'd2;
  localparam logic [3:0] LAST_CYCLE = IDLE_CYCLES + 4'd8;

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
  logic       slot;
  logic       needed;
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

  // BAND, PUMP, CTRL with enable and both overrides, then NDIV, a setup and an access cycle
  // each, after the two cycles of the controller's own reset synchroniser. The first write
  // starts the first handshake into the reference domain and the others all go in the
  // second, so the band write comes first and NDIV is skipped at its reset value.
  always_ff @(posedge pclk or negedge preset_n)
    if (!preset_n) cycle <= '0;
    else if (cycle != LAST_CYCLE) cycle <= cycle + 4'd1;

  assign write_index = 2'(cycle - IDLE_CYCLES >> 1);
  assign slot = cycle >= IDLE_CYCLES && cycle < LAST_CYCLE;
  assign needed = write_index != 2'd3 || n_preset != N_RESET;
  assign psel = slot && needed;

  always_comb
    case (write_index)
      2'd0: {paddr, pwdata} = {3'd2, 3'd0, band_preset};
      2'd1: {paddr, pwdata} = {3'd3, 4'd0, icp_preset};
      2'd2: {paddr, pwdata} = {3'd0, 8'b0000_1101};
      default: {paddr, pwdata} = {3'd1, 3'd0, n_preset};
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
