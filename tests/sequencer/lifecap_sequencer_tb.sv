`timescale 1ns / 1ps

module lifecap_sequencer_tb;

  localparam real HALF_PERIOD = 31.25;
  localparam int CYCLE_LIMIT = 20000;
  localparam int WAKE_TICKS = 6;

  // the per-unit error row, 0.02 % of the 0.3 V step
  localparam real HELD_TOLERANCE_V = 60e-6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        wake = 1'b0;
  logic        tm = 1'b0;
  logic        strobe = 1'b0;
  logic        pd;
  logic [15:0] sel;
  logic        reset, sample, sample_wide, hold, ref_vref1, ref_vcm;
  logic        valid, frame, busy;
  real         vref1, vcm, vout;

  lifecap_sequencer dut (.*);

  lifecap_readout readout (.*);

  // 16 MHz
  always #(HALF_PERIOD) clk = ~clk;

  wire [25:0] outputs = {pd, sel, reset, sample, sample_wide, hold, ref_vref1, ref_vcm, valid, frame, busy};

  // bookkeeping
  integer passed = 0;
  integer failed = 0;
  integer errors = 0;
  integer unknown_outputs = 0;
  integer reported = 0;
  bit     watching = 1'b0;
  integer cycle = 0;

  task automatic mismatch(input string what);
    errors = errors + 1;
    if (reported < 20) $display("  cycle %0d: %s", cycle, what);
    reported = reported + 1;
  endtask

  task automatic begin_case();
    errors   = 0;
    reported = 0;
  endtask

  task automatic end_case(input string name);
    if (errors == 0) begin
      passed = passed + 1;
      $display("PASS %s", name);
    end else begin
      failed = failed + 1;
      $display("FAIL %s (%0d mismatches)", name, errors);
    end
  endtask

  // Every cycle is observed at the falling edge, half a period after the outputs moved, and
  // the inputs are changed there too.
  task automatic step();
    @(negedge clk);
    cycle = cycle + 1;
    if (cycle > CYCLE_LIMIT) begin
      $display("timeout after %0d cycles", cycle);
      $finish(0);
    end
    if (watching) check_invariants();
  endtask

  task automatic check_invariants();
    if ($isunknown(outputs)) begin
      unknown_outputs = unknown_outputs + 1;
      mismatch($sformatf("unknown output %b", outputs));
    end
    if (pd && sel != 16'd0) mismatch($sformatf("sel %h high while pd", sel));
    if (sel != 16'd0 && !$onehot(sel)) mismatch($sformatf("sel %h not one-hot", sel));
    if (ref_vref1 && ref_vcm) mismatch("ref_vref1 and ref_vcm both high");
    if (valid && !hold) mismatch("valid without hold");
    if (pd && (busy || valid || frame)) mismatch("busy, valid or frame while pd");
  endtask

  function automatic string show();
    return $sformatf("pd=%b sel=%h reset=%b sample=%b wide=%b hold=%b vref1=%b vcm=%b valid=%b frame=%b busy=%b",
                     pd, sel, reset, sample, sample_wide, hold, ref_vref1, ref_vcm, valid, frame, busy);
  endfunction

  // expected outputs
  task automatic expect_tick(input integer half, input integer tick);
    logic [25:0] want;
    want = {1'b0, 16'd1 << (half / 2), tick >= 1 && tick <= 6, tick >= 1 && tick <= 7, tick <= 8,
            tick >= 8, tick != 0 && half % 2 == 0, tick != 0 && half % 2 == 1, tick == 15,
            half == 0, 1'b1};
    if (outputs !== want) mismatch($sformatf("half %0d tick %0d: %s", half, tick, show()));
  endtask

  task automatic expect_held(input integer half, input bit is_held);
    logic [25:0] want;
    want = {1'b0, 16'd1 << (half / 2), 1'b0, 1'b0, 1'b0, 1'b1, half % 2 == 0, half % 2 == 1, is_held,
            is_held && half == 0, 1'b1};
    if (outputs !== want)
      mismatch($sformatf("%s of half %0d: %s", is_held ? "hold" : "idle tick", half, show()));
  endtask

  task automatic expect_rest(input bit powered_down);
    logic [25:0] want;
    want = {powered_down, 16'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, !powered_down};
    if (outputs !== want)
      mismatch($sformatf("%s: %s", powered_down ? "power-down" : "wake count or wait", show()));
  endtask

  // tester records, one row a half
  integer record = 0;
  integer record_half = 0;
  real    half_output;

  task automatic open_record(input string plusarg);
    string path;
    if (!$value$plusargs({plusarg, "=%s"}, path)) begin
      mismatch($sformatf("+%s=FILE not given", plusarg));
      return;
    end
    record = $fopen(path, "w");
    if (record == 0) mismatch($sformatf("cannot write %s", path));
    else $fdisplay(record, "half,frame,reference,vout_v");
    record_half = 0;
  endtask

  task automatic close_record();
    if (record != 0) $fclose(record);
    record = 0;
  endtask

  // Frame and reference are taken in tick 15 and the pin just before the edge that ends it.
  task automatic take_sample();
    bit    frame_seen;
    string reference;
    frame_seen = frame;
    reference  = ref_vref1 && !ref_vcm ? "vref1" : ref_vcm && !ref_vref1 ? "vcm" : "none";
    #(HALF_PERIOD - 0.001);
    half_output = vout;
    if (record != 0) begin
      $fdisplay(record, "%0d,%0d,%s,%.9f", record_half, frame_seen, reference, half_output);
      record_half = record_half + 1;
    end
  endtask

  // Checks the 16 ticks of one half, the current cycle being tick 0, and leaves tick 15 current.
  // An input can be changed at a given tick on the way.
  integer strobe_tick = -1;
  integer strobe_width = 2;
  integer tm_tick = -1;
  bit     tm_level = 1'b0;

  task automatic check_half(input integer half);
    for (int tick = 0; tick < 16; tick++) begin
      expect_tick(half, tick);
      if (tick == strobe_tick) strobe = 1'b1;
      if (tick == strobe_tick + strobe_width) strobe = 1'b0;
      if (tick == tm_tick) tm = tm_level;
      if (tick < 15) step();
    end
    if (strobe_tick + strobe_width >= 15) strobe = 1'b0;
    strobe_tick = -1;
    tm_tick = -1;
    take_sample();
  endtask

  task automatic expect_wake_count();
    for (int tick = 0; tick < WAKE_TICKS; tick++) begin
      expect_rest(1'b0);
      step();
    end
  endtask

  // Waits for tick 0 of a half while the held state (or the wait) lasts.
  task automatic wait_half_start(input integer half, input bit from_wait, input integer limit);
    integer count;
    count = 0;
    while (!(sample_wide && !sample && !hold && !pd) && count < limit) begin
      if (from_wait) expect_rest(1'b0);
      else expect_held((half + 31) % 32, 1'b1);
      step();
      count = count + 1;
    end
    if (count >= limit) mismatch($sformatf("half %0d did not start within %0d cycles", half, limit));
  endtask

  task automatic pulse_strobe();
    strobe = 1'b1;
    step();
    step();
    strobe = 1'b0;
  endtask

  integer latency;

  task automatic wait_power_up();
    latency = 0;
    while (pd && latency < 6) begin
      step();
      latency = latency + 1;
    end
    if (pd) mismatch("pd still high 6 cycles after wake or tm");
  endtask

  // Power-up to the wait for the first strobe in test mode; the current cycle is the first of
  // the wait on return.
  task automatic enter_test_mode();
    tm = 1'b1;
    wait_power_up();
    expect_wake_count();
  endtask

  task automatic strobe_and_check(input integer half);
    pulse_strobe();
    wait_half_start(half, 1'b0, 4);
    check_half(half);
    step();
  endtask

  // The output must stay where it was at the end of tick 15 while the hold lasts.
  task automatic hold_for(input integer half, input integer cycles);
    for (int i = 0; i < cycles; i++) begin
      expect_held(half, 1'b1);
      if (vout - half_output > HELD_TOLERANCE_V || half_output - vout > HELD_TOLERANCE_V)
        mismatch($sformatf("hold of half %0d: output %.6f V, %.6f V at the end of tick 15", half, vout,
                           half_output));
      step();
    end
  endtask

  task automatic leave_test_mode_from_hold(input integer half);
    integer count;
    tm = 1'b0;
    count = 0;
    while (valid && count < 6) begin
      expect_held(half, 1'b1);
      step();
      count = count + 1;
    end
    expect_held(half, 1'b0);
    step();
    expect_rest(1'b1);
    step();
  endtask

  task automatic apply_reset();
    #7;
    rst_n = 1'b0;
    #1;
    if ($isunknown(outputs)) begin
      unknown_outputs = unknown_outputs + 1;
      mismatch($sformatf("unknown output straight after reset %b", outputs));
    end
    expect_rest(1'b1);
    step();
    step();
    rst_n = 1'b1;
    step();
  endtask

  task automatic field_scan(input integer halves);
    wait_power_up();
    expect_wake_count();
    for (int half = 0; half < halves; half++) begin
      check_half(half);
      step();
    end
  endtask

  initial begin
    if (!$value$plusargs("vref1=%f", vref1) || !$value$plusargs("vcm=%f", vcm)) begin
      $display("+vref1=VOLTS and +vcm=VOLTS must be given");
      $finish(0);
    end

    // reset
    begin_case();
    step();
    apply_reset();
    watching = 1'b1;
    for (int i = 0; i < 10; i++) begin
      expect_rest(1'b1);
      step();
    end
    end_case("reset: power-down at rest, no unknown output");

    // field scan, recorded as the tester takes it
    begin_case();
    open_record("field_record");
    wake = 1'b1;
    field_scan(32);
    if (latency != 3) mismatch($sformatf("wake took %0d cycles to release pd, not 3", latency));
    close_record();
    expect_held(31, 1'b0);
    step();
    for (int i = 0; i < 40; i++) begin
      expect_rest(1'b1);
      step();
    end
    end_case("field scan: wake count, 32 halves in order, valid in tick 15 only, idle tick with hold open, power-down, wake held high");

    // second scan on a new wake edge, a strobe on the way
    begin_case();
    wake = 1'b0;
    step();
    step();
    wake = 1'b1;
    step();
    wake = 1'b0;
    wait_power_up();
    expect_wake_count();
    for (int half = 0; half < 32; half++) begin
      if (half == 4) strobe_tick = 9;
      check_half(half);
      step();
    end
    expect_held(31, 1'b0);
    step();
    expect_rest(1'b1);
    step();
    end_case("field scan from a short wake pulse, a strobe in half 4 ignored");

    // test mode, single step through a whole record and the wrap
    begin_case();
    enter_test_mode();
    for (int i = 0; i < 20; i++) begin
      expect_rest(1'b0);
      step();
    end
    open_record("test_record");
    pulse_strobe();
    wait_half_start(0, 1'b1, 4);
    check_half(0);
    step();
    hold_for(0, 30);
    for (int half = 1; half < 32; half++) begin
      strobe_and_check(half);
      hold_for(half, 5);
    end
    close_record();
    strobe_and_check(0);
    hold_for(0, 5);
    end_case("test mode: one half a strobe, output held with valid high, 33rd strobe wraps to unit 0 with frame");

    // strobe during a half
    begin_case();
    strobe_and_check(1);
    hold_for(1, 3);
    pulse_strobe();
    wait_half_start(2, 1'b0, 4);
    strobe_tick = 4;
    check_half(2);
    step();
    hold_for(2, 40);
    pulse_strobe();
    wait_half_start(3, 1'b0, 4);
    strobe_tick = 14;
    check_half(3);
    step();
    hold_for(3, 40);
    strobe_and_check(4);
    hold_for(4, 3);
    end_case("test mode: strobe during a half, early or in its last ticks, dropped");

    // bouncing strobe
    begin_case();
    fork
      begin
        strobe = 1'b1;
        #62.5 strobe = 1'b0;
        #125 strobe = 1'b1;
        #62.5 strobe = 1'b0;
      end
    join_none
    wait_half_start(5, 1'b0, 4);
    check_half(5);
    step();
    hold_for(5, 40);
    fork
      begin
        strobe = 1'b1;
        #62.5 strobe = 1'b0;
        #62.5 strobe = 1'b1;
        #62.5 strobe = 1'b0;
      end
    join_none
    wait_half_start(6, 1'b0, 4);
    check_half(6);
    step();
    hold_for(6, 40);
    end_case("test mode: two strobe edges 188 ns or 125 ns apart advance one half");

    // leave test mode from the hold
    begin_case();
    leave_test_mode_from_hold(6);
    for (int i = 0; i < 20; i++) begin
      expect_rest(1'b1);
      step();
    end
    end_case("test mode left from the hold: idle tick, then power-down");

    // strobe during the wake count
    begin_case();
    tm = 1'b1;
    wait_power_up();
    for (int tick = 0; tick < WAKE_TICKS; tick++) begin
      expect_rest(1'b0);
      if (tick == 0 || tick == WAKE_TICKS - 2) strobe = 1'b1;
      if (tick == 1 || tick == WAKE_TICKS - 1) strobe = 1'b0;
      step();
    end
    for (int i = 0; i < 40; i++) begin
      expect_rest(1'b0);
      step();
    end
    pulse_strobe();
    wait_half_start(0, 1'b1, 4);
    check_half(0);
    step();
    hold_for(0, 5);
    end_case("test mode: strobes early and late in the wake count dropped");

    // leave test mode during a half
    begin_case();
    strobe_and_check(1);
    pulse_strobe();
    wait_half_start(2, 1'b0, 4);
    tm_tick = 2;
    tm_level = 1'b0;
    check_half(2);
    step();
    expect_held(2, 1'b0);
    step();
    for (int i = 0; i < 10; i++) begin
      expect_rest(1'b1);
      step();
    end
    end_case("test mode left during a half: the half ends, idle tick, power-down");

    // test mode entered mid-scan
    begin_case();
    wake = 1'b1;
    wait_power_up();
    wake = 1'b0;
    expect_wake_count();
    for (int half = 0; half < 10; half++) begin
      if (half == 9) begin
        tm_tick = 3;
        tm_level = 1'b1;
      end
      check_half(half);
      step();
    end
    expect_wake_count();
    for (int i = 0; i < 10; i++) begin
      expect_rest(1'b0);
      step();
    end
    pulse_strobe();
    wait_half_start(0, 1'b1, 4);
    check_half(0);
    step();
    hold_for(0, 5);
    strobe_and_check(1);
    hold_for(1, 5);
    end_case("test mode entered mid-scan: the half ends, restart at unit 0 Vref1");

    // reset in test mode
    begin_case();
    strobe_and_check(2);
    pulse_strobe();
    wait_half_start(3, 1'b0, 4);
    for (int tick = 0; tick < 5; tick++) step();
    apply_reset();
    for (int i = 0; i < 2; i++) begin
      expect_rest(1'b1);
      step();
    end
    wait_power_up();
    expect_wake_count();
    for (int i = 0; i < 5; i++) begin
      expect_rest(1'b0);
      step();
    end
    pulse_strobe();
    wait_half_start(0, 1'b1, 4);
    check_half(0);
    step();
    hold_for(0, 5);
    leave_test_mode_from_hold(0);
    end_case("rst_n mid-half in test mode: pd at once, restart at unit 0 Vref1");

    // reset during a field scan
    begin_case();
    wake = 1'b1;
    wait_power_up();
    wake = 1'b0;
    expect_wake_count();
    for (int half = 0; half < 11; half++) begin
      check_half(half);
      step();
    end
    for (int tick = 0; tick < 6; tick++) step();
    apply_reset();
    for (int i = 0; i < 10; i++) begin
      expect_rest(1'b1);
      step();
    end
    wake = 1'b1;
    field_scan(32);
    wake = 1'b0;
    expect_held(31, 1'b0);
    step();
    expect_rest(1'b1);
    step();
    end_case("rst_n mid-half in a field scan: pd at once, next scan starts at unit 0 Vref1");

    // invariants over the whole run
    begin_case();
    if (unknown_outputs != 0) mismatch($sformatf("%0d cycles with an unknown output", unknown_outputs));
    end_case("no unknown output after reset");

    $display("cases_passed = %0d", passed);
    $display("cases_failed = %0d", failed);
    $display("done");
    $finish(0);
  end

endmodule
