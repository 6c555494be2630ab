Cobafer common-mode loop stability, equal current steps at all four HPF outputs

* 20 uA into each HPF output at 300 ns
istep_ip 0 y_ip pwl(0 0 300n 0 301n 20u)
istep_in 0 y_in pwl(0 0 300n 0 301n 20u)
istep_qp 0 y_qp pwl(0 0 300n 0 301n 20u)
istep_qn 0 y_qn pwl(0 0 300n 0 301n 20u)

.control
set step_file = rx_step_cm.txt
.endc
.include $ROOT/benches/rx_step_bench.spice
.end
