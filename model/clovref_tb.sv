// Testbench that reads the settled VREF of the clovref model against temperature.
`timescale 1ns / 1ps

module clovref_tb;

  real vdd, vss = 0.0, vref;
  logic en = 0, rsel = 0;
  real settle_us = 1000.0;
  real temperatures[0:999];
  int points = 0;

  clovref dut (.VDD(vdd), .VSS(vss), .EN(en), .RSEL(rsel), .VREF(vref));

  initial begin
    string list, out, line;
    int fd, out_fd;
    real value, first;

    if (!$value$plusargs("temperatures=%s", list)) $fatal(1, "clovref_tb: +temperatures= not given");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "clovref_tb: +out= not given");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "clovref_tb: +vdd= not given");
    void'($value$plusargs("settle_us=%f", settle_us));

    // TEMPERATURES
    fd = $fopen(list, "r");
    if (fd == 0) $fatal(1, "clovref_tb: %s not found", list);
    while ($fgets(line, fd)) begin
      if (line == "\n") continue;
      if ($sscanf(line, "%f", value) != 1) $fatal(1, "clovref_tb: %s: garbled line: %s", list, line);
      if (points == 1000) $fatal(1, "clovref_tb: %s: over 1000 temperatures", list);
      temperatures[points++] = value;
    end
    $fclose(fd);
    if (points == 0) $fatal(1, "clovref_tb: %s holds no temperature", list);

    // SWEEP
    // A power-up at every point, as in the transistor-level sweep
    out_fd = $fopen(out, "w");
    for (int range = 0; range < 2; range++)
      for (int point = 0; point < points; point++) begin
        en = 0;
        #(20_000.0);
        rsel = range;
        dut.temperature = temperatures[point];
        en = 1;
        #(settle_us * 1000.0);
        first = vref;
        #(100_000.0);
        if ((vref - first) > 1e-6 || (first - vref) > 1e-6)
          $fatal(1, "clovref_tb: VREF still moves at %g C after %g us", temperatures[point], settle_us);
        $fdisplay(out_fd, "%0d %.3f %.9f", range, temperatures[point], vref);
      end
    $fclose(out_fd);
    $finish;
  end

endmodule
