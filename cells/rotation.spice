* Rotation of the loop gain, a share of each IF pair's output into the other pair's TIA input
* The RF node pole turns the loop gain at fLO, which tilts the channel. A current of
* k times the other pair's output into each TIA input turns the IF pair back by atan(k).
* Both ratios are of like devices, so k holds over the resistor and MIM corners.

.subckt rotation if_ip if_in if_qp if_qn tia_ip tia_in tia_qp tia_qn vss
* I from Q
xrip if_qn tia_ip vss rppd w=1u l=28.2u b=0
* 7.3 kOhm, k = Rf/Rx = 0.73, which the drawn core's RF node wants
xcip if_qn tia_ip cap_cmim w=21.2u l=21.2u
* 0.68 pF, k times Cf, so that k holds up to the TIA pole
xrin if_qp tia_in vss rppd w=1u l=28.2u b=0
xcin if_qp tia_in cap_cmim w=21.2u l=21.2u
* Q from I, crossed
xrqp if_ip tia_qp vss rppd w=1u l=28.2u b=0
xcqp if_ip tia_qp cap_cmim w=21.2u l=21.2u
xrqn if_in tia_qn vss rppd w=1u l=28.2u b=0
xcqn if_in tia_qn cap_cmim w=21.2u l=21.2u
.ends rotation
