// =============================================================================
// wolvane.sv    real-number model of the flash converter
// =============================================================================
// Voltages are in volts and times in ns. The inputs are the source voltages
// behind the converter's 1 kOhm input resistors, so every level the model
// gives is referred to the source.

`timescale 1ns / 1fs

module wolvane_model (
  input  real        vinp,
  input  real        vinn,
  input  logic       clk,
  input  logic       latch_en,
  output logic [6:0] therm
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // The defaults are the design's nominal ladder with ideal comparators at
  // 100 MS/s. load() replaces them with the block runs' values, which the model benches write as lines of
  // "name value". The block run behind each parameter is named beside it.

  // bench references and the ladder (ladder operating point)
  real refp      = 1.0;      // REFP source
  real refn      = 0.8;      // REFN source
  real r_ref     = 10.0;     // each reference source, Ohm
  real r_seg [1:8];          // segment k runs from tap k-1 to tap k, Ohm

  // comparators (lockstep trip search against the ladder's taps, with the
  // partner comparator on the same input, so that the taps carry the
  // converter's charge)
  real offset [1:7];         // trip point less tap difference, at the pins

  // input path (comparator 7's trip point on its own pins and on the shared
  // pins, and a lockstep search after a level 50 mV lower)
  real gain      = 1.0;      // sampled difference over source difference
  real memory    = 0.0;      // share of the previous sample left in the next

  // decision (characterisation trial, overdrives of 1 to 30 mV)
  real t_1mv     = 0.6;      // PL rise to valid T at 1 mV overdrive
  real tau       = 0.05;     // regeneration time constant
  real t_least   = 0.2;      // floor of the decision time

  // clock phases (characterisation trial, phase lines at the comparators)
  real t_sample  = 0.3;      // CLK fall to P1E fall, the sampling instant
  real t_latch   = 1.8;      // CLK fall to PL rise
  real t_release = 0.1;      // CLK rise to PL fall

  initial begin
    for (int k = 1; k <= 8; k++) r_seg[k] = 328.0;
    for (int k = 1; k <= 7; k++) offset[k] = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Ladder
  // ---------------------------------------------------------------------------
  // The taps are a divider from the sources through their resistance, and
  // comparator k trips where the sampled difference reaches tap k - tap 8-k
  // plus its offset. The offset includes what the taps have not yet
  // recovered at PL of the charge that the plates bring them in amplify,
  // which with one input for all seven comparators is the same at every
  // input level.

  function automatic real tap(int k);
    real total, below;
    total = 2.0 * r_ref;
    for (int j = 1; j <= 8; j++) total += r_seg[j];
    below = r_ref;
    for (int j = 1; j <= k; j++) below += r_seg[j];
    return refn + (refp - refn) * below / total;
  endfunction

  function automatic real threshold(int k);
    return tap(k) - tap(8 - k) + offset[k];
  endfunction

  // ---------------------------------------------------------------------------
  // Decision time
  // ---------------------------------------------------------------------------
  // The latch regenerates exponentially, so each tenfold drop of overdrive
  // adds tau ln 10 to the time from PL to a valid output.

  function automatic real decision_time(real overdrive);
    real t;
    if (overdrive == 0.0) return 1.0e9;
    t = t_1mv + tau * $ln(1.0e-3 / (overdrive < 0.0 ? -overdrive : overdrive));
    return t < t_least ? t_least : t;
  endfunction

  function automatic real latch_window(real period);
    return period / 2.0 - t_latch + t_release;
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------
  // The input capacitors hold the source difference scaled by the gain
  // through the source resistance, pulled towards the previous sample.

  real previous   = 0.0;
  real sampled    = 0.0;
  real period     = 10.0;
  real last_fall  = -1.0;
  int  unresolved = 0;

  always @(negedge clk) begin
    real present;
    if (last_fall >= 0.0) period = $realtime - last_fall;
    last_fall = $realtime;
    #(t_sample);
    present  = vinp - vinn;
    sampled  = gain * (present + memory * (previous - present));
    previous = present;
  end

  // ---------------------------------------------------------------------------
  // Latch and SR stage
  // ---------------------------------------------------------------------------
  // LATCH_EN low keeps the latches in reset, so T holds. A decision slower
  // than the latch window is lost when PL falls, and the SR stage holds its
  // previous state.

  initial therm = '0;

  for (genvar k = 1; k <= 7; k++) begin : comparator
    always @(negedge clk) begin
      real overdrive, delay;
      #(t_latch);
      if (latch_en) begin
        overdrive = sampled - threshold(k);
        delay = decision_time(overdrive);
        if (delay < latch_window(period)) begin
          #(delay);
          therm[k - 1] = overdrive > 0.0;
        end else begin
          unresolved += 1;
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  task automatic load(input string path);
    int    file, count;
    string name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        set(name, value);
      end else if (count > 0) begin
        $fatal(1, "model: unreadable line in %s after %s", path, name);
      end
    end
    $fclose(file);
  endtask

  // Icarus compares strings in a case statement by width, so an if chain is
  // used.
  task automatic set(input string name, input real value);
    if      (name == "refp")      refp      = value;
    else if (name == "refn")      refn      = value;
    else if (name == "r_ref")     r_ref     = value;
    else if (name == "gain")      gain      = value;
    else if (name == "memory")    memory    = value;
    else if (name == "t_1mv")     t_1mv     = value;
    else if (name == "tau")       tau       = value;
    else if (name == "t_least")   t_least   = value;
    else if (name == "t_sample")  t_sample  = value;
    else if (name == "t_latch")   t_latch   = value;
    else if (name == "t_release") t_release = value;
    else begin
      for (int k = 1; k <= 8; k++)
        if (name == $sformatf("r_seg%0d", k)) begin
          r_seg[k] = value;
          return;
        end
      for (int k = 1; k <= 7; k++)
        if (name == $sformatf("offset%0d", k)) begin
          offset[k] = value;
          return;
        end
      $fatal(1, "model: unknown parameter %s", name);
    end
  endtask

endmodule
