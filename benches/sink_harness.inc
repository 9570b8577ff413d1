* supplies, reference, inputs and electrode of a stim_sink bench
* the including deck sets code, enable_on, enable_off, anodic_on, anodic_off, cathodic_on, cathodic_off, rload,
* avdd_start, avdd_on and avdd_rise for the analog supply and dvdd_start, dvdd_on, dvdd_rise, dvdd_off
* and dvdd_fall for the logic supply; every pwl needs its off time after its on time

.include $ROOT/benches/sink_core.inc

* code held for the whole run, phases and enable with 5 ns edges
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
vcode0 code_state0 0 {b0}
vcode1 code_state1 0 {b1}
vcode2 code_state2 0 {b2}
vcode3 code_state3 0 {b3}
vcode4 code_state4 0 {b4}
vcode5 code_state5 0 {b5}
vcode6 code_state6 0 {b6}
vcode7 code_state7 0 {b7}
vcode8 code_state8 0 {b8}
venable enable_state 0 pwl(0 0 {enable_on} 0 {enable_on + edge} 1 {enable_off} 1 {enable_off + edge} 0)
vanodic anodic_state 0 pwl(0 0 {anodic_on} 0 {anodic_on + edge} 1 {anodic_off} 1 {anodic_off + edge} 0)
vcathodic cathodic_state 0 pwl(0 0 {cathodic_on} 0 {cathodic_on + edge} 1 {cathodic_off} 1 {cathodic_off + edge} 0)
