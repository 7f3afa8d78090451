// ============================================================================
// model_tb.sv    Calibration and input sweeps on the real-number model
// ============================================================================

`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD_NS = 2000.0;
  localparam real LSB       = 0.5e-6;     // A, nominal
  localparam int  STEPS     = 64000;       // 1/1000 LSB a step over 64 LSB
  localparam int  TIMEOUT   = 200;         // cycles allowed for calibration

  logic       clk, rst_n, cal_en;
  logic [5:0] d, db, code, inj;
  logic [3:0] trim5, trim4, trim3, trim2, trim1, trim0;
  logic       cal, cal_done;
  real        iin, iref;
  int         cycles;
  logic [5:0] last;

  yelquant_logic logic_top (
    .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .d(d), .code(code),
    .trim5(trim5), .trim4(trim4), .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .inj(inj), .cal(cal), .cal_done(cal_done)
  );

  yelquant_model core (
    .iin(iin), .iref(iref),
    .trim5(trim5), .trim4(trim4), .trim3(trim3), .trim2(trim2), .trim1(trim1), .trim0(trim0),
    .inj(inj), .cal(cal), .d(d), .db(db)
  );

  initial clk = 1'b0;
  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("cal_en=%d", cal_en))
      $fatal(1, "model_tb: give +cal_en=0 or +cal_en=1");
    if (!$value$plusargs("iref=%g", iref))
      $fatal(1, "model_tb: give the reference current as +iref=A");
    iin   = 0.0;
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(PERIOD_NS / 4) rst_n = 1'b1;

    // calibration, or the idle engine's mid-code trims
    cycles = 0;
    if (cal_en) begin
      while (!cal_done && cycles < TIMEOUT) begin
        @(posedge clk);
        cycles++;
      end
      if (!cal_done)
        $fatal(1, "model_tb: calibration did not end within %0d cycles", TIMEOUT);
    end else
      repeat (TIMEOUT) @(posedge clk);
    #1;
    if (cal || inj !== 6'd0)
      $fatal(1, "model_tb: CAL or INJ still asserted after calibration");
    $display("calibration_cycles %0d", cycles);
    $display("trims %0d %0d %0d %0d %0d %0d", trim5, trim4, trim3, trim2, trim1, trim0);

    // rising sweep, one step a clock period, read from the register
    last = 6'bx;
    for (int step = 0; step <= STEPS; step++) begin
      @(posedge clk);
      #1;
      if (step > 0 && code !== last) begin
        $display("code %0d %0d", step - 1, code);
        last = code;
      end
      iin = LSB * step / 1000.0;
    end

    // falling sweep back to zero in the same steps
    $display("down");
    last = 6'bx;
    for (int step = STEPS; step >= 0; step--) begin
      iin = LSB * step / 1000.0;
      @(posedge clk);
      #1;
      if (code !== last) begin
        $display("code %0d %0d", step, code);
        last = code;
      end
    end
    $display("end");
    $finish;
  end

endmodule
