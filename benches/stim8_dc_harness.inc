* supplies, reference, inputs and electrode loads of a stim8 dc bench
* every channel is enabled in an anodic phase into 3 kohm, and the including deck steps channel k's code
* with the level of vcode_k

.include $ROOT/spice/stim_bias_generator8.spice
.include $ROOT/spice/stim_replica.spice
.include $ROOT/spice/stim_core.spice
.include $ROOT/spice/stim_channel.spice
.include $ROOT/spice/stim8.spice

.param code = 255

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vavss avss 0 0

iref 0 iref 2u
riref iref 0 1g
ciref iref 0 1p

* logic inputs held at DVDD or 0 through 1 kohm
renable dvdd enable 1k

* the nine code bits of one channel from the level of its code node, each through 1 kohm
.subckt stim8_code_drive dvdd level bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8
b0 drive0 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 1) - 2 * floor(floor(v(level) + 0.5) / 2))
b1 drive1 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 2) - 2 * floor(floor(v(level) + 0.5) / 4))
b2 drive2 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 4) - 2 * floor(floor(v(level) + 0.5) / 8))
b3 drive3 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 8) - 2 * floor(floor(v(level) + 0.5) / 16))
b4 drive4 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 16) - 2 * floor(floor(v(level) + 0.5) / 32))
b5 drive5 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 32) - 2 * floor(floor(v(level) + 0.5) / 64))
b6 drive6 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 64) - 2 * floor(floor(v(level) + 0.5) / 128))
b7 drive7 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 128) - 2 * floor(floor(v(level) + 0.5) / 256))
b8 drive8 0 v = v(dvdd) * (floor(floor(v(level) + 0.5) / 256) - 2 * floor(floor(v(level) + 0.5) / 512))
r0 drive0 bit0 1k
r1 drive1 bit1 1k
r2 drive2 bit2 1k
r3 drive3 bit3 1k
r4 drive4 bit4 1k
r5 drive5 bit5 1k
r6 drive6 bit6 1k
r7 drive7 bit7 1k
r8 drive8 bit8 1k
.ends stim8_code_drive

* channel 0, anodic into 3 kohm, current sensed at ela
rchan_enable_0 dvdd chan_enable_0 1k
ranodic_0 dvdd anodic_0 1k
rcathodic_0 cathodic_0 0 1k
vcode_0 code_level_0 0 dc {code}
xcode_0 dvdd code_level_0 code_0_0 code_0_1 code_0_2 code_0_3 code_0_4 code_0_5 code_0_6 code_0_7 code_0_8 stim8_code_drive
vsense_0 ela_0 load_0 0
rload_0 load_0 elb_0 3k

* channel 1
rchan_enable_1 dvdd chan_enable_1 1k
ranodic_1 dvdd anodic_1 1k
rcathodic_1 cathodic_1 0 1k
vcode_1 code_level_1 0 dc {code}
xcode_1 dvdd code_level_1 code_1_0 code_1_1 code_1_2 code_1_3 code_1_4 code_1_5 code_1_6 code_1_7 code_1_8 stim8_code_drive
vsense_1 ela_1 load_1 0
rload_1 load_1 elb_1 3k

* channel 2
rchan_enable_2 dvdd chan_enable_2 1k
ranodic_2 dvdd anodic_2 1k
rcathodic_2 cathodic_2 0 1k
vcode_2 code_level_2 0 dc {code}
xcode_2 dvdd code_level_2 code_2_0 code_2_1 code_2_2 code_2_3 code_2_4 code_2_5 code_2_6 code_2_7 code_2_8 stim8_code_drive
vsense_2 ela_2 load_2 0
rload_2 load_2 elb_2 3k

* channel 3
rchan_enable_3 dvdd chan_enable_3 1k
ranodic_3 dvdd anodic_3 1k
rcathodic_3 cathodic_3 0 1k
vcode_3 code_level_3 0 dc {code}
xcode_3 dvdd code_level_3 code_3_0 code_3_1 code_3_2 code_3_3 code_3_4 code_3_5 code_3_6 code_3_7 code_3_8 stim8_code_drive
vsense_3 ela_3 load_3 0
rload_3 load_3 elb_3 3k

