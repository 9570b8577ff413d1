* supplies, reference and code drive of a stim_dac bench
* the including deck sets code, enable_on and out_level

.include $ROOT/spice/stim_bias_generator.spice
.include $ROOT/spice/stim_core.spice
.include $ROOT/spice/stim_dac.spice

vavdd avdd 0 {vdd}
vavss avss 0 0

iref 0 iref 2u
riref iref 0 1g
ciref iref 0 1p

* _hv inputs swing to avdd, through 1 kohm with 5 ns edges
venable enable_src 0 dc {vdd} pwl(0 0 {enable_on} 0 {enable_on + 5n} {vdd})
renable enable_src enable_hv 1k

* code bits follow the level of vcode, so a dc sweep of vcode steps the code
vcode code 0 dc {code}
.func bit(n, w) {floor(n / w) - 2 * floor(n / (2 * w))}
b0 c0 0 v = {vdd} * bit(floor(v(code) + 0.5), 1)
b1 c1 0 v = {vdd} * bit(floor(v(code) + 0.5), 2)
b2 c2 0 v = {vdd} * bit(floor(v(code) + 0.5), 4)
b3 c3 0 v = {vdd} * bit(floor(v(code) + 0.5), 8)
b4 c4 0 v = {vdd} * bit(floor(v(code) + 0.5), 16)
b5 c5 0 v = {vdd} * bit(floor(v(code) + 0.5), 32)
b6 c6 0 v = {vdd} * bit(floor(v(code) + 0.5), 64)
b7 c7 0 v = {vdd} * bit(floor(v(code) + 0.5), 128)
b8 c8 0 v = {vdd} * bit(floor(v(code) + 0.5), 256)
r0 c0 code0_hv 1k
r1 c1 code1_hv 1k
r2 c2 code2_hv 1k
r3 c3 code3_hv 1k
r4 c4 code4_hv 1k
r5 c5 code5_hv 1k
r6 c6 code6_hv 1k
r7 c7 code7_hv 1k
r8 c8 code8_hv 1k

vout out 0 dc {out_level} ac 1
xdut avdd avss iref enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv out stim_dac
