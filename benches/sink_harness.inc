* supplies, reference, inputs and electrode of a stim_sink bench
* the including deck sets code, enable_on, enable_off, anodic_on, anodic_off, cathodic_on, cathodic_off, rload,
* avdd_start, avdd_on and avdd_rise for the analog supply and dvdd_start, dvdd_on, dvdd_rise, dvdd_off
* and dvdd_fall for the logic supply; every pwl needs its off time after its on time

.include $ROOT/spice/stim_dac.spice
.include $ROOT/spice/stim_sink.spice

vavdd avdd 0 pwl(0 {avdd_start} {avdd_on} {avdd_start} {avdd_on + avdd_rise} {vdd})
vdvdd dvdd 0 pwl(0 {dvdd_start} {dvdd_on} {dvdd_start} {dvdd_on + dvdd_rise} {vlogic} {dvdd_off} {vlogic}
+ {dvdd_off + dvdd_fall} 0)
vavss avss 0 0

iref 0 iref 2u
riref iref 0 1g
ciref iref 0 1p

* logic inputs from gates on DVDD, through 1 kohm with 5 ns edges
.param edge = 5n
.param b0 = {floor(code / 1) - 2 * floor(code / 2)}
.param b1 = {floor(code / 2) - 2 * floor(code / 4)}
.param b2 = {floor(code / 4) - 2 * floor(code / 8)}
.param b3 = {floor(code / 8) - 2 * floor(code / 16)}
.param b4 = {floor(code / 16) - 2 * floor(code / 32)}
.param b5 = {floor(code / 32) - 2 * floor(code / 64)}
.param b6 = {floor(code / 64) - 2 * floor(code / 128)}
.param b7 = {floor(code / 128) - 2 * floor(code / 256)}
.param b8 = {floor(code / 256) - 2 * floor(code / 512)}
ec0 c0 0 dvdd 0 {b0}
ec1 c1 0 dvdd 0 {b1}
ec2 c2 0 dvdd 0 {b2}
ec3 c3 0 dvdd 0 {b3}
ec4 c4 0 dvdd 0 {b4}
ec5 c5 0 dvdd 0 {b5}
ec6 c6 0 dvdd 0 {b6}
ec7 c7 0 dvdd 0 {b7}
ec8 c8 0 dvdd 0 {b8}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rc5 c5 code5 1k
rc6 c6 code6 1k
rc7 c7 code7 1k
rc8 c8 code8 1k
venable enable_state 0 pwl(0 0 {enable_on} 0 {enable_on + edge} 1 {enable_off} 1 {enable_off + edge} 0)
vanodic anodic_state 0 pwl(0 0 {anodic_on} 0 {anodic_on + edge} 1 {anodic_off} 1 {anodic_off + edge} 0)
vcathodic cathodic_state 0 pwl(0 0 {cathodic_on} 0 {cathodic_on + edge} 1 {cathodic_off} 1 {cathodic_off + edge} 0)
benable en 0 v = v(dvdd) * v(enable_state)
banodic an 0 v = v(dvdd) * v(anodic_state)
bcathodic ca 0 v = v(dvdd) * v(cathodic_state)
renable en enable 1k
ranodic an anodic 1k
rcathodic ca cathodic 1k

* electrode: access resistance and double-layer capacitance, current sensed in series
vsense ela load_a 0
rload load_a load_b {rload}
cload load_b elb 1u

xdut avdd dvdd avss iref enable anodic cathodic code0 code1 code2 code3 code4 code5 code6 code7
+ code8 ela elb stim_sink
