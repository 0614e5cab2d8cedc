# goarom

goarom is a Python library that draws SKY130 layout primitives with `klayout.db` and compiles low-power NOR ROM macros from them. The first macro is `rom256x8`, a 256-word by 8-bit synchronous ROM at 1.2 V. Every layout is drawn from source, every netlist is written apart from the layout, and every block is judged by the `signoff` command.

## Design

The bit cell is one `nfet_01v8_lvt` of W = 0.42 um and L = 0.15 um. A stored 0 has its drain contacted to the metal 1 bitline and a stored 1 has none. Two cells mirrored about a shared source contact form a pair, and the source lines of a row run in local interconnect to metal 1 ground straps. Wordlines run in poly and are brought up to metal 1 by staggered poly contacts at the array edge. The cell measures 0.69 um by 0.69 um (0.476 um2).

The primitives are functions that return a `klayout.db` cell together with the SPICE that the cell must match.

| primitive | module | signed-off sample |
|---|---|---|
| multi-finger lvt MOS with shared diffusion and `lvtn` over the gates | `goarom/primitives/mos.py` | `prim_nfet`, `prim_pfet` |
| substrate and n-well tap strips at the pitch of a cell row | `goarom/primitives/taps.py` | `prim_taps` |
| tiler that abuts cells on their pitch with mirrored rows or columns | `goarom/primitives/tiler.py` | `prim_tiled` |

Layer numbers and the design rules are kept in `goarom/tech.py` under the rule names of the SKY130 rule manual. Every shape lies on a 5 nm grid. Every gate lies at least 0.18 um inside `lvtn` (lvtn.4b). A bit cell and a precharge column draw `lvtn` to their frames, 0.135 um from their gates, so the bit tile and each array carry it 45 nm past their last column, where no strap follows, and each precharge row 45 nm past both outer columns. A gate row carries it at least 0.18 um past its n and p diffusions.

| cell | schematic | notes |
|---|---|---|
| `rom_bit0`, `rom_bit1` | `cells/rom_bit0.spice`, `cells/rom_bit1.spice` (hand-written) | signed off inside `rom_bittile` |
| `rom_bittile` | `cells/rom_bittile.spice`, typed out by `cells/rom_bittile.py` from `cells/rom_bittile.bits` | 4 by 4 bits with mixed contents, ground strap, wordline contacts and a substrate tap strip |
| `rom_predec` | `cells/rom_predec.spice` (hand-written) | 2-to-4 predecoder; true and inverted inputs reach the NAND gates on metal 3 |
| `rom_rowdec` | `cells/rom_rowdec.spice` (hand-written) | NAND3 and inverter, the AND of one line from each predecode group |
| `rom_rowdec2` | `cells/rom_rowdec2.spice` (hand-written) | NAND2 and inverter, the row decoder for two predecode groups |
| `rom_predec3` | `cells/rom_predec3.spice` (hand-written) | 3-to-8 predecoder, a gate row six bit rows (4.14 um) high, because its six true and inverted inputs need six metal 3 tracks |
| `rom_wldrv` | `cells/rom_wldrv.spice` (hand-written) | small NAND2 of X and the block clock, then a four-finger inverter whose pull-ups take their source from the block clock (body on VDD), so they do not leak in standby; WL is active high |
| `rom_precharge` | `cells/rom_precharge.spice` (hand-written) | four columns of ten 0.42 um by 0.35 um pfet fingers stacked along each bitline, over an n-well tap strip |
| `rom_selbuf` | `cells/rom_selbuf.spice` (hand-written) | select buffer of one address bit in a gate row, a two-finger inverter from A to SB and another from SB to S |
| `rom_colmux2` | `cells/rom_colmux2.spice` (hand-written) | pass-nfet tree of two inputs at the bitline pitch with a precharge pfet on OUT; IN0 passes while S0 is low and IN1 while it is high |
| `rom_colmux`, `rom_colmux8` | `cells/rom_colmux.spice`, `cells/rom_colmux8.spice` (hand-written) | balanced pass-nfet trees of four and eight inputs at the bitline pitch, a precharge pfet on every merged node |
| `rom_ctrl` | `cells/rom_ctrl.spice` (hand-written) | latches `EN` while `CLK` is low, clocked by a one-finger inverter of its own, and drives the latched enable ENL to the block enables through a four-finger inverter. The master enable is MEN = CLK and ENL. ENH holds ENL through the low phase after each high phase, and the inverted clock CLKB = not CLK and (ENL or ENH) is a NOR of four clock fingers fed from six header pfets on the enable; it opens the slave latches, stays low in standby and still opens them after a read in which `EN` fell. The precharge clock CLKP = not CLK and not MEN and (ENL or ENH) has six clock fingers fed through five MEN pfets from seven header pfets, so it falls with `CLK` but rises only after MEN has fallen, and PCS = not (CLKP or standby), buffered by four fingers, gates the sense-node and block-multiplexer precharge. No precharge reaches a sense node before the master latches have closed |
| `rom_blocken` | `cells/rom_blocken.spice` (hand-written) | SEL = block address lines and ENL; BCLK = CLK and SEL to the wordline drivers, PCB = not (CLKP and SEL) to the precharge through inverters of four and sixteen fingers. The netlister gives a block of more than 160 precharge fingers a sized copy, one driver finger for every ten precharge fingers in steps of four, so that PCB turns the precharge off before the wordline rises |
| `rom_sense` | `cells/rom_sense.spice` (hand-written) | sense-node pull-up while PCS is low, a weak keeper (W = 0.48 um, L = 1 um) on the sense node while the sense output is low, sense inverter, NAND master latch open on MEN, NAND slave latch open on CLKB |

A read takes one clock cycle. While `CLK` is high the selected block's wordline is up, its precharge is off and the master latches follow the sense inverters. When `CLK` falls, MEN falls and the master latches close. Only then does the precharge clock CLKP rise, so the block precharge and, through PCS, the sense-node and block-multiplexer precharge start after the master latches hold the word. The slave latches open on CLKB, which rises on the falling edge without waiting for MEN, and pass the word to `Q`.

