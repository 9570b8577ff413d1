stim output_resistance: small-signal resistance at out, codes 64 and 511, out from 0.6 V to avdd
.param code = 64 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc
* each cold dc point starts from the bias nodes of the bench's own operating point, written by
* dc_run.py. A point that newton misses, such as code 0 with the cascode loop open, falls back to
* gmin stepping, whose steps can need up to itl2 iterations there.
.include nodesets.spice
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=200 itl2=200

.control
set num_threads=1

* a point that no homotopy solves must fail, not become the end of a 10 us transient
optran 1 1 1 0 0 0
op
set avdd_level = $&v(avdd)

foreach code 64 511
  alter vcode dc = $code
  foreach level 0.6 1.0 2.0 3.0 4.0 $avdd_level
    alter vout dc = $level

    * the ac plot holds no dc voltages, so the cascode state is checked on an op of its own
    op
    set held = 0
    if abs(v(xdut.xcore.vx) - v(xdut.vref)) < 0.01
      set held = 1
    end
    echo "code $code at out $level V: vx $&v(xdut.xcore.vx) V, vref $&v(xdut.vref) V, sink $&i(vout) A"

    * a point whose cascode has let go prints 0, which fails the row
    ac lin 1 1 1
    let rout = $held / abs(real(i(vout))) / 1e6
    echo "rout_mohm = $&rout"
  end
end
.endc
.end
