stim level_mismatch: endpoint inl at the segment starts and full-scale error
.param code = 511 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc

* each cold dc point starts from the bias nodes of the bench's own operating point, written by
* dc_run.py. A point that newton misses, such as code 0 with the cascode loop open, falls back to
* gmin stepping, whose steps can need up to itl2 iterations there.
.include nodesets.spice
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=200 itl2=200
.save i(vout) v(code) v(avdd) v(xdut.xcore.vx) v(xdut.vref)

.control
set num_threads=1

* a point that no homotopy solves must fail, not become the end of a 10 us transient
optran 1 1 1 0 0 0
op
echo "state: vx = $&v(xdut.xcore.vx) V, vref = $&v(xdut.vref) V at code 511, out 0.6 V"

* endpoints, in sink current
dc vcode 0 511 511
let zero_scale = -i(vout)[0]
let lsb = (i(vout)[0] - i(vout)[1]) / 511
set scale_plot = $curplot
if length(i(vout)) <> 2 or abs(v(code)[1] - 511) > 0.01
  echo "full-scale sweep did not run"
  let lsb = 0
end
echo "endpoint lsb: $&lsb A, zero scale: $&zero_scale A"

* signed, against 2 uA
let full_scale_pct = ({$scale_plot}.lsb / 2u - 1) * 100
echo "full_scale_pct = $&full_scale_pct"

* segment starts and the codes below them
foreach below 127 255 383
  let above = $below + 1
  echo "codes $below and $&above"
  dc vcode $below $&above 1

  * a failed sweep leaves the last plot current, so its codes are checked
  let inl = (-i(vout) - {$scale_plot}.zero_scale) / {$scale_plot}.lsb - v(code)
  let inl_below = inl[0]
  let inl_above = inl[1]
  let scale = {$scale_plot}.lsb
  if length(i(vout)) <> 2 or abs(v(code)[0] - $below) > 0.01 or scale <= 0
    echo "sweep from code $below did not run"
    let inl_below = 100
    let inl_above = 100
  end
  echo "inl_lsb = $&inl_below"
  echo "inl_lsb = $&inl_above"
end
.endc
.end
