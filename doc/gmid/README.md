# gm/ID tables

`make gmid` regenerates `sg13_lv_nmos_tt.csv` and `sg13_lv_pmos_tt.csv` here from the kit models with tools/gmid.py (tt corner, 25 C, one 10 um finger, source and bulk tied).
Pick a row by `l_um`, `vds` and the wanted `gm_id`, then scale `id_per_w` (A/um) to the bias current to get W.

Voltages, currents and vth are magnitudes, so the PMOS rows read like the NMOS ones. The sweep covers |VGS| 0.10 to 1.20 V in 20 mV steps at |VDS| 0.3, 0.6 and 1.2 V for L 0.13, 0.2, 0.3, 0.5 and 1.0 um. Each point is an ngspice operating point of the PSP model, and the columns are derived from its operating-point outputs:

| column | meaning |
|---|---|
| id_per_w | drain current per um of width (A/um) |
| gm_id | gm/ID (1/V) |
| gm_gds | intrinsic gain gm/gds |
| ft_ghz | gm / (2 pi Cgg) in GHz, with Cgg the intrinsic gate capacitance plus both overlap capacitances (it agrees with the model's own fug output) |
| vth | threshold voltage reported by the model at that bias |

Note that the NMOS threshold falls with length (about 0.42 V at 0.13 um and 0.22 V at 1.0 um at |VDS| 1.2 V), so a long NMOS carries more current per um than a short one at low VGS. Junction capacitances are not part of ft.
