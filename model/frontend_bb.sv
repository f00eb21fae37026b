// Complex-envelope baseband equivalent of the front end after Section 5 of the CG-CS LNA paper.
module frontend_bb #(
  parameter real fs = 2.0e9                       // sample rate (Hz)
) (
  input  logic clk,
  input  logic rst_n,
  input  logic noise_on,
  input  real  desired_emf,                       // peak differential EMF at f_lo + f_if (V)
  input  real  blocker_emf,                       // at f_lo + f_b1
  input  real  blocker2_emf,                      // at f_lo + f_b2
  output real  out_i,
  output real  out_q,
  output real  pin_i,
  output real  pin_q,
  output real  lna_i,
  output real  lna_q,
  output logic valid
);
  import measure::*;

  localparam int TONES = 3;                       // 0 desired, 1 and 2 blockers
  localparam real T = 1.0 / fs;

  // Eq. 10 as printed. With a low R_SW the RF node carries the staircase of the four baseband voltages,
  // whose fundamental is 2 sqrt 2/pi of them; a sampler driven from a low impedance gives the inverse.
  // The mixer block run reads 1.05 at tt, nearer this end.
  localparam real M = PI / (2.0 * 1.41421356237309505);

  // PARAMETERS
  real f_lo, f_if, f_b1, f_b2;
  real R_S, L_ch, R_ch;
  real gm1, ro_CG, gm2, ro_CS;
  real C_in, C_out, beta, R_SW;
  real k3_emf, k5_emf, nf_db;
  integer seed;
  real offset [TONES];
  complex_t Z_BBtot [TONES];
  complex_t A_TIA [2];

  // DERIVED
  complex_t Z_L [TONES];
  complex_t Z_IN [TONES];
  complex_t H_in [TONES];
  complex_t A_pin [TONES];
  complex_t G_lna [TONES];
  complex_t K [2];
  complex_t pole;                                 // baseband pole p (1/s)
  complex_t decay;                                // exp(-pT)
  complex_t step_gain;                            // g
  real alpha3, alpha5;
  real noise_density;                             // one-sided passband EMF density (V^2/Hz)
  real noise_sigma;                               // per I and Q sample (V)
  bit loaded = 0;

  // PER-SAMPLE COPIES
  // Icarus calls a function an order of magnitude slower than it evaluates an expression, so the sample
  // loop works on the real and imaginary parts directly.
  real G_re [TONES], G_im [TONES];
  real H_re [TONES], H_im [TONES];
  real decay_re, decay_im, step_re, step_im;

  // STATE
  longint sample;
  integer noise_seed;
  real state_re, state_im;

  // eqs. 7 and 11, then Z_L = Z_NP || Z_COUT || ro_CS
  function automatic complex_t load_impedance(complex_t s, complex_t Z_BBtot_D);
    complex_t Z_COUT = cinv(cscale(s, C_out));
    complex_t Z_NP = cadd(cplx(R_SW, 0.0), Z_BBtot_D);
    return parallel(parallel(Z_NP, Z_COUT), cplx(ro_CS, 0.0));
  endfunction

  // Z_L + ro_CG + Z_L ro_CG beta gm1, shared by eqs. 5 and 12
  function automatic complex_t feedback_sum(complex_t Z_L_D);
    return cadd(cscale(Z_L_D, 1.0 + ro_CG * beta * gm1), cplx(ro_CG, 0.0));
  endfunction

  // eq. 12
  function automatic complex_t input_impedance(complex_t s, complex_t Z_L_D);
    complex_t numerator = feedback_sum(Z_L_D);
    complex_t denominator = csub(cplx(1.0 + ro_CG * gm1, 0.0), cscale(Z_L_D, gm2 + ro_CG * gm1 * gm2 * beta));
    denominator = cadd(denominator, cmul(cscale(s, C_in), numerator));
    return cdiv(numerator, denominator);
  endfunction

  // eqs. 4 and 5 with R_S = 0, halved
  function automatic complex_t pin_gain(complex_t Z_L_D);
    return cdiv(cscale(Z_L_D, 1.0 + ro_CG * (gm1 + gm2)), feedback_sum(Z_L_D));
  endfunction

  // eq. 10, differential I N-path voltage over the differential LNA output
  function automatic complex_t mixer_gain(complex_t Z_BBtot_D);
    return cscale(cdiv(Z_BBtot_D, cadd(Z_BBtot_D, cplx(R_SW, 0.0))), M);
  endfunction

  function automatic complex_t read_complex(string path, string name_re, string name_im);
    return cplx(parameter_value(path, name_re), parameter_value(path, name_im));
  endfunction

  // LOAD
  initial begin : load
    string path;
    complex_t s;
    real ratio;
    real w_if, w_b1, F;
    path = parameter_path();

    f_lo = parameter_value(path, "f_lo");
    f_if = parameter_value(path, "f_if");
    f_b1 = parameter_value(path, "f_b1");
    f_b2 = parameter_value(path, "f_b2");
    R_S = parameter_value(path, "R_S");
    L_ch = parameter_value(path, "L_ch");
    R_ch = parameter_value(path, "R_ch");
    gm1 = parameter_value(path, "gm1");
    ro_CG = parameter_value(path, "ro_CG");
    gm2 = parameter_value(path, "gm2");
    ro_CS = parameter_value(path, "ro_CS");
    C_in = parameter_value(path, "C_in");
    C_out = parameter_value(path, "C_out");
    beta = parameter_value(path, "beta");
    R_SW = parameter_value(path, "R_SW");
    Z_BBtot[0] = read_complex(path, "Z_BBtot_re_if", "Z_BBtot_im_if");
    Z_BBtot[1] = read_complex(path, "Z_BBtot_re_b1", "Z_BBtot_im_b1");
    Z_BBtot[2] = read_complex(path, "Z_BBtot_re_b2", "Z_BBtot_im_b2");
    A_TIA[0] = read_complex(path, "A_TIA_re_if", "A_TIA_im_if");
    A_TIA[1] = read_complex(path, "A_TIA_re_b1", "A_TIA_im_b1");
    k3_emf = parameter_value(path, "k3_emf");
    k5_emf = parameter_value(path, "k5_emf");
    nf_db = parameter_value(path, "nf_db");
    seed = $rtoi(parameter_value(path, "seed"));
    offset[0] = f_if;
    offset[1] = f_b1;
    offset[2] = f_b2;

    if (R_S <= 0.0 || C_out <= 0.0 || f_lo <= 0.0) $fatal(1, "R_S, C_out and f_lo must be positive");
    if (f_if <= 0.0 || f_b1 <= f_if || f_b2 <= 0.0) $fatal(1, "offsets must satisfy 0 < f_if < f_b1 and 0 < f_b2");
    foreach (offset[tone])
      if (offset[tone] >= fs / 2.0) $fatal(1, "offset %g Hz is not below fs/2", offset[tone]);

    // RF path at each offset, s = j 2 pi (f_lo + D)
    foreach (offset[tone]) begin
      s = cplx(0.0, 2.0 * PI * (f_lo + offset[tone]));
      Z_L[tone] = load_impedance(s, Z_BBtot[tone]);                                // eqs. 7, 11
      Z_IN[tone] = input_impedance(s, Z_L[tone]);                                  // eq. 12
      H_in[tone] = parallel(Z_IN[tone], cadd(cplx(R_ch, 0.0), cscale(s, L_ch)));  // Z_pin
      H_in[tone] = cdiv(H_in[tone], cadd(H_in[tone], cplx(R_S, 0.0)));
      A_pin[tone] = pin_gain(Z_L[tone]);                                           // eqs. 4, 5
      G_lna[tone] = cmul(H_in[tone], A_pin[tone]);
      if (!cfinite(G_lna[tone]) || !cfinite(H_in[tone]))
        $fatal(1, "RF gain at offset %g Hz is not finite", offset[tone]);
    end

    // LNA output to I output at f_if and f_b1
    for (int tone = 0; tone < 2; tone++) K[tone] = cmul(mixer_gain(Z_BBtot[tone]), A_TIA[tone]);   // eq. 10

    // Real baseband pole from |K(f_b1)/K(f_if)| = |p + j w_if|/|p + j w_b1|: I and Q are real filters.
    // The phase at f_b1, which carries the op-amp's and the N-path's feedthrough, is left out.
    w_if = 2.0 * PI * f_if;
    w_b1 = 2.0 * PI * f_b1;
    if (cabs(K[1]) >= cabs(K[0]))
      $fatal(1, "baseband gain does not roll off: |K(f_b1)| = %g, |K(f_if)| = %g", cabs(K[1]), cabs(K[0]));
    ratio = cabs(K[1]) / cabs(K[0]);
    if (ratio <= w_if / w_b1)
      $fatal(1, "baseband gain rolls off faster than one pole: |K(f_b1)/K(f_if)| = %g, at least %g",
             ratio, w_if / w_b1);
    pole = cplx($sqrt((ratio ** 2 * w_b1 ** 2 - w_if ** 2) / (1.0 - ratio ** 2)), 0.0);

    // Impulse-invariant step, with g set so that the steady-state gain at f_if is K_if exactly
    decay = cexp(cscale(pole, -T));
    step_gain = cmul(K[0], csub(cplx(1.0, 0.0), cexp(cscale(cadd(pole, cplx(0.0, w_if)), -T))));

    // Compression referred to the LNA output amplitude at f_b1
    alpha3 = (2.0 / 3.0) * k3_emf / cabs2(G_lna[1]);
    alpha5 = (8.0 / 15.0) * k5_emf / (cabs2(G_lna[1]) * cabs2(G_lna[1]));

    // A one-sided passband density S puts S fs of variance on each of I and Q per sample, because the
    // envelope of Re(u exp(j w_lo t)) carries twice the passband power and fs spans the whole envelope band.
    F = $pow(10.0, nf_db / 10.0);
    if (F < 1.0) $fatal(1, "nf_db = %g is below 0 dB", nf_db);
    noise_density = 4.0 * BOLTZMANN * T0 * (2.0 * R_S) * (F - 1.0);
    noise_sigma = $sqrt(noise_density * fs);

    foreach (offset[tone]) begin
      G_re[tone] = re(G_lna[tone]);
      G_im[tone] = im(G_lna[tone]);
      H_re[tone] = re(H_in[tone]);
      H_im[tone] = im(H_in[tone]);
    end
    decay_re = re(decay);
    decay_im = im(decay);
    step_re = re(step_gain);
    step_im = im(step_gain);
    loaded = 1;
  end

  // SAMPLE
  always @(posedge clk) begin : step
    real amplitude [TONES];
    real u_re, u_im, pin_re, pin_im, y_re, y_im, next_re;
    real cycles, phase, tone_re, tone_im;
    real u1, u2, radius, noise_re, noise_im;
    real level, factor;
    if (!rst_n || !loaded) begin
      sample <= 0;
      noise_seed = seed;
      state_re = 0.0;
      state_im = 0.0;
      out_i <= 0.0;
      out_q <= 0.0;
      pin_i <= 0.0;
      pin_q <= 0.0;
      lna_i <= 0.0;
      lna_q <= 0.0;
      valid <= 1'b0;
    end else begin
      amplitude[0] = desired_emf;
      amplitude[1] = blocker_emf;
      amplitude[2] = blocker2_emf;

      // u = sum of G_lna(D) A_D exp(j 2 pi D t), pin = sum of H_in(D) A_D exp(j 2 pi D t)
      u_re = 0.0;
      u_im = 0.0;
      pin_re = 0.0;
      pin_im = 0.0;
      for (int tone = 0; tone < TONES; tone++)
        if (amplitude[tone] != 0.0) begin
          cycles = offset[tone] * sample * T;
          phase = 2.0 * PI * (cycles - $floor(cycles));
          tone_re = amplitude[tone] * $cos(phase);
          tone_im = amplitude[tone] * $sin(phase);
          u_re += G_re[tone] * tone_re - G_im[tone] * tone_im;
          u_im += G_re[tone] * tone_im + G_im[tone] * tone_re;
          pin_re += H_re[tone] * tone_re - H_im[tone] * tone_im;
          pin_im += H_re[tone] * tone_im + H_im[tone] * tone_re;
        end

      // Source-referred noise at f_if, a Box-Muller pair on uniforms in (0, 1]
      if (noise_on) begin
        u1 = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
        u2 = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
        radius = noise_sigma * $sqrt(-2.0 * $ln(u1));
        noise_re = radius * $cos(2.0 * PI * u2);
        noise_im = radius * $sin(2.0 * PI * u2);
        u_re += G_re[0] * noise_re - G_im[0] * noise_im;
        u_im += G_re[0] * noise_im + G_im[0] * noise_re;
        pin_re += H_re[0] * noise_re - H_im[0] * noise_im;
        pin_im += H_re[0] * noise_im + H_im[0] * noise_re;
      end

      // First zone of v + alpha3 v^3 + alpha5 v^5
      level = u_re * u_re + u_im * u_im;
      factor = 1.0 + 0.75 * alpha3 * level + 0.625 * alpha5 * level * level;
      y_re = factor * u_re;
      y_im = factor * u_im;

      // y[n] = exp(-pT) y[n-1] + g x[n]
      next_re = decay_re * state_re - decay_im * state_im + step_re * y_re - step_im * y_im;
      state_im = decay_re * state_im + decay_im * state_re + step_re * y_im + step_im * y_re;
      state_re = next_re;

      out_i <= state_re;
      out_q <= state_im;
      pin_i <= pin_re;
      pin_q <= pin_im;
      lna_i <= u_re;
      lna_q <= u_im;
      valid <= 1'b1;
      sample <= sample + 1;
    end
  end

endmodule
