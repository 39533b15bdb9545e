`timescale 1ns / 1ps

// Real-number model of the winner-take-all macro, from its input currents to its comparator outputs.
module wta_model #(
    parameter int STEP_NS = 1
) (
    input  real  iin0, iin1, iin2, iin3, iin4, iin5, iin6, iin7,  // A
    input  logic lta,                   // loser-take-all mode
    input  logic clear,                 // CLEAR, y pulled to VDD
    output logic win0 = 1'b0, win1 = 1'b0, win2 = 1'b0, win3 = 1'b0,
    output logic win4 = 1'b0, win5 = 1'b0, win6 = 1'b0, win7 = 1'b0,
    output logic win_floor = 1'b0
);

  localparam int CELLS = 9;            // eight inputs and the floor cell
  localparam int MAX_LINES = 128;
  localparam real I_REFERENCE = 10e-6;  // level at which r_z is given

  // PARAMETERS
  // Those of the first group are measured in each mode, and the loser-take-all set carries the
  // prefix lta_ in the parameter file.
  real c_z, c_c, r_c, c_y;
  real ibcg, s_cg, i_cg, s_x, x_rep;
  real i_follower, s_follower, z_win;
  real i_boost, x_boost, s_boost, tau_boost;
  real vth;
  real vdd;
  real i_floor, vt_m1, beta_m1, r_z, r_z_exponent;                 // winner-take-all cell
  real i_ceiling, i_sink, i_spec_p, vt_p, s_p, r_p, r_p_exponent;  // loser-take-all cell
  real v_sat;                                                      // compliance of a sunk pin
  real c_pin, z_pin, w_pin;                                        // pin's capacitance on a low z
  real i_clear, v_clear;
  real cmp_offset;
  real cmp_delay_rise, cmp_delay_fall, cmp_charge_rise, cmp_charge_fall;
  logic mode = 1'b0;                   // mode of the loaded set, 1 for loser-take-all

  string param_names [0:MAX_LINES-1];
  real   param_values[0:MAX_LINES-1];
  int    param_count = 0;

  // STATE
  real z [0:CELLS-1];  // drain of each M1
  real vc[0:CELLS-1];  // voltage across each Cc, z side less y side
  real y;              // shared gate of the M1
  real boost;          // y_boost's current into y, lagging x
  real x;              // shared source of the followers, solved each step
  real overdrive[0:CELLS-1];  // comparator's integrated overdrive
  logic decided[0:CELLS-1];    // comparator state before the output delay
  int countdown[0:CELLS-1];    // ns left until the output follows it
  logic [CELLS-1:0] word = '0;

  real current[0:CELLS-1];  // through each Rc into y
  real sink_gate, sink_saturated, sink_resistance;  // what every M1 or M1P shares at one y
  real z_stage [0:CELLS-1], vc_stage [0:CELLS-1], y_stage, boost_stage;
  real dz      [0:CELLS-1], dvc      [0:CELLS-1], dy, dboost;
  real dz_sum  [0:CELLS-1], dvc_sum  [0:CELLS-1], dy_sum, dboost_sum;

  task automatic drive_outputs();
    {win_floor, win7, win6, win5, win4, win3, win2, win1, win0} = word;
  endtask

  // PARAMETER FILE
  task automatic read_params();
    string path, line, name;
    real value;
    int fd, count;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "wta_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "wta_model: cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count > 0) begin
        name = "";
        count = $sscanf(line, "%s %f", name, value);
        if (count >= 1 && name.len() > 0 && name.substr(0, 0) != "#") begin
          if (count != 2)
            $fatal(1, "wta_model: %s: no value in line '%s'", path, line);
          if (param_count == MAX_LINES)
            $fatal(1, "wta_model: %s: more than %0d parameters", path, MAX_LINES);
          param_names[param_count] = name;
          param_values[param_count] = value;
          param_count++;
        end
      end
    end
    $fclose(fd);
  endtask

  function automatic real param(input string name);
    for (int line = 0; line < param_count; line++)
      if (param_names[line] == name) return param_values[line];
    $fatal(1, "wta_model: parameter %s missing from the parameter file", name);
    return 0.0;
  endfunction

  function automatic real positive(input string name);
    real value;
    value = param(name);
    if (!(value > 0.0)) $fatal(1, "wta_model: parameter %s must be positive, got %g", name, value);
    return value;
  endfunction

  task automatic load_params();
    read_params();
    vdd             = positive("vdd");
    i_floor         = positive("i_floor");
    vt_m1           = positive("vt_m1");
    beta_m1         = positive("beta_m1");
    r_z             = positive("r_z");
    r_z_exponent    = param("r_z_exponent");
    cmp_offset      = param("cmp_offset");
    cmp_delay_rise  = positive("cmp_delay_rise");
    cmp_delay_fall  = positive("cmp_delay_fall");
    cmp_charge_rise = positive("cmp_charge_rise");
    cmp_charge_fall = positive("cmp_charge_fall");
    load_mode(1'b0);
  endtask

  // The loser-take-all cell and the clear switch are measured by the loser-take-all block runs, so
  // a file from the winner-take-all runs alone serves as long as neither is used.
  logic lta_loaded = 1'b0;

  task automatic load_lta();
    i_ceiling    = positive("i_ceiling");
    i_sink       = positive("i_sink");
    i_spec_p     = positive("i_spec_p");
    vt_p         = positive("vt_p");
    s_p          = positive("s_p");
    r_p          = positive("r_p");
    r_p_exponent = param("r_p_exponent");
    v_sat        = positive("v_sat");
    c_pin        = positive("c_pin");
    z_pin        = positive("z_pin");
    w_pin        = positive("w_pin");
    i_clear      = positive("i_clear");
    v_clear      = positive("v_clear");
    lta_loaded   = 1'b1;
  endtask

  // The loop's parameters of the mode given, from the winner-take-all names or their lta_ twins
  task automatic load_mode(input logic loser);
    string prefix;
    if (loser && !lta_loaded) load_lta();
    prefix = loser ? "lta_" : "";
    c_z        = positive({prefix, "c_z"});
    c_c        = positive({prefix, "c_c"});
    r_c        = positive({prefix, "r_c"});
    c_y        = positive({prefix, "c_y"});
    ibcg       = positive({prefix, "ibcg"});
    s_cg       = positive({prefix, "s_cg"});
    s_x        = positive({prefix, "s_x"});
    i_cg       = positive({prefix, "i_cg"});
    x_rep      = positive({prefix, "x_rep"});
    i_follower = positive({prefix, "i_follower"});
    s_follower = positive({prefix, "s_follower"});
    z_win      = positive({prefix, "z_win"});
    i_boost    = positive({prefix, "i_boost"});
    x_boost    = positive({prefix, "x_boost"});
    s_boost    = positive({prefix, "s_boost"});
    tau_boost  = positive({prefix, "tau_boost"});
    vth        = positive({prefix, "vth"});
    mode       = loser;
  endtask

  // DEVICE LAWS
  function automatic real input_current(input int i);
    case (i)
      0: return iin0;
      1: return iin1;
      2: return iin2;
      3: return iin3;
      4: return iin4;
      5: return iin5;
      6: return iin6;
      7: return iin7;
      default: return mode ? i_ceiling : i_floor;
    endcase
  endfunction

  // M1 saturation current set by y
  function automatic real m1_current(input real gate);
    real overdrive_voltage;
    overdrive_voltage = gate - vt_m1;
    return overdrive_voltage > 0.0 ? 0.5 * beta_m1 * overdrive_voltage * overdrive_voltage : 0.0;
  endfunction

  // M1P current at a source-gate voltage, from weak to strong inversion
  function automatic real m1p_current(input real source_gate);
    real root;
    root = $ln(1.0 + $exp((source_gate - vt_p) / s_p));
    return i_spec_p * root * root;
  endfunction

  task automatic set_gate(input real gate);
    sink_gate = gate;
    if (mode) begin
      sink_saturated = m1p_current(vdd - gate);
      sink_resistance = r_p * $exp(-r_p_exponent
                                   * $ln((sink_saturated > 1e-9 ? sink_saturated : 1e-9) / I_REFERENCE));
    end else begin
      sink_saturated = m1_current(gate);
      sink_resistance = r_z * $exp(-r_z_exponent
                                   * $ln((sink_saturated > 1e-9 ? sink_saturated : 1e-9) / I_REFERENCE));
    end
  endtask

  // Current that M1 and MP2 together take from z, as the forward less the reverse square law.
  // Below the overdrive voltage M1 leaves saturation, and a z pulled under ground through its Cc
  // turns M1 round, so it feeds z from ground. r_z falls with the level and acts in saturation.
  function automatic real z_sink(input real drain);
    real channel, share;
    channel = sink_saturated - m1_current(sink_gate - drain);
    share = sink_saturated > 0.0 ? channel / sink_saturated : 0.0;
    if (share < 0.0) share = 0.0;
    return channel + share * (drain - z_win) / sink_resistance;
  endfunction

  // Current that M1P gives z in the loser-take-all mode, the same forward less reverse law with its
  // source at VDD. Its output resistance acts in saturation, about the lone winner's z.
  function automatic real m1p_source(input real drain);
    real channel, share;
    channel = sink_saturated - m1p_current(drain - sink_gate);
    share = sink_saturated > 0.0 ? channel / sink_saturated : 0.0;
    if (share < 0.0) share = 0.0;
    return channel - share * (drain - z_win) / sink_resistance;
  endfunction

  // The pin's current and the cell's own sink draw z in the loser-take-all mode. A losing z pulls
  // its pin out of the array's saturation, and the sink fades out towards VSS.
  function automatic real pin_sink(input int i, input real drain);
    real ratio;
    ratio = drain / v_sat;
    if (ratio > 20.0) return input_current(i) + i_sink;
    return (input_current(i) + i_sink) * (1.0 - 2.0 / ($exp(2.0 * ratio) + 1.0));
  endfunction

  // Capacitance on z. In the loser-take-all mode a low z takes its cascode out of saturation, so the
  // pin and the array's output join it.
  function automatic real z_capacitance(input real drain);
    real ratio;
    if (!mode) return c_z;
    ratio = (drain - z_pin) / w_pin;
    if (ratio > 40.0) return c_z;
    return c_z + c_pin / (1.0 + $exp(ratio));
  endfunction

  // Net current into z from its cell
  function automatic real z_net(input int i, input real drain);
    return mode ? m1p_source(drain) - pin_sink(i, drain) : input_current(i) - z_sink(drain);
  endfunction

  // MCLR from VDD into y while CLEAR is high
  function automatic real clear_current(input real gate);
    real across;
    if (clear !== 1'b1) return 0.0;
    across = vdd - gate;
    if (across >= v_clear) return i_clear;
    return i_clear * (1.0 - (1.0 - across / v_clear) * (1.0 - across / v_clear));
  endfunction

  function automatic real boost_current(input real source);
    return i_boost / (1.0 + $exp(-(source - x_rep - x_boost) / s_boost));
  endfunction

  function automatic real mcg_current(input real source, input real drain);
    real saturation;
    saturation = drain > source ? 1.0 - $exp(-(drain - source) / s_cg) : 0.0;
    return CELLS * ibcg * $exp(-(source - x_rep) / s_cg) * saturation;
  endfunction

  // x where the followers and the common-gate devices carry the tails together, for the z in
  // z_stage. The equation is solved on the log of the current, whose slope lies between -1/s_x
  // and -1/s_follower, so Newton steps stay short.
  function automatic real solve_x(input real start);
    real top, spread, sum, follower, common, slope, error, step, source;
    top = z_stage[0];
    for (int i = 1; i < CELLS; i++) if (z_stage[i] > top) top = z_stage[i];
    sum = 0.0;
    for (int i = 0; i < CELLS; i++) sum += $exp((z_stage[i] - top) / s_follower);
    spread = top - z_win + s_follower * $ln(sum);  // winner's level from the soft maximum
    source = start;
    for (int iteration = 0; iteration < 50; iteration++) begin
      follower = i_follower * $exp((spread - (source - x_rep)) / s_follower);
      common = i_cg * $exp(-(source - x_rep) / s_x);
      error = $ln((follower + common) / (i_follower + i_cg));
      slope = -(follower / s_follower + common / s_x) / (follower + common);
      step = -error / slope;
      source += step;
      if (step < 1e-9 && step > -1e-9) return source;
    end
    $fatal(1, "wta_model: x did not converge");
    return source;
  endfunction

  // DERIVATIVES
  task automatic derive();
    real into_y;
    x = solve_x(x);
    set_gate(y_stage);
    into_y = CELLS * ibcg - mcg_current(x, y_stage) + boost_stage + clear_current(y_stage);
    dboost = (boost_current(x) - boost_stage) / tau_boost;
    for (int i = 0; i < CELLS; i++) begin
      current[i] = (z_stage[i] - vc_stage[i] - y_stage) / r_c;
      dz[i] = (z_net(i, z_stage[i]) - current[i]) / z_capacitance(z_stage[i]);
      dvc[i] = current[i] / c_c;
      into_y += current[i];
    end
    dy = into_y / c_y;
  endtask

  // RUNGE-KUTTA STEP
  task automatic stage(input real weight, input real delta);
    for (int i = 0; i < CELLS; i++) begin
      dz_sum[i] += weight * dz[i];
      dvc_sum[i] += weight * dvc[i];
      z_stage[i] = z[i] + delta * dz[i];
      vc_stage[i] = vc[i] + delta * dvc[i];
    end
    dy_sum += weight * dy;
    y_stage = y + delta * dy;
    dboost_sum += weight * dboost;
    boost_stage = boost + delta * dboost;
  endtask

  task automatic advance(input real dt);
    dy_sum = 0.0;
    dboost_sum = 0.0;
    boost_stage = boost;
    for (int i = 0; i < CELLS; i++) begin
      dz_sum[i] = 0.0;
      dvc_sum[i] = 0.0;
      z_stage[i] = z[i];
      vc_stage[i] = vc[i];
    end
    y_stage = y;
    derive();
    stage(1.0, dt / 2);
    derive();
    stage(2.0, dt / 2);
    derive();
    stage(2.0, dt);
    derive();
    stage(1.0, 0.0);
    for (int i = 0; i < CELLS; i++) begin
      z[i] += dt / 6 * dz_sum[i];
      vc[i] += dt / 6 * dvc_sum[i];
      if (z[i] > vdd) z[i] = vdd;
      z_stage[i] = z[i];
    end
    y += dt / 6 * dy_sum;
    boost += dt / 6 * dboost_sum;
    x = solve_x(x);
  endtask

  // OPERATING POINT
  // z of one cell where its input current meets M1 and MP2, for the y given to set_gate
  function automatic real settled_z(input int i);
    real low, high, middle;
    if (z_net(i, vdd) >= 0.0) return vdd;
    low = 0.0;
    high = vdd;
    for (int iteration = 0; iteration < 60; iteration++) begin
      middle = 0.5 * (low + high);
      if (z_net(i, middle) > 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // y rises until the common-gate devices take exactly the summed IbCG from it
  task automatic power_up();
    real low, high, into_y;
    low = 0.0;
    high = vdd;
    x = x_rep;
    for (int iteration = 0; iteration < 60; iteration++) begin
      y = 0.5 * (low + high);
      set_gate(y);
      for (int i = 0; i < CELLS; i++) z_stage[i] = settled_z(i);
      x = solve_x(x);
      into_y = CELLS * ibcg - mcg_current(x, y) + boost_current(x) + clear_current(y);
      if (into_y > 0.0) low = y;
      else high = y;
    end
    boost = boost_current(x);
    for (int i = 0; i < CELLS; i++) begin
      z[i] = z_stage[i];
      vc[i] = z[i] - y;
      decided[i] = z[i] > vth + cmp_offset;
      overdrive[i] = decided[i] ? cmp_charge_fall : -cmp_charge_rise;
      countdown[i] = 0;
      word[i] = decided[i];
    end
    drive_outputs();
  endtask

  // COMPARATORS
  // Each comparator integrates its overdrive between the limits that set its rise and fall times,
  // then holds the decision for a fixed delay before the output follows.
  task automatic compare(input real dt);
    logic next;
    for (int i = 0; i < CELLS; i++) begin
      overdrive[i] += (z[i] - vth - cmp_offset) * dt;
      if (overdrive[i] > cmp_charge_fall) overdrive[i] = cmp_charge_fall;
      if (overdrive[i] < -cmp_charge_rise) overdrive[i] = -cmp_charge_rise;
      next = overdrive[i] > 0.0;
      if (next != decided[i]) begin
        decided[i] = next;
        countdown[i] = $rtoi((next ? cmp_delay_rise : cmp_delay_fall) * 1e9 + 0.5);
      end
      if (decided[i] != word[i]) begin
        if (countdown[i] <= 0) word[i] = decided[i];
        else countdown[i] -= STEP_NS;
      end
    end
    drive_outputs();
  endtask

  // STEP SIZE
  // A z held near VSS by an M1 in triode (y high, as in the clear phase) or by a sink in compliance
  // has a pole of a few ns. The step is cut so that it stays inside the stable range of the
  // Runge-Kutta step (2.78 over the step), with margin.
  function automatic int substeps();
    real conductance, largest;
    if (mode) begin
      largest = i_ceiling;
      for (int i = 0; i < 8; i++) if (input_current(i) > largest) largest = input_current(i);
      conductance = (largest + i_sink) / v_sat;
    end else begin
      conductance = y > vt_m1 ? beta_m1 * (y - vt_m1) : 0.0;
    end
    return 1 + $rtoi(STEP_NS * 1e-9 * conductance / c_z / 2.0);
  endfunction

  int steps;

  initial begin
    load_params();
    #0;
    if (lta === 1'b1) load_mode(1'b1);
    if (clear === 1'b1 && !lta_loaded) load_lta();
    power_up();
    forever begin
      #(STEP_NS);
      // An unknown mode keeps the loaded one, as the decoder's MODE is unknown until its reset.
      if ((lta === 1'b0 || lta === 1'b1) && lta != mode) load_mode(lta);
      if (clear === 1'b1 && !lta_loaded) load_lta();
      steps = substeps();
      for (int step = 0; step < steps; step++) advance(STEP_NS * 1e-9 / steps);
      compare(STEP_NS * 1e-9);
    end
  end

endmodule
