stim model sweep: dc sweep of codes first_code to last_code at OUT 0.6 V
.param code = 0 enable_on = 0 out_level = 0.6
.param first_code = 0 last_code = 511
.csparam first_code = {first_code}
.csparam last_code = {last_code}
.include $ROOT/benches/dac_harness.inc

* each cold point starts from the nodesets of one operating point at code 64, written by model_run.py
.include nodesets.spice

.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=200 itl2=25 gminfactor=3
.save i(vout) v(out)

.control
set num_threads=1

* a point that no homotopy solves must fail, not become the end of a 10 us transient
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
option numdgt=12

* a failed sweep leaves the previous plot current, so its length is checked before it is written
let count = last_code - first_code + 1
dc vcode $&first_code $&last_code 1
let sink = -i(vout)
if length(sink) = $&count and abs(v(out)[0] - 0.6) < 1e-6
  wrdata sweep.txt sink
else
  echo "sweep at out 0.6 V did not run"
end
.endc
.end
