stim output_resistance: small-signal resistance at out, codes 64 and 511, out from 0.6 V to avdd
.param code = 64 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-15 itl1=500 itl2=200

.control
set num_threads=1
op
set avdd_level = $&v(avdd)

foreach code 64 511
  alter vcode dc = $code
  foreach level 0.6 1.0 2.0 3.0 4.0 $avdd_level
    alter vout dc = $level
    ac lin 1 1 1
    let rout = 1 / abs(real(i(vout))) / 1e6
    echo "code $code at out $level V: vx $&v(xdut.vx)"
    echo "rout_mohm = $&rout"
  end
end
.endc
.end
