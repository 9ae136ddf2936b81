// Counts divided-clock edges over a window of 64 or 128 reference cycles. The reference
// side opens a gate for exactly the window and the divided side counts the edges that see
// it open. When the gate closes, the divided side copies the window's number into a toggle
// flag, and the reference side takes the count once that number has crossed back.
module vilka_edge_counter (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       start,
    input  logic       long_window,
    output logic       busy,
    output logic       done,
    output logic [9:0] count,

    input  logic div_clk,
    input  logic div_rst_n
);

  localparam logic [5:0] TIMEOUT = 6'd63;

  typedef enum logic [1:0] {
    IDLE,
    GATE,
    RETURN
  } state_t;

  state_t     state;
  logic       gate;
  logic       window;
  logic [6:0] remaining;
  logic [5:0] waited;
  logic       window_returned;

  logic       gate_seen;
  logic       gate_last;
  logic       window_seen;
  logic       window_closed;
  logic [9:0] edges;

  assign busy = state != IDLE;

  // reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state     <= IDLE;
      gate      <= 1'b0;
      window    <= 1'b0;
      remaining <= '0;
      waited    <= '0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE:
        if (start) begin
          state     <= GATE;
          gate      <= 1'b1;
          window    <= ~window;
          remaining <= long_window ? 7'd127 : 7'd63;
        end
        GATE:
        if (remaining == '0) begin
          state  <= RETURN;
          gate   <= 1'b0;
          waited <= '0;
        end else begin
          remaining <= remaining - 7'd1;
        end
        // a stopped divider reads as zero instead of hanging the sequencer
        RETURN:
        if (window_returned == window) begin
          state <= IDLE;
          done  <= 1'b1;
          count <= edges;
        end else if (waited == TIMEOUT) begin
          state <= IDLE;
          done  <= 1'b1;
          count <= '0;
        end else begin
          waited <= waited + 6'd1;
        end
        default: state <= IDLE;
      endcase
    end

  vilka_sync return_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .in   (window_closed),
      .out  (window_returned)
  );

  // divided side
  vilka_sync gate_sync (
      .clk  (div_clk),
      .rst_n(div_rst_n),
      .in   (gate),
      .out  (gate_seen)
  );

  vilka_sync window_sync (
      .clk  (div_clk),
      .rst_n(div_rst_n),
      .in   (window),
      .out  (window_seen)
  );

  // edges holds still from the gate's fall to its next rise
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_last     <= 1'b0;
      edges         <= '0;
      window_closed <= 1'b0;
    end else begin
      gate_last <= gate_seen;
      if (gate_seen && !gate_last) edges <= 10'd1;
      else if (gate_seen && edges != '1) edges <= edges + 10'd1;
      if (!gate_seen && gate_last) window_closed <= window_seen;
    end

endmodule
