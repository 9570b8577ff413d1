stim model segments: end points of the four segments with VX, OUT at 0.6 V
.param code = 0 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc

* each cold point starts from the nodesets of one operating point at code 64, written by model_run.py
.include nodesets.spice

.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=200 itl2=25 gminfactor=3
.save i(vout) v(code) v(xdut.xcore.vx) v(xdut.vref)

.control
set num_threads=1

* a point that no homotopy solves must fail, not become the end of a 10 us transient
optran 1 1 1 0 0 0
set wr_singlescale
set appendwrite
option numdgt=12

foreach point 0 127 128 255 256 383 384 511
  alter vcode dc = $point
  op
  let sink = -i(vout)
  wrdata segments.txt v(code) sink v(xdut.xcore.vx) v(xdut.vref)
end
.endc
.end
