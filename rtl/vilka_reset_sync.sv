// Reset synchroniser: asserts at once, releases on the second clock edge
module vilka_reset_sync (
    input  logic clk,
    input  logic preset_n,
    output logic rst_n
);

  logic meta;

  always_ff @(posedge clk or negedge preset_n)
    if (!preset_n) {rst_n, meta} <= 2'b00;
    else {rst_n, meta} <= {meta, 1'b1};

endmodule
