stim linearity: dc sweep of codes first_code to last_code at out = 0.6 V and at avdd
.param code = 511 enable_on = 0 out_level = 0.6
.param first_code = 0 last_code = 511
.csparam first_code = {first_code}
.csparam last_code = {last_code}
.include $ROOT/benches/dac_harness.inc

* each cold dc point starts from the bias nodes, MA's gate and VX of one operating point at code 64,
* written by linearity_run.py, so newton converges directly; a point that fails falls back to gmin
* stepping
.include nodesets.spice

.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=200 itl2=25 gminfactor=3
.save i(vout) v(out) v(avdd) v(xdut.xcore.vx) v(xdut.vref)

.control
set num_threads=1

* a point that no homotopy solves must fail, not become the end of a 10 us transient
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
option numdgt=12

* before the first analysis, and compared as text, because a vector of another plot is interpolated
let count = last_code - first_code + 1

* a failed sweep leaves the previous plot current, so each one is checked before it is written
dc vcode $&first_code $&last_code 1
let sink = -i(vout)
if length(sink) = $&count and abs(v(out)[0] - 0.6) < 1e-6
  wrdata linearity_low.txt sink
  let supply = v(avdd)[0]
  set avdd_level = $&supply
else
  echo "sweep at out 0.6 V did not run"
end

alter vout dc = $avdd_level
dc vcode $&first_code $&last_code 1
let sink = -i(vout)
if length(sink) = $&count and abs(v(out)[0] - $avdd_level) < 1e-6
  wrdata linearity_high.txt sink
else
  echo "sweep at out $avdd_level V did not run"
end
.endc
.end
