stim array_ratio: current of each branch and replica of stim_array against its share of the whole
.param gate_level = 0.95 drain_level = 0.3
.options reltol=1e-7 abstol=1e-14 vntol=1e-9

xdut vx gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate_low vb1 vb2 vb3 vb4
+ drain1 drain2 drain3 drain4 avss stim_array

vavss avss 0 0
vvx vx 0 {drain_level}
vd1 drain1 0 {drain_level}
vd2 drain2 0 {drain_level}
vd3 drain3 0 {drain_level}
vd4 drain4 0 {drain_level}
vg0 gate0 0 {gate_level}
vg1 gate1 0 {gate_level}
vg2 gate2 0 {gate_level}
vg3 gate3 0 {gate_level}
vg4 gate4 0 {gate_level}
vg5 gate5 0 {gate_level}
vg6 gate6 0 {gate_level}
vgl gate_low 0 {gate_level}
vb1 vb1 0 {gate_level}
vb2 vb2 0 {gate_level}
vb3 vb3 0 {gate_level}
vb4 vb4 0 {gate_level}

.control
set num_threads=1
set replica_units = 5

* every unit conducts, so the avss mesh carries the full current of the array
op
let all_on = -i(vvx)
let unit = all_on / 128
let unit_ua = unit * 1e6
echo "unit_ua = $&unit_ua"

set reference = $curplot
set level = $&v(gate0)

foreach k 1 2 3 4
  let replica = -i(vd$k)
  let error = (replica / ($replica_units * unit) - 1) * 100
  echo "replica MR$k: $&replica A"
  echo "ratio_error_pct = $&error"
end

* a branch is the drop in vx current when its gate alone is released
foreach branch 0 1 2 3 4 5 6
  alter vg$branch dc = 0
  op
  let branch_current = {$reference}.all_on + i(vvx)
  let error = (branch_current / (2^$branch * {$reference}.unit) - 1) * 100
  echo "branch M$branch: $&branch_current A"
  echo "ratio_error_pct = $&error"
  alter vg$branch dc = $level
end
.endc
.end
