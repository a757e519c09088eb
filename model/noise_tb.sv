// Testbench that writes the noisy VREF of the clovref model at every update.
`timescale 1ns / 1ps

module noise_tb #(
    parameter real STEP_NS = 1.0e6
);

  real vdd, vss = 0.0, vref;
  logic en = 0, rsel = 0;
  real seconds = 10.0, settle_ms = 100.0, temperature;

  clovref #(.STEP_NS(STEP_NS)) dut (.VDD(vdd), .VSS(vss), .EN(en), .RSEL(rsel), .VREF(vref));

  initial begin
    string out;
    int out_fd, range;
    longint samples;

    if (!$value$plusargs("out=%s", out)) $fatal(1, "noise_tb: +out= not given");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "noise_tb: +vdd= not given");
    if (!$value$plusargs("rsel=%d", range)) $fatal(1, "noise_tb: +rsel= not given");
    if (!$test$plusargs("clovref_noise_seed=")) $fatal(1, "noise_tb: +clovref_noise_seed= not given");
    void'($value$plusargs("seconds=%f", seconds));
    void'($value$plusargs("settle_ms=%f", settle_ms));
    if ($value$plusargs("temperature=%f", temperature)) dut.temperature = temperature;
    if (range != 0 && range != 1) $fatal(1, "noise_tb: +rsel=%0d is not 0 or 1", range);
    samples = longint'(seconds * 1e9 / STEP_NS);
    if (samples < 2) $fatal(1, "noise_tb: %g s holds under two steps of %g ns", seconds, STEP_NS);

    // POWER-UP
    rsel = range;
    en = 1;
    #(settle_ms * 1e6);

    // RECORD
    // Samples fall half a step after each update, so no read races the model.
    #(STEP_NS / 2.0);
    out_fd = $fopen(out, "w");
    if (out_fd == 0) $fatal(1, "noise_tb: cannot write %s", out);
    for (longint sample = 0; sample < samples; sample++) begin
      $fdisplay(out_fd, "%.9f %.12f", sample * STEP_NS * 1e-9, vref);
      #(STEP_NS);
    end
    $fclose(out_fd);
    $finish;
  end

endmodule
