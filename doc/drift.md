# QVCO drift over temperature at a fixed band

The band is chosen once at start-up and the loop then holds lock with vtune alone, inside 0.30 V to vdd - 0.30 V. The case examined here: the band is chosen at -40 C and the die warms to 125 C. The coil's metal resistance rises with temperature, the tank Q falls and the frequency at fixed vtune falls, so vtune must rise. Does it stay in the window?

With the first band bank (unit pair 8.45 um square, 47 to 63 MHz band spacing at tt) it did not: bands 3 and 4 drifted -27 and -26 MHz from -40 to 125 C, and a target half a band spacing above the centre of the band chosen cold needed vtune 23 to 35 mV above the 0.90 V edge at 125 C (`make drift`, build/drift). We have since shrunk the bank step twice; the figures below are for those banks.

## What was run

All figures are schematic, with the estimated tank loads of Quadrature oscillator (qvco, qvco_core, coil), section Results (60 fF on each tank node).

- The series resistors of the coil model carry tc1 = 3.9e-3 per K, referred to the ngspice nominal temperature of 27 C: 1.367, 1.836 and 2.557 ohm per half at -40, 25 and 125 C. The 100 ohm shunt resistors stand for the substrate, not metal, and have none. Adding it moved the 25 C bench by 0.1 to 0.2 MHz. A split run on the first bank put two thirds of the drift in this coil loss and the rest in the devices.
- Every run is the QVCO testbench transient at a fixed band and vtune: 300 nominal cycles (100 ns), trap integration, 5 ps maximum step, started by the 2 ns quadrature kick; f is taken over the last 20 cycles, and the 20 cycles before must agree within 0.3 MHz. Kvco at each temperature comes from f at the fixed vtune (0.60 V) and at the upper window edge (vdd - 0.30 V). The centres of the neighbouring bands (f at 0.60 V) are run at -40 C for the band spacing.
- Run A, second bank (unit pair 7.46 um square, 36 to 45 MHz spacing at tt): `python -m bqs.drift --band 3 --target 3.046375e9 --jobs 1`, which is `make drift` with band 3 in place of band 4 and one run at a time, then the same with `--band 1`. 3.046375 GHz falls in band 2 at 0.60 V, so bands 1, 2 and 3 were run, each with tt models at 1.2 V at -40, 25 and 125 C, ff at -40 C and 1.26 V and ss at 125 C and 1.14 V. 34 runs, run folders build/bank/drift/CORNER_TTEMP_bBAND_vtVTUNE.
- Run B, second bank: bands 4 and 5 at tt, -40 and 125 C, 0.60 and 0.90 V, with the measurement and window arithmetic of bqs.drift (it runs one band and one target per call). 8 runs, same folders.
- Run C, final bank (unit pair 7.19 um square, 34 to 42 MHz spacing at tt): bands 1 to 5, which cover 2.925 to 3.075 GHz, at tt, -40 and 125 C, 0.60 and 0.90 V, plus the centres of bands 0 and 6 at -40 C, the same way as run B. 22 runs, run folders build/bank/step2/drift. In the final tuning table 3.046375 GHz falls in band 2 at 0.61 V.

## Figures

Frequency at 0.60 V and Kvco from 0.60 to 0.90 V, tt, 1.2 V, final bank (run C).

| Band | f at -40 C | f at 125 C | Drift, -40 to 125 C | Kvco at -40 C | Kvco at 125 C |
|---|---|---|---|---|---|
| 1 | 3.08778 GHz | 3.05892 GHz | -28.9 MHz, -0.93 % | 142.4 MHz/V | 179.6 MHz/V |
| 2 | 3.04650 GHz | 3.01697 GHz | -29.5 MHz, -0.97 % | 139.5 MHz/V | 173.7 MHz/V |
| 3 | 3.00828 GHz | 2.97869 GHz | -29.6 MHz, -0.98 % | 136.9 MHz/V | 168.1 MHz/V |
| 4 | 2.97066 GHz | 2.94118 GHz | -29.5 MHz, -0.99 % | 134.5 MHz/V | 162.8 MHz/V |
| 5 | 2.93433 GHz | 2.90557 GHz | -28.8 MHz, -0.98 % | 131.6 MHz/V | 157.6 MHz/V |

The full `make drift` mode was run on the second bank only (run A). Its temperature profile and corner shifts, which the 7 % smaller step of the final bank barely moves:

| Figure | Band 1 | Band 2 | Band 3 |
|---|---|---|---|
| Drift, -40 to 25 C | -4.6 MHz | -5.0 MHz | -5.1 MHz |
| Drift, -40 to 125 C | -28.8 MHz | -29.5 MHz | -29.4 MHz |
| ff at -40 C (1.26 V), from tt at -40 C | +97.6 MHz | +98.0 MHz | +98.6 MHz |
| ss at 125 C (1.14 V), from tt at 125 C | -92.4 MHz | -92.9 MHz | -93.4 MHz |
| ff -40 C to ss 125 C at fixed vtune | -218.8 MHz, -6.9 % | -220.4 MHz, -7.0 % | -221.4 MHz, -7.1 % |

