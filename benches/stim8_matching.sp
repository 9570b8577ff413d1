stim8 matching: all eight channels at each code of the segment starts and the endpoints
.include $ROOT/benches/stim8_dc_harness.inc

* every cold point starts from the nodes that no code moves, from the bench's own operating point, which
* stim8_run.py writes. KLU, because Sparse 1.3 spends most of a point of eight channels reordering its
* matrix. rshunt puts 1 Tohm from every node to ground, the size of gmin, so that Newton settles the
* nodes that only leakage holds, such as the stacks of the bridge's gates; it moves no sink current by
* as much as 1 nA.
.include nodesets.spice
.options klu reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=200 itl2=200 rshunt=1e12
.save i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7)
+ v(code_level_0) v(code_level_1) v(code_level_2) v(code_level_3) v(code_level_4) v(code_level_5)
+ v(code_level_6) v(code_level_7)

.control
set num_threads=1

* a point that no homotopy solves must fail, not become the end of a transient
optran 1 1 1 0 0 0

* the points go to points.txt, because ngspice's notes on stderr can break into a line of the log
foreach code 0 127 128 255 256 383 384 511
  alter vcode_0 dc = $code
  alter vcode_1 dc = $code
  alter vcode_2 dc = $code
  alter vcode_3 dc = $code
  alter vcode_4 dc = $code
  alter vcode_5 dc = $code
  alter vcode_6 dc = $code
  alter vcode_7 dc = $code
  op
  echo "point codes $code $code $code $code $code $code $code $code" >> points.txt
  print v(code_level_0) v(code_level_1) v(code_level_2) v(code_level_3) v(code_level_4) v(code_level_5) v(code_level_6) v(code_level_7) >> points.txt
  print i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) >> points.txt
  rusage totiter time >> points.txt
end
.endc
.end
