Cobafer loop stability, differential current step at the I outputs of the HPF

* 20 uA into y_ip and out of y_in at 300 ns
istep_p 0 y_ip pwl(0 0 300n 0 301n 20u)
istep_n y_in 0 pwl(0 0 300n 0 301n 20u)

.control
set step_file = rx_step.txt
.endc
.include $ROOT/benches/rx_step_bench.spice
.end
