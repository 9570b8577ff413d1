* supplies, reference, pin drivers and electrode of a stim_sink bench
* the including deck drives enable_state, anodic_state, cathodic_state and code_state0 to code_state8 between
* 0 and 1 V, and sets rload, avdd_start, avdd_on and avdd_rise for the analog supply and dvdd_start, dvdd_on,
* dvdd_rise, dvdd_off and dvdd_fall for the logic supply

.include $ROOT/spice/stim_bias_generator.spice
.include $ROOT/spice/stim_core.spice
.include $ROOT/spice/stim_channel.spice
.include $ROOT/spice/stim_sink.spice

vavdd avdd 0 pwl(0 {avdd_start} {avdd_on} {avdd_start} {avdd_on + avdd_rise} {vdd})
vdvdd dvdd 0 pwl(0 {dvdd_start} {dvdd_on} {dvdd_start} {dvdd_on + dvdd_rise} {vlogic} {dvdd_off} {vlogic}
+ {dvdd_off + dvdd_fall} 0)
vavss avss 0 0

* reference current, which a row may move over the datasheet's range
.param iref_current = 2u
iref 0 iref {iref_current}
riref iref 0 1g
ciref iref 0 1p

* logic inputs from gates on DVDD, through 1 kohm
bcode0 c0 0 v = v(dvdd) * v(code_state0)
bcode1 c1 0 v = v(dvdd) * v(code_state1)
bcode2 c2 0 v = v(dvdd) * v(code_state2)
bcode3 c3 0 v = v(dvdd) * v(code_state3)
bcode4 c4 0 v = v(dvdd) * v(code_state4)
bcode5 c5 0 v = v(dvdd) * v(code_state5)
bcode6 c6 0 v = v(dvdd) * v(code_state6)
bcode7 c7 0 v = v(dvdd) * v(code_state7)
bcode8 c8 0 v = v(dvdd) * v(code_state8)
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k
rc5 c5 code5 1k
rc6 c6 code6 1k
rc7 c7 code7 1k
rc8 c8 code8 1k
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
