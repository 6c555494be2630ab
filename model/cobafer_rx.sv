// Real-number model of the Cobafer receiver. The loop equations follow sections IV-A and IV-B
// of the active feedback receiver paper: a forward transconductor into a current-commutating
// quad and TIA, and a feedback transconductor whose current the HPF passes back through the
// up quad onto the RF node. Block parameters come from a file of "name value" lines, which is
// written from block simulations at one corner.
module cobafer_rx;
  import cobafer_complex::*;

  localparam real F_LO = 2.4e9;

  // 25% four-phase current conversion, one way
  localparam real A_MIX = 0.450158;

  // Block parameters
  real gm_lna;      // S, one LNA unit from the port, input divider included
  real gm_fb;       // S, one feedback unit, input divider included
  real rf;          // Ohm, TIA feedback resistor
  real a_tia;       // TIA inverter voltage gain
  real f_tia;       // Hz, TIA transimpedance pole
  real r_sw;        // Ohm, quad switch
  real r_o;         // Ohm, RF node resistance
  real c_o;         // F, RF node capacitance
  real share_hpf;   // share of feedback current that the clocked HPF passes on
  real f_hpf;       // Hz, zero of the clocked HPF
  real r_x_off;     // Ohm, HPF node resistance with the feedback units off
  real c_hpf;       // F, HPF series capacitor
  real rotation;    // share k of the other IF pair into each TIA input
  real lead;        // s, LO of the up quad ahead of that of the down quad

  int loaded;

  task automatic set(input string name, input real value);
    // Icarus cannot use strings as case labels
    if (name == "gm_lna") gm_lna = value;
    else if (name == "gm_fb") gm_fb = value;
    else if (name == "rf") rf = value;
    else if (name == "a_tia") a_tia = value;
    else if (name == "f_tia") f_tia = value;
    else if (name == "r_sw") r_sw = value;
    else if (name == "r_o") r_o = value;
    else if (name == "c_o") c_o = value;
    else if (name == "share_hpf") share_hpf = value;
    else if (name == "f_hpf") f_hpf = value;
    else if (name == "r_x_off") r_x_off = value;
    else if (name == "c_hpf") c_hpf = value;
    else if (name == "rotation") rotation = value;
    else if (name == "lead") lead = value;
    else $fatal(1, "cobafer_rx: unknown parameter %s", name);
    loaded++;
  endtask

  task automatic load(input string path);
    int fd, n;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cobafer_rx: cannot open %s", path);
    loaded = 0;
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f\n", name, value);
      if (n != 2) $fatal(1, "cobafer_rx: unreadable line in %s", path);
      set(name, value);
    end
    $fclose(fd);
    if (loaded != 14) $fatal(1, "cobafer_rx: %s sets %0d of the 14 parameters", path, loaded);
  endtask

  // Rotation network: each TIA input takes k of the other pair's output, so I + jQ turns by
  // atan(k) and grows by sqrt(1 + k^2)
  function automatic cx_t turn();
    return cx(1.0, rotation);
  endfunction

  // Turn of the loop from the lead of the up quad's LO
  function automatic cx_t correction();
    return cx($cos(2.0 * PI * F_LO * lead), $sin(2.0 * PI * F_LO * lead));
  endfunction

  // TIA transimpedance with finite inverter gain, the other pair's share included
  function automatic cx_t z_tia(input real offset);
    return cmul(cdiv(cx(rf * a_tia / (1.0 + a_tia), 0.0), cx(1.0, offset / f_tia)), turn());
  endfunction

  // RF impedance seen through the down quad (eq. 3), I and Q both
  function automatic real z_rf();
    return r_sw + 2.0 * A_MIX * A_MIX * rf / (1.0 + a_tia);
  endfunction

  // LNA output and the off switches at F_LO + offset
  function automatic cx_t z_o(input real offset);
    return cdiv(cx(r_o, 0.0), cx(1.0, 2.0 * PI * (F_LO + offset) * r_o * c_o));
  endfunction

  // Idle up quad with the feedback units off: the HPF capacitor into the HPF node
  function automatic cx_t z_up_idle(input real offset);
    cx_t z_y;
    z_y = cx(r_x_off, -1.0 / (2.0 * PI * offset * c_hpf));
    return cadd(cx(r_sw, 0.0), cscale(z_y, 2.0 * A_MIX * A_MIX));
  endfunction

  function automatic cx_t parallel(input cx_t a, input cx_t b);
    return cdiv(cmul(a, b), cadd(a, b));
  endfunction

  // Share of the RF node current that reaches the down quad
  function automatic cx_t k_rf(input real offset);
    return cdiv(z_o(offset), cadd(z_o(offset), cx(z_rf(), 0.0)));
  endfunction

  function automatic cx_t k_rf_open(input real offset);
    cx_t z;
    z = parallel(z_o(offset), z_up_idle(offset));
    return cdiv(z, cadd(z, cx(z_rf(), 0.0)));
  endfunction

  function automatic cx_t h_hpf(input real offset);
    return cscale(cdiv(cx(0.0, offset / f_hpf), cx(1.0, offset / f_hpf)), share_hpf);
  endfunction

  // Forward gain, port voltage to differential I output (eq. 1 with the loop open)
  function automatic cx_t a_forward(input real offset);
    return cscale(cmul(k_rf(offset), z_tia(offset)), A_MIX * gm_lna);
  endfunction

  // Loop gain through I and Q (eq. 4)
  function automatic cx_t loop_gain(input real offset);
    return cscale(cmul(cmul(cmul(k_rf(offset), z_tia(offset)), h_hpf(offset)), correction()),
                  2.0 * A_MIX * A_MIX * gm_fb);
  endfunction

  // To of eq. 13, the loop gain at the LO without the HPF
  function automatic real t_zero();
    return 2.0 * A_MIX * A_MIX * gm_fb * share_hpf * cabs(cmul(k_rf(0.0), z_tia(0.0)));
  endfunction

  // Turn of the loop gain at the LO, in degrees
  function automatic real loop_turn_deg();
    cx_t t;
    t = cmul(cmul(k_rf(0.0), turn()), correction());
    return 180.0 / PI * $atan2(im(t), re(t));
  endfunction

  function automatic real gain_closed_db(input real offset);
    return db(cabs(cdiv(a_forward(offset), cadd(cx(1.0, 0.0), loop_gain(offset)))));
  endfunction

  // Feedback units off, so the up quad only loads the RF node
  function automatic real gain_open_db(input real offset);
    return db(cabs(cmul(k_rf_open(offset), z_tia(offset))) * A_MIX * gm_lna);
  endfunction

  // Peak closed-loop gain inside the channel, the reference of the edges
  function automatic real channel_peak_db();
    real peak;
    peak = -1.0e9;
    for (int i = -40; i <= 40; i++)
      if (gain_closed_db(i * 0.1e6) > peak) peak = gain_closed_db(i * 0.1e6);
    return peak;
  endfunction

  // -3 dB edge as a positive offset, above the LO for side +1 and below for side -1
  function automatic real channel_edge(input real side);
    real ref_db, lo, hi, mid;
    ref_db = channel_peak_db() - 3.0;
    lo = 0.1e6;
    hi = 40.0e6;
    for (int i = 0; i < 50; i++) begin
      mid = 0.5 * (lo + hi);
      if (gain_closed_db(side * mid) > ref_db) lo = mid;
      else hi = mid;
    end
    return lo;
  endfunction

  // Out-of-channel limit for an unbounded loop (eqs. 6 and 7)
  function automatic real out_of_channel_db(input real offset);
    return db(gm_lna / (gm_fb * 2.0 * A_MIX * cabs(h_hpf(offset))));
  endfunction

endmodule
