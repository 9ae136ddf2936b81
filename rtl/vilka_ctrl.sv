// VILKA PLL controller. After reset it waits for the bias, finds the ring band with the
// vctrl parked, proves it with a bracket test, sets the pump code and releases the loop,
// then watches lock and the reference until something calls for a new calibration.
// Three clocks meet here (pclk, the reference and the divided clock), and every signal
// between them passes a two-flop synchroniser or a toggle handshake.
//
// | Port                              | Dir    | Use                                           |
// |-----------------------------------|--------|-----------------------------------------------|
// | pclk, preset_n                    | in     | APB clock, asynchronous reset of all domains  |
// | psel, penable, pwrite, paddr[2:0] | in     | APB, paddr is the register index              |
// | pwdata[7:0], prdata[7:0], pready  | in/out | APB data, pready tied high                    |
// | ref_clk, div_clk                  | in     | reference, divided clock (fb)                 |
// | phase_ok, ref_missing             | in     | PFD levels, asynchronous                      |
// | band[4:0], icp[3:0], ndiv_p[3:0]  | out    | ring band, pump code, N - 16 to the divider   |
// | park_sel[1:0]                     | out    | 00 off, 01 vpark_lo, 10 vpark_mid, 11 vpark_hi |
// | pump_en, pfd_rst                  | out    | pump enable, PFD reset                        |
// | lock, lor, cal_busy, cal_fail     | out    | status                                        |
//
// | Index | Register | Bits                                                       | Reset |
// |-------|----------|------------------------------------------------------------|-------|
// | 0     | CTRL     | 3 icp_override, 2 band_override, 1 restart (self-clearing), 0 enable | 0x01 |
// | 1     | NDIV     | 4:0 n, 16 to 24; other values refused                      | 20    |
// | 2     | BAND     | 4:0 band found, or the band used with band_override        | 16    |
// | 3     | PUMP     | 3:0 pump code chosen, or the code used with icp_override; under 4 refused | 8 |
// | 4     | STATUS   | 4 cfg_error, 3 cal_fail, 2 cal_busy, 1 lor, 0 lock (read only) | 0x04 |
module vilka_ctrl (
    input  logic       pclk,
    input  logic       preset_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    input logic ref_clk,
    input logic div_clk,
    input logic phase_ok,
    // the pump cell acts on ref_missing itself, and cycle slips must not read as a loss
    /* verilator lint_off UNUSEDSIGNAL */
    input logic ref_missing,
    /* verilator lint_on UNUSEDSIGNAL */

    output logic [4:0] band,
    output logic [3:0] icp,
    output logic [3:0] ndiv_p,
    output logic [1:0] park_sel,
    output logic       pump_en,
    output logic       pfd_rst,
    output logic       lock,
    output logic       lor,
    output logic       cal_busy,
    output logic       cal_fail
);

  localparam int CONFIG_WIDTH = 19;
  localparam logic [CONFIG_WIDTH-1:0] CONFIG_RESET = {2'd0, 1'b0, 1'b0, 1'b1, 5'd20, 5'd16, 4'd8};

  logic pclk_rst_n;
  logic ref_rst_n;
  logic div_rst_n;

  // register side
  logic       enable;
  logic       band_override;
  logic       icp_override;
  logic [1:0] restarts;
  logic [4:0] n;
  logic [4:0] band_value;
  logic [3:0] icp_value;
  logic [4:0] band_seen;
  logic [3:0] icp_seen;
  logic       lock_seen;
  logic       lor_seen;
  logic       cal_busy_seen;
  logic       cal_fail_seen;

  // reference side
  logic [CONFIG_WIDTH-1:0] config_ref;
  logic [1:0] restarts_ref;
  logic       restart_ref;
  logic       enable_ref;
  logic       band_override_ref;
  logic       icp_override_ref;
  logic [4:0] n_ref;
  logic [4:0] band_value_ref;
  logic [3:0] icp_value_ref;
  logic       phase_ok_ref;
  logic       lor_ref;
  logic       lock_ref;
  logic       tracking;
  logic       count_start;
  logic       count_long;
  logic       count_busy;
  logic       count_done;
  logic [9:0] count;
  logic       lock_count_done;
  logic       sequencer_pump_en;
  logic       sequencer_pfd_rst;

  // divided side
  logic lor_pump_hold;
  logic lor_pfd_reset;

  assign pready = 1'b1;

  // resets
  vilka_reset_sync pclk_reset (
      .clk     (pclk),
      .preset_n(preset_n),
      .rst_n   (pclk_rst_n)
  );

  vilka_reset_sync ref_reset (
      .clk     (ref_clk),
      .preset_n(preset_n),
      .rst_n   (ref_rst_n)
  );

  vilka_reset_sync div_reset (
      .clk     (div_clk),
      .preset_n(preset_n),
      .rst_n   (div_rst_n)
  );

  // registers
  vilka_apb_regs registers (
      .pclk         (pclk),
      .rst_n        (pclk_rst_n),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .enable       (enable),
      .band_override(band_override),
      .icp_override (icp_override),
      .restarts     (restarts),
      .n            (n),
      .band_value   (band_value),
      .icp_value    (icp_value),
      .band_used    (band_seen),
      .icp_used     (icp_seen),
      .lock         (lock_seen),
      .lor          (lor_seen),
      .cal_busy     (cal_busy_seen),
      .cal_fail     (cal_fail_seen)
  );

  // crossings to the reference side
  vilka_bus_sync #(
      .WIDTH      (CONFIG_WIDTH),
      .RESET_VALUE(CONFIG_RESET)
  ) config_sync (
      .source_clk       (pclk),
      .source_rst_n     (pclk_rst_n),
      .source_data      ({restarts, icp_override, band_override, enable, n, band_value, icp_value}),
      .destination_clk  (ref_clk),
      .destination_rst_n(ref_rst_n),
      .destination_data (config_ref)
  );

  assign icp_value_ref     = config_ref[3:0];
  assign band_value_ref    = config_ref[8:4];
  assign n_ref             = config_ref[13:9];
  assign enable_ref        = config_ref[14];
  assign band_override_ref = config_ref[15];
  assign icp_override_ref  = config_ref[16];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) restarts_ref <= '0;
    else restarts_ref <= config_ref[18:17];

  assign restart_ref = restarts_ref != config_ref[18:17];

  vilka_sync phase_ok_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .in   (phase_ok),
      .out  (phase_ok_ref)
  );

  vilka_sync lor_ref_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .in   (lor),
      .out  (lor_ref)
  );

  // sequencer and lock detector
  vilka_sequencer sequencer (
      .clk            (ref_clk),
      .rst_n          (ref_rst_n),
      .enable         (enable_ref),
      .band_override  (band_override_ref),
      .icp_override   (icp_override_ref),
      .n              (n_ref),
      .band_value     (band_value_ref),
      .icp_value      (icp_value_ref),
      .restart        (restart_ref),
      .lor            (lor_ref),
      .lock           (lock_ref),
      .count_start    (count_start),
      .count_long     (count_long),
      .count_busy     (count_busy),
      .count_done     (count_done),
      .count          (count),
      .band           (band),
      .icp            (icp),
      .ndiv_p         (ndiv_p),
      .park_sel       (park_sel),
      .pump_en        (sequencer_pump_en),
      .pfd_rst        (sequencer_pfd_rst),
      .cal_busy       (cal_busy),
      .cal_fail       (cal_fail),
      .tracking       (tracking),
      .lock_count_done(lock_count_done)
  );

  vilka_lock_detector lock_detector (
      .clk       (ref_clk),
      .rst_n     (ref_rst_n),
      .run       (tracking && !lor_ref),
      .phase_ok  (phase_ok_ref),
      .count_done(lock_count_done),
      .count     (count),
      .lock      (lock_ref)
  );

  vilka_edge_counter edge_counter (
      .ref_clk    (ref_clk),
      .ref_rst_n  (ref_rst_n),
      .start      (count_start),
      .long_window(count_long),
      .busy       (count_busy),
      .done       (count_done),
      .count      (count),
      .div_clk    (div_clk),
      .div_rst_n  (div_rst_n)
  );

  // loss of reference
  vilka_lor_detector lor_detector (
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .div_clk  (div_clk),
      .div_rst_n(div_rst_n),
      .lor      (lor),
      .pump_hold(lor_pump_hold),
      .pfd_reset(lor_pfd_reset)
  );

  // the detector acts without the reference clock, so these gates sit after the flops
  assign pump_en = sequencer_pump_en && !lor_pump_hold;
  assign pfd_rst = sequencer_pfd_rst || lor_pfd_reset;
  assign lock    = lock_ref && !lor;

  // crossings to the register side
  vilka_bus_sync #(
      .WIDTH      (9),
      .RESET_VALUE({5'd16, 4'd8})
  ) result_sync (
      .source_clk       (ref_clk),
      .source_rst_n     (ref_rst_n),
      .source_data      ({band, icp}),
      .destination_clk  (pclk),
      .destination_rst_n(pclk_rst_n),
      .destination_data ({band_seen, icp_seen})
  );

  vilka_sync lock_sync (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .in   (lock_ref),
      .out  (lock_seen)
  );

  vilka_sync lor_sync (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .in   (lor),
      .out  (lor_seen)
  );

  vilka_sync #(
      .RESET_VALUE(1'b1)
  ) cal_busy_sync (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .in   (cal_busy),
      .out  (cal_busy_seen)
  );

  vilka_sync cal_fail_sync (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .in   (cal_fail),
      .out  (cal_fail_seen)
  );

endmodule
