# study case: two rivals at one corner

[[corner]]
name = "tt"
process = "tt"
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
