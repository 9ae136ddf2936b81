// Lock flag on the reference clock. It rises once phase_ok has held for 64 cycles and the
// last 128-cycle count of divided edges was within one of 128. It falls when phase_ok fails
// in 8 cycles of a 64-cycle window or a count is off by more than two.
module vilka_lock_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       phase_ok,
    input  logic       count_done,
    input  logic [9:0] count,
    output logic       lock
);

  localparam logic [9:0] TARGET = 10'd128;
  localparam logic [6:0] QUIET_CYCLES = 7'd64;
  localparam logic [3:0] FAIL_LIMIT = 4'd8;

  logic [6:0] quiet;
  logic [5:0] window;
  logic [3:0] failures;
  logic [3:0] failures_next;
  logic       count_near;
  logic       count_far;
  logic       count_good;

  assign count_near = count >= TARGET - 10'd1 && count <= TARGET + 10'd1;
  assign count_far  = count < TARGET - 10'd2 || count > TARGET + 10'd2;

  // a new 64-cycle window starts its count from this cycle's sample
  always_comb begin
    failures_next = window == '0 ? 4'd0 : failures;
    if (!phase_ok && failures_next != FAIL_LIMIT) failures_next = failures_next + 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quiet      <= '0;
      window     <= '0;
      failures   <= '0;
      count_good <= 1'b0;
      lock       <= 1'b0;
    end else if (!run) begin
      quiet      <= '0;
      window     <= '0;
      failures   <= '0;
      count_good <= 1'b0;
      lock       <= 1'b0;
    end else begin
      window   <= window + 6'd1;
      failures <= failures_next;

      if (!phase_ok) quiet <= '0;
      else if (quiet != QUIET_CYCLES) quiet <= quiet + 7'd1;

      if (count_done) count_good <= count_near;

      if (lock) begin
        if (failures_next == FAIL_LIMIT || (count_done && count_far)) lock <= 1'b0;
      end else if (quiet == QUIET_CYCLES && count_good) begin
        lock <= 1'b1;
      end
    end

endmodule
