// Behavioural model of the nelka-sigma loop, one update of both integrators per sampling clock.
module nelka_model;

  // CONSTANTS
  localparam real FULL_SCALE = 1.2;        // volts differential, u and v are normalised to it
  localparam real K1 = 0.125;
  localparam real K2 = 0.5;
  localparam real A1 = 16.0;
  localparam real A2 = 16.0;
  localparam real SUM_UNITS = 33.0;        // qsum unit capacitors, 1 + 16 + 16
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979323846;
  localparam int NORMAL_SCALE = 1000000;   // $dist_normal works on integers

  // PARAMETERS
  real ota1_gain_db, ota2_gain_db;
  real int1_gain, int2_gain;
  real slew1;
  real comp_offset;
  real c1, temp_k;
  real ota1_noise;
  real amplitude, frequency, dc, fs;
  int clocks, seed;
  string out_path;
  bit write_states;

  // DERIVED
  real leak1, leak2, p1, p2, g1, g2;
  real ktc_sigma, offset_y;

  // STATE
  real w1, w2, u, y, v, d, noise;
  int out_file;

  task automatic fail(input string message);
    $fatal(1, "nelka_model: %s", message);
  endtask

  // A value that is absent, empty or not a number stops the run.
  task automatic need_real(input string name, output real value);
    string text, rest;
    int count;
    if (!$value$plusargs({name, "=%s"}, text)) fail({"missing parameter +", name, "=VALUE"});
    if (text.len() == 0) fail({"empty parameter +", name});
    count = $sscanf(text, "%f%s", value, rest);
    if (!(count == 1 || count == -1)) fail({"parameter +", name, " is not a number: ", text});
  endtask

  task automatic need_int(input string name, output int value);
    real number;
    need_real(name, number);
    if (number != $floor(number)) fail({"parameter +", name, " is not an integer"});
    value = int'(number);
  endtask

  function automatic real gaussian();
    return real'($dist_normal(seed, 0, NORMAL_SCALE)) / NORMAL_SCALE;
  endfunction

  initial begin
    // READ PARAMETERS
    need_real("ota1_gain_db", ota1_gain_db);
    need_real("ota2_gain_db", ota2_gain_db);
    need_real("int1_gain", int1_gain);
    need_real("int2_gain", int2_gain);
    need_real("slew1", slew1);
    need_real("comp_offset", comp_offset);
    need_real("c1", c1);
    need_real("temp_k", temp_k);
    need_real("ota1_noise", ota1_noise);
    need_real("amplitude", amplitude);
    need_real("frequency", frequency);
    need_real("dc", dc);
    need_real("fs", fs);
    need_int("clocks", clocks);
    need_int("seed", seed);
    if (!$value$plusargs("out=%s", out_path)) fail("missing parameter +out=FILE");
    write_states = $test$plusargs("states");

    if (c1 <= 0.0) fail("c1 must be positive");
    if (temp_k < 0.0) fail("temp_k must not be negative");
    if (ota1_noise < 0.0) fail("ota1_noise must not be negative");
    if (fs <= 0.0) fail("fs must be positive");
    if (clocks <= 0) fail("clocks must be positive");

    // LEAK AND GAIN FROM OTA GAIN
    // Charge balance of a delaying SC integrator with OTA gain A and ratio k = C1/C2 gives
    // w[n+1] = p w[n] + g k x[n], p = (1 + 1/A) / (1 + (1 + k)/A), g = 1 / (1 + (1 + k)/A),
    // so the leak 1 - p is k / (A + 1 + k), about k/A.
    p1 = (1.0 + 1.0 / (10.0 ** (ota1_gain_db / 20.0))) / (1.0 + (1.0 + K1) / (10.0 ** (ota1_gain_db / 20.0)));
    p2 = (1.0 + 1.0 / (10.0 ** (ota2_gain_db / 20.0))) / (1.0 + (1.0 + K2) / (10.0 ** (ota2_gain_db / 20.0)));
    leak1 = 1.0 - p1;
    leak2 = 1.0 - p2;
    g1 = int1_gain / (1.0 + (1.0 + K1) / (10.0 ** (ota1_gain_db / 20.0)));
    g2 = int2_gain / (1.0 + (1.0 + K2) / (10.0 ** (ota2_gain_db / 20.0)));

    // NOISE AND OFFSET, NORMALISED
    // kT/C of C1 per side in both phases, 2 kT/C1 differential each, so 4 kT/C1 per sample.
    ktc_sigma = $sqrt(4.0 * BOLTZMANN * temp_k / c1) / FULL_SCALE;
    // The comparator sees y through the passive sum, so its offset is 33 times larger in y.
    offset_y = comp_offset * SUM_UNITS / FULL_SCALE;

    $display("nelka_model: leak1 = %e, leak2 = %e, g1 = %.9f, g2 = %.9f", leak1, leak2, g1, g2);
    $display("nelka_model: ktc_sigma_v = %e, ota1_noise_v = %e, offset_in_y = %e", ktc_sigma * FULL_SCALE, ota1_noise,
             offset_y);

    out_file = $fopen(out_path, "w");
    if (out_file == 0) fail({"cannot write ", out_path});

    // LOOP
    w1 = 0.0;
    w2 = 0.0;
    for (int n = 0; n < clocks; n++) begin
      u = dc + amplitude * $sin(2.0 * PI * frequency * n / fs);
      noise = ktc_sigma * gaussian() + ota1_noise / FULL_SCALE * gaussian();

      y = u + A1 * w1 + A2 * w2 + offset_y;
      v = (y >= 0.0) ? 1.0 : -1.0;

      if (write_states) $fdisplay(out_file, "%0d %.6e %.6e", v > 0.0, w1 * FULL_SCALE, w2 * FULL_SCALE);
      else $fdisplay(out_file, "%0d", v > 0.0);

      d = u + noise - v;
      w2 = p2 * w2 + g2 * K2 * w1;
      w1 = p1 * w1 + g1 * K1 * (d - slew1 * d);
    end

    $fclose(out_file);
    $finish;
  end

endmodule