* channel 4
rchan_enable_4 dvdd chan_enable_4 1k
ranodic_4 dvdd anodic_4 1k
rcathodic_4 cathodic_4 0 1k
vcode_4 code_level_4 0 dc {code}
xcode_4 dvdd code_level_4 code_4_0 code_4_1 code_4_2 code_4_3 code_4_4 code_4_5 code_4_6 code_4_7 code_4_8 stim8_code_drive
vsense_4 ela_4 load_4 0
rload_4 load_4 elb_4 3k

* channel 5
rchan_enable_5 dvdd chan_enable_5 1k
ranodic_5 dvdd anodic_5 1k
rcathodic_5 cathodic_5 0 1k
vcode_5 code_level_5 0 dc {code}
xcode_5 dvdd code_level_5 code_5_0 code_5_1 code_5_2 code_5_3 code_5_4 code_5_5 code_5_6 code_5_7 code_5_8 stim8_code_drive
vsense_5 ela_5 load_5 0
rload_5 load_5 elb_5 3k

* channel 6
rchan_enable_6 dvdd chan_enable_6 1k
ranodic_6 dvdd anodic_6 1k
rcathodic_6 cathodic_6 0 1k
vcode_6 code_level_6 0 dc {code}
xcode_6 dvdd code_level_6 code_6_0 code_6_1 code_6_2 code_6_3 code_6_4 code_6_5 code_6_6 code_6_7 code_6_8 stim8_code_drive
vsense_6 ela_6 load_6 0
rload_6 load_6 elb_6 3k

* channel 7
rchan_enable_7 dvdd chan_enable_7 1k
ranodic_7 dvdd anodic_7 1k
rcathodic_7 cathodic_7 0 1k
vcode_7 code_level_7 0 dc {code}
xcode_7 dvdd code_level_7 code_7_0 code_7_1 code_7_2 code_7_3 code_7_4 code_7_5 code_7_6 code_7_7 code_7_8 stim8_code_drive
vsense_7 ela_7 load_7 0
rload_7 load_7 elb_7 3k

xdut avdd dvdd avss iref enable chan_enable_0 anodic_0 cathodic_0 code_0_0 code_0_1 code_0_2 code_0_3
+ code_0_4 code_0_5 code_0_6 code_0_7 code_0_8 ela_0 elb_0 chan_enable_1 anodic_1 cathodic_1 code_1_0
+ code_1_1 code_1_2 code_1_3 code_1_4 code_1_5 code_1_6 code_1_7 code_1_8 ela_1 elb_1 chan_enable_2
+ anodic_2 cathodic_2 code_2_0 code_2_1 code_2_2 code_2_3 code_2_4 code_2_5 code_2_6 code_2_7 code_2_8
+ ela_2 elb_2 chan_enable_3 anodic_3 cathodic_3 code_3_0 code_3_1 code_3_2 code_3_3 code_3_4 code_3_5
+ code_3_6 code_3_7 code_3_8 ela_3 elb_3 chan_enable_4 anodic_4 cathodic_4 code_4_0 code_4_1 code_4_2
+ code_4_3 code_4_4 code_4_5 code_4_6 code_4_7 code_4_8 ela_4 elb_4 chan_enable_5 anodic_5 cathodic_5
+ code_5_0 code_5_1 code_5_2 code_5_3 code_5_4 code_5_5 code_5_6 code_5_7 code_5_8 ela_5 elb_5
+ chan_enable_6 anodic_6 cathodic_6 code_6_0 code_6_1 code_6_2 code_6_3 code_6_4 code_6_5 code_6_6
+ code_6_7 code_6_8 ela_6 elb_6 chan_enable_7 anodic_7 cathodic_7 code_7_0 code_7_1 code_7_2 code_7_3
+ code_7_4 code_7_5 code_7_6 code_7_7 code_7_8 ela_7 elb_7 stim8
