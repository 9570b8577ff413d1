stim carry_mismatch: dnl at the major carries of each segment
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
set avdd_level = $&v(avdd)
echo "state: vx = $&v(xdut.xcore.vx) V, vref = $&v(xdut.vref) V at code 511, out 0.6 V"

foreach level 0.6 $avdd_level
  alter vout dc = $level
  dc vcode 0 511 511
  let full_scale = (i(vout)[0] - i(vout)[1]) / 511
  set scale_plot = $curplot
  if length(i(vout)) <> 2 or abs(v(code)[1] - 511) > 0.01
    echo "full-scale sweep at out $level V did not run"
    let full_scale = 0
  end
  echo "endpoint lsb at out $level V: $&full_scale A"

  foreach below 63 191 319 447
    let above = $below + 1
    dc vcode $below $&above 1

    * a failed sweep leaves the last plot current, so its codes are checked
    let dnl = (i(vout)[0] - i(vout)[1]) / {$scale_plot}.full_scale - 1
    if length(i(vout)) <> 2 or abs(v(code)[0] - $below) > 0.01
      echo "sweep from code $below did not run"
      let dnl = -100
    end
    echo "carry above code $below at out $level V"
    echo "dnl_lsb = $&dnl"
  end
end
.endc
.end