The sense node `SN` of `rom_sense` is its input port, so that the critical path can bring it out as the test pin `SENSE_TP`. The predecoder, row decoder, wordline driver, control, block enable and sense cells are gate rows four bit rows (2.76 um) high, drawn by `goarom/cells/logic.py`. Each row carries a substrate tap strip under its ground rail and an n-well tap strip under its supply rail, centred on the row's edges, so that mirrored rows share them. The four row decoders and drivers of four bit rows stand side by side. Nets that join stages out of order run on metal 3 tracks over the row. In the wordline driver the block clock reaches the pull-up sources of the output inverter on local interconnect and a metal 1 strap over the p diffusion, because the decode column runs its wordline and select tracks across the driver on metal 2 and metal 3. Sizes are parameters of the generators; the signed-off cells use the default sizes above.

## Contents and blocks

A contents file is plain text. Its first line holds two positive integers, the word width and the word count; each following line is one word of 0s and 1s, most significant bit first, word 0 first. CRLF line ends, blanks or tabs after a word and blank lines after the last word are accepted. A blank line among the words is refused, because it would shift every word after it, and so are any other character, a word of the wrong length, and too few or too many words. Each error reads `FILE:LINE: reason`. `python3 -m goarom.rom.contents FILE --split M --blocks B` prints the matrix of each block and exits non-zero on any error, as it does for a split or block count that is not a power of two or does not fit the word count.

With `M` = 2^k mux inputs and `R` = 2^r rows a block, word `w` goes to block `w >> (r + k)`, row `w mod R` and mux position `m = (w >> r) mod M`, and its bit `j` to column `j * M + m` of the block. `goarom/rom/contents.py` gives the block matrices and the words read back from them.

A geometry file in `rom/` names the contents, the split `M`, the block count `B`, the precharge fingers a column and the driver fingers, and may name the decoder and critical-path cells. `rom/rom16x16.toml` was chosen by hand from the figures of the cell benches and gives its reasons. The optimiser wrote `rom/rom256x8.toml` (report "Optimiser").

| geometry | contents | M | B | precharge fingers | driver fingers | netlists |
|---|---|---|---|---|---|---|
| `rom/rom16x16.toml` | `tests/cases/rom16x16_random.rom`, 32 words of 8 bits | 2 | 1 | 10 | 4 | `rom16x16` with its decoder `rom16x16_decoder` |
| `rom/rom256x8.toml` | `tests/cases/rom256x8_default.rom`, the image the macro is built and signed off with | 2 | 4 | 10 | 1 | `rom_decoder`, `rom256x8`, `rom256x8_path` |

`python3 -m goarom.rom.netlist GEOMETRY...` writes the schematic of each block to `build/spice/` from the hand-written leaf schematics. It takes `M` of 2, 4 or 8, `B` of 1, 2, 4 or 8, 16 to 512 rows a block, a whole number of four-column precharge cells, at least ten precharge fingers and at least one driver finger, and refuses anything else without writing a file. Row addresses of up to five bits are decoded by two predecoders and `rom_rowdec2`, longer ones by three and `rom_rowdec`. A group of three bits takes the 3-to-8 predecoder `rom_predec3`, so row addresses of five, seven, eight and nine bits need it. The optimiser's choice for `rom256x8`, 32 rows a block, has five row bits, so `rom_predec3` must be drawn with `rom_decoder`. A precharge, driver or block enable of other than the drawn size is written as a sized copy, and a sized precharge copy is named after its block so that a block and its critical path can share a deck. Output bit 0 of the contents, the most significant, drives `Q7`. The wordlines are the last ports of a decoder, because ngspice reads node 100 and later of an instance line as an expression: where such a node is named `VDD`, the parameter `vdd` that signoff's decks define ties it to a node called `{vdd}`, and the whole decoder loses its supply. This was seen on decoders of 128 wordlines, and the netlister refuses any line that puts `VDD` after node 99.

The last block, its last row and its last column are the farthest from the periphery, so the layouts place the precharge and multiplexers at the row-0 end of the bitlines and the drivers at the column-0 end of the wordlines. The critical path `rom256x8_path` keeps the control, predecode, selects and sense cells of `rom256x8` and the farthest block whole but for two lines of bits: its last row, contacted in every column, and its last column, contacted in every row but the second last. Of the other blocks it keeps the decode columns, block enables and column multiplexers. It reads a 0 at address 255 and a 1 at address 254, and brings out that column's bitline as `BL_TP` and its sense node as `SENSE_TP`.

The decoder check, `python3 -m goarom.checks.decoder GEOMETRY... [--layout build/gds]` (`make checks`), solves one operating point per address at tt, 27 C. It requires exactly one wordline above 90% of `VDD`, the one that the address map gives, every other wordline below 10%, one conducting path through each column and block multiplexer, and a distinct (block, wordline, mux path) for every address, and fails naming each address that breaks a rule. With `--layout` it runs on the devices that Magic extracts from the built GDS of the decoder (`goarom/checks/extract.py`), named by the top cell's labels alone, so that it judges a layout that does not match its schematic too; `make checks` runs it so on `rom_decoder`. Without it, it runs on the schematic, as the unit tests do. The 16x16 block has no decoder cell of its own, and the `pattern` bench reads every address of its layout.

The `pattern` bench, `benches/pattern.sp`, is typed out by `python3 -m goarom.rom.pattern deck` from `rom/rom16x16.toml`. It reads every address of `rom16x16` once in a 10 ns clock, in an order that puts a 1 read straight after a 0 read on as many bitlines as it can (a test finds one on every bitline that holds both values, for each of the three 16x16 images), and its post script, `python3 -m goarom.rom.pattern post`, compares `Q` 50 ps before each falling edge with the contents. A level between 20% and 80% of `VDD` is an error, and so is every word of the order that the run did not reach. It prints `errors` and `words`. signoff runs it on the extracted `rom16x16` at all 15 corners; the project's row `pattern_errors_tt` holds the same figure at tt 27 C alone, for the read faults. Its `tran` step is 1 ns, which read the same words as a 100 ps step. signoff runs it on the C-only extraction of `rom16x16`, where a run at tt 27 C took 66 CPU seconds against 292 on the RC netlist, with the same words read (report "Extraction comparison").

