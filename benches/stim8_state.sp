stim8 state: cold operating point of stim8, whose bias and amplifier nodes start the cold dc points of a bench
.include $ROOT/benches/stim8_dc_harness.inc

* gmin stepping from cold, with the long steps that the mismatch samples need, on the bench's solver
* and shunts
.options klu reltol=1e-5 abstol=1e-12 vntol=1e-7 gmin=1e-12 itl1=500 itl2=200 noopiter rshunt=1e12

.control
set num_threads=1
optran 0 1 1 0 0 0
set wr_singlescale
set wr_vecnames
option numdgt=12

op
rusage totiter time
echo "state: vref = $&v(xdut.vref) V, vb1 = $&v(xdut.vb1) V, vb4 = $&v(xdut.vb4) V at code 255"
wrdata state.txt all
.endc
.end
