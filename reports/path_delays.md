# Critical path against the macro

`rom256x8_path` keeps the whole drawn load of every shared net and trims only the bit array, so its control delays must match the macro's. `python3 -m goarom.rom.delays` reads the farthest 0 (word 255, block 3, row 31) once on both extracted netlists (`signoff extract`, with resistance) and measures, from the rising edge of `CLK` at 50% of the supply, the far end of wordline `WL3_31` and of the precharge gate `PCB3` crossing 50%. The far end is the piece of the net with the most resistance from its named node (3.9 kOhm on the wordline, 3.0 kOhm on the precharge gate). The deck's step is 50 ps.

| corner | supply | delay | macro (ps) | path (ps) | path against macro |
|---|---|---|---|---|---|
| tt_27 | 1.2 V | clock to wordline | 2037.7 | 2040.0 | +0.1% |
| tt_27 | 1.2 V | clock to precharge off | 1210.6 | 1210.2 | -0.0% |
| ss_85 | 1.14 V | clock to wordline | 3018.0 | 3019.4 | +0.0% |
| ss_85 | 1.14 V | clock to precharge off | 1743.1 | 1741.6 | -0.1% |

These figures are from the run in `build/delays` on the signed-off layout, whose `rom_ctrl` drives the inverted clock `CLKB` through a NOR of eight clock fingers that holds it low in standby, and stands after the block enables in the periphery row (design review, finding 30). The path follows the macro within 0.1%, so the load of the shared control nets is kept (design review, finding 7), and the precharge turns off 827 ps ahead of the wordline at tt and 1275 ps ahead at ss.

The run before it, on the layout of commit e543a64 with the four-finger inverter, gave the following, again with the path within 0.1% of the macro.

| corner | supply | clock to wordline (ps) | clock to precharge off (ps) |
|---|---|---|---|
| tt_27 | 1.2 V | 1971.1 | 1366.9 |
| ss_85 | 1.14 V | 2921.8 | 2012.3 |

The eight parallel clock nfets turn the precharge off 156 ps earlier at tt and 269 ps earlier at ss. The wordline rises 67 ps and 96 ps later, because `CLK` now carries the larger control and its pin stands on the control, to the right of the block enables. A run on an earlier version of this change, with the control still ahead of the block enables, gave 2002.8 ps and 1193.5 ps at tt and 2967.5 ps and 1718.0 ps at ss for the macro, and its path runs were stopped. Feeding the wordline drivers' pull-ups from the block clock (design review, finding 29) had slowed the wordline by 344 ps at tt and 441 ps at ss against a run with them on the supply (1627.0 ps and 2480.7 ps, with the path again within 0.1%).

The first run on the macro, on the layout with the one-finger `CLKB` inverter of the leaf cell, agreed as closely (at most 0.8% apart) but turned the precharge off after the wordline rose:

| corner | supply | clock to wordline (ps) | clock to precharge off (ps) |
|---|---|---|---|
| tt_27 | 1.2 V | 1699.5 | 2450.7 |
| ss_85 | 1.14 V | 2600.3 | 3761.4 |

`CLKB` reaches the four block enables and the eight sense cells over about 300 um of channel. With one finger it fell in about 1 ns at tt, so the selected row's contacted cells drew current against the precharge for 0.75 ns at tt and 1.16 ns at ss (design review, finding 27). At ss 85 C it also rose too slowly for the low phase of the read bench: in a run of the short read deck at 1.2 V with a 9.5 ns high time, `CLKB` had reached only 0.55 V 3.5 ns after the falling edge, so no sense cell's slave latch opened, the precharge never turned on, and all six words read wrong.
