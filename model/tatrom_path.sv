`timescale 1ns/1ps

module tatrom_path (
  input  logic wordline,
  input  logic coded,
  input  logic idle,
  input  logic lrst,
  input  logic sae,
  output logic q
);

  localparam real STEP_NS = 0.01;
  localparam real STEP = STEP_NS * 1e-9;

  real i_on;
  real i_idle;
  real a_cv;
  real tau_cv;
  real c_sn;
  real t_latch;
  real i_sink;

  real i_z;
  real v_sn;

  real i_cell;
  real i_target;
  real decay;
  real charge;
  bit started;
  integer decision;

  initial begin
    i_on = tatrom_params::value("i_on");
    i_idle = tatrom_params::value("i_idle");
    a_cv = tatrom_params::value("a_cv");
    tau_cv = tatrom_params::value("tau_cv");
    c_sn = tatrom_params::value("c_sn");
    t_latch = tatrom_params::value("t_latch");
    i_sink = tatrom_params::value("i_sink");
    if (tau_cv <= 0.0 || c_sn <= 0.0 || t_latch < 0.0)
      $fatal(1, "tatrom_path: tau_cv %g, c_sn %g and t_latch %g must be positive", tau_cv, c_sn, t_latch);
    decay = $exp(-STEP / tau_cv);
    i_z = 0.0;
    v_sn = 0.0;
    started = 0;
    q = 1'b0;
  end

  // cell and conveyor
  // dI_Z/dt = (A_cv * (I_cell + I_idle * IDLE) - I_Z) / tau_cv, solved exactly over each step
  always #(STEP_NS) begin
    i_cell = (wordline === 1'b1 && coded === 1'b1) ? i_on : 0.0;
    i_target = a_cv * (i_cell + (idle === 1'b1 ? i_idle : 0.0));
    if (!started) begin
      i_z = i_target;
      started = 1;
    end
    charge = i_target * STEP + (i_z - i_target) * tau_cv * (1.0 - decay);
    i_z = i_target + (i_z - i_target) * decay;

    // sense node, relative to the trip
    // C_SN dV_SN/dt = I_Z - I_ref/2 while LRST is low
    if (lrst !== 1'b0)
      v_sn = 0.0;
    else
      v_sn = v_sn + (charge - i_sink * STEP) / c_sn;
  end

  // latch
  always @(posedge sae) begin
    decision = (v_sn > 0.0) ? 1 : 0;
    #(t_latch * 1e9);
    if (sae === 1'b1)
      q = decision[0];
  end

  always @(sae) begin
    if (sae === 1'b0)
      q = 1'b0;
    else if (sae !== 1'b1)
      q = 1'bx;
  end

endmodule
