// Activity dump of the lane logic in service, a second root beside tb_logic
`default_nettype none

module service_dump;

  string       file;
  int unsigned skip_cycles;

  // The dump starts a while after ready, so the activity is that of service alone, and runs to the
  // end of the simulation because $dumpoff would write every signal as X.
  initial begin
    if (!$value$plusargs("vcd=%s", file) || !$value$plusargs("skip_cycles=%d", skip_cycles))
      $fatal(1, "service_dump needs +vcd=FILE and +skip_cycles=N");
    wait (tb_logic.ready === 1'b1);
    repeat (skip_cycles) @(posedge tb_logic.clk250);
    $dumpfile(file);
    $dumpvars(0, tb_logic.lane_logic);
  end

endmodule

`default_nettype wire
