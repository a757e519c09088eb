// Testbench that drives the clovref model with the function bench's power-up, range change and restart.
`timescale 1ns / 1ps

module function_tb;

  parameter real STEP_NS = 10.0;

  real vdd = 0.0, vss = 0.0, vref;
  real supply, ramp_ns, enable_ns, switch_ns, return_ns, disable_ns, restart_ns, end_ns;
  real sample_ns = 10.0;
  logic en = 0, rsel = 0;
  int range;
  int out_fd;

  clovref #(.STEP_NS(STEP_NS)) dut (.VDD(vdd), .VSS(vss), .EN(en), .RSEL(rsel), .VREF(vref));

  // SCHEDULE
  initial begin
    string out;
    real celsius;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "function_tb: +out= not given");
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "function_tb: +vdd= not given");
    if (!$value$plusargs("rsel=%d", range)) $fatal(1, "function_tb: +rsel= not given");
    if (!$value$plusargs("temperature=%f", celsius)) $fatal(1, "function_tb: +temperature= not given");
    if (!$value$plusargs("ramp_ns=%f", ramp_ns) || !$value$plusargs("enable_ns=%f", enable_ns) ||
        !$value$plusargs("switch_ns=%f", switch_ns) || !$value$plusargs("return_ns=%f", return_ns) ||
        !$value$plusargs("disable_ns=%f", disable_ns) || !$value$plusargs("restart_ns=%f", restart_ns) ||
        !$value$plusargs("end_ns=%f", end_ns))
      $fatal(1, "function_tb: an event time is not given");
    if (!(ramp_ns > 0.0 && ramp_ns <= enable_ns && enable_ns < switch_ns && switch_ns < return_ns &&
          return_ns < disable_ns && disable_ns < restart_ns && restart_ns < end_ns))
      $fatal(1, "function_tb: event times out of order");
    if (range != 0 && range != 1) $fatal(1, "function_tb: +rsel= must be 0 or 1");

    out_fd = $fopen(out, "w");
    if (out_fd == 0) $fatal(1, "function_tb: cannot write %s", out);
    dut.temperature = celsius;
    rsel = range;
    #(enable_ns) en = 1;
    #(switch_ns - enable_ns) rsel = !range;
    #(return_ns - switch_ns) rsel = range;
    #(disable_ns - return_ns) en = 0;
    #(restart_ns - disable_ns) en = 1;
    // half a sample more, so that the sample at end_ns is written
    #(end_ns - restart_ns + sample_ns / 2);
    $fclose(out_fd);
    out_fd = 0;
    $finish;
  end

  // supply ramp from zero, as the deck's source
  always #(sample_ns) vdd = ($realtime >= ramp_ns) ? supply : supply * $realtime / ramp_ns;

  always #(sample_ns) if (out_fd != 0) $fdisplay(out_fd, "%.6e %.9f", $realtime * 1e-9, vref);

endmodule
