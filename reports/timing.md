# Timing parameters

The datasheet timing of `rom256x8` at ss, 1.14 V is searched on the RC extraction of `rom256x8_path` at -40 C
and 85 C by `python3 -m goarom.rom.timing search`, and `python3 -m goarom.rom.timing datasheet` adds the guard
band, runs the access and margin decks at the result and writes this report and `rom/rom256x8_timing.toml`,
which the read, access, margin and minimum-supply benches read.

Each search moves one parameter with the others held at safe values (setup 7.0 ns, hold 0.5 ns after the
fall, high 10.0 ns, low 8.0 ns) and halves its range 6 times after a run at the safe end, which must
pass. A step passes only when every word that it judges reads right at Q and each judged case keeps a bitline
margin of at least 150 mV against the trip point of the same run (the lower of the far bitline and the sense
node for a 1, the higher for a 0), so that the margin bench holds at the datasheet timing. The result is the
smallest passing value, and a search whose every step passed ends at the bottom of its range, so its result
is an upper bound. The datasheet value is the worse corner plus a tenth of it, at least 0.2 ns, rounded
up to 0.1 ns, and a hold that comes out negative is given as 0 ns.

| search | what moves | judged |
|---|---|---|
| setup | every address bit changes before the rise into the far block, its columns at 0 V | entered |
| enable_setup | EN rises from standby and every address bit changes before the rise, columns at 0 V | woken |
| high | the full row read as 0 after a 1, then the 1 straight after it | zero, after_zero |
| low | the row bit changes hold_ns after the fall; the column precharges after the 0 within the low time | zero, after_zero |
| hold | the address moves to the full row this long after the fall that strobes a 1 (before it if negative) | entered |
| enable_hold | EN falls this long after the rise of a read (before it if negative) | entered |

## Searches

The searches and the runs at the datasheet timing ran on signoff's RC extraction of `rom256x8_path` from the layouts of the change that brought the precharge clock (design review, finding 39), 2,818 devices and 46,141 resistors, with `--out` outside the tree. A step in which `MEN` does not fall, because no read took place, counts as failing.

| search | corner | result (ns) | last failing step (ns) | runs | folder |
|---|---|---|---|---|---|
| setup | ss_m40 | 4.9062 | 4.8125 | 7 | setup_ss_m40 |
| setup | ss_85 | 4.4375 | 4.3438 | 7 | setup_ss_85 |
| enable_setup | ss_m40 | 5.0938 | 5.0000 | 7 | enable_setup_ss_m40 |
| enable_setup | ss_85 | 4.6250 | 4.5312 | 7 | enable_setup_ss_85 |
| high | ss_m40 | 7.5000 | 7.3594 | 7 | high_ss_m40 |
| high | ss_85 | 7.3594 | 7.2188 | 7 | high_ss_85 |
| low | ss_m40 | 5.5625 | 5.4688 | 7 | low_ss_m40 |
| low | ss_85 | 5.0000 | 4.9062 | 7 | low_ss_85 |
| hold | ss_m40 | -3.7812 | -3.8750 | 7 | hold_ss_m40 |
| hold | ss_85 | -3.6875 | -3.7812 | 7 | hold_ss_85 |
| enable_hold | ss_m40 | -1.2031 | -1.2812 | 7 | enable_hold_ss_m40 |
| enable_hold | ss_85 | -1.2031 | -1.2812 | 7 | enable_hold_ss_85 |

## Datasheet

| parameter | value (ns) | from |
|---|---|---|
| setup_ns | 5.7 | enable_setup at ss_m40, 5.0938 ns |
| hold_ns | 0.0 | hold at ss_85, -3.6875 ns |
| enable_hold_ns | 0.0 | enable_hold at ss_85, -1.2031 ns |
| high_ns | 8.3 | high at ss_m40, 7.5000 ns |
| low_ns | 6.2 | low at ss_m40, 5.5625 ns |
| clock_q_ns | 3.19 | the slowest read of the access runs |

## At the datasheet timing

The access deck (`benches/access.sp`) and the margin deck (`benches/margin.sp`) ran on the same netlist at
the datasheet timing, with every address change at the setup edge. The run folders (`confirm_*`) and those
of the searches are not kept.

| corner | access (ns) | clock to Q (ns) | least margin (mV) |
|---|---|---|---|
| ss_m40 | 17.188 | 3.188 | 487.8 |
| ss_85 | 16.927 | 2.927 | 465.9 |

## Maximum high time

`python3 -m goarom.rom.leak` reads the 1 of the far column, whose other cells are contacted, and holds `CLK` high
for the length of its run, at the corner's supply. The maximum high time is the time until the bitline margin
of that 1 falls to 150 mV against the trip point found at the end of the same run; a run that ends first gives
only its length as a bound.

| corner | supply (V) | trip point (mV) | maximum high time | margin at the end (mV) | least margin (mV) | analysis (s) |
|---|---|---|---|---|---|---|
| fs_85 | 1.2 | 785.5 | longer than the run of 100 us | 404.8 | 392.9 | 272 |
| ff_85 | 1.2 | 652.2 | longer than the run of 100 us | 542.6 | 529.1 | 277 |
| sf_85 | 1.2 | 556.8 | longer than the run of 100 us | 333.2 | 333.2 | 278 |
