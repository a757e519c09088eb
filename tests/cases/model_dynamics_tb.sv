// Testbench that records the clovref model's VREF through power-up, RSEL steps and power-down.
`timescale 1ns / 1ps

module model_dynamics_tb;

  real vdd = 3.3, vss = 0.0, vref;
  logic en = 0, rsel = 0;
  int out_fd;

  clovref dut (.VDD(vdd), .VSS(vss), .EN(en), .RSEL(rsel), .VREF(vref));

  // EN at 10 us, RSEL up at 150 us and down at 170 us, EN low at 190 us
  initial begin
    string out;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_dynamics_tb: +out= not given");
    out_fd = $fopen(out, "w");
    dut.temperature = 27.0;
    #10_000 en = 1;
    #140_000 rsel = 1;
    #20_000 rsel = 0;
    #20_000 en = 0;
    #20_000 $finish;
  end

  always #25 $fdisplay(out_fd, "%.6e %.9f", $realtime * 1e-9, vref);

endmodule
