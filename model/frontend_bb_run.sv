`timescale 1ps / 1ps
// Drives the baseband model and prints its figures as name = value lines.
module frontend_bb_run #(
  parameter bit standalone = 1                    // print the figures and finish
);
  import measure::*;

  localparam real fs = 2.0e9;
  localparam real T = 1.0 / fs;
  localparam int HALF_PERIOD = $rtoi(0.5e12 / fs + 0.5);   // ps
  localparam real DESIRED_DBM = -50.0;
  localparam real TWO_TONE_DBM = -30.0;
  localparam real SCAN_START_DBM = -40.0;
  localparam real SCAN_STEP_DB = 2.0;
  localparam real SCAN_END_DBM = 30.0;
  localparam real BISECTION_DB = 0.01;
  localparam real SETTLE_MINIMUM = 0.5e-6;        // s
  localparam real WINDOW_MINIMUM = 1.0e-6;        // s
  localparam real SETTLE_TIME_CONSTANTS = 25.0;
  localparam int NOISE_WINDOWS = 200;
  localparam int NOISE_BINS = 5;                  // f_if and two bins either side

  localparam int BCP_FOUND = 0;
  localparam int BCP_NONE = 1;                    // no crossing up to SCAN_END_DBM
  localparam int BCP_BELOW_SCAN = 2;              // already past 1 dB at SCAN_START_DBM

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic noise_on = 1'b0;
  real desired_emf = 0.0;
  real blocker_emf = 0.0;
  real blocker2_emf = 0.0;
  real out_i, out_q, pin_i, pin_q, lna_i, lna_q;
  logic valid;

  frontend_bb #(.fs(fs)) model (.*);

  always #HALF_PERIOD clk = ~clk;

  // SETUP
  string path;
  real f_if, f_b1, f_b2, R_S;
  int window_samples;
  int settle_samples;
  real window_time;
  real desired;                                   // EMF of the desired tone (V)
  real out_reference;                             // |out| at f_if with no blocker
  real gain_emf;                                  // G_emf(f_if), linear

  task automatic setup();
    longint hertz [3];
    longint common;
    real offsets [3];
    real settle_time;
    path = parameter_path();
    f_if = parameter_value(path, "f_if");
    f_b1 = parameter_value(path, "f_b1");
    f_b2 = parameter_value(path, "f_b2");
    R_S = parameter_value(path, "R_S");
    wait (model.loaded === 1'b1);

    // Window of whole periods of every offset
    offsets[0] = f_if;
    offsets[1] = f_b1;
    offsets[2] = f_b2;
    foreach (offsets[tone]) begin
      hertz[tone] = longint'(offsets[tone]);
      if (hertz[tone] <= 0 || $abs(offsets[tone] - hertz[tone]) > 1.0e-3)
        $fatal(1, "offset %g Hz is not a positive whole number of hertz", offsets[tone]);
    end
    common = gcd(gcd(hertz[0], hertz[1]), hertz[2]);
    if ($abs(fs / common - $floor(fs / common + 0.5)) > 1.0e-9)
      $fatal(1, "common period of the offsets (%0d Hz) is not a whole number of samples", common);
    window_samples = $rtoi($floor(fs / common + 0.5)) * $rtoi($ceil(WINDOW_MINIMUM * common - 1.0e-9));
    window_time = window_samples * T;

    settle_time = SETTLE_TIME_CONSTANTS / re(model.pole);
    if (settle_time < SETTLE_MINIMUM) settle_time = SETTLE_MINIMUM;
    settle_samples = $rtoi($ceil(settle_time * fs));
    desired = emf_of_dbm(DESIRED_DBM);
    $display("note: window %.3f us, settling %.3f us, baseband pole %.4g%+.4gj MHz", window_time * 1.0e6,
             settle_samples * T * 1.0e6, re(model.pole) / (2.0e6 * PI), im(model.pole) / (2.0e6 * PI));
  endtask

  // SAMPLES
  bit running = 1'b0;

  task automatic start(input real desired_level, input real blocker_level, input real blocker2_level,
                       input bit noise);
    @(negedge clk);
    running = 1'b0;
    rst_n = 1'b0;
    desired_emf = desired_level;
    blocker_emf = blocker_level;
    blocker2_emf = blocker2_level;
    noise_on = noise;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    running = 1'b1;
  endtask

  // x - x is 0 only for a finite x
  always @(negedge clk)
    if (running) begin
      if (valid !== 1'b1) $fatal(1, "model output is not valid while running");
      if (!(out_i - out_i == 0.0 && out_q - out_q == 0.0 && pin_i - pin_i == 0.0 && pin_q - pin_q == 0.0 &&
            lna_i - lna_i == 0.0 && lna_q - lna_q == 0.0))
        $fatal(1, "model output is not finite at %t", $time);
    end

  // TONE MEASUREMENT
  // Complex correlation with exp(-j 2 pi f t) over windows of whole periods after settling, so a component
  // at +f is read and the one at -f is rejected. Inputs are set by start() beforehand.
  localparam int MAX_BINS = 5;
  int bin_count;
  real bin_frequency [MAX_BINS];
  real out_phasor_re [MAX_BINS], out_phasor_im [MAX_BINS];    // last window
  real pin_phasor_re [MAX_BINS], pin_phasor_im [MAX_BINS];
  real out_power [MAX_BINS];                                  // mean |out phasor|^2 over the windows

  task automatic correlate(input int windows);
    real out_re [MAX_BINS], out_im [MAX_BINS];
    real pin_re [MAX_BINS], pin_im [MAX_BINS];
    real cycles, phase, c, s;
    repeat (settle_samples) @(negedge clk);
    for (int bin = 0; bin < bin_count; bin++) out_power[bin] = 0.0;

    for (int window = 0; window < windows; window++) begin
      for (int bin = 0; bin < bin_count; bin++) begin
        out_re[bin] = 0.0;
        out_im[bin] = 0.0;
        pin_re[bin] = 0.0;
        pin_im[bin] = 0.0;
      end
      for (int index = 0; index < window_samples; index++) begin
        @(negedge clk);
        for (int bin = 0; bin < bin_count; bin++) begin
          cycles = bin_frequency[bin] * index * T;
          phase = 2.0 * PI * (cycles - $floor(cycles));
          c = $cos(phase);
          s = $sin(phase);
          out_re[bin] += out_i * c + out_q * s;
          out_im[bin] += out_q * c - out_i * s;
          pin_re[bin] += pin_i * c + pin_q * s;
          pin_im[bin] += pin_q * c - pin_i * s;
        end
      end
      for (int bin = 0; bin < bin_count; bin++) begin
        out_phasor_re[bin] = out_re[bin] / window_samples;
        out_phasor_im[bin] = out_im[bin] / window_samples;
        pin_phasor_re[bin] = pin_re[bin] / window_samples;
        pin_phasor_im[bin] = pin_im[bin] / window_samples;
        out_power[bin] += (out_phasor_re[bin] ** 2 + out_phasor_im[bin] ** 2) / windows;
      end
    end
  endtask

  // |out| and |pin| at +frequency over one window
  task automatic measure_tone(input real desired_level, input real blocker_level, input real blocker2_level,
                              input real frequency, output real out_amplitude, output real pin_amplitude);
    start(desired_level, blocker_level, blocker2_level, 1'b0);
    bin_count = 1;
    bin_frequency[0] = frequency;
    correlate(1);
    out_amplitude = $sqrt(out_phasor_re[0] ** 2 + out_phasor_im[0] ** 2);
    pin_amplitude = $sqrt(pin_phasor_re[0] ** 2 + pin_phasor_im[0] ** 2);
  endtask

  // FIGURES
  task automatic measure_gain(output real gain_db, output real gain_emf_db);
    real pin_amplitude;
    measure_tone(desired, 0.0, 0.0, f_if, out_reference, pin_amplitude);
    gain_emf = out_reference / desired;
    gain_db = db20(out_reference / pin_amplitude);
    gain_emf_db = db20(gain_emf);
  endtask

  // Desired output loss under a blocker at f_b1 against no blocker; needs measure_gain first
  task automatic measure_drop(input real blocker_dbm, output real drop_db);
    real out_amplitude, pin_amplitude;
    measure_tone(desired, emf_of_dbm(blocker_dbm), 0.0, f_if, out_amplitude, pin_amplitude);
    drop_db = db20(out_reference / out_amplitude);
  endtask

  task automatic measure_bcp(output int status, output real bcp_dbm);
    real lower = SCAN_START_DBM;
    real upper;
    real middle;
    real drop_db;
    bcp_dbm = 0.0;
    measure_drop(lower, drop_db);
    if (drop_db >= 1.0) begin
      status = BCP_BELOW_SCAN;
      return;
    end

    status = BCP_NONE;
    for (upper = lower + SCAN_STEP_DB; upper <= SCAN_END_DBM + 1.0e-9; upper += SCAN_STEP_DB) begin
      measure_drop(upper, drop_db);
      if (drop_db >= 1.0) begin
        status = BCP_FOUND;
        break;
      end
      lower = upper;
    end
    if (status != BCP_FOUND) return;

    while (upper - lower > BISECTION_DB) begin
      middle = 0.5 * (lower + upper);
      measure_drop(middle, drop_db);
      if (drop_db >= 1.0) upper = middle;
      else lower = middle;
    end
    bcp_dbm = 0.5 * (lower + upper);
  endtask

  // Two blockers at f_b1 and f_b2, IM3 at 2 f_b1 - f_b2 = f_if; needs measure_gain first
  task automatic measure_iip3(output real iip3_dbm);
    real out_amplitude, pin_amplitude;
    real emf = emf_of_dbm(TWO_TONE_DBM);
    if ($abs(2.0 * f_b1 - f_b2 - f_if) > 1.0e-3)
      $fatal(1, "IM3 of f_b1 = %g and f_b2 = %g Hz does not fall on f_if = %g Hz", f_b1, f_b2, f_if);
    measure_tone(0.0, emf, emf, f_if, out_amplitude, pin_amplitude);
    if (!(out_amplitude > 0.0)) $fatal(1, "no IM3 product at f_if, IIP3 is undecided");
    iip3_dbm = TWO_TONE_DBM + 10.0 * $log10(gain_emf * emf / out_amplitude);
  endtask

  // Output noise density near f_if against the source noise through G_emf(f_if); needs measure_gain first.
  // The density of the complex envelope is the mean |phasor|^2 times the window length, and a one-sided
  // passband density S appears in it as 2 S. Each bin is referred to f_if through the baseband pole,
  // |K(f)|^2 / |K(f_if)|^2 = |1 - exp(-(p + j w_if) T)|^2 / |1 - exp(-(p + j w) T)|^2, so that the roll-off
  // across the bins does not bias the figure.
  task automatic measure_nf(output real nf_db);
    real output_density = 0.0;
    real source_density;
    real referral [NOISE_BINS];
    complex_t reference = csub(cplx(1.0, 0.0), cexp(cscale(cadd(model.pole, cplx(0.0, 2.0 * PI * f_if)), -T)));
    complex_t bin_term;
    for (int bin = 0; bin < NOISE_BINS; bin++) begin
      bin_frequency[bin] = f_if + (bin - NOISE_BINS / 2) / window_time;
      bin_term = csub(cplx(1.0, 0.0), cexp(cscale(cadd(model.pole, cplx(0.0, 2.0 * PI * bin_frequency[bin])), -T)));
      referral[bin] = cabs2(bin_term) / cabs2(reference);
    end
    start(0.0, 0.0, 0.0, 1'b1);
    bin_count = NOISE_BINS;
    correlate(NOISE_WINDOWS);
    for (int bin = 0; bin < NOISE_BINS; bin++)
      output_density += out_power[bin] * referral[bin] * window_time / NOISE_BINS;
    source_density = gain_emf * gain_emf * 2.0 * 4.0 * BOLTZMANN * T0 * (2.0 * R_S);
    nf_db = 10.0 * $log10(1.0 + output_density / source_density);
  endtask

  // PRINT
  task automatic print_figure(string name, real value);
    if (!finite(value)) $fatal(1, "%s is not finite", name);
    $display("%s = %.4f", name, value);
  endtask

  initial if (standalone) begin : figures
    real gain_db, gain_emf_db, bcp_dbm, iip3_dbm, drop_db, nf_db;
    int status;
    setup();
    measure_gain(gain_db, gain_emf_db);
    print_figure("gain_db", gain_db);
    print_figure("gain_emf_db", gain_emf_db);

    measure_bcp(status, bcp_dbm);
    if (status == BCP_NONE)
      $fatal(1, "no 1 dB compression of the desired tone up to %+.0f dBm, bcp_dbm is undecided", SCAN_END_DBM);
    if (status == BCP_BELOW_SCAN)
      $fatal(1, "desired tone already 1 dB down at %+.0f dBm, bcp_dbm is below the scan", SCAN_START_DBM);
    print_figure("bcp_dbm", bcp_dbm);

    measure_iip3(iip3_dbm);
    print_figure("oob_iip3_dbm", iip3_dbm);

    if ($test$plusargs("curve"))
      for (int blocker_dbm = -40; blocker_dbm <= 5; blocker_dbm++) begin
        measure_drop(blocker_dbm, drop_db);
        if (!finite(drop_db)) $fatal(1, "compression at %0d dBm is not finite", blocker_dbm);
        $display("curve = %0d %.4f", blocker_dbm, drop_db);
      end

    if ($test$plusargs("noise")) begin
      measure_nf(nf_db);
      print_figure("nf_db", nf_db);
    end
    $finish(0);
  end

endmodule
