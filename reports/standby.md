# Standby current

With `EN` low every block of `rom256x8` is disabled: its wordlines are held low, its precharge is off and its bitlines float. The `standby` bench measures the supply current in that state and prints `current_ua`, the largest of three averages taken in one transient run with `EN` low and the address at 0 throughout.

| figure | clock | averaged over |
|---|---|---|
| `low_ua` | stopped low since the start | 50 ns to 100 ns |
| `running_ua` | 10 MHz, first rise at 150 ns | 200 ns to 400 ns, two whole periods after one settling period |
| `high_ua` | stopped high after its rise at 450 ns | 500 ns to 600 ns |

A period starts at the falling edge, so each averaged period holds one rise and one fall. The charge drawn from `VDD` is integrated by the simulator on a meter capacitor that a current-controlled source fills with a thousandth of the `VDD` current, and each average is the meter's charge over its window divided by the window. The charge that the clock source puts into the `CLK` pin is not counted. The deck sets `reltol = 1e-4`, because the default of 1e-3 read the running-clock current 3.9% high at tt 27 C (1.5245 uA against 1.4676 uA).

The run starts from an operating point in which the two enable latches of `rom_ctrl` are held low by `.ic`, and the master and slave latch of every sense cell in the state that a read of all ones leaves. A closed latch also has a balanced solution, and an operating point found with `.nodeset` alone landed on it: with the clock high, `ENL` settled at 0.68 V and the supply current read 22 uA at tt 27 C on a variant of the netlist. The transient then carries the latches into the high-clock state along a real history.

The deck, `benches/standby.sp`, is written by `python3 -m goarom.rom.power deck` from `rom/rom256x8.toml`. Its post script, `python3 -m goarom.rom.power standby`, reads the three averages from the run's log and prints the largest as `current_ua`. It then checks the gate nets (below) and fails the run if one of them is off its rails or held by nothing, so a floating gate fails both standby rows. The rows are `standby_current` at tt 27 C (at most 2 uA) and the stretch row `standby_current_ff` at ff 85 C (at most 20 uA).

## Results on the schematic

The layout of `rom256x8` was not drawn when these runs were made (2026-12-25), so the bench ran on the schematic netlist through `signoff sim signoff/rom256x8.toml standby --schematic --corner CORNER -j 1`. The schematic has no wire capacitance and no wiring resistance.

| corner | `low_ua` | `running_ua` | `high_ua` | `current_ua` | row | CPU time |
|---|---|---|---|---|---|---|
| tt 27 C, 1.2 V | 0.862 | 1.468 | 0.825 | 1.468 | met (2 uA) | 46 s |
| ff 85 C, 1.2 V | 102.3 | 101.1 | 98.1 | 102.3 | missed (20 uA) | 41 s |

The CPU time is the user and system time of the whole `signoff sim` command. The stopped-clock figures agree with the optimiser's standby column for the chosen point (0.8616 uA and 102.3 uA, report "Optimiser", table of best points). At tt 27 C the running clock sets the figure, and at ff 85 C the clock stopped low does. The deck caps the step at 5 ns; the tt 27 C run repeated by ngspice alone with a 1 ns cap gave the same three figures within 0.04%.

## Where the current goes

Each group's share was measured on a copy of the schematic netlist from the runs above in which every group of cells takes its `VDD` from its own source and its own meter, with the same deck and the same three windows (ngspice alone, 55 s of CPU at tt 27 C and 41 s at ff 85 C). The groups add up to the bench's figures to the last digit printed. The cell-bench column multiplies the leakage figures of runs `leakage_tt_27_1.2V` and `leakage_ff_85_1.2V` (report "Cell benches") by the number of instances.

| group | cells | tt 27 C, clock low (uA) | tt 27 C, running (uA) | ff 85 C, clock low (uA) | cell benches, tt / ff (uA) |
|---|---|---|---|---|---|
| row decoders | 128 `rom_rowdec2` | 0.277 | 0.277 | 33.0 | 0.269 / 32.0 |
| wordline drivers | 128 `rom_wldrv_f1` | 0.269 | 0.269 | 32.0 | no bench of the one-finger driver |
| sense cells | 8 `rom_sense` | 0.118 | 0.316 | 14.0 | no bench |
| predecoders | `rom_predec`, `rom_predec3` | 0.095 | 0.095 | 11.2 | 0.029 / 3.5 for `rom_predec` alone |
| block enables | 4 `rom_blocken` | 0.076 | 0.076 | 9.0 | no bench |
| control | `rom_ctrl` | 0.013 | 0.410 | 1.5 | no bench |
| select buffers | 3 `rom_selbuf` | 0.013 | 0.013 | 1.5 | 0.013 / 1.50 |
| block multiplexers | 8 `rom_colmux` | 0.000 | 0.010 | 0.000 | no bench |
| precharge | 16 `rom_precharge` | 0.002 | 0.002 | 0.07 | 1.56 / 159 with bitlines at 0 V |
| column multiplexers | 32 `rom_colmux2` | 0.000 | 0.000 | 0.000 | 0.078 / 7.9 with inputs at 0 V |
| total | | 0.862 | 1.468 | 102.3 | |

