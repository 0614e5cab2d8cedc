# Extraction comparison

The rows that count words, charge or leakage are judged on `rom256x8` and `rom16x16` extracted with capacitance only, and the timing rows on `rom256x8_path` with resistance. Each kind of figure judged on a C-only netlist is compared once with the same bench on the RC netlist of the same block, at one corner.

| bench | block | corner | compared | bound |
|---|---|---|---|---|
| `read`, short form | `rom256x8` | ss 85 C, 1.2 V | the words read right, and `Q` at each strobe | the same words, 50 mV |
| `pattern` | `rom16x16` | tt 27 C, 1.2 V | the words read right, and `Q` at each strobe | the same words, 50 mV |
| `energy` | `rom256x8` | tt 27 C, 1.2 V | `pj_per_read` | 5% of the RC figure |
| `standby` | `rom256x8` | tt 27 C, 1.2 V | `current_ua` | 5% of the RC figure |

## Running the comparison

    python3 -m goarom.rom.extraction run --out DIR --jobs 3
    python3 -m goarom.rom.extraction compare --out DIR

Both take bench names to do fewer than all four. The `run` step runs `signoff sim signoff/rom256x8.toml BENCH --corner CORNER -D extraction=E -j 1 --out DIR/BENCH_E` once with `E` = `rc` and once with `E` = `c`, all the RC runs first and the energy bench first among them, because the RC energy run takes far the longest. It writes the exit, wall and CPU time of each run into `extraction-run.txt` in the run's folder. The comparison is not part of CI, and it is run when the extraction or the layout of a block changes and in every release run.

The `compare` step reads each pair of folders and prints every figure with PASS or FAIL, and it exits non-zero if any comparison fails. The figures are taken from `spec/values.csv`. The strobe levels are read from the waveform file that the deck writes (`read.txt`, `pattern.txt`) at the strobe that the bench's post uses, 50 ps before the falling edge that ends each word, and each word is judged right or wrong by the post's own rule. The level difference is the largest `|RC - C|` over every read and every output bit, printed with its word and pin. A run fails the comparison if its deck is not the committed bench deck, if its waveforms end before the last strobe, if the post's error count differs from the words that its waveforms hold, or if a file, row or number is missing or garbled.

## Results

The runs were made on the layouts of commit 8346f91 (`build/gds/rom256x8.gds` and `build/gds/rom16x16.gds` built from that commit), with one run folder for each bench and extraction, named in the table. The later commits of the same change redrew only the critical path, and KLayout's layout comparison found both blocks and `rom_decoder` built from c5c0cd0 equal to those of 8346f91. Each run was started directly with the `signoff sim` command that the `run` step issues, timed by `/usr/bin/time`, with at most three ngspice runs of this comparison at once. The figures were compared by `python3 -m goarom.rom.extraction compare` on those folders, which passed.

| bench | figure | C-only | RC | difference | bound | result | folders |
|---|---|---|---|---|---|---|---|
| `read` | words read right | 6 of 6 | 6 of 6 | the same words | the same words | pass | `read_c`, `read_rc` |
| `read` | worst `Q` difference at a strobe | -0.02 mV | -0.50 mV | 0.48 mV (word 154, `Q0`) | 50 mV | pass | `read_c`, `read_rc` |
| `pattern` | words read right | 32 of 32 | 32 of 32 | the same words | the same words | pass | `pattern_c`, `pattern_rc` |
| `pattern` | worst `Q` difference at a strobe | 0.01 mV | 1.51 mV | 1.49 mV (word 21, `Q4`) | 50 mV | pass | `pattern_c`, `pattern_rc` |
| `energy` | `pj_per_read` | 2.78017 pJ | 2.74560 pJ | 1.26% | 5% | pass | `energy_c`, `energy_rc` |
| `standby` | `current_ua` | 0.804455 uA | 0.804442 uA | 0.0016% | 5% | pass | `standby_c`, `standby_rc` |

The C-only netlist reads 1.26% more energy than the RC one. Both standby runs put the worst state in the running clock (`running_ua`), with 0.589 uA and 0.572 uA for the clock stopped low and high on both netlists.

The CPU time is the user and system time of the whole `signoff sim` command, which includes the extraction, the comparison of the layout with the schematic, ngspice and the post. The decks do not print ngspice's analysis time. The machine was shared with other simulation runs.

| run | CPU time | wall time | peak memory (GiB) |
|---|---|---|---|
| `energy_rc` | 2,836 s | 48 min 35 s | 2.81 |
| `energy_c` | 479 s | 8 min 19 s | 2.40 |
| `read_rc` | 454 s | 8 min 9 s | 2.24 |
| `read_c` | 102 s | 1 min 59 s | 2.08 |
| `pattern_rc` | 292 s | 4 min 54 s | 0.67 |
| `pattern_c` | 66 s | 1 min 9 s | 0.58 |
| `standby_rc` | 378 s | 7 min 8 s | 2.26 |
| `standby_c` | 85 s | 1 min 40 s | 2.07 |

## Limits of the comparison

The strobes fall late in each word, after `Q` has settled, so the level comparison confirms the values read but says nothing of how early `Q` settles. On the short read deck at tt 27 C the C-only `rom256x8` moved `Q` 120 ps to 430 ps earlier than the RC one (design review, finding 32), and the timing rows are judged on `rom256x8_path` with resistance for that reason.

Each RC run extracts its block again, and the RC extraction of the same layout is not the same from one run to the next. The C-only netlists of the three `rom256x8` runs were identical (14,525 capacitors), but the RC netlists of `energy_rc`, `read_rc` and `standby_rc` held 68,157, 68,159 and 68,152 resistors, and `standby_rc` held 48,811 capacitors against 48,833 in the other two. The RC figures above therefore come from slightly different netlists of one layout.