The `read` bench runs on the extracted `rom256x8`. `python3 -m goarom.rom.read deck` types out `benches/read_short.sp` and `benches/read_full.sp` from `rom/rom256x8.toml`, and the pattern bench's post judges both. The timing is read from `rom/rom256x8_timing.toml`, the datasheet timing at ss, 1.14 V. The clock is low for the longer of the minimum low time and setup plus hold and high for the minimum high time, and the address and `EN` change the hold time after each falling edge. The reads that are placed at the setup edge change them exactly the setup time before the rising edge instead. The generator fails, naming the file, when the file or one of its keys is missing, a figure is not a finite number, a figure other than the hold is not positive, the hold reaches back to the rising edge, or the period leaves no valid `Q` 50 ps before the next falling edge. Keys that it does not know are ignored. The short form, the one that CI runs at all 15 corners, reads eight words in nine periods, chosen from the contents:

| case | periods | what the case holds |
|---|---|---|
| block just entered | 154, 218, 138 | 154 leaves the columns of block 2 at 0 V, 218 moves to block 3, and 138 enters block 2 at the setup edge with a 1 on all eight columns (design review, finding 1) |
| farthest 0 | 227, 255 | 227 sets up block 3, and 255 reads 0 from column 15, row 31 |
| 1 straight after 0 | 254 | a 1 on all eight columns that 255 left at 0 V |
| block woken from standby | 166, standby, 189 | 166 leaves seven columns of block 2 at 0 V, `EN` falls as the address moves to 230 in block 3, the clock runs for one period with `EN` low, and `EN` rises with the address of 189 at the setup edge, which reads 1 on those columns (design review, finding 37) |

The period with `EN` low is written as `standby` in the deck's order line. The post requires `Q` to hold 166 through it and does not count it as a word, and every strobe that a run does not reach is an error. The full form reads all 256 addresses with `EN` high and runs only with `-D form=full`, with a limit of 120 minutes. With the datasheet figures (setup 5.7 ns, hold 0 ns, high 8.3 ns, low 6.2 ns) the period is 14.5 ns, and every read of the short form changes its address 5.7 ns before the rising edge, 0.5 ns after the falling one. In `.ci/run` at 5df6513 it printed 0 errors and 8 words at each of the 15 corners. At the provisional timing that the file held before the search (setup 5.5 ns, high 9 ns, low 6 ns), `signoff sim signoff/rom256x8.toml read --corner ss_85` and `--corner tt_27` took 113 s and 127 s of user time for the whole command, of which the extraction takes about 19 s.

The `vmin` bench finds the lowest supply at which `rom256x8` reads every word of the read bench. `python3 -m goarom.rom.read deck` also types out `benches/vmin_short.sp` and `benches/vmin_full.sp`, with the stimulus and order of the read deck of the same form, and every stimulus level written as `{vdd}`. In one ngspice run the control script simulates the deck at the corner's own supply and then bisects six times between 0.6 V and that supply, with `alterparam vdd` and `reset` before each transient. After each transient it judges every strobe of the order as the read post does, with a 1 above 80% and a 0 below 20% of the present supply, and a supply that reads every word becomes the upper end of the interval, any other the lower end. It prints `volts`, the upper end after the last step, so the figure is at most 9.375 mV above the lowest passing supply at a 1.2 V corner. The bisection takes 0.6 V as failing without a run and assumes that no supply above a passing one fails. If a word reads wrong at the corner's own supply, the script prints no `volts`, so the row fails, and echoes why. The row `vmin` runs at tt 27 C on the C-only extraction. `signoff sim signoff/rom256x8.toml vmin --corner tt_27` printed 0.95625 V at the provisional timing and again at the datasheet timing, over the stretch limit of 0.9 V. Seven of the 9 strobes read wrong at 0.9 V, and one at 0.9375 V and at 0.946875 V. The command took 541 s of user time for its seven transients and the extraction. The full form simulates 25.6 times as long, about 231 CPU minutes from that run, so the bench has a limit of 360 minutes.

The timing rows run on the RC extraction of `rom256x8_path`, whose far column carries the bit of `Q0` on `BL_TP` and `SENSE_TP`. Their decks are typed out by `goarom/rom/cycles.py`, which packs the cases of the margin bench into two transients. The first enters the far block from word 1, which differs from word 254 in every address bit, at the setup edge with the block's columns and mux outputs at 0 V by `.ic`, and reads 254 (a 1 on every output), then 255 (the full row, a 0 on every output) and 254 again (a 1 straight after a 0). The second starts in standby with the columns at 0 V and raises `EN` and changes the address to 254 together at the setup edge, so the block is woken from standby. Every output register starts at `Q` = 0, so the four reads give both edges of `Q`. The inner nets are named as in the schematic, which signoff maps onto its extraction.

| case | read | what it holds |
|---|---|---|
| entered | 254 after word 1, columns from 0 V | a block entered at the setup edge (design review, finding 1) |
| zero | 255 after 254 | a 0 from a fully precharged column on the fully loaded row, at the minimum high time (second review, case 2) |
| after_zero | 254 after 255 | a 1 straight after a 0 on the same column, at the minimum low time (finding 3) |
| woken | 254 after standby, columns from 0 V | a block woken from standby by `EN` at the setup edge (findings 31 and 37) |

The datasheet timing is searched by `python3 -m goarom.rom.timing search` (`make timing`, not part of CI) on signoff's nominal RC extraction of `rom256x8_path` at ss, 1.14 V, −40 C and 85 C, in a fixed number of bisection steps, with ideal sources making 50 ps edges at every input pin and no load on `Q`. The table holds under those conditions. A slower edge at `CLK` needs a longer high time than the table's minimum as well as giving a longer clock-to-`Q`, and a load on `Q` also gives a longer clock-to-`Q`. A step passes only when every word that it judges reads right and each judged case keeps a bitline margin of 150 mV, the specification's, and `python3 -m goarom.rom.timing datasheet` adds a guard band of a tenth, at least 0.2 ns, and writes `rom/rom256x8_timing.toml` and report "Timing parameters". The read, access, margin and minimum-supply decks read that file. The maximum high time is measured by `python3 -m goarom.rom.leak`, which holds `CLK` high for 100 us after a read of the 1 on the far column, whose other 31 cells are contacted, at fs, ff and sf 85 C, and `make timing` runs all three and writes their figures into the report.

