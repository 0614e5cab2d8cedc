# Energy per read

The `energy` bench reads the fixed 32-word pattern (`pattern.energy_reads`) from `rom256x8` at 10 MHz with `EN` high and prints `pj_per_read`, the supply energy of 32 whole clock periods divided by 32. The charge drawn from `VDD` is integrated by the simulator on a meter capacitor that a current-controlled source fills with a thousandth of the `VDD` current, and the energy is that charge times the supply. The charge that the clock and address sources put into the pins is not counted.

| time | event |
|---|---|
| 0 and 100 ns | the last two words of the pattern are read to settle the macro |
| n x 100 ns | a period starts with the falling clock edge, which strobes the previous read |
| 0.5 ns later | the address changes, inside the hold window |
| 50 ns later | the clock rises |
| 200 ns to 3400 ns | the 32 measured periods, one read each |

Because the settling reads are the last two of the pattern, the window starts from the state that the pattern ends in. The bitlines that the 32nd read discharges are recharged once inside the window, in the first period, as those of every other read are recharged in the period after it. The deck, `benches/energy.sp`, is written by `python3 -m goarom.rom.power deck` from `rom/rom256x8.toml` on every build, and the row `read_energy` runs it at tt 27 C.

## Result on the schematic

The layout of `rom256x8` was not drawn when these runs were made (2026-12-25), so the bench ran on the schematic netlist, which has no wire capacitance.

| figure | pJ | run |
|---|---|---|
| schematic, `pj_per_read` | 1.193 | `signoff sim signoff/rom256x8.toml energy --schematic --corner tt_27 -j 1`, 478 s of CPU |
| optimiser, chosen point (M = 2, B = 4, 10 fingers, driver of 1 finger) | 1.318 | report "Optimiser", table of best points |
| hand calculation with the bit tile's wire | 0.978 | `python3 -m goarom.opt.hand` |
| hand calculation without wire | 0.924 | `goarom.opt.hand.switched` with the wire set to zero, the same device capacitances and the same static term |

| comparison | difference |
|---|---|
| schematic against the optimiser | -9.5% |
| schematic against the hand calculation with wire | +22.0% |
| schematic against the hand calculation without wire | +29.1% |

Two causes account for all but about 1% of the difference from the optimiser. Its decks add the wire of the extracted `rom_bittile` to every bitline and wordline (0.147 fF and 0.132 fF a cell), which the schematic lacks, and the hand calculation puts that wire at 37.6 fF a read, or 0.054 pJ. Its decks also integrate the sampled supply current with `meas integ` at the default `reltol` of 1e-3, which reads this schematic 4.5% high with this bench's timing (1.2467 pJ, table below). The rest comes with the other differences of its deck (one settling read, a window that starts at the address change).

Both hand figures include 0.103 pJ of static energy from the optimiser's standby figure (0.8616 uA over one period). The hand calculation counts the capacitance of the nodes that rise in a read, at one bias, and leaves out short-circuit current. Each group's own share of the schematic figure was measured on a copy of the netlist in which every group of cells takes its `VDD` from its own source and its own meter, with the same deck (ngspice alone, 525 s of CPU). The groups add up to the bench's figure within 0.01%.

| group | pJ a read |
|---|---|
| block enables (precharge and wordline clocks) | 0.374 |
| sense cells | 0.206 |
| predecoders | 0.153 |
| precharge | 0.113 |
| control | 0.102 |
| block multiplexers | 0.096 |
| row decoders | 0.064 |
| wordline drivers | 0.049 |
| select buffers | 0.033 |
| column multiplexers | 0.003 |
| total | 1.193 |

The split shows where the supply charge is drawn, not which node it charges. Charge that moves through a gate capacitance is drawn by the group whose supply sits on the other plate: when the precharge clock falls, for example, the channel charge of the 160 precharge fingers of the block comes from the precharge supply. The groups therefore do not map one to one onto the parts of the hand calculation, and the 29% is not split by part here. About 0.03 pJ of the wordline drivers' share is their leakage over one period (0.27 uA, report "Standby current", section Where the current goes).

## Result on the extracted macro

