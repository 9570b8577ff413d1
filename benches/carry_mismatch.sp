stim carry_mismatch: dnl at the major carries of each segment
.param code = 0 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc
* every dc point of stim_dac falls back to gmin stepping. The cold newton attempt is skipped and the
* failed continuation is cut short, which leaves the tolerances of a dc sweep as they are.
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-15 itl1=500 itl2=50 gminfactor=3 noopiter

.control
set num_threads=1
op
set avdd_level = $&v(avdd)
echo "state: vx = $&v(xdut.vx) V, vref = $&v(xdut.vref) V at code 0, out 0.6 V"

foreach level 0.6 $avdd_level
  alter vout dc = $level
  dc vcode 0 511 511
  let full_scale = (i(vout)[0] - i(vout)[1]) / 511
  set lsb = $&full_scale
  foreach below 63 191 319 447
    let above = $below + 1
    dc vcode $below $&above 1

    * a failed sweep leaves the last plot current, so its codes are checked
    let dnl = (i(vout)[0] - i(vout)[1]) / $lsb - 1
    if length(i(vout)) <> 2 or abs(v(code)[0] - $below) > 0.01
      echo "sweep from code $below did not run"
      let dnl = -100
    end
    echo "carry $&above at out $level V, lsb $lsb A"
    echo "dnl_lsb = $&dnl"
  end
end
.endc
.end
