* Cobafer bench: supply, LO, RF source and IF loads around rx_top
* Each deck sets the tone amplitudes (EMF of the 100 Ohm source), fb_en and the LO's form.

* receiver transient tolerances
* trtol 40 lets the decks' 10 ps maximum step hold without rejected points. The comparison
* runs are in the decks.
.option trtol=40 abstol=1e-9 vntol=1e-4

* supply, ramped in 20 ns
vdd vdd 0 pwl(0 0 20n {vdd})
vfb fb_en 0 pwl(0 0 20n {fb_level})

* LO, 25% four-phase, rail to rail through 50 Ohm
* With lo_smooth = 1 each phase is a tanh of a cosine, high where the cosine exceeds
* cos(pi/4), with 20 ps 10-90% edges and its 50% points where the pulse's lie. A pulse sets
* four breakpoints a period, each of which restarts the step at a tenth, so the smooth
* source needs two thirds of the time points (rx_open at typical). Comparison runs in the decks.
.param tlo = {1/2.4g}
.if (lo_smooth == 1)
.param lo_width = 0.097
.param lo_centre = {1/8 + 12.5p*2.4g}
blo0 lo0_source 0 v = {vdd}/2*(1 + tanh((cos(2*pi*(time/tlo - lo_centre)) - cos(pi/4))/lo_width))
blo90 lo90_source 0 v = {vdd}/2*(1 + tanh((cos(2*pi*(time/tlo - lo_centre - 1/4)) - cos(pi/4))/lo_width))
blo180 lo180_source 0 v = {vdd}/2*(1 + tanh((cos(2*pi*(time/tlo - lo_centre - 1/2)) - cos(pi/4))/lo_width))
blo270 lo270_source 0 v = {vdd}/2*(1 + tanh((cos(2*pi*(time/tlo - lo_centre - 3/4)) - cos(pi/4))/lo_width))
.else
.param twidth = {tlo/4 - 25p}
vlo0 lo0_source 0 pulse(0 {vdd} 0 25p 25p {twidth} {tlo})
vlo90 lo90_source 0 pulse(0 {vdd} {tlo/4} 25p 25p {twidth} {tlo})
vlo180 lo180_source 0 pulse(0 {vdd} {tlo/2} 25p 25p {twidth} {tlo})
vlo270 lo270_source 0 pulse(0 {vdd} {3*tlo/4} 25p 25p {twidth} {tlo})
.endif
rlo0 lo0_source lo_0 50
rlo90 lo90_source lo_90 50
rlo180 lo180_source lo_180 50
rlo270 lo270_source lo_270 50

* RF tones in series, one EMF
vtone_p1 tone_p1 0 sin(0 {a_p1} {2.4g + 1meg})
vtone_m1 tone_m1 tone_p1 sin(0 {a_m1} {2.4g - 1meg})
vtone_p2 tone_p2 tone_m1 sin(0 {a_p2} {2.4g + 2meg})
vtone_m2 tone_m2 tone_p2 sin(0 {a_m2} {2.4g - 2meg})
vtone_p3 tone_p3 tone_m2 sin(0 {a_p3} {2.4g + 3meg})
vtone_m3 tone_m3 tone_p3 sin(0 {a_m3} {2.4g - 3meg})
vtone_p4 tone_p4 tone_m3 sin(0 {a_p4} {2.4g + 4meg})
vtone_m4 tone_m4 tone_p4 sin(0 {a_m4} {2.4g - 4meg})
vtone_p20 tone_p20 tone_m4 sin(0 {a_p20} {2.4g + 20meg})
vtone_p50 emf tone_p20 sin(0 {a_p50} {2.4g + 50meg})

* bench balun, 100 Ohm differential source
ebalun_p source_p 0 emf 0 0.5
ebalun_n source_n 0 emf 0 -0.5
rsource_p source_p port_p 50
rsource_n source_n rf_n 50
vport port_p rf_p 0

* IF loads
rload_i if_ip if_in 10k
rload_q if_qp if_qn 10k
cload_ip if_ip 0 1p
cload_in if_in 0 1p
cload_qp if_qp 0 1p
cload_qn if_qn 0 1p

