# Pattern bench on the 16x16 schematic

The `pattern` bench reads every word of `rom16x16` once and compares `Q` with the contents before each falling clock edge. The array is built from `rom/rom16x16.toml`: 32 words of 8 bits from `tests/cases/rom16x16_random.rom`, split `M` = 2, one block of 16 rows by 16 columns, ten precharge fingers a column and the drawn four-finger wordline driver. When these runs were made the layout of `rom16x16` was not drawn, so `signoff run` could not judge the rows `pattern_errors` and `pattern_words`; the report "Pattern bench on the 16x16 layout" gives the runs on the layout. The runs below used the schematic that `python3 -m goarom.rom.netlist` writes, through `signoff sim` with `--schematic`, on 2026-12-24.

| corner | VDD | errors | words | CPU time | command |
|---|---|---|---|---|---|
| tt, 27 C | 1.2 V | 0 | 32 | 80 s | `signoff sim signoff/rom256x8.toml pattern --schematic --corner tt_27` |
| ss, 85 C | 1.14 V | 0 | 32 | 85 s | `signoff sim signoff/rom256x8.toml pattern --schematic --corner ss_85 --at vdd=1.14` |

The CPU time is the user time of the whole command, with other runs sharing the machine. A first pair of runs, on a netlist that differed only in the order of the decoder's ports, gave the same figures in 71 s and 92 s. The specification asks for no errors and all 32 words; only tt 27 C and ss 85 C at 1.14 V were run on the schematic.

## Time step

The deck then set a 100 ps `tran` step and left the edges to the error control; it now sets 1 ns (report "Pattern bench on the 16x16 layout"). The first tt run was repeated from the deck that signoff wrote, with the same start-up file and a 10 ps step; the post script judged both runs alike (no errors, 32 words). The `Q` crossings at half the supply were then compared between the two runs.

| figure | 100 ps step | 10 ps step |
|---|---|---|
| time points | 4,085 | 33,640 |
| `Q` crossings at 0.6 V | 141 | 141, the same bits and senses |
| `Q` after the falling clock edge | 1.27 to 1.36 ns | 1.28 to 1.34 ns |
| worst difference of a crossing | 26 ps | |
| CPU time | 71 s, the whole `signoff sim` command | 434 s, ngspice alone |

At ss, 85 C and 1.14 V the 100 ps run puts the `Q` crossings 1.92 to 2.00 ns after the falling edge, and the post script samples `Q` 50 ps before the next falling edge, 10 ns later.
