# study case: two corners, three rivals and one support cell

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[spec]]
name = "tg_low"
figure = "study.tg_low"
max = 0.05
unit = "V"
about = "xor2tg_1: y low"

[[spec]]
name = "tg_high"
figure = "study.tg_high"
min = 1.75
unit = "V"
about = "xor2tg_1: y high"

[[spec]]
name = "tg_band"
figure = "study.tg_band"
min = 1.0
max = 2.0
unit = "V"
about = "xor2tg_1: a level held between two limits"

[[spec]]
name = "tg_delay"
figure = "study.tg_delay"
max = 60
unit = "ps"
about = "xor2tg_1: delay"
stretch = true

[[spec]]
name = "tg_width"
figure = "xor2tg_1.width_um"
max = 1.76
unit = "um"
about = "xor2tg_1: width of the layout"
stretch = true

[[spec]]
name = "s_low"
figure = "study.s_low"
max = 0.05
unit = "V"
about = "xor2s_1: y low"

[[spec]]
name = "s_high"
figure = "study.s_high"
min = 1.75
unit = "V"
about = "xor2s_1: y high"

[[spec]]
name = "pn_low"
figure = "study.pn_low"
max = 0.05
unit = "V"
about = "xor2pn_1: y low"

[[spec]]
name = "pn_high"
figure = "study.pn_high"
min = 1.35
unit = "V"
about = "xor2pn_1: y high"

[[spec]]
name = "tie_hi"
figure = "tie.hi"
min = 1.75
unit = "V"
about = "conb_1: HI with 1 uA drawn"
