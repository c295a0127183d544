`timescale 1ns / 1ps

module modulator_model;

  localparam real PI = 3.141592653589793;
  localparam integer NAMES = 42;
  // $dist_normal returns integers, so noise is drawn in millionths of its rms
  localparam integer NOISE_STEPS = 1000000;

  // parameters, in units of Vref where they are voltages
  real a1, a2, b;
  real gain1_small, gain1_large, gain2_small, gain2_large, held_large, held2_large;
  real transfer1_0, transfer1_1, transfer1_2, transfer1_state, transfer1_cross;
  real transfer2_0, transfer2_1, transfer2_2, transfer2_state;
  real transfer2_late, transfer2_dac, transfer2_previous;
  real readout1_gain, readout1_offset, readout1_dac;
  real late;
  real offset1, offset2, noise1, noise2;
  real reference_0, reference_u, reference_d, reference_y;
  real comparator_offset, comparator_noise, comparator_memory;
  real dc, amplitude, bin, length;
  integer seed, samples;

  reg [NAMES-1:0] given;
  integer file, count, line_number, n;
  reg [8*1024-1:0] line;
  reg [8*64-1:0] name, text, extra;
  reg [8*1024-1:0] params_path, bits_path, states_path;
  integer bits_file, states_file;
  real value;

  task automatic fail(input string message);
    begin
      $display("model_error = %0s", message);
      $fatal(1);
    end
  endtask

  task automatic assign_parameter(input [8*64-1:0] key, input real v);
    integer index;
    begin
      index = -1;
      case (key)
        "a1": begin a1 = v; index = 0; end
        "a2": begin a2 = v; index = 1; end
        "b": begin b = v; index = 2; end
        "gain1_small": begin gain1_small = v; index = 3; end
        "gain1_large": begin gain1_large = v; index = 4; end
        "gain2_small": begin gain2_small = v; index = 5; end
        "gain2_large": begin gain2_large = v; index = 6; end
        "held_large": begin held_large = v; index = 7; end
        "transfer1_0": begin transfer1_0 = v; index = 8; end
        "transfer1_1": begin transfer1_1 = v; index = 9; end
        "transfer1_2": begin transfer1_2 = v; index = 10; end
        "transfer1_state": begin transfer1_state = v; index = 11; end
        "transfer1_cross": begin transfer1_cross = v; index = 12; end
        "transfer2_0": begin transfer2_0 = v; index = 13; end
        "transfer2_1": begin transfer2_1 = v; index = 14; end
        "transfer2_2": begin transfer2_2 = v; index = 15; end
        "late": begin late = v; index = 16; end
        "offset1": begin offset1 = v; index = 17; end
        "offset2": begin offset2 = v; index = 18; end
        "noise1": begin noise1 = v; index = 19; end
        "noise2": begin noise2 = v; index = 20; end
        "reference_0": begin reference_0 = v; index = 21; end
        "reference_u": begin reference_u = v; index = 22; end
        "reference_d": begin reference_d = v; index = 23; end
        "reference_y": begin reference_y = v; index = 24; end
        "comparator_offset": begin comparator_offset = v; index = 25; end
        "comparator_noise": begin comparator_noise = v; index = 26; end
        "seed": begin seed = $rtoi(v); index = 27; end
        "dc": begin dc = v; index = 28; end
        "amplitude": begin amplitude = v; index = 29; end
        "bin": begin bin = v; index = 30; end
        "length": begin length = v; index = 31; end
        "samples": begin samples = $rtoi(v); index = 32; end
        "transfer2_state": begin transfer2_state = v; index = 33; end
        "comparator_memory": begin comparator_memory = v; index = 34; end
        "transfer2_late": begin transfer2_late = v; index = 35; end
        "transfer2_dac": begin transfer2_dac = v; index = 36; end
        "transfer2_previous": begin transfer2_previous = v; index = 37; end
        "readout1_gain": begin readout1_gain = v; index = 38; end
        "readout1_offset": begin readout1_offset = v; index = 39; end
        "readout1_dac": begin readout1_dac = v; index = 40; end
        "held2_large": begin held2_large = v; index = 41; end
        default: fail($sformatf("unknown parameter %0s", key));
      endcase
      if (given[index]) fail($sformatf("parameter %0s given twice", key));
      given[index] = 1'b1;
      if ((key == "seed" || key == "samples" || key == "length") && v != $floor(v))
        fail($sformatf("parameter %0s must be an integer, not %g", key, v));
    end
  endtask

  function automatic [8*64-1:0] parameter_name(input integer index);
    case (index)
      0: parameter_name = "a1";
      1: parameter_name = "a2";
      2: parameter_name = "b";
      3: parameter_name = "gain1_small";
      4: parameter_name = "gain1_large";
      5: parameter_name = "gain2_small";
      6: parameter_name = "gain2_large";
      7: parameter_name = "held_large";
      8: parameter_name = "transfer1_0";
      9: parameter_name = "transfer1_1";
      10: parameter_name = "transfer1_2";
      11: parameter_name = "transfer1_state";
      12: parameter_name = "transfer1_cross";
      13: parameter_name = "transfer2_0";
      14: parameter_name = "transfer2_1";
      15: parameter_name = "transfer2_2";
      16: parameter_name = "late";
      17: parameter_name = "offset1";
      18: parameter_name = "offset2";
      19: parameter_name = "noise1";
      20: parameter_name = "noise2";
      21: parameter_name = "reference_0";
      22: parameter_name = "reference_u";
      23: parameter_name = "reference_d";
      24: parameter_name = "reference_y";
      25: parameter_name = "comparator_offset";
      26: parameter_name = "comparator_noise";
      27: parameter_name = "seed";
      28: parameter_name = "dc";
      29: parameter_name = "amplitude";
      30: parameter_name = "bin";
      31: parameter_name = "length";
      32: parameter_name = "samples";
      33: parameter_name = "transfer2_state";
      34: parameter_name = "comparator_memory";
      35: parameter_name = "transfer2_late";
      36: parameter_name = "transfer2_dac";
      37: parameter_name = "transfer2_previous";
      38: parameter_name = "readout1_gain";
      39: parameter_name = "readout1_offset";
      40: parameter_name = "readout1_dac";
      41: parameter_name = "held2_large";
      default: parameter_name = "";
    endcase
  endfunction

  function automatic [7:0] leading_character(input [8*64-1:0] word);
    integer i;
    begin
      leading_character = 0;
      for (i = 0; i < 64; i = i + 1)
        if (word[8*i +: 8] != 0) leading_character = word[8*i +: 8];
    end
  endfunction

  // leak a/A(y) at the held output y, none when both gains are 0 (infinite); y_large is the
  // held output of the large-signal point
  function automatic real leak(input real a, input real at_small, input real at_large, input real y,
                               input real y_large);
    real gain;
    begin
      if (at_small == 0.0 && at_large == 0.0) begin
        leak = 0.0;
      end else begin
        gain = at_small + (at_large - at_small) * (y / y_large) * (y / y_large);
        // The parabola through the two gain points turns negative well past
        // the larger one. Hold the gain at 1 there, as a clipped stage still
        // follows its input.
        if (gain < 1.0) gain = 1.0;
        leak = a / gain;
      end
    end
  endfunction

  // charge transferred over charge wanted, g(s, y)
  function automatic real transfer(input real t0, input real t1, input real t2, input real ty,
                                   input real s, input real y);
    transfer = t0 + t1 * s + t2 * s * s + ty * y;
  endfunction

  function automatic real gaussian(input real rms);
    gaussian = rms * $dist_normal(seed, 0, NOISE_STEPS) / NOISE_STEPS;
  endfunction

  // loop state
  real u, r, s1, s2, s2_last, y1, y1_held, y2, y1_last, y2_last, n1, n2, nc;
  integer d, d_last, d_next;

  initial begin
    given = 0;
    n = 0;

    // parameter file
    if (!$value$plusargs("params=%s", params_path)) fail("no +params=FILE");
    if (!$value$plusargs("bits=%s", bits_path)) fail("no +bits=FILE");
    file = $fopen(params_path, "r");
    if (file == 0) fail("cannot open the parameter file");
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number = line_number + 1;
      name = 0;
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count == 0 || leading_character(name) == "#") begin
        // blank or comment
      end else if (count != 2) begin
        fail($sformatf("line %0d of the parameter file is not 'name value'", line_number));
      end else begin
        if ($sscanf(text, "%g%s", value, extra) != 1 || value != value
            || value > 1.0e300 || value < -1.0e300)
          fail($sformatf("parameter %0s has the unparsable value %0s", name, text));
        assign_parameter(name, value);
      end
    end
    $fclose(file);
    for (n = 0; n < NAMES; n = n + 1)
      if (!given[n]) fail($sformatf("missing parameter %0s", parameter_name(n)));
    if ((gain1_small == 0.0) != (gain1_large == 0.0) || (gain2_small == 0.0) != (gain2_large == 0.0))
      fail("a gain pair must be both 0 (infinite) or both finite");
    if (held_large <= 0.0 || held2_large <= 0.0) fail("held_large and held2_large must be positive");
    if (samples < 1 || length < 1) fail("samples and length must be positive");

    // outputs
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) fail("cannot open the bit file");
    states_file = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0) fail("cannot open the state file");
    end

    // loop, one update per sample
    y1 = 0.0;
    y2 = 0.0;
    s2 = 0.0;
    d = 1;
    d_last = 1;
    for (n = 0; n < samples; n = n + 1) begin
      u = dc + amplitude * $sin(2.0 * PI * bin * n / length);
      n1 = gaussian(noise1);
      n2 = gaussian(noise2);
      nc = gaussian(comparator_noise);
      y1_last = y1;
      y2_last = y2;
      r = 1.0 + reference_0 + reference_u * u + reference_d * d + reference_y * y1_last;

      s1 = u - r * ((1.0 - late) * d + late * d_last);
      y1 = (1.0 - leak(a1, gain1_small, gain1_large, y1_last, held_large) + transfer1_state) * y1_last
           + transfer(transfer1_0, transfer1_1, transfer1_2, transfer1_cross, s1, y1_last) * a1 * s1
           + offset1 + n1;

      // the second dac step arrives partly a sample late and carries a charge of its own, and a
      // share of the step before reaches y2 a sample late
      // the next stage takes the held output, which differs from the charge that ci1 keeps
      y1_held = readout1_gain * y1 + readout1_offset + readout1_dac * d;
      s2_last = s2;
      s2 = y1_held - b * r * ((1.0 - transfer2_late) * d + transfer2_late * d_last) - b * transfer2_dac * d;
      y2 = (1.0 - leak(a2, gain2_small, gain2_large, y2_last, held2_large) + transfer2_state) * y2_last
           + transfer(transfer2_0, transfer2_1, transfer2_2, 0.0, s2, y2_last) * a2 * s2
           + transfer2_0 * transfer2_previous * a2 * s2_last + offset2 + n2;

      // the comparator leans toward its last decision by half its memory h
      d_next = (y2 + comparator_offset + 0.5 * comparator_memory * d + nc >= 0.0) ? 1 : -1;

      // the decision of sample n, D(n+1), lines up with u(n)
      $fdisplay(bits_file, "%0d", d_next);
      if (states_file != 0) $fdisplay(states_file, "%.17g %.17g", y1_held, y2);

      d_last = d;
      d = d_next;
    end

    $fclose(bits_file);
    if (states_file != 0) $fclose(states_file);
    $display("model_samples = %0d", samples);
    $finish;
  end

endmodule
