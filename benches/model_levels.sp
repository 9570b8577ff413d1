stim model levels: each branch alone at one bias level, then M7 alone there, OUT at 0.6 V
.param code = 64 enable_on = 0 out_level = 0.6

* stim_dac with xswitches' vb1 input on the level's line and its vb2 input on avss, and a probe in
* A1's reference input, written with its bench harness by model_run.py
.include harness.inc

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

* a segment-0 code with one bit set puts that branch alone on vb1's input, and code 255 puts M7
* alone on it with every branch on vb2's input
foreach point 1 2 4 8 16 32 64 255
  alter vcode dc = $point
  op
  let sink = -i(vout)
  wrdata levels.txt v(code) sink v(xdut.xcore.vx) v(xdut.vref)
end

* branch 6 alone with VX moved both ways by the probe, for the units' drain conductance
alter vcode dc = 64
foreach shift -0.02 0.02
  alter v.xdut.xcore.vprobe dc = $shift
  op
  let sink = -i(vout)
  wrdata levels.txt v(code) sink v(xdut.xcore.vx) v(xdut.vref)
end
.endc
.end
