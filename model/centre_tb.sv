// Loop figures at one corner, for choosing the design centre
module centre_tb;
  cobafer_rx rx();
  string path, corner;

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "centre_tb: no +params=FILE");
    if (!$value$plusargs("corner=%s", corner)) corner = "unknown";
    rx.load(path);
    $display("%-10s T0=%5.1f A0=%5.1f dB open20=%5.1f dB closed50=%5.2f dB rejection=%5.1f dB edges=%4.2f/%4.2f MHz peak=%4.2f dB limit50=%4.2f dB",
             corner, rx.t_zero(), rx.gain_closed_db(0.05e6), rx.gain_open_db(20e6),
             rx.gain_closed_db(50e6), rx.gain_closed_db(1e6) - rx.gain_closed_db(50e6),
             rx.channel_edge(-1.0) / 1e6, rx.channel_edge(1.0) / 1e6,
             rx.channel_peak_db() - rx.gain_closed_db(0.05e6), rx.out_of_channel_db(50e6));
    $finish;
  end
endmodule
