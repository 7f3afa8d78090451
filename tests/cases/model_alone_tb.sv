// ============================================================================
// model_alone_tb.sv    Model with fixed trims, input swept up and down
// ============================================================================

`timescale 1ns / 1ps

module model_alone_tb;

  parameter int    TRIM       = 8;
  parameter int    STEPS      = 6400;
  parameter real   SETTLE_NS  = 2000.0;

  real        iin, iref;
  logic [3:0] trim;
  logic [5:0] inj, d, db;
  logic       cal;
  logic [5:0] last;

  yelquant_model dut (
    .iin(iin), .iref(iref),
    .trim5(trim), .trim4(trim), .trim3(trim), .trim2(trim), .trim1(trim), .trim0(trim),
    .inj(inj), .cal(cal), .d(d), .db(db)
  );

  initial begin
    iref = 10e-6;
    trim = TRIM[3:0];
    inj  = '0;
    cal  = 1'b0;
    iin  = 0.0;
    #(SETTLE_NS);
    last = d;
    $display("code %.9e %0d", iin, d);

    // rising sweep over the full scale
    for (int step = 1; step <= STEPS; step++) begin
      iin = 32e-6 * step / STEPS;
      #(SETTLE_NS);
      if (d !== last)
        $display("code %.9e %0d", iin, d);
      if (d !== ~db)
        $fatal(1, "DB is not the complement of D at %g A", iin);
      last = d;
    end

    // falling sweep back to zero
    $display("down");
    for (int step = STEPS - 1; step >= 0; step--) begin
      iin = 32e-6 * step / STEPS;
      #(SETTLE_NS);
      if (d !== last)
        $display("code %.9e %0d", iin, d);
      last = d;
    end

    // each injection code with IIN isolated
    iin = 20e-6;
    cal = 1'b1;
    for (int code = 0; code < 64; code++) begin
      inj = code[5:0];
      #(SETTLE_NS);
      $display("inject %0d %0d", code, d);
    end
    $finish;
  end

endmodule
