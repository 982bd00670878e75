module iw_strobe (
  input  logic CK,
  input  logic MODE,
  input  logic RST_N,
  input  logic GOOD,
  output logic EN,
  output logic HELD,
  output logic RUN
);

  logic mode_latched;
  logic strobing;
  logic sample;

  // MODE is a static strap, read only while in reset
  always_latch
    if (!RST_N)
      mode_latched <= MODE;

  assign strobing = mode_latched & RST_N;
  assign RUN = strobing;

  // sampled at the end of the window; set while not strobing, so release hands the timer a 1
  always_ff @(negedge CK or negedge strobing)
    if (!strobing)
      sample <= 1'b1;
    else
      sample <= GOOD;

  assign EN = ~strobing | CK;

  // and-or form: GOOD = sample = 1 as strobing begins keeps HELD at 1 with no hazard
  assign HELD = sample & (GOOD | strobing);

endmodule
