// Testbench of tanlix_model: DC gain and offset at a gain code, noise records and a sine record.
`timescale 1ns / 1ps

module tanlix_model_tb;

  localparam real VCM = 1.65;
  localparam real SAMPLE_NS = 10.0;   // record and averaging interval
  localparam integer SAMPLES_PER_MEAN = 10;   // noise records hold 100 ns means
  localparam real OFFSET_MEAN_NS = 200000.0;   // the noise moves the mean by about 2 uV at the input

  real inp = VCM, inn = VCM, outp, outn;
  logic [4:0] sel = 5'b00001;
  logic [5:0] trim = 6'd0;

  tanlix_model dut (.inp(inp), .inn(inn), .sel(sel), .trim(trim), .outp(outp), .outn(outn));

  // HELPERS
  function automatic logic [4:0] code(input integer gain);
    case (gain)
      2:  return 5'b00001;
      4:  return 5'b00010;
      8:  return 5'b00100;
      16: return 5'b01000;
      32: return 5'b10000;
      default: $fatal(1, "no gain code for %0d", gain);
    endcase
  endfunction

  task automatic drive(input real differential);
    inp = VCM + 0.5 * differential;
    inn = VCM - 0.5 * differential;
  endtask

  task automatic average(input real span_ns, output real mean);
    integer count;
    mean = 0.0;
    for (count = 0; count < span_ns / SAMPLE_NS; count++) begin
      #(SAMPLE_NS);
      if (outp != outp || outn != outn) $fatal(1, "output is NaN at %0t", $time);
      mean += outp - outn;
    end
    mean /= count;
  endtask

  // DC gain from half of the 0.8 V differential full scale either way
  task automatic measure_gain(input integer gain, output real measured);
    real half, low, high;
    half = 0.4 / gain;
    sel = code(gain);
    drive(-half);
    #2000;
    average(50000.0, low);
    drive(half);
    #2000;
    average(50000.0, high);
    measured = (high - low) / (2.0 * half);
  endtask

  // Input-referred offset at zero differential input, in mV, over the gain
  // that the model shows at the same code
  task automatic measure_offset(input integer gain, output real offset_mv);
    real measured, mean;
    measure_gain(gain, measured);
    drive(0.0);
    #2000;
    average(OFFSET_MEAN_NS, mean);
    offset_mv = mean / measured * 1.0e3;
  endtask

  task automatic record(input string path, input real span_ns);
    integer file, count;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    // both ends of the span, as benches/thd.py integrates over it
    for (count = 0; count <= span_ns / SAMPLE_NS; count++) begin
      $fwrite(file, "%.9e %.12e\n", count * SAMPLE_NS * 1.0e-9, outp - outn);
      #(SAMPLE_NS);
    end
    $fclose(file);
  endtask

  // Each sample is the mean of the 10 ns readings over its interval. The
  // mean nulls the noise that sampling would fold back from multiples of
  // the sample rate, and keeps the file and its transform small.
  task automatic record_means(input string path, input real span_ns);
    integer file, count, reading;
    real sum;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    for (count = 0; count <= span_ns / (SAMPLE_NS * SAMPLES_PER_MEAN); count++) begin
      sum = 0.0;
      for (reading = 0; reading < SAMPLES_PER_MEAN; reading++) begin
        sum += outp - outn;
        #(SAMPLE_NS);
      end
      $fwrite(file, "%.9e %.12e\n", count * SAMPLE_NS * SAMPLES_PER_MEAN * 1.0e-9, sum / SAMPLES_PER_MEAN);
    end
    $fclose(file);
  endtask

  // SINE DRIVE
  real amplitude = 0.0, frequency_hz = 100.0e3;

  // the drive only wakes once a sine is asked for, since a 1 ns event costs
  // as much as the model's own step
  initial begin
    wait (amplitude != 0.0);
    forever #1 drive(amplitude * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1.0e-9));
  end

  // TESTS
  // +test=gain +gain=N    DC gain at one code
  // +test=offset +gain=N  input-referred offset at one code, 200 us mean at zero input
  // +test=sweep           DC gain at every code, then a zero-input record at each
  // +test=noise           DC gain at every code, then 1.024 ms of 100 ns means at zero input
  // +test=spectrum        gain 2, 0.8 Vpp differential at 100 kHz, 64 periods
  // +trim=N               trim code from -32 to 31 in every test, 0 by default
  string test;
  integer gain, trim_code;
  real measured;

  initial begin
    if (!$value$plusargs("test=%s", test)) test = "gain";
    if (!$value$plusargs("gain=%d", gain)) gain = 16;
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
    if (trim_code < -32 || trim_code > 31) $fatal(1, "trim %0d outside -32 to 31", trim_code);
    trim = trim_code[5:0];
    if (test == "gain") begin
      measure_gain(gain, measured);
      $display("model_gain = %.6f", measured);
    end else if (test == "offset") begin
      measure_offset(gain, measured);
      $display("model_offset_mv = %.6f", measured);
    end else if (test == "sweep") begin
      for (gain = 2; gain <= 32; gain *= 2) begin
        measure_gain(gain, measured);
        $display("model_gain%0d = %.6f", gain, measured);
        drive(0.0);
        #2000;
        record($sformatf("noise_g%0d.txt", gain), 640000.0);
      end
    end else if (test == "noise") begin
      for (gain = 2; gain <= 32; gain *= 2) begin
        measure_gain(gain, measured);
        $display("model_gain%0d = %.6f", gain, measured);
        drive(0.0);
        #2000;
        record_means($sformatf("noise_g%0d.txt", gain), 1024000.0);
      end
    end else if (test == "spectrum") begin
      sel = code(2);
      amplitude = 0.4;
      #20000;
      record("spectrum_g2.txt", 640000.0);
    end else begin
      $fatal(1, "unknown test %s", test);
    end
    $finish;
  end

endmodule
