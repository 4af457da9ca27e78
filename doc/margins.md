# halrail saturation margins

Testbench `bench/margins.sp` closes the follower, sets the input to 0 V, 0.15 V, mid-supply and VDD - 0.15 V, and reads vds - vdsat of every device in the signal path from the operating point, with vdsat as the kit's BSIM4 model gives it. Every device must keep 50 mV or more at the three input levels of the gain rows (0.15 V, mid-supply and VDD - 0.15 V). The 0 V column shows the tail switch at work below the input range.

The tail switch is the exception, by design. While the switch is off, the sinks under the switch node (`xmsws1` to `xmsws7`) ask three eighths of a unit more current than the feed above the common-gate device `xmswc` (`xmswf1` to `xmswf6`) can give. The diode `xmswd1` to `xmswd4` then starves, `xmswc` drops into triode and the sinks are pressed towards the edge of saturation, and the mirror hands no current until the switch pair carries more than those three eighths of a unit. `xmswc` and the sinks are saturated wherever the switch hands a current that matters, so every table gives the handed current beside them.

The demodulating chopper's switches sit between the folding nodes and the cascodes' sources, in the path in both modes, and the sweep holds them in phase A. Their drop comes out of the top sources' and bottom sinks' margin: 1.7 mV and 2.3 mV at the standing 5.2 uA at ss, 0 C, and twice that at 10 uA in a step.

## How the margins are read

The sweep simulates the netlists that sign-off simulates, with the drawn blocks extracted and the others from their schematics. Extraction renumbers the devices and turns every finger into a device of its own, so the deck names each probe by its schematic instances in a `*probe` line. The command testbench `bench/probes.py` finds the fingers of each instance in the netlist that the run simulates, by their nets and their size, with drain and source either way round, writes the probes out over those fingers and runs ngspice. A row of the tables gives the smallest margin over all the fingers of the instances that it names, and the handed current is the sum over the fingers of `xmswm1` to `xmswm4`. The testbench stops if an instance has no finger, or only fingers of another size. On the schematic netlists (`--schematic`) each instance is its own finger.

## Running the sweep

Run `make sweep-margins` (`JOBS=2` sets the cores). `scripts/sweeps.py` writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the command testbench `margins`. It runs the sweep at tt, ss_cold and ff_hot, without mismatch samples, into `build/sweeps/margins`, and rewrites the tables below. Each table begins with the run that made it. The script stops and leaves this page as it was if a figure is missing or printed at the wrong count of points.

Each corner's deck, its ngspice log and the fingers behind every probe (`fingers.txt`) are kept in `build/sweeps/margins/spec/margins/CORNER/`. Edit the words of this page by hand, but leave the tables to the script.

## Summary

The summary gives, for each corner, the smallest margin of any device at the three levels of the gain rows, every device under 50 mV there, and the largest current that the switch hands at those levels.

<!-- table margins-summary -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml margins --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/margins` at commit 870db365bfc8 on 2 cores in 17 s.

| Corner | VDD (V) | Smallest margin (mV) | Device | At (V) | Under 50 mV (mV) | Largest handed current (nA) |
|---|---|---|---|---|---|---|
| tt | 1.20 | -77.46 | `xmswc` | 1.05 | `xmsws1` to `xmsws7` (49.96), `xmswc` (-77.46) | 0.8 |
| ss_cold | 1.10 | -43.52 | `xmswc` | 0.95 | `xmswc` (-43.52) | 0.2 |
| ff_hot | 1.30 | -102.10 | `xmswc` | 1.15 | `xmsws1` to `xmsws7` (23.29), `xmswc` (-102.10) | 3.5 |

<!-- end -->

## tt

<!-- table margins-tt -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml margins --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/margins` at commit 870db365bfc8 on 2 cores in 17 s.

| Device | 0.00 V | 0.15 V | 0.60 V | 1.05 V |
|---|---|---|---|---|
| `xmpa` (mV) | 169 | 215 | 310 | 375 |
| `xmpb` (mV) | 172 | 215 | 310 | 375 |
| `xmna` (mV) | 440 | 415 | 338 | 246 |
| `xmnb` (mV) | 437 | 415 | 338 | 246 |
| `xmtp1` to `xmtp16` (mV) | 713 | 669 | 571 | 504 |
| `xmtn1` to `xmtn16` (mV) | 449 | 474 | 553 | 648 |
| `xmsws1` to `xmsws7` (mV) | 112 | 87 | 50 | 50 |
| `xmswc` (mV) | 166 | -36 | -77 | -77 |
| `xmswd1` to `xmswd4` (mV) | 385 | 176 | 120 | 120 |
| `xmswm1` to `xmswm4` (mV) | 493 | 526 | 605 | 699 |
| `xmta1` to `xmta20` (mV) | 56 | 57 | 58 | 58 |
| `xmtb1` to `xmtb20` (mV) | 58 | 57 | 58 | 58 |
| `xmca` (mV) | 163 | 396 | 428 | 461 |
| `xmcb` (mV) | 446 | 445 | 445 | 445 |
| `xmba` (mV) | 562 | 330 | 298 | 264 |
| `xmbb` (mV) | 280 | 282 | 282 | 281 |
| `xmsa` (mV) | 76 | 72 | 72 | 73 |
| `xmsb` (mV) | 74 | 72 | 72 | 73 |
| `xmo` (mV) | 1152 | 999 | 548 | 96 |
| `xms1` to `xms10` (mV) | -57 | 92 | 542 | 992 |
| Handed current (nA) | 296.0 | 0.8 | 0.2 | 0.2 |

