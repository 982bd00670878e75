`timescale 1ns / 1ps

module tb_strobe;

  logic MODE;
  wire CK, GOOD, RST_N, EN, HELD, RUN;

  iw_strobe dut (.CK(CK), .MODE(MODE), .RST_N(RST_N), .GOOD(GOOD),
                 .EN(EN), .HELD(HELD), .RUN(RUN));
  iw_analog_model analog (.EN(EN), .HELD(HELD), .RUN(RUN),
                          .CK(CK), .GOOD(GOOD), .RST_N(RST_N));

  integer failures = 0;
  integer case_failures;
  string case_name = "start";

  // reference: the mode table of the plan, written as a state table
  logic ref_mode, ref_sample;
  wire ref_strobing = ref_mode & RST_N;
  always @* if (RST_N === 1'b0) ref_mode = MODE;
  always @(negedge CK or negedge ref_strobing)
    if (ref_strobing !== 1'b1) ref_sample <= 1'b1;
    else ref_sample <= GOOD;
  wire ref_en = ref_strobing ? CK : 1'b1;
  wire ref_held = ref_strobing ? ref_sample : GOOD;
  wire ref_run = ref_strobing;

  task automatic fail(input string what);
    failures = failures + 1;
    case_failures = case_failures + 1;
    if (failures <= 20)
      $display("FAIL %s at %0.1f us: %s", case_name, $realtime / 1000, what);
  endtask

  // outputs against the reference, between the model's grid points; one failure an episode
  logic wrong_outputs = 0, held_unknown = 0, reset_unknown = 0;
  initial begin
    #1050;
    forever begin
      if ({EN, HELD, RUN} !== {ref_en, ref_held, ref_run}) begin
        if (!wrong_outputs)
          fail($sformatf("EN HELD RUN = %b%b%b, reference %b%b%b",
                         EN, HELD, RUN, ref_en, ref_held, ref_run));
        wrong_outputs = 1;
      end else begin
        wrong_outputs = 0;
      end
      // GOOD unknown must never reach HELD while released
      if (RST_N === 1'b1 && HELD !== 1'b1 && HELD !== 1'b0) begin
        if (!held_unknown) fail("HELD unknown while released");
        held_unknown = 1;
      end else begin
        held_unknown = 0;
      end
      if (RST_N !== 1'b1 && RST_N !== 1'b0) begin
        if (!reset_unknown) fail("RST_N unknown");
        reset_unknown = 1;
      end else begin
        reset_unknown = 0;
      end
      #100;
    end
  end

  // the cases take 65 ms; a bench that stalls fails
  initial begin
    #(200_000_000);
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

  // a window shorter than the string's settling would sample an unknown
  always @(negedge CK)
    if (RUN === 1'b1 && GOOD !== 1'b0 && GOOD !== 1'b1)
      fail("GOOD unknown at the end of a window");

  integer rst_rises = 0;
  integer rst_falls = 0;
  integer ck_rises = 0;
  realtime rst_rose_at = 0;
  realtime rst_fell_at = 0;
  always @(posedge RST_N) begin rst_rises++; rst_rose_at = $realtime; end
  always @(negedge RST_N) begin rst_falls++; rst_fell_at = $realtime; end
  always @(posedge CK) ck_rises++;

  task automatic corner(input string name);
    if (name == "slow") begin
      analog.off_phase = 5_000_000; analog.window = 65_000; analog.settle = 64_000;
    end else if (name == "fast") begin
      analog.off_phase = 200_000; analog.window = 27_000; analog.settle = 26_000;
    end else begin
      analog.off_phase = 900_000; analog.window = 45_000; analog.settle = 44_000;
    end
  endtask

  task automatic begin_case(input string name, input logic mode);
    case_name = name;
    case_failures = 0;
    analog.vdd = 0;
    #(10_000);
    MODE = mode;
    #(100_000);
    if (RST_N !== 1'b0) fail("not in reset at 0 V");
  endtask

  task automatic end_case();
    $display("case %s: %0d failures", case_name, case_failures);
  endtask

  // the supply in steps of the model's grid, at a slope in mV/us
  task automatic slope_to(input real target, input real mv_per_us);
    real step;
    step = mv_per_us / 10;
    while (analog.vdd < target - step / 2 || analog.vdd > target + step / 2) begin
      analog.vdd = analog.vdd < target ? analog.vdd + step : analog.vdd - step;
      #(100);
    end
    analog.vdd = target;
  endtask

  // the time the supply passes a level on its way to target
  task automatic slope_through(input real target, input real mv_per_us, input real level,
                               output realtime passed);
    real step;
    logic above;
    step = mv_per_us / 10;
    above = analog.vdd > level;
    passed = -1;
    while (analog.vdd < target - step / 2 || analog.vdd > target + step / 2) begin
      analog.vdd = analog.vdd < target ? analog.vdd + step : analog.vdd - step;
      if ((analog.vdd > level) != above && passed < 0)
        passed = $realtime;
      #(100);
    end
    analog.vdd = target;
  endtask

  task automatic expect_release(input realtime from, input realtime most);
    realtime limit;
    limit = from + most;
    while (RST_N !== 1'b1 && $realtime < limit) #(100);
    if (RST_N !== 1'b1)
      fail($sformatf("not released %0.1f us after %0.1f us", most / 1000, from / 1000));
  endtask

  task automatic expect_reset(input realtime from, input realtime most);
    realtime limit;
    limit = from + most;
    while (RST_N !== 1'b0 && $realtime < limit) #(100);
    if (RST_N !== 1'b0)
      fail($sformatf("not reset %0.1f us after %0.1f us", most / 1000, from / 1000));
  endtask

  // the power-up of every case: 10 us ramp to 1.2 V, released by the timer
  task automatic power_up(output realtime passed);
    slope_through(1200, 120, analog.trip_rise, passed);
    expect_release(passed, analog.release_delay + 1_000);
  endtask

  realtime t, t_ref;
  integer ck_before, rises_before, falls_before;

  initial begin
    MODE = 0;

    // MODE = 0: pass-through, no strobe, no clock
    begin_case("mode0_passthrough", 0);
    ck_before = ck_rises;
    power_up(t);
    if (rst_rose_at - t < analog.release_delay)
      fail("released before the release delay");
    slope_through(900, 100, analog.trip_fall, t);
    expect_reset(t, 1_000);
    slope_to(1200, 100);
    expect_release($realtime, analog.release_delay + 1_000);
    #(3_000_000);
    if (ck_rises != ck_before) fail("CK ran in MODE = 0");
    if (RUN !== 1'b0 || EN !== 1'b1) fail("RUN or EN wrong in MODE = 0");
    end_case();

    // S1: power-up and recovery in MODE = 1 need no clock
    begin_case("S1_powerup_recovery", 1);
    corner("typ");
    ck_before = ck_rises;
    power_up(t);
    if (ck_rises != ck_before) fail("CK ran before the first release");
    #(2_500_000);
    slope_to(800, 100);
    expect_reset($realtime, analog.off_phase + analog.window + 1_000);
    #(50_000);
    ck_before = ck_rises;
    slope_through(1200, 100, analog.trip_rise, t);
    expect_release(t, analog.settle + analog.release_delay + 1_000);
    if (ck_rises != ck_before) fail("CK ran between the reset and the release");
    end_case();

    // S2: HELD selects the low edge, so a sag between the trips keeps the node released
    begin_case("S2_between_trips", 1);
    corner("typ");
    power_up(t);
    falls_before = rst_falls;
    ck_before = ck_rises;
    slope_to(1000, 1);
    #(4 * (analog.off_phase + analog.window));
    if (rst_falls != falls_before) fail("released node reset between the trips");
    if (ck_rises - ck_before < 4) fail("fewer than four strobes");
    // and a node held in reset stays in reset between the trips
    slope_to(900, 100);
    expect_reset($realtime, analog.off_phase + analog.window + 1_000);
    #(100_000);
    rises_before = rst_rises;
    slope_to(1000, 100);
    #(4 * (analog.off_phase + analog.window));
    if (rst_rises != rises_before) fail("node in reset released between the trips");
    end_case();

    // T1: a sag at 1 mV/us and a parked supply are reset within one period plus one window
    foreach_corner_t1("typ");
    foreach_corner_t1("slow");
    foreach_corner_t1("fast");

    // T2: one rising edge of RST_N per release in MODE = 1
    begin_case("T2_one_edge", 1);
    corner("fast");
    rises_before = rst_rises;
    power_up(t);
    #(5 * (analog.off_phase + analog.window));
    if (rst_rises - rises_before != 1)
      fail($sformatf("%0d rising edges at power-up", rst_rises - rises_before));
    slope_to(800, 100);
    expect_reset($realtime, analog.off_phase + analog.window + 1_000);
    rises_before = rst_rises;
    slope_to(1200, 100);
    #(5 * (analog.off_phase + analog.window));
    if (rst_rises - rises_before != 1)
      fail($sformatf("%0d rising edges at recovery", rst_rises - rises_before));
    end_case();

    // T3: a window that sags and recovers while GOOD is unknown; MODE ignored while released
    begin_case("T3_unknown_and_mode", 1);
    corner("slow");
    power_up(t);
    falls_before = rst_falls;
    t = $realtime;
    while (CK !== 1'b1 && $realtime < t + analog.off_phase + analog.window) #(100);
    if (CK !== 1'b1) fail("no window");
    #(10_000);
    slope_to(800, 100);
    #(20_000);
    slope_to(1200, 100);
    while (CK !== 1'b0) #(100);
    #(2 * (analog.off_phase + analog.window));
    if (rst_falls != falls_before) fail("a sag healed within the settling reset the node");
    MODE = 0;
    #(2 * (analog.off_phase + analog.window));
    if (RUN !== 1'b1) fail("MODE = 0 while released stopped the strobe");
    slope_through(800, 100, analog.trip_fall, t);
    expect_reset(t, analog.off_phase + analog.window + 1_000);
    slope_to(1200, 100);
    expect_release($realtime, analog.settle + analog.release_delay + 1_000);
    ck_before = ck_rises;
    MODE = 1;
    #(3 * 1_000_000);
    if (RUN !== 1'b0 || EN !== 1'b1) fail("MODE = 1 while released started the strobe");
    if (ck_rises != ck_before) fail("CK ran after MODE = 1 while released");
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

  task automatic foreach_corner_t1(input string name);
    realtime passed;
    begin_case({"T1_sag_", name}, 1);
    corner(name);
    power_up(passed);
    #(analog.off_phase / 3);
    // parked above OK's level, so only the strobe can reset the node
    slope_through(800, 1, analog.trip_fall, passed);
    expect_reset(passed, analog.off_phase + analog.window + 200);
    if (rst_fell_at < passed) fail("reset before the trip");
    end_case();
    begin_case({"T1_parked_", name}, 1);
    corner(name);
    power_up(passed);
    #(analog.off_phase / 2);
    slope_through(800, 100, analog.trip_fall, passed);
    expect_reset(passed, analog.off_phase + analog.window + 200);
    end_case();
  endtask

endmodule
