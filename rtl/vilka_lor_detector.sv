// Loss-of-reference detector, run on the divided clock because the reference domain stops
// with the reference. The reference side toggles a flag every 8 cycles, and the divided
// side sets lor after 64 of its own cycles without a toggle. Once toggles have come back
// for 16 cycles it clears lor and resets the PFD briefly before the pump is enabled again.
module vilka_lor_detector (
    input logic ref_clk,
    input logic ref_rst_n,

    input  logic div_clk,
    input  logic div_rst_n,
    output logic lor,
    output logic pump_hold,
    output logic pfd_reset
);

  localparam logic [6:0] SILENCE_LIMIT = 7'd64;
  localparam logic [4:0] RETURN_CYCLES = 5'd16;

  logic [2:0] phase;
  logic       flag;

  logic       flag_seen;
  logic       flag_last;
  logic       toggle;
  logic [6:0] silence;
  logic [4:0] returned;
  logic [1:0] toggles;
  logic [2:0] resetting;

  // reference flag
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      phase <= '0;
      flag  <= 1'b0;
    end else begin
      phase <= phase + 3'd1;
      if (phase == '1) flag <= ~flag;
    end

  vilka_sync flag_sync (
      .clk  (div_clk),
      .rst_n(div_rst_n),
      .in   (flag),
      .out  (flag_seen)
  );

  assign toggle = flag_seen != flag_last;

  // silence and return
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      flag_last <= 1'b0;
      silence   <= '0;
      lor       <= 1'b0;
      returned  <= '0;
      toggles   <= '0;
      resetting <= '0;
      pump_hold <= 1'b0;
    end else begin
      flag_last <= flag_seen;

      if (toggle) silence <= '0;
      else if (silence != SILENCE_LIMIT) silence <= silence + 7'd1;

      resetting <= resetting >> 1;
      if (!lor && resetting == 3'b001) pump_hold <= 1'b0;

      if (!lor) begin
        if (!toggle && silence == SILENCE_LIMIT - 7'd1) begin
          lor       <= 1'b1;
          pump_hold <= 1'b1;
          returned  <= '0;
          toggles   <= '0;
        end
      end else if (!toggle && silence == SILENCE_LIMIT - 7'd1) begin
        returned <= '0;
        toggles  <= '0;
      end else begin
        if (toggle && toggles != 2'd2) toggles <= toggles + 2'd1;
        if (toggles != '0 && returned != RETURN_CYCLES) returned <= returned + 5'd1;
        if (toggles == 2'd2 && returned == RETURN_CYCLES) begin
          lor       <= 1'b0;
          resetting <= '1;
        end
      end
    end

  assign pfd_reset = resetting[0];

endmodule