| parameter | datasheet | searched, worse corner |
|---|---|---|
| setup of `A` and `EN` before the rising edge | 5.7 ns | 5.094 ns, a block woken by `EN` at −40 C (4.906 ns for the address alone) |
| hold of `A` after the falling edge | 0 ns | −3.688 ns at 85 C |
| hold of `EN` after the rising edge | 0 ns | −1.20 ns at −40 C and 85 C |
| minimum high time | 8.3 ns | 7.50 ns at −40 C, with a 50 ps edge at `CLK` on the nominal extraction; a slower edge needs longer |
| minimum low time | 6.2 ns | 5.56 ns at −40 C, because the block precharge waits for the master latches |
| clock-to-`Q`, falling edge to the last `Q` within 10% of its rail | 3.19 ns | measured at −40 C at the datasheet timing, with a 50 ps edge at `CLK` and no load on `Q` |
| maximum high time | longer than 100 us | no margin under 150 mV within the run at fs, ff or sf 85 C |

At the datasheet timing the period is 14.5 ns, the minimum high and low times, and a read that changes its address does so at the setup edge, 0.5 ns after the falling edge. In `.ci/run` at 56d946d signoff's `margin` and `access` benches on the RC path at this timing printed a least margin of 394.3 mV over the 15 corners at 1.2 V (at fs 85 C), 486.2 mV over the 40 samples at tt 27 C and 465.9 mV at ss 85 C, 1.14 V, and an access time of 16.93 ns at ss 85 C, 1.14 V, with 50 ps edges at every input pin and no load on `Q`, and every word right. That is over the 15 ns of the specification, and `access_time` stays in `signoff/pending` (design review, finding 38). The row `bitline_margin_edge` printed 467.1 mV in the same run. The access deck, `benches/access.sp` (`python3 -m goarom.rom.access deck`), runs the four reads at the datasheet timing with every address change exactly at the setup edge and the clock high for the minimum high time, at a 100 ps step. Its post, `python3 -m goarom.rom.access post`, times each read from its address change to the last `Q` bit within 10% of its final rail, and prints `t_aq_ns`, the slowest. A bit that is wrong or outside its band at the end of its window, the next falling edge, times the read at that end, so a wrong read fails the row (design review, finding 17). The margin deck, `benches/margin.sp` (`python3 -m goarom.rom.margin`), runs the same reads at a 1 ns step, finds each transient's operating point by a 2 ns transient at its starting levels (ngspice's `optran`), and takes the levels where the master latches close, as `MEN` falls through half the supply after each strobe's falling clock edge: for a 1 the lower of `BL_TP` and `SENSE_TP`, for a 0 the higher. A case in which `MEN` does not fall before the next rising edge prints no margin, so the row fails. Four nanoseconds after the last strobe, when the last master latch has closed, a switch ties `SENSE_TP` to a copy of the sense inverter's output, so the node settles at that instance's own trip point, the run goes on until 13.5 ns after that strobe, and the trip point must have moved by less than 2 mV in the last nanosecond. The deck prints each case's margin and `mv`, the least of them, and a case whose `Q` reads wrong counts as the negative supply. signoff runs it at all 15 corners, in 40 mismatch samples at tt 27 C (the trip point then carries the sample's own mismatch, design review, finding 6) and at ss 85 C, 1.14 V for the project's row `bitline_margin_ss_85`, which holds the margin at one corner so that a precharge fault costs one run of the rebuilt path (design review, finding 34). `benches/margin_edge.sp` reads the far pair alone (the cases zero and after_zero) behind a clock ramp of 1 ns from 10% to 90% at ss 85 C, 1.14 V for the project's row `bitline_margin_edge`, and `benches/margin_hrhc.sp` does the same on `rom256x8_path_hrhc`, a copy of the path that `python3 -m goarom.rom.hrhc` extracts with resistance in the kit's high-resistance, high-capacitance Magic style, for the row `bitline_margin_hrhc`. On that netlist the far word reads wrong at ss, 1.14 V, 85 C at the datasheet timing. In a hand run at df86534 of the deck that `signoff sim` writes for it, with the `.ic` of inner nets left out and `MEN` and the sense output probed by Magic's names, word 255 read `11111111`: where `MEN` fell, `BL_TP` stood at 98 mV but the sense node behind the multiplexers at 815 mV, 143 mV above the trip point of 672 mV, and the sense node crossed the trip point 0.7 ns later. Word 254 after it read right with a margin of 429.9 mV. The row stays in `signoff/pending` as not met. signoff gives it no value in any case: it matches that netlist against the schematic but does not give it the schematic's net names, so the deck's probes of inner nets do not reach it.

`python3 -m goarom.rom.power deck` types out the `energy` and `standby` decks. `energy` reads the fixed 32-word pattern at 10 MHz at tt 27 C and prints the supply energy of 32 whole periods divided by 32 (report "Energy per read"). `standby` holds `EN` low with the clock stopped low, running at 10 MHz and stopped high, and prints the worst average supply current. Its post, `python3 -m goarom.rom.power standby`, also fails the run when a net that drives a gate is off its rails or held by nothing (report "Standby current"). The deck holds the latched enables low and every master and slave latch in the state of a read of all ones while the operating point is found. On the extracted `rom256x8` it printed 0.820 uA at tt 27 C, with the clock running, in `.ci/run` at 5df6513, and 69.4 uA at ff 85 C, with it stopped low, at an earlier commit (design review, finding 30).

`python3 -m goarom.rom.delays` (`make checks`) holds the critical path to the macro. It runs one deck on `rom256x8` and on `rom256x8_path`, both extracted with resistance (`signoff extract ... -D extraction=rc`), and fails, naming the edge and both figures, when any delay of the path is more than 2% from the macro's. The edges are those that `CLK` launches (to the farthest wordline, to the precharge turning off, and from the falling edge to `Q`) and those that the address launches (a row bit to the farthest row's decode, a mux bit to the far block's mux selects, a block bit to the entered block's precharge turning on), each timed at the gate with the most resistance from the net's driver, so that a trim that drops a load on a clock, predecode, mux-select or block-select net fails it. CI runs it at tt 27 C, about 650 CPU seconds, and `--report` adds ss, 1.14 V, 85 C and writes report "Critical path against the macro".

