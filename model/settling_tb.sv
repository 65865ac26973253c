`timescale 1ns/1ps

module settling_tb;

  logic wordline = 1'b0;
  logic coded = 1'b0;
  logic idle = 1'b1;
  logic lrst = 1'b1;
  logic sae = 1'b0;
  logic q;

  real wlen_rise_ns;
  real lrst_fall_ns;
  real sae_rise_ns;
  real stop_ns;
  real wordline_at_ns;
  real idle_at_ns;
  string waves_name;
  integer waves;

  tatrom_path dut (.wordline(wordline), .coded(coded), .idle(idle), .lrst(lrst), .sae(sae), .q(q));

  function automatic real plusarg_ns(input string name);
    real number;
    if (!$value$plusargs({name, "=%f"}, number))
      $fatal(1, "settling_tb: no +%s=NUMBER", name);
    return number;
  endfunction

  // stimulus at the path run's own WLEN, LRST and SAE edges
  initial begin
    wlen_rise_ns = plusarg_ns("wlen_rise_ns");
    lrst_fall_ns = plusarg_ns("lrst_fall_ns");
    sae_rise_ns = plusarg_ns("sae_rise_ns");
    stop_ns = plusarg_ns("stop_ns");
    wordline_at_ns = wlen_rise_ns + 1e9 * tatrom_params::value("t_wordline_rise");
    idle_at_ns = wlen_rise_ns + 1e9 * tatrom_params::value("t_idle_fall");
    if (!(wordline_at_ns < lrst_fall_ns && idle_at_ns < lrst_fall_ns && lrst_fall_ns < sae_rise_ns
          && sae_rise_ns < stop_ns))
      $fatal(1, "settling_tb: events out of order: wordline %g, IDLE %g, LRST %g, SAE %g, stop %g ns",
             wordline_at_ns, idle_at_ns, lrst_fall_ns, sae_rise_ns, stop_ns);
    fork
      #(wordline_at_ns) wordline = 1'b1;
      #(idle_at_ns) idle = 1'b0;
      #(lrst_fall_ns) lrst = 1'b0;
      #(sae_rise_ns) sae = 1'b1;
    join
  end

  // samples every 10 ps, in SI units like ngspice's wrdata
  initial begin
    if (!$value$plusargs("model_waves=%s", waves_name))
      $fatal(1, "settling_tb: no +model_waves=FILE");
    waves = $fopen(waves_name, "w");
    if (waves == 0)
      $fatal(1, "settling_tb: cannot write %s", waves_name);
    $fwrite(waves, "time v(wordline) v(idle) v(lrst) v(sae) i_z v_sn q\n");
    forever begin
      #0.01;
      $fwrite(waves, "%.6e %0d %0d %0d %0d %.9e %.9e %0d\n", $realtime * 1e-9, wordline, idle, lrst, sae,
              dut.i_z, dut.v_sn, q);
      if ($realtime >= stop_ns) begin
        $fclose(waves);
        $finish;
      end
    end
  end

endmodule
