stim bias_startup: every bias level and replica drain settles after enable
.param code = 511 enable_on = 1u out_level = 1.5
.include $ROOT/benches/dac_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save v(xdut.vb1) v(xdut.vb2) v(xdut.vb3) v(xdut.vb4) v(xdut.vref)
+ v(xdut.drain1) v(xdut.drain2) v(xdut.drain3) v(xdut.drain4) i(vavdd)

* a 10 ns step ceiling resolves the settling time, and 12 us after enable
* leave a latched loop at a rail long enough to fail the row
tran 10n 13u 0 10n

* settled levels must be ordered and every replica drain at vref
let last = length(time) - 1
let vref_end = v(xdut.vref)[last]
let healthy = 1
foreach k 1 2 3 4
  let offset = abs(v(xdut.drain$k)[last] - vref_end)
  let level = v(xdut.vb$k)[last]
  echo "drain$k - vref = $&offset V, vb$k = $&level V"
  if offset gt 10m
    let healthy = 0
  end
end
if v(xdut.vb1)[last] ge v(xdut.vb2)[last]
  let healthy = 0
end
if v(xdut.vb2)[last] ge v(xdut.vb3)[last]
  let healthy = 0
end
if v(xdut.vb3)[last] ge v(xdut.vb4)[last]
  let healthy = 0
end

* settling: the last time any level is more than 0.5 mV from its end value
let settled = 1u
foreach k 1 2 3 4
  let deviation = abs(v(xdut.vb$k) - v(xdut.vb$k)[last])
  let leave = vecmax((deviation gt 0.5m) * time)
  if leave gt settled
    let settled = leave
  end
end

if healthy
  let settle = (settled - 1u) * 1e6
else
  echo "a replica loop missed vref or the levels are out of order"
  let settle = (time[last] - 1u) * 1e6
end
echo "settle_us = $&settle"

* awake supply of stim_dac at the end of the run, for the current budget
let supply = -i(vavdd)[last] * 1e6
echo "supply_ua = $&supply"
.endc
.end