`python3 -m goarom.rom.extraction run` and `compare` judge the C-only netlists that the word, charge and leakage rows run on against the RC ones, bench by bench at one corner: the words read and `Q` at each strobe within 50 mV for `read` at ss 85 C and `pattern` at tt 27 C, and the energy and the standby current within 5% at tt 27 C (report "Extraction comparison"). It is run by hand when a block's layout or the extraction changes, because its RC energy run alone takes about 47 CPU minutes, and is not part of CI.

The optimiser, `python3 -m goarom.opt` (`make optimise`, with `WORKERS` ngspice runs at once), chooses the split `M`, the block count `B`, the precharge fingers (10 to 16) and the driver fingers (1 to 8) of `rom256x8` for the least read energy, and writes them to `rom/rom256x8.toml`. It uses Optuna rather than pymoo because the constraints are hard limits on one objective, so a constrained TPE sampler with a fixed seed and trial count suits it, and a front of energy against delay is not needed to pick a point. Each (M, B) pair gets its own study, which starts from the smallest sizes. A trial renders the decks of `goarom/opt/templates/` for its geometry, writes the schematic macro with the netlister into a run folder of its own and runs ngspice on one thread per deck, with the KLU solver. The bitline and wordline of every cell get the wire capacitance of the inner lines of the extracted `rom_bittile`. A deck that fails or prints no figure fails the trial, and Optuna keeps it out of the choice. Trials screen on the first four reads of the fixed 32-read pattern, and the best screening point of each pair is run again on all 32. The constraints are the access-time and standby rows of the limits file and a first precharge from 0 V within the setup time at ss, 1.14 V, -40 C and 85 C. The setup time of these decks is a provisional 4 ns and the clock high time 5 ns. The characterised datasheet gives 5.3 ns and 9.1 ns (report "Timing parameters"), and the optimiser's table was not run again at them.

The search in `reports/optimiser.md` ran six trials on each of the nine pairs with nine workers on eight cores in 159 minutes. Every pair's best point met the constraints, and the least energy was M = 2, B = 4 (32 rows a block), ten precharge fingers and a one-finger driver:

| figure | chosen point | limit |
|---|---|---|
| read energy, tt 27 C, 10 MHz, 32 reads | 1.318 pJ | 8 pJ |
| access time, ss 1.14 V 85 C | 9.26 ns | 15 ns |
| first precharge from 0 V, ss 1.14 V, -40 C and 85 C | 1.71 ns and 1.86 ns | setup time, 4 ns |
| standby, tt 27 C | 0.86 uA | 2 uA |
| standby, ff 85 C | 102 uA | 20 uA (stretch row, not met) |
| leaf footprint, without routing | 7447 um2 | |

No point of the search comes near the stretch row of standby at ff 85 C: the best is 47.6 uA, at M = 8. Across the pairs the energy falls with the smallest precharge and driver, because the precharge clock and the bitlines take most of it in the hand calculation below.

`python3 -m goarom.opt --finals` runs only the best point of each pair of the report again on the present cells, rewrites that table and the geometry, and keeps the screening trials; it was run after the inverted clock and the wordline driver changed (design review, findings 28 and 29), and again after the precharge clock changed (finding 39), when it took 43 minutes with four runs at once and gave the chosen point 1.178 pJ and 8.796 ns. `python3 -m goarom.opt.resim` (`make checks`) renders the chosen point's decks again in a fresh folder, runs them two at a time, and fails when the energy or the access time is more than 5% from the table. It prints the CPU time of its ngspice runs. In runs of `.ci/run` on a clean clone on two cores it took 511 CPU seconds with KLU (commit a39167f) and 1140 with ngspice's default solver (commit 6491b9a), and both gave the table's energy and access time to four digits. `python3 -m goarom.opt.hand` (`make checks`) adds up the capacitance that a read of the pattern charges: the discharged bitlines and the mux tree nodes above each 0 bit, the wordline and its driver, the predecode lines and row decoders of every block when the row changes, the selects of each changed column and block bit, the block's precharge and wordline clocks (the precharge clock twice when a read leaves its block), and the sense cells, with the gate and drain capacitance of each device size read from the model by one operating point at tt 27 C. It also counts the inverted clock of the control, which runs to every sense cell and block enable, and the control's own one-finger clock inverter. Times `VDD` squared, plus the standby current over the period, it gives 1.048 pJ for the chosen point, 11.1% under the table's 1.178 pJ, inside the 30% that it must hold. The part it leaves out was not measured; the through-current of slow edges and nodes inside the gates are the likely remainder. The access time's clock-to-Q part, 2.26 ns from the falling edge to the last `Q` within 10% of its rail, stands against the sense cell bench's 1.76 ns to 50% of the rail at the same corner (report "Cell benches"), so no factor of two or swapped edge lies between them. The precharge times of the table stand against the cell benches at ss 85 C, 1.14 V: 1.73 ns from a block address change at the block enable to its precharge turning on (`blocken`) and 0.24 ns to charge a 64-cell bitline from 0 V (`precharge`) add up to 1.97 ns, against the table's 1.86 ns for 32-cell bitlines, so no factor of two lies between them.

The guard-ring enclosure check, `python3 -m goarom.checks.rings` (`make checks`), keeps its own list of the ringed cells and the rings that each must carry: `prim_ring_p` and `rom_decoder` with a p-tap ring, `prim_ring_n` with an n-tap ring, and `rom16x16` with a p-tap ring and an n-tap ring around the wells of its precharge columns (`rom_precharge_col_f10`). The check judges the built layout alone and reads nothing that a generator writes about its rings. Every n diffusion of a cell that must carry a p-tap ring must lie inside a closed p-tap ring. For an n-tap ring, every p diffusion of the ringed wells must lie inside a closed n-tap ring in the same well. Where the list names a child cell for an n-tap ring (the precharge of a block), the ringed wells are the ones that hold that cell's p diffusion, so pfets in wells of their own elsewhere in the block need no ring. A tap counts as p-tap when psdm covers it clear of the n-well, and as n-tap when nsdm and the n-well cover it. The check fails, naming the cell and the corners of each diffusion left out, when a ring is missing, open, of the wrong tap kind or does not enclose, and when a listed cell is not built or its layout cannot be read.

