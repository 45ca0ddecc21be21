// ==============================================================================
// aloholdr.sv  Real-number model of the track-and-hold macro
// ==============================================================================
// Every circuit value comes from the parameter file named by +params=PATH,
// read at time zero. A bad file stops the run with $fatal.

`timescale 1s / 1fs

module aloholdr (
  input  real        vdd,
  input  real        vss,
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  real        vcm,
  input  real        iref,
  input  logic       clk,
  input  logic       pd,
  input  logic [4:0] trim
);

  import aloholdr_text::*;

  // ----------------------------------------------------------------------------
  // Simulation step
  // ----------------------------------------------------------------------------
  // The plates are updated exactly for an input that is linear over a step,
  // so the step only has to resolve the hold loop, whose fastest pole is near
  // 250 ps. 5 ps keeps the fourth-order update far under 1 uV and lets 1024
  // samples at 20 MS/s run in about 3 s.

  localparam real STEP = 5e-12;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------

  localparam int MIN_ROWS = 5;       // each table
  localparam int MAX_ROWS = 50;
  localparam int RTG      = 0;       // input switch resistance table
  localparam int CP       = 1;       // plate parasitic table

  string names[$] = '{"a0", "beta", "ugf_hz", "phase_margin_deg", "slew_v_per_s",
                      "offset_v", "trim_step_v", "poly2_per_v", "poly3_per_v2",
                      "aperture_s", "sample_gain", "r_source_ohm", "r_p1e_ohm", "c_s_f"};
  string tables[2] = '{"rtg", "cp"};

  real a0;                           // open-loop DC gain
  real beta;                         // feedback factor in hold
  real ugf_hz;                       // loop unity gain
  real phase_margin_deg;             // loop phase margin
  real slew_v_per_s;                 // differential slew rate
  real offset_v;                     // output offset, code 0
  real trim_step_v;                  // output change per code
  real poly2_per_v;                  // square term
  real poly3_per_v2;                 // cube term
  real aperture_s;                   // hold edge to sampling instant
  real sample_gain;                  // held charge over Cs (plate_p - plate_n)
  real r_source_ohm;                 // source resistance
  real r_p1e_ohm;                    // summing-node switch
  real c_s_f;                        // sampling capacitor

  // input switch resistance (rtg, ohm) and plate parasitic (cp, F) tables
  real table_voltage [2][MAX_ROWS];  // input voltage, ascending
  real table_value   [2][MAX_ROWS];
  int  table_rows    [2] = '{0, 0};

  string parameter_path;

  task automatic stop(string message);
    $fatal(1, "aloholdr: %s: %s", parameter_path, message);
  endtask

  function automatic bit known(string name);
    foreach (names[i]) if (names[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  function automatic int table_index(string name);
    foreach (tables[i]) if (tables[i] == name) return i;
    return -1;
  endfunction

  task automatic read_parameters();
    real     given [string];
    string   line;
    tokens_t tokens;
    int      fd;
    int      number = 0;
    int      kind;
    int      rows;
    real     value;
    real     voltage;

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "aloholdr: no parameter file, give +params=PATH");
    fd = $fopen(parameter_path, "r");
    if (fd == 0) stop("cannot open");

    while ($fgets(line, fd) != 0) begin
      number++;
      tokens = split(line);
      if (tokens.size() == 0) continue;
      kind = table_index(tokens[0]);
      if (kind >= 0) begin
        rows = table_rows[kind];
        if (tokens.size() != 3 || !to_real(tokens[1], voltage) || !to_real(tokens[2], value))
          stop($sformatf("line %0d: %s needs a voltage and a value", number, tokens[0]));
        if (rows == MAX_ROWS)
          stop($sformatf("line %0d: more than %0d %s rows", number, MAX_ROWS, tokens[0]));
        if (rows > 0 && voltage <= table_voltage[kind][rows - 1])
          stop($sformatf("line %0d: %s voltages not ascending", number, tokens[0]));
        if (kind == RTG && value <= 0.0)
          stop($sformatf("line %0d: rtg resistance not positive", number));
        if (kind == CP && value < 0.0)
          stop($sformatf("line %0d: cp capacitance negative", number));
        table_voltage[kind][rows] = voltage;
        table_value[kind][rows]   = value;
        table_rows[kind]          = rows + 1;
      end else begin
        if (!known(tokens[0]))
          stop($sformatf("line %0d: unknown name %s", number, tokens[0]));
        if (given.exists(tokens[0]))
          stop($sformatf("line %0d: %s given twice", number, tokens[0]));
        if (tokens.size() != 2 || !to_real(tokens[1], value))
          stop($sformatf("line %0d: %s needs one finite number", number, tokens[0]));
        given[tokens[0]] = value;
      end
    end
    $fclose(fd);

    foreach (names[i])
      if (!given.exists(names[i])) stop($sformatf("%s missing", names[i]));
    foreach (tables[i])
      if (table_rows[i] < MIN_ROWS)
        stop($sformatf("%0d %s rows, at least %0d needed", table_rows[i], tables[i], MIN_ROWS));

    a0               = given["a0"];
    beta             = given["beta"];
    ugf_hz           = given["ugf_hz"];
    phase_margin_deg = given["phase_margin_deg"];
    slew_v_per_s     = given["slew_v_per_s"];
    offset_v         = given["offset_v"];
    trim_step_v      = given["trim_step_v"];
    poly2_per_v      = given["poly2_per_v"];
    poly3_per_v2     = given["poly3_per_v2"];
    aperture_s       = given["aperture_s"];
    sample_gain      = given["sample_gain"];
    r_source_ohm     = given["r_source_ohm"];
    r_p1e_ohm        = given["r_p1e_ohm"];
    c_s_f            = given["c_s_f"];

    if (a0 <= 0.0)                                     stop("a0 not positive");
    if (beta <= 0.0 || beta > 1.0)                     stop("beta outside (0, 1]");
    if (ugf_hz <= 0.0)                                 stop("ugf_hz not positive");
    if (phase_margin_deg <= 0.0 || phase_margin_deg >= 90.0)
                                                       stop("phase_margin_deg outside (0, 90)");
    if (slew_v_per_s <= 0.0)                           stop("slew_v_per_s not positive");
    if (aperture_s < 0.0)                              stop("aperture_s negative");
    if (sample_gain <= 0.0 || sample_gain >= 2.0)      stop("sample_gain outside (0, 2)");
    if (r_source_ohm < 0.0 || r_p1e_ohm < 0.0)         stop("negative resistance");
    if (c_s_f <= 0.0)                                  stop("c_s_f not positive");
  endtask

  // ----------------------------------------------------------------------------
  // Loop constants
  // ----------------------------------------------------------------------------
  // Integrator w_u followed by a pole w_2 crosses unity at w_c with phase
  // margin atan(w_2 / w_c)

  localparam real PI = 3.14159265358979323846;

  real w_c;                          // crossover, rad/s
  real w_2;                          // non-dominant pole, rad/s
  real w_u;                          // integrator gain, rad/s
  real closed_gain;                  // a0 beta / (1 + a0 beta)

  task automatic derive();
    w_c         = 2.0 * PI * ugf_hz;
    w_2         = w_c * $tan(phase_margin_deg * PI / 180.0);
    w_u         = w_c * $sqrt(1.0 + (w_c / w_2) ** 2);
    closed_gain = a0 * beta / (1.0 + a0 * beta);
  endtask

  // ----------------------------------------------------------------------------
  // Power-down and release synchroniser
  // ----------------------------------------------------------------------------
  // Two flops set by pd and clocked by clk OR pd, so init falls at the second
  // rising clk edge after pd falls whatever the clk level when it falls

  logic clk_s;
  logic release_1 = 1'b1;
  logic release_2 = 1'b1;
  logic init;

  assign clk_s = clk | pd;

  always @(posedge clk_s or posedge pd) begin
    if (pd) release_1 <= 1'b1;
    else    release_1 <= 1'b0;
  end

  always @(posedge clk_s or posedge pd) begin
    if (pd) release_2 <= 1'b1;
    else    release_2 <= release_1;
  end

  assign init = release_2;

  // ----------------------------------------------------------------------------
  // Track
  // ----------------------------------------------------------------------------
  // tau = (R_source + R_TG(v) + R_p1e)(C_s + C_p(v)), both tables against the
  // side's input

  // table value at voltage, linear between rows, held beyond the ends
  function automatic real lookup(int kind, real voltage);
    int rows;
    rows = table_rows[kind];
    if (voltage <= table_voltage[kind][0]) return table_value[kind][0];
    for (int i = 1; i < rows; i++)
      if (voltage <= table_voltage[kind][i])
        return table_value[kind][i - 1] + (table_value[kind][i] - table_value[kind][i - 1])
               * (voltage - table_voltage[kind][i - 1])
               / (table_voltage[kind][i] - table_voltage[kind][i - 1]);
    return table_value[kind][rows - 1];
  endfunction

  function automatic real track_tau(real voltage);
    return (r_source_ohm + lookup(RTG, voltage) + r_p1e_ohm) * (c_s_f + lookup(CP, voltage));
  endfunction

  // Exact RC response over dt to an input ramp from start to finish
  function automatic real follow(real plate, real start, real finish, real tau, real dt);
    real slope;
    if (dt <= 0.0) return plate;
    slope = (finish - start) / dt;
    return finish - slope * tau + (plate - start + slope * tau) * $exp(-dt / tau);
  endfunction

  // ----------------------------------------------------------------------------
  // Hold
  // ----------------------------------------------------------------------------
  // target = v a0 beta / (1 + a0 beta) + offset + step code + p2 v^2 + p3 v^3

  function automatic int trim_code(logic [4:0] pins);
    return pins[4] ? -int'(pins[3:0]) : int'(pins[3:0]);
  endfunction

  function automatic real static_target(real voltage);
    return voltage * closed_gain + offset_v + poly2_per_v * voltage ** 2 + poly3_per_v2 * voltage ** 3;
  endfunction

  // dominant pole, slew limited
  function automatic real dx_dt(real level, real target);
    real rate;
    rate = w_u * (target - level);
    if (rate >  slew_v_per_s) return  slew_v_per_s;
    if (rate < -slew_v_per_s) return -slew_v_per_s;
    return rate;
  endfunction

  // non-dominant pole
  function automatic real dy_dt(real inner, real level);
    return w_2 * (inner - level);
  endfunction

  real x = 0.0;                      // dominant-pole state, V
  real y = 0.0;                      // differential output, V

  // Classical fourth-order Runge-Kutta over dt toward target
  task automatic settle(real dt, real target);
    real kx1, ky1, kx2, ky2, kx3, ky3, kx4, ky4;
    if (dt <= 0.0) return;
    kx1 = dx_dt(y, target);                    ky1 = dy_dt(x, y);
    kx2 = dx_dt(y + ky1 * dt / 2.0, target);   ky2 = dy_dt(x + kx1 * dt / 2.0, y + ky1 * dt / 2.0);
    kx3 = dx_dt(y + ky2 * dt / 2.0, target);   ky3 = dy_dt(x + kx2 * dt / 2.0, y + ky2 * dt / 2.0);
    kx4 = dx_dt(y + ky3 * dt, target);         ky4 = dy_dt(x + kx3 * dt, y + ky3 * dt);
    x = x + dt * (kx1 + 2.0 * kx2 + 2.0 * kx3 + kx4) / 6.0;
    y = y + dt * (ky1 + 2.0 * ky2 + 2.0 * ky3 + ky4) / 6.0;
  endtask

  // ----------------------------------------------------------------------------
  // Sampling instant
  // ----------------------------------------------------------------------------
  // A hold edge of the gated clock schedules the instant. The plates are
  // interpolated to it inside the step that contains it. sample_gain scales
  // the plate difference, because the summing-node switches' channel charge
  // splits through the input switch and leaves Cs short of it.

  real sample_time    = 0.0;
  bit  sample_pending = 1'b0;
  bit  holding        = 1'b0;
  real held           = 0.0;         // held charge over Cs, V
  real held_target    = 0.0;         // static target without trim

  always @(negedge clk) begin
    if (!init) begin
      sample_time    = $realtime + aperture_s;
      sample_pending = 1'b1;
    end
  end

  // ----------------------------------------------------------------------------
  // Time step
  // ----------------------------------------------------------------------------
  // Modes change at the first step after the edge, except the sampling
  // instant, which splits its step. In track and while init is high the
  // output is reset toward vcm.

  real plate_p    = 0.0;             // bottom plates, V
  real plate_n    = 0.0;
  real inp_before = 0.0;             // inputs at the last step
  real inn_before = 0.0;
  real last_time  = 0.0;
  bit  started    = 1'b0;

  task automatic advance();
    real now;
    real dt;
    real difference;
    real part;

    now = $realtime;
    dt  = now - last_time;
    if (!started) begin
      plate_p = inp;
      plate_n = inn;
      started = 1'b1;
    end else begin
      difference = plate_p - plate_n;
      if (holding && (clk || init)) holding = 1'b0;

      if (!holding) begin
        plate_p = follow(plate_p, inp_before, inp, track_tau(inp), dt);
        plate_n = follow(plate_n, inn_before, inn, track_tau(inn), dt);
      end

      if (pd || init) begin
        x              = 0.0;
        y              = 0.0;
        holding        = 1'b0;
        sample_pending = 1'b0;
      end else if (sample_pending && now >= sample_time) begin
        part = (sample_time - last_time) / dt;
        if (part < 0.0) part = 0.0;
        held           = sample_gain * (difference + part * (plate_p - plate_n - difference));
        held_target    = static_target(held);
        holding        = 1'b1;
        sample_pending = 1'b0;
        settle(part * dt, 0.0);
        settle((1.0 - part) * dt, held_target + trim_step_v * trim_code(trim));
      end else if (holding) begin
        settle(dt, held_target + trim_step_v * trim_code(trim));
      end else begin
        settle(dt, 0.0);
      end
    end
    inp_before = inp;
    inn_before = inn;
    last_time  = now;
  endtask

  // The first step starts the plates at the inputs, which the bench sets
  // during time zero.
  initial begin
    read_parameters();
    derive();
    forever begin
      #(STEP);
      advance();
    end
  end

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  assign outp = vcm + y / 2.0;
  assign outn = vcm - y / 2.0;

endmodule
