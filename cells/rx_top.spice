* Cobafer receiver front end
.subckt rx_top rf_p rf_n lo_0 lo_90 lo_180 lo_270 fb_en if_ip if_in if_qp if_qn vdd vss
.include rx_netlist.spice
.ends rx_top
