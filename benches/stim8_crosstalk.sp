stim8 crosstalk: one channel held at a code while the other seven step from code 0 to 511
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

* victim channel 0 at the end of the row
foreach level 127 255 511
  foreach others 0 511
    alter vcode_0 dc = $level
    alter vcode_1 dc = $others
    alter vcode_2 dc = $others
    alter vcode_3 dc = $others
    alter vcode_4 dc = $others
    alter vcode_5 dc = $others
    alter vcode_6 dc = $others
    alter vcode_7 dc = $others
    op
    echo "point codes $level $others $others $others $others $others $others $others" >> points.txt
    print v(code_level_0) v(code_level_1) v(code_level_2) v(code_level_3) v(code_level_4) v(code_level_5) v(code_level_6) v(code_level_7) >> points.txt
    print i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) >> points.txt
    rusage totiter time >> points.txt
  end
end

* victim channel 3 next to the star point; with all eight at 511 the point above serves
foreach level 127 255 511
  foreach others 0 511
    if $level < 511 or $others < 511
      alter vcode_0 dc = $others
      alter vcode_1 dc = $others
      alter vcode_2 dc = $others
      alter vcode_3 dc = $level
      alter vcode_4 dc = $others
      alter vcode_5 dc = $others
      alter vcode_6 dc = $others
      alter vcode_7 dc = $others
      op
      echo "point codes $others $others $others $level $others $others $others $others" >> points.txt
      print v(code_level_0) v(code_level_1) v(code_level_2) v(code_level_3) v(code_level_4) v(code_level_5) v(code_level_6) v(code_level_7) >> points.txt
      print i(vsense_0) i(vsense_1) i(vsense_2) i(vsense_3) i(vsense_4) i(vsense_5) i(vsense_6) i(vsense_7) >> points.txt
      rusage totiter time >> points.txt
    end
  end
end
.endc
.end
