// Multi-bit crossing with a request and acknowledge toggle pair.
// A new word is sent whenever the source value differs from the last one sent and the
// previous transfer has been acknowledged, so the destination always ends on the latest value.
module vilka_bus_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,

    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data
);

  logic             source_ready;
  logic             request;
  logic             request_seen;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic [WIDTH-1:0] hold;

  // source side
  assign source_ready = request == acknowledge_seen;

  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request <= 1'b0;
      hold    <= RESET_VALUE;
    end else if (source_ready && source_data != hold) begin
      request <= ~request;
      hold    <= source_data;
    end

  vilka_sync acknowledge_sync (
      .clk  (source_clk),
      .rst_n(source_rst_n),
      .in   (acknowledge),
      .out  (acknowledge_seen)
  );

  // destination side
  vilka_sync request_sync (
      .clk  (destination_clk),
      .rst_n(destination_rst_n),
      .in   (request),
      .out  (request_seen)
  );

  // hold has been stable for two destination edges once request_seen moves
  always_ff @(posedge destination_clk or negedge destination_rst_n)
    if (!destination_rst_n) begin
      acknowledge      <= 1'b0;
      destination_data <= RESET_VALUE;
    end else begin
      if (request_seen != acknowledge) begin
        acknowledge      <= request_seen;
        destination_data <= hold;
      end
    end

endmodule
