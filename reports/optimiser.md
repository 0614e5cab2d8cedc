# Optimiser

`python3 -m goarom.opt` (`make optimise`) chose the geometry of `rom256x8` in `rom/rom256x8.toml`:
M = 2, B = 4, 10 precharge fingers a column and
a driver output inverter of 1 finger. The search ran 6 trials of a TPE sampler
(Optuna, seed 130) on each of the 9 legal (M, B) pairs of 256 words,
with 9 ngspice runs at once, in 159 minutes of wall time.

Every figure comes from the full schematic macro, with every block's decode, enable and block
multiplexer, and with the wire capacitance of the extracted `rom_bittile` added to each bitline and
wordline (0.147 fF and 0.132 fF a cell).
The energy is the supply energy per read over whole 100 ns periods of the fixed read pattern at tt 27 C.
The screening trials read the first 4 addresses of the pattern, and the best
screening point of each pair was run again on all 32 reads. The access time is taken at
ss 85 C, 1.14 V on the farthest word, read on entering its block with its bitlines at 0 V and every
`Q` at the inverse of the word. It is the setup time of 4 ns, plus the time from the
rising edge until every master latch holds the word, plus clock-to-Q from the falling edge to the
last `Q` within 10% of its rail. The run gives the clock a 5 ns high time. The precharge
time runs from the address (for one block, `EN`) change to the last bitline of the block at 90% of the
supply, at ss 1.14 V, 85 C and -40 C. Standby is the worse of the clock low and high, with `EN` low.
The area is the sum of the leaf cell footprints without routing.

A point meets the constraints when its access time is at most 15 ns, its
standby current at tt 27 C at most 2 uA, and both precharge times at
most the setup time.

## Best point of each pair (all 32 reads)

The table below is from `python3 -m goarom.opt --finals`, which ran the best point of each pair again on the full macro of the present cells, with 4 ngspice runs at once, in 43 minutes of wall time. The screening trials are the search's.

| M | B | rows | fingers | driver | energy (pJ) | access (ns) | standby tt_27 (uA) | standby ff_85 (uA) | area (um2) | precharge ss_m40 (ns) | precharge ss_85 (ns) | meets | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 128 | 10 | 1 | 1.755 | 17 | 0.598 | 68.48 | 7092 | 2.26 | 2.36 | no | build/opt/full/m2_b1_f10_d1 |
| 2 | 2 | 64 | 10 | 1 | 1.419 | 9.527 | 0.5838 | 67.98 | 7251 | 1.66 | 1.76 | yes | build/opt/full/m2_b2_f10_d1 |
| 2 | 4 | 32 | 10 | 1 | 1.178 | 8.796 | 0.6383 | 77.23 | 7721 | 1.71 | 1.86 | yes | build/opt/full/m2_b4_f10_d1 (chosen) |
| 2 | 8 | 16 | 10 | 1 | 1.262 | 8.57 | 0.7327 | 86.99 | 8932 | 1.96 | 2.06 | yes | build/opt/full/m2_b8_f10_d1 |
| 4 | 1 | 64 | 10 | 1 | 1.661 | 17 | 0.4347 | 49.23 | 5423 | 2.41 | 2.51 | no | build/opt/full/m4_b1_f10_d1 |
| 4 | 2 | 32 | 10 | 1 | 1.253 | 9.506 | 0.4699 | 57.23 | 5987 | 1.81 | 1.96 | yes | build/opt/full/m4_b2_f10_d1 |
| 4 | 4 | 16 | 10 | 1 | 1.445 | 9.271 | 0.4893 | 59.48 | 6950 | 1.86 | 2.01 | yes | build/opt/full/m4_b4_f10_d1 |
| 8 | 1 | 32 | 10 | 1 | 2.202 | 17 | 0.3815 | 42.73 | 5119 | 2.66 | 2.81 | no | build/opt/full/m8_b1_f10_d1 |
| 8 | 2 | 16 | 10 | 1 | 2.122 | 17 | 17.35 | 46.48 | 6059 | 2.06 | 2.21 | no | build/opt/full/m8_b2_f10_d1 |

