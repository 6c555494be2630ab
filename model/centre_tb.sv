// Loop figures at one corner, for choosing the design centre
module centre_tb;
  cobafer_rx rx();
  string path, corner;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "centre_tb: no +params=FILE");
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "centre_tb: no +corner=NAME");
    rx.load(path);
    $display("corner = %s", corner);
    $display("t_zero = %.3f", rx.t_zero());
    $display("loop_turn_deg = %.2f", rx.loop_turn_deg());
    $display("gain_in_channel_db = %.3f", rx.gain_closed_db(0.05e6));
    $display("gain_open_db = %.3f", rx.gain_open_db(20e6));
    $display("gain50_db = %.3f", rx.gain_closed_db(50e6));
    $display("rejection_db = %.3f", rx.gain_closed_db(1e6) - rx.gain_closed_db(50e6));
    $display("edge_low_mhz = %.3f", rx.channel_edge(-1.0) / 1e6);
    $display("edge_high_mhz = %.3f", rx.channel_edge(1.0) / 1e6);
    $display("tilt_db = %.3f", rx.gain_closed_db(2e6) - rx.gain_closed_db(-2e6));
    $display("limit50_db = %.3f", rx.out_of_channel_db(50e6));
    $finish;
  end
endmodule
