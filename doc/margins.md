# halrail saturation margins

Testbench `bench/margins.sp` closes the follower, sets the input to 0 V, 0.15 V, mid-supply and VDD - 0.15 V, and prints vds - vdsat of every device in the signal path from the operating point, with vdsat as the kit's BSIM4 model gives it. Every device must keep 50 mV or more at the three input levels of the gain rows. The 0 V column shows the tail switch at work, below the input range.

The tail switch's common-gate device `xmswc` is the one exception, by design. While the switch is off, the sinks under it ask a quarter unit more current than the feed above it, so the diode `xmswd` starves and `xmswc` drops into triode. That is what holds the handed current at zero. `xmswc` is saturated wherever the switch hands a current that matters, and the handed current is printed beside it.

## Running the sweep

The sweep runs at the corners tt, ss_cold, ff_hot, without mismatch samples, on the schematic netlists, because the device operating points need `--schematic`. The tables below were made by `make sweep-margins` (`python3 scripts/sweeps.py margins -j 6`) at commit 508f336de428. The script writes `build/sweeps/halrail_sweeps.toml`, which includes `signoff/halrail.toml` and adds a stretch row with no limit for every figure of the sweep, and runs `signoff sim build/sweeps/halrail_sweeps.toml margins --corner tt,ss_cold,ff_hot --schematic -j 6 --out build/sweeps/margins`. The run took 2 s on 6 cores, and its figures are read from `build/sweeps/margins/spec/values.csv`. Change the script rather than this page, because every run rewrites it.

## tt, VDD = 1.20 V

| Device | 0.00 V | 0.15 V | 0.60 V | 1.05 V |
|---|---|---|---|---|
| `xmpa` (mV) | 168 | 213 | 308 | 374 |
| `xmpb` (mV) | 170 | 214 | 308 | 374 |
| `xmna` (mV) | 438 | 413 | 336 | 244 |
| `xmnb` (mV) | 435 | 413 | 336 | 244 |
| `xmtp1` (mV) | 713 | 669 | 571 | 504 |
| `xmtn1` (mV) | 451 | 476 | 555 | 650 |
| `xmsws1` (mV) | 117 | 112 | 107 | 107 |
| `xmswc` (mV) | 165 | 96 | 12 | 12 |
| `xmswd` (mV) | 385 | 319 | 235 | 234 |
| `xmswm` (mV) | 493 | 525 | 606 | 701 |
| `xmta1` (mV) | 58 | 59 | 59 | 60 |
| `xmtb1` (mV) | 61 | 59 | 59 | 60 |
| `xmca` (mV) | 161 | 396 | 428 | 461 |
| `xmcb` (mV) | 446 | 445 | 445 | 445 |
| `xmba` (mV) | 563 | 331 | 299 | 265 |
| `xmbb` (mV) | 279 | 282 | 282 | 281 |
| `xmsa` (mV) | 78 | 74 | 74 | 74 |
| `xmsb` (mV) | 75 | 73 | 73 | 74 |
| `xmo` (mV) | 1153 | 999 | 548 | 96 |
| `xms1` (mV) | -57 | 92 | 542 | 992 |
| Handed current (nA) | 398 | 64 | 6 | 6 |

Under 50 mV at 0.15 V to VDD - 0.15 V: `xmswc` (12 mV).

## ss_cold, VDD = 1.10 V

| Device | 0.00 V | 0.15 V | 0.55 V | 0.95 V |
|---|---|---|---|---|
| `xmpa` (mV) | 265 | 315 | 413 | 482 |
| `xmpb` (mV) | 266 | 313 | 410 | 479 |
| `xmna` (mV) | 471 | 445 | 373 | 289 |
| `xmnb` (mV) | 470 | 446 | 375 | 290 |
| `xmtp1` (mV) | 539 | 490 | 390 | 319 |
| `xmtn1` (mV) | 348 | 373 | 446 | 533 |
| `xmsws1` (mV) | 126 | 123 | 122 | 122 |
| `xmswc` (mV) | 196 | 154 | 138 | 138 |
| `xmswd` (mV) | 418 | 377 | 362 | 362 |
| `xmswm` (mV) | 388 | 417 | 491 | 578 |
| `xmta1` (mV) | 57 | 59 | 59 | 60 |
| `xmtb1` (mV) | 58 | 57 | 58 | 58 |
| `xmca` (mV) | 257 | 541 | 564 | 588 |
| `xmcb` (mV) | 339 | 338 | 339 | 339 |
| `xmba` (mV) | 403 | 120 | 97 | 73 |
| `xmbb` (mV) | 321 | 322 | 322 | 321 |
| `xmsa` (mV) | 81 | 77 | 77 | 77 |
| `xmsb` (mV) | 80 | 79 | 80 | 80 |
| `xmo` (mV) | 1058 | 904 | 503 | 102 |
| `xms1` (mV) | -52 | 97 | 497 | 897 |
| Handed current (nA) | 243 | 74 | 48 | 50 |

Every device keeps 50 mV or more at 0.15 V to VDD - 0.15 V.

## ff_hot, VDD = 1.30 V

| Device | 0.00 V | 0.15 V | 0.65 V | 1.15 V |
|---|---|---|---|---|
| `xmpa` (mV) | 27 | 63 | 149 | 208 |
| `xmpb` (mV) | 32 | 66 | 152 | 210 |
| `xmna` (mV) | 392 | 364 | 281 | 182 |
| `xmnb` (mV) | 382 | 361 | 279 | 180 |
| `xmtp1` (mV) | 920 | 885 | 795 | 735 |
| `xmtn1` (mV) | 562 | 586 | 670 | 772 |
| `xmsws1` (mV) | 105 | 89 | 54 | 54 |
| `xmswc` (mV) | 72 | -28 | -76 | -76 |
| `xmswd` (mV) | 299 | 195 | 133 | 133 |
| `xmswm` (mV) | 613 | 642 | 727 | 829 |
| `xmta1` (mV) | 53 | 59 | 59 | 60 |
| `xmtb1` (mV) | 63 | 62 | 62 | 62 |
| `xmca` (mV) | 10 | 181 | 229 | 280 |
| `xmcb` (mV) | 550 | 549 | 549 | 549 |
| `xmba` (mV) | 767 | 595 | 546 | 496 |
| `xmbb` (mV) | 226 | 228 | 228 | 227 |
| `xmsa` (mV) | 72 | 69 | 69 | 69 |
| `xmsb` (mV) | 68 | 66 | 67 | 67 |
| `xmo` (mV) | 1242 | 1089 | 589 | 88 |
| `xms1` (mV) | -63 | 85 | 585 | 1084 |
| Handed current (nA) | 222 | 17 | 4 | 4 |

Under 50 mV at 0.15 V to VDD - 0.15 V: `xmswc` (-76 mV).
