stim dac state: cold operating point of stim_dac, whose bias nodes start the cold dc points of a bench
.param code = 64 enable_on = 0 out_level = 0.6
.include $ROOT/benches/dac_harness.inc

* gmin stepping from cold, with the long steps that the mismatch samples need
.options reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=500 itl2=200 noopiter

.control
set num_threads=1
optran 0 1 1 0 0 0
set wr_singlescale
set wr_vecnames
option numdgt=12

op
echo "state: vx = $&v(xdut.xcore.vx) V, vref = $&v(xdut.vref) V, gate_ma = $&v(xdut.xcore.gate_ma) V"
wrdata state.txt all
.endc
.end
