//==============================================================================
// pudspin_model.sv    Real-number model of the Hall channel
//==============================================================================

`timescale 1ns / 1ps

//------------------------------------------------------------------------------
// Parameter file
//------------------------------------------------------------------------------

// Lines are "name value", or "curve name count" followed by count lines of
// "output input" in volts, with the output rising.
package pudspin_parameters;

  real value[string];
  real curve_out[string][$];
  real curve_in[string][$];

  function automatic void load(string path);
    int    file;
    int    count;
    string name;
    string kind;
    real   number;
    real   x;
    real   y;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while ($fscanf(file, "%s", kind) == 1) begin
      if (kind == "curve") begin
        if ($fscanf(file, "%s %d", name, count) != 2) $fatal(1, "model: bad curve header");
        for (int i = 0; i < count; i++) begin
          if ($fscanf(file, "%f %f", x, y) != 2) $fatal(1, "model: curve %s is short", name);
          curve_out[name].push_back(x);
          curve_in[name].push_back(y);
        end
      end else begin
        if ($fscanf(file, "%f", number) != 1) $fatal(1, "model: %s has no value", kind);
        value[kind] = number;
      end
    end
    $fclose(file);
  endfunction

  function automatic real get(string name);
    if (!value.exists(name)) $fatal(1, "model: parameter %s is missing", name);
    return value[name];
  endfunction

  // Input that holds the output v, linear between points. Outside the
  // table the end segments are extended, so a clipping curve stays steep.
  function automatic real input_for(string name, real v);
    int last;
    int i;
    if (!curve_out.exists(name)) $fatal(1, "model: curve %s is missing", name);
    last = curve_out[name].size() - 1;
    i = 0;
    while (i < last - 1 && v > curve_out[name][i + 1]) i++;
    return curve_in[name][i] + (v - curve_out[name][i])
           * (curve_in[name][i + 1] - curve_in[name][i])
           / (curve_out[name][i + 1] - curve_out[name][i]);
  endfunction

  // Output v that meets v + k*input_for(v) = target, by bisection, because
  // a curve whose gain collapses makes a fixed-point iteration diverge.
  function automatic real balance(string name, real k, real target);
    real low;
    real high;
    real middle;
    low  = -2.0;
    high = 2.0;
    for (int n = 0; n < 80; n++) begin
      middle = (low + high) / 2;
      if (middle + k * input_for(name, middle) > target) high = middle;
      else low = middle;
    end
    return (low + high) / 2;
  endfunction

endpackage

//------------------------------------------------------------------------------
// Hall plate
//------------------------------------------------------------------------------

// Differential Hall voltage at the sense lines, with a residual offset
// referred to the field. The bench sets it to zero, because the sweep's
// INL and sensitivity cancel it.
module plate (
  input  real field,
  output real hall
);
  import pudspin_parameters::*;

  always @(field) hall = get("plate_sens_v_per_t") * (field + 1e-3 * get("offset_mt"));
endmodule

//------------------------------------------------------------------------------
// Core
//------------------------------------------------------------------------------

// Charge balance at the virtual grounds since reset:
//   a*vin = vo + b*(e(vo) - e(0)),  a = Cin/Cf,  b = (Cin + Cf + Cp)/Cf
// with e the ota_gain input that holds vo. Each half-period the output
// settles to that value from where it stood, with one pole at f_c, for the
// time left after the chop edge.
module core (
  input  logic start,
  input  logic reset,
  input  real  vin,
  output real  vo
);
  import pudspin_parameters::*;

  real target;
  real decay;

  always @(posedge start) begin
    if (reset) vo <= 0.0;
    else begin
      target = balance("ota_gain", get("core_ct_cf"),
                     get("core_cin_cf") * vin + get("core_ct_cf") * input_for("ota_gain", 0.0));
      decay = $exp(-2.0 * 3.141592653589793 * get("core_fc_hz") * get("settle_s"));
      vo <= target + (vo - target) * decay;
    end
  end
endmodule

//------------------------------------------------------------------------------
// Averager
//------------------------------------------------------------------------------

// Charge on the virtual grounds in units of Ci volts, q = (1 + p)*vg - vo,
// with vg = -e(vo) and p = Cp/Ci. A transfer adds Cs holding the sample vs
// and takes Cs away holding vg. The OTA chopper mirrors the curve,
// e'(v) = -e(-v). Dump stores the offset in unity feedback, vo = vg.
module averager (
  input  logic transfer,
  input  logic dump,
  input  logic chopped,
  input  real  sample,
  output real  vout
);
  import pudspin_parameters::*;

  real r;
  real p;
  real q;
  real vg;

  function automatic real error_input(real v);
    return chopped ? -input_for("ota_avg", -v) : input_for("ota_avg", v);
  endfunction

  // output in hold for charge q: vo + (1 + p)*e(vo) = -q
  function automatic real held(real charge);
    return chopped ? -balance("ota_avg", 1.0 + p, charge) : balance("ota_avg", 1.0 + p, -charge);
  endfunction

  initial begin
    q    = 0.0;
    vout = 0.0;
  end

  always @(posedge dump) begin
    r  = get("avg_cs_ci");
    p  = get("avg_cp_ci");
    vg = chopped ? -balance("ota_avg", 1.0, 0.0) : balance("ota_avg", 1.0, 0.0);
    q  = (1.0 + p) * vg;
    vout = held(q);
  end

  always @(posedge transfer) begin
    real v;
    v  = chopped ? -balance("ota_avg", 1.0 + p + r, q - r * sample)
                 : balance("ota_avg", 1.0 + p + r, -(q - r * sample));
    vg = -error_input(v);
    q  = q - r * sample - r * vg;
    vout = held(q);
  end

  always @(chopped) vout = held(q);
endmodule

//------------------------------------------------------------------------------
// Channel and field sweep
//------------------------------------------------------------------------------

module pudspin_model;
  import pudspin_parameters::*;

  localparam int HALVES = 64;

  real  field;
  real  hall;
  real  core_out;
  real  sample;
  real  sample_out;
  logic start;
  logic reset;
  logic transfer;
  logic dump;
  logic chopped;
  int   points;
  real  span;
  real  sense;

  plate    u_plate    (.field(field), .hall(hall));
  core     u_core     (.start(start), .reset(reset), .vin(sense), .vo(core_out));
  averager u_averager (.transfer(transfer), .dump(dump), .chopped(chopped),
                       .sample(sample), .vout(sample_out));

  // One cycle of 64 half-periods. Half-period k has the input chop k mod 2,
  // which the output chopper undoes before the sample, and spin state k/8,
  // whose OTA chopper state alternates. The sample of half-period k is
  // transferred in half-period k + 1, before the chopper toggles.
  task automatic cycle();
    dump = 1;
    #1;
    dump = 0;
    for (int k = 0; k < HALVES; k++) begin
      sense = (k % 2 == 0) ? hall : -hall;
      start = 1;
      #1;
      start = 0;
      #1;
      sample = (k % 2 == 0) ? core_out : -core_out;
      transfer = 1;
      #1;
      transfer = 0;
      if (k % 8 == 7) chopped = ~chopped;
      #1;
    end
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters=FILE");
    load(path);
    points = int'(get("points"));
    span   = get("span_t");
    start    = 0;
    reset    = 0;
    transfer = 0;
    dump     = 0;
    chopped  = 0;

    // Each point leaves reset at zero input, runs the settle cycle and reads
    // the next one in its output window.
    for (int i = 0; i < points; i++) begin
      field = -span + 2.0 * span * i / (points - 1);
      #1;
      sense = 0.0;
      reset = 1;
      start = 1;
      #1;
      start = 0;
      reset = 0;
      #1;
      cycle();
      cycle();
      #1;
      $display("point field_t = %.9e vout_v = %.12e", field, sample_out);
    end
    $finish;
  end
endmodule