The drift is not linear in temperature: 5 MHz from -40 to 25 C, 24 MHz from 25 to 125 C. Kvco rises by 20 to 26 % from -40 to 125 C. At the same frequency the drift is 2 to 3 MHz larger than with the first bank (-27.1 MHz for band 3 at 3.048 GHz then, -29.5 MHz for band 2 at 3.047 GHz now); we have not separated the cause. The ff and ss points sit about 2.5 band spacings from tt, a spread that band selection at start-up absorbs.

Worst case for the window: the band is chosen at -40 C as the one whose centre (f at 0.60 V) is nearest the target, the target lies half a band spacing from that centre, and the loop holds it to 125 C. Final bank (run C):

| Band | Target side | Spacing at -40 C | Target | vtune at -40 C | vtune at 125 C | Margin |
|---|---|---|---|---|---|---|
| 1 | above centre | 40.3 MHz (to band 0) | 3.10794 GHz | 0.742 V | 0.873 V | +27 mV, +4.9 MHz |
| 2 | above centre | 41.3 MHz (to band 1) | 3.06714 GHz | 0.748 V | 0.889 V | +11 mV, +1.9 MHz |
| 3 | above centre | 38.2 MHz (to band 2) | 3.02739 GHz | 0.740 V | 0.890 V | +10 mV, +1.7 MHz |
| 4 | above centre | 37.6 MHz (to band 3) | 2.98947 GHz | 0.740 V | 0.897 V | +3 mV, +0.5 MHz |
| 5 | above centre | 36.3 MHz (to band 4) | 2.95249 GHz | 0.738 V | 0.898 V | +2 mV, +0.4 MHz |
| 1 to 5 | below centre | 36.3 to 41.3 MHz | | 0.455 to 0.465 V | 0.646 to 0.670 V | +155 to +165 mV |

The margin in MHz is the measured f at 0.90 V and 125 C minus the target, so it does not depend on the linear Kvco. The margin in mV does.

The second bank, with each spacing about 3 MHz wider, did not hold in the lower bands:

| Band, second bank | Spacing above | Margin, target above centre | Run |
|---|---|---|---|
| 1 | 43.8 MHz | +19 mV, +3.3 MHz | A |
| 2 | 44.6 MHz | +2 mV, +0.4 MHz | A |
| 3 | 41.4 MHz | +1 mV, +0.2 MHz | A |
| 4 | 40.3 MHz | -4 mV, -0.7 MHz | B |
| 5 | 39.1 MHz | -6 mV, -0.9 MHz | B |

## Conclusion

With the final bank, every band that covers 2.925 to 3.075 GHz at tt (1 to 5) holds lock from a -40 C band choice to 125 C, but bands 4 and 5 keep only 2 to 3 mV (0.4 to 0.5 MHz). The spacing a band can afford is twice the gap between its -40 C centre and its 125 C top. That gap is the upper-half tuning range at 125 C, which falls as f cubed, less the drift, which stays near 29 MHz. So the lowest bands in the output range set the step, and the step cannot shrink much further: the tt span is now 2.8205 to 3.1754 GHz, 6.5 and 7.4 MHz beyond the 2.827 and 3.168 GHz that still cover the output range at ss and ff (Quadrature oscillator (qvco, qvco_core, coil), section Results). A binary bank with steps small enough for band 5 gives the top bands more margin than they need.

For a real margin, one of these is still needed:

- A temperature-aware band choice at start-up: when cold, compare against a reference below the window centre, so the cold lock sits low. This removes the case rather than narrowing it.
- A band re-search when vtune nears a window edge, at the cost of a short loss of lock.
- About 5 MHz more tuning range above the centre at 125 C, from the varactors, which would give bands 4 and 5 about 30 mV.

Limits of these figures:

- The frequency is still falling slowly at the end of the cold runs, by about 0.1 MHz over the last 20 cycles at -40 C. This makes the -40 C figures slightly high and the margins pessimistic by a fraction of a MHz.
- The same slow settling means that the 60-cycle runs of the tuning table read 2 to 3 MHz high: band 2 at 0.60 V reads 3.04500 GHz at 25 C there.
- The coil straps in the core (0.25 ohm each, top metal) have no temperature coefficient. With one, the drift would grow by roughly 2 MHz, which is more than the margin of bands 4 and 5.
- Extraction and the real tank loads will move the bands and the drift by more than the 2 to 3 mV left in bands 4 and 5.
- The ss supply narrows the window to 0.30 to 0.84 V, 30 mV less above its 0.57 V centre. The warm case at ss was not run, and we expect its margin to be worse by about that much.
- The reverse case, with the band chosen at 125 C and the die cooling, was not run.
- The below-centre rows use the upper-half Kvco for the lower half of the window.
