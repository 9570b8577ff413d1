stim segment_mismatch: dnl at the segment boundaries
.param code = 0 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-15 itl1=500 itl2=200

.control
set num_threads=1
op
set avdd_level = $&v(avdd)

foreach level 0.6 $avdd_level
  alter vout dc = $level
  dc vcode 0 511 511
  let full_scale = (i(vout)[0] - i(vout)[1]) / 511
  set lsb = $&full_scale
  foreach below 127 255 383
    let above = $below + 1
    dc vcode $below $&above 1
    let dnl = (i(vout)[0] - i(vout)[1]) / $lsb - 1
    echo "boundary $&above at out $level V, lsb $lsb A"
    echo "dnl_lsb = $&dnl"
  end
end
.endc
.end
