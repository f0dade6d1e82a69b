`timescale 1ns / 1ps

module lifecap_readout_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        wake = 1'b0;
  logic        tm = 1'b0;
  logic        strobe = 1'b0;
  logic        pd;
  logic [15:0] sel;
  logic        reset, sample, sample_wide, hold, ref_vref1, ref_vcm;
  logic        valid, frame, busy;
  real         vref1, vcm, vout;

  lifecap_sequencer sequencer (.*);

  lifecap_readout readout (.*);

  // 16 MHz
  always #31.25 clk = ~clk;

  int    record;
  int    half = 0;
  bit    half_frame;
  bit    half_high;
  bit    in_half = 1'b0;
  string record_path;
  int    scans;

  // the tester takes frame and reference in tick 15 and the pin at its end
  always @(posedge valid) begin
    in_half    = 1'b1;
    half_frame = frame;
    half_high  = ref_vref1;
  end

  always @(negedge valid) begin
    if (in_half) begin
      #0.001;
      $fdisplay(record, "%0d,%0d,%0s,%.12f", half, half_frame, half_high ? "vref1" : "vcm", vout);
      half++;
      in_half = 1'b0;
    end
  end

  initial begin
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "+record=FILE not given");
    if (!$value$plusargs("scans=%d", scans) || scans < 1) $fatal(1, "+scans=N (N >= 1) not given");
    if (!$value$plusargs("vref1=%f", vref1)) $fatal(1, "+vref1=VOLTS not given");
    if (!$value$plusargs("vcm=%f", vcm)) $fatal(1, "+vcm=VOLTS not given");
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "cannot write %s", record_path);
    $fdisplay(record, "half,frame,reference,vout_v");

    #100 rst_n = 1'b1;

    // field scans, each woken from power-down
    for (int scan = 0; scan < scans; scan++) begin
      @(negedge clk) wake = 1'b1;
      @(posedge busy);
      @(negedge busy);
      @(negedge clk) wake = 1'b0;
      repeat (4) @(negedge clk);
    end

    $fclose(record);
    if (half != 32 * scans) $fatal(1, "%0d halves recorded for %0d scans", half, scans);
    if (readout.protocol_errors != 0) $fatal(1, "%0d protocol errors", readout.protocol_errors);
    $display("halves = %0d", half);
    $finish;
  end

endmodule
