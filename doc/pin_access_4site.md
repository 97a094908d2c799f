<!-- Output of block/pin_access.py on the 4-site xor2tg_1 of commit 0f35d27, kept as the state before the 3-site redraw -->
xor2tg_1: 12 instances in one row of 89.70 um at 80 % utilisation

| Pin | Access points | Heights (um) | Heights on the met1 tracks |
|---|---|---|---|
| a | 7 | 1.53, 1.70, 1.87 | 2 |
| an | 6 | 0.51, 0.85, 1.19, 1.53, 1.87, 2.21 | 6 |
| b | 7 | 2.89, 3.06, 3.23 | 2 |
| bn | 5 | 0.85, 1.53, 1.87, 2.89, 3.23 | 5 |
| y | 5 | 1.19, 1.53, 1.87, 2.89, 3.23 | 5 |