The decoder side (row decoders, drivers, predecoders, block enables and select buffers) draws 85% of the stopped-clock current at both corners, and the row decoders and the drivers draw about a third each. The cell benches hold the bitlines and multiplexer inputs at 0 V, while in the macro they float up to within 1 mV of `VDD` at both corners, so the precharge and the column multiplexers leak almost nothing here. The running clock adds 0.61 uA at tt 27 C, nearly all of it in the control cell, which drives `CLKB` to the four block enables and eight sense cells, and in the slave latches of the sense cells, which open and close with `CLKB`. That part scales with the clock frequency.

## Gate nets in standby

No node that drives a gate may float in standby (goarom architecture, section Block enable and standby; design review, finding 10). The post script checks this on the netlist that the run simulated (the `cells.spice` and `run.sp` of the run folder) at two states, the end of the clock-low window (100 ns) and the end of the clock-high window (600 ns), sampled from the run's `standby.raw`. A gate net is every net on the gate of a kit transistor, after the hierarchy is flattened to ngspice's node names. It fails in either case below.

| fault | rule |
|---|---|
| off the rails | its voltage lies more than 10% of the supply from both `VSS` and `VDD` |
| held by nothing | no chain of conducting transistors and resistors joins it to a source of the deck; a transistor conducts when its gate overdrive over the lower of drain and source (nfet), or under the higher (pfet), is at least half the supply |

The second rule finds a node that sits near a rail only through leakage, which the voltage alone cannot show. An nfet pass gate that passes a high to an inverter input leaves that input at 1.0 V at tt 27 C, and the test case of the check reports it.

On the schematic the check found all 673 gate nets held and within 10% of a rail in both states at both corners (`floating_gates = 0` in the runs above). The farthest from its rail was the predecode line `xdut.xdec.xpre1.x3.q`, 7.2 mV above `VSS` at ff 85 C. The 64 bitlines, the multiplexer nodes and the open drains of the `rom_bit1` cells are held by nothing, as expected, and none of them drives a gate.

What the check can see:

- every transistor gate of the simulated netlist, so after the layout exists it will check the extracted macro, whose resistor pieces join a net;
- the two stopped-clock states at each corner that the bench runs, with the address at 0 and the latches in the state of a read of all ones;
- a node held only by leakage, even when its voltage is near a rail.

What it cannot see:

- the running clock, where a node may be driven in one phase and float in the other;
- other addresses, other stored words in the latches, and other corners than those run;
- how strong the holding path is, because a weak keeper counts as much as a large driver;
- whether a node that sits within 10% of a rail draws current in the gates it drives at another corner;
- any device that is not a kit MOS transistor, such as a diode.

## Results on the extracted macro

The runs below are of `signoff sim signoff/rom256x8.toml standby --corner tt_27,ff_85 -j 2` on the extracted `rom256x8`, whose `rom_ctrl` holds the inverted clock `CLKB` low while the macro is idle (design review, finding 30). Their folders are `build/signoff/rom256x8.sim.standby/spec/standby/tt_27` and `ff_85`, and the command took 11.7 CPU minutes.

| corner | `low_ua` | `running_ua` | `high_ua` | `current_ua` | row |
|---|---|---|---|---|---|
| tt 27 C, 1.2 V | 0.589 | 0.804 | 0.572 | 0.804 | met (2 uA) |
| ff 85 C, 1.2 V | 69.43 | 69.02 | 68.08 | 69.43 | missed (20 uA) |

The running clock adds 0.215 uA at tt 27 C, where the free-running `CLKB` had added 1.71 uA (design review, finding 29). What remains is the clock's own load inside the macro, such as the local clock inverter of the enable latch. The groups of the table above were measured on the schematic with the free-running `CLKB`, so its control row no longer holds.

The deck's `.ic` names are those of the schematic. Signoff gave them the names of the extracted netlist (`xdut.xctrl_enh`, `xdut.xsense0_mq` and so on), and the check found all 5251 gate nets held and within 10% of a rail in both states at both corners. With `CLKB` low at the operating point the slave latches of the sense cells are closed too, and they have a balanced state. A first run at ff 85 C with `.ic` on the master latches alone landed the slave latch of sense cell 4 on it, with `xdut.xsense4_sqb` at 0.593 V, and the check failed the run. The deck now holds each slave latch's `SQ` low, the state that a read of all ones leaves, and the high-phase enable `ENH` low.

## Not run

Only tt 27 C and ff 85 C were run, on the schematic and on the extracted macro.