<!-- end -->

## ss_cold

<!-- table margins-ss_cold -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml margins --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/margins` at commit 870db365bfc8 on 2 cores in 17 s.

| Device | 0.00 V | 0.15 V | 0.55 V | 0.95 V |
|---|---|---|---|---|
| `xmpa` (mV) | 268 | 319 | 416 | 485 |
| `xmpb` (mV) | 269 | 317 | 413 | 482 |
| `xmna` (mV) | 474 | 448 | 376 | 292 |
| `xmnb` (mV) | 473 | 449 | 378 | 294 |
| `xmtp1` to `xmtp16` (mV) | 539 | 490 | 391 | 320 |
| `xmtn1` to `xmtn16` (mV) | 346 | 371 | 444 | 530 |
| `xmsws1` to `xmsws7` (mV) | 119 | 107 | 89 | 89 |
| `xmswc` (mV) | 189 | -13 | -44 | -44 |
| `xmswd1` to `xmswd4` (mV) | 410 | 204 | 164 | 164 |
| `xmswm1` to `xmswm4` (mV) | 390 | 419 | 492 | 578 |
| `xmta1` to `xmta20` (mV) | 54 | 55 | 56 | 57 |
| `xmtb1` to `xmtb20` (mV) | 54 | 54 | 54 | 55 |
| `xmca` (mV) | 261 | 543 | 566 | 590 |
| `xmcb` (mV) | 341 | 340 | 340 | 341 |
| `xmba` (mV) | 401 | 121 | 98 | 73 |
| `xmbb` (mV) | 322 | 323 | 322 | 322 |
| `xmsa` (mV) | 77 | 74 | 74 | 75 |
| `xmsb` (mV) | 77 | 76 | 77 | 77 |
| `xmo` (mV) | 1058 | 904 | 503 | 102 |
| `xms1` to `xms10` (mV) | -52 | 97 | 497 | 897 |
| Handed current (nA) | 120.0 | 0.2 | 0.1 | 0.1 |

<!-- end -->

## ff_hot

<!-- table margins-ff_hot -->

Made by `signoff sim build/sweeps/halrail_sweeps.toml margins --corner tt,ss_cold,ff_hot -j 2 --out build/sweeps/margins` at commit 870db365bfc8 on 2 cores in 17 s.

| Device | 0.00 V | 0.15 V | 0.65 V | 1.15 V |
|---|---|---|---|---|
| `xmpa` (mV) | 28 | 63 | 149 | 208 |
| `xmpb` (mV) | 32 | 66 | 152 | 210 |
| `xmna` (mV) | 393 | 364 | 281 | 183 |
| `xmnb` (mV) | 383 | 361 | 279 | 181 |
| `xmtp1` to `xmtp16` (mV) | 919 | 884 | 795 | 734 |
| `xmtn1` to `xmtn16` (mV) | 561 | 584 | 669 | 770 |
| `xmsws1` to `xmsws7` (mV) | 101 | 52 | 23 | 23 |
| `xmswc` (mV) | 63 | -74 | -102 | -102 |
| `xmswd1` to `xmswd4` (mV) | 291 | 135 | 98 | 98 |
| `xmswm1` to `xmswm4` (mV) | 613 | 641 | 725 | 827 |
| `xmta1` to `xmta20` (mV) | 52 | 58 | 59 | 60 |
| `xmtb1` to `xmtb20` (mV) | 61 | 61 | 61 | 62 |
| `xmca` (mV) | 10 | 180 | 228 | 279 |
| `xmcb` (mV) | 548 | 547 | 547 | 547 |
| `xmba` (mV) | 764 | 593 | 545 | 494 |
| `xmbb` (mV) | 225 | 227 | 226 | 226 |
| `xmsa` (mV) | 72 | 69 | 69 | 69 |
| `xmsb` (mV) | 67 | 66 | 66 | 67 |
| `xmo` (mV) | 1242 | 1089 | 589 | 88 |
| `xms1` to `xms10` (mV) | -63 | 85 | 584 | 1084 |
| Handed current (nA) | 158.2 | 3.5 | 1.4 | 1.5 |

<!-- end -->
