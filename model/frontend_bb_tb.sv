`timescale 1ps / 1ps
// Checks the model figures against the "# expect NAME VALUE TOLERANCE" lines of its parameter file.
module frontend_bb_tb;
  import measure::*;

  localparam int MAX_EXPECTATIONS = 16;
  localparam int RMS_SAMPLES = 20000;

  frontend_bb_run #(.standalone(1'b0)) run ();

  string expected_name [MAX_EXPECTATIONS];
  string expected_text [MAX_EXPECTATIONS];
  real expected_value [MAX_EXPECTATIONS];
  real expected_tolerance [MAX_EXPECTATIONS];
  int expectations = 0;
  int checks = 0;
  int failures = 0;

  // EXPECTATIONS
  task automatic read_expectations(string path);
    int handle;
    string line, name, value_text, tolerance_text;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "parameter file %s cannot be opened", path);
    while ($fgets(line, handle)) begin
      if ($sscanf(line, "# expect %s %s %s", name, value_text, tolerance_text) != 3) continue;
      if (expectations == MAX_EXPECTATIONS) $fatal(1, "more than %0d expectations", MAX_EXPECTATIONS);
      expected_name[expectations] = name;
      expected_text[expectations] = value_text;
      if (value_text != "none" && !is_number(value_text, 1'b0)) $fatal(1, "expected %s is not a number", name);
      if (!is_number(tolerance_text, 1'b0)) $fatal(1, "tolerance of %s is not a number", name);
      expected_value[expectations] = value_text.atoreal();
      expected_tolerance[expectations] = tolerance_text.atoreal();
      expectations++;
    end
    $fclose(handle);
    if (expectations == 0) $fatal(1, "%s has no expectations", path);
  endtask

  function automatic int find(string name);
    for (int index = 0; index < expectations; index++)
      if (expected_name[index] == name) return index;
    return -1;
  endfunction

  task automatic check(string name, real measured);
    int index = find(name);
    if (index < 0) return;
    checks++;
    if (finite(measured) && $abs(measured - expected_value[index]) <= expected_tolerance[index])
      $display("ok    %s = %.6g, expected %.6g +- %g", name, measured, expected_value[index],
               expected_tolerance[index]);
    else begin
      failures++;
      $display("FAIL  %s = %.6g, expected %.6g +- %g", name, measured, expected_value[index],
               expected_tolerance[index]);
    end
  endtask

  task automatic check_true(string name, bit condition);
    checks++;
    if (condition) $display("ok    %s", name);
    else begin
      failures++;
      $display("FAIL  %s", name);
    end
  endtask

  // CHECKS
  initial begin : bench
    real gain_db, gain_emf_db, bcp_dbm, iip3_dbm, nf_db;
    real plus_out, minus_out, pin_amplitude;
    real sum_i, sum_q;
    int status;
    int index;
    string name;
    read_expectations(parameter_path());
    for (index = 0; index < expectations; index++) begin
      name = expected_name[index];
      if (name != "gain_db" && name != "gain_emf_db" && name != "bcp_dbm" && name != "oob_iip3_dbm" &&
          name != "nf_db" && name != "lna_rms")
        $fatal(1, "no check for expected %s", name);
    end

    run.setup();
    @(negedge run.clk);
    check_true("valid low and outputs zero in reset", run.valid === 1'b0 && run.out_i == 0.0 && run.out_q == 0.0 &&
               run.pin_i == 0.0 && run.pin_q == 0.0 && run.lna_i == 0.0 && run.lna_q == 0.0);

    run.measure_gain(gain_db, gain_emf_db);
    check("gain_db", gain_db);
    check("gain_emf_db", gain_emf_db);

    // The desired tone must appear at +f_if only (I = Re, Q = Im)
    plus_out = run.out_reference;
    run.measure_tone(run.desired, 0.0, 0.0, -run.f_if, minus_out, pin_amplitude);
    check_true("desired tone at +f_if, none at -f_if", plus_out > 0.0 && minus_out < 1.0e-6 * plus_out);

    index = find("bcp_dbm");
    if (index >= 0) begin
      run.measure_bcp(status, bcp_dbm);
      if (expected_text[index] == "none")
        check_true("no 1 dB compression point up to +30 dBm", status == run.BCP_NONE);
      else begin
        check_true("1 dB compression point found", status == run.BCP_FOUND);
        check("bcp_dbm", bcp_dbm);
      end
    end

    if (find("oob_iip3_dbm") >= 0) begin
      run.measure_iip3(iip3_dbm);
      check("oob_iip3_dbm", iip3_dbm);
    end

    // Per-sample noise scaling seen directly at the LNA output
    if (find("lna_rms") >= 0) begin
      run.start(0.0, 0.0, 0.0, 1'b1);
      sum_i = 0.0;
      sum_q = 0.0;
      repeat (RMS_SAMPLES) begin
        @(negedge run.clk);
        sum_i += run.lna_i ** 2;
        sum_q += run.lna_q ** 2;
      end
      check("lna_rms", $sqrt(sum_i / RMS_SAMPLES));
      check("lna_rms", $sqrt(sum_q / RMS_SAMPLES));
    end

    if (find("nf_db") >= 0) begin
      run.measure_nf(nf_db);
      check("nf_db", nf_db);
    end

    if (failures > 0) $fatal(1, "%0d of %0d checks failed", failures, checks);
    $display("PASS %0d checks", checks);
    $finish(0);
  end

endmodule
