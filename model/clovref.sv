// Real-number model of clovref, the 1.5 V and 2.0 V bandgap reference.
`timescale 1ns / 1ps

module clovref #(
    parameter real STEP_NS = 50.0  // update interval of VREF
) (
    input  real  VDD,
    input  real  VSS,
    input  logic EN,
    input  logic RSEL,
    output real  VREF
);

  localparam int POLYNOMIALS = 5;
  localparam int MAX_ORDER = 4;
  localparam int VBG = 0, GAIN0 = 1, GAIN1 = 2, OFFSET0 = 3, OFFSET1 = 4;
  localparam int MAX_NOISE_POINTS = 200;
  localparam int MAX_POLES = 40;
  localparam real PI = 3.14159265358979;

  real temperature = 27.0;  // die temperature (C), set by the testbench

  // PARAMETERS, FROM THE FILE OF THE MODEL BENCH
  real t_ref, vdd_ref, vbg_per_vdd, vdd_min;
  // polynomials in (T - t_ref), lowest order first
  string poly_name[0:POLYNOMIALS-1] = '{"vbg_poly", "gain0_poly", "gain1_poly", "offset0_poly", "offset1_poly"};
  int    poly_order[0:POLYNOMIALS-1] = '{4, 1, 1, 2, 2};
  real   poly[0:POLYNOMIALS-1][0:MAX_ORDER];
  real start_delay_ns, start_tau_ns;
  real rsel_delay_ns, rsel_tau_ns;
  real off_tau_ns;
  int  noise_points;
  real noise_hz[0:MAX_NOISE_POINTS-1];
  real noise_density[0:1][0:MAX_NOISE_POINTS-1];

  // STATE
  real vbg_state = 0.0;
  real vref_state = 0.0;
  real noise = 0.0;
  bit on = 0;
  bit range = 0;
  bit rsel_seen = 0;
  realtime on_at = 0.0;
  realtime rsel_seen_at = 0.0;

  // NOISE SOURCE
  // A bank of first-order noise processes whose summed density follows the
  // table of the range in use, up to the Nyquist frequency of STEP_NS.
  bit noise_on = 0;
  int seed;
  int poles;
  real pole_hz[0:MAX_POLES-1];
  real pole_weight[0:1][0:MAX_POLES-1];
  real pole_sigma[0:1][0:MAX_POLES-1];
  real pole_a[0:MAX_POLES-1];      // correlation from one step to the next
  real pole_drive[0:MAX_POLES-1];
  real pole_state[0:MAX_POLES-1];  // unit variance

  function automatic bit undefined(real x);
    return x != x;
  endfunction

  // LOADING
  task automatic load_parameters(string path);
    int fd, index, count, i, order, which;
    string line, name;
    real value, nan;

    nan = 0.0 / 0.0;
    t_ref = nan; vdd_ref = nan; vbg_per_vdd = nan; vdd_min = nan;
    start_delay_ns = nan; start_tau_ns = nan;
    rsel_delay_ns = nan; rsel_tau_ns = nan; off_tau_ns = nan;
    noise_points = 0;
    for (int p = 0; p < POLYNOMIALS; p++)
      for (i = 0; i <= MAX_ORDER; i++) poly[p][i] = nan;
    for (i = 0; i < MAX_NOISE_POINTS; i++) begin
      noise_hz[i] = nan; noise_density[0][i] = nan; noise_density[1][i] = nan;
    end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "clovref: parameter file %s not found", path);
    while ($fgets(line, fd)) begin
      if (line == "\n" || line[0] == "#") continue;
      count = $sscanf(line, "%s %d %f", name, index, value);
      if (count != 3) $fatal(1, "clovref: %s: garbled line: %s", path, line);
      which = -1;
      for (int p = 0; p < POLYNOMIALS; p++) if (name == poly_name[p]) which = p;
      order = (which >= 0) ? poly_order[which] :
              (name == "noise_hz" || name == "noise0" || name == "noise1") ? MAX_NOISE_POINTS - 1 : 0;
      if (index < 0 || index > order) $fatal(1, "clovref: %s: index out of range: %s", path, line);

      if (which >= 0) poly[which][index] = value;
      else if (name == "t_ref") t_ref = value;
      else if (name == "vdd_ref") vdd_ref = value;
      else if (name == "vbg_per_vdd") vbg_per_vdd = value;
      else if (name == "vdd_min") vdd_min = value;
      else if (name == "start_delay_ns") start_delay_ns = value;
      else if (name == "start_tau_ns") start_tau_ns = value;
      else if (name == "rsel_delay_ns") rsel_delay_ns = value;
      else if (name == "rsel_tau_ns") rsel_tau_ns = value;
      else if (name == "off_tau_ns") off_tau_ns = value;
      else if (name == "noise_points") noise_points = int'(value);
      else if (name == "noise_hz") noise_hz[index] = value;
      else if (name == "noise0") noise_density[0][index] = value;
      else if (name == "noise1") noise_density[1][index] = value;
      else $fatal(1, "clovref: %s: unknown parameter %s", path, name);
    end
    $fclose(fd);

    // every parameter present
    if (undefined(t_ref) || undefined(vdd_ref) || undefined(vbg_per_vdd) || undefined(vdd_min) ||
        undefined(start_delay_ns) || undefined(start_tau_ns) || undefined(rsel_delay_ns) ||
        undefined(rsel_tau_ns) || undefined(off_tau_ns))
      $fatal(1, "clovref: %s: a scalar parameter is missing", path);
    for (int p = 0; p < POLYNOMIALS; p++)
      for (i = 0; i <= poly_order[p]; i++)
        if (undefined(poly[p][i])) $fatal(1, "clovref: %s: %s %0d missing", path, poly_name[p], i);
    if (noise_points < 2 || noise_points > MAX_NOISE_POINTS)
      $fatal(1, "clovref: %s: noise_points must be 2 to %0d", path, MAX_NOISE_POINTS);
    for (i = 0; i < noise_points; i++) begin
      if (undefined(noise_hz[i]) || undefined(noise_density[0][i]) || undefined(noise_density[1][i]))
        $fatal(1, "clovref: %s: noise point %0d missing", path, i);
      if (noise_hz[i] <= 0.0 || noise_density[0][i] <= 0.0 || noise_density[1][i] <= 0.0)
        $fatal(1, "clovref: %s: noise point %0d is not positive", path, i);
      if (i > 0 && noise_hz[i] <= noise_hz[i-1])
        $fatal(1, "clovref: %s: noise frequencies do not rise at point %0d", path, i);
    end
    if (start_tau_ns <= 0.0 || rsel_tau_ns <= 0.0 || off_tau_ns <= 0.0)
      $fatal(1, "clovref: %s: time constants must be positive", path);
  endtask

  // STATIC TRANSFER
  // VBG(T) = vbg_poly(T - t_ref) + vbg_per_vdd (VDD - vdd_ref)
  // VREF = gain(T) (VBG + offset(T)), gain and offset of the selected range
  function automatic real evaluate(int which, real celsius);
    real sum;
    sum = 0.0;
    for (int i = poly_order[which]; i >= 0; i--) sum = sum * (celsius - t_ref) + poly[which][i];
    return sum;
  endfunction

  function automatic real vbg_at(real celsius, real supply);
    return evaluate(VBG, celsius) + vbg_per_vdd * (supply - vdd_ref);
  endfunction

  function automatic real vref_at(bit selected, real vbg, real celsius);
    return evaluate(selected ? GAIN1 : GAIN0, celsius) * (vbg + evaluate(selected ? OFFSET1 : OFFSET0, celsius));
  endfunction

  // NOISE TABLE
  // density of a range at f, log-log between points, held beyond the ends
  function automatic real density_at(bit selected, real f);
    int i;
    real share;
    if (f <= noise_hz[0]) return noise_density[selected][0];
    if (f >= noise_hz[noise_points-1]) return noise_density[selected][noise_points-1];
    i = 0;
    while (noise_hz[i+1] < f) i++;
    share = $ln(f / noise_hz[i]) / $ln(noise_hz[i+1] / noise_hz[i]);
    return $exp($ln(noise_density[selected][i]) +
                share * $ln(noise_density[selected][i+1] / noise_density[selected][i]));
  endfunction

  // Poles at two a decade from 10 mHz to the Nyquist frequency, and a last one
  // far above the step rate, whose process is white and which is fitted at
  // Nyquist. Each weight is the low-frequency power density of one pole, fitted
  // so that the density of the sampled sequence meets the table at every pole
  // frequency (multiplicative updates keep the weights positive).
  // The fit is to the sampled density because each pole folds what it has above
  // Nyquist back into the band, and the white pole is there because no pole below
  // Nyquist can hold a density that is still flat at Nyquist. Continuous poles
  // alone read 1.6 times a flat table at a 1 ms step.
  task automatic fit_noise_bank();
    real rate, nyquist, f, sum;
    real variance[0:MAX_POLES-1];
    real target[0:MAX_POLES-1];
    real share[0:MAX_POLES-1][0:MAX_POLES-1];
    int k, j, iteration;
    bit selected;
    bit [31:0] mixed;

    rate = 1e9 / STEP_NS;
    nyquist = rate / 2.0;
    poles = 0;
    f = 0.01;
    while (f < nyquist && poles < MAX_POLES - 1) begin
      pole_hz[poles] = f;
      pole_a[poles] = $exp(-2.0 * PI * f / rate);
      variance[poles] = f * PI / 2.0;
      poles++;
      f = f * $sqrt(10.0);
    end
    if (poles == 0) $fatal(1, "clovref: STEP_NS %g leaves no noise pole", STEP_NS);
    pole_hz[poles] = nyquist;
    pole_a[poles] = 0.0;
    variance[poles] = nyquist;
    poles++;

    // sampled density of each pole per unit weight
    // (1 - a)^2 + 4 a sin^2 is 1 - 2 a cos + a^2 without the cancellation of a
    // pole far below the step rate.
    for (j = 0; j < poles; j++)
      for (k = 0; k < poles; k++)
        share[j][k] = 2.0 / rate * variance[k] * (1.0 - pole_a[k]) * (1.0 + pole_a[k]) /
                      ((1.0 - pole_a[k]) ** 2 + 4.0 * pole_a[k] * $sin(PI * pole_hz[j] / rate) ** 2);

    for (int r = 0; r < 2; r++) begin
      selected = r;
      for (k = 0; k < poles; k++) begin
        target[k] = density_at(selected, pole_hz[k]) ** 2;
        pole_weight[r][k] = target[k];
      end
      for (iteration = 0; iteration < 300; iteration++)
        for (j = 0; j < poles; j++) begin
          sum = 0.0;
          for (k = 0; k < poles; k++) sum += share[j][k] * pole_weight[r][k];
          pole_weight[r][j] *= target[j] / sum;
        end
      for (k = 0; k < poles; k++) pole_sigma[r][k] = $sqrt(pole_weight[r][k] * variance[k]);
    end

    // Consecutive seeds start $random at nearly the same state, so their first
    // draws nearly agree and lie far out in the tail. The seed is mixed first,
    // with the final mix of MurmurHash3.
    mixed = seed;
    mixed = (mixed ^ (mixed >> 16)) * 32'h85ebca6b;
    mixed = (mixed ^ (mixed >> 13)) * 32'hc2b2ae35;
    seed = mixed ^ (mixed >> 16);

    // Each state starts from its stationary spread. From zero, the 10 mHz pole
    // would take about a minute to reach its level.
    for (k = 0; k < poles; k++) begin
      pole_drive[k] = $sqrt(1.0 - pole_a[k] * pole_a[k]);
      pole_state[k] = gaussian();
    end
  endtask

  function automatic real gaussian();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // Exact update of each first-order process over one step. The states have
  // unit variance, so a change of range rescales the noise at once.
  task automatic step_noise();
    noise = 0.0;
    for (int k = 0; k < poles; k++) begin
      pole_state[k] = pole_a[k] * pole_state[k] + pole_drive[k] * gaussian();
      noise += pole_sigma[range][k] * pole_state[k];
    end
  endtask

  // SET-UP
  initial begin
    string path;
    if (!$value$plusargs("clovref_params=%s", path)) path = "clovref.params";
    load_parameters(path);
    if ($value$plusargs("clovref_noise_seed=%d", seed)) begin
      noise_on = 1;
      fit_noise_bank();
    end
    VREF = 0.0;
  end

  // UPDATE
  // Power-up: VBG stays at VSS for start_delay_ns after EN and the supply are
  // good, then charges with start_tau_ns. The buffer follows VBG and takes a
  // new range rsel_delay_ns after an RSEL edge, settling with rsel_tau_ns. EN
  // low or a supply below vdd_min holds VBG at VSS and discharges VREF with
  // off_tau_ns. EN or RSEL at X or Z reads as low.
  always #(STEP_NS) begin
    real supply, target, vbg_final;
    bit good;
    supply = VDD - VSS;
    good = (EN === 1'b1) && supply >= vdd_min;

    if (good && !on) on_at = $realtime;
    on = good;

    // RSEL edges are seen at the update, to avoid a race with the input
    if ((RSEL === 1'b1) != rsel_seen) begin
      rsel_seen = (RSEL === 1'b1);
      rsel_seen_at = $realtime;
    end

    if (on) begin
      if ($realtime - rsel_seen_at >= rsel_delay_ns) range = rsel_seen;
      vbg_final = vbg_at(temperature, supply);
      if ($realtime - on_at >= start_delay_ns)
        vbg_state += (vbg_final - vbg_state) * (1.0 - $exp(-STEP_NS / start_tau_ns));
      target = vref_at(range, vbg_state, temperature);
      vref_state += (target - vref_state) * (1.0 - $exp(-STEP_NS / rsel_tau_ns));
    end else begin
      vbg_state = 0.0;
      vref_state *= $exp(-STEP_NS / off_tau_ns);
    end

    if (noise_on && on) step_noise();
    else noise = 0.0;
    VREF = VSS + vref_state + noise;
  end

endmodule
