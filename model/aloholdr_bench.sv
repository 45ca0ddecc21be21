// ==============================================================================
// aloholdr_bench.sv  Verilator top driving the model from a stimulus file
// ==============================================================================
// +stimulus=PATH sets the clock, pd release, vcm, trim pins, inputs and read
// times, +result=PATH receives outp - outn at each read, one a line. The
// model itself reads +params=PATH. A bad file stops the run with $fatal.
//
// Stimulus lines, in SI units, # starting a comment:
//   clock   PERIOD DELAY EDGE    clk as pulse(0 vdd DELAY EDGE EDGE PERIOD/2-EDGE PERIOD)
//   release TIME                 pd as pwl(0 vdd TIME vdd TIME+EDGE 0)
//   vcm     VOLTS
//   trim    PINS                 trim[4:0] as an integer, 0 to 31
//   sine    AMPLITUDE FREQUENCY  differential peak about vcm, in place of inp and inn
//   inp     TIME VOLTS           PWL points, times ascending
//   inn     TIME VOLTS
//   read    TIME                 times ascending

`timescale 1s / 1fs

module aloholdr_bench;

  import aloholdr_text::*;

  localparam real PI = 3.14159265358979323846;

  // ----------------------------------------------------------------------------
  // Pins
  // ----------------------------------------------------------------------------
  // vdd, vss and iref only complete the pin list. The model draws no current.

  real        vdd  = 1.8;
  real        vss  = 0.0;
  real        iref = 20e-6;
  real        vcm  = 0.9;
  real        inp  = 0.9;
  real        inn  = 0.9;
  real        outp;
  real        outn;
  logic       clk  = 1'b0;
  logic       pd   = 1'b1;
  logic [4:0] trim = 5'd0;

  aloholdr dut (
    .vdd  (vdd),
    .vss  (vss),
    .inp  (inp),
    .inn  (inn),
    .outp (outp),
    .outn (outn),
    .vcm  (vcm),
    .iref (iref),
    .clk  (clk),
    .pd   (pd),
    .trim (trim)
  );

  // ----------------------------------------------------------------------------
  // Stimulus file
  // ----------------------------------------------------------------------------

  string stimulus_path;
  string result_path;

  real period;
  real delay;
  real edge_time;
  real release_time;
  bit  sine      = 1'b0;
  real amplitude = 0.0;
  real frequency = 0.0;
  real inp_time [$];
  real inp_volts[$];
  real inn_time [$];
  real inn_volts[$];
  real reads    [$];

  task automatic stop(string message);
    $fatal(1, "aloholdr_bench: %s: %s", stimulus_path, message);
  endtask

  // every field of a line as a finite number
  task automatic numbers(tokens_t tokens, int count, int number, output real values[$]);
    real value;
    values = {};
    if (tokens.size() != count + 1)
      stop($sformatf("line %0d: %s needs %0d numbers", number, tokens[0], count));
    for (int i = 1; i <= count; i++) begin
      if (!to_real(tokens[i], value))
        stop($sformatf("line %0d: %s is not a finite number", number, tokens[i]));
      values.push_back(value);
    end
  endtask

  task automatic read_stimulus();
    string   line;
    tokens_t tokens;
    real     values[$];
    int      fd;
    int      number = 0;
    bit      seen[string];

    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "aloholdr_bench: no stimulus file, give +stimulus=PATH");
    if (!$value$plusargs("result=%s", result_path))
      $fatal(1, "aloholdr_bench: no result file, give +result=PATH");
    fd = $fopen(stimulus_path, "r");
    if (fd == 0) stop("cannot open");

    while ($fgets(line, fd) != 0) begin
      number++;
      tokens = split(line);
      if (tokens.size() == 0) continue;
      if (tokens[0] inside {"clock", "release", "vcm", "trim", "sine"}) begin
        if (seen.exists(tokens[0])) stop($sformatf("line %0d: %s given twice", number, tokens[0]));
        seen[tokens[0]] = 1'b1;
      end
      case (tokens[0])
        "clock": begin
          numbers(tokens, 3, number, values);
          period    = values[0];
          delay     = values[1];
          edge_time = values[2];
          if (period <= 0.0 || delay < 0.0 || edge_time <= 0.0 || edge_time >= period / 2.0)
            stop($sformatf("line %0d: clock needs period > 0, delay >= 0, 0 < edge < period/2", number));
        end
        "release": begin
          numbers(tokens, 1, number, values);
          release_time = values[0];
          if (release_time < 0.0) stop($sformatf("line %0d: negative release", number));
        end
        "vcm": begin
          numbers(tokens, 1, number, values);
          vcm = values[0];
        end
        "trim": begin
          numbers(tokens, 1, number, values);
          if (values[0] < 0.0 || values[0] > 31.0 || values[0] != $floor(values[0]))
            stop($sformatf("line %0d: trim pins must be an integer 0 to 31", number));
          trim = 5'(int'(values[0]));
        end
        "sine": begin
          numbers(tokens, 2, number, values);
          amplitude = values[0];
          frequency = values[1];
          sine      = 1'b1;
          if (frequency <= 0.0) stop($sformatf("line %0d: sine frequency not positive", number));
        end
        "inp", "inn": begin
          numbers(tokens, 2, number, values);
          if (tokens[0] == "inp") begin
            if (inp_time.size() > 0 && values[0] <= inp_time[$])
              stop($sformatf("line %0d: inp times not ascending", number));
            inp_time.push_back(values[0]);
            inp_volts.push_back(values[1]);
          end else begin
            if (inn_time.size() > 0 && values[0] <= inn_time[$])
              stop($sformatf("line %0d: inn times not ascending", number));
            inn_time.push_back(values[0]);
            inn_volts.push_back(values[1]);
          end
        end
        "read": begin
          numbers(tokens, 1, number, values);
          if (values[0] <= 0.0 || (reads.size() > 0 && values[0] <= reads[$]))
            stop($sformatf("line %0d: read times must be positive and ascending", number));
          reads.push_back(values[0]);
        end
        default: stop($sformatf("line %0d: unknown entry %s", number, tokens[0]));
      endcase
    end
    $fclose(fd);

    if (!seen.exists("clock"))   stop("clock missing");
    if (!seen.exists("release")) stop("release missing");
    if (!seen.exists("vcm"))     stop("vcm missing");
    if (!seen.exists("trim"))    stop("trim missing");
    if (sine && (inp_time.size() > 0 || inn_time.size() > 0))
      stop("sine and PWL inputs both given");
    if (!sine && (inp_time.size() == 0 || inn_time.size() == 0))
      stop("no sine and no inp and inn points");
    if (reads.size() == 0) stop("no read times");
  endtask

  // ----------------------------------------------------------------------------
  // Waveforms
  // ----------------------------------------------------------------------------
  // PWL levels hold before the first point and after the last

  function automatic real pwl(real times[$], real volts[$], real now);
    if (now <= times[0]) return volts[0];
    for (int i = 1; i < times.size(); i++)
      if (now <= times[i])
        return volts[i - 1] + (volts[i] - volts[i - 1]) * (now - times[i - 1]) / (times[i] - times[i - 1]);
    return volts[$];
  endfunction

  task automatic drive_inputs(real now);
    if (sine) begin
      inp = vcm + amplitude / 2.0 * $sin(2.0 * PI * frequency * now);
      inn = vcm - amplitude / 2.0 * $sin(2.0 * PI * frequency * now);
    end else begin
      inp = pwl(inp_time, inp_volts, now);
      inn = pwl(inn_time, inn_volts, now);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  // Digital pins change at the 50% point of their edges. Inputs change half
  // a model step before each model step, to their values at that step, so
  // the model reads them exactly at its step times and never in the time
  // slot where they change.

  // Skip a wait under the 1 fs precision, so that no delay is #0 at run time
  task automatic wait_until(real moment);
    if (moment - $realtime > 0.5e-15) #(moment - $realtime);
  endtask

  initial begin
    int  fd;
    real value;

    read_stimulus();
    drive_inputs(0.0);

    fork
      begin : clock
        for (int k = 0; ; k++) begin
          wait_until(delay + edge_time / 2.0 + k * period);
          clk = 1'b1;
          wait_until(delay + edge_time / 2.0 + period / 2.0 + k * period);
          clk = 1'b0;
        end
      end
      begin : power_down
        wait_until(release_time + edge_time / 2.0);
        pd = 1'b0;
      end
      begin : inputs
        #(dut.STEP / 2.0);
        forever begin
          drive_inputs($realtime + dut.STEP / 2.0);
          #(dut.STEP);
        end
      end
    join_none

    fd = $fopen(result_path, "w");
    if (fd == 0) $fatal(1, "aloholdr_bench: cannot write %s", result_path);
    // A read takes the output of the last model step at or before its time,
    // waiting to the half step after it so that it never shares its slot
    foreach (reads[i]) begin
      wait_until(($floor(reads[i] / dut.STEP + 1e-6) + 0.5) * dut.STEP);
      value = outp - outn;
      $fwrite(fd, "%.12e\n", value);
    end
    $fclose(fd);
    $finish;
  end

endmodule
