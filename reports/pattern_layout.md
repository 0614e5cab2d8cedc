# Pattern bench on the 16x16 layout

The `pattern` bench reads every word of `rom16x16` once and compares `Q` with the contents before each falling clock edge. Here it runs on the netlist that signoff extracts from the layout with resistance (`parasitics = "rc"`): 1,252 transistors, 21,443 resistors and 9,094 capacitors, of which about 17,000 resistors belong to the supply nets.

## Reads at every corner

`signoff run signoff/rom256x8.toml` read all 32 words with no error at each of the 15 corners (rows `pattern_errors` and `pattern_words`, and the project's row `pattern_errors_tt` at tt 27 C). That run, on 2026-12-25, used the sense cell with a keeper of L = 2 um. The keeper was then shortened to L = 1 um (see below), and the decks of five corners were run again on the new extraction, each with the same post script.

| corner | errors, keeper L = 2 um (signoff run) | errors, keeper L = 1 um | words |
|---|---|---|---|
| tt 27 C | 0 | 0 | 32 |
| ss -40 C | 0 | 0 | 32 |
| sf -40 C | 0 | 0 | 32 |
| ff 85 C | 0 | 0 | 32 |
| fs -40 C | 0 | 0 | 32 |
| the other ten corners | 0 | not run here | 32 |

The CI run of the commit that lands this report runs all 15 corners on the final cell.

## CPU time of a run

Each deck that signoff wrote for a corner was run again on one thread with `/usr/bin/time`, eight at a time on an eight-core machine, on the extraction with the keeper of L = 2 um, whose wiring differs from the final one only at the sense cells, each 1 um wider. The user time of ngspice alone:

| corner | CPU s |
|---|---|
| tt -40 C | 340 |
| tt 27 C | 381 |
| tt 85 C | 366 |
| ss -40 C | 350 |
| ss 27 C | 316 |
| ss 85 C | 304 |
| ff -40 C | 353 |
| ff 27 C | 346 |
| ff 85 C | 334 |
| sf -40 C | 366 |
| sf 27 C | 305 |
| sf 85 C | 338 |
| fs -40 C | 303 |
| fs 27 C | 299 |
| fs 85 C | 278 |
| all fifteen | 4979 (83 minutes) |

The same deck with a 100 ps step took 57 CPU s on the schematic at tt 27 C (goarom README, section "Sign-off"). Much of the difference is the supply nets' resistor mesh: on an earlier extraction of the block (26,734 resistors), shorting every resistor of `VDD` and `VSS` cut the first 40 ns of the tt deck from 77 s to 40 s.

## Time step

The deck's `tran` step is 1 ns, and the error control refines the edges. On the extracted block with the keeper of L = 2 um, at tt 27 C, a 100 ps step read the same 32 words, and the levels of `Q` at the 256 strobes differed by at most 1.3 mV. The 1 ns run took 369 CPU s against 482 s for the 100 ps run (1,770 against 4,085 time points).

## Sense-node coupling

A sense node left high on a 1 is clamped by its pass nfet only at `VDD` minus a threshold, close to the trip point. Its wiring capacitance from the extracted netlist, with the part to other sense nodes:

| node | wiring | to other sense nodes | largest neighbour |
|---|---|---|---|
| SN0 | 10.2 fF | 2.26 fF | SN2, 1.44 fF |
| SN1 | 9.7 fF | 1.57 fF | SN0, 0.82 fF |
| SN2 | 8.3 fF | 4.33 fF | SN3, 2.15 fF |
| SN3 | 8.0 fF | 4.05 fF | SN2, 2.15 fF |
| SN4 | 7.9 fF | 3.80 fF | SN3, 1.91 fF |
| SN5 | 7.6 fF | 3.52 fF | SN4, 1.89 fF |
| SN6 | 7.4 fF | 3.27 fF | SN7, 1.64 fF |
| SN7 | 7.2 fF | 1.64 fF | SN6, 1.64 fF |

Before the sense-node lines were kept apart and the keeper added, SN2 had 6.3 fF of 9.1 fF to the other sense nodes, and 15 words read wrong at tt 27 C (design review, finding 26).

## Planted faults

In the same signoff run, with the keeper of L = 2 um, `missing_contact_read` read 1 word wrong and `wordline_short_read` 4 words at tt 27 C, and `missing_contact_lvs`, `wordline_short_lvs` and `tied_predecoder` were caught as well.
