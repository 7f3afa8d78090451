// ============================================================================
// yelquant_register.sv    Output code register with reset synchroniser
// ============================================================================

module yelquant_register (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] d,
  output logic [5:0] code
);

  // ==========================================================================
  // Reset synchroniser
  // ==========================================================================

  // Release is held back for two clock edges to avoid a recovery violation
  // on the code flops when rst_n rises close to a clock edge.
  logic reset_meta_n;
  logic reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end
  end

  // ==========================================================================
  // Code register
  // ==========================================================================

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n)
      code <= 6'd0;
    else
      code <= d;
  end

endmodule
