stim linearity: 512-code dc sweep at out = 0.6 V and at avdd
.param code = 511 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-15 itl1=500 itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
set avdd_level = $&v(avdd)
echo "state: vx = $&v(xdut.vx) V, vref = $&v(xdut.vref) V at code 511, out 0.6 V"

dc vcode 0 511 1
let sink = -i(vout)
wrdata linearity_low.txt sink

alter vout dc = $avdd_level
dc vcode 0 511 1
let sink = -i(vout)
wrdata linearity_high.txt sink
.endc
.end