The extracted runs are ngspice alone on the deck that `signoff sim` writes for tt 27 C, with signoff's extraction of `rom256x8` (with resistance) from the layout of commit 73db723, before `rom_ctrl` gated the inverted clock (design review, finding 30). The gating adds the ENH latch and moves the control beside the sense stack, and the optimiser's re-simulation of the schematic moved by +2.57% with it. The schematic runs are whole `signoff sim ... --schematic --corner tt_27` commands on the same commit. Each run took one core of a loaded machine.

| figure | pJ | CPU time |
|---|---|---|
| extracted, default `reltol`, 25 ns cap (the bench) | 2.729 | 2,757 s |
| extracted, `reltol = 1e-4`, 25 ns cap | 2.725 | 4,340 s |
| schematic, `reltol = 1e-4`, 5 ns cap (`signoff sim ... --schematic`) | 1.346 | 389 s |
| schematic, `reltol = 1e-4`, 25 ns cap | 1.346 | 395 s |
| schematic, default `reltol`, 25 ns cap | 1.373 | 254 s |
| optimiser, chosen point after the finals (report "Optimiser") | 1.395 | |
| hand calculation (`python3 -m goarom.opt.hand`) | 0.985 | |

| comparison | difference |
|---|---|
| extracted against the optimiser | +95.6% |
| extracted against the hand calculation | +177% |
| extracted, default `reltol` against `reltol = 1e-4` | +0.11% |
| schematic, 25 ns cap against 5 ns | +0.01% |

The extracted macro draws about twice the schematic's energy, and the difference is the wiring of the periphery, which neither the optimiser's decks nor the hand calculation count beyond the bit tile's lines. In the extraction each predecode line carries 107 fF (first group) or 122 fF (second group) of wire, because it runs the length of the channel, each block clock 72 fF, each precharge clock 43 fF, the inverted clock 60 fF, the master enable 58 fF, each column select 94 fF and each block select 46 fF. A read that changes its row raises one line of each predecode group, and every read raises the block clock, the precharge clock, the inverted clock and the master enable once, which is about 460 fF, or 0.67 pJ at 1.2 V. With the selects and the column multiplexer outputs that change in the pattern it comes to about 0.9 pJ of the 1.38 pJ between the extracted macro and its schematic. The row limit of 8 pJ is met with a margin of about three.

On the extracted macro the default `reltol` moved the figure by 0.11%, against 2.0% on the schematic, and saved a third of the CPU time, so the bench now runs at the default tolerance. Its time points come from the clock and address edges: 2,629 in 34 periods at a 25 ns cap, of which the cap can force at most four a period.

## Time step and tolerance

These runs chose the first form of the deck, a `tran` step of 0.1 ns with the step capped at 5 ns and `reltol = 1e-4`, on the schematic before the layout existed. The cap and the tolerance were then moved for the extracted macro, as above. The same schematic was run by ngspice alone with other settings at tt 27 C.

| integration | step and cap | reltol | pJ a read | against the bench | CPU time |
|---|---|---|---|---|---|
| meter (the bench) | 0.1 ns, 5 ns | 1e-4 | 1.1927 | | 478 s, the whole `signoff sim` command |
| meter | 10 ps, 0.5 ns | 1e-4 | 1.1925 | -0.02% | 835 s |
| `meas integ` | 0.1 ns, 5 ns | 1e-3 | 1.2467 | +4.5% | 304 s, the whole `signoff sim` command |
| `meas integ` | 0.1 ns, 1 ns | 1e-3 | 1.2658 | +6.1% | 476 s |
| `meas integ` | 10 ps, 0.5 ns | 1e-3 | 1.2585 | +5.5% | 628 s |
| `meas integ` | 10 ps, 0.1 ns | 1e-3 | 1.1990 | +0.5% | 2,055 s |

The finer step moves the bench's figure by 0.02%, well within 1%. With `meas integ` at the default `reltol` the figure moved by up to 6% from one step setting to another, and of those runs only the one with a 0.1 ns cap came within 1% of the bench. Runs of eight periods show the two causes apart. With `meas integ` and `reltol = 1e-4`, one period came out at -0.64 pJ. With the meter and `reltol = 1e-4`, every period moved by under 1% between caps of 5 ns, 1 ns and 0.1 ns (the last with a 10 ps step). With the meter at the default `reltol` and a 5 ns cap, five of the six measured periods read 5.5% to 7.3% higher than with the meter at `reltol = 1e-4`. The meter and the tighter tolerance cost 57% more CPU time than the first form of the deck.
