// Calibration logic testbench
`timescale 1ns / 1ps

module ludvane_logic_tb;

  localparam int EXPECTED_CYCLES = 21;
  localparam int CYCLE_LIMIT = 32;

  logic       cal_clk = 1'b0;
  logic       rst_n;
  logic       cal_req = 1'b0;
  logic       cmp_out = 1'b0;
  logic [1:0] deemph = 2'd0;
  logic [5:0] applied_p, applied_n, trial_p, trial_n;
  logic       cal_en_p, cal_en_n, sel_mid, cmp_en, vref_en, cal_done, cal_err;
  logic [2:0] post;

  int passed = 0;
  int failed = 0;
  int unknown_after_reset = 0;
  int unknown_in_search = 0;
  int worst_cycles = 0;

  // Replica and comparator model
  // zq_mode 0 is a normal 600 ohm, 1 an open zq pin, 2 a zq pin shorted to vss.
  // The PMOS replica is too strong above target_p, the pull-down too weak
  // below target_n.
  int  zq_mode = 0;
  real target_p = 17.4;
  real target_n = 22.6;

  ludvane_ctrl dut (
    .cal_clk   (cal_clk),
    .rst_n     (rst_n),
    .cal_req   (cal_req),
    .cmp_out   (cmp_out),
    .deemph    (deemph),
    .applied_p (applied_p),
    .applied_n (applied_n),
    .trial_p   (trial_p),
    .trial_n   (trial_n),
    .cal_en_p  (cal_en_p),
    .cal_en_n  (cal_en_n),
    .sel_mid   (sel_mid),
    .cmp_en    (cmp_en),
    .vref_en   (vref_en),
    .cal_done  (cal_done),
    .cal_err   (cal_err),
    .post      (post)
  );

  // Run the 100 MHz calibration clock
  always #5 cal_clk = ~cal_clk;

  // Decide in the low half of the cycle
  // A compare made with the replica, the reference or the wrong half
  // disabled returns x, so that misuse shows up in the codes.
  function automatic logic decide();
    if (!vref_en)
      return 1'bx;
    if (!sel_mid) begin
      if (!cal_en_p || cal_en_n)
        return 1'bx;
      case (zq_mode)
        1:       return 1'b1;
        2:       return 1'b0;
        default: return $itor(trial_p) > target_p;
      endcase
    end
    if (!cal_en_p || !cal_en_n)
      return 1'bx;
    return $itor(trial_n) < target_n;
  endfunction

  always @(negedge cal_clk)
    if (cmp_en)
      cmp_out <= decide();

  // Record a check
  task automatic check(input string label, input bit ok);
    if (ok) begin
      passed++;
      $display("pass: %s", label);
    end else begin
      failed++;
      $display("FAIL: %s", label);
    end
  endtask

  // Count unknown output bits
  function automatic int unknown_bits();
    logic [33:0] outputs;
    int count;
    outputs = {applied_p, applied_n, trial_p, trial_n, cal_en_p, cal_en_n, sel_mid,
               cmp_en, vref_en, cal_done, cal_err, post};
    count = 0;
    for (int i = 0; i < 34; i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  // Compare every output with its reset value
  function automatic bit at_reset_values();
    return applied_p === 6'd32 && applied_n === 6'd32 && trial_p === 6'd32 &&
           trial_n === 6'd32 && cal_en_p === 1'b0 && cal_en_n === 1'b0 &&
           sel_mid === 1'b0 && cmp_en === 1'b0 && vref_en === 1'b0 &&
           cal_done === 1'b0 && cal_err === 1'b0;
  endfunction

  // Run one calibration and follow it edge by edge
  // request 0 drops cal_req after four cycles, 1 holds it high to the end,
  // 2 drops it and raises it again in the PMOS search, 3 in the NMOS search.
  task automatic calibrate(input string label, input int request, input bit expect_err,
                           input logic [5:0] expect_p, input logic [5:0] expect_n);
    logic [5:0] old_p, old_n, pmos_code;
    logic       old_done;
    string      trace;
    int         cycles;
    bit         seen_low;
    bit         enables_ok, codes_ok;

    old_p = applied_p;
    old_n = applied_n;
    old_done = cal_done;
    trace = "";
    enables_ok = 1'b1;
    codes_ok = 1'b1;
    seen_low = 1'b0;
    pmos_code = 'x;

    @(posedge cal_clk);
    #3 cal_req = 1'b1;
    cycles = 0;
    while (cycles < 40 && !(seen_low && cal_done === 1'b1)) begin
      @(posedge cal_clk);
      #1 cycles++;
      if (request != 1 && cycles == 4)
        cal_req = 1'b0;
      if (request == 2 && (cycles == 8 || cycles == 10))
        cal_req = (cycles == 8);
      if (request == 3 && (cycles == 15 || cycles == 16))
        cal_req = (cycles == 15);

      // Enables follow the step
      if (cycles <= 2) begin
        if (cal_en_p !== 1'b0 || cmp_en !== 1'b0 || vref_en !== 1'b0 || cal_done !== old_done)
          enables_ok = 1'b0;
      end else if (cycles <= 20) begin
        if (cal_en_p !== 1'b1 || cmp_en !== 1'b1 || vref_en !== 1'b1 ||
            sel_mid !== (cycles >= 13) || cal_en_n !== (cycles >= 13) ||
            cal_done !== 1'b0 || cal_err !== 1'b0)
          enables_ok = 1'b0;
      end
      if (cal_done === 1'b0)
        seen_low = 1'b1;

      // Codes follow the search
      if (cycles == 3 && (trial_p !== 6'd32 || trial_n !== 6'd32))
        codes_ok = 1'b0;
      if (cycles == 12)
        pmos_code = trial_p;
      if (cycles >= 13 && cycles <= 21 && trial_p !== pmos_code)
        codes_ok = 1'b0;
      if (cycles < 21 && (applied_p !== old_p || applied_n !== old_n))
        codes_ok = 1'b0;
      trace = {trace, $sformatf(" %0d/%0d", trial_p, trial_n)};
    end

    $display("%s: trial codes by cycle%s", label, trace);
    $display("%s: cal_req to cal_done: %0d cycles", label, cycles);
    if (cycles > worst_cycles)
      worst_cycles = cycles;

    check({label, ": cal_done low then high"}, seen_low && cal_done === 1'b1);
    check({label, ": cycle count"}, cycles == EXPECTED_CYCLES && cycles <= CYCLE_LIMIT);
    check({label, ": enables by step"}, enables_ok);
    check({label, ": trial and applied codes by step"}, codes_ok);
    check({label, ": final PMOS trial code"}, trial_p === expect_p);
    check({label, ": final NMOS trial code"}, trial_n === expect_n);
    check({label, ": cal_err"}, cal_err === expect_err);
    if (expect_err)
      check({label, ": applied codes kept"}, applied_p === old_p && applied_n === old_n);
    else
      check({label, ": applied codes taken"}, applied_p === expect_p && applied_n === expect_n);
    check({label, ": replica, reference and comparator off"},
          cal_en_p === 1'b0 && cal_en_n === 1'b0 && sel_mid === 1'b0 &&
          cmp_en === 1'b0 && vref_en === 1'b0);

    // Stay idle afterwards
    repeat (30) @(posedge cal_clk);
    #1;
    check({label, ": no second search"},
          cal_done === 1'b1 && cmp_en === 1'b0 && cal_err === expect_err);
    cal_req = 1'b0;
    repeat (5) @(posedge cal_clk);
  endtask

  initial begin
    // Reset without a clock edge
    // A variable initialiser makes no event, so reset is asserted at 1 ns.
    #1 rst_n = 1'b0;
    #1;
    unknown_after_reset = unknown_bits();
    check("reset values before the first clock edge", at_reset_values());

    // Hold reset across a clock edge
    #14;
    unknown_after_reset += unknown_bits();
    check("reset values held across a clock edge", at_reset_values());

    // Release reset between edges
    #5 rst_n = 1'b1;
    repeat (3) @(posedge cal_clk);
    #1;
    unknown_after_reset += unknown_bits();
    check("no unknown output after reset", unknown_after_reset == 0);
    check("reset values held after release", at_reset_values());

    // Decode every de-emphasis setting
    for (int setting = 0; setting < 4; setting++) begin
      deemph = setting[1:0];
      #1;
      check($sformatf("setting %0d gives post %b", setting, post),
            post === (setting == 0 ? 3'b000 : setting == 1 ? 3'b100 :
                      setting == 2 ? 3'b110 : 3'b111));
    end

    // Normal search, both halves
    calibrate("normal", 0, 1'b0, 6'd17, 6'd22);

    // Second search with new targets
    target_p = 45.2;
    target_n = 8.7;
    calibrate("second", 0, 1'b0, 6'd45, 6'd8);

    // Open zq pin
    zq_mode = 1;
    calibrate("zq open", 0, 1'b1, 6'd0, 6'd8);

    // Search after an error clears cal_err
    zq_mode = 0;
    target_p = 30.5;
    target_n = 33.5;
    calibrate("after error", 0, 1'b0, 6'd30, 6'd33);

    // Shorted zq pin
    zq_mode = 2;
    calibrate("zq shorted", 0, 1'b1, 6'd63, 6'd33);

    // Pull-down out of range
    zq_mode = 0;
    target_p = 20.5;
    target_n = 70.0;
    calibrate("pull-down too weak", 0, 1'b1, 6'd20, 6'd63);
    target_n = -1.0;
    calibrate("pull-down too strong", 0, 1'b1, 6'd20, 6'd0);

    // Valid code 0 in both halves
    target_p = 0.5;
    target_n = 0.5;
    calibrate("valid code 0", 0, 1'b0, 6'd0, 6'd0);

    // Requests during a search
    target_p = 12.3;
    target_n = 50.9;
    calibrate("cal_req held high", 1, 1'b0, 6'd12, 6'd50);
    target_p = 27.7;
    target_n = 19.1;
    calibrate("cal_req pulsed in PMOS search", 2, 1'b0, 6'd27, 6'd19);
    target_p = 5.5;
    target_n = 60.2;
    calibrate("cal_req pulsed in NMOS search", 3, 1'b0, 6'd5, 6'd60);

    // Reset in the middle of a search
    target_p = 40.5;
    target_n = 40.5;
    @(posedge cal_clk);
    #3 cal_req = 1'b1;
    repeat (15) @(posedge cal_clk);
    #1 check("search running before the reset", sel_mid === 1'b1 && cmp_en === 1'b1);
    #3 rst_n = 1'b0;
    #1;
    unknown_in_search = unknown_bits();
    check("reset during a search", at_reset_values());
    cal_req = 1'b0;
    #6;
    unknown_in_search += unknown_bits();
    check("reset values held across a clock edge in a search", at_reset_values());
    #6 rst_n = 1'b1;
    repeat (3) @(posedge cal_clk);
    #1;
    unknown_in_search += unknown_bits();
    check("no unknown output after reset during a search", unknown_in_search == 0);
    check("idle after reset during a search", at_reset_values());
    unknown_after_reset += unknown_in_search;
    calibrate("after reset", 0, 1'b0, 6'd40, 6'd40);

    $display("longest cal_req to cal_done: %0d cycles (limit %0d)", worst_cycles, CYCLE_LIMIT);
    $display("unknown output bits after reset: %0d", unknown_after_reset);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #100000;
    $display("FAIL: time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
