`timescale 1ns / 1ps

module lifecap_sequencer_reset_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int RELEASE_CYCLES = 64;
  localparam int SCAN_CYCLES = 600;
  localparam int CYCLE_LIMIT = 4000;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        wake = 1'bx;
  logic        tm = 1'bx;
  logic        strobe = 1'bx;
  logic        pd;
  logic [15:0] sel;
  logic        reset, sample, sample_wide, hold, ref_vref1, ref_vcm;
  logic        valid, frame, busy;

  lifecap_sequencer dut (.*);

  bit running = 1'b0;
  always begin
    wait (running);
    #HALF_PERIOD clk = 1'b1;
    #HALF_PERIOD clk = 1'b0;
  end

  integer cycle = 0;
  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle > CYCLE_LIMIT) begin
      $display("timeout after %0d cycles", cycle);
      $finish(0);
    end
  end

  integer checked = 0;
  integer unknown = 0;
  integer listed = 0;
  integer phase_unknown = 0;

  task automatic flag(input string phase, input string pin, input logic value);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown = unknown + 1;
      phase_unknown = phase_unknown + 1;
      if (listed < 20) $display("unknown %s %s=%b at cycle %0d", phase, pin, value, cycle);
      listed = listed + 1;
    end
  endtask

  task automatic check_outputs(input string phase);
    flag(phase, "pd", pd);
    for (int unit = 0; unit < 16; unit++) flag(phase, $sformatf("sel%0d", unit), sel[unit]);
    flag(phase, "reset", reset);
    flag(phase, "sample", sample);
    flag(phase, "sample_wide", sample_wide);
    flag(phase, "hold", hold);
    flag(phase, "ref_vref1", ref_vref1);
    flag(phase, "ref_vcm", ref_vcm);
    flag(phase, "valid", valid);
    flag(phase, "frame", frame);
    flag(phase, "busy", busy);
    checked = checked + 26;
  endtask

  // outputs are looked at on the falling edge, away from the flops' clock edge
  task automatic check_cycles(input string phase, input int cycles);
    phase_unknown = 0;
    for (int count = 0; count < cycles; count++) begin
      @(negedge clk);
      check_outputs(phase);
    end
    $display("phase %s cycles %0d unknown %0d", phase, cycles, phase_unknown);
  endtask

  task automatic check_now(input string phase);
    phase_unknown = 0;
    check_outputs(phase);
    $display("phase %s cycles 0 unknown %0d", phase, phase_unknown);
  endtask

  task automatic strobe_pulse();
    @(negedge clk);
    strobe = 1'b1;
    check_cycles("test_mode", 3);
    strobe = 1'b0;
  endtask

  initial begin
    // power-up: every input unknown and the clock stopped until rst_n is driven low
    #20;
    rst_n = 1'b0;
    #10;
    check_now("reset_asserted_clock_stopped");

    // clock running while rst_n is low, the other inputs still undriven
    clk = 1'b0;
    running = 1'b1;
    check_cycles("reset_held_inputs_unknown", 8);

    // inputs at rest, then release between clock edges
    wake   = 1'b0;
    tm     = 1'b0;
    strobe = 1'b0;
    check_cycles("reset_held_inputs_at_rest", 4);
    #10 rst_n = 1'b1;
    check_cycles("after_release", RELEASE_CYCLES);

    // a whole field scan and its power-down
    wake = 1'b1;
    check_cycles("field_scan", SCAN_CYCLES);
    wake = 1'b0;

    // test mode, a few single steps
    tm = 1'b1;
    check_cycles("test_mode", 16);
    for (int step = 0; step < 3; step++) begin
      strobe_pulse();
      check_cycles("test_mode", 30);
    end

    // reset in the middle of a half, the tester leaving the inputs undriven
    strobe_pulse();
    check_cycles("test_mode", 6);
    #5;
    rst_n  = 1'b0;
    wake   = 1'bx;
    tm     = 1'bx;
    strobe = 1'bx;
    #10;
    check_now("reset_mid_half");
    check_cycles("reset_held_inputs_unknown", 8);
    wake   = 1'b0;
    tm     = 1'b0;
    strobe = 1'b0;
    check_cycles("reset_held_inputs_at_rest", 2);
    #10 rst_n = 1'b1;
    check_cycles("after_release", RELEASE_CYCLES);

    $display("checked_outputs = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $display("done");
    $finish(0);
  end

endmodule
