// Nikspread model runner
`timescale 1ns / 1ps

module nik_model_run #(
    parameter int SLICES = 64
);

  logic                        clk = 1'b0;
  logic                        rst_n = 1'b0;
  real                         vin = 0.0;
  logic [3:0]                  split = 4'd0;
  logic [SLICES-1:0]           d;
  logic                        clkd;
  logic [$clog2(SLICES+1)-1:0] count;

  nik_model #(.SLICES(SLICES)) macro (.*);

  // 200 MHz sampling clock
  always #2.5 clk = ~clk;

  string  params_file, levels_file, wave_file, out_file, mode;
  integer code, settle, counted, points, bin, set, out;
  real    sigma, amplitude;

  // read the parameter file of one corner and seed
  // Each line is a key and its values. Numbers are read as words and converted, because
  // Icarus's %f stops at an exponent without a decimal point.
  task automatic read_params(input string name);
    integer file, index;
    string  key, first, second;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "nik_model_run: cannot read %s", name);
    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "theta" || key == "gain" || key == "delta") begin
        if ($fscanf(file, "%s %s", first, second) != 2) $fatal(1, "nik_model_run: short %s line", key);
        index = first.atoi();
        if (key == "delta" && (index < 0 || index > 15)) $fatal(1, "nik_model_run: delta %0d", index);
        if (key != "delta" && (index < 0 || index >= SLICES)) $fatal(1, "nik_model_run: %s %0d", key, index);
        if (key == "theta") macro.theta[index] = number(second);
        else if (key == "gain") macro.gain[index] = number(second);
        else macro.delta[index] = number(second);
      end else if (key == "slice_noise" || key == "common_noise" || key == "seed") begin
        if ($fscanf(file, "%s", first) != 1) $fatal(1, "nik_model_run: short %s line", key);
        if (key == "slice_noise") macro.slice_noise = number(first);
        else if (key == "common_noise") macro.common_noise = number(first);
        else macro.noise_seed = first.atoi();
      end else begin
        $fatal(1, "nik_model_run: unknown key '%s' in %s", key, name);
      end
    end
    $fclose(file);
  endtask

  // convert one number, refusing a word that is not one
  function automatic real number(input string word);
    byte first;
    if (word.len() == 0) $fatal(1, "nik_model_run: an empty word is not a number");
    first = word[0];
    if (!(first == "-" || first == "+" || first == "." || (first >= "0" && first <= "9")))
      $fatal(1, "nik_model_run: '%s' is not a number", word);
    return word.atoreal();
  endfunction

  // draw a threshold set of known sigma
  // The seed of each set is fixed here once, so every corner and sample sees the same shapes.
  task automatic draw_thresholds(input integer set, input real sigma);
    integer seed;
    seed = 7919 * (set + 1);
    for (int i = 0; i < SLICES; i++) macro.theta[i] = sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endtask

  integer levels, level_count, ones [SLICES], total, value, cycle, wave;
  real    level, levels_v [$], samples [$];
  real    pi = 3.14159265358979;
  string  word;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "nik_model_run: +params= is missing");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "nik_model_run: +out= is missing");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "nik_model_run: +mode= is missing");
    if (!$value$plusargs("code=%d", code)) code = 0;
    if (code < 0 || code > 15) $fatal(1, "nik_model_run: code %0d", code);
    read_params(params_file);
    if ($value$plusargs("draw_set=%d", set)) begin
      if (!$value$plusargs("draw_sigma=%f", sigma)) $fatal(1, "nik_model_run: +draw_sigma= is missing");
      draw_thresholds(set, sigma);
    end
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "nik_model_run: cannot write %s", out_file);
    for (int i = 0; i < SLICES; i++) $fdisplay(out, "theta %0d %.6e", i, macro.theta[i]);

    // reset, then the split code
    split = code[3:0];
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    if (mode == "dc") begin

      // DC levels: settle, then count each level
      // COUNT follows its sample by two clock periods, so it is read two edges later.
      if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "nik_model_run: +levels= is missing");
      if (!$value$plusargs("settle=%d", settle)) settle = 1;
      if (!$value$plusargs("count=%d", counted)) counted = 10;
      levels = $fopen(levels_file, "r");
      if (levels == 0) $fatal(1, "nik_model_run: cannot read %s", levels_file);
      while ($fscanf(levels, "%f", level) == 1) levels_v.push_back(level);
      $fclose(levels);
      if (levels_v.size() == 0) $fatal(1, "nik_model_run: %s holds no level", levels_file);
      foreach (levels_v[index]) begin
        vin = levels_v[index];
        repeat (settle) @(posedge clk);
        total = 0;
        for (int i = 0; i < SLICES; i++) ones[i] = 0;
        for (cycle = 0; cycle < counted + 2; cycle++) begin
          @(posedge clk);
          if (cycle >= 2) total += int'(count);
          #1.5;
          if (cycle < counted) for (int i = 0; i < SLICES; i++) ones[i] += d[i];
        end
        $fdisplay(out, "level %0d %.6e %.4f", index, levels_v[index], real'(total) / counted);
        $fwrite(out, "ones %0d", index);
        for (int i = 0; i < SLICES; i++) $fwrite(out, " %0d", ones[i]);
        $fwrite(out, "\n");
      end

    end else if (mode == "tone") begin

      // coherent tone, one count a sample
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "nik_model_run: +amplitude= is missing");
      if (!$value$plusargs("points=%d", points)) points = 1024;
      if (!$value$plusargs("bin=%d", bin)) bin = 205;
      fork
        for (int n = 0; n < points + 2; n++) begin
          vin = amplitude * $sin(2.0 * pi * bin * n / points);
          @(posedge clk);
          #0.1;
        end
        begin
          repeat (2) @(posedge clk);
          for (int n = 0; n < points; n++) begin
            @(posedge clk);
            $fdisplay(out, "count %0d %0d", n, count);
          end
        end
      join

    end else if (mode == "wave") begin

      // play a recorded input, one sample a clock, wrapped for the count's latency
      if (!$value$plusargs("wave=%s", wave_file)) $fatal(1, "nik_model_run: +wave= is missing");
      wave = $fopen(wave_file, "r");
      if (wave == 0) $fatal(1, "nik_model_run: cannot read %s", wave_file);
      while ($fscanf(wave, "%s", word) == 1) samples.push_back(number(word));
      $fclose(wave);
      points = samples.size();
      if (points == 0) $fatal(1, "nik_model_run: %s holds no sample", wave_file);
      fork
        for (int n = 0; n < points + 2; n++) begin
          vin = samples[n % points];
          @(posedge clk);
          #0.1;
        end
        begin
          repeat (2) @(posedge clk);
          for (int n = 0; n < points; n++) begin
            @(posedge clk);
            $fdisplay(out, "count %0d %0d", n, count);
          end
        end
      join

    end else begin
      $fatal(1, "nik_model_run: unknown mode '%s'", mode);
    end

    $fclose(out);
    $finish;
  end

endmodule
