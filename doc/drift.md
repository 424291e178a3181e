# QVCO drift over temperature at a fixed band

The band is chosen once at start-up and the loop then holds lock with vtune alone, inside 0.30 V to vdd - 0.30 V. The case examined here: the band is chosen at -40 C and the die warms to 125 C. The coil's metal resistance rises with temperature, the tank Q falls and the frequency at fixed vtune falls, so vtune must rise. Does it stay in the window?

## What was run

All figures are schematic, with the estimated tank loads of Quadrature oscillator (qvco, qvco_core, coil), section Results.

- The series resistors of the coil model now carry tc1 = 3.9e-3 per K, referred to the ngspice nominal temperature of 27 C: 1.367, 1.836 and 2.557 ohm per half at -40, 25 and 125 C. The 100 ohm shunt resistors stand for the substrate, not metal, and have none.
- `make drift`: the QVCO testbench transient at a fixed band and vtune, band 4 at 0.60 V and band 3 at 0.62 V (3.046375 GHz nearest the window centre in the tt tuning table). tt models at 1.2 V at -40, 25 and 125 C; ff models at -40 C and 1.26 V, ss models at 125 C and 1.14 V. Kvco at each temperature comes from f at the fixed vtune and at the upper window edge (vdd - 0.30 V). The centres of the neighbouring bands (f at 0.60 V) were run at -40 C for the band spacing. 23 runs, run folders build/drift/CORNER_TTEMP_bBAND_vtVTUNE.
- Split run: band 4 at 0.60 V at -40 and 125 C with the coil resistors held at their 27 C value (build/drift/split), to separate the coil loss from the devices.
- Each run is 300 nominal cycles (100 ns), trap integration, 5 ps maximum step, started by the 2 ns quadrature kick; f is taken over the last 20 cycles. In every run the 20 cycles before agree within 104 kHz.

The coil change moves the 25 C bench (band 4) by 0.1 to 0.2 MHz:

| vtune | Before | After |
|---|---|---|
| 0.30 V | 2.9385 GHz | 2.9387 GHz |
| 0.60 V (150 cycles from rest) | 2.9827 GHz | 2.9829 GHz |
| 0.90 V | 3.0288 GHz | 3.0289 GHz |

## Figures

Frequency at a fixed band and vtune, tt, 1.2 V. "vtune to hold" is the vtune that returns the band to its -40 C frequency, from the Kvco at that temperature.

| Band, vtune | Temp | f | f at 0.90 V | Kvco | f - f(-40 C) | vtune to hold |
|---|---|---|---|---|---|---|
| 4, 0.60 V | -40 C | 2.98538 GHz | 3.02714 GHz | 139.2 MHz/V | 0 | 0.600 V |
| | 25 C | 2.98161 GHz | 3.02685 GHz | 150.8 MHz/V | -3.8 MHz | 0.625 V |
| | 125 C | 2.95964 GHz | 3.00907 GHz | 164.8 MHz/V | -25.7 MHz | 0.756 V |
| 3, 0.62 V | -40 C | 3.04778 GHz | 3.08762 GHz | 142.3 MHz/V | 0 | 0.620 V |
| | 25 C | 3.04357 GHz | 3.08724 GHz | 156.0 MHz/V | -4.2 MHz | 0.647 V |
| | 125 C | 3.02066 GHz | 3.06922 GHz | 173.4 MHz/V | -27.1 MHz | 0.776 V |

| Drift, -40 to 125 C at fixed vtune | Band 4, 0.60 V | Band 3, 0.62 V |
|---|---|---|
| tt, coil tc1 included | -25.7 MHz, -0.86 % | -27.1 MHz, -0.89 % |
| tt, coil resistors fixed (split run) | -9.0 MHz, -0.30 % | not run |
| Coil metal loss share | -16.8 MHz, -0.56 % | |
| ff -40 C (1.26 V) to ss 125 C (1.14 V) | -216.6 MHz, -7.0 % | -217.7 MHz, -6.9 % |

Most of the drift, two thirds, is the coil loss; the rest comes from the devices. The drift is not linear in temperature: 4 MHz from -40 to 25 C, 22 MHz from 25 to 125 C. Kvco rises by 18 to 22 % from -40 to 125 C. The ff and ss points sit 98 MHz above tt at -40 C and 93 MHz below tt at 125 C, about 1.6 band spacings each way. Band selection at start-up absorbs that spread, so it is not a tracking case.

Worst case for the window: the band is chosen at -40 C as the one whose centre (f at 0.60 V) is nearest the target, and the target lies half a band spacing from that centre. The loop then holds it to 125 C.

| Band | Target side | Spacing | Target | vtune at -40 C | vtune at 125 C | Margin |
|---|---|---|---|---|---|---|
| 4 | above centre | 59.1 MHz (to band 3) | 3.01491 GHz | 0.812 V | 0.935 V | -35 mV, -5.8 MHz |
| 4 | below centre | 52.5 MHz (to band 5) | 2.95915 GHz | 0.412 V | 0.597 V | +112 mV, +15.5 MHz |
| 3 | above centre | 56.5 MHz (to band 2) | 3.07318 GHz | 0.798 V | 0.923 V | -23 mV, -4.0 MHz |
| 3 | below centre | 59.6 MHz (to band 4) | 3.01516 GHz | 0.391 V | 0.588 V | +91 mV, +12.9 MHz |

The margin in MHz is the measured f at 0.90 V and 125 C minus the target, so it does not depend on the linear Kvco. The margin in mV does.

## Conclusion

The case holds. When the target sits above the centre of the band chosen at -40 C, warming to 125 C drives vtune 23 to 35 mV above the 0.90 V edge. The band then falls 4 to 6 MHz short of the target, and lock is lost. Targets below the band centre keep 90 mV or more. For a zero margin, half the band spacing must fit between the -40 C centre and the 125 C top of the band. That allows 47.4 MHz of spacing in band 4 and 48.6 MHz in band 3, against 59.1 and 56.5 MHz now.

Possible fixes, none applied here:

- Bands about 12 MHz closer, which means more overlap for the same band width. Alternatively, about 6 MHz more tuning range above the centre at 125 C. Either needs some extra margin for extraction.
- A band re-search when vtune nears a window edge, at the cost of a short loss of lock.
- A temperature-aware band choice at start-up: when cold, compare against a reference below the window centre, so the cold lock sits low.

Limits of these figures:

- The frequency is still falling slowly at the end of the cold runs, by about 0.05 MHz per 10 cycles at -40 C. We estimate 0.5 MHz or less of settling remains. This makes the -40 C figures slightly high and the margins pessimistic by up to 0.5 MHz, which is not enough to change the sign.
- The same slow settling, a time constant of about 35 ns, means that 60-cycle runs read 2 to 3 MHz high. Band 4 at 0.60 V and 25 C reads 2.98427 GHz in the tt tuning table and 2.98161 GHz after 300 cycles.
- The coil straps in the core (0.25 ohm each, top metal) have no temperature coefficient. With one, the drift would grow by roughly 2 MHz.
- The ss supply narrows the window to 0.30 to 0.84 V, 30 mV less above its 0.57 V centre. The warm case at ss was not run, and we expect its margin to be worse by about that much.
- The reverse case, with the band chosen at 125 C and the die cooling, was not run.
- The below-centre rows use the upper-half Kvco for the lower half of the window.
