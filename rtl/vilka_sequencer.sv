// Start-up and calibration sequencer on the reference clock.
// After the bias wait it parks vctrl at vpark_mid with the pump off and finds the band by a
// binary search of 64-cycle counts, then proves the band with 128-cycle counts parked at
// vpark_lo and vpark_hi, trying the neighbour toward the target once. The pump code comes
// from the band's table entry over the bracket's count difference, and the pump is released
// from the park level whose count lay nearer the target.
module vilka_sequencer (
    input logic clk,
    input logic rst_n,

    input logic       enable,
    input logic       band_override,
    input logic       icp_override,
    input logic [4:0] n,
    input logic [4:0] band_value,
    input logic [3:0] icp_value,
    input logic       restart,
    input logic       lor,
    input logic       lock,

    output logic       count_start,
    output logic       count_long,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic [9:0] count,

    output logic [4:0] band,
    output logic [3:0] icp,
    output logic [3:0] ndiv_p,
    output logic [1:0] park_sel,
    output logic       pump_en,
    output logic       pfd_rst,
    output logic       cal_busy,
    output logic       cal_fail,
    output logic       tracking,
    output logic       lock_count_done
);

  `include "pump_table.svh"

  localparam logic [7:0] BIAS_CYCLES = 8'd64;
  localparam logic [7:0] PARK_CYCLES = 8'd32;
  localparam logic [7:0] STEP_CYCLES = 8'd8;
  localparam logic [7:0] BRACKET_CYCLES = 8'd36;
  localparam logic [9:0] LOSS_CYCLES = 10'd1023;
  localparam logic [9:0] SEARCH_TARGET = 10'd64;
  localparam logic [10:0] BRACKET_SUM = 11'd256;
  localparam logic [9:0] BRACKET_TARGET = 10'd128;

  localparam logic [1:0] PARK_OFF = 2'b00;
  localparam logic [1:0] PARK_LOW = 2'b01;
  localparam logic [1:0] PARK_MID = 2'b10;
  localparam logic [1:0] PARK_HIGH = 2'b11;

  typedef enum logic [3:0] {
    DISABLED,
    BIAS,
    PARK,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    BRACKET_SETTLE,
    BRACKET_COUNT,
    JUDGE,
    PUMP_CODE,
    RETURN_SETTLE,
    TRACK,
    FAILED,
    NO_REFERENCE
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic [4:0] band_code;
  logic [2:0] search_bit;
  logic       bracket_high;
  logic [9:0] count_low;
  logic [9:0] count_high;
  logic       retried;
  logic [3:0] icp_code;
  logic [9:0] difference;
  logic [14:0] multiple;
  logic [9:0] loss;
  logic [4:0] n_active;
  logic       counting;
  logic       calibrating;

  // bracket judgement
  logic [9:0]  margin;
  logic [10:0] count_sum;
  logic        bracket_pass;
  logic        too_fast;

  assign margin = band_code == 5'd0 || band_code == 5'd31 ? 10'd1 : 10'd3;
  assign count_sum = {1'b0, count_low} + {1'b0, count_high};
  assign bracket_pass = {1'b0, count_low} + {1'b0, margin} <= {1'b0, BRACKET_TARGET}
                     && count_high >= BRACKET_TARGET + margin;
  assign too_fast = count_sum > BRACKET_SUM;

  assign calibrating = state != TRACK && state != DISABLED;
  assign lock_count_done = state == TRACK && counting && count_done;

  task automatic begin_calibration();
    counting <= 1'b0;
    if (band_override && icp_override) begin
      state <= TRACK;
      loss  <= '0;
    end else if (band_override) begin
      band_code    <= band_value;
      bracket_high <= 1'b0;
      retried      <= 1'b0;
      state        <= BRACKET_SETTLE;
      timer        <= BRACKET_CYCLES - 8'd1;
    end else begin
      band_code  <= 5'd16;
      search_bit <= 3'd4;
      retried    <= 1'b0;
      state      <= PARK;
      timer      <= PARK_CYCLES - 8'd1;
    end
  endtask

  // a count is started once the counter is free, and only its own result is taken
  task automatic request_count(input logic long_window);
    if (!counting && !count_busy) begin
      count_start <= 1'b1;
      count_long  <= long_window;
      counting    <= 1'b1;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= BIAS_CYCLES - 8'd1;
      band_code    <= 5'd16;
      search_bit   <= 3'd4;
      bracket_high <= 1'b0;
      count_low    <= '0;
      count_high   <= '0;
      retried      <= 1'b0;
      icp_code     <= 4'd8;
      difference   <= '0;
      multiple     <= '0;
      loss         <= '0;
      n_active     <= 5'd20;
      counting     <= 1'b0;
      count_start  <= 1'b0;
      count_long   <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      count_start <= 1'b0;

      if (!enable) begin
        state    <= DISABLED;
        counting <= 1'b0;
        cal_fail <= 1'b0;
      end else if (restart || n != n_active || state == DISABLED) begin
        n_active <= n;
        state    <= BIAS;
        timer    <= BIAS_CYCLES - 8'd1;
        counting <= 1'b0;
        cal_fail <= 1'b0;
      end else if (lor && calibrating) begin
        state    <= NO_REFERENCE;
        counting <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          BIAS, NO_REFERENCE:
          if (state == NO_REFERENCE || timer == '0) begin_calibration();
          else timer <= timer - 8'd1;

          PARK:
          if (timer == '0) begin
            state <= SEARCH_SETTLE;
            timer <= STEP_CYCLES - 8'd1;
          end else begin
            timer <= timer - 8'd1;
          end

          SEARCH_SETTLE:
          if (timer == '0) begin
            state <= SEARCH_COUNT;
            request_count(1'b0);
          end else begin
            timer <= timer - 8'd1;
          end

          // band code up is a slower ring, so a fast count keeps the bit
          SEARCH_COUNT: begin
            request_count(1'b0);
            if (counting && count_done) begin
              counting <= 1'b0;
              if (search_bit == '0) begin
                band_code[0] <= count > SEARCH_TARGET;
                bracket_high <= 1'b0;
                state        <= BRACKET_SETTLE;
                timer        <= BRACKET_CYCLES - 8'd1;
              end else begin
                band_code[search_bit]        <= count > SEARCH_TARGET;
                band_code[search_bit - 3'd1] <= 1'b1;
                search_bit                   <= search_bit - 3'd1;
                state                        <= SEARCH_SETTLE;
                timer                        <= STEP_CYCLES - 8'd1;
              end
            end
          end

          BRACKET_SETTLE:
          if (timer == '0) begin
            state <= BRACKET_COUNT;
            request_count(1'b1);
          end else begin
            timer <= timer - 8'd1;
          end

          BRACKET_COUNT: begin
            request_count(1'b1);
            if (counting && count_done) begin
              counting <= 1'b0;
              if (bracket_high) begin
                count_high <= count;
                state      <= JUDGE;
              end else begin
                count_low    <= count;
                bracket_high <= 1'b1;
                state        <= BRACKET_SETTLE;
                timer        <= BRACKET_CYCLES - 8'd1;
              end
            end
          end

          JUDGE:
          if (bracket_pass) begin
            difference <= count_high - count_low;
            multiple   <= 15'(9) * {5'd0, count_high - count_low};
            icp_code   <= 4'd4;
            state      <= PUMP_CODE;
          end else if (retried || band_override
                       || (too_fast && band_code == 5'd31)
                       || (!too_fast && band_code == 5'd0)) begin
            state    <= FAILED;
            cal_fail <= 1'b1;
          end else begin
            band_code    <= too_fast ? band_code + 5'd1 : band_code - 5'd1;
            retried      <= 1'b1;
            bracket_high <= 1'b0;
            state        <= BRACKET_SETTLE;
            timer        <= BRACKET_CYCLES - 8'd1;
          end

          // icp = clamp(round(table / difference), 4, 15): a code goes up while
          // (2 code + 1) difference <= 2 table, rounding halves up.
          // Then release from the park level nearer the target, or vpark_hi on a tie.
          PUMP_CODE:
          if (icp_code != 4'd15 && multiple <= {4'd0, pump_table(band_code), 1'b0}) begin
            icp_code <= icp_code + 4'd1;
            multiple <= multiple + {4'd0, difference, 1'b0};
          end else if (too_fast) begin
            state <= RETURN_SETTLE;
            timer <= BRACKET_CYCLES - 8'd1;
          end else begin
            state <= TRACK;
            loss  <= '0;
          end

          RETURN_SETTLE:
          if (timer == '0) begin
            state <= TRACK;
            loss  <= '0;
          end else begin
            timer <= timer - 8'd1;
          end

          // back-to-back lock counts; a lasting loss of lock recalibrates
          TRACK: begin
            if (counting && count_done) counting <= 1'b0;
            else request_count(1'b1);
            if (lock) loss <= '0;
            else if (!lor) begin
              if (loss == LOSS_CYCLES) begin_calibration();
              else loss <= loss + 10'd1;
            end
          end

          FAILED: ;

          default: state <= DISABLED;
        endcase
      end
    end

  // registered outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band     <= 5'd16;
      icp      <= 4'd8;
      ndiv_p   <= 4'd4;
      park_sel <= PARK_MID;
      pump_en  <= 1'b0;
      pfd_rst  <= 1'b1;
      cal_busy <= 1'b1;
      tracking <= 1'b0;
    end else begin
      band     <= band_override ? band_value : band_code;
      icp      <= icp_override ? icp_value : icp_code;
      ndiv_p   <= 4'(n_active - 5'd16);
      pump_en  <= state == TRACK;
      pfd_rst  <= state != TRACK;
      cal_busy <= calibrating && state != FAILED;
      tracking <= state == TRACK;
      case (state)
        BRACKET_SETTLE, BRACKET_COUNT: park_sel <= bracket_high ? PARK_HIGH : PARK_LOW;
        JUDGE, PUMP_CODE:              park_sel <= PARK_HIGH;
        RETURN_SETTLE:                 park_sel <= PARK_LOW;
        TRACK:                         park_sel <= PARK_OFF;
        default:                       park_sel <= PARK_MID;
      endcase
    end

endmodule