The layer check, `python3 -m goarom.checks.layers GDS...` (`make checks`, on every layout in `build/gds/`), judges two rules on the flattened cell named as each file. Every gate, where poly crosses diffusion, must lie in `lvtn` at least 0.18 um from its edge (lvtn.4b). The kit's `sky130A_mr.drc`, the deck that signoff's `drc` runs, has no such rule, and Magic reads `lvtn` only to type the devices. Every pin shape, on datatype 16 of local interconnect and metals 1 to 3, must lie inside the drawn shapes of its own layer, because the kit's other KLayout deck, `sky130A.lydrc`, counts pin shapes as metal in its spacing rules. The check fails, naming the cell, the rule and the corners of each fault (the first five, then a count), and it fails when a layout is missing or unreadable or holds no cell of its file's name. A multiplexer's input pin is centred where the macro lands a via on it and is cut to its drawn wire, and a wordline pin of `rom_decoder` starts no further left than its track. At 62f49e3 the kit's `sky130A.lydrc`, run by hand from a copy with its FEOL rules switched on, gave no marker on any of the 27 layouts in `build/gds/`. `.ci/run` does not run it.

The column-mux balance check, `python3 -m goarom.checks.colmux CELL...`, traces the shortest wire path from each input pin to the output pin through local interconnect, metal 1, metal 2 and the pass devices' n diffusion, and fails when the farthest input's path is longer than the nearest one's.

Besides the locked rows, `signoff/rom256x8.toml` holds the row `enable_change_errors`: the bench `benches/enable.sp` changes `EN` while `CLK` is high and counts the reads, wordline clocks and inverted clocks that go wrong, at every corner. `CLKB` must stay high through the whole low phase after a read in which `EN` fell, so that the slave latches take the word.

The plan of the whole macro, the cells still to come and the open items are listed in `signoff/pending`.

## Block layout

`python3 -m goarom.rom.macro GEOMETRY...` (part of `make`) draws each block from its geometry file into `build/gds/`: `rom16x16` from `rom/rom16x16.toml`, and `rom256x8`, its critical path `rom256x8_path` and `rom_decoder`, the decode of `rom256x8` alone, from `rom/rom256x8.toml`. The tiler takes the rows, columns, split and device sizes from the geometry. It draws a split of 2 only (the only split that a signed-off geometry uses), a single block or four of them.

The block stands on one periphery row of gate cells (predecoders, select buffers, block enable and control), with a routing channel above it. Over the channel stand, from left to right:

| group | layout |
|---|---|
| decode column | four row decoders with their drivers abreast in each gate row of four bit rows, slot k of row g driving wordline 4g + k. The first predecode line of a slot and its block clock run down the column on metal 3, the second predecode line of a row is a metal 2 track from a trunk of metal 3 lines on the left, and each wordline leaves on a metal 2 track of its own. Gate rows alternate in mirror, and their rails reach two metal 2 supply straps left of the trunk. |
| wordline steps | each wordline track steps on metal 2 to the height of its poly contact pad; the order of the steps is searched so that no two runs come within the metal 2 spacing. |
| array | bit cells in groups of `M` columns at the multiplexer pitch of 2.05 um, with a ground strap column of 0.67 um between groups, poly contact pads at the left, a substrate tap strip with a metal 1 rail above and one with a local interconnect rail below, so that the bitlines pass on metal 1. |
| precharge | a column of ten pfet fingers under every bitline, the gates joined across the gaps and to a poly contact on the left, the sources fed from a metal 2 rail below the columns, all inside an n-tap ring of local interconnect that the bitlines cross on metal 1. |
| column multiplexers | `rom_colmux2` cells a poly space apart, the well, implants and rails filled across the gaps; the selects run on metal 3 and metal 2 to the right, the precharge gate on metal 2 to the left. |
| sense stack | eight `rom_sense` rows, output bit 0 lowest, in pairs that share a supply rail; each sense node leaves on a metal 3 line of its own left of the stack, and the precharge gate, master enable and inverted clock run down the stack on metal 2. |

The channel carries every net between the row and what stands above it on horizontal metal 3 tracks, with metal 2 risers. A net whose riser comes down from above over one that rises from below takes a higher track, and a cycle is an error. The sense nodes float high while a neighbouring sense line falls on a 0, so no two of them take neighbouring tracks, and their lines beside the stack stand three tracks apart. A closed p-tap ring with a metal 1 band encloses the whole block. Pins are labelled on metal in the top cell: the address bits on the predecoders' metal 3 tracks and the select buffer's pad, `CLK` and `EN` on the control, `Q` on the sense outputs, `VDD` and `VSS` on the left straps. `rom_decoder` uses the same decode column, once for each block, over one channel and one periphery row; its taller 3-to-8 predecoder stands at the end of the row, 2 um apart, its supply rail joined through metal 2.

| block | size | area | signoff |
|---|---|---|---|
| `rom16x16` | 160.375 x 44.145 um | 7080 um2 | drc, lvs, pex (capacitance only), lef |
| `rom_decoder` | 266.215 x 44.545 um | 11859 um2 | drc, lvs, pex |
| `rom256x8` | 327.87 x 71.06 um | 23298 um2 | drc, lvs, pex (capacitance only), lef |
| `rom256x8_path` | 327.87 x 71.06 um | 23298 um2 | drc, lvs, pex (with resistance) |

`rom256x8` stands on the same kind of periphery row and channel, with its four blocks side by side over them, each a decode column, wordline steps, array, precharge and column multiplexers as above. Between the second and third block stand the eight block multiplexers (`rom_colmux` cells, flipped so that their inputs face the channel) and the sense stack above them. Each block multiplexer's output bar rises on metal 3 straight to the sense line of its bit, so the sense nodes no longer cross the channel. The block multiplexers' selects and precharge gate run along the row on metal 3 and metal 2 and drop into the channel on its right. The outputs of the column multiplexers are the longest nets of the channel, and those of one block never take neighbouring tracks, because an unselected neighbour may fall while a 1 floats. The periphery row holds the predecoders, the select buffers, the four block enables, the control and the 3-to-8 predecoder, in that order, so that the control stands beside the sense stack that its inverted clock and master enable serve. It steps over the supply straps of each block, which run down through the channel into its rails, and the rails run on past the row's end to the last block's straps.

