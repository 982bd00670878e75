`timescale 1ns / 1ps

module iw_analog_model (
  input  logic EN,
  input  logic HELD,
  input  logic RUN,
  output logic CK,
  output logic GOOD,
  output logic RST_N
);

  // evaluation grid
  localparam realtime STEP = 100;

  // supply in mV, set by the bench
  real vdd = 0;

  // trips with the hysteresis edge that HELD selects
  real trip_fall = 950;
  real trip_rise = 1025;
  // OK: the always-on lockout of iw_vref
  real ok_level = 700;

  // iw_osc and the string, per corner; the sample at the end of a window is valid
  realtime off_phase = 900_000;
  realtime window = 65_000;
  realtime settle = 64_000;
  realtime release_delay = 18_000;
  // GOOD holds this long after EN falls (the comparator's weak pull-up)
  realtime good_hold = 20;

  realtime woke_at = 0;
  realtime slept_at = 0;
  realtime run_at = 0;
  realtime both_at = 0;
  logic decision = 0;
  logic ok = 0;
  logic done = 0;
  logic both = 0;

  initial begin
    CK = 0;
    GOOD = 0;
  end

  always @(EN) begin
    if (EN === 1'b1) begin
      woke_at = $realtime;
      decision = 0;
    end else begin
      slept_at = $realtime;
    end
    compare();
  end

  always @(HELD) begin
    compare();
    timer();
  end

  always @(RUN) begin
    if (RUN === 1'b1)
      run_at = $realtime;
    else
      CK = 0;
  end

  always #(STEP) begin
    compare();
    timer();
    oscillate();
  end

  // an unsettled comparator drives x; once settled it resolves from bad, since the string
  // is cut at its VSS end, and holds its last decision where the edge is unknown
  task automatic compare();
    ok = vdd > ok_level;
    if (EN !== 1'b1) begin
      if ($realtime - slept_at >= good_hold)
        GOOD = 0;
    end else if ($realtime - woke_at < settle) begin
      GOOD = 1'bx;
    end else begin
      if (HELD === 1'b1)
        decision = vdd > trip_fall;
      else if (HELD === 1'b0)
        decision = vdd > trip_rise;
      else if (vdd > trip_rise)
        decision = 1;
      else if (vdd <= trip_fall)
        decision = 0;
      GOOD = decision;
    end
  endtask

  // DONE rises a release delay after HELD and OK are both 1, and falls at once
  task automatic timer();
    logic now_both;
    ok = vdd > ok_level;
    now_both = (HELD === 1'b1) && ok;
    if (now_both && !both)
      both_at = $realtime;
    both = now_both;
    done = both && ($realtime - both_at >= release_delay);
  endtask

  task automatic oscillate();
    realtime phase;
    if (RUN === 1'b1) begin
      phase = $realtime - run_at;
      while (phase >= off_phase + window)
        phase = phase - (off_phase + window);
      CK = phase >= off_phase;
    end else begin
      CK = 0;
    end
  endtask

  assign #2 RST_N = HELD & done & ok;

endmodule
