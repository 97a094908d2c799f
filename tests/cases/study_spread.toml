# study case: a third corner and a mismatch row

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27

[[spec]]
name = "tg_high_mismatch"
figure = "mismatch.tg_high"
min = 1.75
unit = "V"
about = "xor2tg_1: y high in each sample"
samples = 2
corners = ["tt"]
reason = "mismatch is drawn about the typical models"
