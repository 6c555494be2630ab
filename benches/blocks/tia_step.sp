TIA pair, common-mode current step
.include corner.spice
.include ../../../cells/tia.spice
.option method=gear reltol=1e-4

.subckt vcm_source out vdd vss
xn t t vss vss sg13_lv_nmos w=42u l=0.3u ng=42
xp t t vdd vdd sg13_lv_pmos w=84u l=0.3u ng=42
rs t out 300
.ends vcm_source

vdd vdd 0 {vdd}
xlevel level_raw vdd 0 vcm_source
elevel level 0 level_raw 0 1
xv vcm_if vdd 0 vcm_source

* 10 uA into each input at 5 ns, 0.1 ns edge
ip level inp dc 0 pulse(0 10u 5n 0.1n 0.1n 1 2)
in level inn dc 0 pulse(0 10u 5n 0.1n 0.1n 1 2)
rqp inp level 1k
rqn inn level 1k
cqp inp 0 0.4p
cqn inn 0 0.4p
xt inp inn outp outn vcm_if vdd 0 tia
clp outp 0 1p
cln outn 0 1p
rif outp outn 10k
cgp outp 0 0.35p
cgn outn 0 0.35p
rgp outp vcm_if 17k
rgn outn vcm_if 17k

.control
tran 5p 150n
let vo = (v(outp)+v(outn))/2
meas tran v_before find vo at=4.9n
meas tran v_after find vo at=150n
* response normalised to its final value, so the step sign drops out
let y = (vo-v_before)/(v_after-v_before)
meas tran y_max max y from=5n to=150n
let step_mv = (v_after-v_before)*1000
let overshoot_pct = (y_max-1)*100
* dip below the final value after the first crossing, the ring that overshoot alone misses
let undershoot_pct = 0
if y_max >= 1
  meas tran t_reach when y=1 cross=1
  meas tran y_min_after min y from=$&t_reach to=150n
  let undershoot_pct = (1-y_min_after)*100
end
echo "step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "undershoot_pct = $&undershoot_pct"
* settling: last time the response leaves the 2 % band
let e = abs(y-1)
meas tran t_settle when e=0.02 cross=last
let settle_ns = t_settle*1e9-5
echo "settle_ns = $&settle_ns"
.endc
.end
