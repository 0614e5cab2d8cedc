# Critical path against the macro

`rom256x8_path` stands in for the macro in the timing benches, so its delays must match those of the whole macro.
`python3 -m goarom.rom.delays` runs one deck on each cell, both extracted with resistance, and fails when any edge
of the path differs from the macro's by more than 2%. CI runs it at tt 27 C, and `--report` adds ss 85 C at
1.14 V and writes this file.

The deck starts from word 158 with the clock low, and an `.ic` sets the master latch of the far column as a read
of 1 leaves it. In the low phase the address moves into word 255 one bit at a time: the block bit at
0.5 ns, the row bit at 6.5 ns and the mux bit at 10.5 ns. Each move waits until the edge before it has
settled at ss 85 C, because the entered block's precharge draws far less current on the path than on the macro and
the supply mesh is resistive. The clock rises at 15.5 ns and falls at 25.5 ns, every edge of the stimulus
takes 50 ps, and the run ends at 29.5 ns. Delays are taken between 50% crossings of the supply. A net is
timed at its far gate, the one with the most resistance from the nearest drain that drives the net.

| edge | launched by | timed at |
|---|---|---|
| clock to wordline | `CLK` rising | far gate of the wordline, rising |
| clock to precharge off | `CLK` rising | far gate of the precharge clock, rising |
| clock to Q | `CLK` falling | `Q` pin of the far column, falling |
| row bit to decode | lowest row bit, rising | far gate of the row decoder's output, rising |
| mux bit to select | lowest mux bit, rising | far gate of the mux select among the far block's multiplexers, rising |
| mux bit to inverted select | lowest mux bit, rising | the same for the inverted mux select, falling |
| block bit to precharge on | lowest block bit, rising, with the clock low | far gate of the precharge clock, falling |

The largest `tran` step is 50 ps, and ngspice's error control refines each edge within it. The step was checked
once, on the untrimmed path at tt 27 C (3,265 devices): against the same deck with a 10 ps step, no figure of the
50 ps run differed by more than 0.24% and none of a 100 ps run by more than 0.50%. On an earlier form of the deck,
a 500 ps step put the clock edges up to 7% late.

## Delays

The runs below were made on the layouts of commit 46b15eb (`python3 -m goarom.rom.delays --report`, netlists from `signoff extract ... -D extraction=rc`), where `rom256x8` has 5,251 devices and 68,155 resistors and `rom256x8_path` has 2,785 devices and 45,652 resistors. Every edge of the path is within the limit at every corner run.

| corner | supply | edge | macro (ps) | path (ps) | path against macro |
|---|---|---|---|---|---|
| tt_27 | 1.2 V | clock to wordline | 2072.5 | 2071.9 | -0.03% |
| tt_27 | 1.2 V | clock to precharge off | 1214.4 | 1211.4 | -0.25% |
| tt_27 | 1.2 V | clock to Q | 1805.0 | 1805.1 | +0.00% |
| tt_27 | 1.2 V | row bit to decode | 2244.7 | 2244.9 | +0.01% |
| tt_27 | 1.2 V | mux bit to select | 2718.7 | 2714.8 | -0.14% |
| tt_27 | 1.2 V | mux bit to inverted select | 392.3 | 385.1 | -1.82% |
| tt_27 | 1.2 V | block bit to precharge on | 2981.8 | 2978.3 | -0.12% |
| ss_85 | 1.14 V | clock to wordline | 3051.0 | 3050.2 | -0.03% |
| ss_85 | 1.14 V | clock to precharge off | 1754.0 | 1751.1 | -0.17% |
| ss_85 | 1.14 V | clock to Q | 2702.8 | 2702.3 | -0.02% |
| ss_85 | 1.14 V | row bit to decode | 3428.2 | 3428.3 | +0.00% |
| ss_85 | 1.14 V | mux bit to select | 4061.9 | 4056.1 | -0.14% |
| ss_85 | 1.14 V | mux bit to inverted select | 631.1 | 620.5 | -1.69% |
| ss_85 | 1.14 V | block bit to precharge on | 4663.3 | 4662.2 | -0.02% |

## Timed nodes

| edge | net | macro node (from its driver) | path node (from its driver) |
|---|---|---|---|
| clock to wordline | `wl3_31` | `wl3_31__a_60168_13371t2` (5,761 Ohm) | `wl3_31__a_60168_13371t2` (5,761 Ohm) |
| clock to precharge off | `pcb3` | `pcb3__a_34622_83t184` (3,575 Ohm) | `pcb3__a_34622_83t184` (3,575 Ohm) |
| clock to Q | `q0` | `q0` | `q0` |
| row bit to decode | `xdec_x3_31` | `xdec_x3_31` (952 Ohm) | `xdec_x3_31` (952 Ohm) |
| mux bit to select | `cs0` | `cs0__a_6893_83t6` (1,474 Ohm) | `cs0__a_6893_83t6` (1,474 Ohm) |
| mux bit to inverted select | `cs0b` | `cs0b__a_6440_83t10` (1,298 Ohm) | `cs0b__a_6440_83t10` (1,298 Ohm) |
| block bit to precharge on | `pcb3` | `pcb3__a_34622_83t184` (3,575 Ohm) | `pcb3__a_34622_83t184` (3,575 Ohm) |

## Cost

Each run simulates 29.5 ns on one thread. The CPU time is that of the ngspice process, the analysis time is ngspice's own, and the memory is the process's peak resident set.

| run | CPU (s) | ngspice analysis (s) | CPU per simulated ns (s) | peak memory (MB) |
|---|---|---|---|---|
| rom256x8_tt_27 | 426.4 | 400.1 | 14.46 | 2,391 |
| rom256x8_ss_85 | 427.9 | 402.8 | 14.51 | 2,391 |
| rom256x8_path_tt_27 | 183.5 | 169.8 | 6.22 | 1,294 |
| rom256x8_path_ss_85 | 189.4 | 175.5 | 6.42 | 1,294 |

## Trimming

The path was checked at each step of its trim, on the same deck, with the macro runs alongside. The machine was shared with other runs, so CPU times differ between rows by load as well as by netlist.

| path | devices | resistors | row bit to decode, tt 27 C | the same, ss 85 C, 1.14 V | path CPU per simulated ns, tt and ss (s) |
|---|---|---|---|---|---|
| every block drawn, blanks in the arrays (8346f91) | 3,265 | 51,933 | +0.01% | +0.00% | 7.15, 7.01 |
| other blocks without arrays, drivers or precharge (08997f4) | 2,209 | 39,480 | -2.02%, failed | -2.05%, failed | 4.63, 4.65 |
| other blocks without arrays, wordline steps or precharge (46b15eb) | 2,785 | 45,652 | +0.01% | +0.00% | 6.22, 6.42 |

Without their drivers, the trimmed blocks lost the metal 2 wordline tracks that the drivers hold low and that the predecode lines of each decode column cross, so the row bit reached the farthest row's decode 45 ps early at tt 27 C and 70 ps early at ss. The check failed that trim, and the drivers were put back. The inverted mux select stays 1.82% early at tt 27 C and 1.69% at ss on every trim, because the mux inputs of the trimmed blocks are small floating nodes where the macro has precharged bitlines, so the pass gates' channel charge differs. It is inside the 2% and is the edge closest to it.