`rom256x8_path` is the critical path, drawn by the same code from the same geometry and trimmed to what a read of the farthest word sees. The farthest block is drawn whole but for its array, which keeps the cells of its schematic (the full row read as 0, the row read as 1 beside it, which shares its source contacts, and the far column), with a blank cell in every other place that carries the wordline poly, the source line and the bitline on without a device. The other three blocks keep their decode columns, whose row decoders load the predecode lines, their block enables, which load the clocks, the latched enable and the block selects, and their column multiplexers, which load the mux selects. Their arrays, wordline steps and precharge rows load only nets of their own block and are left out. The wordline drivers stay, because the metal 2 tracks of the wordlines that they hold low cross the predecode lines of the column: a first trim without them made the row bit reach the farthest row's decode 2.02% early at tt 27 C and 2.05% at ss, 1.14 V, 85 C, and the path check failed it (report "Critical path against the macro"). The periphery row, the channel and every shared line keep their drawn place and length, because the channel is routed from the same pins. The far column's bitline is labelled `BL_TP` on metal 1 above its multiplexer, and its sense line `SENSE_TP` on metal 3.

| netlist of `rom256x8_path` | devices | resistors | of them on `VDD` and `VSS` |
|---|---|---|---|
| every block drawn, blanks in the arrays (8346f91) | 3,265 | 51,933 | 41,118 |
| trimmed (c5c0cd0) | 2,209 | 39,480 | 32,241 |

The 256 bit cells of `rom16x16` take 122 um2 of its area, 1.7%, and the 2048 of `rom256x8` take 975 um2 of its 23,298 um2, 4.2%. In `rom256x8` the four decode columns take 42.3 um of the width of each block, the channel 26.5 um of the height (41 tracks), and the block multiplexers with the sense stack 56.1 um of the width between the halves. The macro meets the area row of the specification, 25,000 um2. The decode column with its trunk and straps is 47.4 um wide and 11 um high, the sense stack 28.5 um by 23.8 um, and the periphery row with the channel below the array about 16 um high.

`python3 -m goarom.rom.dump GEOMETRY GDS [--check]` reads the contents back from the drain contacts of a built layout. It takes a 420 nm by 1110 nm diffusion crossed by exactly two horizontal gates, with one source contact between them, as a bit pair, reads a contacted drain as 0, sorts the pairs into blocks of the geometry's rows and columns, and fails on any other contact in a pair, an incomplete grid or a layout with no bit pairs. With `--check` it fails, naming the first differing word and bit, unless the contents equal the geometry's; `make checks` runs it on `rom16x16`.

## Views

`python3 -m goarom.views.lef` (`make views`, part of `make`) writes the macro LEF of `rom256x8` and `rom16x16` from the built layout in `build/gds/` and the block's schematic in `build/spice/`. Each macro is of class BLOCK, and its ORIGIN and SIZE are taken from the bounding box of the top cell, so the coordinates are those of the GDS. The pins are the ports of the schematic's `.subckt` line, in that order, because signoff reads the port order of `rom256x8` from its LEF. A pin is the merged metal under the port's label in the top cell, on the layer of the label, written as rectangles. Labels that are not ports, such as `BL_TP` and `SENSE_TP` of the critical path, are passed over.

| pin | direction | use |
|---|---|---|
| `A0` to `A7` (`A0` to `A4` in `rom16x16`), `CLK`, `EN` | INPUT | SIGNAL |
| `Q0` to `Q7` | OUTPUT | SIGNAL |
| `VDD` | INOUT | POWER |
| `VSS` | INOUT | GROUND |

All other metal of li1, met1, met2 and met3 is written under OBS as the rectangles of the drawn metal itself, which keeps the pins reachable. The writer fails with a message that names the file, and the pin where one is at fault, when the layout or its cell is missing, a port has no label, a label has no metal under it, or two ports are labelled on the same metal. `make views` writes the files into `build/lef/`, and `make lef` copies them into `lef/`, where they are committed. Signoff's `rebuilt` check compares the two folders, so a layout change committed without its new LEF fails the sign-off, and its `lef` check judges the size, the pins and the cover of all metal against the layout.

## Use

    make          # install the package, build every layout and netlist into build/, write the LEFs and run the cell benches
    make test     # run the unit tests

The cell benches in `benches/cells` run on the netlists that `signoff extract` writes and print delay, slew, precharge time and leakage; `reports/cell_benches.md` holds their last figures. `.ci/run` runs `make`, then the tests and the project's own checks (`make checks`) side by side, each into a log of its own that it prints when both have ended, then runs the sign-off and prints the pending list. The planted faults are patches under `tests/faults/` that signoff applies to a copy of the project. The patch `tests/faults/precharge_tenth.patch` keeps one bitline precharge finger of ten in the layout and the schematic of `rom256x8`. It is not a `[[fault]]` of the sign-off, because neither the access row nor the margin row catches it at the datasheet timing: `tests/test_precharge_tenth.py` applies it to a copy, runs the margin and access decks on the patched path's schematic at ss 85 C, 1.14 V, and lists both catches as misses (design review, finding 34).

| fault | planted bug | must fail |
|---|---|---|
| `deleted_ring` | the call that places the guard ring of the ringed primitive samples is deleted | the guard-ring enclosure check, with "ring missing" |
| `device_outside_ring` | a second copy of each ringed sample's device is placed just outside its intact ring | the guard-ring enclosure check, with "outside the ring" |
| `cut_spacing` | the contacts across a finger of `prim_nfet` are stacked 40 nm closer than their pitch | `drc:prim_nfet` (Magic and KLayout report licon.2 and mcon.2 on it) |
| `missing_contact_lvs`, `missing_contact_read` | the stored 0 of `rom16x16` at row 5, column 0 (word 5, `Q7`) is drawn without its drain contact | `lvs:rom16x16`, and `spec:pattern_errors_tt` |
| `wordline_short_lvs`, `wordline_short_read` | wordlines 4 and 5 of `rom16x16`, whose words differ, are joined by metal 1 between their contact pads | `lvs:rom16x16`, and `spec:pattern_errors_tt` |
| `tied_predecoder` | the predecoder outputs G1P0 and G1P1 of `rom_decoder` are routed on one channel track | the decoder check on the layout, naming wordline WL0_0 of address 0 |
| `short_lvtn` | the `lvtn` of each gate-row stage stops at the rails' implant edges, 0.125 um over the p gates and 0.13 um under the n gates of a four-bit-row gate row | the layer check on `rom_rowdec`, with "under lvtn.4b's 0.18 um" |
| `pin_past_wire` | each input pin of the column multiplexers is drawn 0.46 um high from the cell's top, 55 nm past the drawn wire of an even input | the layer check on `rom_colmux2`, with "met1 pin reaches past the drawn met1" |

