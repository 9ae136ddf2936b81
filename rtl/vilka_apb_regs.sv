// APB register block on pclk. Writes of N outside 16 to 24 and pump codes under 4 are
// refused and set cfg_error, which the next accepted write to NDIV or PUMP clears.
module vilka_apb_regs (
    input  logic       pclk,
    input  logic       rst_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,

    output logic       enable,
    output logic       band_override,
    output logic       icp_override,
    output logic [1:0] restarts,
    output logic [4:0] n,
    output logic [4:0] band_value,
    output logic [3:0] icp_value,

    input logic [4:0] band_used,
    input logic [3:0] icp_used,
    input logic       lock,
    input logic       lor,
    input logic       cal_busy,
    input logic       cal_fail
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] NDIV = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] PUMP = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;

  logic write;
  logic n_valid;
  logic icp_valid;
  logic cfg_error;

  assign write     = psel && penable && pwrite;
  assign n_valid   = pwdata >= 8'd16 && pwdata <= 8'd24;
  assign icp_valid = pwdata >= 8'd4 && pwdata <= 8'd15;

  // restart crosses as a two-bit count, so two quick restarts still differ from none
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b1;
      band_override <= 1'b0;
      icp_override  <= 1'b0;
      restarts      <= '0;
      n             <= 5'd20;
      band_value    <= 5'd16;
      icp_value     <= 4'd8;
      cfg_error     <= 1'b0;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          enable        <= pwdata[0];
          band_override <= pwdata[2];
          icp_override  <= pwdata[3];
          if (pwdata[1]) restarts <= restarts + 2'd1;
        end
        NDIV:
        if (n_valid) begin
          n         <= pwdata[4:0];
          cfg_error <= 1'b0;
        end else begin
          cfg_error <= 1'b1;
        end
        BAND: band_value <= pwdata[4:0];
        PUMP:
        if (icp_valid) begin
          icp_value <= pwdata[3:0];
          cfg_error <= 1'b0;
        end else begin
          cfg_error <= 1'b1;
        end
        default: ;
      endcase
    end

  always_comb
    case (paddr)
      CTRL:    prdata = {4'd0, icp_override, band_override, 1'b0, enable};
      NDIV:    prdata = {3'd0, n};
      BAND:    prdata = {3'd0, band_override ? band_value : band_used};
      PUMP:    prdata = {4'd0, icp_override ? icp_value : icp_used};
      STATUS:  prdata = {3'd0, cfg_error, cal_fail, cal_busy, lor, lock && !lor};
      default: prdata = '0;
    endcase

endmodule