## Screening trials (4 reads, screening figures)

| M | B | rows | fingers | driver | energy (pJ) | access (ns) | standby tt_27 (uA) | standby ff_85 (uA) | area (um2) | precharge ss_m40 (ns) | precharge ss_85 (ns) | meets | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 1 | 128 | 10 | 1 | 1.613 | 10.96 | 0.8214 | 97.56 | 6818 | 1.86 | 2.01 | yes | build/opt/screen/m2_b1_f10_d1 |
| 2 | 1 | 128 | 10 | 3 | 1.687 | 10.76 | 1.359 | 161.6 | 7729 | 1.86 | 2.01 | yes | build/opt/screen/m2_b1_f10_d3 |
| 2 | 1 | 128 | 13 | 2 | 1.929 | 10.77 | 1.092 | 129.8 | 7336 | 1.91 | 2.06 | yes | build/opt/screen/m2_b1_f13_d2 |
| 2 | 1 | 128 | 10 | 8 | 1.979 | 10.93 | 2.703 | 321.6 | 10007 | 1.86 | 2.01 | no | build/opt/screen/m2_b1_f10_d8 |
| 2 | 1 | 128 | 16 | 7 | 2.006 | 10.92 | 2.436 | 289.8 | 9661 | 1.96 | 2.11 | no | build/opt/screen/m2_b1_f16_d7 |
| 2 | 1 | 128 | 13 | 4 | 1.815 | 10.8 | 1.63 | 193.8 | 8247 | 1.91 | 2.06 | yes | build/opt/screen/m2_b1_f13_d4 |
| 2 | 2 | 64 | 10 | 1 | 1.324 | 9.74 | 0.8132 | 96.57 | 7050 | 1.66 | 1.76 | yes | build/opt/screen/m2_b2_f10_d1 |
| 2 | 2 | 64 | 10 | 3 | 1.413 | 9.493 | 1.351 | 160.6 | 7961 | 1.66 | 1.76 | yes | build/opt/screen/m2_b2_f10_d3 |
| 2 | 2 | 64 | 13 | 2 | 1.62 | 9.538 | 1.086 | 129.1 | 7631 | 1.71 | 1.86 | yes | build/opt/screen/m2_b2_f13_d2 |
| 2 | 2 | 64 | 10 | 8 | 1.587 | 9.624 | 2.694 | 320.6 | 10239 | 1.66 | 1.76 | no | build/opt/screen/m2_b2_f10_d8 |
| 2 | 2 | 64 | 16 | 7 | 2.056 | 9.612 | 2.43 | 289.1 | 10003 | 1.76 | 1.91 | no | build/opt/screen/m2_b2_f16_d7 |
| 2 | 2 | 64 | 13 | 4 | 1.737 | 9.524 | 1.624 | 193.1 | 8542 | 1.71 | 1.86 | yes | build/opt/screen/m2_b2_f13_d4 |
| 2 | 4 | 32 | 10 | 1 | 1.171 | 9.259 | 0.8616 | 102.3 | 7447 | 1.71 | 1.86 | yes | build/opt/screen/m2_b4_f10_d1 |
| 2 | 4 | 32 | 10 | 3 | 1.363 | 9.068 | 1.399 | 166.3 | 8358 | 1.71 | 1.86 | yes | build/opt/screen/m2_b4_f10_d3 |
| 2 | 4 | 32 | 13 | 2 | 1.682 | 9.175 | 1.139 | 135.3 | 8153 | 1.81 | 1.96 | yes | build/opt/screen/m2_b4_f13_d2 |
| 2 | 4 | 32 | 10 | 8 | 1.528 | 9.102 | 2.743 | 326.3 | 10635 | 1.71 | 1.86 | no | build/opt/screen/m2_b4_f10_d8 |
| 2 | 4 | 32 | 16 | 7 | 1.704 | 9.215 | 2.483 | 295.3 | 10620 | 1.86 | 2.01 | no | build/opt/screen/m2_b4_f16_d7 |
| 2 | 4 | 32 | 13 | 4 | 1.736 | 9.154 | 1.676 | 199.3 | 9064 | 1.81 | 1.96 | yes | build/opt/screen/m2_b4_f13_d4 |
| 2 | 8 | 16 | 10 | 1 | 1.45 | 9.505 | 0.944 | 112.1 | 8731 | 1.96 | 2.06 | yes | build/opt/screen/m2_b8_f10_d1 |
| 2 | 8 | 16 | 10 | 3 | 1.679 | 9.442 | 1.482 | 176.1 | 9642 | 1.96 | 2.06 | yes | build/opt/screen/m2_b8_f10_d3 |
| 2 | 8 | 16 | 13 | 2 | 1.794 | 9.546 | 1.23 | 146.1 | 9687 | 2.01 | 2.16 | yes | build/opt/screen/m2_b8_f13_d2 |
| 2 | 8 | 16 | 10 | 8 | 1.774 | 9.441 | 2.825 | 336.1 | 11920 | 1.96 | 2.06 | no | build/opt/screen/m2_b8_f10_d8 |
| 2 | 8 | 16 | 16 | 7 | 2.039 | 9.599 | 2.574 | 306.1 | 12344 | 2.11 | 2.21 | no | build/opt/screen/m2_b8_f16_d7 |
| 2 | 8 | 16 | 13 | 4 | 1.829 | 9.538 | 1.767 | 210.1 | 10597 | 2.01 | 2.16 | yes | build/opt/screen/m2_b8_f13_d4 |
| 4 | 1 | 64 | 10 | 1 | 1.711 | 10.27 | 0.5253 | 62.31 | 5223 | 2.01 | 2.16 | yes | build/opt/screen/m4_b1_f10_d1 |
| 4 | 1 | 64 | 10 | 3 | 1.921 | 9.663 | 0.794 | 94.32 | 5678 | 2.01 | 2.16 | yes | build/opt/screen/m4_b1_f10_d3 |
| 4 | 1 | 64 | 13 | 2 | 1.948 | 9.804 | 0.6618 | 78.56 | 5560 | 2.06 | 2.26 | yes | build/opt/screen/m4_b1_f13_d2 |
| 4 | 1 | 64 | 10 | 8 | 1.9 | 9.685 | 1.466 | 174.3 | 6817 | 2.01 | 2.16 | yes | build/opt/screen/m4_b1_f10_d8 |
| 4 | 1 | 64 | 16 | 7 | 2.617 | 9.681 | 1.334 | 158.6 | 6794 | 2.16 | 2.36 | yes | build/opt/screen/m4_b1_f16_d7 |
| 4 | 1 | 64 | 13 | 4 | 2.144 | 9.644 | 0.9305 | 110.6 | 6016 | 2.06 | 2.26 | yes | build/opt/screen/m4_b1_f13_d4 |
| 4 | 2 | 32 | 10 | 1 | 1.495 | 9.645 | 0.5591 | 66.32 | 5714 | 1.81 | 1.96 | yes | build/opt/screen/m4_b2_f10_d1 |
| 4 | 2 | 32 | 10 | 3 | 1.789 | 9.188 | 0.8278 | 98.32 | 6169 | 1.81 | 1.96 | yes | build/opt/screen/m4_b2_f10_d3 |
| 4 | 2 | 32 | 13 | 2 | 1.943 | 9.345 | 0.6977 | 82.82 | 6161 | 1.86 | 2.06 | yes | build/opt/screen/m4_b2_f13_d2 |
| 4 | 2 | 32 | 10 | 8 | 1.826 | 9.152 | 1.5 | 178.3 | 7308 | 1.81 | 1.96 | yes | build/opt/screen/m4_b2_f10_d8 |
| 4 | 2 | 32 | 16 | 7 | 2.336 | 9.333 | 1.37 | 162.8 | 7490 | 1.96 | 2.11 | yes | build/opt/screen/m4_b2_f16_d7 |
| 4 | 2 | 32 | 13 | 4 | 2.038 | 9.273 | 0.9664 | 114.8 | 6617 | 1.86 | 2.06 | yes | build/opt/screen/m4_b2_f13_d4 |
| 4 | 4 | 16 | 10 | 1 | 1.606 | 9.591 | 0.5784 | 68.57 | 6749 | 1.86 | 2.01 | yes | build/opt/screen/m4_b4_f10_d1 |
| 4 | 4 | 16 | 10 | 3 | 2.002 | 9.361 | 0.8472 | 100.6 | 7205 | 1.86 | 2.01 | yes | build/opt/screen/m4_b4_f10_d3 |
| 4 | 4 | 16 | 13 | 2 | 2.242 | 9.508 | 0.7213 | 85.58 | 7417 | 1.96 | 2.16 | yes | build/opt/screen/m4_b4_f13_d2 |
| 4 | 4 | 16 | 10 | 8 | 1.966 | 9.346 | 1.519 | 180.6 | 8343 | 1.86 | 2.01 | yes | build/opt/screen/m4_b4_f10_d8 |
| 4 | 4 | 16 | 16 | 7 | 2.687 | 9.545 | 1.393 | 165.6 | 8936 | 2.06 | 2.21 | yes | build/opt/screen/m4_b4_f16_d7 |
| 4 | 4 | 16 | 13 | 4 | 2.511 | 9.468 | 0.99 | 117.6 | 7872 | 1.96 | 2.16 | yes | build/opt/screen/m4_b4_f13_d4 |
| 8 | 1 | 32 | 10 | 1 | 1.52 | 10.62 | 0.4036 | 47.81 | 4846 | 2.26 | 2.46 | yes | build/opt/screen/m8_b1_f10_d1 |
| 8 | 1 | 32 | 10 | 3 | 2.12 | 9.543 | 0.538 | 63.81 | 5073 | 2.26 | 2.46 | yes | build/opt/screen/m8_b1_f10_d3 |
| 8 | 1 | 32 | 13 | 2 | 2.962 | 9.814 | 0.4729 | 56.06 | 5165 | 2.36 | 2.56 | yes | build/opt/screen/m8_b1_f13_d2 |
| 8 | 1 | 32 | 10 | 8 | 2.266 | 9.408 | 0.8739 | 103.8 | 5643 | 2.26 | 2.46 | yes | build/opt/screen/m8_b1_f10_d8 |
| 8 | 1 | 32 | 16 | 7 | 5.308 | 9.68 | 0.811 | 96.32 | 5939 | 2.46 | 2.71 | yes | build/opt/screen/m8_b1_f16_d7 |
| 8 | 1 | 32 | 13 | 4 | 3.317 | 9.588 | 0.6073 | 72.07 | 5392 | 2.36 | 2.56 | yes | build/opt/screen/m8_b1_f13_d4 |
| 8 | 2 | 16 | 10 | 1 | 2.157 | 10.33 | 0.4019 | 47.57 | 5859 | 2.06 | 2.21 | yes | build/opt/screen/m8_b2_f10_d1 |
| 8 | 2 | 16 | 10 | 3 | 2.611 | 9.55 | 0.5363 | 63.57 | 6087 | 2.06 | 2.21 | yes | build/opt/screen/m8_b2_f10_d3 |
| 8 | 2 | 16 | 13 | 2 | 2.578 | 9.778 | 0.4734 | 56.07 | 6383 | 2.16 | 2.36 | yes | build/opt/screen/m8_b2_f13_d2 |
| 8 | 2 | 16 | 10 | 8 | 2.966 | 9.491 | 0.8722 | 103.6 | 6656 | 2.06 | 2.21 | yes | build/opt/screen/m8_b2_f10_d8 |
| 8 | 2 | 16 | 16 | 7 | 4.449 | 9.787 | 0.8136 | 96.58 | 7362 | 2.31 | 2.51 | yes | build/opt/screen/m8_b2_f16_d7 |
| 8 | 2 | 16 | 13 | 4 | 3.419 | 9.667 | 0.6078 | 72.07 | 6611 | 2.16 | 2.36 | yes | build/opt/screen/m8_b2_f13_d4 |