## Sign-off

The project needs the `signoff` command, which must be on the PATH; it is installed on the design machine and is not part of this repository. `make signoff` runs `signoff run signoff/rom256x8.toml` with the `-j` of `python3 -m goarom.jobs`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is covered by a row of `signoff/pending`, and nothing under such a row is signed off.

The configuration sets ngspice's KLU solver for every simulation that signoff runs (`[spice] options`), and the pattern bench and the optimiser's decks set it in the deck for the project's own runs too. On the pattern bench of the 16x16 schematic at tt 27 C (`signoff sim ... pattern --schematic`) it cut the CPU time from 94 s to 57 s with the same reads. The decoder check keeps the default solver, because with KLU the first operating point of the 16x16 decoder schematic failed dynamic gmin stepping. On the devices extracted from the `rom_decoder` layout KLU was tried again: the sweep started dynamic gmin stepping at every point and it failed at address 112, while the default solver passed all 256 addresses in 230 s.

The benches on the extracted blocks set the sign-off's cost, and the extraction is chosen by what each row judges. The rows that count words, charge or leakage run on `rom256x8` and `rom16x16` extracted with capacitance only, and the timing rows on `rom256x8_path` with resistance. Signoff's RC extraction of `rom256x8` has 5,251 devices and about 68,160 resistors, 52,679 of them between pieces of `VDD` and `VSS`, and the supply pieces set the fill-in of every factorization. So an RC run of the macro costs about five times a C-only one (report "Extraction comparison"), while the C-only figures agree with the RC ones to 1.3% in energy and to 1.5 mV in `Q` at the strobes. The trimmed path keeps 36,385 supply resistors of its 45,652, and its delays cost 6.2 CPU seconds per simulated ns against 14.5 for the RC macro (report "Critical path against the macro"). `.ci/run` gives signoff `-j` no larger than the cores that the run may use and the available memory over 3 GiB, because an RC macro run holds up to 3 GB (`python3 -m goarom.jobs`).

The levers of the plan tried on the RC macro before the extraction changed moved little, because the edges of the circuit set the time points:

| lever | result |
|---|---|
| `tran` step of 2 ns instead of 1 ns, short read deck | 404 time points against 406 |
| `reltol = 3e-3` or `trtol = 20`, first 20 ns of the short read deck | 99 time points against 102, the same CPU time |
| Gear integration, same | 114 time points, 16% more CPU |
| `noopiter`, whole short read deck | 2,519 iterations against 2,620 |
| 200 ps clock and address edges instead of 50 ps, first 60 ns of the pattern deck | 297 time points against 324, 2,011 iterations against 1,955 |
| resistors over 100 kOhm left out where a path of smaller ones joins their ends, first 20 ns of the short read deck | 1.47 instead of 1.56 million non-zeros, the same CPU time |
| energy deck at the default `reltol` and a 25 ns cap | 46 CPU minutes against 72 at `reltol = 1e-4`, with the same figure to 0.11% (report "Energy per read") |

`.ci/run` on a clean clone of c6d6730, held to two cores with `taskset -c 0,1` while another run used the machine's other six cores, was green in 148 min 29 s of wall time and 280 CPU minutes, with a last signoff line of SIGNOFF OPEN and every open item on a row of `signoff/pending`. That is over the 60 minutes of the plan and over CI's hard limit of 120 minutes, and `goarom:budget:two_cores` stands in `signoff/pending` with the figure. The run beside it, on six cores (`taskset -c 2-7`), took 71 min 3 s and 289 CPU minutes.

| step | wall time on 2 cores | on 6 cores | note |
|---|---|---|---|
| `make` | 146 s | 144 s | |
| `make test` | 924 s | 442 s | the offset test, the precharge-fault misses and the minimum-supply stand-ins run ngspice on schematics |
| `make checks` | 834 s | 665 s | |
| signoff, lef, drc, lvs and pex | 137 s | 72 s | |
| signoff, spec | 6,689 s | 2,646 s | `margin` 56 runs of 138 s to 208 s each, `access` one run of 273 s at its 100 ps step, `vmin` seven transients, `read` 15 runs of nine periods, `pattern` 15 runs, `energy`, `standby` and `enable` as before |
| signoff, faults | 314 s | 365 s | |

`.ci/run` on a clean clone of fa9b8d8 on the machine's eight cores, with nothing else running, was green in 97 min 43 s: `make` 202 s, the tests 1,112 s beside the checks 960 s, and signoff 4,549 s, of which spec took 4,054 s with seven runs at once and faults 494 s. The `vmin` bench, seven transients one after another, starts after the 40 margin samples and ran alone for the last 7 minutes of spec in that run. `optran` took 14% less CPU time than gmin stepping in a copy of the ss 85 C, 1.14 V margin run folder of the `.ci/run` of 5df6513, run beside the unchanged copy, with every case's margin within 1.2 mV there and at tt 27 C, ff −40 C and sf −40 C. No two-core run was made of this code.

The margin bench is the new cost: its 55 runs of the locked rows take about 150 CPU minutes on the RC path, near the price that finding 33 measured, and they alone fill more than the two-core budget's room. No corner, sample or case was dropped. The next lever is the one that finding 33 names, an RC extraction of the path with a coarser supply mesh, held to signoff's RC figures and given to signoff through its `extracted` key; a run of the untrimmed path with its supplies joined was 2.4 times faster. The levers in use are the extraction by use, the trimmed path, KLU, the four margin cases in four periods of two transients with `.ic` for the starting states, the 1 ns `tran` step of the read, pattern and margin decks, the tests on every core with work stealing (`make test` runs pytest-xdist with `TEST_WORKERS`, one worker per core by default), the tests beside the checks, the three checks at once, the cell benches one per core, `optran` in the margin decks, and the energy deck's tolerance and cap.

## Requirements

Python 3.11 with the packages of `pyproject.toml` (numpy, optuna, klayout, jinja2, pytest), all taken from PyPI. Magic, Netgen, ngspice and KLayout, and the SKY130 kit under `$PDK_ROOT`.
